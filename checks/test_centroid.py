# ==================================================================================================
# test_centroid.py
# Tests of the centroid and guard-ring check
# ==================================================================================================

import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

REPO            = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECKER         = os.path.join(REPO, "checks", "centroid.py")
GENERATOR       = os.path.join(REPO, "tests", "cases", "centroid", "make_cases.py")
SITE_MAPS       = os.path.join(REPO, "tests", "cases", "site_map")
SMALL_MAP       = os.path.join(SITE_MAPS, "small.json")
ARRAY_CELL      = "hr_gm_array"
RING_TOP        = "ring_case"
RING_OPTIONS    = ("--ring", "switch_ring", "--ring-around", "mixer_switch")
NESTED_TOP      = "nested_case"
NESTED_OPTIONS  = ("--array", ARRAY_CELL, "--ring", "guard_ring", "--ring-around", "mixer_path")
CHECKER_LIMIT_S = 60

CASES = ("clean", "group_a_moved", "group_b_moved", "group_c_moved", "edge_dummy_removed",
         "nudge_4nm", "nudge_5nm", "nudge_6nm", "a_8nm_c_6nm", "a_6nm_c_8nm", "dummy_4nm", "dummy_6nm",
         "off_grid_1500nm", "off_grid_1501nm", "mixed_pair", "swapped_pair", "mirrored_unit", "no_site",
         "loads_far", "load_on_dummy_site", "load_on_unit_site", "load_missing", "load_wrong_pair",
         "load_reversed_pair", "load_off_grid_1500nm", "load_off_grid_1501nm", "load_full_height",
         "load_1nm_taller", "load_unlabelled",
         "ring_closed", "ring_gap", "ring_other_net", "ring_cell_outside",
         "nested_clean", "nested_ring_gap", "nested_group_a_moved", "nested_array_unplaced", "nested_array_twice",
         "garbled")

CLEAN_LINES = [
    "group A: 2 units, centroid offset dx = 0.0 nm, dy = 0.0 nm",
    "group B: 3 units, centroid offset dx = 0.0 nm, dy = 0.0 nm",
    "group C: 2 units, centroid offset dx = 0.0 nm, dy = 0.0 nm",
    "all sites: 25 sites, centroid offset dx = 0.0 nm, dy = 0.0 nm",
    "worst offset: group A, 0.0 nm",
    "loads on (bb0, bb4): 0, the site map 0",
    "loads on (bb1, bb5): 1, the site map 1",
    "loads on (bb7, bb3): 1, the site map 1",
    "loads on (bb2, bb6): 3, the site map 3",
]


def run_checker(gds, top, sizing, *options):
    command = [sys.executable, CHECKER, "--gds", gds, "--top", top, "--sizing", sizing, *options]
    return subprocess.run(command, capture_output=True, text=True, timeout=CHECKER_LIMIT_S,
                          stdin=subprocess.DEVNULL)


class CentroidTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.work = tempfile.mkdtemp(prefix="centroid_test_")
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

    def check(self, case, *options, top=ARRAY_CELL, sizing=SMALL_MAP):
        return run_checker(os.path.join(self.gds, case + ".gds"), top, sizing, *options)

    def write_map(self, name, document):
        path = os.path.join(self.work, name)
        with open(path, "w") as handle:
            json.dump(document, handle)
        return path

    def small_map(self):
        with open(SMALL_MAP) as handle:
            return json.load(handle)

    def assertPasses(self, result, top=ARRAY_CELL):
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(result.stdout.splitlines()[-1], f"centroid {top} = pass")

    def assertFails(self, result, reason_part, top=ARRAY_CELL):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        verdict = result.stdout.splitlines()[-1]
        self.assertTrue(verdict.startswith(f"centroid {top} = FAIL ("), verdict)
        self.assertIn(reason_part, verdict)

    def assertFailsWith(self, result, *reasons):
        """Fails, each reason on a line of its own or, when it is the only one, in the verdict."""
        self.assertFails(result, "")
        shown = [line[len("fail: "):] for line in result.stdout.splitlines() if line.startswith("fail: ")]
        if not shown:
            shown = [result.stdout.splitlines()[-1][len(f"centroid {ARRAY_CELL} = FAIL ("):-1]]
        for reason in reasons:
            self.assertIn(reason, shown, result.stdout)
        return shown

    # ----------------------------------------------------------------------------------------------
    # Array
    # ----------------------------------------------------------------------------------------------

    def test_clean_array_passes_with_each_group_printed(self):
        result = self.check("clean")
        self.assertPasses(result)
        self.assertEqual(result.stdout.splitlines(), CLEAN_LINES + ["centroid hr_gm_array = pass"])

    def test_map_inside_a_sizing_file_is_read(self):
        sizing = self.write_map("sizing.json", {"generator": "test", "gm_array": self.small_map()})
        self.assertPasses(self.check("clean", sizing=sizing))

    def test_each_group_moved_by_one_site_fails_on_its_centroid(self):
        for group in ("A", "B", "C"):
            with self.subTest(group=group):
                result = self.check(f"group_{group.lower()}_moved")
                self.assertFails(result, "centroid more than 5 nm from the array centre: "
                                         f"worst group {group} at 6000.0 nm")
                self.assertIn(f"worst offset: group {group}, 6000.0 nm", result.stdout)

    def test_removed_edge_dummy_beside_a_unit_fails(self):
        self.assertFails(self.check("edge_dummy_removed"), "unit (1, 2) has no site on its left")

    def test_group_centroid_6_nm_off_fails(self):
        result = self.check("nudge_6nm")
        self.assertFails(result, "worst group A at 6.0 nm")
        self.assertIn("group A: 2 units, centroid offset dx = 6.0 nm, dy = 0.0 nm", result.stdout)

    def test_group_centroid_4_nm_or_5_nm_off_passes(self):
        for offset in (4, 5):
            with self.subTest(offset=offset):
                result = self.check(f"nudge_{offset}nm")
                self.assertPasses(result)
                self.assertIn(f"group A: 2 units, centroid offset dx = {offset}.0 nm, dy = 0.0 nm",
                              result.stdout)

    def test_all_sites_6_nm_off_fails_and_4_nm_off_passes(self):
        result = self.check("dummy_6nm")
        self.assertFails(result, "worst all sites at 6.0 nm")
        self.assertIn("all sites: 25 sites, centroid offset dx = 6.0 nm, dy = 0.0 nm", result.stdout)
        self.assertPasses(self.check("dummy_4nm"))

    def test_larger_of_two_offsets_is_the_worst_in_both_orders(self):
        for case, worst, other in (("a_8nm_c_6nm", "A", "C"), ("a_6nm_c_8nm", "C", "A")):
            with self.subTest(case=case):
                result = self.check(case)
                self.assertFails(result, f"worst group {worst} at 8.0 nm, group {other} at 6.0 nm")
                self.assertIn(f"worst offset: group {worst}, 8.0 nm", result.stdout)

    def test_unit_on_a_wrong_gate_pair_fails(self):
        for case, shown in (("mixed_pair", "inp on bb1, inn on bb4"),
                            ("swapped_pair", "inp on bb5, inn on bb1")):
            with self.subTest(case=case):
                self.assertFails(self.check(case), f"unit (2, 1) has {shown}, which is no group's pair")

    def test_counts_that_differ_from_the_map_fail(self):
        for key, value, reason in (("units_outer", 4, "group A has 2 units, the site map 4"),
                                   ("units_centre", 5, "group B has 3 units, the site map 5"),
                                   ("columns", 7, "the array has 25 sites, the site map 7 x 5 = 35")):
            with self.subTest(key=key):
                site_map = dict(self.small_map(), **{key: value})
                self.assertFails(self.check("clean", sizing=self.write_map(f"{key}.json", site_map)), reason)

    def test_mirrored_unit_fails(self):
        self.assertFails(self.check("mirrored_unit"), "gm_unit at (12, 8) um is rotated, mirrored or scaled")

    def test_site_a_quarter_site_off_the_grid_is_placed_and_1_nm_more_fails(self):
        self.assertNotIn("off its grid point", self.check("off_grid_1500nm").stdout)
        self.assertFails(self.check("off_grid_1501nm"), "unit (2, 1) lies 1501.0, 0.0 nm off its grid point")

    # ----------------------------------------------------------------------------------------------
    # Loads
    # ----------------------------------------------------------------------------------------------

    def test_loads_on_group_a_pair_far_off_the_grid_fail_as_loads_and_leave_group_a(self):
        result = self.check("loads_far")
        reasons = self.assertFailsWith(result, *(
            f"load ({column}, 2) on (bb1, bb5) lies outside the 5 x 5 grid of the site map"
            for column in range(22, 27)), "pair (bb1, bb5) has 6 loads, the site map 1")
        self.assertIn("group A: 2 units, centroid offset dx = 0.0 nm, dy = 0.0 nm", result.stdout.splitlines())
        self.assertFalse([reason for reason in reasons if "group A" in reason], reasons)
        self.assertTrue(result.stdout.splitlines()[-1].startswith(
            "centroid hr_gm_array = FAIL (load (22, 2) on (bb1, bb5) lies outside"))

    def test_load_traded_with_an_edge_dummy_fails_on_both_sites(self):
        reasons = self.assertFailsWith(self.check("load_on_dummy_site"),
                                       "load (0, 1) on (bb1, bb5) sits on an edge dummy site of the site map",
                                       "load site (1, 0) of the site map, on (bb1, bb5), holds gm_dummy")
        self.assertEqual(len(reasons), 2, reasons)

    def test_load_traded_with_a_unit_fails(self):
        self.assertFailsWith(self.check("load_on_unit_site"),
                             "load (1, 1) on (bb1, bb5) sits on a unit site of the site map",
                             "load site (1, 0) of the site map, on (bb1, bb5), holds gm_unit")

    def test_missing_load_fails(self):
        self.assertFailsWith(self.check("load_missing"),
                             "load site (1, 0) of the site map, on (bb1, bb5), holds no site",
                             "pair (bb1, bb5) has 0 loads, the site map 1",
                             "the array has 24 sites, the site map 5 x 5 = 25")

    def test_load_on_another_pair_or_its_pair_reversed_fails(self):
        for case, pair, counts in (
                ("load_wrong_pair", "(bb7, bb3)", ["pair (bb7, bb3) has 2 loads, the site map 1"]),
                ("load_reversed_pair", "(bb5, bb1)", ["pair (bb5, bb1) has 1 load, the site map 0"])):
            with self.subTest(case=case):
                result = self.check(case)
                reasons = self.assertFailsWith(result,
                                               f"load (1, 0) on {pair} sits on a load site of (bb1, bb5)",
                                               "pair (bb1, bb5) has 0 loads, the site map 1", *counts)
                self.assertEqual(len(reasons), 3, reasons)
                self.assertIn("group A: 2 units, centroid offset dx = 0.0 nm, dy = 0.0 nm", result.stdout)

    def test_load_a_quarter_site_off_the_grid_is_placed_and_1_nm_more_fails(self):
        # Either nudge moves the centroid of all 25 sites by 60 nm, which fails on its own.
        result = self.check("load_off_grid_1500nm")
        self.assertFailsWith(result, "centroid more than 5 nm from the array centre: worst all sites at 60.0 nm")
        self.assertNotIn("load", result.stdout.splitlines()[-1])
        self.assertIn("loads on (bb1, bb5): 1, the site map 1", result.stdout)
        self.assertFailsWith(self.check("load_off_grid_1501nm"),
                             "load (1, 0) lies 1501.0, 0.0 nm off its grid point")

    def test_load_as_tall_as_a_site_passes_and_1_nm_taller_fails(self):
        self.assertPasses(self.check("load_full_height"))
        self.assertFailsWith(self.check("load_1nm_taller"),
                             "gm_load spans (0,0;6,8.001) um, outside the site box (0,0;6,8) um")

    def test_load_without_an_inn_label_fails(self):
        self.assertFailsWith(self.check("load_unlabelled"),
                             "gm_load has 0 nets labelled inn on its metals, not one")

    def test_load_counts_one_over_or_under_the_map_fail(self):
        def changed(name, place, **site):
            document = self.small_map()
            entry = next(entry for entry in document["sites"] if (entry["column"], entry["row"]) == place)
            entry.pop("phase_pair", None)
            entry.update(site)
            return self.write_map(name, document)

        one_more = changed("one_more.json", (0, 1), role="load", phase_pair=["bb1", "bb5"])
        self.assertFailsWith(self.check("clean", sizing=one_more),
                             "load site (0, 1) of the site map, on (bb1, bb5), holds gm_dummy",
                             "pair (bb1, bb5) has 1 load, the site map 2")
        one_fewer = changed("one_fewer.json", (1, 0), role="edge_dummy")
        self.assertFailsWith(self.check("clean", sizing=one_fewer),
                             "load (1, 0) on (bb1, bb5) sits on an edge dummy site of the site map",
                             "pair (bb1, bb5) has 1 load, the site map 0")

    def test_load_on_a_place_the_map_leaves_out_fails(self):
        document = self.small_map()
        document["sites"] = [entry for entry in document["sites"] if (entry["column"], entry["row"]) != (1, 0)]
        self.assertFailsWith(self.check("clean", sizing=self.write_map("gap.json", document)),
                             "load (1, 0) on (bb1, bb5) lies on no site of the site map",
                             "pair (bb1, bb5) has 1 load, the site map 0")

    def test_garbled_sites_in_the_map_fail(self):
        def broken(index, **site):
            document = self.small_map()
            entry = document["sites"][index]
            for key, value in site.items():
                if value is None:
                    entry.pop(key, None)
                else:
                    entry[key] = value
            return document

        without_sites = {key: value for key, value in self.small_map().items() if key != "sites"}
        cases = (("no_sites", without_sites, "gm_array in {path} has no list of sites"),
                 ("no_pair", broken(1, phase_pair=None), "site 1 of gm_array in {path} is a load without a "
                                                         "phase_pair of two nets"),
                 ("short_pair", broken(1, phase_pair=["bb1"]), "site 1 of gm_array in {path} is a load "
                                                               "without a phase_pair of two nets"),
                 ("odd_role", broken(1, role="gate"), "site 1 of gm_array in {path} has role 'gate', not one of "
                                                     "unit, load, inner_dummy, edge_dummy"),
                 ("text_column", broken(1, column="1"), "site 1 of gm_array in {path} has no whole column "
                                                        "of 0 or more"),
                 ("twice", broken(1, column=0), "gm_array in {path} gives site (0, 0) twice"))
        for name, document, reason in cases:
            with self.subTest(case=name):
                path = self.write_map(name + ".json", document)
                self.assertFailsWith(self.check("clean", sizing=path), reason.format(path=path))

    # ----------------------------------------------------------------------------------------------
    # Ring
    # ----------------------------------------------------------------------------------------------

    def test_closed_ring_on_vss_around_the_switch_passes(self):
        result = self.check("ring_closed", *RING_OPTIONS, top=RING_TOP)
        self.assertPasses(result, top=RING_TOP)
        self.assertEqual(result.stdout.splitlines()[-3:], [
            "ring switch_ring: 1 placed, 1 piece with 1 hole, net vss",
            "around mixer_switch: 1 of 1 inside the ring",
            "centroid ring_case = pass"])

    def test_ring_with_a_gap_fails(self):
        self.assertFails(self.check("ring_gap", *RING_OPTIONS, top=RING_TOP),
                         "the p+ tap of switch_ring is not one closed loop: 1 piece with 0 holes", top=RING_TOP)

    def test_ring_on_another_net_fails(self):
        self.assertFails(self.check("ring_other_net", *RING_OPTIONS, top=RING_TOP),
                         "switch_ring at (49, 0) um is on net vdd, not vss", top=RING_TOP)

    def test_cell_outside_the_ring_fails(self):
        self.assertFails(self.check("ring_cell_outside", *RING_OPTIONS, top=RING_TOP),
                         "mixer_switch at (71, 6) um lies outside the ring's hole", top=RING_TOP)

    def test_ring_cell_absent_from_the_layout_fails(self):
        self.assertFails(self.check("clean", *RING_OPTIONS), "the layout has no cell switch_ring")

    def test_every_reason_is_printed_and_the_verdict_shows_four(self):
        result = self.check("ring_closed", "--ring", "switch_ring", "--ring-around", "gm_unit",
                            top=RING_TOP)
        self.assertFails(result, "; +3 more)", top=RING_TOP)
        self.assertEqual(sum(line.startswith("fail: gm_unit at") for line in result.stdout.splitlines()), 7)

    def test_ring_around_without_ring_is_a_usage_error(self):
        result = self.check("ring_closed", "--ring-around", "mixer_switch", top=RING_TOP)
        self.assertEqual(result.returncode, 2)
        self.assertIn("--ring-around needs --ring", result.stderr)

    # ----------------------------------------------------------------------------------------------
    # Array one level down, as in rx_i
    # ----------------------------------------------------------------------------------------------

    def test_nested_array_at_an_offset_with_its_ring_passes(self):
        result = self.check("nested_clean", *NESTED_OPTIONS, top=NESTED_TOP)
        self.assertPasses(result, top=NESTED_TOP)
        self.assertEqual(result.stdout.splitlines(), CLEAN_LINES + [
            "ring guard_ring: 1 placed, 1 piece with 1 hole, net vss",
            "around mixer_path: 2 of 2 inside the ring",
            "centroid nested_case = pass"])

    def test_nested_array_without_the_array_option_fails(self):
        self.assertFails(self.check("nested_clean", top=NESTED_TOP),
                         "gm_unit is placed in hr_gm_array, not in nested_case", top=NESTED_TOP)

    def test_array_option_naming_the_top_is_the_array_as_without_it(self):
        result = self.check("clean", "--array", ARRAY_CELL)
        self.assertEqual(result.stdout.splitlines(), CLEAN_LINES + ["centroid hr_gm_array = pass"])

    def test_nested_ring_with_a_gap_fails(self):
        self.assertFails(self.check("nested_ring_gap", *NESTED_OPTIONS, top=NESTED_TOP),
                         "the p+ tap of guard_ring is not one closed loop: 1 piece with 0 holes", top=NESTED_TOP)

    def test_group_moved_by_one_site_in_the_nested_array_fails_on_its_centroid(self):
        result = self.check("nested_group_a_moved", *NESTED_OPTIONS, top=NESTED_TOP)
        self.assertFails(result, "centroid more than 5 nm from the array centre: worst group A at 6000.0 nm",
                         top=NESTED_TOP)
        self.assertIn("worst offset: group A, 6000.0 nm", result.stdout)

    def test_array_cell_not_under_the_top_fails(self):
        self.assertFails(self.check("nested_array_unplaced", *NESTED_OPTIONS, top=NESTED_TOP),
                         "nested_case holds no hr_gm_array", top=NESTED_TOP)
        self.assertFails(self.check("nested_clean", "--array", "rx_q", top=NESTED_TOP),
                         "the layout has no cell rx_q", top=NESTED_TOP)

    def test_array_cell_placed_twice_fails(self):
        self.assertFails(self.check("nested_array_twice", *NESTED_OPTIONS, top=NESTED_TOP),
                         "hr_gm_array is placed 2 times under nested_case, not once", top=NESTED_TOP)

    # ----------------------------------------------------------------------------------------------
    # Inputs that cannot be judged
    # ----------------------------------------------------------------------------------------------

    def test_garbled_gds_fails(self):
        result = self.check("garbled")
        self.assertFails(result, "cannot read ")
        self.assertIn("garbled.gds: Unexpected end-of-file", result.stdout)

    def test_missing_gds_fails(self):
        self.assertFails(self.check("absent"), "no GDS file ")

    def test_file_that_is_not_a_gds_fails(self):
        result = run_checker(SMALL_MAP, ARRAY_CELL, SMALL_MAP)
        self.assertFails(result, "small.json is not a GDS file")

    def test_missing_top_cell_fails(self):
        self.assertFails(self.check("clean", top="rx_i"), "has no cell rx_i", top="rx_i")

    def test_array_without_sites_fails(self):
        self.assertFails(self.check("no_site"), "hr_gm_array holds no site")

    def test_garbled_or_missing_site_map_fails(self):
        self.assertFails(self.check("clean", sizing=os.path.join(SITE_MAPS, "garbled.json")), "is not JSON")
        self.assertFails(self.check("clean", sizing=os.path.join(self.work, "absent.json")),
                         "cannot read the sizing file")
        without = {key: value for key, value in self.small_map().items() if key != "rows"}
        self.assertFails(self.check("clean", sizing=self.write_map("no_rows.json", without)),
                         "has no whole rows of 1 or more")


if __name__ == "__main__":
    unittest.main()
