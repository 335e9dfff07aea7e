"""Figures of the macro and pushing benches, from the raw files that their decks write.

The macro bench runs twice. The search run marks each read-out of a core's code, done and pass with 2 on
the vector mark, and each search starts at the middle of a pulse on start, which the deck centres on a
clock edge, and ends where done rises. The hold run marks the end of each start-up with 1 at vtune 0.1 V
and 3 at 1.1 V. sel, en, start and the logic lines are read against half the largest en level.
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

    The search ends where done rises, in count trials of one length. A trial is ten clock periods, and
    a search trial's core is off in the last. Each window is the last quarter of a trial's first nine
    periods, at most 10 ns, ending 1 ns before the last period.
    """
    edges = rising(time, done, logic)
    edges = edges[(edges > first) & (edges <= end)]
    if len(edges) == 0:
        raise MeasureError(f"the search that starts at {first * 1e9:.3f} ns never raises done")
    length = (edges[0] - first) / count
    span = min(10e-9, length / 4)
    found = []
    for index in range(1, count + 1):
        close = first + index * length - length / 10 - 1e-9
        middle = close - length / 2
        found.append((close - span, close, int(np.interp(middle, time, code) + 0.5)))
    return found


def logic_level(en):
    logic = 0.5 * float(en.max())
    if logic < 0.3:
        raise MeasureError("en never rises")
    return logic


def code_lines(waves, logic):
    bits = need(waves, "code0", "code1", "code2", "code3", "code4")
    return sum((bit > logic).astype(int) << index for index, bit in enumerate(bits))


def search(waves):
    """{core: code, trimmed, held_mvpp, below_mvpp} from the search run.

    code, done and pass are those that the tester reads after both searches. held_mvpp and below_mvpp are
    the swings at the end of the last trial at the held code and at one below it, nan where the search
    never tried that code.
    """
    time, out, mark, sel, en, start_line = need(waves, "time", "out", "mark", "sel", "en", "start")
    done, passed = need(waves, "done_a", "pass_a")
    logic = logic_level(en)
    code = code_lines(waves, logic)

    # one search for each core, from each start pulse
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

    # read-outs
    found = {}
    for start, end in windows(time, mark, 2):
        middle = 0.5 * (start + end)
        core = int(level_at(time, sel, middle) > logic)
        name = ("low", "high")[core]
        if core in found:
            raise MeasureError(f"two read-outs of the {name} core")
        read = {int(np.interp(moment, time, code) + 0.5) for moment in (start, middle, end)}
        if len(read) != 1:
            raise MeasureError(f"the {name} core's code moved while it was read: {sorted(read)}")
        found[core] = {"code": read.pop(),
                       "trimmed": level_at(time, done, middle) > logic and level_at(time, passed, middle) > logic}
    for core, name in ((0, "low"), (1, "high")):
        if core not in found:
            raise MeasureError(f"no read-out of the {name} core")

    # threshold bracket
    for core, result in found.items():
        tried = {}
        for start, end, trial_code in searches[core]:
            tried[trial_code] = 1e3 * peak_to_peak(time, out, start, end)
        result["held_mvpp"] = tried.get(result["code"], float("nan"))
        result["below_mvpp"] = tried.get(result["code"] - 1, float("nan"))
    return found


def hold(waves, codes):
    """({core: [window]}, {core: [t90 in s or None]}) from the hold run, in the order of the windows.

    Every window must show the core's held code from codes.
    """
    time, out, mark, sel, en, vtune = need(waves, "time", "out", "mark", "sel", "en", "vtune")
    vce = dict(zip((0, 1), need(waves, "vce_low", "vce_high")))
    (idd,) = need(waves, "idd")
    logic = logic_level(en)
    code = code_lines(waves, logic)
    cores, starts = {0: [], 1: []}, {0: [], 1: []}
    for start, end in sorted(windows(time, mark, 1) + windows(time, mark, 3)):
        middle = 0.5 * (start + end)
        core = int(level_at(time, sel, middle) > logic)
        driven = int(np.interp(middle, time, code) + 0.5)
        if driven != codes[core]:
            raise MeasureError(f"the hold run drives code {driven} on the {('low', 'high')[core]} core, "
                               f"which held {codes[core]}")
        rate = frequency(time, out, start, end)
        cores[core].append({
            "vtune": level_at(time, vtune, middle),
            "mhz": None if rate is None else rate / 1e6,
            "mvpp": 1e3 * peak_to_peak(time, out, start, end),
            "vce": float(part(time, vce[core], start, end)[1].max()),
            "ma": 1e3 * float(np.mean(part(time, idd, start, end)[1])),
        })
        starts[core].append(settle_time(time, out, last_edge_before(time, en, logic, start), start, end))
    for core, name in ((0, "low"), (1, "high")):
        if not cores[core]:
            raise MeasureError(f"no measurement window for the {name} core")
    return cores, starts


def macro(search_waves, hold_waves):
    found = search(search_waves)
    return macro_figures(found, *hold(hold_waves, {core: result["code"] for core, result in found.items()}))


def macro_figures(found, cores, starts):
    """The macro bench's figures from what search and hold return."""
    figures = {}
    trimmed = 0
    for core, name in ((0, "low"), (1, "high")):
        points = cores[core]
        rates = [point["mhz"] for point in points]
        figures[f"code_{name}"] = found[core]["code"]
        oscillating = all(rate is not None for rate in rates)
        trimmed += found[core]["trimmed"] and oscillating
        figures[f"f_{name}_min_mhz"] = min(rates) if oscillating else float("nan")
        figures[f"f_{name}_max_mhz"] = max(rates) if oscillating else float("nan")
        figures[f"amp_{name}_min_mvpp"] = min(point["mvpp"] for point in points)
        figures[f"amp_{name}_held_mvpp"] = found[core]["held_mvpp"]
        figures[f"amp_{name}_below_mvpp"] = found[core]["below_mvpp"]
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


def held(runs, codes, stress):
    """Figures and {(condition, core): (mVpp, t90 in ns, peak vce)} from the runs at the crossings.

    runs maps (temperature, supply) to the waves of a run that starts each core from off once, with a
    window of 1 on mark at the end of each start-up. held_vce_peak_v is taken at the supply stress alone.
    """
    rows = {}
    for condition, waves in runs.items():
        time, out, mark, sel, en, vdd = need(waves, "time", "out", "mark", "sel", "en", "vdd")
        vce = dict(zip((0, 1), need(waves, "vce_low", "vce_high")))
        logic = logic_level(en)
        code = code_lines(waves, logic)
        where = f"{condition[0]:g} C, {condition[1]:g} V"
        found = windows(time, mark, 1)
        if len(found) != 2:
            raise MeasureError(f"the run at {where} has {len(found)} windows, not one for each core")
        for start, end in found:
            middle = 0.5 * (start + end)
            core = int(level_at(time, sel, middle) > logic)
            name = ("low", "high")[core]
            if (condition, core) in rows:
                raise MeasureError(f"two windows of the {name} core at {where}")
            if abs(float(np.mean(part(time, vdd, start, end)[1])) - condition[1]) > 0.005:
                raise MeasureError(f"the run at {where} is not at its supply")
            driven = int(np.interp(middle, time, code) + 0.5)
            if driven != codes[core]:
                raise MeasureError(f"the run at {where} drives code {driven} on the {name} core, which held {codes[core]}")
            t90 = settle_time(time, out, last_edge_before(time, en, logic, start), start, end)
            rows[(condition, core)] = (1e3 * peak_to_peak(time, out, start, end),
                                       float("nan") if t90 is None else 1e9 * t90,
                                       float(part(time, vce[core], start, end)[1].max()))
    stressed = [row[2] for (condition, _), row in rows.items() if abs(condition[1] - stress) < 1e-6]
    if not stressed:
        raise MeasureError(f"no crossing at {stress:g} V for the peak vce")
    settled = [row[1] for row in rows.values()]
    figures = {
        "held_amp_min_mvpp": min(row[0] for row in rows.values()),
        "held_t90_max_ns": float("nan") if any(np.isnan(settled)) else max(settled),
        "held_vce_peak_v": max(stressed),
    }
    return figures, rows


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
    if len(argv) < 3 or argv[0] != "macro":
        print("usage: vco_measure.py macro SEARCH_RAW HOLD_RAW [LOG ...]", file=sys.stderr)
        return 2
    try:
        figures = macro(rawfile.read(argv[1]), rawfile.read(argv[2]))
        if len(argv) > 3:
            figures["cpu_s"] = sum(cpu_seconds(log) for log in argv[3:])
    except (MeasureError, rawfile.RawError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
