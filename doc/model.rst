Model
=====

The model is real-number SystemVerilog in ``model/``, wrapped around the training logic
(``pumdq_logic`` from ``rtl/``) and run under Verilator. It stands in for the slice's analog blocks,
the channel and the DRAM, so that training, long reads and the read margin estimate can run in
seconds instead of hours of ngspice. Every number it uses comes from a parameter file that the
block runs write at the corner being judged, and the model has no defaults of its own: a missing
file, a missing name, a wrong count or a line it cannot parse stops it with a non-zero exit.

Each byte of the logic gets one lane (``pumdq_lane``), which holds the DRAM's read driver and write
receiver, the DQ and DQS lines as pulse responses, rxamp, the strobe path, the four samplers and
the deserialiser. ``pumdq_zq`` holds the ZQ pad and comparator, and ``pumdq_tb`` is the testbench
with the cases described below. The shared equations and the eye measurements are in the
package ``pumdq_model_pkg``. The model ignores ``pwr_en``, ``slice_rst_n`` and ``tap_en``, because
its blocks have no start-up, its deserialiser restarts with arm, and the write pulse already holds
the tap.

Build and run
-------------

From the top of the repository::

    verilator --binary --timing -j 1 -f model/files.f --Mdir build/model/obj -o pumdq_model
    build/model/obj/pumdq_model +params=FILE +case=train [+seed=N] [+rzq=OHM] [+corner=NAME]

``model/files.f`` names the top (``pumdq_tb``), the model files and the time scale, turns
assertions on, and finds the logic's modules in ``rtl/`` by file name, so a new RTL module needs
no edit there. The build takes about 70 s, the ``train`` case about 5 s and the ``logic`` case
about a minute. Other plusargs are ``+dqs_lag_ps=PS`` (extra DQS flight delay) and ``+trace``
(prints each sweep point as the sequencer sees it).

.. list-table::
   :header-rows: 1

   * - Case
     - What it runs
     - Exit
   * - ``train``
     - reset, the whole training through the logic's registers, a write burst and a read burst at
       the trained codes on both bytes, then the eyes at the trained codes
     - 0, or non-zero on an assertion, on a fatal parameter error or when training does not finish
       within 20000 word clocks
   * - ``logic``
     - the logic bench (below) at the corner's parameters
     - 0 once every case ran, with the failures counted in the output
   * - ``selftest``
     - known-answer tests of the measurements and the parameter reader, with
       ``+params=tests/cases/model_selftest.params``
     - non-zero on any failure
   * - ``scan``
     - the read eye at every fourth strobe code, at the mid vref code and ZQ code 64
     - 0
   * - ``eye``
     - the read eyes at ``+zq_code``, ``+vref_code`` and ``+strobe_code``, printed as the ``train``
       case prints them, for a transistor lane run at fixed codes
     - 0, or non-zero when a code is missing or out of range

``+seed`` sets the DRAM's PRBS7 state (1 to 127, default 127), which the bench also writes to the
logic's TRAIN_SEED register, and ``+rzq`` the off-chip ZQ resistor (default 240 Ω).

Equations
---------

Time runs on the grid of the pulse tables (``pulse_dt``, 1 ps). The read line at the controller's
DQ pad is the sum of the DRAM's pulse responses, scaled by the termination's code:

.. math::

   v_{dq}(t) = s(c)\Big[v_{rb} + \sum_n b_n\, p_r(t - t_n) + \sum_n a^{(1)}_n x^{(1)}_r(t - t_n)
               + \sum_n a^{(2)}_n x^{(2)}_r(t - t_n)\Big]

   s(c) = \frac{R(c)/(R(c) + 43\,\Omega)}{R(c_r)/(R(c_r) + 43\,\Omega)}, \qquad R(c) = \frac{R_{leg}(c)}{16}

where :math:`t_n` is the DRAM's source edge of bit :math:`n`, :math:`c` the live ZQ code,
:math:`c_r` the code at which the read pulse was measured (``read_code``) and 43 Ω the DRAM's
40 Ω plus the channel's 3 Ω. With ``odt_en`` low, :math:`R` is infinite. The aggressors
:math:`a^{(1)}, a^{(2)}` carry the victim's PRBS7 advanced by 37 and 83 bits, and their crosstalk
goes through the same termination.

The write line at the DRAM pad uses the write pulse, which already holds the driver's tap (the tap
follows the inverse of the previous bit, so it is linear in the bits):

.. math::

   v_{w}(t) = v_{wb} + \frac{R_{leg}(c_w)}{R_{leg}(c)} \sum_n b_n\, p_w(t - nT)
              + \sum_n a^{(1)}_n x^{(1)}_w(t - nT) + \sum_n a^{(2)}_n x^{(2)}_w(t - nT)

with :math:`T` the UI and :math:`c_w` the code of the write pulse's run. The pulse was measured
with the tap as in write mode.

vref at rxamp's input moves away from the level :math:`v_{ref}(k)` of its code :math:`k` in two
ways, both through the ladder's output node with one time constant :math:`\tau_v`. After a code
change it settles from the old level, and rxamp's input pair kicks it by a share :math:`g` of each
DQ edge:

.. math::

   v_{ref}(t) = v_{ref}(k) + s(t) + g\,\big(v_{dq}(t) - x(t)\big), \qquad
   \tau_v \frac{ds}{dt} = -s, \qquad \tau_v \frac{dx}{dt} = v_{dq} - x

A code change adds the old level less the new one to :math:`s`. In idle the line rests at 0 V, so
a burst's first edges rise from :math:`x = 0` and move vref the most. :math:`\tau_v` is the slowest
tail of the vref settling block run's jumps, and :math:`g` is fitted with it to vref in the rx_step
block run, where the lane's first 40 data bits reach rxamp on the ladder from idle.

rxamp is its DC table, interpolated linearly in DQ and in vref, followed by a delay and one pole:

.. math::

   u(t) = F\big(v_{dq}(t) - \Delta(t), v_{ref}(k) + \Delta_c\big), \qquad
   \tau \frac{dy}{dt} = u(t - t_d) - y(t)

where :math:`\Delta = v_{ref}(t) - v_{ref}(k) - \Delta_c` is vref's move taken as an input offset,
which holds to first order because the input pair compares the two. The table is interpolated at
:math:`v_{ref}(k) + \Delta_c`, with :math:`\Delta_c` the settling :math:`s` when the curve was
last taken, and taken again whenever :math:`s` has moved 2 mV from it, so that a code jump of up
to 150 mV never goes through the offset. The pole is stepped with the input averaged over each
step, so it adds no half-step skew. DQ inputs outside the table are held at its edge and counted
(``rx_table_clamps``), and beyond 10% of the table's span an assertion fails.

Sampler :math:`k` (0 to 3) decides 1 when :math:`y(t_s) - o_k > 0`, with the strobe instant

.. math::

   t_s = t_e + D_k(c_s) + a_k + S_k(r)

where :math:`t_e` is the DRAM's DQS source edge that launched the phase, :math:`D_k` the measured
delay of phase :math:`k`, interpolated linearly between the measured strobe codes, and :math:`a_k`
the sampler's aperture. Edge :math:`j` counted from the first rising edge after arm launches phase
:math:`j \bmod 4` in round :math:`r = \lfloor j/4 \rfloor`. :math:`S_k(r)` is the strobe path's
start-up after the static preamble, phase :math:`k`'s delay in round :math:`r` less its settled
one, taken at every code from the strobe block run's first burst, which follows 2 ns of static
preamble as the DRAM's bursts do, and zero from the last measured round on.

The block run measures :math:`D_k` with each phase driving its sampler and the deserialiser's phase
buffers, the only devices of the deserialiser on the phases, because the load on the phases
matters (the whole deserialiser gives the same delays within 0.01 ps at tt). With a lumped 5 fF on each phase instead,
:math:`D_k` came out 11 ps (tt) to 17 ps (ss) longer than in the transistor lane, and the model put
every strobe instant that much later than the transistors did.

The ZQ pad is ten legs against the off-chip resistor to VDDQ,
:math:`v_{zq} = V_{DDQ}\, R_p / (R_p + R_{ZQ})` with :math:`R_p = R_{leg}(c)/10`, and the comparator
decides at the rising edge of ``zq_clk``. The swap exchanges its inputs ahead of the preamp and the
offset stays with the preamp, so with ``zq_swap`` low it gives
:math:`v_{zq} - v_{ref,zq} + v_{os} > 0` and with ``zq_swap`` high
:math:`v_{ref,zq} - v_{zq} + v_{os} > 0`. The two searches therefore see thresholds on either side
of :math:`v_{ref,zq}`, which is what the logic's combination of the two codes cancels.

Strobe, arm and deserialiser
----------------------------

The DQS lines are not simulated as voltages. We take their flight time to the pads as the time at
which the read pulse first reaches half its peak, and use it only to decide when the static
preamble reaches the pads and which edges arrive after arm. The preamble detector sets arm
``arm_delay`` after DQS_c rises above DQS_t at the pads, only while ``arm_en`` and ``rd_en`` are
high, and arm clears as soon as either falls. div4 starts on the first rising DQS edge that reaches
the pads after arm, and stops when arm clears, which also drops any byte not yet delivered.

The deserialiser groups the decisions eight at a time from the first firing after arm, bit 0 the
oldest. A byte is placed on ``des_d`` 1 UI after its last decision, and ``rclk`` rises 3 UI after
that decision and falls 4 UI later, so ``rclk`` runs at exactly 8 UI while DQS runs and stops
with it.

DRAM
----

When ``rd_req`` is high from clk edge E to E + 1, the DRAM starts its static preamble (DQS_c high,
2 ns) at edge E + ``READ_LATENCY`` (the bench mirrors the register, default 8). It then toggles DQS
for 4 UI (DQS_t rises first), sends ``rd_words`` × 16 data bits edge-aligned with DQS, keeps DQS and
data running for 16 UI more and releases both lines. DQ is low during the preambles. Data is PRBS7
from ``dram_prbs_seed`` at data bit 0 of every burst, as the DRAM sends a training read, with the
aggressors restarted at their offsets, or the known word (bit 0 first) when ``rd_known`` is high.
The bench can make the DRAM invert data bits 0 to 6 of every burst while the live strobe code lies
in a range (``first_bits_fail_low`` to ``first_bits_fail_high`` in each lane, empty by default),
which stands for first bits after idle that fail where the later ones pass. A new ``rd_req`` is accepted while
a burst is still running, and overlapping bursts are counted and fail the ``train`` case. On write the
DRAM records ``ser_d`` (bit 0 first) at every ``clk_ser`` edge while ``wr_en`` is high, and decides
each bit at the write eye's centre and threshold.

Measurements
------------

The write eye is measured on one PRBS7 period (127 bits), extended periodically, with both
aggressors. The read eye is measured over the transistor lane's read burst as the DRAM sends it.

The write eye height is the lowest 1 minus the highest 0 at the DRAM pad over a window of 0.3 UI,
at the best window position within a UI either side of the write pulse's peak, searched in 1 ps
steps. Of several equal positions the middle one is kept.

The read burst starts from idle, with the line at 0 V, and runs through the static preamble
(2 ns), the toggling preamble (4 UI), data bits 0 to 127 from PRBS7 state 7f with the aggressors
37 and 83 bits on, and a trail of 16 UI. The pulse responses are superposed from the idle state
and pass through vref's move, rxamp and the strobe instants as above, every instant at its own
edge and round. The compared bits are data bits 0 to 127, located at the sampler inputs as the
lane locates them: bit :math:`n` occupies :math:`t_n + d` to :math:`t_n + d + T`, where
:math:`t_n` is its DRAM source edge and :math:`d` the DQ path's delay, the median over the
burst's edges from the source edge to rxamp's zero crossing of the same direction. The crossing
of each edge is the one nearest the edge plus a first guess, the guess that puts the most
crossings within a quarter UI of their edges. Fewer than three quarters of the edges with a
crossing within half a UI leaves the burst unlocated and the eye closed.

The read eye is measured at each sampler's input, the rxamp output, with the threshold at the
sampler's offset, over that sampler's own strobe instants inside the compared bits. If the
decision at any of them differs from the bit whose interval holds it, the eye is closed there and
its margins are zero. Otherwise the left and right margins are the smallest distances, over those
instants, from a strobe instant back and forward to the nearest threshold crossing within 1 UI.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``model_write_eye_mv``
     - write eye height at the trained ZQ code (mV)
   * - ``model_read_strobe_margin_ps``
     - the worst sampler's nearer edge, with no jitter or noise, in byte 0, whose codes the
       transistor lane runs (ps), which is what the lane measures
   * - ``model_read_margin_left_ps``, ``model_read_margin_right_ps``
     - that sampler's two margins (ps)
   * - ``model_read_left_ps_bB_sK``, ``model_read_right_ps_bB_sK``
     - the two margins of sampler K in byte B (ps)
   * - ``read_margin_ui``
     - the read margin estimate at 1e-12 (UI), below
   * - ``training_word_clocks``
     - the logic's TRAIN_CLOCKS register
   * - ``training_status``
     - the STATUS word as read, 2 (DONE alone) when training ends without a flag; the benches print
       it by flag name as well, and pass STROBE_CLIPPED as a warning
   * - ``zq_code``, ``zq_code_a``, ``zq_code_b``, ``strobe_codeB``, ``vref_codeB``, ``bitslipB``
     - the trained codes read from the registers
   * - ``write_bit_mismatches``, ``read_bit_mismatchesB``
     - the write burst's bits decided wrongly at the DRAM, and the read burst's errors counted by
       the logic's checker

The read margin estimate assumes Gaussian random jitter of 1.5 ps rms on the strobe and Gaussian
noise of 1 mV rms at the sampler input, independent of each other and of the pattern, at
Q = 7.03 for a bit error ratio of 1e-12. Each sampler's threshold is moved by ±Q × 1 mV and the
smaller margin on each side is kept, then each side loses Q × 1.5 ps (10.5 ps). The estimate is
the worst sampler's sum of its two reduced margins over the read burst, in UI, the worst of both
bytes. It is an estimate from the model, not a measured error rate.

Assertions
----------

The build turns assertions on (``--assert``), and any failure ends the run with a non-zero exit.

.. list-table::
   :header-rows: 1

   * - Where
     - Checks
   * - parameter reader
     - every name present with its count, every value a number, ``pulse_dt`` from 0.1 to 5 ps
       with a whole number of steps in the UI, ``strobe_code`` ascending from 0 to 127, both
       rxamp axes ascending, legs positive, delays positive
   * - lane
     - DQ within the rxamp table's range widened by 10% of its span, and pulse tables shorter than
       the lane's ring (about 14 ns)
   * - testbench
     - no unknown on the logic's outputs after reset, no overlapping DRAM bursts, and training done
       within 20000 word clocks
   * - logic
     - its own assertions, among them the read FIFO's overflow check

Verilator has two states, so the check for unknowns only bites in a four-state simulator. The
logic's reset test in Icarus is the one that covers unknowns.

Logic bench
-----------

Case ``logic`` closes the logic's loops around the model at one corner's parameters. Every case
starts from reset and prints ``case NAME: PASS`` or ``case NAME: FAIL`` with its reason. The output
also holds ``zq_pinned_training_word_clocks = N``, the training time of the pinned-resistor case,
and ends with ``failures = N``, the number of failed checks, and ``zq_open_timeouts = N``. A read
check compares every delivered 16-bit word with the words the DRAM sent, so a missing, repeated or
shifted word fails. Windows are the STROBE_WINDOW registers after the re-centre, and the edges that
the fine step found at mid VREF, read from the sequencer. A window is clipped by the sequencer's
rule, an edge within an eighth of its width of code 0 or 127.

The strobe lag cases (``strobe_lag_Nps`` to ``strobe_firm_copy`` below) also run alone as case
``lags``, after a nominal training, and the model bench runs them on its own block runs at every
corner (row strobe_lag_cases, ``lag_case_failures = N``). After each of their trainings a check
named after the case with ``_clip_rule`` follows the coarse points as the sequencer sampled them
and fails if STROBE_CLIPPED is set for a byte whose coarse sweep held a run that stays unclipped
with its edges 5 codes beyond its last passing points, the reach of the fine step and the
re-centre together.

.. list-table::
   :header-rows: 1

   * - Case
     - Stimulus
     - Pass condition
   * - ``nominal_training``
     - none
     - training finishes with no flag, STROBE_CLIPPED included
   * - ``zq_open``
     - ZQ resistor 1 TΩ
     - training finishes with ZQ_TIMEOUT and ZQ code 64
   * - ``zq_pinned``
     - ZQ resistor at 0.8 of the value that puts the pad 20 mV above vref_zq at code 127
     - ZQ_RANGE, ZQ code 127 and at most 4096 training word clocks, which are printed
   * - ``zq_offset_plus3mv``, ``zq_offset_minus3mv``
     - comparator offset +3 mV and −3 mV, ZQ calibration alone
     - code within one of the code with no added offset
   * - ``closed_eye``
     - the DRAM's data pulses scaled by 0.02
     - STROBE_FAIL set for both bytes
   * - ``strobe_lag_Nps``, ``strobe_lag_crosses_ui``
     - extra DQS flight delay of 0 to 100 ps in steps of 25 ps
     - each trains without a failure flag (STROBE_CLIPPED, which 50 ps sets at tt, is not one) and one
       16-word burst reads back word for word, and the bit-slip changes at least once over the
       steps, so the trained strobe crossed a UI boundary
   * - ``first_bits_fail``
     - data bits 0 to 6 inverted at strobe codes from 0 to a quarter into each byte's nominal window
     - no flag, each window after the re-centre starts above that code and ends within 2 codes of
       the nominal one, and one 16-word burst reads back word for word
   * - ``strobe_edge_code2``
     - a DQS lag that puts byte 0's left edge at mid VREF on code 1 or 2, found by trial from the
       nominal edge (at most five trainings), the edge of a copy taken one UI later moved back by
       one UI
     - no failure flag, a burst reads back, STROBE_CLIPPED set for a byte exactly when its window at
       the fine step or after the re-centre is clipped, and where the copy one UI later would lie
       clearly clipped (by 4 codes) the flag set, where clearly unclipped the copy taken with the
       bit-slip one less and no flag
   * - ``strobe_clip_code0``
     - the lag of ``strobe_edge_code2`` plus 4 ps beyond code 0, so the window runs past code 0
     - as ``strobe_edge_code2``
   * - ``strobe_clip_copy``
     - that lag with data bits 0 to 6 inverted over the later half of the copy one UI later, so
       the copy fits in the line unclipped, which a whole window does not at tt
     - no flag, each byte trained inside the cut copy with the bit-slip one less, and a burst reads
       back
   * - ``strobe_firm_copy``
     - a DQS lag that puts byte 0's first coarse run at code 8 or 12, inside the clipped rule with
       its edges 2 codes out but not with 5, found by trial (at most four trainings), and data bits
       0 to 6 inverted over the later half of the copy one UI later, or more where the line is
       short, until the copy's coarse run stays unclipped with its edges 5 codes out
     - no flag, each byte trained wholly past the first run and inside the cut copy with the
       bit-slip one less, and a burst reads back
   * - ``model_eye_left_inside`` and ``_outside``, ``model_eye_right_inside`` and ``_outside``
     - byte 0's strobe code set two codes inside and two codes outside each edge of the read eye
       at the trained codes, each probe one 8-word burst with the DRAM's pattern restarted at the
       state that the eye was measured from
     - every word clean inside and at least one word wrong outside, so the lane's own decisions
       and the eye measurement agree over the same burst
   * - ``two_bursts_gap_N``
     - two 8-word bursts, N word clocks apart after the first ends (0, 1, 3, 8, 40)
     - every word of both bursts delivered once, in order
   * - ``rclk_phase_Nps``
     - the DRAM's timing shifted by 0 to 875 ps in steps of 125 ps, two 32-word bursts back to back
     - every word delivered once, in order
   * - ``prbs_phase_NN``
     - training from four PRBS7 states (7f, 15, 4a, 33), each written to TRAIN_SEED
     - no flag, strobe and vref codes within 2 of the first, the same bit-slip
   * - ``known_word_slip_above_7``
     - the DRAM sends the known word with its bytes swapped, so the logic's KNOWN_WORD lies only at
       bit-slip 11, then BITSLIP of byte 0 written with 11
     - training finishes, each byte's known-word search ran and found no word, WORD_FAIL is set for
       both bytes, and BITSLIP reads 3
   * - ``reset_mid_training``
     - reset 900 word clocks into a training, then a new training
     - no flag, byte 0's strobe code within 2 of the nominal one and the same bit-slip

Self-test
---------

Case ``selftest`` checks the measurements against parameters whose eyes are known exactly
(``tests/cases/model_selftest.params``). The write pulse is a 100 mV rectangle of one UI over a
10 mV base, with crosstalk rectangles of +5 and −2 mV, so the write eye is 93 mV at the write
code and 193 mV at a code of half the leg resistance. The read pulse rises and falls linearly over
20 ps to 200 mV, rxamp is a gain of 1 delayed 10 ps with no pole, and the four samplers get
thresholds of 0, +10, −20 and 0 mV and strobe instants that give unequal left and right margins in
both orders (50/75, 80/43, 23/98 and 110/15 ps), so the worst sampler by nearer edge (the fourth)
differs from the worst by estimate (the third). vref is held still and the strobe path has no
start-up. Further checks raise vref by 10 mV so that an offset of the wrong sign would show,
scale the read pulse by the termination code, add a strobe lag, kick vref by a fifth of DQ with a
recovery far slower than the burst (the first sampler's edges cross at 125 mV, 47.5/72.5 ps),
delay the second sampler's third-round firing by 10 ps (it then sits 35 ps ahead of bit 6's edge),
close the eye, and interpolate a strobe delay. Three STATUS words (0x1802, 0x0242 and 0x8001) must
read by their flag names, with the two bytes apart and an unused bit named as such. Six damaged files (a garbled number, a line cut
short, a wrong count, a missing name, strobe codes out of order, start-up tables of unequal
length) and a missing file must each be refused.

Parameter file
--------------

Plain text, one parameter a line as ``name count v0 v1 ...`` in SI units, with ``#`` starting a
comment line. Names the model does not use are ignored.

.. list-table::
   :header-rows: 1

   * - Name
     - Count
     - Meaning
   * - ``ui``, ``vdd``, ``vddq``, ``temp``, ``pulse_dt``
     - 1 each
     - UI and supplies, with ``pulse_dt`` the step of every pulse table (0.1 to 5 ps, and the UI a
       whole number of steps)
   * - ``write_base``, ``write_pulse``, ``write_code``, ``write_xtalk1``, ``write_xtalk2``
     - 1, any, 1, any, any
     - write line at the DRAM pad
   * - ``read_base``, ``read_pulse``, ``read_code``, ``read_xtalk1``, ``read_xtalk2``
     - 1, any, 1, any, any
     - read line at the controller pad
   * - ``leg_ohm``
     - 128
     - one pull-down leg by code
   * - ``vref_v``, ``vref_zq``, ``vref_oh``, ``zq_offset``
     - 64, 1, 1, 1
     - vref by code, the ZQ reference and the comparator's offset
   * - ``rx_dq``, ``rx_vref``, ``rx_out``, ``rx_tau``, ``rx_delay``
     - N, M, M × N, 1, 1
     - rxamp's DC table (row m at ``rx_vref[m]``, both axes ascending, every ``vref_v`` within
       1 mV of the ``rx_vref`` range), pole and delay
   * - ``vref_kick``, ``vref_tau``
     - 1, 1
     - vref's share :math:`g` of DQ's edges (0 to 0.5) and its time constant :math:`\tau_v`
       (``pulse_dt`` to 1 µs)
   * - ``strobe_code``, ``strobe_delay0`` to ``strobe_delay3``
     - K each
     - measured strobe codes, ascending from 0 to 127, and each phase's delay
   * - ``strobe_start0`` to ``strobe_start3``
     - R each
     - each phase's start-up :math:`S_k(r)` in rounds 0 to R − 1, under a UI
   * - ``sampler_aperture``, ``sampler_offset``, ``arm_delay``
     - 4, 4, 1
     - samplers and the preamble detector
