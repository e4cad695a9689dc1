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

Write path
----------

- mux4's duty error was 15 ps at ss, because the window gates closed more slowly than they opened.
  Both output inverters are skewed toward the falling edge now, keeping the strong NMOS in the gates.
- One capture register in ser8to4 could not serve eight loads spread over 875 ps while it is rewritten
  every 1000 ps. d4 to d7 are copied again on the rising edge of clk1g, and a flop on ck180 picks the half.
- The ser8to4 testbench found no DC operating point at ff and at ss, -40 C, because of the flop loops.
  It ramps vdd from zero instead.
- With inverting gates only, predrv's pull-up and pull-down paths can't have the same number of stages.
  A NAND2 and a pass gate of matched delay split d.
- predrv's pull-up and pull-down delays moved 9 ps apart once the real txout and legs loaded them.
  The pass gate and the split NAND2 were resized (4.6 ps or less).
- ser8to4 rebuilt with latches and pass-gate muxes needed gmin stepping for its testbench's
  operating point, which is solved with vdd still at 0 V while the bench holds d3, d6 and d7 at 0.7 V.
  The nodes behind the d inputs sat at 0.2 to 0.44 V, fed through pass gates whose PMOS gates are
  at 0 V. The testbench now starts with uic and reset brings the cell up from 0 V. The previous
  cell gives the same margins either way.
- In the same cell, with 3-fin drivers on lower and upper, q3's input hold margin at ff fell to
  30.4 ps (36.9 ps before). The select now reaches q3's input through one pass gate instead of an
  OAI and an inverter. The lower driver is 1 fin now, which slows the select and gives 36.0 ps.

Driver and replica
------------------

- A leg of one series resistor and binary NMOS fingers needs an ss to ff code ratio of 4 to 5, so its
  codes can't stay between 32 and 96. Each binary segment has its own ballast resistor now, which gives
  codes 48 to 83.
- A 96-fin tap pull-down became 1.5 fingers at 1/16 scale, and the replica was 3% off. Every txout size
  is a multiple of 16 fins.
- A 200 fF hold capacitor drew 1.0 mA from VPU for three drivers and slowed the gate. It is 40 fF, about
  the follower's own Cgs.
- A mirror-loaded PMOS pair with inputs at 0.2 V can't lift repamp's control node above about 0.42 V, so
  the pass device could not be turned down. The pair's currents are folded through three mirrors.
- The VPU loop was too slow (20 MHz) and VPU drooped 5.5 mV at tt. Three-high mirror stacks, a 512-fin
  pass device, a 0.75 mA bleed and 750 pF of reservoir bring the worst droop to 2.5 mV (ss).
- A 240 uA tail pushed repamp's input pair to the edge of saturation at ss. It is 160 uA.
- A plain first Newton step at ff met a singular matrix in the stacked mirrors. The driver testbenches
  start their operating point with gmin stepping (noopiter).
- In driver_tb, write enable switching mid-bit gave a partial first bit and a wrong latency. Write enable
  is registered on the bit clock.
- With the mode decode shared in pdcode, whose write NOR2 is three times the old size, the driver
  bench's high power-up stopped on a time step too small at ss and -40 C, 76 ps into the supply ramp.
  Its inputs were held at VDD while VDD rose from zero. The power-ups of the driver bench and of the
  write block run now raise every constant input with the supplies, and the settled level is the same
  to 0.1 uV.

ZQ, VREF and bias
-----------------

- bias's error amplifier had its inputs crossed, so the loop sat with the mirror off. The sense node
  drives the diode-load side now.
- The bias current moved 1.9% for 35 mV of VDD at ss, from an amplifier offset and unequal PMOS Vds.
  Amplifier loads at the mirror's density and a reference of 0.84 VDDQ bring it to 0.45%.
- bias took 40 ns to start at ss, because 5 uA charged 0.5 pF of compensation. 100 fF of compensation and
  300 fF on ibias give 6.8 ns.
- vref has no vdd pin, so its inverted code bits swing to VDDQ only. Those switches have 1.5 times the
  fins, so the gate charge of the two edges nearly cancels.
- A 50 fF capacitor on vref stretched full-scale settling to 10 ns at ss by charge sharing into the
  ladder. It is 20 fF with larger switches at the last levels (6.4 ns).
- A plain StrongARM on the 16 kohm vref_zq node would shift its threshold by kickback that swapping does
  not cancel. zqcmp has a continuous-time PMOS preamplifier in front of its latch.
- zqcal_tb kept a default code that silently overrode the one given. The default is gone, so a missing
  code fails the run.

Read data path
--------------

- A 32-fin rxamp pair in strong inversion gave a gain of 1.2 at tt. A 176-fin pair in weak inversion with
  760 ohm loads gives 2.97.
- rxamp's operating point met a zero pivot when dq equals vref exactly. Its testbench uses KLU.
- The deser testbench found no operating point at -40 C because of its latches. It starts from zero (uic).
- The first latch-based deser shared one pair of keeper rails among the latches on each window, to
  save two devices a latch. With the rails cut during a write, a latch being written high still
  reached, through its own keeper and the floating rail, the keepers of latches in the group that
  held a low, and lost the write (one wrong bit in 24 at tt). Every latch has its own feedback
  transmission gate now.
- The deser's window gates first took the first phase-buffer stage as NOR inputs, so
  blockruns.phase_load_lines counted seven of their devices as phase buffers and the strobe decks
  would have carried parts of gates. The windows are NAND gates on the second stage now, which
  leaves the first stage driving the second alone, as before.

Strobe path
-----------

- The preamble detector's second stage was too weak at balance, so arm set with the pair undriven.
  Its load is one fin, its gain device 10 fins and its tail 25 uA now.
- The detector's threshold was 62 to 93 mV, from the second stage's systematic offset. A 20:12 mirror
  ratio brings it to about 38 mV at tt.
- arm set at power-up, because the detector's output rose before its first stage settled. A PMOS holds
  the first stage on the no-set side while en is low.
- div4 stalled at ss with both latches balanced, because its clock buffer's tail was in triode. The
  buffer pair is 16 fins with a 200 uA tail.
- dline's odd tap multiplexer had 8 pairs and the even one 9, so the coarse steps alternated between 12
  and 14.7 ps. A dummy pair on the last tap evens the loads.
- The step into the next tap was the largest (up to 3.5 ps), because the interpolator's input load
  follows its weight. Multiplexers at 50 uA into 6 kohm and 6-fin interpolator pairs bring it to 1.9 ps
  at tt.
- At ff and 105 C, a floating NMOS-only pass node in dline's select tree made the DC solution singular.
  The lower levels of the tree are transmission gates.

Lane
----

- ngspice's wrdata repeats a time point at each breakpoint, which the waveform reader rejects as time
  that does not increase. The lane linearises its vectors on the 1 ps step before writing them.
- The strobe delay per code was first taken from the first sampler clock edge after the data began,
  which wraps every 500 ps and gave a negative slope. It is now taken from the divider's first edge.
- The DC operating point of the whole slice does not converge in ngspice, because of its latches and
  flop loops. The lane ramps both supplies from zero in 100 ps and starts from 0 V (uic).
- From zero, VPU's 750 pF reservoir and the VREF filters take about 100 ns to charge, and the first
  lane wrote 16 mV highs. Their idle operating point, from a small run of the replica and the ladder
  alone at the same corner and codes, is the lane's initial condition for those nodes.
- With rd_en high from the first picosecond, the preamble detector's latch powered up set, and the CML
  bias, still starting, left the strobe path without current when the preamble came. rd_en rises after
  the supply ramp with the DQS pair undriven, which clears the latch, and the DRAM's static preamble
  starts at 8 ns, after the bias has started at every corner.
- At ss the read fails: div4 never starts. The DQS pair reaches the pads with about 115 mV of swing each
  after the channel, dqsrx and dline pass only about 170 mV of differential swing, and div4's latches
  need about 0.3 V. The strobe path was reworked (see Strobe path, second round).

Strobe path, second round
-------------------------

- dqsrx's gain stays near 1.5 at ss, because the pads' low common mode leaves its PMOS pair almost no
  drain voltage, and a denser pair lost more gain than it gave. The 64-fin pair stays, and dline's first
  stages restore the swing.
- dline's output pair (4 fins at 100 uA) could not be switched by the mixer's ±0.2 V, so its output swung
  ±0.17 V at ss. A 16-fin pair into 5 kohm gives ±0.33 V from 60 mV a line at the pads.
- A binary-section delay line of 107 devices went backwards by 2.8 ps at code 7 to 8 at ss, because a
  multiplexer passes a stage-driven input faster than a multiplexer-driven one, and its slow stages grew
  a 0.9 ps duty error at the pad into 4.9 ps at div4. The one-hot taps stay.
- bias started in 8.83 ns at ss and -40 C, because about 5 uA of amplifier tail current slewed 115 fF of
  compensation. A 10 kohm tail resistor, 50 fF of compensation and 150 fF on ibias give 4.38 ns.
- Started from zero, bias's compensation capacitor from pgate to VDD took its initial voltage with VDD
  at 0, kicked pgate to 1.0 V and collapsed the bias for 5 ns. The benches set VDD's initial condition.
- Measuring dline 250 ps after a code change gave a false 0.7 ps reversal and a 5.2 ps step at ss. The
  bench waits 1.25 ns.

ZQ comparator
-------------

- zqcmp's NOR latch had no power-up state, so an operating point or a start from rest left it balanced
  with zq_cmp near mid-supply (ss, VDD 0.63 V). One extra fin on the hold-side device Nnq2, which the
  StrongARM outputs do not drive, powers the latch up with zq_cmp low.
- From a zero start, the operating point of zqcmp (its preamplifier with the StrongARM's tail and pair)
  and of the vref ladder still needs gmin stepping at every corner tried. The block benches start from a
  supply ramp with the ladder's fixed taps set by .ic. A cell change that gives them a plain operating
  point is still open.

Logic
-----

- The sequencer had no case for a user read in progress, so a read fell back to idle mid-burst and its
  late result started a false byte training. A read state was added, and only a read or a training
  step may take a result.
- The reset test first missed a synchronous reset on the rclk side, because with no burst open the
  side is hidden. The test now opens a burst while rclk is stopped.
- The FIFO overflow assertion counted a started reader as finished, so it missed one that never drained.
  It counts the bytes taken now.
- A 255-word burst needs 512 bytes, which wrapped a 9-bit byte count. The counts are 10 bits.
- Icarus 13 rejects an enum assigned from a ternary and unpacked-array parameters. The RTL uses if/else
  and packed constants.
- The sequencer took a sweep point's result four word clocks after the arm window closed, on the same
  edge as the checker's result for a burst that ends just inside the window, so every point read as
  failed. The result is taken six word clocks after the window closes.
- A passing strobe window that touches code 0 takes the fine left edge below zero, and the edges were
  compared unsigned, so training ended with a closed window. They compare as signed.
- The PRBS7 checker passed a dead line, because an all-zero stream satisfies its recurrence. A bit that
  follows seven zeros counts as an error, since PRBS7 never holds more than six.
- The coarse sweep could keep a run whose edge lies beyond code 0 or 124. The longest run with both edges
  inside the sweep wins now.
- At ss the sweep sees the same eye twice, one UI apart, with lengths that differ by a point with the
  PRBS phase, so the chosen window flipped between seeds and between the two bytes. A later inside run
  must be longer by more than two points to displace the first.
- The first compare of whole training bursts kept eight full comparators and error counters, one an
  offset, and took the logic from 7970 to 11405 generic cells. Only the first word differs between
  offsets, so the offset is chosen there and the checker's recurrence counts the later words, which is
  the same test (9636 cells).
- An always_comb that filled an unpacked array of per-offset counts through a function call in a loop
  hung Icarus at time 0, so the reset test never ended. The counts come from a function into a packed
  vector now, which the always_comb only slices.

Model and block runs
--------------------

- The ZQ comparator's offset keeps its sign when the inputs are swapped, because zqcmp swaps them ahead
  of its preamplifier. The model first flipped it with the swap, so both searches saw the same threshold
  and the combined code moved by three codes for 3 mV. It now follows the cell.
- The model's DRAM started its read preamble one word clock late, which left 0.8 ns of arm-window slack
  instead of 2.8 ns. It starts READ_LATENCY word clocks after the request's edge.
- Verilator makes a variable declared with an initialiser inside an always block static, set once at
  time 0, which crashed the model on a null handle. Such variables are assigned in statements.
- Arguments after a ref argument inherit ref in SystemVerilog, so each is marked input.
- The vref ladder's tree nodes float between off switches and the leg alone needs gmin stepping at ff,
  so their tables come from one transient with each code held long enough to settle (17 to 88 uV of
  creep in the last 300 ps), not from operating points.
- rxamp's operating point needs gmin stepping at some inputs, so its DC transfer comes from slow dq
  ramps, up and down, averaged.
- Starting the write pulse run from a settled state with uic let the level drift, because the channel's
  inductor currents start at zero. A 400 ns power-up gives the nodeset of a normal operating point.
- Stepping the strobe code while the DQS pair was parked glitched the delay line and the divider ran two
  edges out of step. The code changes only while arm_en is low, and each code gets its own burst.
- A 4 ps maximum step moved the strobe run's phase edges by 2 to 4 ps, so those runs keep 2 ps.
- The read run solved its operating point with rxamp on the pad, which needs gmin stepping at some ZQ
  codes and not at their neighbours (62 and 64 at tt but not 63, every code from 32 to 96 at ss and
  -40 C, most codes at ff and 105 C). CI passed only because its codes fell between them. The run now
  starts from zero with its supplies, code, rxamp's enable and vref ramped and uic, and the victim
  comes at 2 ns, when the pad is within 3.5 uV of its operating point.
- The strobe path's power-ups (the block runs' and the strobe bench's) stopped on a time step too
  small at 24 to 49 of the 65 ZQ codes from 32 to 96 at -40 C, and at up to 9 at 25 and 105 C,
  among them code 79 at ss and -40 C, so the lane bench could not run there. ph0 and ph90 rise while div4's
  converters have no current and fall once when the bias reaches them, and a 20 ps step took that
  edge in one step. The inputs now rise with the supplies and the power-ups step 5 ps; at 10 ps one
  code in 455 still stopped.

Lane, second round
------------------

- The idle operating point that gave the lane its .ic values now needs gmin stepping, which the runner
  refuses. A 600 ns transient from power-up replaces it, and VPU lands within 3 uV of the old value.
- At ff the idle run stopped with a time step too small in the vref ladder, because the code inputs sat
  at VDD while VDD ramped. The code sources ramp with the supplies.
- arm_en first fell one byte late, because the first rclk edge comes with the first ph0 edge, 0.5 ns
  after the DRAM's first toggle. The count starts there now.
- The DRAM's DQ held its last bit through the postamble, while the logic expects the pattern to go on.
  The PRBS continues.
- The strobe block run hung 5 fF on each phase instead of the four samplers and the deserialiser, so
  the strobe delays came out 11 ps (tt) to 16 ps (ss) longer than in the lane, and the model trained the
  strobe that much early. The block run now carries the slice's own loads on the phases.
- A copy of the slice with a zero-volt source on each block's supply pins, for energy by block, made
  the tt lane stop at 123 ps with a time step too small at rst_n, just after the supply ramp, while
  the same deck with the plain slice ran. The probes were taken out of the lane; energy by block is
  open.
- With the samplers and the deserialiser on the phases, the strobe block run's power-up at a 10 ps
  step ended in a time step too small at ff. It steps at 5 ps.
- The lane's worst samplers are set in the first 2 ns of a burst, where rxamp kicks the vref ladder
  by about 19 mV on the first rising DQ edge after the static preamble and its output crosses 8 to 12
  ps late. The model holds vref still and measures the periodic PRBS7 eye, so it reads that margin high.
  This is open (model_read_margin).

Block benches and corners
-------------------------

- With the wire load of every local net doubled (0.3 fF), the ss lane wrote 12 wrong bits out of
  127, every one in the mux4 slot that q0 feeds and every one the bit of the previous half word.
  ser8to4's half select, a 1-fin flop output driving about 20 fins of mux gates, arrived after the
  q0 flop had closed one phase step later. Its output inverter and the lower-half inverter are 4 fins
  now, and ser8to4_tb at ss gives 0 errors and 44 ps of q margin at 0.3 fF (70 ps at 0.15 fF).
- The model's training used a 240 ohm ZQ resistor at every corner, because the model bench never
  passed the corner's rzq (242.4 ohm at ss, 237.6 ohm at ff). It passes +rzq now.
- ngspice keeps the first `.option seed` that it reads, and the corner header sets one, so a
  mismatched netlist included after the header ran with the header's seed. Mismatched netlists are
  included first, and each run echoes the seed in use, which must be the netlist's.
- The ZQ legs deck rang by about 15 nA from step to step with trapezoidal integration, which failed
  its settling check at the off code. Gear integration stopped the ringing but met a time step too
  small at one mismatch seed during power-up, so the deck runs Gear with xmu=0.45.
- The ZQ comparator's ramp of ±1.5 mV could not hold a mismatched comparator's offset (up to 12 mV
  at ss). The ramp spans ±12 mV over 36 clocks, and a trip outside it reruns the deck with the ramp
  moved.
- With zqcal's comparator on the pad, the leg current at code 0 was still moving 2.5 ns into the
  legs run. The code sweep starts at 4 ns.
- At ss and -40 C the write circuit has no operating point in idle, even from a full nodeset. The
  driver bench's burst starts from the end of a 400 ns idle power-up held by `.ic` (without uic,
  which let VPU jump 0.3 mV in the first 100 ps).
- An operating point through the channel put the far end 2 mV apart for the two loads at tt and
  -40 C. The high level comes from the end of a 400 ns power-up with the driver held high instead.
- A separate reference run with VPU held still differed by up to 1.2 mV on transition bits from its
  time steps alone, more than the droop being measured. The reference lane runs in the same deck.
- At the crossing of ss transistors with the passives 15% low (105 C, supplies 5% low) div4 gave one
  ph0 edge after arm and then stopped, because its latches' gain falls with the load resistors and
  the latch swing collapsed below rscale 1.0. The latch loads are 7.5 kohm instead of 6 kohm (0.37 V
  of swing), and div4_tb runs there with phases 124.7 to 125.4 ps apart; its delay at the locked
  corners moved by less than 1 ps.
- The strobe bench first parked the DQS pair at full swing through its power-up, which left a slow
  differential wander in the channel's loss branches (about 10 mV at 2 ns) and skewed the duty by up
  to 7 ps. Parked exactly level, div4 and the deserialiser sat between states and the operating point
  failed. The pair is parked near mid-swing, 10% apart, with DQS_c above DQS_t.
- With an odd number of UI per code, the polarity read early alternated from code to code and gave
  steps 1.5 ps wrong either way. Each code holds 4 UI (6 UI into a new coarse segment) and is read
  over its last 2 UI.
- A code change into a new coarse segment glitches the line and slips div4 by an edge while DQS runs
  (six slips at ss). In operation codes change with arm_en low, so the bench ties each phase edge to
  the line edge that clocked it instead.
- After div4's loads went to 7.5 kohm, the strobe bench's sweep at ff started from its power-up
  state only by gmin stepping (the deserialiser's clock buffers went singular), which the runner
  refuses, so the bench failed in CI at ff. div4's latch nodes and the four phases are now held at
  their settled levels for the operating point, like the samplers' and the deserialiser's latches.
- With div4's latches and phases held, the sweep at ss still needed gmin stepping for its operating
  point, and it still did with every node of the deck held at its power-up level (the levels it
  found were the held ones). CI failed there. The strobe and ripple benches now power up from zero
  and run their codes in the same transient, so no operating point is solved; the block runs'
  strobe deck keeps its separate power-up and holds every strobe-path node by `.ic`.
- Run in one transient, the strobe and ripple benches parked the DQS pair for 12 ns from 0 V, which
  left the channel's slowest loss branches still charging (2.5 mV a ns at tt). The decaying duty
  offset that the pair's move out of the park leaves was 0.2 ps smaller at the first hold than after
  a settled park, and it reached the first codes. Both benches now power up in a run of their own
  and start the measuring run with the strobe path held by `.ic` and the line side by `.nodeset`,
  as the block runs do. The operating point converges without gmin stepping at tt, ss and ff.
- With the wire loads doubled at ss, ser8to4's q0 slot still wrote the previous half word's bit
  after its half-select drivers went to 4 fins. q0's flop closes on ck270, one phase step after the
  select retimed by ck180 moves, and the select reached it only 33 ps before that edge. q0's mux is
  now switched by clk1g itself (and a 1-fin inverter of it), which gives it 169 ps of setup margin at
  ss and 0.3 fF, and the lane at ss and 0.3 fF writes all 127 bits.
- With every bench source of the lane made breakpoint-free, the read strobe margin moved by up to
  0.74 ps. The PWL corners of the DRAM's strobe pair had placed time points on every DQS edge, which
  kept part of the strobe path's step error at trapezoidal 4 ps away. The strobe pair stays a PWL
  source, which brings every figure back within 0.28 ps of the CI run.
- A behavioural source's pwl() extrapolates its end segments, so a source whose last corner ended an
  edge kept ramping after it. ngrun.pwl_source adds a flat segment at both ends, and a clock made
  with floor() is held low until its delay, as a PULSE source is.
- At a maximum step of 10 ps or more the ZQ comparator's deck ended in a time step too small as the
  latch regenerated, so it steps 6 ps at most.
- With nine halvings at a 2 ps step the aperture search's last decision flipped at ff and moved the
  aperture by 0.2 ps. It takes ten halvings (0.1 ps).
- The power-up runs at 5 ns steps kept a single row in their last nanosecond, which the settling
  check refuses. A supply corner 1 ns before the end places a time point there.
- Breakpoint-free code sources in the leg and ladder run moved the samples taken 5 ps before each
  code edge, so that run keeps PWL code sources. KLU needed gmin stepping for the read deck's
  operating point and took six times the iterations in the driver's idle power-up, so both stay on
  Sparse.
- sample_settled reused the last value for samples past the end of a run that stopped early. It now
  fails on any sample outside the run.
- With the DQS pair's drivers added to the write block run and DQS_c held high, its power-up at ff
  stopped on a time step too small 65 ps into the supply ramp, at wr_en. The same deck ran with
  DQS_c held low, and with a first step of 1 ps. The run now holds both strobe drivers low, which
  powers up at tt, ss and ff. The cause was not traced further.

VREF, second round
------------------

- With 20 fF behind about 12 kohm, vref moved 14 to 24 mV at each DQ edge (vref bench, code 31),
  and the lane's first bits after idle crossed it late. vref now has 1.5 pF, an 18 ohm ladder step
  and a wider tree (doc/runs/vref_stiff.txt).
- Sized from the soft vref's kick, 1 pF looked enough, but with vref held still rxamp's tail swings
  further and carries 0.7 to 0.9 fC an edge. On 1 pF with the capacitors 15% low that moved 1.06 mV
  at ff. The capacitor is 1.5 pF (0.68 mV at ff).
- With the complement switches at 1.5 times the true side's fins, which balances the gate charge of
  their vddq and vdd edges, one-fin resistances at ss put codes 56 to 60 at about 3.4 kohm (5.8 ns
  on 1.7 pF), because the top codes leave those switches 0.3 V of drive. They have about twice the
  true side's fins now, and the gate charge still moves vref 0.41 mV at most on a code write.
- The ladder block run's holds of (1 + k) ns are far short of vref's 5 ns time constant at ss. It
  holds every code 25 ns with the tree nodes started at their first code's tap. At a 2 ns maximum
  step the levels still crept 15 uV in the last 2 ns at tt and ff, so the step is 500 ps.
- A time constant fitted on every code write of the vref bench failed on the two-code steps,
  whose first 0.5 ns is charge shared with the tree nodes of the new path. Only jumps of half the
  range or more are fitted.

Read burst in the lane and the model
------------------------------------

- A read burst of 8 words lost data bits 125 to 127 in the lane. Data bit 0 arrives 19 bits into
  the deserialised stream (two bytes and the bit-slip of 3), and the strobe count ends two bytes
  after the data bytes from the first rclk edge, so 128 bits deliver 125. The lane sends 9 words
  and compares data bits 0 to 127. In the model data bit 0 arrived 3 bits into the stream, so the
  transistor deserialiser delivers two bytes more ahead of the data than the model's, and a burst
  of N words on silicon would lose its last 3 bits to the logic's count.
- The cause is the deserialiser's framing. rclk rises on the burst's first ph0 edge, before any
  sample, and a byte reaches rd0..rd7 at the rclk fall 5.5 UI after its last sample, so the first
  two rclk edges carry stale latch contents. Training looks for data bit 0 at stream bits 0 to 7
  and would fail at every strobe code on the slice, which the model hid. The model's deserialiser
  now frames bytes as the slice does, and with it alone the logic bench failed 32 of 39 cases. The
  gear writes nothing on a burst's first two rclk edges, arm_en falls on the rclk edge of the data
  bytes plus three, and the logic bench passes again.
- At ff the lane's div4 puts out one ph0 and one ph90 edge when arm rises, 1.7 ns ahead of the
  toggling preamble, and then starts on the first toggling edge with ph180, two edges out of the
  order that the model and the strobe block run have. The old vref's lanes show it too. This is
  open.
- With vref's settling after a code write taken as an offset on DQ, a jump of the vref sweep put
  the model's rxamp input 76 mV below its table and stopped training on the table's assertion. The
  model takes the table again at the settling level every 2 mV, so only rxamp's kick, under 1 mV on
  the stiff vref, goes through the offset.
- The strobe block run's first burst, after 2 ns of static preamble from DQS_t parked high, gives
  phase 1 a start-up of -5.6, -1.2 and -0.3 ps over three rounds at tt, while the lane's, after the
  write and 2.5 ns of idle, is -9.5, -3.3, -2.7 and -1.5 ps. Sampler 1's instant at data bit 6 sits
  in the third round, so the model reads its left margin about 2 ps high. This is open.
- The logic bench's strobe_clip_copy case predicted the copy's left edge from the lag-0 window
  moved by one UI and asked for the trained edge within 4 codes of it. With the model's vref
  dynamics and strobe start-up, the re-centre at the chosen vref found the copy's edge at 69 against
  a prediction of 74 (71 at mid vref), so the case failed with the copy taken, the bit-slip moved and
  no flag. The case now asks that the trained window lie wholly past the clipped window's right edge
  and below the cut, with the bit-slip one less.
- With every local net's wire load doubled (make wireload on commit 36e7fa0), training at ss ended
  on a window at strobe codes 5 to 51 whose left edge lies within an eighth of its width of code 0,
  and the lane's deck did not run there. tt and ff held. The record read the status as
  RECENTRE_FAIL and byte 1's WORD_FAIL, but it was STROBE_CLIPPED on both bytes, and the cause was
  the coarse choice (see the next section).

Training logic repairs
----------------------

- The model's testbench printed training_status as STATUS shifted right by 2, the flags word, and
  the wire-load record decoded 1536 against the STATUS bit positions, as RECENTRE_FAIL and byte 1's
  WORD_FAIL. It was STROBE_CLIPPED on both bytes (STATUS 0x1802). The testbench now prints the whole
  STATUS word and every bench names its flags through bench/status.py.
- The coarse sweep kept the first run that passed the clipped rule with its edges 2 codes out. At
  ss with doubled wire loads the run at codes 8 to 48 passed by one code, the fine step and the
  re-centre moved its edges to 5 and 51, and the window was flagged, while the sweep had also seen
  the copy at 64 to 100. The first choice is now a run that stays unclipped with its edges 5 codes
  out, the reach of the fine step and the re-centre together. A plain fall-back to the longest run
  would have trained on a clipped window at ss where the old rule did not, so the 2-code rule
  stays as the second choice.
- The lag cases of the logic bench were built at tt, where the line cannot hold a whole window
  beside its copy. Run on ss block runs, strobe_edge_code2 looked for byte 0's left edge in the
  trained window, which there was already the copy one UI later, so its search moved the lag by
  whole windows to 399 ps and strobe_clip_copy failed on a window at codes 0 to 24. The search now
  moves a copy's edge back by one UI before it adjusts the lag.
- strobe_firm_copy, built at tt and ss, failed on ff block runs. The line spans only 178 ps there,
  so the copy one UI later, cut at half the window's width, still ran to code 127 and was clipped,
  and training rightly kept the first run. The case now cuts the copy further until its coarse run
  stays unclipped with its edges 5 codes out, and reports a line too short for any such copy. Every
  lag case passes at tt, ss and ff.
- With the compare pipelined, the ZQ divider's start became the slowest path at the slow corner
  (+241 ps with ideal clocks): its product followed the search's last code step in one clock. Its
  operands now come from the code registers a clock later (+661 ps).
- With every reset synchronous, SLICE_RESET would hold the slice, and with it clk, in reset from a
  power-up at 1 with no edge to clear it. slice_rst_n now ignores SLICE_RESET until the logic's
  synchronised reset has been released, and the logic's outputs are held at their reset values by
  the reset itself until then, because the clocks that would apply the synchronous resets stop
  while the slice is in reset.

Strobe start
------------

- At ff and the trained strobe code 86, the lane read 63 of its 128 bits wrong at the trained
  bit-slip of 3, while its own check passed with 0 errors. The parked DQS pads sit a fraction of a
  millivolt apart, which can hold div4's clock high until the static preamble's edge comes through
  dline. The preamble detector works on the undelayed pair, so at high codes arm released div4
  while its clock was still high. Latch a tracked at once, a stray ph0 and ph90 followed, and div4
  ran in the other state, which put data bit 0 at stream bit 21 instead of 19. The strobe bench's
  start runs at ff show 4 stray phase edges at codes 86 and 127 with the pads parked high, and none
  parked low or at code 0. arm's rise now passes into div4 only while div4's clock is low (a
  CML-to-CMOS copy of the clock gates the set of a NAND latch), and arm's fall still clears div4 at
  once.
- With that latch, the start runs at every code from 0 to 127 still showed stray edges at ss at
  codes 116 to 119 with the pads parked high. With the pair parked, dline's first stages sit in
  their linear range, and the multiplexers' gate-drain capacitance from their outputs to the
  unselected tap pairs closes a loop around the chain. At ss the line still crossed zero 0.45 to
  0.9 ns after a code change at most codes above 40, and at code 117 it oscillated at about
  2.6 GHz with no code change at all, so div4's clock could rise just after arm was let through. The old div4 gives the
  same oscillation. dqsrx now holds its output 150 mV in the static preamble's direction while arm
  is low (a 25 uA sink on outp, switched by the arm latch, with a matching off device on outn),
  so the line rests with div4's clock low until the preamble has set arm. The start runs then
  show no stray edge at any code from 0 to 127 at tt, ss and ff, parked either way.
- The lane's read check took the best of every lag between the bits sent and the deserialised
  stream, so the misframed read above counted 0 errors. It now compares the read bits where the
  gear puts data bit 0 at the trained bit-slip (16 bits plus the bit-slip) and prints the best lag
  beside it.
