"""Lane waveform measurements: wrdata reader, PRBS7, crossings, bit compare, eye, skew, energy."""

import math

import numpy as np


class MeasureError(ValueError):
    """Input that cannot give a measurement."""


# Input checks

def _waveform(time, *values):
    """Return float arrays; time strictly increasing, all finite, equal lengths."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1:
        raise MeasureError("time must be one-dimensional")
    if time.size < 2:
        raise MeasureError(f"waveform too short: {time.size} points")
    arrays = []
    for index, value in enumerate(values):
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise MeasureError(
                f"waveform {index} has {value.size} points, time has {time.size}")
        if not np.all(np.isfinite(value)):
            raise MeasureError(f"waveform {index} holds NaN or infinity")
        arrays.append(value)
    if not np.all(np.isfinite(time)):
        raise MeasureError("time holds NaN or infinity")
    if not np.all(np.diff(time) > 0):
        position = int(np.argmax(np.diff(time) <= 0))
        raise MeasureError(f"time not increasing at point {position + 1}")
    return (time, *arrays)


def _finite_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def _positive_number(value, name):
    number = _finite_number(value, name)
    if number <= 0:
        raise MeasureError(f"{name} must be positive: {value!r}")
    return number


def _bit_list(bits, name):
    if bits is None:
        raise MeasureError(f"{name} missing")
    try:
        items = list(bits)
    except TypeError:
        raise MeasureError(f"{name} is not a sequence: {bits!r}") from None
    result = []
    for position, bit in enumerate(items):
        if bit not in (0, 1):
            raise MeasureError(f"{name}[{position}] is not 0 or 1: {bit!r}")
        result.append(int(bit))
    if not result:
        raise MeasureError(f"{name} is empty")
    return result


def _whole_number(value, name, minimum):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise MeasureError(f"{name} must be an integer: {value!r}")
    if value < minimum:
        raise MeasureError(f"{name} must be at least {minimum}: {value}")
    return int(value)


# Waveform file

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of the requested names (matched without regard to case, as
    ngspice lowercases node names) and "time", each a numpy array. Benches
    should also `set numdgt=15`: the default nine significant digits resolve
    only 1 fs at 100 ns, and two time points printed alike are rejected here.
    """
    names = [names] if isinstance(names, str) else list(names)
    if not names:
        raise MeasureError("no vector names requested")
    try:
        with open(path, "r", encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    lines = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # Header
    header_number, header_line = lines[0]
    header = header_line.split()
    lowered = [field.lower() for field in header]
    if lowered[0] != "time":
        raise MeasureError(f"{path}:{header_number}: header does not start with time")
    if lowered.count("time") != 1:
        raise MeasureError(
            f"{path}:{header_number}: several time columns (wr_singlescale not set)")
    columns = {}
    for name in names:
        key = name.lower()
        if lowered.count(key) != 1:
            found = "absent from" if key not in lowered else "repeated in"
            raise MeasureError(f"{path}: vector {name!r} {found} header {header}")
        columns[name] = lowered.index(key)

    # Rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 2")
    table = np.array(rows)
    bad = ~np.all(np.isfinite(table), axis=1)
    if np.any(bad):
        raise MeasureError(f"{path}: NaN or infinity in data row {int(np.argmax(bad)) + 1}")
    time = table[:, 0]
    steps = np.diff(time)
    if not np.all(steps > 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise MeasureError(f"{path}: time not increasing at data row {row}")
    result = {"time": time}
    for name, column in columns.items():
        result[name] = table[:, column].copy()
    return result


# Pattern

def prbs7(count, seed=0x7F):
    """PRBS7, x^7 + x^6 + 1, as a list of `count` bits, first sent first.

    The 7-bit register holds the last seven bits sent, bit 0 the newest. Each
    step sends new = bit6 xor bit5 and shifts it in at bit 0, so
    b[n] = b[n-7] xor b[n-6], with the seed's bit 6 as b[-7] and bit 0 as b[-1].
    From seed 0x7F the first sixteen bits are 0000001000001100.
    """
    count = _whole_number(count, "count", 1)
    seed = _whole_number(seed, "seed", 1)
    if seed > 0x7F:
        raise MeasureError(f"seed must be a nonzero 7-bit value: {seed:#x}")
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


# Crossings and sampling

def crossings(time, value, level, direction):
    """Times where value crosses level, by linear interpolation.

    direction is 'rise', 'fall' or 'both'. A sample exactly at the level does
    not change state; when such samples separate opposite signs the crossing
    is the middle of their span (the sample itself for a single one).
    """
    if direction not in ("rise", "fall", "both"):
        raise MeasureError(f"direction must be rise, fall or both: {direction!r}")
    time, value = _waveform(time, value)
    level = _finite_number(level, "level")
    offset = value - level
    nonzero = np.flatnonzero(offset != 0)
    if nonzero.size < 2:
        return np.array([])
    sign = offset[nonzero] > 0
    change = np.flatnonzero(sign[:-1] != sign[1:])
    before = nonzero[change]
    after = nonzero[change + 1]
    rising = ~sign[change]
    times = np.empty(change.size)
    adjacent = after == before + 1
    # Interpolate between neighbouring samples
    v0 = offset[before[adjacent]]
    v1 = offset[after[adjacent]]
    t0 = time[before[adjacent]]
    t1 = time[after[adjacent]]
    times[adjacent] = t0 + (-v0) / (v1 - v0) * (t1 - t0)
    # Middle of a run of samples at the level
    gap = ~adjacent
    times[gap] = 0.5 * (time[before[gap] + 1] + time[after[gap] - 1])
    if direction == "rise":
        return times[rising]
    if direction == "fall":
        return times[~rising]
    return times


def sample_bits(time, value, sample_times, threshold):
    """Value at each sample time (interpolated) against threshold -> list of 0/1.

    1 above the threshold, 0 below; a value exactly at the threshold is
    undecided and raises.
    """
    time, value = _waveform(time, value)
    threshold = _finite_number(threshold, "threshold")
    sample_times = np.asarray(sample_times, dtype=float).ravel()
    if sample_times.size == 0:
        raise MeasureError("no sample times")
    if not np.all(np.isfinite(sample_times)):
        raise MeasureError("sample times hold NaN or infinity")
    outside = (sample_times < time[0]) | (sample_times > time[-1])
    if np.any(outside):
        first = sample_times[np.argmax(outside)]
        raise MeasureError(
            f"sample time {first:.6g} outside waveform [{time[0]:.6g}, {time[-1]:.6g}]")
    sampled = np.interp(sample_times, time, value)
    if np.any(sampled == threshold):
        first = sample_times[np.argmax(sampled == threshold)]
        raise MeasureError(f"value at {first:.6g} equals the threshold: undecided bit")
    return [int(bit) for bit in sampled > threshold]


def align_and_compare(sent, received, max_offset):
    """Best alignment of received against sent -> (offset, errors, compared).

    For each offset s in 0..max_offset, received[s + k] is compared with
    sent[k] for every k of sent; the fewest errors win, the lowest offset on a
    tie. compared is len(sent).
    """
    sent = _bit_list(sent, "sent")
    received = _bit_list(received, "received")
    max_offset = _whole_number(max_offset, "max_offset", 0)
    if len(received) < len(sent) + max_offset:
        raise MeasureError(
            f"received has {len(received)} bits, need {len(sent) + max_offset} "
            f"for {len(sent)} sent and offsets up to {max_offset}")
    sent_array = np.array(sent)
    received_array = np.array(received)
    best = None
    for offset in range(max_offset + 1):
        errors = int(np.count_nonzero(
            received_array[offset:offset + len(sent)] != sent_array))
        if best is None or errors < best[1]:
            best = (offset, errors)
    return best[0], best[1], len(sent)


# Eye

def _bit_windows(time, bit_start_times, bits, ui):
    starts = np.asarray(bit_start_times, dtype=float).ravel()
    bits = _bit_list(bits, "bits")
    if starts.size != len(bits):
        raise MeasureError(f"{starts.size} bit start times for {len(bits)} bits")
    if not np.all(np.isfinite(starts)):
        raise MeasureError("bit start times hold NaN or infinity")
    if starts.min() < time[0] or starts.max() + ui > time[-1]:
        raise MeasureError(
            f"bits span [{starts.min():.6g}, {starts.max() + ui:.6g}], outside "
            f"waveform [{time[0]:.6g}, {time[-1]:.6g}]")
    ones = [k for k, bit in enumerate(bits) if bit == 1]
    zeros = [k for k, bit in enumerate(bits) if bit == 0]
    if not ones or not zeros:
        raise MeasureError("eye needs both ones and zeros")
    return starts, np.array(bits)


def eye_height(time, value, bit_start_times, bits, ui, width_ui=0.55):
    """Vertical eye opening over a window of width_ui -> (height, centre_fraction).

    Bit k occupies [bit_start_times[k], bit_start_times[k] + ui). For each
    window position inside the UI (steps of at most UI/100, the UI centre always
    among them), the height is the lowest value of the one bits minus the
    highest value of the zero bits, over the samples and interpolated end points
    inside each bit's window. The best position wins; on a tie the one whose
    centre is nearest the UI centre, then the earlier. centre_fraction is the
    window centre as a fraction of the UI from the bit start. The height is
    negative for a closed eye.
    """
    time, value = _waveform(time, value)
    ui = _positive_number(ui, "ui")
    width_ui = _finite_number(width_ui, "width_ui")
    if not 0 < width_ui <= 1:
        raise MeasureError(f"width_ui must be in (0, 1]: {width_ui}")
    starts, bits = _bit_windows(time, bit_start_times, bits, ui)

    # Window offsets; an even step count keeps the centred window on the grid
    width = width_ui * ui
    travel = ui - width
    steps = math.ceil(travel / (ui / 100) - 1e-9)
    steps += steps % 2
    offsets = np.linspace(0.0, travel, steps + 1) if steps else np.array([0.0])

    lowest_one = np.full(offsets.size, np.inf)
    highest_zero = np.full(offsets.size, -np.inf)
    for start, bit in zip(starts, bits):
        window_start = start + offsets
        window_end = window_start + width
        edge_values = np.stack([np.interp(window_start, time, value),
                                np.interp(window_end, time, value)])
        first = np.searchsorted(time, start, side="left")
        last = np.searchsorted(time, start + ui, side="right")
        inner_time = time[first:last]
        inner_value = value[first:last]
        inside = ((inner_time[None, :] > window_start[:, None])
                  & (inner_time[None, :] < window_end[:, None]))
        if bit == 1:
            inner = np.where(inside, inner_value[None, :], np.inf).min(axis=1, initial=np.inf)
            lowest_one = np.minimum(lowest_one, np.minimum(inner, edge_values.min(axis=0)))
        else:
            inner = np.where(inside, inner_value[None, :], -np.inf).max(axis=1, initial=-np.inf)
            highest_zero = np.maximum(highest_zero, np.maximum(inner, edge_values.max(axis=0)))

    heights = lowest_one - highest_zero
    centres = (offsets + width / 2) / ui
    best = np.flatnonzero(heights == heights.max())
    chosen = best[np.argmin(np.abs(centres[best] - 0.5))]
    return float(heights[chosen]), float(centres[chosen])


def _open_intervals(time, margin):
    """Intervals of time where margin > 0, by linear interpolation."""
    positive = margin > 0
    change = np.flatnonzero(positive[:-1] != positive[1:])
    m0 = margin[change]
    m1 = margin[change + 1]
    t0 = time[change]
    t1 = time[change + 1]
    edges = t0 + (-m0) / (m1 - m0) * (t1 - t0)
    bounds = list(edges)
    if positive[0]:
        bounds.insert(0, time[0])
    if positive[-1]:
        bounds.append(time[-1])
    return [(bounds[j], bounds[j + 1]) for j in range(0, len(bounds), 2)
            if bounds[j + 1] > bounds[j]]


def _intersect(first, second):
    result = []
    i = j = 0
    while i < len(first) and j < len(second):
        low = max(first[i][0], second[j][0])
        high = min(first[i][1], second[j][1])
        if high > low:
            result.append((low, high))
        if first[i][1] < second[j][1]:
            i += 1
        else:
            j += 1
    return result


def eye_width(time, value, bit_start_times, bits, ui, threshold):
    """Horizontal eye opening at threshold -> (width, centre_fraction).

    For each bit, the part of [start, start + ui] where a one is above the
    threshold or a zero below it; the eye is the longest interval of phase open
    on every bit. It is measured inside the UI and does not wrap across the bit
    boundary, so the bit start times should put the eye away from the edges.
    width is in the unit of time; a closed eye gives (0.0, None).
    """
    time, value = _waveform(time, value)
    ui = _positive_number(ui, "ui")
    threshold = _finite_number(threshold, "threshold")
    starts, bits = _bit_windows(time, bit_start_times, bits, ui)
    common = [(0.0, ui)]
    for start, bit in zip(starts, bits):
        first = np.searchsorted(time, start, side="right")
        last = np.searchsorted(time, start + ui, side="left")
        phase = np.concatenate([[0.0], time[first:last] - start, [ui]])
        level = np.concatenate([np.interp([start], time, value), value[first:last],
                                np.interp([start + ui], time, value)])
        margin = level - threshold if bit == 1 else threshold - level
        common = _intersect(common, _open_intervals(phase, margin))
        if not common:
            return 0.0, None
    low, high = max(common, key=lambda interval: interval[1] - interval[0])
    return float(high - low), float((low + high) / 2 / ui)


# Write timing

def skew(time, dq, dqs_t, dqs_c, dq_level, ui, t_start=None, t_end=None):
    """DQ-to-DQS skew of a write at a pin -> (mean_ps, worst_ps).

    For each DQ crossing of dq_level (either direction, between t_start and
    t_end when given) the bit it starts is centred half a UI later; the sample
    is the DQS differential crossing (dqs_t - dqs_c through zero, either
    direction) nearest that centre, minus the centre. 0 when the strobe is
    centred, positive when DQS is late. worst is the sample of largest
    magnitude, with its sign (the earlier on a tie). time and ui in seconds,
    results in ps. A DQ transition with no strobe crossing within half a UI of
    its bit centre raises.
    """
    time, dq, dqs_t, dqs_c = _waveform(time, dq, dqs_t, dqs_c)
    ui = _positive_number(ui, "ui")
    if ui >= time[-1] - time[0]:
        raise MeasureError(f"ui {ui:.6g} not shorter than the waveform (seconds expected)")
    dq_edges = crossings(time, dq, dq_level, "both")
    if t_start is not None:
        dq_edges = dq_edges[dq_edges >= _finite_number(t_start, "t_start")]
    if t_end is not None:
        dq_edges = dq_edges[dq_edges <= _finite_number(t_end, "t_end")]
    if dq_edges.size == 0:
        raise MeasureError("no DQ transitions")
    strobe_edges = crossings(time, dqs_t - dqs_c, 0.0, "both")
    if strobe_edges.size == 0:
        raise MeasureError("no DQS crossings")
    centres = dq_edges + ui / 2
    after = np.clip(np.searchsorted(strobe_edges, centres), 0, strobe_edges.size - 1)
    before = np.clip(after - 1, 0, strobe_edges.size - 1)
    late = strobe_edges[after] - centres
    early = strobe_edges[before] - centres
    offsets = np.where(np.abs(early) <= np.abs(late), early, late)
    far = np.abs(offsets) > ui / 2
    if np.any(far):
        raise MeasureError(
            f"no DQS crossing within half a UI of the bit centre at {centres[np.argmax(far)]:.6g} s")
    offsets_ps = offsets * 1e12
    worst = offsets_ps[int(np.argmax(np.abs(offsets_ps)))]
    return float(offsets_ps.mean()), float(worst)


# Energy

def energy_per_bit(time, currents, voltages, t0, t1, bits):
    """Integral of sum(v * i) over [t0, t1], divided by bits, in joules.

    currents[j] is the current drawn from supply j (positive when drawn; an
    ngspice source current i(vsupply) is positive into its + node, so negate
    it); voltages[j] is that supply's voltage, a number or a waveform.
    """
    currents = list(currents)
    voltages = list(voltages)
    if not currents:
        raise MeasureError("no supply currents")
    if len(voltages) != len(currents):
        raise MeasureError(f"{len(currents)} currents and {len(voltages)} voltages")
    time = np.asarray(time, dtype=float)
    full_voltages = [np.full(time.shape, _finite_number(v, "voltage")) if np.ndim(v) == 0
                     else v for v in voltages]
    time, *arrays = _waveform(time, *currents, *full_voltages)
    power = sum(current * voltage for current, voltage
                in zip(arrays[:len(currents)], arrays[len(currents):]))
    t0 = _finite_number(t0, "t0")
    t1 = _finite_number(t1, "t1")
    bits = _whole_number(bits, "bits", 1)
    if not t1 > t0:
        raise MeasureError(f"empty window [{t0:.6g}, {t1:.6g}]")
    if t0 < time[0] or t1 > time[-1]:
        raise MeasureError(
            f"window [{t0:.6g}, {t1:.6g}] outside data [{time[0]:.6g}, {time[-1]:.6g}]")
    inside = (time > t0) & (time < t1)
    window_time = np.concatenate([[t0], time[inside], [t1]])
    window_power = np.concatenate([np.interp([t0], time, power), power[inside],
                                   np.interp([t1], time, power)])
    energy = float(np.sum(0.5 * (window_power[1:] + window_power[:-1]) * np.diff(window_time)))
    return energy / bits


def part_energies(time, currents, voltages, parts, windows):
    """Energy of each part of a circuit over its own window -> {part: joules}, its share applied.

    parts lists (name, supplies, share, window): the part draws currents[supply] (positive when drawn)
    at voltages[supply] from each of its supplies, over windows[window] = (t0, t1), and share is the
    fraction of that energy that the part is charged with.
    """
    result = {}
    for name, supplies, share, window in parts:
        share = _finite_number(share, f"share of {name}")
        if not 0 < share <= 1:
            raise MeasureError(f"share of {name} must be in (0, 1]: {share}")
        if window not in windows:
            raise MeasureError(f"no window '{window}' for {name}")
        absent = [supply for supply in supplies if supply not in currents or supply not in voltages]
        if not supplies or absent:
            raise MeasureError(f"{name}: no current or voltage for supplies {absent or supplies}")
        t0, t1 = windows[window]
        energy = energy_per_bit(time, [currents[supply] for supply in supplies],
                                [voltages[supply] for supply in supplies], t0, t1, 1)
        result[name] = share * energy
    return result


# Receive word alignment

WORD_BITS = 16
SLIP_SETTINGS = 2
OFFSET_SETTINGS = 8


def _received_bytes(received_bytes):
    if received_bytes is None:
        raise MeasureError("received bytes missing")
    try:
        items = list(received_bytes)
    except TypeError:
        raise MeasureError(f"received bytes are not a sequence: {received_bytes!r}") from None
    if not items:
        raise MeasureError("no byte received, not even the preamble's")
    result = []
    for position, byte in enumerate(items):
        bits = _bit_list(byte, f"byte {position}")
        if len(bits) != 8:
            raise MeasureError(f"byte {position} holds {len(bits)} bits, not 8")
        result.append(bits)
    return result


def _setting(slip, offset):
    slip = _whole_number(slip, "slip", 0)
    offset = _whole_number(offset, "offset", 0)
    if slip >= SLIP_SETTINGS or offset >= OFFSET_SETTINGS:
        raise MeasureError(f"slip {slip} and offset {offset} outside 0..{SLIP_SETTINGS - 1} and "
                           f"0..{OFFSET_SETTINGS - 1}")
    return slip, offset


def gearbox_words(received_bytes, slip, offset):
    """Aligned 16-bit words from the bytes that a receive tree hands over, as rx_gearbox forms them
    -> list of words, each a list of 16 bits, first received first.

    Each byte holds eight samples in arrival order (q0 first), and the bytes are one read train's. Its
    first byte (the preamble toggle's) goes into the history only, behind eight ones (the reset value). The bytes after it pair into raw
    words, and each aligned word starts 2 * offset + slip bits before the newest raw word, so it takes
    that many bits from the end of the word before. A last byte with no partner gives no word.
    """
    received_bytes = _received_bytes(received_bytes)
    slip, offset = _setting(slip, offset)
    shift = 2 * offset + slip
    stream = [1] * 8 + [bit for byte in received_bytes for bit in byte]
    words = []
    for word in range((len(received_bytes) - 1) // 2):
        start = WORD_BITS * (word + 1) - shift
        words.append(stream[start:start + WORD_BITS])
    return words


def compare_words(words, sent, first=0):
    """Aligned words against the bits sent -> (errors, missing).

    Bit k of the train is bit k mod 16 of word k // 16; bits before first are not compared (a read's lead).
    A bit compared that no word holds is missing, and counts as an error too; bits received past the last
    one sent are not compared.
    """
    sent = _bit_list(sent, "sent")
    first = _whole_number(first, "first", 0)
    if first >= len(sent):
        raise MeasureError(f"no bit to compare: first {first} of {len(sent)} sent")
    if words is None:
        raise MeasureError("words missing")
    received = []
    for position, word in enumerate(words):
        bits = _bit_list(word, f"word {position}")
        if len(bits) != WORD_BITS:
            raise MeasureError(f"word {position} holds {len(bits)} bits, not {WORD_BITS}")
        received += bits
    compared = max(first, min(len(received), len(sent)))
    missing = len(sent) - compared
    errors = sum(1 for index in range(first, compared) if received[index] != sent[index])
    return errors + missing, missing


def alignment_errors(received_bytes, sent, first=0):
    """Errors of the aligned words against the bits sent at each of the sixteen settings, listed by
    2 * offset + slip."""
    received_bytes = _received_bytes(received_bytes)
    sent = _bit_list(sent, "sent")
    return [compare_words(gearbox_words(received_bytes, shift % 2, shift // 2), sent, first)[0]
            for shift in range(SLIP_SETTINGS * OFFSET_SETTINGS)]


def best_word_alignment(received_bytes, sent, first=0):
    """The slip and offset at which the aligned words hold the bits sent with the fewest errors
    -> (slip, offset, errors). Every one of the sixteen settings is tried; on a tie the lowest
    2 * offset + slip wins."""
    errors = alignment_errors(received_bytes, sent, first)
    best = min(range(len(errors)), key=lambda shift: (errors[shift], shift))
    return best % 2, best // 2, errors[best]


# Capture timing of the receive tree

def _event_times(times, name):
    if times is None:
        raise MeasureError(f"{name} missing")
    try:
        times = np.asarray(times, dtype=float).ravel()
    except (TypeError, ValueError):
        raise MeasureError(f"{name} are not numbers") from None
    if not np.all(np.isfinite(times)):
        raise MeasureError(f"{name} hold NaN or infinity")
    if np.any(np.diff(times) < 0):
        raise MeasureError(f"{name} are not in time order")
    return times


def capture_margins(edges, transitions):
    """Worst setup and hold of a data signal at capture edges -> (setup, hold), in seconds.

    Setup at an edge is the time since the last data transition before it, hold the time to the next
    transition at or after it. An edge with no transition on one side gives nothing for that side; an
    edge list or transition list that leaves either side with no figure at all raises.
    """
    edges = _event_times(edges, "edges")
    transitions = _event_times(transitions, "transitions")
    if edges.size == 0:
        raise MeasureError("no capture edges")
    if transitions.size == 0:
        raise MeasureError("no data transitions")
    position = np.searchsorted(transitions, edges, side="left")
    before = position > 0
    after = position < transitions.size
    if not np.any(before) or not np.any(after):
        side = "before" if not np.any(before) else "after"
        raise MeasureError(f"no data transition {side} any capture edge")
    setup = edges[before] - transitions[position[before] - 1]
    hold = transitions[position[after]] - edges[after]
    return float(setup.min()), float(hold.min())


def event_delays(edges, events):
    """Shortest and longest delay from a clock edge to each event it causes -> (shortest, longest).

    Each event is timed from the latest edge at or before it; an event before the first edge raises.
    """
    edges = _event_times(edges, "edges")
    events = _event_times(events, "events")
    if edges.size == 0 or events.size == 0:
        raise MeasureError("no edges or no events")
    position = np.searchsorted(edges, events, side="right")
    if position[0] == 0:
        raise MeasureError(f"event at {events[0]:.6g} s comes before the first edge")
    delays = events - edges[position - 1]
    return float(delays.min()), float(delays.max())


def event_leads(events, edges):
    """Shortest and longest time from each event to the first edge after it -> (shortest, longest).

    An edge at the same instant as the event does not count; an event with no later edge raises.
    """
    events = _event_times(events, "events")
    edges = _event_times(edges, "edges")
    if edges.size == 0 or events.size == 0:
        raise MeasureError("no edges or no events")
    position = np.searchsorted(edges, events, side="right")
    if position[-1] == edges.size:
        raise MeasureError(f"event at {events[-1]:.6g} s has no edge after it")
    leads = edges[position] - events
    return float(leads.min()), float(leads.max())


def peak_between(time, value, starts, stops):
    """Highest value inside the windows from each start to the stop paired with it -> float.

    Windows are taken as given, start before stop; one that holds no time point raises.
    """
    time, value = _waveform(time, value)
    starts = _event_times(starts, "window starts")
    stops = _event_times(stops, "window stops")
    if starts.size == 0 or starts.size != stops.size:
        raise MeasureError(f"{starts.size} window starts against {stops.size} stops")
    peak = -math.inf
    for start, stop in zip(starts, stops):
        if not start < stop:
            raise MeasureError(f"window from {start:.6g} s to {stop:.6g} s is empty")
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise MeasureError(f"no time point from {start:.6g} s to {stop:.6g} s")
        peak = max(peak, float(value[inside].max()))
    return peak
