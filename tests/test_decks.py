import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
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
        for text in ("Error: no such vector x", "doAnalyses: TRAN:  Timestep too small", "error: cannot open",
                     "This VVP simulation has already run and can not be reused"):
            self.assertIsNotNone(decks.ERROR.search(text), text)
        self.assertIsNone(decks.ERROR.search("error = 0.01\nall fine"))

    def test_every_circuit_of_a_reset_run_counts(self):
        # the macro's hold run at tt: the sequence and four crossings, each circuit with its own time
        with open(os.path.join(CASES, "hold_crossings.log")) as stream:
            text = stream.read()
        self.assertIsNone(decks.ERROR.search(text))
        self.assertAlmostEqual(decks.cpu_seconds([text]), 159.56 + 111.006 + 115.415 + 59.772 + 60.6772, places=3)


if __name__ == "__main__":
    unittest.main()
