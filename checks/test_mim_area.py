# ==================================================================================================
# test_mim_area.py
# Tests of the MIM area check
# ==================================================================================================

import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

REPO            = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECKER         = os.path.join(REPO, "checks", "mim_area.py")
GENERATOR       = os.path.join(REPO, "tests", "cases", "mim_area", "make_cases.py")
RULE_VALUES     = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                               "sg13g2_tech_default.json")
KIT_VALUES      = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), RULE_VALUES)
CASES           = ("hierarchy", "overlap", "no_mim", "no_mim_layer", "garbled")
CASE_AREA       = 1046
OVERLAP_AREA    = 150
CHECKER_LIMIT_S = 60


class MimAreaTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.work = tempfile.mkdtemp(prefix="mim_area_test_")
        cls.gds = os.path.join(cls.work, "gds")
        made = subprocess.run([sys.executable, GENERATOR, cls.gds], capture_output=True, text=True,
                              timeout=CHECKER_LIMIT_S)
        for case in CASES:
            if not os.path.isfile(os.path.join(cls.gds, case + ".gds")):
                shutil.rmtree(cls.work, ignore_errors=True)
                raise RuntimeError(f"make_cases.py drew no {case}.gds: {made.stdout}{made.stderr}")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.work, ignore_errors=True)

    def run_checker(self, gds, top, *options, env=None):
        command = [sys.executable, CHECKER, "--gds", gds, "--top", top, *options]
        return subprocess.run(command, capture_output=True, text=True, timeout=CHECKER_LIMIT_S,
                              stdin=subprocess.DEVNULL, env=env)

    def check(self, case, top, *options, env=None):
        return self.run_checker(os.path.join(self.gds, case + ".gds"), top, *options, env=env)

    def verdict(self, result, code):
        self.assertEqual(result.returncode, code, result.stdout + result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(len(lines), 1, result.stdout)
        return lines[0]

    def assertFails(self, result, top, reason_part):
        line = self.verdict(result, 1)
        self.assertTrue(line.startswith(f"mim_area {top} = FAIL ("), line)
        self.assertIn(reason_part, line)

    def fake_kit(self, name, document):
        """A PDK_ROOT of its own whose rule values file holds DOCUMENT, or none when DOCUMENT is None."""
        root = os.path.join(self.work, name)
        path = os.path.join(root, RULE_VALUES)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        if document is not None:
            with open(path, "w") as handle:
                handle.write(document if isinstance(document, str) else json.dumps(document))
        return dict(os.environ, PDK_ROOT=root)

    # ----------------------------------------------------------------------------------------------
    # Area
    # ----------------------------------------------------------------------------------------------

    def test_hierarchy_and_array_just_inside_the_limit_passes(self):
        for limit in (CASE_AREA + 1, CASE_AREA):
            with self.subTest(limit=limit):
                line = self.verdict(self.check("hierarchy", "mim_case", "--limit-um2", str(limit)), 0)
                self.assertEqual(line, f"mim_area mim_case = pass ({CASE_AREA} um2 of MIM, "
                                       f"the test limit is at most {limit} um2)")

    def test_hierarchy_and_array_just_past_the_limit_fails(self):
        limit = CASE_AREA - 1
        line = self.verdict(self.check("hierarchy", "mim_case", "--limit-um2", str(limit)), 1)
        self.assertEqual(line, f"mim_area mim_case = FAIL ({CASE_AREA} um2 of MIM, "
                               f"the test limit is at most {limit} um2)")

    def test_other_top_cell_beside_is_not_counted(self):
        line = self.verdict(self.check("hierarchy", "other_top", "--limit-um2", "2500"), 0)
        self.assertIn("(2500 um2 of MIM,", line)

    def test_overlapping_mim_counts_once(self):
        line = self.verdict(self.check("overlap", "overlap_case", "--limit-um2", str(OVERLAP_AREA)), 0)
        self.assertIn(f"({OVERLAP_AREA} um2 of MIM,", line)
        self.assertFails(self.check("overlap", "overlap_case", "--limit-um2", str(OVERLAP_AREA - 1)),
                         "overlap_case", f"({OVERLAP_AREA} um2 of MIM,")

    # ----------------------------------------------------------------------------------------------
    # Kit value
    # ----------------------------------------------------------------------------------------------

    @unittest.skipUnless(os.path.isfile(KIT_VALUES), f"no kit rule values at {KIT_VALUES}")
    def test_kit_value_is_read_and_printed(self):
        line = self.verdict(self.check("hierarchy", "mim_case"), 0)
        self.assertEqual(line, f"mim_area mim_case = pass ({CASE_AREA} um2 of MIM, "
                               "the kit recommends at most 174800 um2 a chip)")

    def test_value_of_another_kit_file_is_the_limit(self):
        env = self.fake_kit("kit_small", {"drc_rules": {"Mim_g": 5625.0, "Mim_gR": 1000.0}})
        self.assertFails(self.check("hierarchy", "mim_case", env=env), "mim_case",
                         f"{CASE_AREA} um2 of MIM, the kit recommends at most 1000 um2 a chip")

    def test_kit_value_that_cannot_be_read_fails(self):
        unset = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
        kits = (("no PDK_ROOT", unset, "PDK_ROOT is not set"),
                ("no file", self.fake_kit("kit_empty", None), "cannot read the kit's rule values"),
                ("not JSON", self.fake_kit("kit_text", "Mim_gR = 174800"), "are not JSON"),
                ("no key", self.fake_kit("kit_no_key", {"drc_rules": {"Mim_g": 5625.0}}),
                 "has no positive drc_rules.Mim_gR"),
                ("text value", self.fake_kit("kit_text_value", {"drc_rules": {"Mim_gR": "174800"}}),
                 "has no positive drc_rules.Mim_gR"))
        for name, env, reason in kits:
            with self.subTest(kit=name):
                self.assertFails(self.check("hierarchy", "mim_case", env=env), "mim_case", reason)

    # ----------------------------------------------------------------------------------------------
    # Inputs that cannot be judged
    # ----------------------------------------------------------------------------------------------

    def test_missing_file_fails(self):
        self.assertFails(self.check("absent", "mim_case"), "mim_case", "no GDS file")

    def test_file_that_is_not_gds_fails(self):
        path = os.path.join(self.work, "notes.gds")
        with open(path, "w") as handle:
            handle.write("not a layout\n")
        self.assertFails(self.run_checker(path, "mim_case"), "mim_case", "is not a GDS file")
        self.assertFails(self.check("garbled", "mim_case"), "mim_case", "cannot read")

    def test_missing_top_cell_fails(self):
        self.assertFails(self.check("hierarchy", "rx_i"), "rx_i", "no cell rx_i")

    def test_cell_without_mim_fails(self):
        for case in ("no_mim", "no_mim_layer"):
            with self.subTest(case=case):
                self.assertFails(self.check(case, "bare_case", "--limit-um2", "1"), "bare_case",
                                 "no MIM (36/0) under bare_case")

    def test_usage_errors_exit_2(self):
        gds = os.path.join(self.gds, "hierarchy.gds")
        for options in (("--gds", gds), ("--gds", gds, "--top", "mim_case", "--limit-um2", "0"),
                        ("--gds", gds, "--top", "mim_case", "--limit-um2", "many")):
            with self.subTest(options=options):
                result = subprocess.run([sys.executable, CHECKER, *options], capture_output=True, text=True,
                                        timeout=CHECKER_LIMIT_S, stdin=subprocess.DEVNULL)
                self.assertEqual(result.returncode, 2, result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main()
