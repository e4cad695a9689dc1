# pumdq

pumdq is the controller-side data slice of an LPDDR-style DRAM interface: one DQ bit and its DQS
pair, writing and reading at 8 Gb/s single-ended (125 ps UI) on ASAP7 low-threshold FinFETs, with
VDD 0.7 V and VDDQ 0.5 V. Its driver is NMOS only. The pull-up is a source follower whose gate rail
VPU is set by feed-forward from a 1/16 replica of pull-up, series resistor and termination, where the
replica's termination is one 1/16 pull-down leg on the live ZQ code, so the high level does not
depend on the load capacitance. The read side has a PMOS-input receiver against a resistor-ladder
VREF, a differential DQS receiver, an interpolated CML delay line, a divide-by-two to four phases,
four StrongARM samplers and a 4:8 deserialiser. The channel (30 mm of coupled package and board
trace plus the DRAM package) and the DRAM are the project's own bench models. It is a pre-layout
design: every figure below is from schematic simulation.

```
 WRITE  d[7:0] @1 GHz -> ser8to4 -> mux4 d[n]   --\
                      (ck0..ck270)  mux4 d[n-1] --> predrv -> txdrv -> esd/pad ==> channel ==> DRAM 40 ohm
                 vref ladder -> vref_oh -> replica (repamp) -> VPU -'          ^ ZQ code
                 zqcal (10 legs + zqcmp) <- ZQ pad <- 240 ohm to VDDQ
 READ   DRAM 40 ohm ==> channel ==> DQ pad -+- txdrv legs (40 ohm ODT)
                                            '-> rxamp (vs vref) -> 4 samplers -> deser -> rd[7:0], rclk
        DRAM DQS pair ==> channel ==> DQS pads (ODT) -> dqsrx -> dline (7-bit) -> div4 -> ph0..ph270
```

## Results

Every figure is from a schematic simulation of the transistor lane (all leaf blocks as transistors)
unless the row says otherwise. Rows not met yet are in signoff/pending with their reasons.

RESULTS

## Use

A fresh machine needs ngspice 45 with the BSIM-CMG OSDI model, the ASAP7 kit under PDK_ROOT, Python 3
with numpy, matplotlib and pytest, and `signoff`, the project's sign-off tool. The lane at the typical
corner (one PRBS7 period read and one written, through pads and channel, in one ngspice run):

    make lane

The tests (measurement and channel tests, then `signoff run signoff/pumdq.toml` on every corner):

    make test

`.ci/run` installs the Python packages into build/venv, prints signoff/pending and runs `make test`.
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
