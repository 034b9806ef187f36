# chukar-null

chukar-null is a clocked column comparator for the 10-bit single-slope ADCs of a CMOS image sensor, on SKY130 transistors. It nulls its own offset at power-up. A resistively loaded nfet_01v8_lvt preamp drives a StrongARM latch and an SR latch, and a weaker, degenerated auxiliary pair sums into the same res_high_po loads. The calibration logic shorts both inputs to the 0.9 V calibration level, searches a 6-bit trim code with three votes per bit, and holds it. A trim DAC of cascoded unit currents turns the code into a differential voltage at the auxiliary gates, about 1.2 mV of input threshold a code. Every load, filter capacitor and DAC resistor returns to vdd, so supply ripple moves both sides together.

## 1 Block diagram

The diagram shows the signal path, the trim loop and the bias.

```
  inp ──┐                                                        clk
        ├─ inswitch ── inp_i ─┐                                   │
  inn ──┤  (cal: both         ├─ preamp ── outp/outn ── latch ────┴─► out, outb
 vcal ──┘   inputs to vcal)   │   ▲ auxp/auxn            (StrongARM + SR)
              ▲       inn_i ──┘   │                            │
              │                trimdac ◄── trim[5:0], cal ─────┤
              │                   ▲                            │
              │  ibias ─ bias ─ ibdac, vbn, vbc ─► preamp      │
              │                                                ▼
              └─────────── cal ◄── chukar_cal (clk, rst_n, dec = out) ─► done
```

| block | file | contents |
|---|---|---|
| bias | `spice/bias.spice` | cascoded NMOS references from the 5 uA bench current, PMOS copy for the DAC reference |
| preamp | `spice/preamp.spice` | lvt main pair 8/0.5 um at 10 uA a side, 44.5 kohm loads, 46 fF to vdd, degenerated lvt auxiliary pair on 5.5 uA split tails |
| trimdac | `spice/trimdac.spice` | 63 steered cascoded units of 47 nA in binary groups, half unit steered by cal, 98 kohm loads and 250 fF to vdd |
| inswitch | `spice/inswitch.spice` | lvt transmission gates, inputs through while cal = 0, both to vcal while cal = 1 |
| latch | `spice/latch.spice` | clock buffer, StrongARM with lvt inputs, buffered NAND SR latch |
| chukar | `spice/chukar.spice` | top cell with the wire loads between blocks |
| chukar_cal | `rtl/chukar_cal.sv` | calibration sequencer, 83 cycles from reset release to done |

## 2 Results

The table lists every locked row of the specification with its worst figure. All figures are schematic (SPICE netlists with junction areas and estimated wire loads, no layout), from the CI run of commit 225d9fe (`.ci/run`, which calls `signoff run signoff/chukar.toml`). Seeded rows cover 20 mismatch seeds at each corner named.

| row | limit | figure at tt | worst corner | status |
|---|---|---|---|---|
| function_typical | 0 wrong decisions | 0 | 0 at tt | met |
| function_corners | 0 wrong decisions | 0 | 0 at every corner | met |
| residual_offset | at most 1.5 mV | 0.600 mV (20 seeds) | 0.792 mV, ff_hot seed 11 | met |
| trim_range | at least 25 mV | 36.7 mV | 33.7 mV, ss_cold | met |
| trim_margin | at least 5 mV | 27.2 mV (20 seeds) | 24.2 mV, ss_cold seed 12 | met |
| decision_delay | at most 4 ns | 0.658 ns | 0.966 ns, ss_cold | met |
| ripple_shift | at most 1 mV | 0.024 mV (20 seeds) | 0.048 mV, ff_hot seed 4 | met |
| noise | at most 300 uV rms | 228 uV (.noise estimate) | 289 uV, ff_hot | met |
| cal_time | at most 2500 ns | 1670 ns | 1670 ns at every corner | met |
| power | at most 160 uW | 124.7 uW | tt only | met |
| agreement | at most 1 code | | | not built (no model yet) |
| logic_bench | 0 failed checks | | | not built |
| logic_reset | 0 unknown outputs | | | not built |
| flow_slack | at least 0 ns | | | not built |
| flow_routing | 0 violations | | | not built |
| offset_sigma (stretch) | at most 5 mV | 3.72 mV (sigma of 20 seeds) | tt only | met |
| offset_drift (stretch) | at most 10 uV/C | 7.62 uV/C (10 seeds) | tt only | met |

Open items, with their reasons, are in `signoff/pending`, which CI prints.

## 3 Use

The project needs the tools of the `chip` machine image: ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with pytest, and `signoff`, the project's sign-off command (`signoff help`). The last line that `signoff run` prints is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands cover the work:

| command | what it does |
|---|---|
| `make calibrate` | builds the co-simulation models and runs one power-up calibration at tt, printing the trim code and the residual offset |
| `make check` | builds everything from source, runs the project's own tests, runs `signoff run` on `signoff/chukar.toml` and prints `signoff/pending` (this is what `.ci/run` calls) |

`make seed-check` is a recorded run outside CI (`doc/seed_check.rst`).

## 4 Verification

The benches are plain ngspice decks in `bench/`, each fed through a 1 kohm source per input, 5 kohm on vcal, 100 ohm on the clock with 100 ps edges, 2 ohm on vdd, and 10 fF on out. Thresholds come from tracking bisections run by `bench/probe/bisection.sv` under d_cosim, never from ramps. `bench/figures.py` turns each deck's raw measurements into the figures of the rows, and `tests/` holds its tests and those of the bisection engine. Design failures met on the way are in `doc/design_failures.rst`, and the design review table is in `doc/design_review.rst`.

The CI run of commit 225d9fe (`.ci/run` on a clean clone, 8 cores) took 1182 s, of which `signoff run` took 1161 s for 142 simulations. A calibrate run took at most 59.5 s of analysis CPU time at tt and 73.6 s at any corner, against the 2.5 minute cap.
