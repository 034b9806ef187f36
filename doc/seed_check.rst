.. ----------------------------------------------------------------------------
.. seed_check.rst    recorded run of make seed-check
.. ----------------------------------------------------------------------------

==============================
Same die in trim and calibrate
==============================

1 Result
========

``make seed-check`` ran the trim and calibrate benches on seeds 1 and 2 at
tt and compared them with ``tests/seed_check.py``, with the preamp and latch
simulated from their extracted layouts and the other blocks as schematics.
It was last run on commit a64f47a, where calibrate is a command bench with
its own decks, and printed exactly the table of the earlier run on commit
5c3f1cd, with the plain calibrate deck. The table below is its output. The trim
code is the code that a search on the trim bench's own table ends on, and the
trim threshold is that table's entry for the calibrated code. The untrimmed
offset from calibrate is its residual moved back to code 31.25 by the trim
bench's step.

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
     - 36
     - 36
     - 0.310
     - 0.312
     - -4.601
     - -4.732
   * - 2
     - 37
     - 37
     - -0.098
     - -0.104
     - -6.332
     - -6.399

Both seeds passed. The codes agree, and the thresholds agree within 6 uV,
against an 8 uV bisection step in calibrate, so the two decks draw the same
mismatch. The untrimmed offsets differ by up to 0.13 mV because calibrate
moves its residual back along a straight line while the trim table holds
each code's own step.
