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

The lane writes one PRBS7 period from the 8:4 stage through the driver, pad and channel into the
DRAM's 40 ohm termination, and reads one PRBS7 period from the DRAM model back through the termination,
receiver, strobe path, four samplers and deserialiser, in one ngspice run with every leaf block as
transistors. Figures at tt come from `make lane` (`signoff sim signoff/pumdq.toml lane --corner tt`),
those at ss and ff from the same bench with `--corner ss` and `--corner ff`, all schematic. No figure
comes from the model yet.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| bit errors, write and read (prbs_typical, prbs_corners) | 0 | 0 | write 0, read 127 of 127 (unmet) | 0 |
| bits compared with those sent (prbs_bits) | 254 or more | 254 | 127, write only (unmet) | 254 |
| read strobe margin, worst of four samplers (read_strobe_margin) | 20 ps or more at ss | 35.2 ps | no figure (unmet) | 37.2 ps |
| write eye height at the DRAM pad, central 0.3 UI (write_eye_height) | 70 mV or more at ss | 104.7 mV | 97.8 mV | 109.6 mV |
| write energy, controller supplies (stretch) | 0.6 pJ/bit or less at tt | 1.06 pJ/bit, unmet | 0.92 pJ/bit | 1.23 pJ/bit |
| read energy, controller supplies (stretch) | 0.6 pJ/bit or less at tt | 0.47 pJ/bit | | 0.59 pJ/bit |
| level of repeated ones at the DRAM pad, PRBS7 | | 172.7 mV | 164.2 mV | 181.0 mV |
| VPU excursion over the write burst | 3 mV or less (plan) | 1.13 mV | 2.11 mV | 0.65 mV |
| divider phase spacings | 125 +- 5 ps (plan) | 123.9 to 126.1 ps | | 124.1 to 125.9 ps |
| ZQ code (both searches), VREF code, strobe code | | 62 (62, 62), 25, 66 | 82 (82, 82), 31, 0 | 48 (48, 48), 24, 2 |
| CPU seconds a bit, lane run alone | | 5.9 | 5.5 | 5.9 |

The codes come from short block runs at the same corner, by a rule that stands in for the training
logic until it is built: the ZQ code from the tracking search on the transistor zqcal (bench/zqcode.py),
VREF at the middle of the read levels at DQ, and the strobe code that puts the mean strobe instant of
the four samplers (clock crossing plus the sampler's aperture delay from its own block run) at the
centre of the read eye, from two short reads at codes 0 and 127 and a check at the chosen code.

At ss the read fails: div4 never starts, because after the channel the DQS pair reaches the pads with
about 115 mV of swing on each line and dqsrx and dline pass only about 170 mV of differential swing,
while div4's latches need about 0.3 V. No read word arrives, so all 127 read bits count as errors, and
the lane goes on with strobe code 0 and VREF code 31 to write and measure the write half. The read rows
stand in signoff/pending. The write half meets its ss row (97.8 mV against 70 mV) with 0 errors.

The driver at ss and -40 C (`make driver-cold`, recorded in doc/runs/driver_ss_cold.txt, schematic,
3 ohm and 40 ohm with 250 fF rather than the channel) keeps 67 mV of VPU headroom under VDD and holds
repeated ones at 189 mV.

Every other row of the specification (high level, pull-down impedance, strobe step, span and ripple,
mismatch, the model's agreement and estimate, training, the logic and its flow) is not built yet and is
listed in signoff/pending with its reason.

## Use

A fresh machine needs ngspice 45 with the BSIM-CMG OSDI model, the ASAP7 kit under PDK_ROOT, Python 3
with numpy, matplotlib and pytest, and `signoff`, the project's sign-off tool. The lane at the typical
corner (one PRBS7 period read and one written, through pads and channel, in one ngspice run):

    make lane

The tests (measurement and channel tests, then `signoff run signoff/pumdq.toml` on every corner):

    make test

`.ci/run` installs the Python packages into build/venv, prints signoff/pending and runs `make test`.
signoff runs the lane's three corners in parallel. A whole CI run takes about 42 minutes on 8 cores,
almost all of it the lane (30 to 41 minutes a corner, about 5.5 to 5.9 CPU seconds a bit), and the
lane bench may take 90 minutes before signoff stops it, for a machine with fewer cores.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on signoff/pending, which lists each row, cell and fault of the
specification that is not met or not built yet, with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE subcircuits; leaves hold devices, parents (txdrv, replica, zqcal, slice) only instances |
| bench/ | the lane script, the channel generator and its netlist, the DRAM model, block benches and behavioural stand-ins (never used in cells/) |
| meas/ | waveform measurements (product code, tested in tests/) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table, design failures, plots |
