Design review
=============

The plan was reviewed before any design work, and again later by reading alone. Each finding below
gives the failing case, its severity, the fix, and the test or run that covers it. Where the part that
would carry the test is not built yet, the finding says so and its entry stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A built-in offset in the DQS receiver moves rising crossings late and falling ones early by 5 to
       15 ps at ss, so the four sampler phases are no longer 125 ps apart and one delay code can't
       centre all four samplers.
     - serious
     - dqsrx has no built-in offset. A separate preamble detector with a 30 mV offset arms div4, so an
       undriven pair still never clocks the divider.
     - The lane prints each sampler's left and right margin and the four phase spacings (123.9 to
       126.1 ps at tt). The strobe bench prints the spacings and the duty error at the div4 input
       over every code at tt, ss and ff. dqsrx_tb shows arm stays low with an undriven pair.
   * - R2
     - A 2 UI static preamble and a strobe that stops with the last bit lose bits at both ends of a read
       burst, so fewer than 254 bits can be compared.
     - serious
     - The DRAM model sends a 4 UI toggling preamble and keeps DQS and data running 16 UI after the last
       compared bit. Writes are padded the same way.
     - prbs_bits and prbs_typical in the lane.
   * - R3
     - At ss and -40 C the follower needs 40 to 90 mV more Vgs than at 105 C, so VPU runs into VDD and
       the high level falls to 136 to 166 mV.
     - serious
     - The follower and its replica are sized at ss and -40 C with VPU at least 40 mV under VDD there,
       and Rs is at most 5 ohm.
     - The driver bench (high_level, at both temperatures and loads at every corner) prints VPU's
       headroom under VDD: 67.4 mV at ss and -40 °C, the smallest of the 12 points (schematic).
       doc/runs/driver_ss_cold.txt holds the earlier driver_tb run.
   * - R4
     - VPU droops under the gate charge of a write burst, costing about 19 mV of write eye at ss.
     - serious
     - repamp integrates, and its reservoir holds VPU within 3 mV over any write pattern, the first 16
       bits after idle included.
     - The driver bench starts a 16-bit burst from idle beside the same burst with VPU held still:
       the first 16 bits sit at most 0.60 mV lower and VPU moves at most 1.17 mV over the 12 points
       (schematic). The lane prints the VPU excursion over its whole write burst.
   * - R5
     - With a 6-bit code the ss corner needs code 62 of 63, and one swapped search passes the end of the
       range or times out.
     - serious
     - A 7-bit code with every corner's nominal code between 32 and 96, 320 word clocks a search,
       ZQ_RANGE at code 127 and ZQ_TIMEOUT only for an open resistor.
     - The model bench prints both ZQ codes at every corner, and the logic bench runs an open and a
       pinned resistor (zq_open_timeout) and ±3 mV of comparator offset.
   * - R6
     - The mean of the two swapped codes leaves an error of (dR)^2/Rn, which always lowers the
       resistance.
     - serious
     - The two codes are combined as resistances, 2 cA cB / (cA + cB), and zqcmp's pair is sized for
       2 mV sigma or less.
     - pumdq_seq combines the codes this way (checked against the old search for all code pairs).
       zq_pulldown_mismatch holds 38.8 to 41.0 ohm over 16 seeds at tt. The comparator's offset
       over those seeds is 2.5 mV sigma at tt and ff and 6.5 mV at ss, above the 2 mV of the plan,
       and the combined codes still keep the pull-down within 39 to 41 ohm at ss.
   * - R7
     - The channel's DC resistance and the replica's offsets were left out of the high-level budget.
     - serious
     - The replica's series resistor is 16 (Rs + 3 ohm), copying the channel model's 3 ohm, and the
       repamp pair is sized for 2.5 mV sigma or less.
     - replica.sp (txout with rch=3). high_level holds 189.7 to 207.7 mV over every corner,
       temperature and load, and high_level_mismatch 191.1 to 203.4 mV over 16 seeds at tt
       (schematic).
   * - R8
     - A ground-terminated line can't be driven below 0 V, so the tap must pull repeated bits toward
       the middle, which puts repeated ones under 180 mV unless the replica knows about the tap.
     - serious
     - A segmented tap that follows the inverse of the previous bit, and a 1/16 copy of the tap
       pull-down in the replica, switched with tap_en. The DQS pads run with the tap off.
     - The lane writes with the tap on and prints the level of repeated ones and the eye height.
   * - R9
     - A four-entry Gray-pointer FIFO sees itself full at full rate and drops about one byte in three,
       and rclk-side flops with a synchronous reset stay unknown because rclk is stopped in reset.
     - serious
     - Eight entries, a write side that never stalls, and an asynchronous reset on the rclk side.
     - The logic bench reads at full rate with rclk at eight phases against clk_ser, and the Icarus
       reset test (reset_unknowns) resets with rclk stopped.
   * - m1
     - Two word clocks of settle per sweep point are shorter than the read pipeline, which biases each
       sweep by one point.
     - minor
     - Six word clocks of settle per point.
     - Six word clocks of settle and six more before a point's result is taken; training_time, and
       the logic bench's strobe lags and eye-edge cases.
   * - m2
     - The write energy left out the follower gate charge, the hold capacitors and the tap current.
     - minor
     - The energy table includes them, and the DQS tap is off.
     - write_energy in the lane.
   * - m3
     - With the tap mux, each ser8to4 output must hold across two select windows, not one.
     - minor
     - q_i is retimed on the phase that makes it stable through W_i and W_(i+1).
     - ser8to4_tb, and the lane's write with the tap on.
   * - m4
     - The CI budget did not add up.
     - minor
     - Recomputed.
     - The README records the CI run time: about 42 minutes on 8 cores, most of it the lane.

Second review
-------------

A second reading of the plan, with no simulation, found five more cases. Each held for the plan as
written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - div4 starts on the first preamble edge, so which sampler takes the first bit depends on how far
       the strobe lags DQ. At slow the trained centre can fall one UI later than at fast, which shifts
       every 16-bit word by one bit. A self-synchronising PRBS checker passes at any shift.
     - serious
     - pumdq_gear gets a bit-slip, set after strobe training from a known word that is not PRBS, and the
       logic bench compares whole 16-bit words with strobe lags on both sides of a UI boundary.
     - The logic bench trains with DQS lags of 0 to 100 ps, across a UI boundary (the bit-slip moves
       from 3 to 2), and compares whole 16-bit words after training. Closed.
   * - S2
     - rclk stops between read bursts while clk_ser runs, so read pointers reset four apart drift by
       the gap, and the last bytes of a burst stay in the FIFO until the next one.
     - serious
     - Both pointers are reset before each burst, the read side starts from a synchronised first-write
       flag and drains the burst's byte count.
     - The logic bench's two-burst cases with gaps of 0, 1, 3, 8 and 40 word clocks. Closed.
   * - S3
     - div4, once armed, is never disarmed while read mode stays on. After a burst the terminated DQS
       pair sits at 0 V, and noise on an offset-free receiver can clock the divider, which gives false
       rclk edges and can start the next burst in the other divider state.
     - serious
     - dqsrx has arm_en: arm sets only while it is high and clears when it falls. The logic drops
       arm_en after the burst's strobe count and holds it low until the pair is parked, and the
       deserialiser's divider restarts with arm.
     - The strobe-path bench (bench/strobe_path.py) runs two bursts in one read mode with a parked gap
       and seeded differential noise: no phase edge in the gap and the same start in both. Closed.
   * - S4
     - No block made the 500 MHz word clock, so its phase against the 1 GHz serialiser clock after reset
       was undefined, and transfers timed for 1 ns could get 500 ps.
     - serious
     - ser8to4 divides clk1g by two into clkw, from the same divider chain, and the slice supplies it as
       the logic's word clock. Its constraint as a generated clock comes with the flow script.
     - ser8to4_tb holds clkw low in reset and measures its period and its skew to clk1g (+1.4 to
       +3.3 ps since the cell was rebuilt with latches, doc/runs/ser8to4_devices.txt) on the first
       rising edge after reset. The generated-clock constraint comes with the flow
       (signoff/pending, flow rows).
   * - S5
     - A sweep point that checks 64 bits sees only half of the PRBS7 period, so an edge-setting pattern
       is missed about half the time and an eye edge can be placed 10 ps too far out.
     - serious
     - Check nine words at each point with the seed bits masked, fewer coarse points, and repeat
       training from several PRBS phases in the logic bench.
     - Nine words a point with the checker's seven seed bits masked (137 bits checked), training from
       four PRBS phases in the logic bench, and training_time. Closed.

After the first lane
--------------------

The first transistor lane was read as a designer would, run again from a clean clone, and run on
cases its designers had not seen. The changes to the plan that followed were read once more against
the specification. L1 to L5 come from the lane, L6 to L10 from that second reading.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - After the channel at ss the DQS lines reach the pads with about 115 mV each, dline swings
       ±0.17 V and div4 needs about ±0.3 V, so div4 never starts and nothing is read.
     - serious
     - dline's output stage is a 16-fin pair into 5 kohm and its first stages restore the swing that
       dqsrx can't give at the pads' low common mode, and bias starts within 6 ns.
     - bench/strobe_path.py drives bias, dqsrx, dline and div4 through the channel: all four phases
       run from 30 mV a line (45 mV at 105 °C) at tt, ss and ff, with ±0.33 V or more at div4. The
       lane reads at ss (prbs_corners, read_strobe_margin).
   * - L2
     - The lane cost 5.5 to 5.9 CPU seconds a bit, and a whole CI run took 42 minutes before most
       benches existed. A time-out of the lane script's own turned machine load into a failure.
     - serious
     - The code pre-runs are gone, the write goes first with the bias starting during it, the lane
       runs trapezoidal integration at a 4 ps maximum step with looser tolerances, where a gear run
       at 1 ps moves the eye figures by less than 2 mV and 2 ps, and the script has no time-out.
       The strobe-path decks load the phases with the deserialiser's phase buffers and the clock
       side of each sampler. Bench sources are behavioural and set no breakpoints, except the
       DRAM's strobe pair, and every block run's step is set by how far it moves its parameter.
     - The lane prints cpu_seconds_per_bit; doc/runs/lane_step.txt holds the step, method and
       source comparisons against a gear reference at 1 ps, doc/runs/strobe_phase_load.txt the
       load and source comparisons and doc/runs/block_cost.txt the block runs'. In the CI run of
       commit 924a811 the deck cost 5.9 to 6.1 CPU seconds a bit (10.8 to 11.6 two releases
       before), the strobe sweep 16 to 17 CPU minutes a corner, and the whole run 40.5 minutes and
       234 CPU minutes, still over the 30 minutes and 150 CPU minutes aimed at (open; the README
       gives the figures).
   * - L3
     - The lane's codes came from a Python rule, not from the logic trained on the model.
     - serious
     - bench/lane.py runs the block runs, the model and the logic's training, and takes byte 0's codes
       from the logic's registers; the rule and the ZQ search script are retired.
     - The lane prints the codes and codes_trained; model_write_eye and model_read_margin compare the
       two at the same codes.
   * - L4
     - At a VDD below the specification's range zqcmp's NOR latch meets a singular matrix in the
       operating point and recovers only by gmin stepping, which the runner refuses.
     - minor
     - One extra fin on the latch's hold side gives it a defined power-up state without loading the
       StrongARM's outputs. The cell's own operating point from zero still needs gmin stepping (its
       preamplifier with the StrongARM's tail and pair, and the vref ladder), so the benches start from
       a supply ramp.
     - doc/runs/zqcmp_start.txt: zqcmp_tb and zqcal_tb at tt, ss, ff, the crossed corners and VDD
       0.63 V, with no stepping and the same decisions in both swap states. Partly open.
   * - L5
     - Write energy is 1.06 pJ/bit against the 0.6 stretch, and nothing broke it down by block.
     - minor
     - Energy by block and supply. A lane with a zero-volt source on each block's supply pins was
       tried and stopped at 123 ps at tt (see doc/failures.rst), so it was taken out again.
     - Open. The lane prints the write and read energy from both supplies (write_energy,
       read_energy), and nothing breaks them down by block yet.
   * - L6
     - Clearing arm in the postamble lets the detector set it again within 1 UI, and after the DRAM
       releases the pair div4 stays armed and free-running.
     - serious
     - dqsrx's arm_en: arm sets only while it is high. The logic drops arm_en after the burst's strobe
       count and holds it low until the pair is parked.
     - bench/strobe_path.py's two-burst run with a parked gap and seeded noise (37.8 mV rms): no phase
       edge in the gap and the same start at ss and ff; the lane prints rearmed = 0.
   * - L7
     - 128 data bits fill 17 bytes with the preamble byte, and an odd number of div4 cycles leaves the
       deserialiser's divider in the other phase for the next burst.
     - serious
     - The read side drains the data bytes plus two, arm_en falls on a byte boundary after an even
       number of div4 cycles, and the deserialiser's divider is held in reset while arm is low.
     - deser_tb (rclk restarts on the first ph0 edge after arm), the lane's 20 words and its disarm
       figures, and the logic bench's two-burst cases.
   * - L8
     - A 128-bit check after a 7-bit seed misses the same six positions of the PRBS7 period at every
       sweep point, and a whole period at the old point count overran 4096 word clocks.
     - serious
     - Nine words a point with the seed bits masked, a coarse strobe sweep at step 4 with four fine
       points at each edge.
     - training_time (2623 to 2759 word clocks on the model), and the logic bench's training from four
       PRBS phases.
   * - L9
     - The rd_en lead equalled the bias start, so at ss and -40 °C div4 could start on the second
       preamble edge.
     - serious
     - rd_en leads the static preamble by 6 word clocks (12 ns), and bias starts within 6 ns.
     - bench/strobe_path.py at ss and -40 °C: 4.62 ns from en to the first correct ph0 edge; bias_tb:
       4.38 ns at ss and -40 °C.
   * - L10
     - dline's swing requirement did not say what it measures.
     - minor
     - A differential amplitude of ±0.3 V at the div4 input, with div4 running from 60 mV a line as the
       pass condition.
     - As L1.

After the logic and the model
-----------------------------

The lane with its logic and model was run again from a clean clone and read once more, and the
changed plan was read against the specification. The findings below are those on vref, the read
eye's model and compared bits, training, the block runs' start and CI's cost.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L11
     - vref had 20 fF and about 12 kohm of source, so rxamp's input pair moved it 12 mV at DQ edges
       and 24 mV pk-pk over a read burst at tt, and the first ones after the static preamble crossed a
       raised threshold late.
     - serious
     - An 18 ohm ladder step, a select tree sized for about 2 kohm at ss and 1.5 pF on vref (rxamp's
       kick is 0.7 to 0.9 fC an edge with vref held, not 0.25 fC), 2.9 kohm at most and a time constant
       of 5.05 ns at ss with the passives' spread, 0.17 mA at most.
     - The vref bench's own rows (two-code step, full-range jumps both ways, current, kick) at tt, ss
       and ff, and the lane's vref_read_move row (doc/runs/vref_stiff.txt); model_read_margin.
   * - L12
     - The model measured a periodic eye, while the lane's margin is set by the first bits after
       idle, which rise from 0 V and cross vref late.
     - serious
     - The model's read eye is taken over the lane's burst as sent from idle, with vref's kick and
       settling and the strobe path's start-up from the block runs, and the time-domain lane that
       training runs on carries the same vref and start-up.
     - model_read_margin at tt, ss and ff (doc/runs/model_read_margin.txt); the logic bench.
   * - L13
     - The lane's margin window began at the first compared bit's time at the DRAM, about 250 ps
       ahead of the slice, so it took in lead bits that the comparison did not check.
     - serious
     - One definition of the compared bits, data bits 0 to 127 located at the sampler inputs by the
       DQ path's delay measured in the same run, for the comparison and every sampler's margin in
       the lane and in the model.
     - tests/test_lane.py (late first edges on either side, glitches in the lead and the trail,
       garbled inputs); prbs_bits and read_strobe_margin.
   * - L15, L19
     - A strobe window clipped at code 0 was centred as found, and a window whose edge the chosen vref
       pushes to code 0 at the re-centre escaped the rule.
     - minor
     - A window with an edge within an eighth of its width of code 0 or 127 is clipped. The coarse
       sweep takes the first run that is not, which is the copy one UI away where the line holds one,
       and the bit-slip moves with it. Otherwise the window is centred and STROBE_CLIPPED is set.
     - The logic bench's strobe_clip_code0, strobe_edge_code2 and strobe_clip_copy cases
       (doc/runs/training_burst.txt); each fails on the logic before the change.
   * - L16
     - The self-synchronising checker masked data bits 0 to 6 of every training burst, which are the
       bits that set the margin.
     - serious
     - Training compares every data bit of the burst from data bit 0 with PRBS7 from the TRAIN_SEED
       register at eight bit offsets and keeps the best, which gives the bit-slip. The checker serves
       the PRBS test mode only.
     - The logic bench's first_bits_fail case (bits 0 to 6 inverted over part of the window); the
       model bench at tt, ss and ff.
   * - L17, L18
     - The training table counted a continuous stream and a ZQ search that stops short of its
       time-out, and vref's settling was asked over 12 ns for a one-code step.
     - serious
     - A vref point is requested every 20 word clocks (7.1 word clocks from a two-code step to the
       first compared bit), and the next burst starts 16 word clocks or more after a vref jump. The
       worst case of the sequencer as built is 3555 word clocks (3611 at the largest read latency),
       65 above the plan's table, which leaves out each step's last result.
     - training_time at tt, ss and ff (2947 to 3075 word clocks in the model); the logic bench's
       zq_pinned case prints 3218; the vref bench's settling rows.
   * - L14
     - CI cost 205 CPU minutes (234 in the next CI run), so a 2-core machine would need well over an
       hour and a half of simulation against CI's two hours, before the logic's flow is added.
     - serious
     - Strobe-path decks by the trapezoidal rule at 3.5 and 4 ps, ser8to4 and the deserialiser rebuilt
       with static latches (1,965 devices in the lane instead of 2,249), the logic's fault aimed at the
       Icarus reset test, and the small decks checked against Gear runs at 1 ps. Then one mode and
       ZQ decode shared by the three predrivers and no tap logic on the DQS pair (1,793 devices), and
       the strobe sweep and ripple run powered up in runs of their own.
     - ``.ci/run`` prints its CPU total: 79.8 CPU minutes and 16.7 minutes in the CI run of commit
       36e7fa0, which has the stiff vref, the new block runs and the 5 ps strobe power-ups (68.0 and
       12.5 in that of commit 124c712, and 136 and 23.4 in that of commit 2354db6 on a slower machine;
       the CPU of one deck under load is in doc/runs/ci_load.txt).
   * - L20
     - The plan's CI table left out the lane at 256 compared bits, the vref bench and the faults' reruns.
     - minor
     - The table was redone, 140 CPU minutes with the flow and 150 at most.
     - As L14. The README gives each bench's CPU minutes in the CI run.
   * - L21
     - The read block run's operating point needed gmin stepping at some ZQ codes (at ss and -40 C at
       every code from 32 to 96), and the strobe power-up stopped on a time step too small at others,
       so the lane bench stopped at ss and -40 C.
     - serious
     - The read run ramps its supplies, ZQ code, rxamp's enable and vref from 0 V with uic. The strobe
       power-ups raise their inputs with the supplies and step 5 ps. The runner stays strict.
     - Both runs at every ZQ code from 32 to 96 at tt, ss and ff and both temperatures, none refused
       (doc/runs/block_startup.txt); the lane bench at ss and -40 C (doc/runs/crossed_corners.txt).
   * - L22
     - The kit's stock flow on the logic took 90 CPU minutes outside the project, and a layout fault
       that reruns it would take as much again.
     - serious
     - The flow within 25 CPU minutes, and the layout fault a slip that the flow meets before routing.
     - Open: the flow is not built yet (flow rows and fault_layout on signoff/pending).

The shared predriver decode
---------------------------

When the predriver became three cells (one mode and ZQ decode, pdcode, shared by the three drivers,
the data predriver on DQ and the DQS pair, and the tap predriver on DQ alone), the change was read
again against the specification and the plan, from its netlists and the waveforms of its runs, with
no new simulation. The cases worked through were the mode changes with the shared write and pden nets
(idle to write, the turnaround, ODT on and off, idle with codes kept), the DQS pads with their tap
gates tied, start-up, the crossed corners and the benches' loads. The design held in each. Two
benches did not load the shared nets as the slice does.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The driver bench's reference lane, which must differ from the burst's lane only by its still
       VPU, had no DQS drivers, so its pdcode drove a third of the load. Over the write entry its far
       end sat 4.6 to 5.5 mV from the main lane's at all 12 points, against 0.03 to 0.09 mV before.
     - minor
     - The reference lane carries the DQS pair as well.
     - tests/test_cells.py (the two lanes' instances and pdcode fan-out agree); the driver bench at
       four points, write entry within 0.01 mV (doc/runs/pdcode_loads.txt).
   * - P2
     - The write block run gave pdcode DQ's predriver alone as its load, with 40 ohm in place of the
       DQS drivers.
     - minor
     - The DQS pair's predrivers, drivers and clamps are in the run, held low.
     - tests/test_cells.py (the run's fan-out equals the slice's); the model bench at tt, ss and ff,
       write pulse within 0.035 mV (doc/runs/pdcode_loads.txt).

Two cases were left open because no run settles them yet. pdcode's pden6 edge is about three times
slower than before (105 ps at ss), so a ZQ code written while the termination is on leaves the large
segments switching later than the small ones for that long. No row covers this, and predrv_tb with a
code step under ODT would show its size. The doubled wire-load run was repeated on commit 36e7fa0
(R4 below).

Building the read path repairs
------------------------------

Once the lane compared every data bit from the first, its deserialised stream and its strobe
phases were read against the model at tt, ss and ff, from the lane bench's waveforms and from copies
of its decks stopped after the burst's start with the strobe path probed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The transistor deserialiser raises rclk on a burst's first ph0 edge and hands a byte over
       5.5 UI after its last sample, so the first two rclk edges carry stale bytes and data bit 0
       is at stream bit 19. The model had it at bit 3, so training, which looks for data bit 0 at
       stream bits 0 to 7, would have failed at every strobe code on the slice.
     - serious
     - The model frames bytes as the slice does. The gear writes nothing on a burst's first two rclk
       edges and drops arm_en one rclk edge later. The lane deck's arm_en moves with it.
     - The logic bench on the new model fails 32 of 39 cases with the old gear and none with the
       new one (doc/runs/read_framing.txt); the lane's prbs_bits at tt, ss and ff.
   * - R2
     - Before the static preamble the parked DQS pads sit 0.1 to 0.3 mV apart, which holds div4's
       clock high. The preamble reaches the detector directly but div4's clock through dqsrx and
       dline, so at ff and strobe code 83 arm releases div4 11 ps before its clock falls, and div4
       puts out a stray ph0 and ph90 and starts on ph180. The bit-slip absorbs it (5 instead of 3),
       but at tt and ss the margin is 40 and 126 ps and shrinks as the code rises.
     - serious
     - arm's rise enters div4 only while its clock is low. dqsrx holds its output low while
       disarmed, as dline oscillated when parked.
     - Strobe bench start runs and the lane's read at the trained bit-slip.
   * - R3
     - The known-word search reports bit-slips up to 15, and above 8 it reads the read FIFO's last
       entry, which the gear no longer writes. Training never goes there, but nothing refuses it.
     - minor
     - The search looks at bit-slips 0 to 7 only, so a word found only higher ends the byte's
       training with WORD_FAIL. The bit-slip is 3 bits wide in the gear, the sequencer and the
       BITSLIP register.
     - Logic bench case known_word_slip_above_7 (the DRAM's known word a byte out of turn, so the
       word lies at bit-slip 11): the search refuses it, WORD_FAIL on both bytes, and BITSLIP
       written with 11 reads 3. It fails on the RTL of commit d874739, whose search finds bit-slip
       11 and whose BITSLIP reads 11.
   * - R4
     - With every local net's wire load doubled, training at ss on the model ends with its window
       at strobe codes 5 to 51, 12 codes lower than at 0.15 fF, with the left edge within an eighth
       of its width of code 0. The record read the status as RECENTRE_FAIL and byte 1's WORD_FAIL;
       it was STROBE_CLIPPED on both bytes (L25 below), and the cause is L24.
     - serious
     - L24's choice of the coarse run: at ss the sweep now trains on the copy one UI later.
     - make wireload at tt, ss and ff (doc/runs/wireload.txt): every corner trains with no flag and
       writes and reads 255 bits with no error.

After the read-path repairs
---------------------------

The release with the stiff vref was run again from a clean clone, its lane was read as a designer
would, the model was traced through training, and the kit's stock flow was run once on the logic
outside the project. L24 to L37 are the findings. Those on the logic and its records are below.
L26 and L31, on div4's start and the lane's read check, are closed with R2 above. L32's direct
clear is built but its two-burst run is not, and L27 to L30, L33 and L34, on the lane's start, its
first read bits, the README's commands and CI's cost, are open and come with the slice repairs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L24
     - The coarse sweep judged a run clipped with its edges 2 codes past the outer passing points,
       but the flag is raised on the edges after the fine step and the re-centre, up to 5 codes
       further out. At ss with the wire loads doubled the run 8..48 passed by one code, became
       5..51 and was flagged, while the copy at 64..100 was ignored.
     - serious
     - The sequencer takes the first coarse run that stays unclipped with its edges 5 codes out,
       else the first that passes the rule with 2 codes, else the longest. STROBE_CLIPPED is a
       warning: the model, lane and ripple benches keep the codes, and the lane prints
       strobe_clipped.
     - Logic bench case strobe_firm_copy (a DQS lag that puts byte 0's first run at code 12, inside
       the 2-code rule, with the copy one UI later unclipped) at tt, and with the other lag cases on
       every corner's block runs in the model bench (row strobe_lag_cases); it fails on the RTL of
       commit d874739 at tt and ss. A clip-rule check after every lag case's training (no flag
       while the coarse sweep held a run unclipped with its edges 5 codes out). make wireload at
       tt, ss and ff (doc/runs/wireload.txt).
   * - L25
     - The model's testbench printed training_status as STATUS shifted right by 2, and the records
       read 1536 as RECENTRE_FAIL and byte 1's WORD_FAIL. It was STROBE_CLIPPED on both bytes.
     - serious
     - The testbench prints the whole STATUS word, and bench/status.py names its flags for the
       model, lane, ZQ and wire-load benches. The records are corrected.
     - tests/test_status.py: known words as STATUS and as the flags word, each bit's place, both
       bytes, and garbled words refused. The wire-load record names each corner's status.
   * - L35
     - The stricter rule with a plain fall-back to the longest run trains on a clipped window at ss
       (runs at codes 2..55 and 65..118) where the 2-code rule trains on the second with no flag.
     - minor
     - The tiered choice of L24.
     - The lag cases at tt in the logic bench and at tt, ss and ff in the model bench, with the
       clip-rule check.
   * - L36
     - The whole-burst training compare needs about 2.65 ns against the 2 ns word clock at the slow
       corner (-650 ps after the flow's repair).
     - serious
     - The eight offset counts are registered, and the next clock takes their minimum as a tree and
       loads the run's count. One compare serves both bytes. A point's result is taken one word
       clock later. The ZQ divider's operands come from registers, which takes its product off the
       search's last step.
     - doc/runs/logic_cells.txt: slack at slow with ideal clocks from -817 to +661 ps (compare
       +706 ps). The PRBS known-answer bench checks the latency and the shared compare on both
       bytes. The logic bench gives the same codes in every case. flow_slack_slow comes with the
       flow.
   * - L37
     - ASAP7's only flop with an asynchronous reset has a set pin, so each reset flop brings a tie
       cell (1,085 at finish), and the flow's cost follows the instance count.
     - minor
     - Synchronous resets where the clock runs, asynchronous on the rclk side and the reset
       synchronisers. clk and clk_ser come from the slice's divider, which stops in reset, so the
       top holds every output at its reset value while the synchronised reset is low, and
       slice_rst_n ignores SLICE_RESET until then.
     - The reset test; doc/runs/logic_cells.txt (generic cells 9677 to 8177, ASAP7 cells 10605 to
       10228, reset and set flops 1083 to 38).
