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

Every figure below is from the CI run of this release (2026-12-23 19:41, commit 2e324b1, 8 cores),
marked schematic (transistor decks in ngspice with the kit's BSIM-CMG models, junction areas from one
rule and 0.15 fF of wire on every local net) or model (the real-number model under Verilator, with its
parameters from block runs at the same corner). At each corner the lane bench runs the block runs,
builds the model with the logic, trains, and then runs one PRBS7 period written and a read burst
whose data bits 0 to 127 are compared, through pads and channel in one ngspice run at the codes that
training found for byte 0, and reads the data at byte 0's trained bit-slip. The other benches
make their own block runs and training where they need a code. Nothing is extracted from a layout: on
ASAP7 no analog block is drawn, and the wire-load shifts below stand in for layout.

### Lane and model

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| bit errors, write and read at the trained bit-slip, schematic (prbs_typical, prbs_corners) | 0 | 0 | 0 | 0 |
| read bit errors at the trained bit-slip, schematic (own row read_at_trained_bitslip) | 0 | 0 | 0 | 0 |
| bits compared with those sent, 127 written and 128 read, schematic (prbs_bits) | 254 or more | 255 | 255 | 255 |
| read strobe margin, worst of four samplers, schematic (read_strobe_margin) | 20 ps or more at ss | 51.2 ps | 50.9 ps | 48.3 ps |
| vref's largest move over the compared read bits, schematic (own row) | 1 mV or less | 0.48 mV | 0.72 mV | 0.51 mV |
| write eye height at the DRAM pad, central 0.3 UI, schematic (write_eye_height) | 70 mV or more at ss | 101.1 mV | 98.5 mV | 108.4 mV |
| write eye height, model |  | 104.6 mV | 97.5 mV | 108.0 mV |
| model against schematic, write eye (model_write_eye) | 20% or less | 3.5% | 1.1% | 0.4% |
| read strobe margin, worst sampler, model |  | 51.7 ps | 51.4 ps | 48.7 ps |
| model against schematic, read strobe margin (model_read_margin) | 20% or less | 1.0% | 0.9% | 0.7% |
| read margin estimate at 1e-12, 1.5 ps rms jitter, 1 mV rms noise, model (read_margin_estimate) | 0.2 UI or more | 0.661 UI | 0.648 UI | 0.670 UI |
| training, ZQ and both bytes, model (training_time) | 4096 word clocks or less | 2958 | 3086 | 3070 |
| strobe lag cases of the logic on the corner's block runs, failed of 20, model (own row strobe_lag_cases) | 0 | 0 | 0 | 0 |
| codes trained on the model: ZQ (search A, B), VREF, strobe, bit-slip, byte 0 |  | 62 (62, 62), 27, 60, 3 | 82 (82, 82), 29, 39, 3 | 48 (48, 48), 25, 86, 3 |
| write energy, controller supplies, schematic (stretch) | 0.6 pJ/bit or less at tt | 1.12 pJ/bit | 0.96 pJ/bit | 1.31 pJ/bit |
| read energy, controller supplies, schematic (stretch) | 0.6 pJ/bit or less at tt | 0.47 pJ/bit | 0.39 pJ/bit | 0.60 pJ/bit |
| CPU seconds a bit of the lane deck, schematic | 3 or less (goal) | 2.97 | 2.96 | 3.17 |

### Blocks

The driver bench calibrates ZQ on the model at the corner and temperature, then takes the settled
level of repeated ones at the DRAM termination from a 400 ns power-up with the driver held high, and
runs a 16-bit burst from idle beside the same burst on a VPU held still. The strobe bench sweeps every
code from 0 to 127 with DQS toggling through the channel, each phase loaded by the clock side of its
sampler and the deserialiser's phase buffers (the devices that a phase reaches, taken from the cells).
It also starts six bursts from a parked pair, at codes 0, 86 and 127 with the pads 0.2 mV apart each
way, as a read burst from idle starts in the lane. Mismatch is drawn by the benches (20 mV of delvtrand for one fin over the square root of fins times
fingers, 1% between like resistors) over seeds 1 to 16 at tt.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| high level at the DRAM termination, -40 / 105 °C, 250 and 500 fF, schematic (high_level) | 180 to 220 mV | 199.0 / 199.3 mV | 190.4 / 189.7 mV | 207.7 / 207.5 mV |
| VPU headroom under VDD, -40 / 105 °C, schematic | 40 mV or more (plan) | 108.1 / 136.2 mV | 67.4 / 93.7 mV | 146.6 / 176.8 mV |
| first 16 bits from idle below a still VPU, worst bit, schematic |  | 0.58 mV | 0.59 mV | 0.57 mV |
| pull-down of the 16 legs at 100 mV after ZQ calibration, schematic (zq_pulldown) | 36 to 44 ohm | 40.38 ohm | 40.21 ohm | 39.97 ohm |
| largest strobe delay step over every code, schematic (strobe_step) | 5 ps or less at ss | 2.26 ps | 3.14 ps | 2.12 ps |
| strobe steps that go backwards, schematic (strobe_monotonic) | 0 | 0 | 0 | 0 |
| strobe span, code 0 to 127, schematic (strobe_span) | 125 ps or more at ff | 213.4 ps | 253.0 ps | 178.3 ps |
| phase edges from arm's rise to the first toggling rise, codes 0, 86, 127, pads parked 0.2 mV apart each way, schematic (own row div4_start_stray_edges) | 0 | 0 | 0 | 0 |
| of those six burst starts, those that start on ph0 within a UI of the first toggling rise, schematic (own row div4_start_on_ph0) | 6 | 6 | 6 | 6 |
| strobe delay pk-pk, 35 mV pk-pk 50 MHz on VDD, trained code, schematic (strobe_ripple) | 12 ps or less at ss |  | 3.25 ps |  |
| high level over 16 mismatch seeds, 250 fF, schematic (high_level_mismatch) | 180 to 220 mV | 191.1 to 203.4 mV |  |  |
| pull-down over 16 mismatch seeds, schematic (zq_pulldown_mismatch) | 36 to 44 ohm | 38.83 to 40.96 ohm |  |  |
| sampler offset before trim, sigma of 64 over 16 seeds, schematic (stretch) | reported | 9.43 mV |  |  |
| vref two-code step to a quarter step, slowest place, schematic (own row) | 13 ns or less | 7.65 ns | 11.42 ns | 5.01 ns |
| vref jump from code 0 to 63 / 63 to 0, to a quarter step, schematic (own rows) | 32 ns or less | 17.96 / 8.32 ns | 26.62 / 13.13 ns | 12.09 / 5.25 ns |
| vref current from VDDQ, schematic (own row) | 0.2 mA or less | 0.138 mA | 0.114 mA | 0.170 mA |
| vref's move under rxamp's kick, read burst from idle, schematic (own row) | 1 mV or less | 0.48 mV | 0.33 mV | 0.68 mV |

### Wire loads doubled

`make wireload` reruns the lane bench at every corner with 0.3 fF on every local net and writes each
eye and margin figure beside its 0.15 fF value (doc/runs/wireload.txt, schematic and model, run on
commit 2712405 against the CI run of commit 2ad8bf8, whose lane figures this release's CI run
repeats). Every corner trains with no flag and writes and reads
all 255 bits with the doubled load. The write eye moves by 1.0 mV at most. At tt and ff the read
strobe margin moves by 0.65 ps at most and training picks strobe codes 13 and 15 lower. At ss the
window near code 0 could become clipped after the fine step and the re-centre, so training takes
its copy one UI later (strobe code 81, bit-slip 2), where the read strobe margin is 48.0 ps, 2.2 ps
below its 0.15 fF value. The release before trained on the window near code 0 and flagged it
clipped. Its records read that flag as RECENTRE_FAIL and byte 1's WORD_FAIL, because the model's
testbench printed STATUS shifted by two bits (doc/design_review.rst, L24 and L25).

### Crossed corners

Every block testbench ran once outside CI at the crossings that the specification's ranges allow
(slow process at -40 °C, fast process at 105 °C with both supplies 5% low, and the passives' spread
against the transistors'), recorded with their commands in doc/runs/crossed_corners.txt. div4 stopped
dividing at ss with the passives 15% low, and its latch loads were raised to 7.5 kohm, which mends it.
At that crossing the strobe path runs from the channel's own swing but not from the 60 mV a line of its
design margin, and bias, rxamp and dline miss their budgets; rxamp's gain at the lowest VREF code also
falls to 1.44 at the hot fast crossing. These stay on signoff/pending. The whole lane bench at ss and -40 °C, outside CI on commit
36e7fa0, trains and writes and reads all 255 bits with no error, with 49.5 ps of read strobe margin
(doc/runs/crossed_corners.txt), now that the read and strobe power-up block runs start from a
defined state at every ZQ code from 32 to 96 (doc/runs/block_startup.txt). After the predriver was split
into three cells, its testbench ran again at the four crossings with the same figures as the single
cell's, within 0.04 ps.

The CI run's sign-off ended SIGNOFF OPEN. Its spec group passed 30 of 33 items, and the other three
are the flow rows on signoff/pending. Its faults group passed 3 of 3 (logic_rclk_sync_reset,
rxamp_output_order, zqcal_leg_count).

Every read burst starts from idle, where the termination holds DQ at 0 V, so the first ones after
the preamble rise from below PRBS7's periodic low. vref is stiff enough that rxamp's input pair no
longer moves it (1.5 pF, an 18 ohm ladder step and a select tree of about 2 kohm, 0.72 mV at most
over a read burst against 24 mV pk-pk before, doc/runs/vref_stiff.txt). The lane compares every
data bit of the burst from the first after the preamble (data bits 0 to 127), located at the
sampler inputs by the DQ path's delay measured in the same run, and takes each sampler's margin
over exactly those bits. The model takes its read eye over the same burst as sent, with vref's kick
and settling and the strobe path's start-up from the block runs (doc/model.rst), and training
compares every data bit of each point's burst from data bit 0 at eight bit offsets. The model
agrees with the lane within 1.0% in this run (doc/runs/model_read_margin.txt, doc/runs/read_burst_model.txt).
The deserialiser's first two rclk edges of a burst carry stale bytes, which the model shows and the
gear skips (doc/runs/read_framing.txt). The lane reads the data bits where the gear puts data
bit 0 at the bit-slip that training found (stream bit 16 plus the bit-slip), so a read framed
at any other lag fails. arm's rise reaches div4 only while div4's clock is low, so div4 starts on
the first toggling rise whatever the parked pads hold its clock at, and the strobe bench counts the
phase edges before that rise at codes 0, 86 and 127 with the pads parked 0.2 mV apart each way
(doc/runs/div4_start.txt).

The logic (rtl/, `make rtl`) passes Verilator's lint at -Wall and synthesises in Yosys to 8177 generic
cells with no latch (9677 before its training compare was pipelined and shared by the bytes and its
resets were made synchronous where the clock runs, doc/runs/logic_cells.txt). Only the reset
synchronisers and the rclk side of the read FIFO keep an asynchronous reset, and the outputs are
held at their reset values until the clocks, which the slice's divider stops in reset, have applied
the synchronous resets. The kit's stock synthesis for ASAP7, run outside the project, gives 10228
cells with 38 reset-and-set flops where it gave 10605 with 1083, and the slowest path at the slow
corner with ideal clocks has +661 ps of slack where the training compare had -817 ps. The Icarus
reset test gives no unknown output over 136 word clocks with rclk stopped, then running. Training
reports its status by flag name in every bench (bench/status.py), and STROBE_CLIPPED, which warns
of a strobe window near either end of the line, keeps the trained codes.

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

The CI run of this release (commit 2e324b1, a clean clone with an empty HOME on 8 cores, with
nothing else of ours running, 2026-12-23 19:41 to 20:04) took 22.9 minutes from start to verdict,
with 998 s for the spec group and 173 s for the faults. `make test` runs the tests, the logic's
checks and sign-off side by side once the model is built, and sign-off runs three quarters of the
cores' worth of bench corners at once (two at least). Its CPU total, printed at the end of
`.ci/run`, was 122.9 CPU minutes (121.1 user and 1.8 system), above the 90 that we aim at before
the logic's flow. Most of the rise from the 97.6 of commit 7ce7191 is the machine's speed during the
run. The strobe block deck of this run's tt lane took 54.4 CPU seconds in CI and 29.5 to 30.8 when
run alone on the same machine about 40 minutes later, and the lane deck took 2.96 to 3.17 CPU
seconds a bit against 2.53 to 2.69. The strobe bench at tt, run alone with `signoff sim` after CI,
spent 212.6 CPU seconds on its sweep (359.7 in CI) and 73 on the six burst starts (116 in CI), so
the burst starts add about 3.7 CPU minutes a CI run on a quiet machine (doc/runs/ci_load.txt). The
benches' own ngspice CPU minutes were:

| Bench | 2e324b1, CPU minutes | 7ce7191, CPU minutes |
|---|---|---|
| lane, 3 corners (block runs, training and the deck) | 46.1 | 38.8 |
| strobe sweep over 128 codes and, from 2e324b1, six burst starts, 3 corners | 25.4 (6.2 of them the starts) | 15.4 |
| driver, 12 points | 9.2 | 7.9 |
| model, 3 corners | 7.4 | 6.7 |
| ripple (block runs, training and the deck) | 5.9 | 4.9 |
| driver_mismatch, zq_mismatch and offsets | 8.3 | 7.0 |
| logic, zq and vref | 4.0 | 3.3 |
| the faults' reruns | 7.5 | 5.6 |
| the model build and the model's runs, the tests, lint, synthesis and the rest | 9.1 | 7.9 |

CPU totals of the same tree differ by a third or more from one hour to the next here, and by up to
a half between machines (doc/runs/ci_load.txt). CI has not been run on a 2-core machine. With two
bench corners at a time it should cost about the CPU of this machine's lightly loaded runs, about
90 to 100 CPU minutes with the burst starts, which is 45 to 50 minutes of CI's 120. The logic's
flow and its layout fault are still to come.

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
