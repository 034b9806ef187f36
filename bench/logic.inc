* ------------------------------------------------------------------------------
* logic.inc    chukar_cal co-simulated through d_cosim and Verilator
* ------------------------------------------------------------------------------

.model cal_logic   d_cosim     simulation = "$ROOT/build/cosim/chukar_cal_cosim.so" delay = 100p

* Reset released at 40 ns
vreset     reset_n      0            pwl(0 0 40n 0 40.1n {vdd})

abridge_reset  [reset_n]  [reset_n_d]  to_logic
alogic       [clk_d reset_n_d decision_d]
+            [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d done_d]  cal_logic
abridge_logic [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d done_d]
+            [trim5 trim4 trim3 trim2 trim1 trim0 cal done]  from_logic
