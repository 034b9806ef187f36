.. ----------------------------------------------------------------------------
.. seed_check.rst    recorded run of make seed-check
.. ----------------------------------------------------------------------------

=============================
Same die in trim and calibrate
=============================

1 Result
========

``make seed-check`` ran the trim and calibrate benches on seeds 1 and 2 at
tt, schematic netlists, and compared them with ``tests/seed_check.py``. The
table below is its output. The trim code is the code that a search on the
trim bench's own table ends on, and the trim threshold is that table's entry
for the calibrated code. The untrimmed offset from calibrate is its residual
moved back to code 31.25 by the trim bench's step.

.. list-table::
   :header-rows: 1

   * - Seed
     - Trim code
     - Calibrate code
     - Trim Vth (mV)
     - Calibrate Vth (mV)
     - Trim untrimmed (mV)
     - Calibrate untrimmed (mV)
   * - 1
     - 35
     - 35
     - -0.507
     - -0.504
     - -4.859
     - -4.757
   * - 2
     - 38
     - 38
     - 0.339
     - 0.344
     - -7.341
     - -7.405

Both seeds passed. The codes agree, and the thresholds agree within 5 uV,
against an 8 uV bisection step in calibrate, so the two decks draw the same
mismatch. The untrimmed offsets differ by up to 0.1 mV because calibrate
moves its residual back along a straight line while the trim table holds
each code's own step.
