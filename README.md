# pumdq

pumdq is the controller-side data slice of an LPDDR-style DRAM interface: one DQ bit and its DQS
pair, writing and reading at 8 Gb/s single-ended (125 ps UI) on ASAP7 low-threshold FinFETs, with
VDD 0.7 V and VDDQ 0.5 V, and the SystemVerilog logic that trains it. Its driver is NMOS only. The
pull-up is a source follower whose gate rail VPU is set by feed-forward from a 1/16 replica of
pull-up, series resistor and termination, where the replica's termination is one 1/16 pull-down leg
on the live ZQ code, so the high level does not depend on the load capacitance. The read side has a
PMOS-input receiver against a resistor-ladder VREF, a differential DQS receiver, an interpolated CML
delay line, a divide-by-two to four phases, four StrongARM samplers and a 4:8 deserialiser. The
logic calibrates ZQ and trains the strobe delay and VREF of each byte on a real-number model of the
slice, whose parameters come from block runs at the same corner, and the transistor lane then runs
at the codes that training found. The channel (30 mm of coupled package and board trace plus the
DRAM package) and the DRAM are the project's own bench models. It is a pre-layout design.

```
 LOGIC  pumdq_logic (rtl/): registers, sequencer, PRBS7, gear and read FIFO, on clkw, clk1g and rclk
          ser_d[7:0] @1 GHz | zq, vref, strobe codes, modes, arm_en | rd[7:0], rclk | zq_cmp
 WRITE  ser8to4 -> mux4 d[n]   --\
       (ck0..ck270) mux4 d[n-1] --> predrv -> txdrv -> esd/pad ==> channel ==> DRAM 40 ohm
        vref ladder -> vref_oh -> replica (repamp) -> VPU -'         ^ ZQ code
        zqcal (10 legs + zqcmp) <- ZQ pad <- 240 ohm to VDDQ
 READ   DRAM 40 ohm ==> channel ==> DQ pad -+- txdrv legs (40 ohm ODT)
                                            '-> rxamp (vs vref) -> 4 samplers -> deser -> rd[7:0], rclk
        DRAM DQS pair ==> channel ==> DQS pads (ODT) -> dqsrx -> dline (7-bit) -> div4 -> ph0..ph270
        bias (en = rd_en) feeds the CML tails; arm_en lets dqsrx's preamble detector arm div4 and deser
```

## Results

Every figure below is from the final CI run (`.ci/run`, which runs `signoff run signoff/pumdq.toml`)
and is marked schematic (transistor lane, ngspice) or model (the real-number model under Verilator,
with parameters from block runs at the same corner). At each corner the lane bench runs the block
runs, builds the model with the logic, trains, and then runs one PRBS7 period written and one read
through pads and channel in one ngspice run at the codes that training found for byte 0. The model
bench runs the same block runs and training on its own.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| bit errors, write and read, schematic (prbs_typical, prbs_corners) | 0 | 0 | 0 | 0 |
| bits compared with those sent, schematic (prbs_bits) | 254 or more | 254 | 254 | 254 |
| read strobe margin, worst of four samplers, schematic (read_strobe_margin) | 20 ps or more at ss | 35.1 ps | 42.5 ps | 37.0 ps |
| write eye height at the DRAM pad, central 0.3 UI, schematic (write_eye_height) | 70 mV or more at ss | 104.8 mV | 98.8 mV | 110.5 mV |
| write eye height, model |  | 103.8 mV | 97.0 mV | 105.8 mV |
| model against schematic, write eye (model_write_eye) | 20% or less | 1.0% | 1.8% | 4.3% |
| read strobe margin, worst sampler, model |  | 51.8 ps | 51.4 ps | 52.5 ps |
| model against schematic, read strobe margin (model_read_margin) | 20% or less | 47.8% | 21.2% | 41.9% |
| read margin estimate at 1e-12, 1.5 ps rms jitter, 1 mV rms noise, model (read_margin_estimate) | 0.2 UI or more | 0.657 UI | 0.645 UI | 0.682 UI |
| training, ZQ and both bytes, model (training_time) | 4096 word clocks or less | 2623 | 2759 | 2743 |
| codes trained on the model: ZQ (search A, B), VREF, strobe, byte 0 |  | 62 (62, 62), 29, 59 | 83 (83, 83), 30, 39 | 47 (47, 47), 26, 84 |
| write energy, controller supplies, schematic (stretch) | 0.6 pJ/bit or less at tt | 1.13 pJ/bit | 0.97 pJ/bit | 1.34 pJ/bit |
| read energy, controller supplies, schematic (stretch) | 0.6 pJ/bit or less at tt | 0.46 pJ/bit | 0.38 pJ/bit | 0.58 pJ/bit |
| level of repeated ones at the DRAM pad, PRBS7, schematic |  | 174.1 mV | 166.0 mV | 182.3 mV |
| VPU excursion over the write burst, supply ramp included, schematic |  | 6.30 mV | 5.75 mV | 7.76 mV |
| divider phase spacings, schematic | 125 +- 5 ps (plan) | 124.0 to 126.0 ps | 123.9 to 126.2 ps | 124.2 to 126.0 ps |
| CPU seconds a bit of the lane deck, schematic | 3 or less (goal) | 10.2 | 10.0 | 10.9 |

The last line of signoff's run was not seen in this session, because the two faults were still running when this was written. The spec group had ended OPEN (11 of 23 items passed, every other one on signoff/pending), and the lock group PASS. Rows still unmet, and every row, cell and fault of
the specification that is not built yet, are listed with their reasons in signoff/pending, which CI
prints first.

The read strobe margin of the model is higher than the lane's (model_read_margin). After the strobe
delays were measured with the phases' own loads, the model places the strobe instants within about
1 ps of the transistors, but the lane's worst samplers are set in the first 2 ns of the burst, where
rxamp kicks the VREF ladder on the first rising DQ edge after the static preamble and its output
crosses 8 to 12 ps late. The model holds VREF still and measures the periodic PRBS7 eye, so it does
not see that.

The strobe path alone (`python3 bench/strobe_path.py --mode sweep --corner C --temp T`, schematic)
runs all four phases from 30 mV a line at the pads at -40 and 25 °C and from 45 mV at 105 °C, at tt,
ss and ff, with ±0.33 V or more at the div4 input from 60 mV a line. At ss and -40 °C the first
correct ph0 edge follows en by 4.6 ns (12 ns of lead). Two bursts in one read mode with a parked gap
and seeded differential noise between them give no phase edge in the gap and the same start, at ss
and ff.

The logic (rtl/, `make rtl`) passes Verilator's lint at -Wall and synthesises in Yosys to 7970
generic cells with no latch. The Icarus reset test gives no unknown output over 136 word clocks with
rclk stopped, then running.

## Use

A fresh machine needs ngspice 45 with the BSIM-CMG OSDI model, the ASAP7 kit under PDK_ROOT, Python 3
with numpy, matplotlib and pytest, Verilator 5, Icarus Verilog, Yosys with read_slang, and `signoff`,
the project's sign-off tool. The lane at the typical corner (block runs, the model and training, then
one PRBS7 period read and one written through pads and channel on transistors):

    make lane

The tests (Python tests of the measurements, the channel, the block runs and the lane's parsers; lint,
synthesis and the reset test of the logic; the model's known-answer test; then `signoff run
signoff/pumdq.toml` on every bench and corner):

    make test

`make model` and `make logic` run the model and logic benches alone, and `CORNER=ss make lane` the
lane at another corner. `.ci/run` installs what it needs, prints signoff/pending, runs `make test` and
prints the CPU time of the whole run. The last line of `signoff run` is its verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

The final CI run in this session started the three lane benches together on 8 cores beside the model,
logic and reset benches. Each lane bench took about 60 minutes (block runs about 10 CPU minutes, the
deck 42 to 46 CPU minutes at 10 to 11 CPU seconds a bit), so the whole run takes well over the 30
minutes that CI aims at, and its CPU total (printed at the end of `.ci/run`) is over the 150 CPU
minutes that a 2-core machine allows. Bringing the lane and the block runs down is the next piece of work.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE subcircuits; leaves hold devices, parents (txdrv, replica, zqcal, slice) only instances |
| bench/ | the lane, model and logic bench scripts, the block runs, the channel generator and its netlist, the DRAM model, block benches, the reset test and behavioural stand-ins (never used in cells/) |
| meas/ | waveform measurements (product code, tested in tests/) |
| rtl/ | the training logic, SystemVerilog, with its lint and synthesis scripts |
| model/ | the real-number model of the slice, channel and DRAM, and its testbench (doc/model.rst) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table, design failures, plots |
