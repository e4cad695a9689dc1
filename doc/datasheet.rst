pumdq datasheet
===============

pumdq is the controller side of one LPDDR-style data bit: a DQ pad and its DQS pair, writing and
reading at 8 Gb/s (125 ps UI) on ASAP7 low-threshold FinFETs, VDD 0.7 V and VDDQ 0.5 V, both ±5%,
-40 to 105 °C. It is a pre-layout design. Every figure here is from a schematic simulation in ngspice
45 with the kit's BSIM-CMG models, junction areas from one rule and 0.15 fF of wire on every local
net, and names the run that made it. No figure comes from the model yet, because the model is not
built.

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
     - read word and its 1 GHz clock, rd0 oldest, stable at rclk rising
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

rd_en must rise with the DQS pair undriven, because the preamble detector's arm latch is cleared only
while rd_en is low, and the CML bias takes up to 8.3 ns to start (ss, -40 °C).

Results
-------

Figures from the lane (bench/lane.py) with every leaf block as transistors, schematic: tt from
``make lane``, ss and ff from ``signoff sim signoff/pumdq.toml lane --corner ss`` (or ff). The lane
reads one PRBS7 period and writes one through the channel in one run. At ss the read fails, because
the strobe path fails there (see Known limits), and only the write half is measured.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - bit errors, write and read
     - 0
     - 0 of 254
     - write 0 of 127, read 127 of 127
     - 0 of 254
   * - read strobe margin, worst of four samplers
     - 20 ps at ss
     - 35.2 ps
     - none, the samplers are never clocked
     - 37.2 ps
   * - write eye height at the DRAM pad, central 0.3 UI
     - 70 mV at ss
     - 104.7 mV
     - 97.8 mV
     - 109.6 mV
   * - write energy, controller supplies
     - 0.6 pJ/bit at tt (stretch)
     - 1.06 pJ/bit
     - 0.92 pJ/bit
     - 1.23 pJ/bit
   * - read energy, controller supplies
     - 0.6 pJ/bit at tt (stretch)
     - 0.47 pJ/bit
     -
     - 0.59 pJ/bit
   * - VPU excursion over the write burst
     -
     - 1.13 mV
     - 2.11 mV
     - 0.65 mV
   * - divider phase spacings
     -
     - 123.9 to 126.1 ps
     -
     - 124.1 to 125.9 ps

The write energy counts both DQS drivers in full against the one DQ bit, and the replica's 0.75 mA
bleed.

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
     - 84.7
     - 70.7
     - 94.1
   * - predrv
     - pull-up to pull-down delay mismatch (ps)
     - 4.6 or less
     - 4.6 or less
     - 4.6 or less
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
     - worst setup and hold at any capture (ps)
     - 109, 138
     - 102, 143
     - 114, 135
   * - dqsrx
     - duty error (ps)
     - 0.006
     - 0.004
     - 0.015
   * - dline
     - largest step, span (ps)
     - 2.18, 212.8
     - 3.08, 251.1
     - 1.63, 177.7
   * - div4
     - phase spacings (ps)
     - 124.6 to 125.4
     - 124.6 to 125.4
     - 124.6 to 125.4

At ss and -40 °C (make driver-cold, recorded in doc/runs/driver_ss_cold.txt) the driver keeps 67 mV of
VPU headroom under VDD and writes repeated ones at 189 mV into 3 ohm and 40 ohm with 250 fF.

Known limits
------------

- The read fails at ss. After the channel the DQS pair reaches the pads with about 115 mV of swing on
  each line, dqsrx and dline pass only about 170 mV of differential swing, and div4's latches need about
  0.3 V, so div4 never starts. It works at tt and ff.

- rxamp's gain falls to 1.51 at ss and 1.07 at ff and 105 °C when vref is at its lowest code (25 mV),
  because the input pair runs out of headroom there. It is 2.18 or more at vref 100 mV and above, where
  the read eye is centred.
- The replica and repamp draw about 1.3 mW, most of it a 0.75 mA bleed that keeps the VPU loop fast
  enough for a 3 mV excursion at ss. The write energy misses the 0.6 pJ/bit stretch for this reason and
  because the DQS pair is counted in full against one DQ bit.
- Mismatch has not been run. Offsets are sized by rule (20 mV over the square root of the fins) and
  stated beside each input pair.
