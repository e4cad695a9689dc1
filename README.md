# pumdq

pumdq is the controller-side data slice of an LPDDR-style DRAM interface: one DQ bit and its DQS pair,
writing and reading at 8 Gb/s single-ended (125 ps UI) on ASAP7 low-threshold FinFETs, with VDD 0.7 V
and VDDQ 0.5 V, and the SystemVerilog logic that trains it. Its driver is NMOS only. The pull-up is a
source follower whose gate rail VPU is set by feed-forward from a 1/16 replica of pull-up, series
resistor and termination, where the replica's termination is one 1/16 pull-down leg on the live ZQ
code, so the high level does not depend on the load capacitance. The read side has a PMOS-input
receiver against a resistor-ladder VREF, a differential DQS receiver, an interpolated CML delay line,
a divide-by-two to four phases, four StrongARM samplers and a 4:8 deserialiser. The logic calibrates
ZQ and trains the strobe delay and VREF of each byte on a real-number model of the slice, whose
parameters come from block runs at the same corner, and the transistor lane then runs at the codes
that training found. The channel (30 mm of coupled package and board trace plus the DRAM package) and
the DRAM are the project's own bench models. It is a pre-layout design.

```
 LOGIC  pumdq_logic (rtl/): registers, sequencer, PRBS7, gear and read FIFO, on clkw, clk1g and rclk
          ser_d[7:0] @1 GHz | zq, vref, strobe codes, modes, arm_en | rd[7:0], rclk | zq_cmp
 WRITE  ser8to4 -> mux4 d[n]   --> predrv --\
       (ck0..ck270) mux4 d[n-1] --> tapdrv --> txdrv -> esd/pad ==> channel ==> DRAM 40 ohm
        modes, ZQ code -> pdcode -> write, pden -'  (shared with the DQS pair's predrv)
        vref ladder -> vref_oh -> replica (repamp) -> VPU (to predrv and tapdrv)
        zqcal (10 legs + zqcmp) <- ZQ pad <- 240 ohm to VDDQ
 READ   DRAM 40 ohm ==> channel ==> DQ pad -+- txdrv legs (40 ohm ODT)
                                            '-> rxamp (vs vref) -> 4 samplers -> deser -> rd[7:0], rclk
        DRAM DQS pair ==> channel ==> DQS pads (ODT) -> dqsrx -> dline (7-bit) -> div4 -> ph0..ph270
        bias (en = rd_en) feeds the CML tails; arm_en lets dqsrx's preamble detector arm div4 and deser
```

## Results

Every figure below is from the CI run of this release (2026-12-22 18:26, commit 124c712, 8 cores),
marked schematic (transistor decks in ngspice with the kit's BSIM-CMG models, junction areas from one
rule and 0.15 fF of wire on every local net) or model (the real-number model under Verilator, with its
parameters from block runs at the same corner). At each corner the lane bench runs the block runs,
builds the model with the logic, trains, and then runs one PRBS7 period written and a read burst
whose data bits 0 to 127 are compared, through pads and channel in one ngspice run at the codes that
training found for byte 0. The other benches
make their own block runs and training where they need a code. Nothing is extracted from a layout: on
ASAP7 no analog block is drawn, and the wire-load shifts below stand in for layout.

### Lane and model

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| bit errors, write and read, schematic (prbs_typical, prbs_corners) | 0 | 0 | 0 | 0 |
| bits compared with those sent, schematic (prbs_bits) | 254 or more | 254 | 254 | 254 |
| read strobe margin, worst of four samplers, schematic (read_strobe_margin) | 20 ps or more at ss | 35.3 ps | 42.5 ps | 37.1 ps |
| write eye height at the DRAM pad, central 0.3 UI, schematic (write_eye_height) | 70 mV or more at ss | 101.1 mV | 98.5 mV | 108.4 mV |
| write eye height, model |  | 104.6 mV | 97.5 mV | 108.0 mV |
| model against schematic, write eye (model_write_eye) | 20% or less | 3.5% | 1.1% | 0.4% |
| read strobe margin, worst sampler, model |  | 52.0 ps | 52.1 ps | 51.6 ps |
| model against schematic, read strobe margin (model_read_margin) | 20% or less | 47.2% | 22.5% | 39.3% |
| read margin estimate at 1e-12, 1.5 ps rms jitter, 1 mV rms noise, model (read_margin_estimate) | 0.2 UI or more | 0.658 UI | 0.660 UI | 0.684 UI |
| training, ZQ and both bytes, model (training_time) | 4096 word clocks or less | 2623 | 2751 | 2735 |
| codes trained on the model: ZQ (search A, B), VREF, strobe, byte 0 |  | 62 (62, 62), 29, 59 | 82 (82, 82), 30, 39 | 48 (48, 48), 26, 84 |
| write energy, controller supplies, schematic (stretch) | 0.6 pJ/bit or less at tt | 1.13 pJ/bit | 0.97 pJ/bit | 1.33 pJ/bit |
| read energy, controller supplies, schematic (stretch) | 0.6 pJ/bit or less at tt | 0.46 pJ/bit | 0.38 pJ/bit | 0.58 pJ/bit |
| CPU seconds a bit of the lane deck, schematic | 3 or less (goal) | 2.00 | 1.93 | 2.05 |

### Blocks

The driver bench calibrates ZQ on the model at the corner and temperature, then takes the settled
level of repeated ones at the DRAM termination from a 400 ns power-up with the driver held high, and
runs a 16-bit burst from idle beside the same burst on a VPU held still. The strobe bench sweeps every
code from 0 to 127 with DQS toggling through the channel, each phase loaded by the clock side of its
sampler and the deserialiser's phase buffers (the devices that a phase reaches, taken from the cells).
Mismatch is drawn by the benches (20 mV of delvtrand for one fin over the square root of fins times
fingers, 1% between like resistors) over seeds 1 to 16 at tt.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| high level at the DRAM termination, -40 / 105 °C, 250 and 500 fF, schematic (high_level) | 180 to 220 mV | 199.0 / 199.3 mV | 190.4 / 189.7 mV | 207.7 / 207.5 mV |
| VPU headroom under VDD, -40 / 105 °C, schematic | 40 mV or more (plan) | 108.1 / 136.2 mV | 67.4 / 93.7 mV | 146.6 / 176.8 mV |
| first 16 bits from idle below a still VPU, worst bit, schematic |  | 0.58 mV | 0.59 mV | 0.57 mV |
| pull-down of the 16 legs at 100 mV after ZQ calibration, schematic (zq_pulldown) | 36 to 44 ohm | 40.38 ohm | 40.21 ohm | 39.97 ohm |
| largest strobe delay step over every code, schematic (strobe_step) | 5 ps or less at ss | 2.29 ps | 3.11 ps | 2.23 ps |
| strobe steps that go backwards, schematic (strobe_monotonic) | 0 | 0 | 0 | 0 |
| strobe span, code 0 to 127, schematic (strobe_span) | 125 ps or more at ff | 213.5 ps | 253.1 ps | 178.1 ps |
| strobe delay pk-pk, 35 mV pk-pk 50 MHz on VDD, trained code, schematic (strobe_ripple) | 12 ps or less at ss |  | 3.30 ps |  |
| high level over 16 mismatch seeds, 250 fF, schematic (high_level_mismatch) | 180 to 220 mV | 191.1 to 203.4 mV |  |  |
| pull-down over 16 mismatch seeds, schematic (zq_pulldown_mismatch) | 36 to 44 ohm | 38.83 to 40.96 ohm |  |  |
| sampler offset before trim, sigma of 64 over 16 seeds, schematic (stretch) | reported | 9.43 mV |  |  |

### Wire loads doubled

`make wireload` reruns the lane bench at every corner with 0.3 fF on every local net and writes each
eye and margin figure beside its 0.15 fF value (doc/runs/wireload.txt, schematic and model). At every
corner the lane writes and reads all 254 bits with the doubled load. The write eye moves by 1.3 mV at
most and the read strobe margin by 2.0 ps at most, with training picking strobe codes 11 to 15 lower,
and the model's own figures move by less than 2.1 ps and 0.3 mV (record of commit da3180f, made before
the benches' sources and step limits changed, and not run again since). At ss, ser8to4's q0 slot used
to write one bit of 127 wrong with the doubled load, because its half select settled only 33 ps before
q0's flop closed. q0's mux is now switched by clk1g itself, with 169 ps of setup margin there
(doc/runs/ser8to4_wireload.txt), and 281 ps in its testbench since the cell was rebuilt with 246
devices (doc/runs/ser8to4_devices.txt).

### Crossed corners

Every block testbench ran once outside CI at the crossings that the specification's ranges allow
(slow process at -40 °C, fast process at 105 °C with both supplies 5% low, and the passives' spread
against the transistors'), recorded with their commands in doc/runs/crossed_corners.txt. div4 stopped
dividing at ss with the passives 15% low, and its latch loads were raised to 7.5 kohm, which mends it.
At that crossing the strobe path runs from the channel's own swing but not from the 60 mV a line of its
design margin, and bias, rxamp and dline miss their budgets; rxamp's gain at the lowest VREF code also
falls to 1.44 at the hot fast crossing. These stay on signoff/pending. After the predriver was split
into three cells, its testbench ran again at the four crossings with the same figures as the single
cell's, within 0.04 ps.

The CI run's sign-off ended SIGNOFF OPEN. Its spec group passed 19 of 23 items, and the other four are
on signoff/pending (model_read_margin and the three flow rows). Its faults group passed 3 of 3
(logic_rclk_sync_reset, rxamp_output_order, zqcal_leg_count).

The read strobe margin of the model is higher than the lane's (model_read_margin). After the strobe
delays were measured with the phases' own loads, the model places the strobe instants within about 1
ps of the transistors, but the lane's worst samplers are set in the first 2 ns of the burst, where
rxamp kicks the VREF ladder on the first rising DQ edge after the static preamble and its output
crosses 8 to 12 ps late. The model holds VREF still and measures the periodic PRBS7 eye, so it does
not see that.

The logic (rtl/, `make rtl`) passes Verilator's lint at -Wall and synthesises in Yosys to 9636 generic
cells with no latch. The Icarus reset test gives no unknown output over 136 word clocks with rclk
stopped, then running.

## Use

A fresh machine needs ngspice 45 with the BSIM-CMG OSDI model, the ASAP7 kit under PDK_ROOT, Python 3
with numpy, matplotlib and pytest, Verilator 5, Icarus Verilog, Yosys with read_slang, and `signoff`,
the project's sign-off tool. The lane at the typical corner (block runs, the model and training, then
one PRBS7 period written and 128 bits read through pads and channel on transistors):

    make lane

The tests (Python tests of the measurements, the channel, the block runs and the benches' parsers;
lint, synthesis and the reset test of the logic; the model's known-answer test; then `signoff run
signoff/pumdq.toml` on every bench and corner):

    make test

`make model` and `make logic` run the model and logic benches alone, `CORNER=ss make lane` the lane at
another corner, and `signoff sim signoff/pumdq.toml BENCH --corner C` any other bench (driver, zq,
strobe, ripple, zq_mismatch, driver_mismatch, offsets). `make wireload` reruns the lane at every
corner with the wire loads doubled (outside CI). `make blocks CORNER=C` runs every testbench of bench/blocks at one corner, also outside CI
(doc/runs/block_testbenches.txt). `.ci/run` installs what it needs, prints
signoff/pending, runs `make test` and prints the CPU time of the whole run. The last line of `signoff
run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on signoff/pending.

The CI run of this release (commit 124c712, a clean clone with an empty HOME on 8 cores,
2026-12-22 18:26 to 18:38) took 12.5 minutes from start to verdict, with 619 s for the spec group
and 80 s for the faults. `make test` runs the tests, the logic's checks and sign-off side by side
once the model is built. Its CPU total, printed at the end of `.ci/run`, was 68.0 CPU minutes
(66.8 user and 1.2 system). The benches' own CPU seconds in this run were:

| Bench | CPU minutes |
|---|---|
| lane, 3 corners (block runs, training and the deck) | 29.6 |
| strobe sweep over 128 codes, 3 corners | 10.6 |
| driver, 12 points | 6.5 |
| model, 3 corners | 3.5 |
| ripple (block runs, training and the deck) | 3.0 |
| driver_mismatch, zq_mismatch and offsets | 5.7 |
| logic and zq | 1.5 |
| the faults' reruns | 4.1 |
| the model build, the tests, lint, synthesis and the rest | 3.6 |

The CI run of commit 2354db6 took 136 CPU minutes and 23.4 minutes on another machine of the same
kind, and most of the difference is the machine. Its lane deck took 3.84 CPU seconds a bit at tt
where this run's took 2.00, and on this machine the deck of that commit took 2.05 alone and about a
quarter more with eight copies side by side (doc/runs/ci_load.txt). CPU totals of CI runs on
different machines therefore differ by up to a half for the same tree. The changes since that run
took 8 to 9% off the lane deck and 2 to 7% off the strobe sweep and the ripple run, measured side by
side on one machine. The three predrivers share one mode and ZQ decode (pdcode), and the DQS pair's
predrivers carry no tap logic, so the lane evaluates 1,793 devices instead of 1,965, with every lane
figure within 0.22 mV and 0.05 ps (doc/runs/predrv_split.txt). The benches that build the write
path load the shared decode with all three predrivers as the slice does (doc/runs/pdcode_loads.txt).
The strobe sweep and the ripple run power the path up in a run of their own at a 20 ps step, and
start their measuring run with the channel at its operating point, which also removes a slow
settling of the channel that had moved the first codes by up to 0.14 ps (doc/runs/strobe_power_up.txt).

CI has not been run on a 2-core machine. Running two jobs at a time, it should cost about the CPU of
this machine's lightly loaded runs, which puts 68 CPU minutes at about 35 minutes of CI's 120. The logic's flow and its
layout fault are still to come, with 28 CPU minutes booked for them in the plan. The largest groups
of devices in the lane are now the predrivers (344), dline (277, half of it the static code
select), the four mux4 (192) and vref (138).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE subcircuits; leaves hold devices, parents (txdrv, replica, zqcal, slice) only instances |
| bench/ | the lane, model and logic bench scripts, the block runs, the channel generator and its netlist, the DRAM model, the benches, the reset test, and in bench/blocks one testbench a cell (`make blocks`) |
| meas/ | waveform measurements (product code, tested in tests/) |
| rtl/ | the training logic, SystemVerilog, with its lint and synthesis scripts |
| model/ | the real-number model of the slice, channel and DRAM, and its testbench (doc/model.rst) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table, design failures, plots |
