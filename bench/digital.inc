* ------------------------------------------------------------------------------
* digital.inc    bridges between the comparator and the bench logic
* ------------------------------------------------------------------------------

.model to_logic    adc_bridge  in_low = {0.3 * vdd} in_high = {0.7 * vdd} rise_delay = 100p fall_delay = 100p
.model from_logic  dac_bridge  out_low = 0 out_high = {vdd} t_rise = 100p t_fall = 100p
.model to_unit     dac_bridge  out_low = 0 out_high = 1 t_rise = 100p t_fall = 100p

* A deck that runs DC analyses sets sense_on to 0 for them, so the latch
* output seen by the logic cannot toggle while the operating point iterates.
vsense_on   sense_on    0  1
bsense      out_sense   0  v = v(out) * v(sense_on)
abridge_in  [clk out_sense]  [clk_d decision_d]  to_logic
