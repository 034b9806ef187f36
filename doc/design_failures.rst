.. ----------------------------------------------------------------------------
.. design_failures.rst    failures met while building the first cut
.. ----------------------------------------------------------------------------

===============
Design failures
===============

Each note gives what failed, its cause and the fix that is now in the design.
Figures are schematic, from ``signoff sim`` runs of the benches named.

1 Bias reference with no current
================================

The first bias block took vbn at the drain of a wide-swing cascode and made
vbc from a PMOS copy of the same branch. The operating point settled with no
current in any branch and the ibias node at 30 V. The cascode gate depended
on a current that the cascode itself blocked, so the zero-current state was
stable. The bench current now lands in a plain diode, from which the PMOS
reference, vbc and a wide-swing replica that gives vbn are all derived, so
no loop remains.

2 Steering switches driven from vdd
===================================

With the steering inverters on vdd, 50 mVpp of supply ripple gave 17.5 mVpp
of differential ripple at the auxiliary gates at code 0, about 2 mV at the
input. An on switch follows its gate, so each steered unit pulls charge from
one auxiliary gate on every supply edge, and the number of such units
depends on the code. The switch gates now swing to a filtered 0.7 vdd level
from a res_high_po divider with 1.9 pF to vss, and the switches and
cascodes are longer. The ripple at the auxiliary gates fell to 1.1 mVpp.

3 Multi-finger mirrors at the corners
=====================================

A 32-finger reference for the trim DAC units lost 9 % of the unit current at
ss against repeated unit devices, because the PDK scales its corner
threshold shift with the total width of an instance. Ratioed mirrors whose
ratio matters (the DAC reference and its units) are repeated unit instances.
The common-mode sinks, whose ratio does not matter, are single 88-finger
devices.

4 Simulation time of the trim DAC
=================================

With every common-mode sink built from 88 repeated units, the whole circuit
held about 700 transistors and a calibrate run took 157 s of analysis time,
over the 150 s cap. Replacing those sinks with two multi-finger devices
brought the run to 45 s at tt. The first replacement used 8 wide fingers,
which ran 50 % more current than the units at tt (narrow-width effect) and
pulled the auxiliary common mode down to 1.06 V. Unit-wide fingers restored
1.24 V.

5 Input switches of standard threshold
======================================

nfet_01v8 and pfet_01v8 transmission gates measured 13.9 kohm at 0.90 V
common mode at ss, 1.7 V, -20 C, because both devices sit near threshold at
mid-rail with body effect. The input switches are lvt devices, 916 ohm at
worst in the same condition.

6 SR latch loading the StrongARM
================================

With the NAND SR latch driven straight from the StrongARM outputs, the held
state loaded the two sides unequally and gave 1.9 mV of hysteresis at the
latch inputs, enough to get every 8 mV decision wrong. An inverter pair now
buffers each side, and the hysteresis is under 0.1 mV.

7 Preamp noise against recovery
===============================

With 26 fF output capacitors the noise bench read 325 uV at ff_hot, over the
300 uV row. Doubling the capacitors alone made the preamp too slow to leave
an opposite 300 mV decision in 18 ns at ss_cold: the function bench made one
wrong decision and the delay bench saw no output edge. At a fixed time
constant the input-referred noise falls only with gm, so the main pair now
runs 10 uA a side into 44.5 kohm with 46 fF, and the auxiliary sinks carry
5.5 uA each to keep the reach. In the CI run of commit 225d9fe the noise reads
289 uV at ff_hot and the delay 0.97 ns at ss_cold.

8 Two co-simulations in one deck
================================

ngspice 45 crashed at the start of the transient whenever a deck held two
d_cosim instances, with Verilator and Icarus or with two Verilator models.
The calibrate bench therefore runs chukar_cal and its measurement engines as
one Verilator model (calibrate_top).

9 Icarus restarted at every analysis
====================================

The trim bench runs many DC analyses. An Icarus model under d_cosim is set up
again at each analysis, and after 64 of them vvp stopped with "Too many
module paths specified". The measurement engines run under Verilator in
every deck, and Icarus serves their own testbench.

10 Trim pins from behavioural sources
=====================================

Trim pins driven by B-sources that decode a swept code with floor() made
every DC point fall back to gmin stepping, and 130 points took 213 s. The
trim pins are plain voltage sources altered for each code, and the input is
swept about the line between the end codes, so a trim run takes about 35 s.
The logic's view of the latch output is also gated off during DC runs,
because it alternated with the analog solution and stopped the sweep.

11 Calibration-mode threshold
=============================

The first trim bench swept the input with cal high to find the half-unit
shift and found no crossing, because the input switches tie both preamp
inputs to vcal in that mode. The shift is now read as the change of the
preamp split at zero input, divided by the gain of the code-32 sweep.

12 Noise from weak-inversion sinks
==================================

The noise bench read 289 uV at ff_hot, 4 % inside the row. Broken down by
generator (``doc/noise.rst``), 122 uV came from the two DAC common-mode
sinks and 122 uV from the two auxiliary tail sinks, against 201 uV from the
main pair. Both were current sinks in weak inversion, whose noise current is
near 2qI, and each reached the output differentially. The DAC common mode
now comes from res_high_po dividers, and the auxiliary pair's degeneration
is split about one shared tail, whose noise is common mode. The figure fell
to 240 uV (schematic, ``signoff sim`` of the noise bench at ff_hot).

13 Larger preamp output capacitors
==================================

With 62 fF and then 54 fF on each preamp output, the delay bench at ss_cold
saw no output edge for the 1 mV decision that follows a -300 mV one. The
outputs sit about 0.9 V apart after a full decision and could not cross back
within 18 ns. 50 fF still passed (1.06 ns). The capacitors stay at 46 fF, and
the extra noise margin came from a wider main pair instead.

14 Trim reach after the wider main pair
=======================================

Doubling the main pair's width raised its gm by about 9 %, and the trim
reach, which scales as the auxiliary transconductance over the main one,
fell to 30.2 mV at ss_cold. The DAC's Thevenin resistance went from 98 to
105 kohm, which brought the reach back to 32.3 mV at ss_cold (schematic,
nominal devices).

15 Preamp output wiring against recovery
========================================

The first preamp drawing had 10.4 fF of wiring on each output, and the
delay bench at ss_cold gave 20 ns: the 1 mV decision after a -300 mV one came
out wrong, as in note 13. Magic counted 1.9 fF of met4 over each capacitor's
bottom plate, and the outputs jogged between layers. The top plate is now
taken out through one via3 and a small met4 pad, the output columns run on
met3 straight under the load terminals, and the drains use narrow strips,
which left 4.2 fF a side. With 46 fF capacitors the delay still failed with
1.5 fF more on each output, so the capacitors are now 40 fF (4.5 um square).
The extracted preamp then gives 0.80 ns at ss_cold, 0.92 ns with 6 fF more
on each output, and 215 uV of noise at ff_hot.

16 Preamp layout rule slips
===========================

The first drawings broke a few rules that the shapes alone did not show.
Active and dummy diffusion islands 0.27 um apart left a 0.02 um nsdm gap,
so one nsdm and one lvtn box now cover each pair. Guard rings 0.5 um apart
left a 0.25 um psdm gap, so rings are 0.65 um apart or abut. Corner licons of
a ring had no li1 end enclosure (li.5), so ring licons stay within each
side's inner span. Track centres on a 0.0025 um grid put tracks and vias on
different grids (m2.4), so every centre is snapped to 0.005 um. Two LVS
slips, a source strip cut off by a shortened li1 and the srcp drop landing on
the tail ring's met1, were found by signoff's LVS and moved.

17 Latch channel routing
========================

The latch is drawn as a PMOS row in one n-well over an NMOS row in one p+
ring, with met2 tracks in the channel between them. Placed apart, the two
rows put risers of mirrored nets (q and qb, xp and xn) in shared columns, and
the track order became circular. NMOS and PMOS pairs now share aligned
columns, and the script stops with an error if the track table breaks a
column crossing. Risers of one net from both rows 0.15 to 0.45 um apart
failed met1.2 and via.1a_b, so the PMOS riser joins the NMOS one on met1.

18 Extracted latch delay
========================

With the two NAND gates on opposite sides of the StrongARM, q and qb carried
about 10 fF each and the extracted delay at ss_cold was 1.66 ns. Both NAND
gates now sit on one side, so only set_n crosses, and set_n runs between xp
and xn, which brought their coupling from 2.8 to 1.44 fF. The extracted
latch gave 1.45 ns at ss_cold (``signoff sim`` of the delay bench with the
preamp still a schematic) against 0.97 ns for the schematic latch with its
estimated loads, inside the 4 ns row. clk_buf couples 1.50 fF to xn and
1.09 fF to xp, because it must lie above both tracks for the reset gates.
That difference is a fixed offset, which calibration removes.

19 Sweep reruns that differed from signoff's own
================================================

The recorded sweeps rerun signoff's decks with only the seed or the ripple
delay changed. The first reruns gave another residual than signoff's run of
the same seed (+0.42 against -0.54 mV), because the .spiceinit was passed by
a relative path that ngspice resolved from the run folder, so the reruns used
two threads. The path is now absolute, and a test checks that the setting
was read. ngspice's notes on stderr also landed inside value lines of the
trim log, which the figure code then refused. ngspice now runs under
``stdbuf -oL``, as in signoff's own runs, and a seed rerun reproduces
signoff's run of that seed exactly.

20 Parameter sweep that missed large offsets
============================================

The first calibrate command swept code 32 over +-4 mV about zero input to
find its DC threshold, before the end codes had given the straight line.
In the CI run of commit c815821, 15 of the 60 seeded calibrate runs failed
with ``vth_dc32 out of interval``, seed 7 at tt (-7.67 mV untrimmed) among
them, and residual_offset, ripple_shift, cal_time and agreement had no
figure. The command failed loudly, as it must. Code 32 is now swept +-4 mV
about the line between the end codes, as the trim bench does, and the
clocked latch term follows it. Seeds 1 to 7 at tt then gave the residuals of
the earlier plain deck (0.616 mV on seed 4) and a code error of 0.

21 Systematic latch offset that followed the supply
===================================================

The first latch drawing coupled clk_buf 1.50 fF into xn and 1.09 fF into xp,
and the StrongARM tail 0.40 fF into xp and 0.01 fF into xn, because the met2
tracks beside xp and xn were empty on one side and held tail and clk_buf on
the other. Every decision started with xn ahead, a few millivolts of offset
that calibration removed at nominal supply and that came back as the supply
moved. In the recorded calibrate run of that drawing (60 dies, ``doc/supply.rst``)
the held-code threshold moved by up to 11.8 mV/V and the ripple shift reached
0.536 mV at ff_hot seed 7. The latch is now drawn as a mirror image about its
axis, with vss shield tracks beside both regeneration nodes, clk_buf on the
far side of the outer shield and every xp and xn riser spanning both tracks.
xp and xn now differ by under 0.01 fF to every net in the extraction.

22 Latch refold and its channels
================================

Refolding the latch to the 20 um pitch put the StrongARM and the SR logic in
two bands, each with its own met2 channel. The channel planner refused the
first logic track order, because qb had to lie beyond reset_n for the PMOS
risers to clear the NMOS ones, and set_n and reset_n now lie below qb. The
refolded latch decides in 1.82 ns at ss_cold (delay bench through a scratch
configuration with the preamp and latch drawn), against 1.52 ns for the first
drawing, inside the 4 ns row.

23 Symmetry bench on its first runs
===================================

The swing generator looked for a tenth clock edge after the end of its
transient, and now stops at the ninth. The bench first asked for swings of
port nets that couple to no pair (clk), and now needs a swing only for nets
that couple to a pair. At code 32 the schematic is slightly off balance, so
dp and dn moved by -70.5 and -86.1 mV at the clock edges and a balanced
layout read as unbalanced. The clock events now give mirror nets the mean of
their two swings, because those events must hold only what an edge does to
both sides alike.

24 Wire loads in drawn schematics
=================================

LVS refused the input switches, the bias and the trim DAC with "the schematic
holds ideal elements", because their schematics still carried the plain
capacitors that stood for wiring. They were removed once each layout matched,
as for the preamp and the latch, so no configuration simulates a drawn block
from a schematic without its wiring.

25 Trim DAC dummies in LVS
==========================

The trim DAC's layout held 145 devices against 143 in the schematic. signoff
drops a dummy only when its drain, gate and source are one net, and the dummy
columns at the row ends share the vbn_dac and ibdac gate sheets of the units.
Tied-off dummy subcircuits (drain, source and body on vss) were added to the
trim DAC and reference schematics, which now match. The dummy gates add about
5.5 pF to vbn_dac and 1.1 pF to ibdac, which lengthens the settling of the
DAC bias after power-up.

26 Trim DAC and reference rule slips
====================================

The n-tap implant of the buffer n-well came 0.33 um from the NMOS implant on
a diagonal (nsdm.1, 0.38 um), and the taps moved out by 0.1 um. The steer
met1 rail ended on the middle of a tap's mcon (m1.4), and it was extended.
In the reference, the via2 stacks that tie the 1.9 pF capacitor's bottom
plate to vss sat beside the capm edge (Magic's capm.8), and they moved below
the capacitor. The met3 tab joining them left a narrow notch (m3.1 in both
decks), and it is now drawn flush with the plate.

27 Trim DAC height
==================

The trim DAC came out 320 um tall against the 270 um of the budget. Seven
rows of eleven unit slots with row-end dummies take 7 x 33 um, and the
135 kohm upper divider legs need two 67.25 um segments each to fit the
20 um width, so the divider block is about 76 um tall. The slice is then
about 430 um tall over its reference tile. The filter capacitors were redrawn
as 8.6 x 10.5 um (90.3 um2, against 90.25 um2 for the square), and the
reference's 1.9 pF capacitor as 18 x 53 um.

28 DC sweeps of the drawn comparator
====================================

With every block extracted, one trim run at tt took 140 s against 36 s with
the trim DAC and its reference as schematics, and 126 s of it went to the DC
sweeps. The extracted netlist needed 91,869 Newton iterations against 28,322,
most of them in the gmin stepping that starts each of the 66 DC analyses.
KLU and ``noopiter`` (gmin stepping without a plain Newton try first) cut
the DC part to 72 s with the same figures to the last printed digit, so the
trim, calibrate sweep and drift decks now set both.

29 Flow under the parallel sign-off
===================================

The first CI run with the configurations side by side failed flow_slack and
flow_routing with no figure. The flow bench runs OpenROAD-flow-scripts' own
make, which inherited ``-j``, ``-k`` and the job server of the make that ran
the configurations, and stopped on "No rule to make target
2_1_floorplan.sdc". The configurations now run with MAKEFLAGS, MFLAGS,
MAKELEVEL and MAKEOVERRIDES removed from their environment.

30 Co-simulated output vector over 32 bits
==========================================

The first logic model of the ramp bench put chukar_cal, the bisection engine
and the staircase engine behind one output vector of 35 bits. The bits
reached the deck three places off, so trim[5] drove the trim2 pin,
calibration ended on a wrong code with the threshold at -27.7 mV, and the
staircase never crossed it (the post failed with "does not flip"). Whether
d_cosim or the vlnggen shim drops the upper word was not traced. The model's
output vector is now exactly 32 bits: the staircase shows one ramp_on flag
for its whole run, and the deck measures its rise and fall.

31 Rounding in the ramp figure
==============================

At ff_hot the first ramp run printed a memory of 5.4e-17 mV, the rounding
left when the flip levels were taken as voltages less the threshold. The
post now turns each level into whole staircase units from the threshold and
requires odd units, so a comparator without memory gives exactly zero and a
level off the staircase fails the run.

32 Abutted trim DAC guard rings
===============================

The first drawing of the three-slice array failed DRC on difftap.3 (KLayout)
and diff/tap.3 (Magic), the 0.27 um spacing of diffusion and tap. Each trim
DAC guard ring ran to 0.125 um from its slice's side edge, so the rings of
two abutted slices stood 0.25 um apart, although the slice alone was clean.
The rings now run 0.135 um from the edge, and the array is clean. Putting
the old ring position back in a scratch copy and running
``signoff run signoff/top.toml --only drc`` gave the same failures on
chukar_array3 alone.

33 Column bisection on the ramp line
====================================

The first column-use figure bisected the held-code threshold with inn behind
64 kohm, and every die run met the 1.5 mV row. On the flat extraction the
thresholds clustered on a few values (+-0.342 and +-0.086 mV at ff_hot), and
behind 256 kohm or more every result on tt seed 16 was within 2 uV of zero.
inn was then read at the last two decisions. It moved by 0.87 to 1.56 mV
between them on 25 of 28 dies (20 at ff_hot and 8 at ss_cold, 64 kohm), and
by 1 uV on the other three, because the line does not recover from a kick
within a clock and each decision leaves its own kick. A tracking bisection
decides alternately near its end, so inn moved with its decisions and the
bisection followed them instead of a threshold. A first fix refused any
result with more than 0.0625 mV between the two readings, and it refused
almost every one of those dies. The column figure now comes from a staircase
up and down about the die's 1 kohm threshold, one level a clock. Every level
is reached after a run of equal decisions, as in a ramp, and the flip levels
up and down are read, with their difference as the hysteresis in column use.

34 Tile height of a redrawn reference
=====================================

The dac_reference fault draws the reference with 64 units, so dacref grows
taller. The top script took the tile height as a fixed number, so the
patched reference ran into the junction and the slice, and the flat
extraction of chukar shorted vss to trim2 and trim0 to trim4. The fault
then failed its own run for the wrong reason ("no item of spec:trim_range
went from pass to fail"). The tile is now as tall as the drawn reference.
The product's layout is unchanged (an XOR of chukar, chukar_tile,
chukar_slice and chukar_array3 against the earlier drawing found no
shape), and with the patch applied in a scratch copy the top passed DRC
and LVS.

35 Stale swing table
====================

The committed event swings of the symmetry bench had been written before
the estimated wire capacitors left ``spice/chukar.spice``, so the leaves'
rows no longer matched the schematic (the preamp's auxp node read
224.18 fF against 218.20 fF after the rerun). ``make symmetry-swings`` was
run again when the top's rows were added, and a test now checks that the
committed table has a row for every net of the top's schematic hierarchy.

36 Calibration released during power-up
=======================================

Every whole-circuit run had started from the DC operating point, so none
showed how long rst_n must stay low after power-up. A calibration released
0.3 us after a 20 ns ramp of supply and bench current, with no operating
point, ended on code 63 on the worst die of every corner (seed 16, code 36
from the operating point), and done rose at the usual 1670 ns, so the
failure was silent. The DAC reference gate line vbn_dac and the cascode
line ibdac charge from about a microampere, and the steering supply's
1.9 pF from its divider. In a copy of the power_up deck of commit 1192eaa
with rst_n released at 14 us and those nodes saved (outside CI and the make
targets), vbn_dac came within 2 mV of its value before release at 5.9 to
6.2 us, ibdac at 6.3 to 6.7 us, steer at 3.4 to 4.6 us and auxp - auxn at
7.0 to 7.5 us over the three corners, while vbn and vbc settled within
0.7 us. A search that starts earlier sees a DAC with too little current.
The circuit is unchanged. The datasheet holds rst_n low for 6 us after the
supply and the bench current have settled, the wait that ``make power-up``
found (``doc/power_up.rst``), and the power_up row keeps a release at that
wait in CI. The power_up_early row keeps the early release as a listed
miss.
