# ==================================================================================================
# test_klayout_lvs.py
# Tests of the KLayout LVS gate
# ==================================================================================================

import os
import shutil
import subprocess
import sys
import tempfile
import textwrap
import time
import unittest

import klayout_lvs

REPO            = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECKER         = os.path.join(REPO, "checks", "klayout_lvs.py")
CASES           = os.path.join(REPO, "tests", "cases", "lvs")
CHECKER_LIMIT_S = 120


def run_checker(gds, netlist, run_dir, cells, *options, env=None):
    command = [sys.executable, CHECKER, "--gds", gds, "--netlist", netlist,
               "--run-dir", run_dir, *options, *cells]
    return subprocess.run(command, capture_output=True, text=True, env=env,
                          timeout=CHECKER_LIMIT_S, stdin=subprocess.DEVNULL)


# --------------------------------------------------------------------------------------------------
# Kit deck
# --------------------------------------------------------------------------------------------------

class KitDeckTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        missing = [name for name in ("PDK_ROOT", "PYTHON_EXE") if not os.environ.get(name)]
        if shutil.which("klayout") is None:
            missing.append("klayout on PATH")
        if missing:
            raise RuntimeError("the kit deck tests need " + ", ".join(missing))

        # Test cells
        cls.work = tempfile.mkdtemp(prefix="lvs_test_")
        cls.gds = os.path.join(cls.work, "gds")
        os.makedirs(cls.gds)
        env = dict(os.environ, KLAYOUT_PATH=os.path.join(
            os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
        made = subprocess.run(
            ["klayout", "-zz", "-r", os.path.join(CASES, "make_case.py"), "-rd", "out=" + cls.gds],
            capture_output=True, text=True, env=env, timeout=CHECKER_LIMIT_S)
        for cell in ("lvs_nmos", "lvs_nmos_plaintap", "lvs_passives"):
            if not os.path.isfile(os.path.join(cls.gds, cell + ".gds")):
                raise RuntimeError(f"make_case.py drew no {cell}.gds: {made.stdout}{made.stderr}")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.work, ignore_errors=True)

    def check(self, case, *cells):
        run_dir = os.path.join(self.work, "run_" + case)
        result = run_checker(self.gds, os.path.join(CASES, case), run_dir, cells or ("lvs_nmos",))
        return result, run_dir

    def assertMismatch(self, result, cell, reason_part):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        line = result.stdout.strip()
        self.assertTrue(line.startswith(f"lvs {cell} = MISMATCH ("), line)
        self.assertIn(reason_part, line)

    def test_matching_netlists_pass_two_at_once(self):
        result, run_dir = self.check("match", "lvs_nmos", "lvs_nmos_plaintap")
        self.assertEqual(result.stdout.splitlines(),
                         ["lvs lvs_nmos = match", "lvs lvs_nmos_plaintap = match"], result.stderr)
        self.assertEqual(result.returncode, 0)
        with open(os.path.join(run_dir, "lvs_nmos", "lvs_nmos.lvs.spice")) as handle:
            self.assertIn("MXMN d g s sub sg13_lv_nmos", handle.read())

    def test_wrong_width_fails(self):
        result, _ = self.check("wrong_width")
        self.assertMismatch(result, "lvs_nmos", "XMN")

    def test_cmim_and_rppd_match_as_c_and_r_devices(self):
        result, run_dir = self.check("match", "lvs_passives")
        self.assertEqual(result.stdout, "lvs lvs_passives = match\n", result.stderr)
        self.assertEqual(result.returncode, 0)
        with open(os.path.join(run_dir, "lvs_passives", "lvs_passives.lvs.spice")) as handle:
            form = handle.read()
        self.assertIn("\nCXCC1 plus minus cap_cmim w=3u l=3u", form)
        self.assertIn("\nRXRR1 a b sub rppd w=0.5u l=0.5u", form)

    def test_a_wrong_cmim_length_and_rppd_width_fail(self):
        result, _ = self.check("wrong_width", "lvs_passives")
        self.assertMismatch(result, "lvs_passives", "unmatched devices: layout 2, schematic 2 (XCC1, XRR1)")

    def test_swapped_pins_fail(self):
        # The lvsdb holds a matching circuit here, and only the deck's log statement reports the
        # mismatch because it includes flag_missing_ports.
        result, _ = self.check("pins_swapped")
        self.assertMismatch(result, "lvs_nmos", "Port mismatch")

    def test_tap_as_wire_fails_against_ptap1_pcell(self):
        result, _ = self.check("tap_as_wire")
        self.assertMismatch(result, "lvs_nmos", "unmatched devices: layout 2, schematic 1")

    def test_garbled_netlist_fails(self):
        result, _ = self.check("garbled")
        self.assertMismatch(result, "lvs_nmos", "deck failed with exit status 1")


# --------------------------------------------------------------------------------------------------
# Missing inputs
# --------------------------------------------------------------------------------------------------

class MissingInputTest(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.mkdtemp(prefix="lvs_test_")
        self.addCleanup(shutil.rmtree, self.work, True)
        self.empty = os.path.join(self.work, "empty")
        self.gds = os.path.join(self.work, "gds")
        os.makedirs(self.empty)
        os.makedirs(self.gds)
        # Any file stands in for a GDS, since the inputs are checked before the deck runs.
        open(os.path.join(self.gds, "lvs_nmos.gds"), "wb").close()

    def test_missing_netlist_fails(self):
        result = run_checker(self.gds, self.empty, os.path.join(self.work, "run"), ["lvs_nmos"])
        self.assertEqual(result.returncode, 1)
        self.assertRegex(result.stdout, r"^lvs lvs_nmos = MISMATCH \(no netlist: .*lvs_nmos\.spice\)\n$")

    def test_missing_gds_fails(self):
        result = run_checker(self.empty, os.path.join(CASES, "match"),
                             os.path.join(self.work, "run"), ["lvs_nmos"])
        self.assertEqual(result.returncode, 1)
        self.assertRegex(result.stdout, r"^lvs lvs_nmos = MISMATCH \(no GDS: .*lvs_nmos\.gds\)\n$")

    def test_one_failure_fails_the_run_and_every_cell_gets_a_line(self):
        result = run_checker(self.gds, self.empty, os.path.join(self.work, "run"),
                             ["lvs_nmos", "other_cell"])
        self.assertEqual(result.returncode, 1)
        self.assertEqual([line.split(" = ")[0] for line in result.stdout.splitlines()],
                         ["lvs lvs_nmos", "lvs other_cell"])


# --------------------------------------------------------------------------------------------------
# Stub deck
# --------------------------------------------------------------------------------------------------

STUB_DECK = textwrap.dedent('''\
    import argparse, os, subprocess, sys
    parser = argparse.ArgumentParser()
    for option in ("--run_mode", "--layout", "--netlist", "--topcell", "--run_dir"):
        parser.add_argument(option)
    args = parser.parse_args()
    mode = os.environ["STUB_DECK_MODE"]
    os.makedirs(args.run_dir, exist_ok=True)
    stem = os.path.basename(args.layout).split(".")[0]
    def write(name, text):
        with open(os.path.join(args.run_dir, name), "w") as handle:
            handle.write(text)
    write("argv.txt", "\\n".join(sys.argv[1:]))
    if mode == "crash":
        print("ERROR: In deck.lvs: stub failure")
        sys.exit(3)
    if mode == "sleep":
        child = subprocess.Popen(["sleep", "60"])
        write("child.pid", str(child.pid))
        child.wait()
    if mode in ("match", "no_lvsdb", "disagree"):
        write(stem + ".log", "INFO : Congratulations! Netlists match.\\n")
    if mode == "unreadable":
        write(stem + ".log", "ERROR : Netlists don't match\\n")
    if mode == "match":
        write(stem + ".lvsdb", "#%lvsdb-klayout\\nJ(X(lvs_nmos))\\nH(X(LVS_NMOS))\\nZ(X(lvs_nmos LVS_NMOS 1 Z()))\\n")
    if mode == "disagree":
        write(stem + ".lvsdb", "#%lvsdb-klayout\\nJ(X(lvs_nmos))\\nH(X(LVS_NMOS))\\nZ(X(lvs_nmos LVS_NMOS X Z()))\\n")
    if mode == "unreadable":
        write(stem + ".lvsdb", "#%lvsdb-klayout\\nZ(X(lvs_nmos (\\n")
''')


class StubDeckTest(unittest.TestCase):
    """The checker's decisions, with a stub in the deck's place."""

    def setUp(self):
        self.work = tempfile.mkdtemp(prefix="lvs_test_")
        self.addCleanup(shutil.rmtree, self.work, True)

        # Stub deck in a stub kit
        pdk_root = os.path.join(self.work, "pdk")
        deck = os.path.join(pdk_root, klayout_lvs.DECK_IN_PDK)
        os.makedirs(os.path.dirname(deck))
        with open(deck, "w") as handle:
            handle.write(STUB_DECK)

        # Stub klayout on PATH
        bin_dir = os.path.join(self.work, "bin")
        os.makedirs(bin_dir)
        stub_klayout = os.path.join(bin_dir, "klayout")
        with open(stub_klayout, "w") as handle:
            handle.write("#!/bin/sh\nexit 0\n")
        os.chmod(stub_klayout, 0o755)

        self.env = dict(os.environ, PDK_ROOT=pdk_root, PYTHON_EXE=sys.executable,
                        PATH=bin_dir + os.pathsep + os.environ.get("PATH", ""))

        self.gds = os.path.join(self.work, "gds")
        os.makedirs(self.gds)
        open(os.path.join(self.gds, "lvs_nmos.gds"), "wb").close()
        self.run_dir = os.path.join(self.work, "run")

    def check(self, mode, *options, env=None):
        env = dict(env or self.env, STUB_DECK_MODE=mode)
        return run_checker(self.gds, os.path.join(CASES, "match"), self.run_dir,
                           ["lvs_nmos"], *options, env=env)

    def assertFails(self, result, reason_part):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertTrue(result.stdout.startswith("lvs lvs_nmos = MISMATCH ("), result.stdout)
        self.assertIn(reason_part, result.stdout)

    def test_match_and_the_deck_command_line(self):
        result = self.check("match")
        self.assertEqual(result.stdout, "lvs lvs_nmos = match\n", result.stderr)
        self.assertEqual(result.returncode, 0)
        with open(os.path.join(self.run_dir, "lvs_nmos", "argv.txt")) as handle:
            argv = handle.read().splitlines()
        run_dir = os.path.join(os.path.abspath(self.run_dir), "lvs_nmos")
        self.assertEqual(argv, [
            "--run_mode=deep",
            "--layout=" + os.path.abspath(os.path.join(self.gds, "lvs_nmos.gds")),
            "--netlist=" + os.path.join(run_dir, "lvs_nmos.lvs.spice"),
            "--topcell=lvs_nmos",
            "--run_dir=" + run_dir,
        ])

    def test_stale_result_is_not_reused(self):
        self.assertEqual(self.check("match").returncode, 0)
        self.assertFails(self.check("silent"), "deck wrote no log")

    def test_deck_crash_fails(self):
        self.assertFails(self.check("crash"), "deck failed with exit status 3: stub failure")

    def test_log_without_lvsdb_fails(self):
        self.assertFails(self.check("no_lvsdb"), "deck wrote no result lvs_nmos.lvsdb")

    def test_log_match_with_lvsdb_mismatch_fails(self):
        self.assertFails(self.check("disagree"), "log says match but the lvsdb does not")

    def test_unreadable_lvsdb_fails(self):
        self.assertFails(self.check("unreadable"), "cannot read lvs_nmos.lvsdb")

    def test_timeout_fails_and_ends_the_deck(self):
        started = time.monotonic()
        result = self.check("sleep", "--timeout", "1")
        self.assertLess(time.monotonic() - started, 30)
        self.assertFails(result, "timeout: no result after 1 s")

        # Deck's child process ended
        with open(os.path.join(self.run_dir, "lvs_nmos", "child.pid")) as handle:
            child = int(handle.read())
        deadline = time.monotonic() + 5
        while time.monotonic() < deadline:
            try:
                with open(f"/proc/{child}/stat") as handle:
                    state = handle.read().rsplit(")", 1)[1].split()[0]
            except FileNotFoundError:
                break
            if state == "Z":
                break
            time.sleep(0.1)
        else:
            self.fail("the deck's child process outlived the timeout")

    def test_missing_pdk_root_fails(self):
        env = {key: value for key, value in self.env.items() if key != "PDK_ROOT"}
        self.assertFails(self.check("match", env=env), "PDK_ROOT is not set")

    def test_missing_python_exe_fails(self):
        env = {key: value for key, value in self.env.items() if key != "PYTHON_EXE"}
        self.assertFails(self.check("match", env=env), "PYTHON_EXE is not set")


# --------------------------------------------------------------------------------------------------
# Netlist form and lvsdb reader
# --------------------------------------------------------------------------------------------------

class DeckFormTest(unittest.TestCase):
    def test_x_calls_to_kit_mos_become_m(self):
        text = textwrap.dedent("""\
            .subckt mixer_switch rf bb lo lob vdd vss
            XMN bb lo rf vss sg13_lv_nmos w=64u l=0.13u ng=16 m=1
            XMP bb lob rf vdd
            + sg13_lv_pmos w=32u l=0.13u ng=8 m=1
            XBUF rf bb buffer
            .ends
            """)
        form, rewritten = klayout_lvs.deck_form(text, "mixer_switch")
        self.assertEqual(rewritten, 2)
        self.assertIn("\nMXMN bb lo rf vss sg13_lv_nmos", form)
        self.assertIn("\nMXMP bb lob rf vdd\n+ sg13_lv_pmos", form)
        self.assertIn("\nXBUF rf bb buffer\n", form)

    def test_x_calls_to_kit_cmim_and_rppd_become_c_and_r(self):
        text = textwrap.dedent("""\
            .subckt mixer_path bb cp rpn vss
            XCCS1 bb vss cap_cmim w=70u l=71.43u m=1
            XRR0 rpn n0 vss rppd w=0.5u l=0.5u b=0 m=1
            XRR1 rpn n1 vss
            + rppd w=1u l=0.5u b=0 m=1
            XOTHER bb cp rpn cap_cmim_wrapper
            .ends
            """)
        form, rewritten = klayout_lvs.deck_form(text, "mixer_path")
        self.assertEqual(rewritten, 3)
        self.assertIn("\nCXCCS1 bb vss cap_cmim w=70u", form)
        self.assertIn("\nRXRR0 rpn n0 vss rppd w=0.5u", form)
        self.assertIn("\nRXRR1 rpn n1 vss\n+ rppd w=1u", form)
        self.assertIn("\nXOTHER bb cp rpn cap_cmim_wrapper\n", form)

    def test_locally_defined_model_stays_a_call(self):
        text = ".subckt sg13_lv_nmos d g s b\n.ends\n.subckt top a b\nX1 a b a b sg13_lv_nmos\n.ends\n"
        self.assertEqual(klayout_lvs.deck_form(text, "top")[1], 0)

    def test_netlist_without_the_cell_fails(self):
        with self.assertRaisesRegex(klayout_lvs.CheckFailure, "no .subckt top"):
            klayout_lvs.deck_form(".subckt other a\n.ends\n", "top")


class LvsdbReaderTest(unittest.TestCase):
    SWAPPED_PINS = textwrap.dedent("""\
        #%lvsdb-klayout
        J(
         X(lvs_nmos
          N(1 I(g) R(l8 (0 0) (10 10)))
         )
        )
        H(
         X(LVS_NMOS
          N(1 I(D))
          D(1 sg13_lv_nmos I(XMN) E(W 2))
         )
        )
        Z(
         X(lvs_nmos LVS_NMOS 1
          L(
           M(E B('Port mismatch \\'d\\' vs. \\'G\\''))
          )
          Z(
           N(1 1 1)
           D(1 1 1)
          )
         )
        )
        """)

    def test_log_entries_are_read_beside_a_matching_status(self):
        summary = klayout_lvs.lvsdb_summary(self.SWAPPED_PINS, "lvs_nmos")
        self.assertEqual(summary["top_status"], "match")
        self.assertEqual(summary["errors"], ["Port mismatch 'd' vs. 'G'"])
        self.assertEqual(klayout_lvs.mismatch_reason(summary), "Port mismatch 'd' vs. 'G'")

    def test_unmatched_objects_are_named(self):
        text = self.SWAPPED_PINS.replace("LVS_NMOS 1", "LVS_NMOS X").replace(
            "N(1 1 1)\n   D(1 1 1)", "N(1 () 0)\n   D(() 1 0)")
        summary = klayout_lvs.lvsdb_summary(text, "lvs_nmos")
        self.assertEqual(summary["top_status"], "nomatch")
        self.assertEqual(summary["unmatched"], [
            "circuit lvs_nmos nomatch; unmatched devices: layout 0, schematic 1 (XMN); "
            "unmatched nets: layout 1 (g), schematic 0"])

    def test_bad_syntax_is_an_error(self):
        with self.assertRaises(ValueError):
            klayout_lvs.lvsdb_summary("Z(X(a b 1)", "a")


if __name__ == "__main__":
    unittest.main()
