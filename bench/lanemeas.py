"""Measurements of the lane's waveforms, and the lane against the model."""
import pathlib
import re

import numpy as np

import model
from lanedeck import PERIOD, READ_COMPARED, UI, WRITE_LEAD, data_bit0, read_bits, write_bits
from meas import edges, energy, eye, prbs, strobe

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PHASES = ["ph0", "ph90", "ph180", "ph270"]


def printed_values(text, required=()):
    """Every `name = number` line of an ngspice log or a bench's output, by name (model.parse with log=True)."""
    return model.parse(text, required, log=True)


def parameter(path, name, count=None):
    """Values of one line `name count v0 v1 ...` of a model parameter file."""
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#") or fields[0] != name:
            continue
        if len(fields) < 2 or not fields[1].isdigit() or len(fields) != int(fields[1]) + 2:
            raise ValueError(f"{path}:{number}: {name} does not hold the count of values it gives")
        if not all(re.fullmatch(NUMBER, field) for field in fields[2:]):
            raise ValueError(f"{path}:{number}: {name} holds a value that is not a number")
        if count is not None and int(fields[1]) != count:
            raise ValueError(f"{path}:{number}: {name} has {fields[1]} values, not {count}")
        return [float(field) for field in fields[2:]]
    raise ValueError(f"{path}: no {name}")


def last_rows(path, count=2):
    """Vector names and the last count rows of a wrdata file (names may repeat, as with `all`)."""
    lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < count + 1:
        raise ValueError(f"{path}: fewer than {count} rows")
    names, rows = lines[0], []
    if names[0] != "time":
        raise ValueError(f"{path}: no header of vector names")
    for fields in lines[-count:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}: {len(fields)} columns, header has {len(names)}")
        if not all(re.fullmatch(NUMBER, field) for field in fields):
            raise ValueError(f"{path}: a row that is not all numbers")
        rows.append([float(field) for field in fields])
    return names, rows


def centre_phase(t, v, level, start, stop):
    """Mean phase (0..UI) of the crossings of level between start and stop."""
    window = (t > start) & (t < stop)
    cross = edges.crossings(t[window], v[window], level)
    if len(cross) < 8:
        raise ValueError(f"only {len(cross)} crossings of {level} V between {start} and {stop} s")
    return (np.angle(np.mean(np.exp(2j * np.pi * cross / UI))) / (2 * np.pi) * UI) % UI


def received_bits(t, rclk, words, vdd, start, stop):
    """Deserialised bits, d0 oldest, read 10 ps before each rising rclk edge in (start, stop)."""
    clocks = edges.crossings(t, rclk, vdd / 2, +1)
    clocks = clocks[(clocks > start) & (clocks < stop)]
    bits = []
    for edge in clocks:
        bits += [eye.sample(t, word, edge - 10e-12, UI, 1, vdd / 2)[0] for word in words]
    return bits, len(clocks)


def disarm(t, arm_en, arm, rclk, vdd):
    """Time from the last rclk edge to arm_en's fall, and whether arm set again after that fall.

    arm is allowed 200 ps to clear after arm_en falls.
    """
    falls = edges.crossings(t, arm_en, vdd / 2, -1)
    if not len(falls):
        raise ValueError("arm_en never falls")
    fall = falls[-1]
    clocks = edges.crossings(t, rclk, vdd / 2, +1)
    clocks = clocks[clocks < fall]
    after = t > fall + 200e-12
    figures = {"rearmed": int(np.any(arm[after] > vdd / 2)) if np.any(after) else 0}
    if len(clocks):
        figures["rclk_to_arm_en_ps"] = (fall - clocks[-1]) * 1e12
    return figures


def phase_spacings(rising):
    """Median gap from each phase's rising edge to the next phase's (ph270 to the next ph0), s."""
    spacings = []
    for k in range(4):
        later = rising[(k + 1) % 4]
        gaps = [later[later > edge][0] - edge for edge in rising[k] if np.any(later > edge)]
        if not gaps:
            raise ValueError(f"{PHASES[k]} has no later edge of {PHASES[(k + 1) % 4]}")
        spacings.append(float(np.median(gaps)))
    return spacings


def dq_path_delay(t, vdiff, launches, bits, ui=UI):
    """Delay from the DRAM's DQ edges to the zero crossings of the sampler inputs (s).

    launches are the midpoints of the DRAM source's edges of bits, the line idle low before
    them. A first guess is the delay that puts the most crossings of the right direction within
    a quarter UI of their edges; the delay is then the median over the edges that have a
    crossing within half a UI of that guess. Raises ValueError when fewer than three quarters
    of the edges have one.
    """
    levels = np.concatenate([[0], np.asarray(bits, dtype=int)])
    changes = np.nonzero(np.diff(levels))[0]
    if len(changes) < 2:
        raise ValueError("the compared bits hold fewer than two edges")
    times = np.asarray(launches, dtype=float)[changes]
    rising = levels[changes + 1] == 1
    up, down = edges.crossings(t, vdiff, 0.0, +1), edges.crossings(t, vdiff, 0.0, -1)

    def nearest(expected, candidates):
        if not len(candidates):
            return np.full(len(expected), np.inf)
        index = np.clip(np.searchsorted(candidates, expected), 1, len(candidates) - 1)
        below, above = candidates[index - 1], candidates[index]
        return np.where(np.abs(below - expected) < np.abs(above - expected), below, above) - expected

    def misses(delay):
        return np.where(rising, nearest(times + delay, up), nearest(times + delay, down))

    guesses = [crossing - edge for edge, direction in zip(times, rising)
               for crossing in (up if direction else down) if 0 < crossing - edge < 16 * ui]
    if not guesses:
        raise ValueError("no crossing of the sampler inputs follows the DRAM's edges")
    guess = max(guesses, key=lambda delay: (np.count_nonzero(np.abs(misses(delay)) < ui / 4), -delay))
    error = misses(guess)
    matched = np.abs(error) < ui / 2
    if np.count_nonzero(matched) < 0.75 * len(times):
        raise ValueError(f"only {np.count_nonzero(matched)} of {len(times)} DQ edges reach the sampler inputs "
                         "within half a UI of the path delay")
    return float(guess + np.median(error[matched]))


def compared_window(t, vdiff, launches, bits, ui=UI):
    """Start and end (s) of the compared bits at the sampler inputs, and the DQ path delay.

    Bit k occupies launches[k] + delay to launches[k] + delay + ui there.
    """
    delay = dq_path_delay(t, vdiff, launches, bits, ui)
    return launches[0] + delay, launches[-1] + delay + ui, delay


def sampler_margins(t, vdiff, instants, window, ui=UI):
    """Left and right margins (s) of one sampler over its strobe instants inside window."""
    start, stop = window
    instants = np.asarray(instants, dtype=float)
    inside = instants[(instants >= start) & (instants < stop)]
    if not len(inside):
        raise ValueError("no strobe instant falls inside the compared bits")
    return strobe.margins(t, vdiff, inside, ui)


def vref_move(t, vref, window, idle):
    """vref's largest move from its idle level over window, and its peak to peak there (V).

    The idle level is vref's mean over idle, which ends as rd_en rises: the ladder's level with
    rxamp off. rd_en leads the static preamble by 6 word clocks and so overlaps the write burst."""
    inside = vref[(t >= window[0]) & (t <= window[1])]
    before = vref[(t >= idle[0]) & (t < idle[1])]
    if len(inside) < 2 or not len(before):
        raise ValueError("vref has no samples in the ns before rd_en rises or inside the compared bits")
    return float(np.max(np.abs(inside - np.mean(before)))), float(np.ptp(inside))


def compare_read(received, bitslip):
    """Errors and checked bits of the read where the logic frames it: data bit 0 at the stream bit
    that the trained bit-slip gives, and every compared bit from there. Bits that the stream
    does not hold count as wrong and unchecked. Also returns the lag, in bits, of the best
    alignment from the trained one (0 when the read is framed as trained), or None when fewer
    than the compared bits were received."""
    sent = read_bits()[:READ_COMPARED]
    first = data_bit0(bitslip)
    got = prbs._bit_array(received, "received")[first:first + READ_COMPARED]
    checked = len(got)
    errors = int(np.count_nonzero(got != np.asarray(sent[:checked]))) + READ_COMPARED - checked
    if len(received) < READ_COMPARED:
        return errors, checked, None
    _, _, lag = prbs.compare(sent, received, READ_COMPARED)
    return errors, checked, lag - first


def measure(data, vdd, vddq, apertures, timeline, bitslip):
    """Figures of one lane run; apertures are the four samplers' aperture delays (s), and bitslip
    the trained bit-slip that frames the read."""
    t = data["time"]
    figures = {}

    # read words
    received, words = received_bits(t, data["v(rclk)"], [data[f"v(rd{k})"] for k in range(8)], vdd,
                                    timeline.preamble, timeline.stop)
    figures["read_words_received"] = words
    figures.update(disarm(t, data["v(arm_en)"], data["v(xs.arm)"], data["v(rclk)"], vdd))
    figures["read_bit_errors"], figures["read_bits_checked"], lag = compare_read(received, bitslip)
    figures["read_data_bit0"] = data_bit0(bitslip)
    if lag is not None:
        figures["read_best_lag_from_trained"] = lag

    # compared bits at the sampler inputs
    vdiff = data["v(xs.rxp)"] - data["v(xs.rxn)"]
    launches = timeline.read_launches()
    start, stop, delay = compared_window(t, vdiff, launches, read_bits()[:READ_COMPARED])
    figures["dq_path_delay_ps"] = delay * 1e12
    move, swing = vref_move(t, data["v(xs.vref)"], (start, stop), (timeline.read_enable - 1e-9, timeline.read_enable))
    figures["vref_read_move_mv"] = move * 1e3
    figures["vref_read_move_pkpk_mv"] = swing * 1e3

    # strobe margin of each sampler at its strobe instants inside the compared bits
    margins = []
    for k, phase in enumerate(PHASES):
        instants = edges.crossings(t, data[f"v(xs.{phase})"], vdd / 2, +1) + apertures[k]
        if not np.any((instants >= start) & (instants < stop)):
            break
        left, right = sampler_margins(t, vdiff, instants, (start, stop))
        figures[f"sampler{k}_left_ps"] = left * 1e12
        figures[f"sampler{k}_right_ps"] = right * 1e12
        margins.append(strobe.margin(left, right))
    if len(margins) == 4:
        figures["read_strobe_margin_ps"] = min(margins) * 1e12
        rising = [edges.crossings(t, data[f"v(xs.{phase})"], vdd / 2, +1) for phase in PHASES]
        rising = [edge[(edge >= start) & (edge < stop)] for edge in rising]
        for k, spacing in enumerate(phase_spacings(rising)):
            figures[f"phase_spacing{k}_ps"] = spacing * 1e12
        figures["read_centre_ps"] = ((centre_phase(t, vdiff, 0.0, start, stop) + UI / 2) % UI) * 1e12
    # else a sampler that is never clocked has no margin, so the row gets no figure and fails

    written, bit0 = measure_write(data, vdd, timeline)
    figures.update(written)
    first = timeline.read_data
    figures.update(measure_energy(data, vdd, vddq, first, first + READ_COMPARED * UI, bit0 - timeline.write_latency))
    figures["bit_errors"] = figures["read_bit_errors"] + figures["write_bit_errors"]
    figures["bits_checked"] = figures["read_bits_checked"] + figures["write_bits_checked"]
    return figures


def measure_write(data, vdd, timeline):
    """Write figures at the DRAM pad and the VPU over the burst, and the start of written bit 0 (s)."""
    t = data["time"]
    figures = {}
    start, stop = timeline.word_launch, timeline.write_stop + 1e-9

    # bits at the eye centre
    far = data["v(far_dq)"]
    window = (t > start) & (t < stop)
    levels = np.sort(far[window])
    threshold = 0.5 * (levels[int(0.05 * len(levels))] + levels[int(0.95 * len(levels))])
    centre = (centre_phase(t, far, threshold, start, stop) + UI / 2) % UI
    first_sample = np.ceil((start - centre) / UI) * UI + centre
    count = int((timeline.write_stop - first_sample) / UI)
    written = eye.sample(t, far, first_sample, UI, count, threshold)
    sent = write_bits()[WRITE_LEAD:WRITE_LEAD + PERIOD]
    errors, checked, lag = prbs.compare(sent, written, PERIOD)
    figures["write_bit_errors"] = errors
    figures["write_bits_checked"] = checked
    bit0 = first_sample + lag * UI - UI / 2
    height, best = eye.eye_height(t, far, sent, bit0, UI, 0.3)
    figures["write_eye_height_mv"] = height * 1e3
    figures["write_centre_ps"] = ((bit0 + best) % UI) * 1e12
    figures["write_high_level_mv"] = 1e3 * float(np.median(
        [np.interp(bit0 + (k + 0.5) * UI, t, far) for k in range(1, PERIOD) if sent[k] and sent[k - 1]]))

    # VPU over the burst, the first 16 bits after idle included
    vpu = data["v(xs.vpu)"]
    burst = (t > timeline.write_start) & (t < timeline.write_stop)
    figures["vpu_mv"] = float(np.mean(vpu[burst])) * 1e3
    figures["vpu_excursion_mv"] = float(np.ptp(vpu[burst])) * 1e3
    figures["vpu_headroom_mv"] = (vdd - float(np.max(vpu[burst]))) * 1e3
    return figures, bit0


def measure_energy(data, vdd, vddq, read_first, read_last, write_launch):
    """Energy a bit from both supplies while the compared read bits leave the DRAM and the written
    period is launched."""
    t = data["time"]

    def supply_energy(t0, t1):
        return sum(energy.energy(t, -data[name], np.full_like(t, level), t0, t1)
                   for name, level in (("i(vsup_vdd)", vdd), ("i(vsup_vddq)", vddq)))

    return {"read_energy_pj_per_bit": energy.per_bit(supply_energy(read_first, read_last), READ_COMPARED) * 1e12,
            "write_energy_pj_per_bit": energy.per_bit(
                supply_energy(write_launch, write_launch + PERIOD * UI), PERIOD) * 1e12}


def model_errors(figures, model):
    """The model against the transistors on the write eye height and the read strobe margin (%).

    A figure that either side lacks, or a transistor figure that is not positive, gives no
    comparison, so its row fails as unmeasured.
    """
    compared = {}
    for name, schematic, modelled in (("write_eye_model_error_pct", "write_eye_height_mv", "model_write_eye_mv"),
                                      ("read_margin_model_error_pct", "read_strobe_margin_ps",
                                       "model_read_strobe_margin_ps")):
        if schematic in figures and modelled in model and figures[schematic] > 0:
            compared[name] = 100 * abs(model[modelled] - figures[schematic]) / figures[schematic]
    return compared
