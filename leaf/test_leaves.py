# ==================================================================================================
# test_leaves.py
# Tests of the leaf generator and its abutments
# ==================================================================================================

import glob
import json
import os
import subprocess
import tempfile
import unittest
import xml.etree.ElementTree as ElementTree

HERE  = os.path.dirname(os.path.abspath(__file__))
ROOT  = os.path.dirname(HERE)
CASES = os.path.join(ROOT, "tests", "cases", "leaf")
GOOD  = ["sizing_example", "sizing_ng3", "sizing_w10", "sizing_extremes", "sizing_cmim", "sizing_rppd", "sizing_outline"]
BAD   = ["bad_garbled", "bad_missing_key", "bad_unknown_kind", "bad_cmim_missing_key", "bad_cmim_too_wide",
         "bad_cmim_area", "bad_cmim_narrow", "bad_rppd_garbled", "bad_rppd_missing_key", "bad_rppd_too_wide", "bad_rppd_too_short",
         "bad_outline_short"]

# Ports and bar layer of each leaf kind
PORTS_OF  = {"ptap": ["b"], "ntap": ["b"], "cmim": ["minus", "plus"], "rppd": ["a", "b"]}
MOS_PORTS = ["d", "g", "s"]
BAR_GDS   = {"cmim": [50, 0]}
METAL2    = [10, 0]

# Layers a cmim leaf must not hold, so that the tiler's straps can cross it: Metal2, Via2, Metal3, Via3
STRAP_LAYERS = [(10, 0), (29, 0), (30, 0), (49, 0)]


# --------------------------------------------------------------------------------------------------
# Kit tools
# --------------------------------------------------------------------------------------------------

def kit_env():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout")
    return env


def klayout(script, **defines):
    args = ["klayout", "-zz", "-r", os.path.join(HERE, script)]
    for key, value in defines.items():
        args += ["-rd", "%s=%s" % (key, value)]
    return subprocess.run(args, env=kit_env(), capture_output=True, text=True, timeout=600)


def layers_of(gds, out):
    """GDS layer and datatype pairs that hold shapes in one leaf file."""
    script = os.path.join(out, "layers.py")
    with open(script, "w") as handle:
        handle.write(
            "import pya\n"
            "layout = pya.Layout()\n"
            "layout.read(%r)\n"
            "for index in layout.layer_indexes():\n"
            "    if not layout.top_cell().shapes(index).is_empty():\n"
            "        info = layout.get_info(index)\n"
            "        print('layer %%d %%d' %% (info.layer, info.datatype))\n" % gds)
    run = subprocess.run(["klayout", "-zz", "-r", script], capture_output=True, text=True, timeout=300)
    if run.returncode != 0:
        raise RuntimeError("klayout could not read %s: %s" % (gds, run.stderr[-500:]))
    return {(int(words[1]), int(words[2])) for words in (line.split() for line in run.stdout.splitlines())
            if words[:1] == ["layer"]}


def drc_items(gds, topcell, run_dir):
    """Marker count and rule names from the kit's DRC report for one GDS."""
    deck = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise RuntimeError("PYTHON_EXE is not set")

    # Run the deck as one part on one thread. --density_thr sets the thread count of every rule, and
    # the default of one thread a core once stalled for over 13 minutes in the maximal rule set.
    run = subprocess.run([python, deck, "--path=" + gds, "--topcell=" + topcell, "--run_dir=" + run_dir,
                          "--no_density", "--mp=1", "--density_thr=1"],
                         capture_output=True, text=True, timeout=900)
    # run_drc.py exits with 1 when it finds violations, and any other status but 0 is a crash.
    if run.returncode not in (0, 1):
        raise RuntimeError("run_drc.py failed (%d): %s" % (run.returncode, run.stderr[-500:]))
    reports = glob.glob(os.path.join(run_dir, "*.lyrdb"))
    if not reports:
        raise RuntimeError("run_drc.py wrote no report in " + run_dir)

    # Markers of every report
    count = 0
    rules = set()
    for report in reports:
        root = ElementTree.parse(report).getroot()
        items = root.find("items")
        if items is None:
            raise RuntimeError("report %s has no items section" % report)
        for item in items.findall("item"):
            count += 1
            rules.add(item.findtext("category", "").strip("'"))

    if (count == 0) != (run.returncode == 0):
        raise RuntimeError("run_drc.py exit %d disagrees with its %d markers" % (run.returncode, count))
    return count, sorted(rules)


# --------------------------------------------------------------------------------------------------
# Tests
# --------------------------------------------------------------------------------------------------

class GoodSizings(unittest.TestCase):
    def test_each_leaf_has_its_ports_inside_its_box(self):
        for case in GOOD:
            with self.subTest(case=case), tempfile.TemporaryDirectory() as out:
                sizing = os.path.join(CASES, case + ".json")
                run = klayout("leaves.py", sizing=sizing, out=out)
                self.assertEqual(run.returncode, 0, run.stderr)
                with open(sizing) as handle:
                    leaves = json.load(handle)["leaves"]
                for name, entry in leaves.items():
                    kind = entry["kind"]
                    self.assertTrue(os.path.isfile(os.path.join(out, name + ".gds")), name)
                    with open(os.path.join(out, name + ".ports.json")) as handle:
                        ports = json.load(handle)
                    want = PORTS_OF.get(kind, MOS_PORTS)
                    self.assertEqual(sorted(port["name"] for port in ports["ports"]), want, name)
                    x0, y0, x1, y1 = ports["box"]
                    self.assertEqual((x0, y0), (0, 0), name)
                    self.assertGreaterEqual(x1 + 1e-9, entry["width_um"], name)
                    for port in ports["ports"]:
                        bx0, by0, bx1, by1 = port["box"]
                        self.assertEqual(port["gds"], BAR_GDS.get(kind, METAL2), name)
                        self.assertTrue(0 <= bx0 < bx1 <= x1 and 0 <= by0 < by1 <= y1, (name, port))
                        self.assertAlmostEqual(by1 - by0, 0.30, places=6)
                        self.assertAlmostEqual(bx0, 0.15, places=6)
                        self.assertAlmostEqual(x1 - bx1, 0.15, places=6)
                    device = ports["device"]
                    if kind in ("cmim", "rppd"):
                        self.assertEqual(device["model"], entry["model"], name)
                        self.assertAlmostEqual(device["w_um"], entry["w_um"], places=6)
                        self.assertAlmostEqual(device["l_um"], entry["l_um"], places=6)
                    elif not kind.endswith("tap"):
                        self.assertAlmostEqual(device["w_um"], entry["w_finger_um"] * entry["ng"], places=6)
                        self.assertEqual(device["ng"], entry["ng"])

    def test_the_example_leaves_are_drawn_at_the_widths_asked(self):
        with tempfile.TemporaryDirectory() as out:
            sizing = os.path.join(CASES, "sizing_example.json")
            run = klayout("leaves.py", sizing=sizing, out=out)
            self.assertEqual(run.returncode, 0, run.stderr)
            with open(sizing) as handle:
                leaves = json.load(handle)["leaves"]
            for name, entry in leaves.items():
                with open(os.path.join(out, name + ".ports.json")) as handle:
                    box = json.load(handle)["box"]
                self.assertAlmostEqual(box[2], entry["width_um"], places=6, msg=name)

    def test_a_leaf_in_another_outline_is_as_tall_as_it(self):
        with tempfile.TemporaryDirectory() as out:
            run = klayout("leaves.py", sizing=os.path.join(CASES, "sizing_outline.json"), out=out)
            self.assertEqual(run.returncode, 0, run.stderr)
            boxes = {}
            for name in ("gm_in", "gm_gate"):
                with open(os.path.join(out, name + ".ports.json")) as handle:
                    boxes[name] = json.load(handle)["box"]
            self.assertEqual(boxes["gm_gate"], boxes["gm_in"])

    def test_cmim_leaves_leave_the_strap_layers_free(self):
        with tempfile.TemporaryDirectory() as out:
            run = klayout("leaves.py", sizing=os.path.join(CASES, "sizing_cmim.json"), out=out)
            self.assertEqual(run.returncode, 0, run.stderr)
            for name in ("cap_s", "cap_min"):
                drawn = layers_of(os.path.join(out, name + ".gds"), out)
                self.assertIn((50, 0), drawn, name)
                self.assertEqual(drawn.intersection(STRAP_LAYERS), set(), name)


class BadSizings(unittest.TestCase):
    def test_each_bad_sizing_fails_and_writes_nothing(self):
        for case in BAD + ["no_such_sizing"]:
            with self.subTest(case=case), tempfile.TemporaryDirectory() as out:
                run = klayout("leaves.py", sizing=os.path.join(CASES, case + ".json"), out=out)
                self.assertEqual(run.returncode, 2, run.stdout + run.stderr)
                self.assertIn("leaves.py: error:", run.stderr)
                self.assertEqual(os.listdir(out), [])


class Abutment(unittest.TestCase):
    """Every ordered pair of leaf kinds, abutted and side by side, with its ties."""

    def build_stack(self, out, case):
        leaves = os.path.join(out, "leaf")
        run = klayout("leaves.py", sizing=os.path.join(CASES, case + ".json"), out=leaves)
        self.assertEqual(run.returncode, 0, run.stderr)
        gds = os.path.join(out, "stack_test.gds")
        run = klayout("stack_test.py", leaves=leaves, out=gds)
        self.assertEqual(run.returncode, 0, run.stderr)
        return gds

    def test_stacks_are_drc_clean(self):
        for case in ("sizing_extremes", "sizing_cmim", "sizing_rppd", "sizing_outline"):
            with self.subTest(case=case), tempfile.TemporaryDirectory() as out:
                gds = self.build_stack(out, case)
                count, rules = drc_items(gds, "stack_test", os.path.join(out, "drc"))
                self.assertEqual(count, 0, rules)

    def test_a_planted_violation_is_seen(self):
        # Plant a Metal2 sliver 0.10 um wide (M2.a asks 0.20 um) to show that the report is read.
        with tempfile.TemporaryDirectory() as out:
            gds = self.build_stack(out, "sizing_example")
            script = os.path.join(out, "plant.py")
            with open(script, "w") as handle:
                handle.write(
                    "import pya\n"
                    "layout = pya.Layout()\n"
                    "layout.read(%r)\n"
                    "top = layout.cell('stack_test')\n"
                    "box = top.bbox()\n"
                    "top.shapes(layout.layer(10, 0)).insert(pya.Box(box.right + 5000, 0, box.right + 5100, 2000))\n"
                    "layout.write(%r)\n" % (gds, gds))
            run = subprocess.run(["klayout", "-zz", "-r", script], capture_output=True, text=True, timeout=300)
            self.assertEqual(run.returncode, 0, run.stderr)
            count, rules = drc_items(gds, "stack_test", os.path.join(out, "drc"))
            self.assertGreaterEqual(count, 1)
            self.assertIn("M2.a", rules)


if __name__ == "__main__":
    unittest.main()
