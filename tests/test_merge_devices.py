import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "layout", "merge_devices.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import merge_devices  # noqa: E402


def read(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def devices(text):
    found = {}
    for line in text.splitlines():
        if line[:1] in "xX" and line.strip():
            name, nodes, model, params = merge_devices.instance(line)
            found[name] = (nodes, model, params)
    return found


def reordered(text):
    """The same netlist with its instance lines in reverse order."""
    lines = merge_devices.logical_lines(text)
    body = [line for line in lines if line.startswith("X")]
    rest = [line for line in lines if not line.startswith("X")]
    return "\n".join(rest[:-1] + body[::-1] + rest[-1:]) + "\n"


class Groups(unittest.TestCase):
    def setUp(self):
        self.text, self.dropped = merge_devices.merge(read("merge_core.spice"), read("merge_core_schematic.spice"))
        self.found = devices(self.text)

    def test_varactor_fingers_make_drawn_cells(self):
        nodes, model, params = self.found["X0"]
        self.assertEqual(nodes, ["sd", "gate", "sd", "gnd"])
        self.assertEqual(params["m"], "2")
        self.assertEqual(params["ng"], "4")
        self.assertAlmostEqual(merge_devices.value(params["w"]), 40e-6)

    def test_junction_totals_kept(self):
        # first finger as given, seven more at the kit's default of 10u x 0.34u and 2 (10u + 0.34u)
        params = self.found["X0"][2]
        self.assertAlmostEqual(merge_devices.value(params["as"]) * 2, 40e-12 + 7 * 3.4e-12, delta=1e-16)
        self.assertAlmostEqual(merge_devices.value(params["ad"]) * 2, 3.45e-12 + 7 * 3.4e-12, delta=1e-16)
        self.assertAlmostEqual(merge_devices.value(params["ps"]) * 2, 200e-6 + 7 * 20.68e-6, delta=1e-11)
        self.assertAlmostEqual(merge_devices.value(params["pd"]) * 2, 20.69e-6 + 7 * 20.68e-6, delta=1e-11)

    def test_identical_devices_merge(self):
        self.assertEqual(self.found["X8"][2]["m"], "2")
        self.assertNotIn("X9", self.found)

    def test_flipped_finger_merges_with_its_areas(self):
        nodes, _, params = self.found["X10"]
        self.assertEqual(nodes, ["col", "base", "sd", "gnd"])
        self.assertEqual(params["m"], "2")
        self.assertEqual((params["as"], params["ad"]), ("0.38p", "0.68p"))
        self.assertNotIn("X11", self.found)

    def test_dummy_dropped_and_others_kept(self):
        self.assertEqual(self.dropped, 1)
        self.assertNotIn("X12", self.found)
        for name in ("X13", "X14", "X15"):
            self.assertIn(name, self.found)
        self.assertNotIn("m", self.found["X13"][2])
        for line in ("Cw0 gate gnd 2.7539e-13", "Cw1 gate sd 1.5597e-13", "Rfloat0 net_1 0 1e15"):
            self.assertIn(line, self.text)
        self.assertTrue(self.text.rstrip().endswith(".ends core"))


class Names(unittest.TestCase):
    def test_devices_drawn_as_in_the_schematic_take_its_names(self):
        schematic = read("merge_core_schematic.spice") + read("merge_names_schematic.spice")
        found = devices(merge_devices.merge(read("merge_core.spice"), schematic)[0])
        self.assertIn("xq1", found)
        self.assertIn("xq2", found)
        self.assertEqual(found["xq1"][0], ["col", "base", "sd", "gnd"])
        # a resistor's ends may come in either order
        self.assertIn("xfeed", found)
        self.assertEqual(found["xfeed"][0], ["base", "col", "gnd"])

    def test_units_that_the_schematic_draws_as_one_keep_their_names(self):
        schematic = read("merge_core_schematic.spice") + read("merge_names_schematic.spice")
        found = devices(merge_devices.merge(read("merge_names.spice"), schematic)[0])
        self.assertIn("X1", found)
        self.assertIn("X2", found)
        self.assertNotIn("xblock", found)


class PerFinger(unittest.TestCase):
    def test_varactor_stays_one_instance_a_finger(self):
        text, _ = merge_devices.merge(read("merge_core.spice"), read("merge_core_schematic.spice"), per_finger=True)
        params = devices(text)["X0"][2]
        self.assertEqual((params["m"], params["ng"]), ("8", "1"))
        self.assertAlmostEqual(merge_devices.value(params["w"]), 10e-6)
        self.assertAlmostEqual(merge_devices.value(params["as"]) * 8, 40e-12 + 7 * 3.4e-12, delta=1e-16)


class Apart(unittest.TestCase):
    def check(self, text):
        found = devices(merge_devices.merge(text, read("merge_core_schematic.spice"))[0])
        self.assertEqual(len(found), 3)
        counts = sorted(params.get("m", "1") for _, _, params in found.values())
        self.assertEqual(counts, ["1", "1", "2"])
        lengths = sorted(params["l"] for _, _, params in found.values())
        self.assertEqual(lengths, ["0.13u", "0.13u", "0.26u"])
        sources = sorted(nodes[2] for nodes, _, _ in found.values())
        self.assertEqual(sources, ["c", "c", "gnd"])

    def test_one_parameter_or_one_net_stays_apart(self):
        self.check(read("merge_apart.spice"))

    def test_other_order(self):
        self.check(reordered(read("merge_apart.spice")))


class Failures(unittest.TestCase):
    def run_script(self, extracted, schematic="merge_core_schematic.spice"):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "out.spice")
            result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, extracted),
                                     os.path.join(CASES, schematic), output], capture_output=True, text=True)
            return result, os.path.exists(output)

    def test_garbled_line_fails(self):
        result, written = self.run_script("merge_garbled.spice")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("node after parameters", result.stderr)
        self.assertFalse(written)

    def test_missing_file_fails(self):
        result, written = self.run_script("no_such_netlist.spice")
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(written)

    def test_fingers_short_of_a_cell_fail(self):
        result, written = self.run_script("merge_odd_fingers.spice")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("whole cells", result.stderr)
        self.assertFalse(written)

    def test_netlist_without_subckt_fails(self):
        with self.assertRaises(merge_devices.NetlistError):
            merge_devices.merge("X0 a b c d sg13_lv_nmos w=1u l=1u\n", "")

    def test_unknown_element_fails(self):
        with self.assertRaises(merge_devices.NetlistError):
            merge_devices.merge(".subckt a x\nL1 x 0 1n\n.ends\n", "")


if __name__ == "__main__":
    unittest.main()
