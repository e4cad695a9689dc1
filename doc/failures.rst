Design failures
===============

Each failure met while designing, with its cause and fix, newest last within each block.

Channel and DRAM models
-----------------------

- The skin-effect fit divided by zero when its solver tried a zero skin resistance. The branch shape
  is now fitted once and scaled.
- A dielectric fit with seven corners from 100 MHz to 100 GHz gave negative branch values. Five corners
  from 30 MHz to 100 GHz fit within 3.4% with positive values.
- The FFT check of an ideal delay line was 3.6% off on a 50 GHz grid, because the source spectrum is cut
  there. That check uses a 200 GHz grid. The channel's own check keeps 50 GHz, where its S21 is below
  1e-8 above 40 GHz.

Measurements
------------

- The energy tests compared joules with pytest's default absolute tolerance of 1e-12, so a factor-of-2
  error in per-bit energy passed. They compare picojoules now.
- A comparison of two PRBS7 periods with a short minimum overlap picked the lag one period away,
  because its shorter overlap had fewer errors. The lane compares one period against a longer received
  stream and asks for the full period to overlap.

Lane
----

- ngspice's wrdata repeats a time point at each breakpoint, which the waveform reader rejects as time
  that does not increase. The lane linearises its vectors on the 1 ps step before writing them.
- The strobe delay per code was first taken from the first sampler clock edge after the data began,
  which wraps every 500 ps and gave a negative slope. It is now taken from the divider's first edge.
