import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))
import decks  # noqa: E402


class Figures(unittest.TestCase):
    def test_cpu_seconds_add_up(self):
        logs = ["Total analysis time (seconds) = 12.5\n", "x\nTotal analysis time (seconds) = 7.25\n"]
        self.assertAlmostEqual(decks.cpu_seconds(logs), 19.75)

    def test_log_without_time_fails(self):
        with self.assertRaises(RuntimeError):
            decks.cpu_seconds(["Total analysis time (seconds) = 12.5\n", "no time here\n"])

    def test_errors_are_found(self):
        for text in ("Error: no such vector x", "doAnalyses: TRAN:  Timestep too small", "error: cannot open"):
            self.assertIsNotNone(decks.ERROR.search(text), text)
        self.assertIsNone(decks.ERROR.search("error = 0.01\nall fine"))


if __name__ == "__main__":
    unittest.main()
