Lane bring-up
=============

The lane was first closed at tt with every leaf block as a behavioural stand-in, then the
transistor cells were swapped in as they became ready, in the groups below, with the lane rerun at
tt after each group. Each run was ``python3 bench/lane.py --standin LIST --run build/swap/sN``,
schematic, with the codes from the lane's own rule. Once every leaf ran as transistors, the
stand-ins and the lane's --standin option were retired, so these runs can no longer be repeated
from the current tree.

.. list-table::
   :header-rows: 1

   * - Run
     - Transistor cells added
     - Result at tt
   * - s0
     - none (all stand-ins)
     - 0 errors in 254 bits
   * - s1
     - sampler
     - 0 errors, read margin 36.2 ps
   * - s2
     - rxamp
     - 0 errors, read margin 30.2 ps
   * - s3
     - bias, dqsrx, div4
     - read 0 errors, write 24 errors: VPU started from zero and had not settled (fixed by the idle state)
   * - s4
     - pdleg, vref, zqcmp
     - read 0 errors, write 29 errors, same cause
   * - s5
     - txout, esd, repamp
     - stopped before its result, superseded by s6
   * - s6
     - ckbuf, mux4, deser
     - the strobe code rule failed (delay per code taken from a wrapping edge, fixed)
   * - s7
     - ser8to4 (predrv and dline still stand-ins)
     - 0 errors, read margin 36.3 ps, write eye 104.1 mV
   * - s8
     - predrv, dline (every leaf a transistor cell)
     - 0 errors, read margin 35.2 ps, write eye 104.7 mV

Runs s0 to s2 predate the idle state and the later timeline, so their figures are not comparable with
s7 and s8. The failures met on the way are in failures.rst.
