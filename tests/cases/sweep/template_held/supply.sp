sweep test: prints the raw values of the column staircase, threshold -0.12 mV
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
echo column_supply_v = 1.8
echo column_kick_pp = 0.0074
echo column_levels = 43
let step = 0
let index = 0
let unit = 0
let decided = 0
while step < 43
  let index = step
  if step > 21
    let index = 42 - step
  end
  let unit = 23 + 8 * (index - 19)
  if index < 19
    let unit = -15 + 2 * (index - 3)
  end
  if index < 3
    let unit = -39 + 8 * index
  end
  let level = unit * 31.25e-6
  let decided = 0
  if level > -0.00012
    let decided = 1.8
  end
  echo "column_level$&step = $&level"
  echo "column_decision$&step = $&decided"
  let step = step + 1
end
rusage all
.endc
.end
