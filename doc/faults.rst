.. ----------------------------------------------------------------------------
.. faults.rst    planted faults and their recorded runs
.. ----------------------------------------------------------------------------

==============
Planted faults
==============

1 Faults
========

Each fault is a patch under ``tests/faults`` that signoff applies to a copy
of the project, never to the product. Every block is drawn and simulated
from its layout, so a circuit fault patches the schematic and the layout
script alike (both views wrong, LVS clean), and its entry draws the layout
again before the row runs. The table lists each fault, the item that must
fail, and the configuration that holds its entry.

.. list-table::
   :header-rows: 1
   :widths: 18 42 20 20

   * - Fault
     - Slip
     - Fails
     - Configuration
   * - ``dac_reference``
     - The trim DAC reference (dacref) lists and draws 64 unit sinks instead
       of 32, so every steered unit carries half its current.
     - ``spec:trim_range``
     - ``signoff/chukar.toml``
   * - ``switch_control``
     - The input-switch control chain is one inverter short in the schematic
       and the drawing, so the inputs sit on vcal in operation and are
       released during calibration.
     - ``spec:function_corners``
     - ``signoff/chukar.toml``
   * - ``crossed_centroid``
     - Two slots of the main pair's common-centroid array have their gate
       straps swapped in the layout script.
     - ``lvs``
     - ``signoff/preamp.toml``
   * - ``last_vote``
     - The calibration logic keeps each trim bit on the last of its three
       decisions alone.
     - ``spec:logic_bench``
     - ``signoff/chukar.toml``
   * - ``clock_beside_node``
     - The latch's clk_buf track is moved beside xn alone in the layout
       script.
     - ``spec:symmetry``
     - ``signoff/chukar.toml``

2 Recorded runs
===============

The two circuit faults were applied by hand to a copy of commit 2839c0a and
run with ``signoff sim`` at tt, schematic netlists, nominal devices. The
table gives the figures beside those of the same commit without the fault.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Fault
     - Figure
     - Without
     - With
   * - ``dac_reference``
     - ``trim.step_mv``
     - 1.132 mV
     - 0.565 mV
   * - ``dac_reference``
     - ``trim.reach_mv``
     - 35.37 mV
     - 17.66 mV
   * - ``switch_control``
     - ``function.errors``
     - 0 of 20
     - 10 of 20

The DAC fault was also run through the calibrate command, on a copy of the
tree of commit 82c081a with the patch applied, at tt with nominal devices and
the preamp and latch extracted. The model's step parameter, taken from the
command's own parameter sweep, moved with the transistors while the codes
still agreed, as the table below shows.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Fault
     - Figure
     - Without
     - With
   * - ``dac_reference``
     - ``calibrate.step_mv``
     - 1.131 mV
     - 0.565 mV
   * - ``dac_reference``
     - ``calibrate.code`` and ``model_code``
     - 34 and 34
     - 36 and 36
   * - ``dac_reference``
     - ``calibrate.code_error``
     - 0
     - 0

The last-vote patch, applied to a copy of the same tree, gave
``logic.failures`` = 32 on the logic bench, against 0 without it.

3 CI run
========

In the CI run of commit 629cd6f, with every block drawn and extracted, every
fault was caught. The table gives the item that failed and its figures.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Fault
     - Caught by
     - Figures
   * - ``dac_reference``
     - ``spec:trim_range``
     - reach 16.4 to 19.6 mV at the three corners, against 32.9 to 39.1 mV
       without it
   * - ``switch_control``
     - ``spec:function_corners``
     - 10 wrong decisions of 20 at each of the three corners
   * - ``crossed_centroid``
     - ``lvs:preamp``
     - the preamp's LVS fails, the other five cells match
   * - ``last_vote``
     - ``spec:logic_bench``
     - 32 failed checks
   * - ``clock_beside_node``
     - ``spec:symmetry``
     - 13.4 mV (latch xp/xn at the clock's rising edge), against 0.047 mV
       without it

Both circuit faults were also drawn and checked by LVS on a copy of the tree
before they were added: the patched dacref matched with 160 devices and the
patched inswitch with 10 devices.
