pumdq datasheet
===============

pumdq is the controller side of one LPDDR-style data bit: a DQ pad and its DQS pair, writing and
reading at 8 Gb/s (125 ps UI) on ASAP7 low-threshold FinFETs, VDD 0.7 V and VDDQ 0.5 V, both ±5%,
-40 to 105 °C, with the SystemVerilog logic that trains it. It is a pre-layout design. Every circuit
figure here is from a schematic simulation in ngspice 45 with the kit's BSIM-CMG models, junction
areas from one rule and 0.15 fF of wire on every local net. Figures marked model come from the
real-number model (doc/model.rst) with its parameters from block runs at the same corner. Each figure
names the run that made it.

Driver
------

The driver is NMOS only. The pull-up is a 1536-fin source follower from VDDQ with a 40 fF capacitor
from its gate to its source, which holds its Vgs through an edge, and 4 ohm in series. Its gate swings
between ground and VPU. VPU comes from a 1/16 copy of the pull-up and its series resistor, plus 16
times the channel's 3 ohm of DC resistance, into one pull-down leg on the live ZQ code, so the copy
sees exactly the load that the DRAM's 40 ohm termination presents to the full driver. An integrating
amplifier (repamp) moves VPU until the copy's output equals 0.4 VDDQ, and the full driver, fed from the
same VPU, settles at the same level whatever the load capacitance. There is no loop around the pad.

The pull-down is 16 legs of 640 ohm, each a 240 ohm resistor and seven binary segments with their own
ballast resistors, so the ZQ code can absorb the ±15% resistor spread with its nominal code between 48
(ff) and 83 (ss). The same legs terminate the line on read. A tap pair (64-fin follower, 112-fin
pull-down) follows the inverse of the previous bit, so repeated bits are pulled 2 to 3 dB toward the
middle while transitions keep the full swing. The replica carries a 1/16 copy of the tap pull-down,
switched with tap_en, so repeated ones sit at the replica's level with the tap on. Because a
ground-terminated line can't be driven below 0 V, repeated zeros sit about 25 mV above ground.

Each pad has its own predriver (predrv), which turns the data bit into the follower's gate and the
seven segment gates of the legs. The three predrivers share one decode of the mode and the ZQ code
(pdcode), which gives write and the segment enables pden0 to pden6. Only DQ has a tap predriver
(tapdrv). The DQS drivers keep their tap devices with the gates held at ground, so that their pads
present the same load as DQ's.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - d0 to d7
     - in
     - write word at 1 GHz from the logic, d0 sent first, launched on clk1g rising
   * - ck0, ck90, ck180, ck270
     - in
     - 2 GHz quarter-rate phases, 125 ps apart
   * - rst_n
     - in
     - resets the clock dividers of the serialiser and the deserialiser
   * - wr_en, odt_en, tap_en, rd_en, pwr_en
     - in
     - mode controls (see Modes)
   * - arm_en
     - in
     - lets the preamble detector arm div4; arm clears when it falls (see Read bursts)
   * - zq0 to zq6
     - in
     - ZQ code of every pull-down leg, replica and ZQ legs
   * - vc0 to vc5
     - in
     - VREF code, 25 to 175 mV in 64 steps at VDDQ 0.5 V, ratiometric
   * - sc0 to sc6
     - in
     - strobe delay code
   * - zq_swap, zq_clk
     - in
     - ZQ comparator input swap and clock
   * - zq_cmp
     - out
     - ZQ comparator decision, 1 when the pad is above 4/19 VDDQ (zq_swap = 0)
   * - zqpad
     - pad
     - to the 240 ohm reference resistor to VDDQ
   * - dq, dqs_t, dqs_c
     - pad
     - data and strobe
   * - rd0 to rd7, rclk
     - out
     - read byte and its 1 GHz clock, rd0 oldest, stable at rclk rising; rclk runs only in a burst and
       restarts with arm
   * - clk1g, clkw
     - out
     - 1 GHz serialiser clock and 500 MHz word clock, both from the divider on ck0
   * - vdd, vddq, vss
     - supply
     - 0.7 V core, 0.5 V I/O, ground

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - Controls
     - Behaviour
   * - write
     - wr_en = 1, odt_en = 0
     - DQ drives the data with the tap (tap_en = 1), DQS drives an edge-aligned 1010 pattern with its tap off
   * - read
     - wr_en = 0, odt_en = 1, rd_en = 1
     - the 16 legs of each pad terminate to ground, the receiver, strobe path, samplers and deserialiser run
   * - idle
     - all 0, pwr_en = 1
     - every output gate is off and the pads are high-impedance, VPU and every code are kept

Read bursts
-----------

rd_en must lead the DRAM's static preamble by 6 word clocks (12 ns). The CML bias starts within
4.4 ns of rd_en (ss, -40 °C), and the first correct ph0 edge follows en by 4.6 ns there, which leaves
room for the detector and the delay line to settle. rd_en stays high through a whole training sweep.

The DRAM drives a static preamble (DQS_c high) for 2 ns, then toggles DQS for 4 UI, sends the data
edge-aligned with DQS, keeps both running for 16 UI after the last data bit and releases the pair,
which the termination parks at 0 V. arm_en rises as the DRAM starts the static preamble. The
preamble detector then sets arm once DQS_c is driven more than about 30 mV above DQS_t, and div4
starts on the first rising DQS edge, 4 UI ahead of data bit 0, so 128 data bits fill 17 bytes. The
deserialiser's divider is held while arm is low, so every burst starts div4 and rclk in the same
state.

A parked pair sits only a fraction of a millivolt apart, which on its own would leave the strobe
path's state to chance. While arm is low, dqsrx holds its output 150 mV in the static preamble's
direction, so dline rests and div4's clock stays low. The detector sees the preamble on the
undelayed pair, up to 250 ps before the line brings it to div4, so arm's rise enters div4 through a
latch that passes it only while div4's clock is low. A pair that the DRAM parks high therefore
still starts div4 on the first toggling rise. arm's fall clears div4 and the deserialiser's divider
at once, without waiting for a strobe edge. rclk rises on the burst's first ph0 edge and every eighth sampler firing after it, and a
byte reaches rd0..rd7 at the rclk fall 5.5 UI after its last sample, so the first two rclk edges
of a burst carry the latches' earlier contents and data bit 0 is stream bit 19 from the first edge
at a bit-slip of 3. The logic writes nothing on those two edges. arm_en falls on the rclk edge
that delivers the burst's data bytes plus three, counted from the first rclk edge, and stays low
until the pair is parked, about 1.5 ns after the DRAM releases it, so the postamble and any noise
between bursts never clock the samplers.

Logic
-----

pumdq_logic (rtl/) runs on the 500 MHz word clock (clk, clkw from the slice), the 1 GHz serialiser
clock (clk_ser, clk1g, rising with clk) and each byte's read clock (rclk). It serialises 16-bit
words 16:8 for ser8to4, moves read bytes from rclk to clk_ser through an eight-entry FIFO whose
pointers restart every burst, aligns them into 16-bit words with a bit-slip, and holds the PRBS7
generator, the training compare, the self-synchronising checker, the registers and the training
sequencer. It has two byte lanes (BYTES = 2), each standing for one slice of this kind with its own
strobe and VREF codes. Yosys synthesis gives 8177 generic cells and no latches, and Verilator's lint
at -Wall is clean (doc/runs/logic_cells.txt).

clk and clk_ser come from the slice's divider, which stops while the slice is in reset, and rclk runs
only inside a read burst. Each clock has its own reset synchroniser, asserted with rst_n and
released after two edges. The rclk side of the read FIFO resets asynchronously from burst_open, and
every other flop resets synchronously on the first edges after its clock starts. Until the
synchronised reset is released, every output is held at its reset value by the reset itself (ser_d
by clk_ser's), and slice_rst_n follows rst_n alone, so that a SLICE_RESET bit left at 1 from
power-up cannot hold the slice and its clocks. Note that SLICE_RESET stops clkw and clk1g while it
is set, so it can be cleared only by rst_n when the logic runs on those clocks.

Training runs on a write of TRAIN to CONTROL. ZQ calibration searches twice from code 64, one step
per compare every 4 word clocks, with the comparator's inputs swapped for the second search, and
combines the two codes as resistances, 2 cA cB / (cA + cB). Each byte then sweeps the strobe code
at mid VREF (32 points at step 4, then 4 fine points at each edge of the chosen window), sweeps VREF
at the strobe centre (32 points at step 2), re-centres the strobe (4 points at each edge) and finds
the word boundary from a burst of KNOWN_WORD. A point is one burst of 10 words. Points are requested
every 15 word clocks, and a point's codes change while arm_en is low, about 2 word clocks ahead of
its burst's first data bit. VREF points are requested every 20 word clocks, so that a two-code step
has 7 word clocks to settle. After a VREF jump (to code 0 for the sweep, and to the chosen code) the
next burst's static preamble starts 16 word clocks after the jump or later.

Each point compares every data bit that its ten words hold, from data bit 0, with PRBS7 from
TRAIN_SEED, which is the sequence that the DRAM sends for a training read. Where data bit 0 lands in
the received stream depends on where the strobe settles, so the compare runs at stream offsets 0 to
7 at once and keeps the offset with the fewest errors. A point passes with no error in its
160 − offset bits. The first word is compared with the sequence directly at each offset (a wrong
offset fails about half of it) and the later words through the PRBS7 recurrence, which comes to
the same test. The offset is data bit 0's place, and the word-boundary step must find the known
word at that same bit-slip, or it sets WORD_FAIL. The search looks at bit-slips 0 to 7 only,
because above 7 the gear would pack the burst's last byte, which the FIFO never holds. The
self-synchronising checker, which masks the first 7 bits of every burst, serves only reads started
with CONTROL.READ. The compare takes two word clocks a word: the first registers each offset's count
and the checker's, the second takes their minimum and adds into the point's count. The bytes train
one after the other, so one offset compare serves both, and a point's result is taken 7 word clocks
after its arm window closes.

A strobe window counts as clipped when one of its edges lies within an eighth of its width of code 0
or code 127 (about 12 ps at tt, where a window is about 55 codes of 1.7 ps). STROBE_CLIPPED of the
byte is set when the window after the fine step or after the re-centre is clipped. The fine step
and the re-centre together can move each edge up to 5 codes beyond the coarse run's last passing
points, so the coarse sweep's runs are judged by the same rule with their edges taken 5 codes out,
and the first run that stays unclipped is taken. Where there is none, the first run that stays
unclipped with its edges 2 codes out (halfway to the failing points) is taken, and where there is
none of those either, the longest. Within each choice a later run must be longer by more than two
points to displace the first. So where the line holds the window's copy one UI away without
clipping, training uses the copy, the word-boundary step moves the bit-slip by one, and the flag is
never set while the sweep held a run that could not become clipped. STROBE_CLIPPED warns of lost
margin, and the trained codes are kept.

Each step ends after its fixed number of points, each result taken at a fixed time after its burst,
and a step with no passing point sets its flag and ends the byte. In the worst case, with both ZQ
searches running their 80 compares, training takes 3566 word clocks at the default read latency
(3622 at the largest), against 4096: the 3555 and 3611 counted for the sequencer of commit
36e7fa0 (doc/runs/training_burst.txt) and 11 word clocks that the pipelined compare and the ZQ
divider add (doc/runs/logic_cells.txt).

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x00
     - CONTROL
     - 0 TRAIN, 1 ZQ, 2 READ, 5:4 MODE, 6 TAP, 7 WRITE_PRBS, 8 READ_KNOWN, 9 POWER, 10 SLICE_RESET
     - 0x0240
     - rw, w1
     - commands (write 1 to start) and mode: 0 idle, 1 write, 2 read
   * - 0x01
     - STATUS
     - 0 BUSY, 1 DONE, 2 ZQ_TIMEOUT, 3 ZQ_RANGE, 4/7 STROBE_FAIL, 5/8 VREF_FAIL, 6/9 WORD_FAIL (byte 0/1),
       10 RECENTRE_FAIL, 11/12 STROBE_CLIPPED (byte 0/1)
     - 0
     - ro
     - training state and flags, cleared by a start of TRAIN or ZQ
   * - 0x02
     - ZQ_CODE
     - 6:0
     - 64
     - rw
     - live ZQ code
   * - 0x03, 0x04
     - ZQ_CODE_A, ZQ_CODE_B
     - 6:0
     - 0
     - ro
     - last code of each search
   * - 0x05
     - TRAIN_CLOCKS
     - 15:0
     - 0
     - ro
     - word clocks of the last training
   * - 0x06
     - READ_LATENCY
     - 3:0
     - 8
     - rw
     - word clocks from rd_req to the DRAM's static preamble, 1 to 15
   * - 0x07
     - KNOWN_WORD
     - 15:0
     - 0x0F35
     - rw
     - word of a known-word burst, bit 0 first
   * - 0x08
     - BURST_WORDS
     - 7:0
     - 16
     - rw
     - length of a burst started with CONTROL.READ
   * - 0x09
     - TRAIN_SEED
     - 6:0
     - 0x7F
     - rw
     - PRBS7 state from which the DRAM sends a training read; 0 is ignored
   * - 0x10 + 8b
     - STROBE_CODE(b)
     - 6:0
     - 0
     - rw
     - strobe delay code of byte b
   * - 0x11 + 8b
     - VREF_CODE(b)
     - 5:0
     - 32
     - rw
     - VREF code of byte b
   * - 0x12 + 8b
     - BITSLIP(b)
     - 2:0
     - 0
     - rw
     - word alignment of byte b, 0 to 7
   * - 0x13 + 8b
     - STROBE_WINDOW(b)
     - 6:0 left, 14:8 right
     - 0
     - ro
     - passing strobe codes after the re-centre
   * - 0x14 + 8b
     - VREF_WINDOW(b)
     - 5:0 low, 13:8 high
     - 0
     - ro
     - passing VREF codes
   * - 0x15 + 8b, 0x16 + 8b
     - ERRORS(b), CHECKED(b)
     - 15:0
     - 0
     - ro, write clears
     - bit errors and bits checked in reads started with CONTROL.READ, saturating

A ZQ search that makes 80 compares without two toggles sets ZQ_TIMEOUT and keeps code 64 (an open
resistor walks the code to 0), and one that pins at code 127 keeps 127 and sets ZQ_RANGE. During
training, writes to the code registers and to TRAIN_SEED are ignored. TRAIN_SEED must hold the
state that the DRAM is set to send, and a write of 0 is ignored because PRBS7's all-zero state
would match a line stuck low. A read burst is requested with a one-clock
rd_req pulse and rd_words, and the DRAM starts the static preamble READ_LATENCY word clocks after
the edge that raised rd_req.

Results
-------

Figures from the CI run of 2026-12-23 19:41 (``.ci/run`` at commit 2e324b1, signoff's lane, model
and vref benches at each corner). At each corner the lane bench runs the block runs, builds the model
with the logic, trains on it, and then runs one PRBS7 period written and one read burst through the
channel in one ngspice run with every leaf block as transistors, at the codes that training found for
byte 0. The read check compares data bits 0 to 127 of the burst where the gear takes them at the
bit-slip that training found (stream bit 16 plus the bit-slip, so a read framed at another lag
fails), and the margins are taken at the sampler inputs. Bit n
spans t_n + d to t_n + d + UI, where t_n is the midpoint of the DRAM's edge of bit n and d the DQ
path's delay measured in the same run (225.4, 226.7 and 223.6 ps at tt, ss and ff), and each
sampler's margin takes only its strobe instants inside that span. The model bench runs the same
steps up to training on its own. The model takes its read eye over the same burst as sent from idle,
with vref's kick and settling and the strobe path's start-up (doc/model.rst), and locates the same
bits on its own rxamp output. Its read strobe margin is within 0.95%, 0.89% and 0.73% of the
lane's at tt, ss and ff, so model_read_margin is met. The logic bench (50 cases around the model at
tt) had 0 failures and 1 open-resistor time-out, the model bench's 20 strobe lag cases had 0 failures
at each corner, and the Icarus reset test gave 0 unknown outputs. Training ended with DONE and no
flag at every corner, with bit-slip 3. Of the run's 33 sign-off rows 30 are met and the three flow rows are not
measured, so sign-off is open (see Known limits). The three faults of the run were all caught.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - bit errors, write and read at the trained bit-slip, schematic (prbs_typical, prbs_corners)
     - 0
     - 0
     - 0
     - 0
   * - read bit errors at the trained bit-slip, schematic (read_at_trained_bitslip, own row)
     - 0
     - 0
     - 0
     - 0
   * - bits compared with those sent, write plus read, schematic (prbs_bits)
     - 254 or more
     - 127 + 128
     - 127 + 128
     - 127 + 128
   * - read strobe margin, worst of four samplers, schematic (read_strobe_margin)
     - 20 ps or more at ss
     - 51.2 ps
     - 50.9 ps
     - 48.3 ps
   * - read strobe margin, samplers 0 / 1 / 2 / 3, schematic (ps)
     -
     - 52.1 / 51.2 / 51.3 / 51.5
     - 51.8 / 51.4 / 50.9 / 51.3
     - 49.3 / 48.3 / 48.5 / 48.6
   * - write eye height at the DRAM pad, central 0.3 UI, schematic (write_eye_height)
     - 70 mV or more at ss
     - 101.1 mV
     - 98.5 mV
     - 108.4 mV
   * - write eye height, model
     -
     - 104.6 mV
     - 97.5 mV
     - 108.0 mV
   * - model against schematic, write eye (model_write_eye)
     - 20% or less
     - 3.5%
     - 1.1%
     - 0.4%
   * - read strobe margin, worst sampler, model
     -
     - 51.7 ps
     - 51.4 ps
     - 48.7 ps
   * - read strobe margin, samplers 0 / 1 / 2 / 3, model (ps)
     -
     - 51.7 / 53.0 / 51.7 / 53.6
     - 51.5 / 52.0 / 51.4 / 52.6
     - 48.7 / 50.6 / 48.7 / 51.1
   * - model against schematic, read strobe margin (model_read_margin)
     - 20% or less
     - 0.95%
     - 0.89%
     - 0.73%
   * - read margin estimate at 1e-12, 1.5 ps rms jitter, 1 mV rms noise, model (read_margin_estimate)
     - 0.2 UI or more
     - 0.661 UI
     - 0.648 UI
     - 0.670 UI
   * - training, ZQ and both bytes, model (training_time)
     - 4096 word clocks or less
     - 2958
     - 3086
     - 3070
   * - strobe lag cases failed of 20 on the corner's block runs, model (strobe_lag_cases, own row)
     - 0
     - 0
     - 0
     - 0
   * - codes trained on the model: ZQ (search A, B), VREF, strobe, bit-slip, byte 0
     -
     - 62 (62, 62), 27, 60, 3
     - 82 (82, 82), 29, 39, 3
     - 48 (48, 48), 25, 86, 3
   * - vref two-code step to a quarter step, slowest place in the range (ns, vref_step_settle)
     - 13 or less
     - 7.65
     - 11.42
     - 5.01
   * - vref jump from code 0 to 63 to a quarter step (ns, vref_jump_settle_up)
     - 32 or less
     - 17.96
     - 26.62
     - 12.09
   * - vref jump from code 63 to 0 to a quarter step (ns, vref_jump_settle_down)
     - 32 or less
     - 8.32
     - 13.13
     - 5.25
   * - vref cell's current from VDDQ (mA, vref_current)
     - 0.2 or less
     - 0.138
     - 0.114
     - 0.170
   * - vref's largest move under rxamp's kick, read burst from idle (mV, vref_kick)
     - 1 or less
     - 0.48
     - 0.33
     - 0.68
   * - vref's largest move over the compared read bits in the lane (mV, vref_read_move)
     - 1 or less
     - 0.48
     - 0.72
     - 0.51
   * - write energy, controller supplies, schematic (stretch)
     - 0.6 pJ/bit or less at tt
     - 1.12 pJ/bit
     - 0.96 pJ/bit
     - 1.31 pJ/bit
   * - read energy, controller supplies, schematic (stretch)
     - 0.6 pJ/bit or less at tt
     - 0.47 pJ/bit
     - 0.39 pJ/bit
     - 0.60 pJ/bit
   * - CPU seconds a bit of the lane deck, schematic
     - 3 or less (goal)
     - 2.97
     - 2.96
     - 3.17

The run took 22.9 minutes on 8 cores and 122.9 CPU minutes (121.1 user, 1.8 system), on a machine
that ran the same strobe deck 1.6 to 1.8 times slower than it did alone 40 minutes later
(doc/runs/ci_load.txt).

vref is stiff enough that rxamp's input pair no longer moves it. Its main ladder has 18 ohm a step
(3.78 kohm in all), its select tree comes to about 2 kohm at ss, and it holds 1.5 pF at the output.
With the passives' spread its source resistance is 2.93 kohm at worst (ss), and its time constant
5.05 ns, which the sequencer's waits of 20 word clocks a VREF point and 16 word clocks after a jump
cover. The cell draws 0.17 mA at most. Its rows are in the table above. The vref bench gives the
settling, current and kick rows, stepping the cell through code writes and running rxamp on it
with a read burst from idle, and the lane gives vref's move over the compared bits.

doc/plots/training_ss.png shows byte 0's training on the model at ss (the strobe sweep at mid VREF,
the VREF sweep and the re-centre, from the model bench's block runs in an earlier CI run) and the
model's read margins against the strobe code. doc/plots/read_margin_ss.png is the model's margin scan
of the read eye at ss over every fourth strobe code at VREF code 32, from the model bench at ss
(``bench/model.py --corner ss``, 2026-12-21 12:24), with the trained code marked.

The write energy counts both DQS drivers in full against the one DQ bit, and the replica's 0.75 mA
bleed. Energy by block, and with the DQS pair shared over a byte, is not measured yet (see Known
limits).

Blocks
------

Each figure is from the block's own testbench (bench/blocks/BLOCK_tb.sp) run with
``python3 bench/ngrun.py bench/blocks/BLOCK_tb.sp --corner C -c CELL ...``, schematic.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - tt
     - ss
     - ff
   * - ckbuf
     - 20 to 80% edge into four mux4 and ser8to4 (ps)
     - 6.8
     - 9.6
     - 5.0
   * - mux4
     - duty error at 4 GHz (ps)
     - 2.0
     - 2.4
     - 1.4
   * - ser8to4
     - q margin before its first window opens (ps)
     - 86.0
     - 72.5
     - 95.1
   * - predrv
     - pull-up to pull-down delay mismatch (ps)
     - 3.0
     - 4.7
     - 1.8
   * - tapdrv
     - delay from dprev to the tap gates (ps)
     - 39.8 to 43.6
     - 51.4 to 57.6
     - 31.2 to 33.6
   * - pdcode
     - 20 to 80% edge of write into three predrivers and tapdrv (ps)
     - 30.6
     - 41.2
     - 23.8
   * - pdleg
     - code for 640 ohm at 100 mV
     - 63
     - 83
     - 48
   * - txout
     - VPU headroom to VDD for the high level (mV)
     - 117.6
     - 93.3
     - 143.3
   * - repamp
     - VPU droop under a 0.5 mA pulsed load (mV)
     - 1.10
     - 2.01
     - 0.72
   * - vref
     - code 0 and code 63 (mV)
     - 25.0, 175.0
     - 23.8, 166.2
     - 26.3, 183.8
   * - zqcal
     - 16 legs at 100 mV after the ZQ search (ohm)
     - 40.38
     - 40.21
     - 39.97
   * - bias
     - reference current (uA)
     - 99.9
     - 81.1
     - 125.5
   * - bias
     - start from en, settled to 1% (ns)
     - 1.57 to 4.03 at the other corners and temperatures
     - 4.38 at -40 °C
     - 1.57 to 4.03
   * - rxamp
     - gain at vref 100 mV
     - 2.97
     - 2.18
     - 3.78
   * - sampler
     - resolves 1 mV (ps)
     - 73.8
     - 102.6
     - 53.4
   * - sampler
     - aperture delay (ps)
     - 13.9
     - 17.8
     - 10.5
   * - deser
     - worst setup and hold at any latch (ps), deser_tb runs of 2026-12-22 in doc/runs/deser_devices.txt
     - 177.2, 130.9
     - 180.2, 133.1
     - 175.0, 129.4
   * - dqsrx
     - duty error (ps), with the output hold's devices, doc/runs/div4_start.txt
     - 0.127
     - 0.082
     - 0.122
   * - dline
     - largest step, span (ps), ±0.1 V input
     -
     - 3.2, 250.8
     - 1.8, 176.3
   * - strobe path
     - smallest swing a line at the pads at which all four phases run (mV), at -40 / 25 / 105 °C
     - 30 / 30 / 45
     - 30 / - / 45
     - 30 / - / 45
   * - strobe path
     - differential amplitude at the div4 input from 60 mV a line (V), at 25 °C or the corner's own
     - 0.416
     - 0.327
     - 0.468
   * - div4
     - phase spacings (ps), with the retiming latch, doc/runs/div4_start.txt
     - 124.5 to 125.4
     - 124.5 to 125.5
     - 124.6 to 125.4
   * - div4
     - armed while its clock is high: first ph0 after the next rising input edge (ps), no phase edge before it
     - 44.5
     - 59.4
     - 33.5

The predrv, tapdrv and pdcode rows are from predrv_tb, which runs the three cells as the DQ lane
has them, with the DQS pair's two predrivers on the same write and pden nets (doc/runs/predrv_split.txt).

The ser8to4 row is from the runs of doc/runs/ser8to4_devices.txt on the cell of 246 devices, at
0.15 fF, where the testbench starts from uic.

Block rows
----------

The driver, zq and mismatch benches are command benches of the sign-off configuration
(``signoff sim signoff/pumdq.toml BENCH --corner C``). Each first calibrates ZQ the way the slice
does: zqcal's ten legs by code at 100 mV, its comparator on two pad ramps and the vref_zq tap at
the corner and temperature, then the logic's ZQ command on the model (``+case=zq``). The figures
below are schematic, from the CI run of 2026-12-23 05:50 (commit 7ce7191; bench/driver.py and
bench/zq.py, which also take ``--corner``, ``--temp`` and ``--cload`` outside sign-off).

The high level is the settled level of repeated ones at the DRAM termination, taken at the end of a
400 ns power-up with data and the previous bit high and the tap on. The channel's skin-effect
branches reach down to about 10 MHz, so a PRBS run of ones is still several percent short of it
(the lane's repeated ones read 166 to 182 mV). The burst figures compare a 16-bit burst from idle
with the same burst beside it on a VPU held still.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - high level at -40 / 105 °C, 250 and 500 fF (mV, high_level)
     - 180 to 220
     - 199.0 / 199.3
     - 190.4 / 189.7
     - 207.7 / 207.5
   * - ZQ code at -40 / 105 °C
     -
     - 61 / 65
     - 78 / 82
     - 48 / 50
   * - VPU headroom under VDD at -40 / 105 °C (mV)
     - 40 or more (plan)
     - 108.1 / 136.2
     - 67.4 / 93.7
     - 146.6 / 176.8
   * - VPU excursion over a burst from idle (mV)
     - 3 or less (plan)
     - 1.15 or less
     - 1.17 or less
     - 1.06 or less
   * - first 16 bits from idle below the same bits on a still VPU (mV)
     -
     - 0.58 or less
     - 0.59 or less
     - 0.57 or less
   * - pull-down of the 16 legs at 100 mV after ZQ calibration (ohm, zq_pulldown)
     - 36 to 44
     - 40.38
     - 40.21
     - 39.97

The load does not move the settled level (it is a DC level), and the burst figures moved by less
than 0.02 mV between 250 and 500 fF.

The strobe bench drives bias, dqsrx, dline and div4 from the DRAM's DQS pair through the channel,
with the pads terminated on their legs and each phase loaded by the clock side of its sampler (its
clock inverter and the tail and reset devices on that inverter's output) and the deserialiser's two
phase buffers, and sweeps every code from 0 to 127 with DQS toggling. Each code holds 4 UI (6 UI into
a new coarse segment) and is read over its last 2 UI, and each phase edge is tied to the line edge
that clocked it. Against runs that hold a code at a 1 ps step, a swept step is good to about 0.9 ps
at ss and 0.3 ps at ff, and the span to about 2 ps. The ripple bench trains on the model at ss,
then runs the strobe path at the trained code with 35 mV pk-pk at 50 MHz on VDD for 40 ns. Each
bench powers the path up in a run of its own at a 20 ps step with the pair parked, and starts its
measuring run from the end of that run with the channel at its operating point (run record
"Strobe sweep and ripple run powered up apart"). The measuring runs integrate by the trapezoidal
rule at 3.5 ps (sweep) and 4 ps (ripple), which holds the largest step within 0.2 ps of Gear at
2 ps (doc/runs/strobe_step.txt).

The strobe bench also starts six read bursts as the lane does from idle, at codes 0, 86 and 127
with the pads parked by the termination and the DRAM's DQS_t source 0.4 mV off either way (0.2 mV
at the pads). Each park sign powers up once at code 0, and each burst sets its code, waits
0.6 ns, raises arm_en with the static preamble at the DRAM and toggles 2 ns later. The bench counts
every phase edge from arm's rise to the first rise of div4's input after the DRAM starts toggling,
and checks that ph0 is the first phase to rise after it, within a UI. The same runs at every code
from 0 to 127 are in doc/runs/div4_start.txt. Figures are from the CI run of 2026-12-23 19:41
(commit 2e324b1, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - largest step over every code (ps, strobe_step)
     - 5 or less at ss
     - 2.26
     - 3.14
     - 2.12
   * - steps that go backwards (strobe_monotonic)
     - 0
     - 0
     - 0
     - 0
   * - span from code 0 to 127 (ps, strobe_span)
     - 125 or more at ff
     - 213.4
     - 253.0
     - 178.3
   * - delay pk-pk under 35 mV pk-pk, 50 MHz VDD ripple (ps, strobe_ripple)
     - 12 or less at ss
     -
     - 3.25
     -
   * - phase edges from arm's rise to the first toggling rise, six burst starts (div4_start_stray_edges, own row)
     - 0
     - 0
     - 0
     - 0
   * - burst starts on ph0 within a UI of the first toggling rise, of six (div4_start_on_ph0, own row)
     - 6
     - 6
     - 6
     - 6

The smallest step at ff is the step into coarse segment 10 (code 79 to 80), 0.29 ps when the code is
held at a 1 ps step (``bench/strobe.py --mode reference``, before div4's loads changed), so the line
is monotonic there with little to spare. The ripple figure is at the strobe code that the bench's
own training found (39, ZQ code 82). A design
run at the same code before div4's loads changed gave 3.97 ps, a clean 50 MHz sine of 1.76 ps
amplitude.

Sampler offsets before trim (stretch row sampler_offset) come from the offsets bench: four samplers
in one deck for each of the 16 mismatch seeds at tt, each offset found by bisection to 0.16 mV. The
sigma over the 64 samplers is 9.43 mV, the mean 0.42 mV and the worst 22.1 mV
(``bench/strobe.py --corner tt --mode offsets``, schematic). rxamp's gain ahead of them (2.18 to 3.78 at
vref 100 mV, in the blocks table) divides their offset when it is referred to the DQ pad.

Mismatch is drawn by the benches themselves, because the kit has no statistical models. Every
device's delvtrand is drawn with a sigma of 20 mV for one fin over the square root of its fin count
times its fingers and multiplier, and every resistor 1% against its like parts, each instance on its
own, with ngspice's seed set to the sample number. Seeds 1 to 16 are run at tt, and the ZQ code is
calibrated on each sample before it is measured.

.. list-table::
   :header-rows: 1

   * - Figure, 16 seeds at tt
     - Limit
     - Least
     - Greatest
   * - high level at 250 fF (mV, high_level_mismatch)
     - 180 to 220
     - 191.1
     - 203.4
   * - pull-down at 100 mV (ohm, zq_pulldown_mismatch)
     - 36 to 44
     - 38.8
     - 41.0

Wire loads doubled
------------------

Nothing analog is drawn on ASAP7, so ``make wireload`` stands in for layout. It reruns the lane bench
at every corner with 0.3 fF on every local net instead of 0.15 fF and records each eye and margin
figure beside the CI run's (doc/runs/wireload.txt, with the commands).

.. list-table::
   :header-rows: 1

   * - Figure, shift from 0.15 to 0.3 fF
     - tt
     - ss
     - ff
   * - write eye height, schematic (mV)
     - +1.02
     - -0.21
     - -0.48
   * - read strobe margin, schematic (ps)
     - +0.30
     - -2.25
     - -0.65
   * - write eye height, model (mV)
     - -0.04
     - -0.28
     - +0.13
   * - read strobe margin, model (ps)
     - -0.04
     - -3.46
     - -0.28
   * - strobe code trained on the model
     - -13
     - +42 (the copy one UI later)
     - -15

The 0.3 fF runs are of commit 2712405 (2026-12-23 04:06), beside the CI run of commit 2ad8bf8, whose
logic and cells are the same. Every corner trains with no flag and writes and reads all 255 bits
with the doubled load. At ss the window near code 0 (codes 8 to 48 at mid VREF) could become
clipped after the fine step and the re-centre, so training takes its copy one UI later, at codes 60
to 101 with bit-slip 2. The release before trained on the window near code 0 and flagged it, and
its records misread the flag (doc/design_review.rst, L24 and L25).

An earlier round at ss (commit da3180f) wrote one bit of 127 wrong in the mux4 slot of ser8to4's
q0, because the half select reached q0's flop only 33 ps before the phase step that closes it. q0's mux is now switched by clk1g itself, which gave it
169 ps there (doc/runs/ser8to4_wireload.txt), and the rebuilt ser8to4 (246 devices) gives q0's flop
281 ps of setup margin in its testbench at ss and 0.3 fF (doc/runs/ser8to4_devices.txt).

Known limits
------------

- The logic's OpenROAD flow is not built, so the routed slack at the slow and fast corners and the
  detailed-route violations are not measured, and the layout fault waits for the routed block.
- rxamp's gain falls to 1.51 at ss and 1.07 at ff and 105 °C when vref is at its lowest code (25 mV),
  because the input pair runs out of headroom there. It is 2.18 or more at vref 100 mV and above, where
  the read eye is centred.
- dqsrx's gain is only about 1.5 at ss, because the pads' low common mode leaves its PMOS pair little
  drain voltage. dline's first stages restore the swing.
- The replica and repamp draw about 1.3 mW, most of it a 0.75 mA bleed that keeps the VPU loop fast
  enough for a 3 mV excursion at ss. The write energy misses the 0.6 pJ/bit stretch for this reason and
  because the DQS pair is counted in full against one DQ bit.
- The model's strobe delays are measured at codes 0, 32, 64, 96 and 127 and interpolated linearly, and
  its four samplers share one sampler's aperture and offset.
- zqcmp's and the vref ladder's operating points from zero still need gmin stepping, so their benches
  start from a supply ramp.
- Energy is measured from both supplies as a whole. A lane with a zero-volt source on each block's
  supply pins stopped at 123 ps at tt, so energy by block, and with the DQS pair shared over a byte,
  is not measured yet.
- At the crossing of ss transistors with the passives 15% low the strobe path runs from the channel's
  own swing but not from 60 mV a line, and bias, rxamp (gain 1.93 at vref 100 mV) and dline miss
  their budgets there (doc/runs/crossed_corners.txt). rxamp's gain at the lowest VREF code is 1.44 at
  ff and 105 °C with both supplies 5% low, against 2. Both crossed corners are open.
- zqcmp's offset over the 16 mismatch seeds is 2.5 mV sigma at tt and ff and 6.5 mV at ss, above
  the 2 mV of its sizing rule. Combining the two swapped searches as resistances keeps the
  pull-down within 39 to 41 ohm even so.
