import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "post")
sys.path.insert(0, POST)
import rawfile  # noqa: E402
import vco_measure  # noqa: E402

STEP = 2e-12


def write_raw(path, waves):
    names = list(waves)
    points = len(waves["time"])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([waves[name] for name in names]).astype("<f8")
    with open(path, "wb") as stream:
        stream.write(("\n".join(lines) + "\nBinary:\n").encode())
        stream.write(table.tobytes())


class Schedule:
    """A synthetic macro run: pieces of constant conditions laid end to end."""

    def __init__(self, vdd=1.2):
        self.vdd = vdd
        self.pieces = []

    def add(self, length, core, en=1, mark=0, mhz=2800.0, mvpp=0.0, tau=None, vce=1.0, ma=5.0, code=12, trimmed=1, vtune=1.1, passed=None, start=0):
        self.pieces.append(dict(length=length, core=core, en=en, mark=mark, mhz=mhz, mvpp=mvpp, tau=tau,
                                vce=vce, ma=ma, code=code, trimmed=trimmed, vtune=vtune,
                                passed=trimmed if passed is None else passed, start=start))

    def waves(self):
        parts = {name: [] for name in ("time", "out", "mark", "sel", "en", "start", "vtune", "vce_low", "vce_high", "idd",
                                       "done_a", "pass_a", "vdd", "code0", "code1", "code2", "code3", "code4")}
        now, phase, started = 0.0, 0.0, None
        for piece in self.pieces:
            t = now + np.arange(0, piece["length"], STEP)
            if piece["en"] and started is None:
                started = now
            if not piece["en"]:
                started = None
            amplitude = np.full(len(t), piece["mvpp"] / 2e3)
            if piece["tau"]:
                amplitude *= 1 - np.exp(-(t - started) / piece["tau"])
            cycles = phase + piece["mhz"] * 1e6 * (t - now)
            parts["out"].append(0.4 + amplitude * np.sin(2 * np.pi * cycles))
            phase = cycles[-1] + piece["mhz"] * 1e6 * STEP
            high, low = (piece["vce"], 0.9) if piece["core"] else (0.9, piece["vce"])
            values = {"time": t, "mark": piece["mark"], "sel": piece["core"] * self.vdd, "en": piece["en"] * self.vdd,
                      "start": piece["start"] * self.vdd,
                      "vtune": piece["vtune"], "vce_low": low, "vce_high": high, "idd": piece["ma"] / 1e3,
                      "done_a": piece["trimmed"] * self.vdd, "pass_a": piece["passed"] * self.vdd, "vdd": self.vdd}
            for bit in range(5):
                values[f"code{bit}"] = ((piece["code"] >> bit) & 1) * self.vdd
            for name, value in values.items():
                parts[name].append(value if name == "time" else np.full(len(t), value, dtype=float))
            now = t[-1] + STEP
        return {name: np.concatenate(value) for name, value in parts.items()}


SEARCHES = {
    # trial codes and the amplitude at the end of each trial, mVpp; held codes 11 and 14
    0: ([16, 8, 12, 10, 11, 11], [600, 380, 520, 440, 480, 480]),
    1: ([16, 8, 12, 14, 13, 14], [620, 300, 400, 470, 430, 470]),
}


def standard(order=(0, 1), t90=((20e-9, 25e-9), (30e-9, 35e-9)), amps=((520, 480), (610, 450)),
             vces=((1.2, 1.3), (1.25, 1.1)), idds=(5.0, 6.0), searches=SEARCHES, trial=100e-9):
    """The search run and the hold run, as macro_search.sp and macro_hold.sp make them.

    Each search starts at the middle of a 2 ns start pulse, on the first trial's edge, and both searches are
    followed by a read-out of each core. The hold run starts each core at vtune 0.1 V and then at 1.1 V.
    """
    search = Schedule()
    held = {core: searches[core][0][-1] for core in (0, 1)}
    for core in order:
        codes, trial_amps = searches[core]
        search.add(19e-9, core, en=0, code=16, trimmed=0, vtune=0.1)
        search.add(1e-9, core, en=0, code=16, trimmed=0, vtune=0.1, start=1)
        search.add(1e-9, core, mvpp=trial_amps[0], code=codes[0], trimmed=0, vtune=0.1, start=1)
        for index, (code, mvpp) in enumerate(zip(codes, trial_amps)):
            length = trial - 1e-9 if index == 0 else trial
            if index == len(codes) - 1:
                search.add(length, core, mvpp=mvpp, code=code, trimmed=0, vtune=0.1)
            else:
                # a search trial's core is off for its last period
                search.add(length - trial / 10, core, mvpp=mvpp, code=code, trimmed=0, vtune=0.1)
                search.add(trial / 10, core, en=0, code=code, trimmed=0, vtune=0.1)
        search.add(3e-9, core, mvpp=amps[core][0], code=held[core], vtune=0.1)
    for core in order:
        search.add(3e-9, core, en=0, code=held[core], vtune=0.1)
        search.add(7e-9, core, en=0, mark=2, code=held[core], vtune=0.1)

    rates = {0: (2850.0, 2450.0), 1: (3100.0, 2700.0)}
    hold = Schedule()
    for vtune, column, mark in ((0.1, 0, 1), (1.1, 1, 3)):
        for core in order:
            tau = t90[core][column] / np.log(10)
            hold.add(10e-9, core, en=0, mvpp=0, code=held[core], vtune=vtune)
            hold.add(100e-9, core, mhz=rates[core][column], mvpp=amps[core][column], tau=tau, code=held[core],
                     vtune=vtune)
            hold.add(8e-9, core, mark=mark, mhz=rates[core][column], mvpp=amps[core][column], tau=tau,
                     vce=vces[core][column], ma=idds[core], code=held[core], vtune=vtune)
    return search, hold


def crossing(supply, amps=(500, 450), t90=(20e-9, 30e-9), vces=(1.2, 1.3), codes=(11, 14), order=(0, 1)):
    """A run at one crossing: each core from off at vtune 0.1 V, read 135 to 150 ns after its enable."""
    schedule = Schedule(vdd=supply)
    for core in order:
        tau = t90[core] / np.log(10)
        schedule.add(10e-9, core, en=0, code=codes[core], vtune=0.1)
        schedule.add(135e-9, core, mvpp=amps[core], tau=tau, code=codes[core], vtune=0.1)
        schedule.add(15e-9, core, mark=1, mvpp=amps[core], tau=tau, vce=vces[core], code=codes[core], vtune=0.1)
    return schedule


class Figures(unittest.TestCase):
    def measure(self, runs):
        search, hold = runs
        return vco_measure.macro(search.waves(), hold.waves())

    def test_known_answers(self):
        figures = self.measure(standard())
        self.assertEqual(figures["cores_trimmed"], 2)
        self.assertAlmostEqual(figures["f_low_min_mhz"], 2450, delta=2)
        self.assertAlmostEqual(figures["f_low_max_mhz"], 2850, delta=2)
        self.assertAlmostEqual(figures["f_high_max_mhz"], 3100, delta=2)
        self.assertAlmostEqual(figures["overlap_mhz"], 2850 - 2700, delta=3)
        self.assertAlmostEqual(figures["amp_min_mvpp"], 450, delta=2)
        self.assertAlmostEqual(figures["vce_peak_v"], 1.3, delta=1e-6)
        self.assertAlmostEqual(figures["idd_ma"], 6.0, delta=1e-6)
        self.assertAlmostEqual(figures["t90_max_ns"], 35, delta=0.75)
        self.assertAlmostEqual(figures["t90_low_0_ns"], 20, delta=0.75)
        self.assertAlmostEqual(figures["t90_low_1_ns"], 25, delta=0.75)
        self.assertAlmostEqual(figures["t90_high_0_ns"], 30, delta=0.75)
        self.assertEqual((figures["code_low"], figures["code_high"]), (11, 14))
        self.assertAlmostEqual(figures["amp_low_held_mvpp"], 480, delta=2)
        self.assertAlmostEqual(figures["amp_low_below_mvpp"], 440, delta=2)
        self.assertAlmostEqual(figures["amp_high_held_mvpp"], 470, delta=2)
        self.assertAlmostEqual(figures["amp_high_below_mvpp"], 430, delta=2)

    def test_worst_in_both_orders(self):
        first = self.measure(standard(order=(0, 1), t90=((20e-9, 35e-9), (25e-9, 30e-9))))
        second = self.measure(standard(order=(1, 0), t90=((25e-9, 30e-9), (35e-9, 20e-9))))
        third = self.measure(standard(t90=((38e-9, 20e-9), (25e-9, 30e-9))))
        for figures in (first, second):
            self.assertAlmostEqual(figures["t90_max_ns"], 35, delta=0.75)
        self.assertAlmostEqual(third["t90_max_ns"], 38, delta=0.75)
        swapped = self.measure(standard(amps=((450, 610), (480, 520)), vces=((1.1, 1.25), (1.3, 1.2)), idds=(6.0, 5.0)))
        self.assertAlmostEqual(swapped["amp_min_mvpp"], 450, delta=2)
        self.assertAlmostEqual(swapped["vce_peak_v"], 1.3, delta=1e-6)
        self.assertAlmostEqual(swapped["idd_ma"], 6.0, delta=1e-6)

    def test_frequency_and_settling(self):
        t = np.arange(0, 40e-9, STEP)
        sine = np.sin(2 * np.pi * 2.8e9 * t)
        self.assertAlmostEqual(vco_measure.frequency(t, sine, 0, 40e-9) / 2.8e9, 1, delta=1e-4)
        self.assertIsNone(vco_measure.frequency(t, 1e-3 * t, 0, 40e-9))
        tau = 8e-9
        grow = (1 - np.exp(-t / tau)) * sine
        found = vco_measure.settle_time(t, grow, 0.0, 35e-9, 40e-9)
        self.assertAlmostEqual(found, tau * np.log(10), delta=0.6e-9)

    def test_edge_passage_is_no_window(self):
        # a 0 to 2 edge of 10 ps with one time point on it, which reads 1, then a real window of 1
        time = np.array([0, 5e-9, 5.000005e-9, 5.00001e-9, 15e-9, 15.00001e-9, 20e-9, 20.00001e-9, 30e-9])
        mark = np.array([0, 0, 1.0, 2, 2, 0, 0, 1, 1])
        self.assertEqual(vco_measure.windows(time, mark, 1), [(20.00001e-9, 30e-9)])
        self.assertEqual(vco_measure.windows(time, mark, 2), [(5.00001e-9, 15e-9)])

    def test_failed_trim_counts(self):
        for failing in (0, 1):
            search, hold = standard()
            for piece in search.pieces:
                if piece["core"] == failing:
                    piece["passed"] = 0
            self.assertEqual(self.measure((search, hold))["cores_trimmed"], 1)

    def test_silent_core_gives_no_frequency(self):
        search, hold = standard()
        for piece in hold.pieces:
            if piece["core"] == 0 and piece["mark"] == 1:
                piece["mvpp"] = 0
        figures = self.measure((search, hold))
        self.assertEqual(figures["cores_trimmed"], 1)
        self.assertTrue(np.isnan(figures["f_low_min_mhz"]))

    def test_trial_length_follows_the_search(self):
        figures = self.measure(standard(trial=60e-9, t90=((20e-9, 25e-9), (22e-9, 24e-9))))
        self.assertAlmostEqual(figures["amp_low_below_mvpp"], 440, delta=2)
        self.assertAlmostEqual(figures["t90_max_ns"], 25, delta=0.75)

    def test_code_change_between_start_ups(self):
        search, hold = standard()
        # a 1 ns zero where the code lines change from one held code to the other
        index = next(i for i, piece in enumerate(hold.pieces) if piece["mark"] == 3)
        hold.pieces.insert(index, dict(hold.pieces[index - 1], length=1e-9, code=0))
        figures = self.measure((search, hold))
        self.assertEqual((figures["code_low"], figures["code_high"]), (11, 14))

    def test_hold_run_on_another_code_fails(self):
        search, hold = standard()
        for piece in hold.pieces:
            if piece["core"] == 1 and piece["mark"] == 3:
                piece["code"] = 15
        with self.assertRaises(vco_measure.MeasureError):
            self.measure((search, hold))

    def test_codes_come_from_the_read_out(self):
        search, hold = standard(order=(1, 0))
        figures = self.measure((search, hold))
        self.assertEqual((figures["code_low"], figures["code_high"]), (11, 14))
        search.pieces = [piece for piece in search.pieces if not (piece["mark"] == 2 and piece["core"] == 1)]
        with self.assertRaises(vco_measure.MeasureError):
            self.measure((search, hold))

    def test_pulse_middles(self):
        time = np.arange(0, 50e-9, 0.1e-9)
        line = ((time > 10e-9) & (time < 14e-9)) | ((time > 30e-9) & (time < 32e-9)) | (time > 45e-9)
        found = vco_measure.pulse_middles(time, 1.2 * line, 0.6)
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[0], 12e-9, delta=0.1e-9)
        self.assertAlmostEqual(found[1], 31e-9, delta=0.1e-9)
        inverted = vco_measure.pulse_middles(time, 1.2 * ~line, 0.6)
        self.assertAlmostEqual(inverted[0], 22e-9, delta=0.1e-9)
        self.assertEqual(vco_measure.pulse_middles(time, np.zeros(len(time)), 0.6), [])

    def test_missing_start_fails(self):
        search, hold = standard()
        for piece in search.pieces:
            if piece["core"] == 1:
                piece["start"] = 0
        with self.assertRaises(vco_measure.MeasureError):
            self.measure((search, hold))

    def test_two_searches_for_one_core_fail(self):
        search, hold = standard()
        for piece in search.pieces:
            piece["core"] = 0
        with self.assertRaises(vco_measure.MeasureError):
            self.measure((search, hold))

    def test_search_without_done_fails(self):
        search, hold = standard()
        for piece in search.pieces:
            if piece["core"] == 1:
                piece["trimmed"] = 0
        with self.assertRaises(vco_measure.MeasureError):
            self.measure((search, hold))

    def test_held_code_never_tried_gives_nan(self):
        searches = dict(SEARCHES)
        searches[0] = ([16, 8, 4, 2, 1, 1], [600, 550, 520, 500, 480, 480])
        figures = self.measure(standard(searches=searches))
        self.assertEqual(figures["code_low"], 1)
        self.assertTrue(np.isnan(figures["amp_low_below_mvpp"]))


class Crossings(unittest.TestCase):
    CODES = {0: 11, 1: 14}

    def measure(self, runs):
        return vco_measure.held({condition: schedule.waves() for condition, schedule in runs.items()}, self.CODES, 1.32)

    def test_known_answers(self):
        figures, rows = self.measure({
            (-40, 1.08): crossing(1.08, amps=(520, 470), t90=(22e-9, 41e-9), vces=(1.6, 1.2)),
            (105, 1.32): crossing(1.32, amps=(610, 560), t90=(18e-9, 26e-9), vces=(1.31, 1.44)),
        })
        self.assertAlmostEqual(figures["held_amp_min_mvpp"], 470, delta=2)
        self.assertAlmostEqual(figures["held_t90_max_ns"], 41, delta=0.75)
        # the 1.6 V peak is at 1.08 V, which the vce figure leaves out
        self.assertAlmostEqual(figures["held_vce_peak_v"], 1.44, delta=1e-6)
        self.assertEqual(len(rows), 4)
        mvpp, t90, vce = rows[((-40, 1.08), 0)]
        self.assertAlmostEqual(mvpp, 520, delta=2)
        self.assertAlmostEqual(t90, 22, delta=0.75)
        self.assertAlmostEqual(vce, 1.6, delta=1e-6)

    def test_worst_in_both_orders(self):
        first, _ = self.measure({
            (-40, 1.32): crossing(1.32, amps=(430, 600), t90=(44e-9, 20e-9), vces=(1.38, 1.30)),
            (105, 1.08): crossing(1.08, amps=(500, 480), t90=(25e-9, 30e-9), order=(1, 0)),
        })
        second, _ = self.measure({
            (105, 1.08): crossing(1.08, amps=(600, 430), t90=(20e-9, 44e-9)),
            (-40, 1.32): crossing(1.32, amps=(500, 480), t90=(25e-9, 30e-9), vces=(1.30, 1.38), order=(1, 0)),
        })
        for figures in (first, second):
            self.assertAlmostEqual(figures["held_amp_min_mvpp"], 430, delta=2)
            self.assertAlmostEqual(figures["held_t90_max_ns"], 44, delta=0.75)
            self.assertAlmostEqual(figures["held_vce_peak_v"], 1.38, delta=1e-6)

    def test_silent_core_gives_no_start_up(self):
        figures, _ = self.measure({(105, 1.32): crossing(1.32, amps=(500, 0))})
        self.assertTrue(np.isnan(figures["held_t90_max_ns"]))
        self.assertLess(figures["held_amp_min_mvpp"], 1)

    def test_bad_runs_fail(self):
        one_window = crossing(1.32)
        one_window.pieces = [piece for piece in one_window.pieces if piece["core"] == 0]
        other_code = crossing(1.32, codes=(11, 15))
        cases = {
            "one window": {(105, 1.32): one_window},
            "supply": {(105, 1.32): crossing(1.08)},
            "code": {(105, 1.32): other_code},
            "no 1.32 V run": {(105, 1.08): crossing(1.08)},
        }
        for case, runs in cases.items():
            with self.subTest(case), self.assertRaises(vco_measure.MeasureError):
                self.measure(runs)
        waves = crossing(1.32).waves()
        del waves["vdd"]
        with self.assertRaises(vco_measure.MeasureError):
            vco_measure.held({(105, 1.32): waves}, self.CODES, 1.32)


class Pushing(unittest.TestCase):
    def held(self, supply, mhz, windows=1, length=25e-9):
        schedule = Schedule()
        schedule.add(10e-9, 0, mhz=mhz, mvpp=400)
        for _ in range(windows):
            schedule.add(length, 0, mark=1, mhz=mhz, mvpp=400)
            schedule.add(5e-9, 0, mhz=mhz, mvpp=400)
        waves = schedule.waves()
        waves["vdd"] = np.full(len(waves["time"]), supply)
        return vco_measure.held_frequency(waves)

    def runs(self, supplies, rates, null=0.0):
        found = {core: {"first": self.held(supplies[0], rates[core][0]),
                        "second": self.held(supplies[1], rates[core][1])} for core in (0, 1)}
        found[1]["null"] = self.held(supplies[0], rates[1][0] + null)
        return found

    def test_held_frequency(self):
        rate, supply, swing = self.held(1.26, 2815.0)
        self.assertAlmostEqual(rate / 1e6, 2815.0, delta=0.05)
        self.assertAlmostEqual(supply, 1.26)
        self.assertAlmostEqual(swing, 400, delta=2)

    def test_slope_and_sign(self):
        up = vco_measure.pushing(self.runs((1.2, 1.26), {0: (2800.0, 2801.2), 1: (3000.0, 2997.0)}))
        self.assertAlmostEqual(up["pushing_low_mhz_per_v"], 20, delta=1)
        self.assertAlmostEqual(up["pushing_high_mhz_per_v"], -50, delta=1)
        self.assertAlmostEqual(up["pushing_mhz_per_v"], 50, delta=1)
        down = vco_measure.pushing(self.runs((1.32, 1.26), {0: (2800.0, 2798.8), 1: (3000.0, 3001.8)}))
        self.assertAlmostEqual(down["pushing_low_mhz_per_v"], 20, delta=1)
        self.assertAlmostEqual(down["pushing_high_mhz_per_v"], -30, delta=1)
        self.assertAlmostEqual(down["pushing_mhz_per_v"], 30, delta=1)

    def test_null_magnitude(self):
        for null in (0.3, -0.3):
            figures = vco_measure.pushing(self.runs((1.2, 1.26), {0: (2800.0, 2800.6), 1: (3000.0, 3000.6)}, null=null))
            self.assertAlmostEqual(figures["null_mhz_per_v"], 5, delta=0.5)
        quiet = vco_measure.pushing(self.runs((1.2, 1.26), {0: (2800.0, 2800.6), 1: (3000.0, 3000.6)}))
        self.assertLess(quiet["null_mhz_per_v"], 0.5)

    def test_one_supply_fails(self):
        with self.assertRaises(vco_measure.MeasureError):
            vco_measure.pushing(self.runs((1.2, 1.2), {0: (2800.0, 2800.0), 1: (3000.0, 3000.0)}))

    def test_missing_run_fails(self):
        runs = self.runs((1.2, 1.26), {0: (2800.0, 2801.2), 1: (3000.0, 2997.0)})
        del runs[1]["null"]
        with self.assertRaises(vco_measure.MeasureError):
            vco_measure.pushing(runs)

    def test_short_or_double_window_fails(self):
        with self.assertRaises(vco_measure.MeasureError):
            self.held(1.2, 2800.0, length=12e-9)
        with self.assertRaises(vco_measure.MeasureError):
            self.held(1.2, 2800.0, windows=2)


class BadInput(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.script = os.path.join(POST, "vco_measure.py")
        self.search, self.hold = (os.path.join(self.folder, name) for name in ("search.raw", "hold.raw"))
        search, hold = standard()
        write_raw(self.search, search.waves())
        write_raw(self.hold, hold.waves())

    def command(self, *words):
        return subprocess.run([sys.executable, self.script, *words], capture_output=True, text=True)

    def test_good_runs(self):
        done = self.command("macro", self.search, self.hold)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("cores_trimmed = 2", done.stdout)

    def test_missing_file_fails(self):
        for words in ((os.path.join(self.folder, "absent.raw"), self.hold), (self.search, os.path.join(self.folder, "absent.raw"))):
            done = self.command("macro", *words)
            self.assertEqual(done.returncode, 1)
            self.assertIn("error:", done.stderr)
        self.assertEqual(self.command("macro", self.search).returncode, 2)

    def test_garbled_file_fails(self):
        path = os.path.join(self.folder, "garbled.raw")
        with open(path, "wb") as stream:
            stream.write(b"Title: x\nNo. Variables: 3\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\nBinary:\n" + b"\0" * 16)
        self.assertEqual(self.command("macro", self.search, path).returncode, 1)

    def test_cut_file_fails(self):
        data = open(self.hold, "rb").read()
        open(self.hold, "wb").write(data[: len(data) // 2])
        self.assertEqual(self.command("macro", self.search, self.hold).returncode, 1)

    def test_missing_vector_fails(self):
        for path, run, vector in ((self.hold, standard()[1], "vce_high"), (self.search, standard()[0], "pass_a")):
            waves = run.waves()
            del waves[vector]
            write_raw(path, waves)
            done = self.command("macro", self.search, self.hold)
            self.assertEqual(done.returncode, 1)
            self.assertIn(vector, done.stderr)
            search, hold = standard()
            write_raw(self.search, search.waves())
            write_raw(self.hold, hold.waves())

    def test_logs_add_up_and_one_without_time_fails(self):
        first, second = os.path.join(self.folder, "search.log"), os.path.join(self.folder, "hold.log")
        open(first, "w").write("Total analysis time (seconds) = 12.5\n")
        open(second, "w").write("no time here\n")
        self.assertEqual(self.command("macro", self.search, self.hold, first, second).returncode, 1)
        open(second, "w").write("Total analysis time (seconds) = 30\nTotal analysis time (seconds) = 7.25\n")
        done = self.command("macro", self.search, self.hold, first, second)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("cpu_s = 49.75", done.stdout)

    def test_raw_round_trip(self):
        path = os.path.join(self.folder, "round.raw")
        waves = {"time": np.linspace(0, 1e-9, 11), "v(a)": np.linspace(0, 1, 11), "i(b)": np.linspace(1, 2, 11)}
        write_raw(path, waves)
        back = rawfile.read(path)
        self.assertTrue(np.allclose(back["a"], waves["v(a)"]))
        self.assertTrue(np.allclose(back["b"], waves["i(b)"]))


if __name__ == "__main__":
    unittest.main()
