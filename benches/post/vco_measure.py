"""Figures of the macro and pushing benches, from the raw files that their decks write.

The deck marks its windows on the vector mark: 1 at the end of a start-up at vtune 0.1 V, 3 at the end
of one at 1.1 V. Each search starts at the middle of a pulse on start, which the deck centres on a
clock edge, and ends where done rises. sel, en, start and the logic lines are read against half the
largest en level.
"""

import sys

import numpy as np

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import decks  # noqa: E402
import rawfile  # noqa: E402


class MeasureError(Exception):
    pass


def need(waves, *names):
    missing = [name for name in names if name not in waves]
    if missing:
        raise MeasureError(f"the raw file has no vector {', '.join(missing)}")
    return [waves[name] for name in names]


def windows(time, mark, level, least=1e-9):
    """(start, end) of each stretch where mark sits at level for at least least seconds.

    mark's edges take 10 ps, so a time point on a 0 to 2 edge can read 1; such a passage is
    shorter than least and is no window.
    """
    inside = np.abs(mark - level) < 0.25
    edges = np.flatnonzero(np.diff(inside.astype(int)))
    starts = [time[i + 1] for i in edges if not inside[i]]
    ends = [time[i] for i in edges if inside[i]]
    if inside[0]:
        starts.insert(0, time[0])
    if inside[-1]:
        ends.append(time[-1])
    return [(start, end) for start, end in zip(starts, ends) if end - start >= least]


def rising(time, signal, level):
    """Times where signal rises through level, by linear interpolation."""
    below = signal < level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def part(time, signal, start, end):
    keep = (time >= start) & (time <= end)
    if keep.sum() < 4:
        raise MeasureError(f"no samples between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    return time[keep], signal[keep]


def frequency(time, signal, start, end, least=10):
    """Mean frequency in the window, from rising crossings of the window's mean; None if it does not oscillate."""
    t, x = part(time, signal, start, end)
    middle = 0.5 * (x.max() + x.min())
    crossings = rising(t, x, middle)
    if len(crossings) < least:
        return None
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def peak_to_peak(time, signal, start, end):
    _, x = part(time, signal, start, end)
    return float(x.max() - x.min())


def settle_time(time, signal, edge, start, end, share=0.9):
    """Time from edge until the per-period swing first reaches share of the swing in [start, end]."""
    rate = frequency(time, signal, start, end)
    if rate is None:
        return None
    final = peak_to_peak(time, signal, start, end)
    period = 1.0 / rate
    step = period / 64
    grid = np.arange(edge, end, step)
    x = np.interp(grid, time, signal)
    span = 64
    if len(x) <= span:
        raise MeasureError("the start-up stretch is shorter than one period")
    view = np.lib.stride_tricks.sliding_window_view(x, span + 1)
    swing = view.max(axis=1) - view.min(axis=1)
    reached = np.flatnonzero(swing >= share * final)
    if len(reached) == 0:
        return None
    return float(grid[reached[0] + span] - edge)


def level_at(time, signal, moment):
    return float(np.interp(moment, time, signal))


def last_edge_before(time, signal, threshold, moment):
    edges = rising(time, signal, threshold)
    edges = edges[edges < moment]
    if len(edges) == 0:
        raise MeasureError(f"no rising edge before {moment * 1e9:.3f} ns")
    return float(edges[-1])


def pulse_middles(time, signal, level):
    """Middle of each pulse of signal above level; a pulse still high at the end is no pulse."""
    rises = rising(time, signal, level)
    falls = rising(time, -signal, -level)
    middles = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            middles.append(0.5 * (rise + later[0]))
    return middles


def trials(time, code, done, logic, first, end, count=6):
    """(window start, window end, code) at the end of each trial of a search that starts at first.

    The search ends where done rises, in count trials of one length. Each window is the last quarter
    of a trial, at most 10 ns, ending 1 ns before the trial's edge.
    """
    edges = rising(time, done, logic)
    edges = edges[(edges > first) & (edges <= end)]
    if len(edges) == 0:
        raise MeasureError(f"the search that starts at {first * 1e9:.3f} ns never raises done")
    length = (edges[0] - first) / count
    span = min(10e-9, length / 4)
    found = []
    for index in range(1, count + 1):
        close = first + index * length - 1e-9
        middle = close - length / 2
        found.append((close - span, close, int(np.interp(middle, time, code) + 0.5)))
    return found


def macro(waves):
    time, out, mark, sel, en, vtune = need(waves, "time", "out", "mark", "sel", "en", "vtune")
    vce = dict(zip((0, 1), need(waves, "vce_low", "vce_high")))
    idd, done, passed = need(waves, "idd", "done_a", "pass_a")
    bits = need(waves, "code0", "code1", "code2", "code3", "code4")
    logic = 0.5 * float(en.max())
    if logic < 0.3:
        raise MeasureError("en never rises")
    code = sum((bit > logic).astype(int) << index for index, bit in enumerate(bits))

    # one search for each core, from each start pulse
    (start_line,) = need(waves, "start")
    searches = {}
    for begin in pulse_middles(time, start_line, logic):
        core = int(level_at(time, sel, begin) > logic)
        if core in searches:
            raise MeasureError(f"two searches for the {('low', 'high')[core]} core")
        moved = np.flatnonzero((time > begin) & ((sel > logic) != bool(core)))
        searches[core] = trials(time, code, done, logic, begin, time[moved[0] - 1] if len(moved) else time[-1])
    for core, name in ((0, "low"), (1, "high")):
        if core not in searches:
            raise MeasureError(f"no search for the {name} core")

    # read windows, each at the end of a start-up
    cores = {0: [], 1: []}
    for start, end in windows(time, mark, 1) + windows(time, mark, 3):
        middle = 0.5 * (start + end)
        core = int(level_at(time, sel, middle) > logic)
        rate = frequency(time, out, start, end)
        cores[core].append({
            "vtune": level_at(time, vtune, middle),
            "mhz": None if rate is None else rate / 1e6,
            "mvpp": 1e3 * peak_to_peak(time, out, start, end),
            "vce": float(part(time, vce[core], start, end)[1].max()),
            "ma": 1e3 * float(np.mean(part(time, idd, start, end)[1])),
            "code": int(np.interp(middle, time, code) + 0.5),
            "trimmed": level_at(time, done, middle) > logic and level_at(time, passed, middle) > logic,
        })
    for core, name in ((0, "low"), (1, "high")):
        if not cores[core]:
            raise MeasureError(f"no measurement window for the {name} core")

    # start-ups, in the order of their windows
    starts = {0: [], 1: []}
    for start, end in sorted(windows(time, mark, 1) + windows(time, mark, 3)):
        core = int(level_at(time, sel, 0.5 * (start + end)) > logic)
        edge = last_edge_before(time, en, logic, start)
        starts[core].append(settle_time(time, out, edge, start, end))

    figures = {}
    trimmed = 0
    for core, name in ((0, "low"), (1, "high")):
        points = cores[core]
        rates = [point["mhz"] for point in points]
        codes = {point["code"] for point in points}
        if len(codes) != 1:
            raise MeasureError(f"the {name} core's code moved between windows: {sorted(codes)}")
        held = codes.pop()
        figures[f"code_{name}"] = held
        oscillating = all(rate is not None for rate in rates)
        trimmed += all(point["trimmed"] for point in points) and oscillating
        figures[f"f_{name}_min_mhz"] = min(rates) if oscillating else float("nan")
        figures[f"f_{name}_max_mhz"] = max(rates) if oscillating else float("nan")
        figures[f"amp_{name}_min_mvpp"] = min(point["mvpp"] for point in points)

        # threshold bracket: the last trial at the held code and the last at one below it
        tried = {}
        for start, end, trial_code in searches[core]:
            tried[trial_code] = 1e3 * peak_to_peak(time, out, start, end)
        figures[f"amp_{name}_held_mvpp"] = tried.get(held, float("nan"))
        figures[f"amp_{name}_below_mvpp"] = tried.get(held - 1, float("nan"))
        for index, value in enumerate(starts[core]):
            figures[f"t90_{name}_{index}_ns"] = float("nan") if value is None else value * 1e9
    everything = cores[0] + cores[1]
    every_start = starts[0] + starts[1]
    figures["cores_trimmed"] = trimmed
    figures["overlap_mhz"] = figures["f_low_max_mhz"] - figures["f_high_min_mhz"]
    figures["amp_min_mvpp"] = min(point["mvpp"] for point in everything)
    figures["vce_peak_v"] = max(point["vce"] for point in everything)
    figures["idd_ma"] = max(point["ma"] for point in everything)
    figures["t90_max_ns"] = float("nan") if None in every_start else 1e9 * max(every_start)
    return figures


def held_frequency(waves):
    """(frequency, mean supply, mVpp at out) in the one window of a held-code run, at least 50 periods long."""
    time, out, mark, vdd = need(waves, "time", "out", "mark", "vdd")
    found = windows(time, mark, 1)
    if len(found) != 1:
        raise MeasureError(f"a held-code run needs one window, not {len(found)}")
    start, end = found[0]
    rate = frequency(time, out, start, end, least=50)
    if rate is None:
        raise MeasureError(f"fewer than 50 periods in the window at {start * 1e9:.3f} ns")
    return rate, float(np.mean(part(time, vdd, start, end)[1])), 1e3 * peak_to_peak(time, out, start, end)


def pushing(runs):
    """Figures from runs[core][case] = (frequency, supply, mVpp), with cases first and second for each core
    and null for the high core.

    first and second differ in supply alone; null repeats first's supply with the enable moved, and its
    slope is taken over the supply difference of the other two.
    """
    figures = {}
    for core, name in ((0, "low"), (1, "high")):
        cases = {"first", "second", "null"} if core else {"first", "second"}
        if core not in runs or set(runs[core]) != cases:
            raise MeasureError(f"the {name} core lacks one of its runs: {sorted(cases)}")
        (first, supply, swing), (second, other, _) = runs[core]["first"], runs[core]["second"]
        if abs(other - supply) < 0.01:
            raise MeasureError(f"the {name} core's two runs are at one supply")
        figures[f"pushing_{name}_mhz_per_v"] = (second - first) / (other - supply) / 1e6
        figures[f"f_{name}_mhz"] = first / 1e6
        figures[f"amp_{name}_mvpp"] = swing
    null, again, _ = runs[1]["null"]
    first, supply, _ = runs[1]["first"]
    if abs(again - supply) > 1e-3:
        raise MeasureError("the null run is not at the first run's supply")
    figures["null_mhz_per_v"] = abs(null - first) / abs(runs[1]["second"][1] - supply) / 1e6
    figures["pushing_mhz_per_v"] = max(abs(figures["pushing_low_mhz_per_v"]), abs(figures["pushing_high_mhz_per_v"]))
    return figures


def cpu_seconds(log):
    try:
        text = open(log, errors="replace").read()
    except OSError as error:
        raise MeasureError(f"cannot read {log}: {error}") from None
    try:
        return decks.cpu_seconds([text])
    except RuntimeError:
        raise MeasureError(f"{log} has no analysis time; the deck must end with 'rusage everything'") from None


def main(argv):
    if len(argv) not in (2, 3) or argv[0] != "macro":
        print("usage: vco_measure.py macro RAW [LOG]", file=sys.stderr)
        return 2
    try:
        waves = rawfile.read(argv[1])
        figures = macro(waves)
        if len(argv) == 3:
            figures["cpu_s"] = cpu_seconds(argv[2])
    except (MeasureError, rawfile.RawError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
