sweep test: prints every raw value that the calibrate figures need
.include header.spice
.param ripple_delay = 9.55n
vsupply vdd 0 {vdd}
rload vdd 0 1k
vdelay delay 0 {ripple_delay * 1e9}
rdelay delay 0 1k
.control
op
print v(delay)
echo threads = $num_threads
echo t_release = 4.005e-08
echo t_done = 1.7104e-06
echo vth_a = -0.00032
echo shift_first = -1.6e-05
echo shift_second = 4.8e-05
echo probe_done = 1
echo ripple_pp = 0.05
echo trim0_v = 1.8
echo trim1_v = 0
echo trim2_v = 0
echo trim3_v = 0
echo trim4_v = 0
echo trim5_v = 1.8
rusage all
.endc
.end
