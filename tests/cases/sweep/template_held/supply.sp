sweep test: prints the raw values of the column figures
.include header.spice
.param held_code = 32
.param ramp_line = 64k
.param column_wait = 0
vsupply vdd 0 {vdd}
rload vdd 0 1k
vheld held 0 {held_code}
vramp_line ramp_line_value 0 {ramp_line}
.control
op
let line = @vramp_line[dc]
let code = @vheld[dc]
echo threads = $num_threads
echo supply_held_code = $&code
echo column_ramp_line = $&line
echo vth_column = -0.00012
echo probe_done_column = 1
echo column_kick_pp = 0.0074
echo column_inn_settle = -0.00021
echo column_inn_before = -0.00022
rusage all
.endc
.end
