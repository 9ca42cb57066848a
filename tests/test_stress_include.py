###############################################################################
# test_stress_include.py  device list of benches/stress.inc against its users
###############################################################################
"""The device-voltage include: every node it reads is saved by the tank stimulus, every device
names a known group, and each deck that reports stress_v measures after its runs and reports
once, through the include."""
import os
import re
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
DECKS = ("core", "vbias", "startup", "pushing")


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def devices(text):
    """(group, name, drain, gate, source, bulk) for each 'set stress_list' line."""
    found = []
    for line in text.splitlines():
        match = re.match(r"\s*set stress_list = \((.*)\)\s*$", line)
        if match:
            words = [w for w in match.group(1).split() if w != "$stress_list"]
            found.append(tuple(words))
    return found


def groups(text):
    match = re.search(r"set stress_groups = \((.*)\)", text)
    return match.group(1).split()


def saved(text):
    nodes = set()
    for line in text.splitlines():
        if line.lower().startswith(".save"):
            nodes.update(n.lower() for n in re.findall(r"v\(([^)]+)\)", line))
    return nodes


class StressInclude(unittest.TestCase):
    def setUp(self):
        self.inc = read("benches/stress.inc")
        self.devs = devices(self.inc)

    def test_script_header(self):
        # ngspice runs a sourced file as commands only when its first line says so
        self.assertEqual(self.inc.splitlines()[0], "*ng_script")

    def test_six_words_a_device(self):
        self.assertGreater(len(self.devs), 20)
        for dev in self.devs:
            self.assertEqual(len(dev), 6, dev)

    def test_groups_known(self):
        known = groups(self.inc)
        for dev in self.devs:
            self.assertIn(dev[0], known, dev)

    def test_names_unique(self):
        names = [dev[1] for dev in self.devs]
        self.assertEqual(len(names), len(set(names)))

    def test_every_node_saved(self):
        nodes = saved(read("benches/vco_tank_stimulus.inc"))
        for dev in self.devs:
            for node in dev[2:]:
                if node != "gnd":
                    self.assertIn(node.lower(), nodes, dev)

    def test_decks_measure_and_report(self):
        for deck in DECKS:
            text = read("benches/%s.sp" % deck)
            self.assertIn("benches/vco_tank_stimulus.inc", text, deck)
            self.assertGreaterEqual(text.count("source benches/stress.inc"), 2, deck)
            self.assertEqual(text.count("set stress_report"), 1, deck)
            # the figure is printed by the include only
            self.assertNotRegex(text, r'echo "stress_v = ', deck)


if __name__ == "__main__":
    unittest.main()
