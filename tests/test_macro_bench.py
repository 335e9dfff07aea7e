import os
import re
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
BENCHES = HERE.parent / "benches"
sys.path.insert(0, str(BENCHES))
import macro  # noqa: E402
import decks  # noqa: E402


class Crossings(unittest.TestCase):
    def test_corners_at_their_own_supply(self):
        self.assertEqual(macro.crossings("tt", 27, 1.2, "", "tt"), list(macro.CROSSINGS))
        self.assertEqual(macro.crossings("slow_cold", -40, 1.08, "", "slow_cold"),
                         [(-40, 1.32), (105, 1.08), (105, 1.32)])
        self.assertEqual(macro.crossings("fast_hot", 105, 1.32, "", "fast_hot"),
                         [(-40, 1.08), (-40, 1.32), (105, 1.08)])

    def test_none_in_a_sample_or_at_another_supply(self):
        self.assertEqual(macro.crossings("tt", 27, 1.2, "3", "tt_sample_3"), [])
        self.assertEqual(macro.crossings("tt", 27, 1.2, "3", "tt"), [])
        self.assertEqual(macro.crossings("tt", 27, 1.32, "", "tt"), [])
        self.assertEqual(macro.crossings("slow_cold", -40, 1.32, "", "slow_cold"), [])
        self.assertEqual(macro.crossings("ss_cold_low_bcs", -40, 1.08, "", "ss_cold_low_bcs"), [])

    def test_none_in_a_run_of_a_rows_values(self):
        # at fast_hot the vce row's run at 1.32 V has the nominal run's supply
        self.assertEqual(macro.crossings("fast_hot", 105, 1.32, "", "fast_hot_vdd_1.32"), [])
        self.assertEqual(macro.crossings("tt", 27, 1.2, "", "tt_vdd_1.2"), [])

    def test_mask_follows_the_deck_loops(self):
        deck = (BENCHES / "macro_hold.sp").read_text()
        temps = re.search(r"^\s*foreach celsius (.+)$", deck, re.M)[1].split()
        supplies = re.search(r"^\s*foreach supply (.+)$", deck, re.M)[1].split()
        order = [(float(temp), float(level)) for temp in temps for level in supplies]
        self.assertEqual(order, [(float(temp), level) for temp, level in macro.CROSSINGS])
        self.assertEqual(macro.mask([(-40, 1.08)]), 1)
        self.assertEqual(macro.mask([(105, 1.32), (-40, 1.32)]), 10)
        self.assertEqual(macro.mask(macro.crossings("fast_hot", 105, 1.32, "", "fast_hot")), 7)
        self.assertEqual(macro.mask([]), 0)


class Compose(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.saved = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")}
        os.environ.update(SIGNOFF_HEADER="/run/header.spice", SIGNOFF_NETLIST="/run/cells.spice", PDK_ROOT="/kit")

    def tearDown(self):
        for name, value in self.saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value

    def test_root_is_filled_in(self):
        deck = decks.compose("macro_search.sp", self.folder, {"code": 7}).read_text()
        copy = self.folder / "trim_io.inc"
        self.assertIn(f".include {copy}\n", deck)
        text = copy.read_text()
        self.assertNotIn("$ROOT", text)
        self.assertIn(f'sim_args=["{decks.ROOT}/build/rtl/trim_logic.vvp"]', text)
        self.assertEqual(deck.split("\n")[1:3], [".include /run/header.spice", ".include /run/cells.spice"])
        self.assertTrue(deck.endswith(".param code=7\n.end\n"))

    def test_other_includes_stay_in_place(self):
        deck = decks.compose("macro_hold.sp", self.folder, {}).read_text()
        self.assertIn(f".include {BENCHES / 'iref_source.inc'}\n", deck)
        self.assertEqual(list(self.folder.iterdir()), [self.folder / "macro_hold.sp"])


if __name__ == "__main__":
    unittest.main()
