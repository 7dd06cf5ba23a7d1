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
# Built rx_i
# --------------------------------------------------------------------------------------------------

BUILD_GDS     = os.path.join(REPO, "build", "gds")
BUILD_NETLIST = os.path.join(REPO, "build", "netlist")
RX_I_FILES    = [os.path.join(BUILD_GDS, "rx_i.gds")] + [
    os.path.join(BUILD_NETLIST, cell + ".spice") for cell in ("rx_i", "mixer_path", "rp_bank", "hr_gm_array")]


class BuiltRxTest(unittest.TestCase):
    """The kit deck on the built rx_i, whose netlist calls mixer_path, rp_bank and hr_gm_array from
    their own files. The run takes about 15 s."""

    @classmethod
    def setUpClass(cls):
        missing = [name for name in ("PDK_ROOT", "PYTHON_EXE") if not os.environ.get(name)]
        if shutil.which("klayout") is None:
            missing.append("klayout on PATH")
        missing += [path for path in RX_I_FILES if not os.path.isfile(path)]
        if missing:
            raise RuntimeError("the built rx_i test needs " + ", ".join(missing) + " (make all)")

    def setUp(self):
        self.work = tempfile.mkdtemp(prefix="lvs_test_")
        self.addCleanup(shutil.rmtree, self.work, True)

    def test_rx_i_matches_with_the_called_cells_netlists(self):
        result = run_checker(BUILD_GDS, BUILD_NETLIST, self.work, ["rx_i"])
        self.assertEqual(result.stdout, "lvs rx_i = match\n", result.stderr)
        self.assertEqual(result.returncode, 0)
        with open(os.path.join(self.work, "rx_i", "rx_i.lvs.spice")) as handle:
            form = handle.read()
        for cell in ("mixer_path", "rp_bank", "hr_gm_array", "rx_bias"):
            self.assertEqual(form.lower().count(f".subckt {cell} "), 1, cell)
        self.assertLess(form.index(".subckt hr_gm_array "), form.index(".subckt rx_i "))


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

    def write_netlists(self, **texts):
        folder = os.path.join(self.work, "netlist")
        os.makedirs(folder, exist_ok=True)
        for cell, text in texts.items():
            with open(os.path.join(folder, cell + ".spice"), "w") as handle:
                handle.write(text)
        return folder

    def test_called_netlist_goes_ahead_into_the_run_folder(self):
        # unit.spice holds no kit call to rewrite, so the file is written for the added text alone.
        folder = self.write_netlists(lvs_nmos=".subckt lvs_nmos d g s\nX1 d g s unit\n.ends\n",
                                     unit=".subckt unit a b c\nR1 a b 1k\nR2 b c 1k\n.ends\n")
        result = run_checker(self.gds, folder, self.run_dir, ["lvs_nmos"],
                             env=dict(self.env, STUB_DECK_MODE="match"))
        self.assertEqual(result.stdout, "lvs lvs_nmos = match\n", result.stderr)
        run_dir = os.path.join(os.path.abspath(self.run_dir), "lvs_nmos")
        with open(os.path.join(run_dir, "argv.txt")) as handle:
            self.assertIn("--netlist=" + os.path.join(run_dir, "lvs_nmos.lvs.spice"), handle.read().splitlines())
        with open(os.path.join(run_dir, "lvs_nmos.lvs.spice")) as handle:
            self.assertEqual(handle.read(), ".subckt unit a b c\nR1 a b 1k\nR2 b c 1k\n.ends\n"
                                            ".subckt lvs_nmos d g s\nX1 d g s unit\n.ends\n")

    def test_subcircuit_defined_nowhere_fails_before_the_deck_runs(self):
        folder = self.write_netlists(lvs_nmos=".subckt lvs_nmos d g s\nX1 d g s mixer_path\n.ends\n")
        result = run_checker(self.gds, folder, self.run_dir, ["lvs_nmos"],
                             env=dict(self.env, STUB_DECK_MODE="match"))
        self.assertFails(result, "(lvs_nmos calls mixer_path, which no netlist defines)")
        self.assertFalse(os.path.exists(os.path.join(self.run_dir, "lvs_nmos", "argv.txt")))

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


class CalledNetlistTest(unittest.TestCase):
    """Netlists of called subcircuits, read from the other cells' files beside the cell's."""

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="lvs_test_")
        self.addCleanup(shutil.rmtree, self.folder, True)

    def write(self, cell, text):
        with open(os.path.join(self.folder, cell + ".spice"), "w") as handle:
            handle.write(textwrap.dedent(text))

    def resolve(self, cell):
        with open(os.path.join(self.folder, cell + ".spice")) as handle:
            text = handle.read()
        return klayout_lvs.with_called_netlists(text, cell, self.folder)

    def test_stand_alone_netlist_is_kept_as_it_is(self):
        text = ".subckt unit a b\nXMN a b a b sg13_lv_nmos w=1u l=0.13u\n.ends\n" \
               ".subckt top a b\nX1 a b unit\n.ends\n"
        self.assertEqual(klayout_lvs.with_called_netlists(text, "top", self.folder), (text, []))

    def test_call_resolved_from_the_sibling_file_ahead_of_the_cell(self):
        self.write("path", """\
            .subckt path a b
            XMN a b a b sg13_lv_nmos w=1u l=0.13u
            .ends path""")
        self.write("top", """\
            .subckt top a b
            X1 a b
            + path
            .ends top
            """)
        form, added = self.resolve("top")
        self.assertEqual(added, ["path.spice"])
        self.assertEqual(form, ".subckt path a b\nXMN a b a b sg13_lv_nmos w=1u l=0.13u\n.ends path\n"
                               ".subckt top a b\nX1 a b\n+ path\n.ends top\n")

    def test_two_level_chain_puts_each_file_after_the_files_it_calls(self):
        self.write("leaf", ".subckt leaf a\nXR a a a rppd w=1u l=1u\n.ends\n")
        self.write("mid", ".subckt mid a\nX1 a leaf\n.ends\n")
        self.write("top", ".subckt top a\nX1 a mid\n.ends\n")
        form, added = self.resolve("top")
        self.assertEqual(added, ["leaf.spice", "mid.spice"])
        self.assertEqual(form, ".subckt leaf a\nXR a a a rppd w=1u l=1u\n.ends\n"
                               ".subckt mid a\nX1 a leaf\n.ends\n"
                               ".subckt top a\nX1 a mid\n.ends\n")

    def test_subcircuit_called_twice_is_added_once(self):
        # leaf is called twice by top, once as LEAF, and once more by mid; helper, defined in
        # mid.spice, is not read from its own file.
        self.write("leaf", ".subckt leaf a\n.ends\n")
        self.write("helper", ".subckt helper a\n.ends\n")
        self.write("mid", ".subckt helper a\n.ends\n.subckt mid a\nX1 a leaf\nX2 a helper\n.ends\n")
        self.write("top", ".subckt top a\nX1 a LEAF\nX2 a mid\nX3 a leaf\nX4 a helper\n.ends\n")
        form, added = self.resolve("top")
        self.assertEqual(added, ["leaf.spice", "mid.spice"])
        self.assertEqual(form.count(".subckt leaf"), 1)
        self.assertEqual(form.count(".subckt helper"), 1)

    def test_subcircuit_defined_nowhere_fails(self):
        self.write("top", ".subckt top a\nXPATH0 a b mixer_path\n.ends\n")
        with self.assertRaisesRegex(klayout_lvs.CheckFailure,
                                    r"^top calls mixer_path, which no netlist defines$"):
            self.resolve("top")

    def test_subcircuit_defined_nowhere_below_the_cell_fails_naming_its_caller(self):
        self.write("mid", ".subckt mid a\nX1 a gone\n.ends\n")
        self.write("top", ".subckt top a\nX1 a mid\n.ends\n")
        with self.assertRaisesRegex(klayout_lvs.CheckFailure, r"^mid calls gone, which no netlist defines$"):
            self.resolve("top")

    def test_sibling_file_without_its_subcircuit_fails(self):
        self.write("path", ".subckt path_old a\n.ends\n")
        self.write("top", ".subckt top a\nX1 a path\n.ends\n")
        with self.assertRaisesRegex(klayout_lvs.CheckFailure,
                                    r"^top calls path, and path\.spice defines no \.subckt path$"):
            self.resolve("top")

    def test_sibling_file_redefining_a_subcircuit_fails(self):
        # The deck stops on a circuit defined twice.
        self.write("path", ".subckt unit a\n.ends\n.subckt path a\nX1 a unit\n.ends\n")
        self.write("top", ".subckt unit a\n.ends\n.subckt top a\nX1 a path\n.ends\n")
        with self.assertRaisesRegex(klayout_lvs.CheckFailure, r"^path\.spice, called by top, defines unit again$"):
            self.resolve("top")

    def test_kit_device_call_is_not_resolved(self):
        # Files named after kit devices stay unread, as the deck form rewrites those calls.
        for model in ("sg13_lv_nmos", "cap_cmim", "rppd"):
            self.write(model, f".subckt {model} a b c d\n.ends\n")
        self.write("top", textwrap.dedent("""\
            .subckt top a b
            XMN a b a b sg13_lv_nmos w=1u l=0.13u
            XC a b cap_cmim w=3u l=3u
            XR a b b rppd w=0.5u l=0.5u
            .ends
            """))
        with open(os.path.join(self.folder, "top.spice")) as handle:
            text = handle.read()
        self.assertEqual(self.resolve("top"), (text, []))

    def test_cell_not_in_its_own_file_fails(self):
        self.write("other", ".subckt top a\n.ends\n")
        self.write("top", ".subckt other_top a\nX1 a other\n.ends\n")
        with self.assertRaisesRegex(klayout_lvs.CheckFailure, "no .subckt top"):
            self.resolve("top")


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
