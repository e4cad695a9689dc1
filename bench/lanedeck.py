"""The lane's ngspice deck: the slice, its bench sources, the channel and the DRAM."""
import math
import pathlib
from dataclasses import dataclass

import numpy as np

import ngrun
from meas import prbs

ROOT = pathlib.Path(__file__).resolve().parent.parent

LEAVES = ["ckbuf", "ser8to4", "mux4", "pdcode", "predrv", "tapdrv", "txout", "pdleg", "esd", "repamp",
          "vref", "zqcmp", "bias", "rxamp", "sampler", "deser", "dqsrx", "dline", "div4"]
PARENTS = ["txdrv", "replica", "zqcal", "slice"]

UI = 125e-12
WORD = 1e-9                    # one write word of 8 bits, and one deserialised byte
WORD_CLOCK = 2e-9
PERIOD = 127

WRITE_LEAD = 16
WRITE_WORDS = 18               # 144 bits: lead, one period, trail
# Data bit 0 arrives 19 bits into the deserialised stream (two bytes and the bit-slip), and the
# strobe count holds the data bytes and three more from the first rclk edge, so the burst carries
# 9 words for data bits 0 to 127 to be compared.
READ_WORDS = 9
READ_BITS = 16 * READ_WORDS
READ_COMPARED = 128            # data bits 0 to 127
PREAMBLE_BITS = 4
POSTAMBLE_BITS = 16            # DQS and the pattern keep running after the burst

DRAM_HIGH = 0.4                # open-circuit level of the DRAM's read driver
DRAM_EDGE = 30e-12
BENCH_EDGE = 20e-12
SOURCE_OHM = 200               # logic inputs from the bench
CLOCK_OHM = 100                # bench phases

SLICE_PORTS = ("d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 rst_n wr_en odt_en tap_en rd_en pwr_en arm_en "
               "zq0 zq1 zq2 zq3 zq4 zq5 zq6 vc0 vc1 vc2 vc3 vc4 vc5 sc0 sc1 sc2 sc3 sc4 sc5 sc6 "
               "zq_swap zq_clk zq_cmp zqpad dq dqs_t dqs_c rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rclk clk1g clkw "
               "vdd vddq 0")


SKIPPED_BYTES = 2              # rclk edges of a burst that the gear drops ahead of data bit 0
MAX_BITSLIP = 7


def data_bit0(bitslip):
    """Stream bit of data bit 0, from the burst's first rclk edge, where the gear reads it at bitslip."""
    if isinstance(bitslip, bool) or not isinstance(bitslip, (int, np.integer)) or not 0 <= bitslip <= MAX_BITSLIP:
        raise ValueError(f"bit-slip must be an integer from 0 to {MAX_BITSLIP}, not {bitslip!r}")
    return 8 * SKIPPED_BYTES + int(bitslip)


def strobe_bytes(words):
    """rclk edges in a read burst's strobe count, from the first: two before the first byte, the data and a bit-slip."""
    return SKIPPED_BYTES + 2 * words + 1


@dataclass(frozen=True)
class Timeline:
    """Instants of the lane (s): the write burst first, then the turnaround and the read burst.

    Times of DRAM events are at the DRAM's sources, about 200 ps of channel before the pads.
    """
    reset_end: float = 0.5e-9
    write_start: float = 1.0e-9
    # Words change midway between ck0 rising edges, so either divider phase captures them
    # 220 ps or more before its edge.
    word_skew: float = 280e-12
    write_latency: float = 1.5e-9          # word launch to its first bit at the pad
    # The write leaves the controller's pad about 18 mV below ground at wr_en's fall, recovering
    # over nanoseconds, and a read starts from idle. 2.5 ns put it at about -3 mV when data bit 0
    # leaves the DRAM, against -5 mV after 0.5 ns.
    turnaround_gap: float = 2.5e-9         # wr_en low to the DRAM's static preamble
    static_preamble: float = 2e-9
    read_lead_time: float = 6 * WORD_CLOCK  # rd_en ahead of the static preamble
    # The first rclk edge follows the DRAM's first toggling edge by the flight and the strobe
    # path (0.5 ns at tt), and edge k about k - 0.5 ns after it. arm_en falls arm_lag after the
    # strobe count's byte time, so after the count's last rclk edge for a path of 0 to 0.9 ns,
    # as the logic drops it on that edge. That edge is the burst's last, as DQS stops 4 UI later.
    arm_lag: float = 0.0
    park: float = 1.25e-9                  # the pair settles at 0 V after the DRAM releases it

    @property
    def word_launch(self):
        return math.ceil(self.write_start / WORD) * WORD + self.word_skew

    @property
    def write_stop(self):
        return self.word_launch + (WRITE_WORDS + 2) * WORD

    @property
    def turnaround(self):
        return self.write_stop

    @property
    def preamble(self):
        return self.turnaround + self.turnaround_gap

    @property
    def read_enable(self):
        return self.preamble - self.read_lead_time

    @property
    def toggle_start(self):
        return self.preamble + self.static_preamble

    @property
    def read_data(self):
        return self.toggle_start + PREAMBLE_BITS * UI

    @property
    def read_end(self):
        return self.read_data + (READ_BITS + POSTAMBLE_BITS) * UI

    @property
    def arm_end(self):
        return self.toggle_start + strobe_bytes(READ_WORDS) * WORD + self.arm_lag

    @property
    def stop(self):
        return self.read_end + self.park

    def read_launches(self):
        """Midpoints of the DRAM source's edges of the compared bits, data bits 0 to READ_COMPARED - 1."""
        return self.read_data + DRAM_EDGE / 2 + UI * np.arange(READ_COMPARED)

    def check(self):
        """Raise ValueError when the order that the slice relies on is broken."""
        order = [("reset end", self.reset_end), ("write start", self.write_start),
                 ("word launch", self.word_launch), ("write stop", self.write_stop),
                 ("static preamble", self.preamble), ("toggling preamble", self.toggle_start),
                 ("read data", self.read_data), ("read end", self.read_end), ("stop", self.stop)]
        for (name, t), (later, t_later) in zip(order, order[1:]):
            if not t < t_later:
                raise ValueError(f"{name} at {t * 1e9:.3f} ns is not before {later} at {t_later * 1e9:.3f} ns")
        count_end = self.toggle_start + strobe_bytes(READ_WORDS) * WORD
        if not count_end <= self.arm_end < self.stop:
            raise ValueError(f"arm_en falls at {self.arm_end * 1e9:.3f} ns, outside the strobe count's end "
                             f"{count_end * 1e9:.3f} ns to the stop {self.stop * 1e9:.3f} ns")
        if self.read_enable < self.reset_end:
            raise ValueError(f"rd_en would rise at {self.read_enable * 1e9:.3f} ns, inside reset")
        if self.preamble - self.read_enable < 6 * WORD_CLOCK - 1e-15:
            raise ValueError("rd_en leads the static preamble by less than 6 word clocks")
        return self


def clock_corners(delay, stop):
    """Corners of a bench phase of period 4 UI that first rises at delay, up to stop."""
    period = 4 * UI
    points = [(0.0, 0)] if delay > 0 else []
    start = delay
    while start <= stop:
        points += [(start, 0), (start + BENCH_EDGE, 1), (start + period / 2, 1), (start + period / 2 + BENCH_EDGE, 0)]
        start += period
    return points


def steps(start_level, changes, edge):
    """Corners of a waveform that holds between changes (time, new level)."""
    points = [(0.0, start_level)]
    level = start_level
    for t, new in changes:
        if new == level:
            continue
        points += [(t, level), (t + edge, new)]
        level = new
    return points


def bit_changes(bits, t0, ui):
    return [(t0 + k * ui, bit) for k, bit in enumerate(bits)]


def read_bits():
    """DRAM read data from PRBS7 state 0x7F, the compared bits first and then the postamble."""
    return prbs.prbs7(READ_BITS + POSTAMBLE_BITS)


def write_bits():
    bits = prbs.prbs7(WRITE_WORDS * 8 + 40)
    return bits[40:40 + WRITE_WORDS * 8]


def aggressor_bits(offset, n):
    return prbs.prbs7(n + offset)[offset:]


def code_bits(codes):
    """(port, level) of every code bit, LSB first."""
    bits = []
    for prefix, code, width in (("zq", codes["zq"], 7), ("vc", codes["vref"], 6), ("sc", codes["strobe"], 7)):
        if not 0 <= code < 1 << width:
            raise ValueError(f"{prefix} code {code} does not fit {width} bits")
        bits += [(f"{prefix}{bit}", (code >> bit) & 1) for bit in range(width)]
    return bits


def sources(codes, timeline):
    # Supplies ramp from zero and the run starts with every node at 0 V (uic), because the
    # operating point of the whole slice does not converge reliably.
    lines = ["* supplies",
             "vsup_vdd vdd 0 pwl(0 0 100p {vdd})",
             "vsup_vddq vddq 0 pwl(0 0 100p {vddq})"]

    # Every other time-varying source but the DRAM's strobe pair is behavioural
    # (ngrun.pwl_source), because the corners of a PWL or PULSE source are breakpoints that
    # cut the step.
    lines += ["", "* bench phases"]
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        lines.append(ngrun.pwl_source(f"ph_{name}", f"{name}_s", "0",
                                      clock_corners(k * UI, timeline.stop), "vdd"))
        lines.append(f"rph_{name} {name}_s {name} {CLOCK_OHM}")

    def logic(name, points):
        lines.append(ngrun.pwl_source(f"lg_{name}", f"{name}_s", "0", points, "vdd"))
        lines.append(f"rlg_{name} {name}_s {name} {SOURCE_OHM}")

    tl = timeline
    lines += ["", "* modes"]
    logic("rst_n", steps(0, [(tl.reset_end, 1)], BENCH_EDGE))
    logic("pwr_en", [(0, 1)])
    logic("tap_en", [(0, 1)])
    logic("wr_en", steps(0, [(tl.write_start, 1), (tl.turnaround, 0)], BENCH_EDGE))
    logic("odt_en", steps(0, [(tl.turnaround, 1)], BENCH_EDGE))
    logic("rd_en", steps(0, [(tl.read_enable, 1)], BENCH_EDGE))
    # arm_en rises with the DRAM's static preamble and falls after the strobe count; it stays
    # low from there on, past the park of the pair, so the postamble cannot arm div4 again.
    logic("arm_en", steps(0, [(tl.preamble, 1), (tl.arm_end, 0)], BENCH_EDGE))
    logic("zq_swap", [(0, 0)])
    logic("zq_clk", [(0, 0)])

    lines += ["", "* codes"]
    for port, level in code_bits(codes):
        logic(port, [(0, level)])

    lines += ["", "* write words, d0 first"]
    bits = write_bits()
    for index in range(8):
        word_bits = [bits[word * 8 + index] for word in range(WRITE_WORDS)]
        logic(f"d{index}", steps(0, bit_changes(word_bits, tl.word_launch, WORD), BENCH_EDGE))

    lines += ["", "* ZQ reference", "rzq_ext zqpad vddq {rzq}"]

    # The DRAM's read driver at 0 V is also its write termination.
    lines += ["", "* DRAM read driver and termination"]
    level = f"{DRAM_HIGH}"
    dq = steps(0, bit_changes(read_bits(), tl.read_data, UI) + [(tl.read_end, 0)], DRAM_EDGE)
    toggles = round((tl.read_end - tl.toggle_start) / UI)
    dqs_t = steps(0, bit_changes([1 - k % 2 for k in range(toggles)], tl.toggle_start, UI)
                  + [(tl.read_end, 0)], DRAM_EDGE)
    dqs_c = steps(0, [(tl.preamble, 1)] + bit_changes([k % 2 for k in range(toggles)], tl.toggle_start, UI)
                  + [(tl.read_end, 0)], DRAM_EDGE)
    # The strobe pair stays a PWL source. The time points on its corners keep the strobe
    # path's step error at trap 4 ps about 0.2 ps smaller, and 0.6 ps on single edges.
    lines.append(ngrun.pwl_source("dram_dq", "src_dq", "0", dq, level))
    lines.append("xdram_dq src_dq far_dq 0 dram_drive")
    for name, points in (("dqst", dqs_t), ("dqsc", dqs_c)):
        body = " ".join(f"{t * 1e12:.3f}p {{{value}*{level}}}" for t, value in points)
        lines.append(f"vdram_{name} src_{name} 0 pwl({body})")
        lines.append(f"xdram_{name} src_{name} far_{name} 0 dram_drive")

    lines += ["", "* aggressors, driven in the direction of the victim, 40 ohm at both ends"]
    n_write = WRITE_WORDS * 8
    for name, offset in (("a1", 37), ("a2", 83)):
        near = steps(0, bit_changes(aggressor_bits(offset, n_write), tl.word_launch + tl.write_latency, UI)
                     + [(tl.write_stop, 0)], DRAM_EDGE)
        far = steps(0, bit_changes(aggressor_bits(offset, READ_BITS + POSTAMBLE_BITS), tl.read_data, UI)
                    + [(tl.read_end, 0)], DRAM_EDGE)
        lines.append(ngrun.pwl_source(f"agn_{name}", f"agn_{name}", "0", near, level))
        lines.append(f"ragn_{name} agn_{name} near_{name} 40")
        lines.append(f"cagn_{name} near_{name} 0 200f")
        lines.append(ngrun.pwl_source(f"agf_{name}", f"agf_{name}", "0", far, level))
        lines.append(f"ragf_{name} agf_{name} far_{name} 40")
        lines.append(f"cagf_{name} far_{name} 0 250f")

    lines += ["", "* channel",
              "xchan near_a1 dq near_a2 dqs_t dqs_c far_a1 far_dq far_a2 far_dqst far_dqsc 0 channel"]
    return lines


PROBES = ["v(far_dq)", "v(dq)", "v(xs.rxp)", "v(xs.rxn)", "v(xs.ph0)", "v(xs.ph90)", "v(xs.ph180)",
          "v(xs.ph270)", "v(rclk)"] + [f"v(rd{k})" for k in range(8)] + [
          "v(xs.arm)", "v(arm_en)", "v(xs.vpu)", "v(xs.vref)", "i(vsup_vdd)", "i(vsup_vddq)"]


METHODS = {"gear": "method=gear maxord=2", "trap": "method=trap"}


def deck(codes, includes, state, max_step, tolerances="", timeline=None, method="trap"):
    """The lane deck at the given codes, with .ic from the idle state.

    max_step is the transient's largest step (s), method the integration (gear of order 2 or
    trap) and tolerances are .options settings added to ngspice's defaults; the output is
    linearized to 1 ps.
    """
    timeline = (timeline or Timeline()).check()
    if not 0 < max_step <= 10e-12:
        raise ValueError(f"maximum step {max_step} s is outside 0 to 10 ps")
    if method not in METHODS:
        raise ValueError(f"no integration method {method!r}")
    lines = ["pumdq lane: one PRBS7 period written and 128 bits read from data bit 0"]
    lines += [f".include {path}" for path in includes]
    lines += sources(codes, timeline)
    lines += ["", "* slice", f"xs {SLICE_PORTS} slice",
              "", "* logic loads",
              *[f"cld_rd{k} rd{k} 0 1f" for k in range(8)],
              "cld_rclk rclk 0 1f", "cld_clk1g clk1g 0 1f", "cld_clkw clkw 0 1f", "cld_cmp zq_cmp 0 1f",
              "", "* VPU and the VREF ladder as settled in idle",
              *[f".ic v({node})={value:.6g}" for node, value in sorted(state.items())],
              "", f".options klu {METHODS[method]} {tolerances}".rstrip(),
              f".tran 1p {timeline.stop * 1e12:.0f}p 0 {max_step * 1e12:g}p uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "rusage traniter tranpoints trantime loadtime",
              "let time_points = length(time)", "echo time_points = $&time_points",
              "linearize", f"wrdata lane.txt {' '.join(PROBES)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def includes_for(header, netlist):
    paths = [header]
    if netlist:
        paths.append(netlist)
    else:
        paths += [ROOT / "cells" / f"{leaf}.sp" for leaf in LEAVES]
    paths += [ROOT / "cells" / f"{parent}.sp" for parent in PARENTS]
    paths += [ROOT / "bench" / "channel" / "channel.sp", ROOT / "bench" / "dram.sp"]
    return paths


IDLE_SETTLE = 600e-9
IDLE_SAMPLE = 50e-9

# The replica's reservoir and the ladder's filters settle in about 400 ns. A transient from
# power-up finds their idle state where the operating point needs gmin stepping.
IDLE_DECK = """pumdq lane: idle state of the replica and the VREF ladder
{includes}
vsup_vdd vdd 0 pwl(0 0 1n {{vdd}})
vsup_vddq vddq 0 pwl(0 0 1n {{vddq}})
{codes}
xvref vc0 vc1 vc2 vc3 vc4 vc5 vref vref_oh vref_zq vddq 0 vref
xrep vref_oh vdd vdd zq0 zq1 zq2 zq3 zq4 zq5 zq6 vpu vdd vddq 0 replica
.options klu
.control
set wr_singlescale
set wr_vecnames
tran {sample:g}n {settle:g}n 0 1n uic
linearize
wrdata idle.txt all
.endc
.end
"""


def idle_deck(codes, includes):
    """Power-up of the replica and the ladder alone, idle, at the given ZQ and VREF codes."""
    # Code inputs ramp with the supplies. Held at VDD while VDD ramps, they stall the ladder's
    # decode at ff (timestep too small at about 0.5 ns).
    bits = [f"vlg_{port} {port} 0 pwl(0 0 1n {{{level}*vdd}})" for port, level in code_bits({**codes, "strobe": 0})
            if not port.startswith("sc")]
    return IDLE_DECK.format(includes="\n".join(f".include {path}" for path in includes), codes="\n".join(bits),
                            sample=IDLE_SAMPLE * 1e9, settle=IDLE_SETTLE * 1e9)


def idle_state(names, rows, tolerance=100e-6):
    """.ic values for the lane from the idle run's last row: every node of the replica and the ladder.

    rows are the last two samples, IDLE_SAMPLE apart. VPU or a ladder output that still moves by
    more than tolerance (V) between them raises ValueError.
    """
    state = {}
    for column, node in enumerate(names):
        if "#" in node or f"xs.{node}" in state:
            continue
        outputs = ("vpu", "vref", "vref_oh", "vref_zq")
        if node in outputs and abs(rows[1][column] - rows[0][column]) > tolerance:
            raise ValueError(f"{node} still moves {(rows[1][column] - rows[0][column]) * 1e3:.3f} mV in the "
                             f"last {IDLE_SAMPLE * 1e9:g} ns of idle")
        if node.startswith(("xvref.", "xrep.")) or node in outputs:
            state[f"xs.{node}"] = rows[1][column]
    if "xs.vpu" not in state:
        raise ValueError("the idle run gave no VPU")
    return state
