# ==================================================================================================
# klayout_lvs.py
# LVS gate running the kit's KLayout deck
# ==================================================================================================

import argparse
import concurrent.futures
import glob
import os
import re
import shutil
import signal
import subprocess
import sys
import threading

DECK_IN_PDK        = "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
MATCH_STATEMENT    = "INFO : Congratulations! Netlists match."
MISMATCH_STATEMENT = "ERROR : Netlists don't match"
KIT_MOS_MODELS     = frozenset({"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"})
KIT_CAP_MODELS     = frozenset({"cap_cmim"})
KIT_RES_MODELS     = frozenset({"rppd", "rsil", "rhigh"})

# SPICE letter the deck reads each kit model under
DEVICE_LETTERS = {**{model: "M" for model in KIT_MOS_MODELS},
                  **{model: "C" for model in KIT_CAP_MODELS},
                  **{model: "R" for model in KIT_RES_MODELS}}

# Keep cell names plain. The deck names its log and database after the layout file up to its first
# dot, and the cell name becomes a folder name.
CELL_NAME = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_-]*\Z")

# Reason text
REASON_NAMES_SHOWN    = 4
REASON_MESSAGES_SHOWN = 3
REASON_MAX_CHARS      = 400

# KLayout prefixes a script error with the script's path ("ERROR: In PATH: ").
DECK_PATH_PREFIX = re.compile(r"^ERROR:\s*(In \S+: )?")


# --------------------------------------------------------------------------------------------------
# Running decks
# --------------------------------------------------------------------------------------------------

# Keep the running decks so that an interrupted gate can end them. Each deck runs in a session of
# its own and does not see the terminal's signals.
running_decks = set()
running_decks_lock = threading.Lock()
gate_interrupted = threading.Event()


def end_deck(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()


class CheckFailure(Exception):
    """A cell that cannot be checked or does not match, with the reason as its text."""


# --------------------------------------------------------------------------------------------------
# Netlist form
# --------------------------------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with their '+' continuations: (first physical index, joined text)."""
    lines = text.splitlines()
    result = []
    for index, line in enumerate(lines):
        if line.startswith("+") and result:
            first, joined = result[-1]
            result[-1] = (first, joined + " " + line[1:])
        else:
            result.append((index, line))
    return lines, result


def defined_subcircuits(statements):
    """Names, in lower case, of the subcircuits the statements define."""
    defined = set()
    for _, statement in statements:
        words = statement.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            defined.add(words[1].lower())
    return defined


def called_subcircuit(statement):
    """The subcircuit an X call names, its last positional word as written, or None."""
    words = statement.split()
    if not words or words[0][0] not in "Xx":
        return None
    positional = [word for word in words if "=" not in word]
    if len(positional) < 2:
        return None
    return positional[-1]


def subcircuit_calls(statements, file_cell):
    """(calling subcircuit, called subcircuit as written) of each X call, in order. A call outside
    any .subckt is named after the file's cell."""
    calls = []
    caller = file_cell
    for _, statement in statements:
        words = statement.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2:
            caller = words[1]
        elif keyword == ".ends":
            caller = file_cell
        else:
            called = called_subcircuit(statement)
            if called is not None:
                calls.append((caller, called))
    return calls


def read_netlist(path):
    with open(path, encoding="utf-8", errors="surrogateescape") as handle:
        return handle.read()


def with_called_netlists(text, cell, folder):
    """The cell's netlist text with the netlists of the subcircuits it calls ahead of it, and the
    names of the files added.

    An X call to a subcircuit that no text read so far defines, and that is not a kit device the
    deck form rewrites, is resolved from NAME.spice in the folder, the other cells' files, and so
    on for what that file calls in turn. Each file is added once, after the files it needs. The
    deck reads a call to an undefined subcircuit as an empty cell, so a subcircuit defined nowhere
    fails here, as does a file that does not define the subcircuit it is named after or defines one
    that is already defined."""
    defined = defined_subcircuits(logical_lines(text)[1])
    if cell.lower() not in defined:
        raise CheckFailure(f"netlist defines no .subckt {cell}")

    added = []  # (file name, text) in the order they go ahead of the cell's text

    def resolve(file_text, file_cell):
        for caller, called in subcircuit_calls(logical_lines(file_text)[1], file_cell):
            name = called.lower()
            if name in defined or name in DEVICE_LETTERS:
                continue
            # The file named as the call is written, else in lower case, as names are
            # case-insensitive in SPICE.
            files = [stem + ".spice" for stem in dict.fromkeys((called, name))
                     if CELL_NAME.match(stem) and os.path.isfile(os.path.join(folder, stem + ".spice"))]
            if not files:
                raise CheckFailure(f"{caller} calls {called}, which no netlist defines")
            called_text = read_netlist(os.path.join(folder, files[0]))
            called_defined = defined_subcircuits(logical_lines(called_text)[1])
            if name not in called_defined:
                raise CheckFailure(f"{caller} calls {called}, and {files[0]} defines no .subckt {called}")
            again = sorted(called_defined & defined)
            if again:
                raise CheckFailure(f"{files[0]}, called by {caller}, defines {', '.join(again)} again")
            defined.update(called_defined)
            resolve(called_text, called)
            added.append((files[0], called_text))

    resolve(text, cell)
    if not added:
        return text, []
    parts = [added_text if added_text.endswith("\n") else added_text + "\n" for _, added_text in added]
    return "".join(parts) + text, [file_name for file_name, _ in added]


def deck_form(text, cell):
    """The netlist in the form the deck reads, and the count of rewritten lines."""
    lines, statements = logical_lines(text)

    # Subcircuits
    defined = defined_subcircuits(statements)
    if cell.lower() not in defined:
        raise CheckFailure(f"netlist defines no .subckt {cell}")

    # Rewrite X calls to kit models as M, C or R devices. The deck reads an X call as a call to an
    # undefined, empty subcircuit, and simplify purges it together with the emptied cell.
    rewritten = 0
    for first, statement in statements:
        called = called_subcircuit(statement)
        if called is None:
            continue
        model = called.lower()
        if model in DEVICE_LETTERS and model not in defined:
            # Prefix the letter to the instance name, as the kit's xschem lvs_format does, so that
            # XMN keeps its name in the deck's reports.
            lines[first] = DEVICE_LETTERS[model] + lines[first]
            rewritten += 1
    return "\n".join(lines) + "\n", rewritten


# --------------------------------------------------------------------------------------------------
# Lvsdb reader
# --------------------------------------------------------------------------------------------------

LVSDB_TOKEN = re.compile(
    r"""\s+|,|\#[^\n]*|(?P<open>\()|(?P<close>\))"""
    r"""|(?P<quoted>'(?:[^'\\]|\\.)*'|"(?:[^"\\]|\\.)*")"""
    r"""|(?P<word>[^\s,()'"]+)""",
    re.S,
)
ESCAPE = re.compile(r"\\(.)", re.S)

STATUS_WORDS = {
    "1": "match", "match": "match",
    "W": "warning", "warning": "warning",
    "0": "mismatch", "mismatch": "mismatch",
    "X": "nomatch", "nomatch": "nomatch",
    "S": "skipped", "skipped": "skipped",
}
MATCHED = ("match", "warning")


class Group:
    """A bracket KEY(child ...) of the lvsdb text, with the key '' for a bare bracket."""

    def __init__(self, key):
        self.key = key
        self.children = []

    def groups(self, *keys):
        return [child for child in self.children if isinstance(child, Group) and child.key in keys]

    def group(self, *keys):
        found = self.groups(*keys)
        return found[0] if found else None

    def words(self):
        return [child for child in self.children if isinstance(child, str)]


def parse_lvsdb(text):
    """The lvsdb text as a tree of Group and str. Raises ValueError on bad syntax."""
    root = Group("")
    stack = [root]
    pending = None
    position = 0
    while position < len(text):
        token = LVSDB_TOKEN.match(text, position)
        if token is None:
            raise ValueError(f"unexpected character at offset {position}")
        position = token.end()
        if token.group("open") is not None:
            group = Group(pending if pending is not None else "")
            if pending is not None:
                stack[-1].children.pop()
            stack[-1].children.append(group)
            stack.append(group)
            pending = None
            continue
        pending = None
        if token.group("close") is not None:
            if len(stack) == 1:
                raise ValueError(f"unbalanced ')' at offset {token.start()}")
            stack.pop()
        elif token.group("quoted") is not None:
            stack[-1].children.append(ESCAPE.sub(r"\1", token.group("quoted")[1:-1]))
        elif token.group("word") is not None:
            stack[-1].children.append(token.group("word"))
            pending = token.group("word")
    if len(stack) != 1:
        raise ValueError("unbalanced '(' at end of file")
    return root


def _pair_side(child):
    """One side of an xref pair: a name or id, or None for ()."""
    if isinstance(child, Group):
        return None
    return child


def _pair_status(pair):
    for child in pair.children[2:]:
        if isinstance(child, str) and child in STATUS_WORDS:
            return STATUS_WORDS[child]
    return "none"


def _named_objects(circuit):
    """Net and device names of one netlist circuit, by id."""
    names = {"net": {}, "device": {}}
    for kind, keys in (("net", ("N", "net")), ("device", ("D", "device"))):
        for item in circuit.groups(*keys):
            identifier = item.words()[:1]
            label = item.group("I", "name")
            if identifier and label is not None and label.words():
                names[kind][identifier[0]] = label.words()[0]
    return names


def _circuits_by_name(section):
    circuits = {}
    if section is not None:
        for circuit in section.groups("X", "circuit"):
            if circuit.words():
                circuits[circuit.words()[0]] = _named_objects(circuit)
    return circuits


def lvsdb_summary(text, cell):
    """Top circuit status (None when absent), error messages and unmatched objects of the lvsdb."""
    root = parse_lvsdb(text)
    xref = root.group("Z", "xref")
    if xref is None:
        raise ValueError("no cross-reference section")
    layout_names = _circuits_by_name(root.group("J", "layout"))
    schematic_names = _circuits_by_name(root.group("H", "reference"))
    summary = {"top_status": None, "errors": [], "unmatched": []}

    for pair in xref.groups("X", "circuit"):
        # Status and error log
        if len(pair.children) < 2:
            raise ValueError("circuit pair without two sides")
        layout_circuit = _pair_side(pair.children[0])
        schematic_circuit = _pair_side(pair.children[1])
        status = _pair_status(pair)
        for side in (layout_circuit, schematic_circuit):
            if side is not None and side.lower() == cell.lower():
                summary["top_status"] = status
        log = pair.group("L", "log")
        for entry in log.groups("M", "entry") if log is not None else []:
            level = entry.words()[:1]
            description = entry.group("B", "description")
            if level and level[0] in ("E", "error") and description is not None:
                summary["errors"].append(" ".join(description.words()))

        # Unmatched circuit
        if status in MATCHED:
            continue
        if layout_circuit is None:
            summary["unmatched"].append(f"circuit {schematic_circuit} has no layout")
            continue
        if schematic_circuit is None:
            summary["unmatched"].append(f"circuit {layout_circuit} has no schematic")
            continue

        # Unmatched devices, nets and pins
        layout_side = layout_names.get(layout_circuit, {"net": {}, "device": {}})
        schematic_side = schematic_names.get(schematic_circuit, {"net": {}, "device": {}})
        details = []
        inner = pair.group("Z", "xref")
        for kind, keys, plural in (("device", ("D", "device"), "devices"),
                                   ("net", ("N", "net"), "nets"),
                                   ("pin", ("P", "pin"), "pins")):
            sides = {"layout": [], "schematic": []}
            for item in inner.groups(*keys) if inner is not None else []:
                if len(item.children) < 2 or _pair_status(item) in MATCHED:
                    continue
                for side, identifier, names in (("layout", _pair_side(item.children[0]), layout_side),
                                                ("schematic", _pair_side(item.children[1]), schematic_side)):
                    if identifier is not None:
                        sides[side].append(names.get(kind, {}).get(identifier))
            if sides["layout"] or sides["schematic"]:
                counts = []
                for side in ("layout", "schematic"):
                    named = [name for name in sides[side] if name][:REASON_NAMES_SHOWN]
                    shown = f" ({', '.join(named)})" if named else ""
                    counts.append(f"{side} {len(sides[side])}{shown}")
                details.append(f"unmatched {plural}: {', '.join(counts)}")
        summary["unmatched"].append("; ".join([f"circuit {layout_circuit} {status}"] + details))
    return summary


def mismatch_reason(summary):
    parts = list(summary["unmatched"])
    errors = summary["errors"]
    if not parts or summary["top_status"] in MATCHED:
        parts += errors[:REASON_MESSAGES_SHOWN]
        if len(errors) > REASON_MESSAGES_SHOWN:
            parts.append(f"+{len(errors) - REASON_MESSAGES_SHOWN} more errors")
    if summary["top_status"] is None:
        parts.insert(0, "cell absent from the cross-reference")
    return "; ".join(parts) if parts else "the lvsdb names no cause"


# --------------------------------------------------------------------------------------------------
# One cell
# --------------------------------------------------------------------------------------------------

def single_line(text):
    text = " ".join(str(text).split())
    if len(text) > REASON_MAX_CHARS:
        text = text[: REASON_MAX_CHARS - 3] + "..."
    return text


def deck_error_lines(output_path):
    """The deck's own ERROR lines from its console output, most specific first."""
    try:
        with open(output_path, errors="replace") as handle:
            lines = [line.strip() for line in handle]
    except OSError:
        return []
    errors = [DECK_PATH_PREFIX.sub("", line) for line in lines if line.startswith("ERROR:")]
    errors += [line.split("| ERROR", 1)[1].strip(" |") for line in lines if "| ERROR" in line]
    return errors


def environment_problem():
    """(problem, Python path, deck path); problem is None when the deck can run."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        return "PDK_ROOT is not set", None, None
    deck = os.path.join(pdk_root, DECK_IN_PDK)
    if not os.path.isfile(deck):
        return f"no LVS deck at $PDK_ROOT/{DECK_IN_PDK}", None, None
    python_exe = os.environ.get("PYTHON_EXE")
    if not python_exe:
        return "PYTHON_EXE is not set (the deck needs a Python with the klayout module)", None, None
    python_path = shutil.which(python_exe)
    if python_path is None:
        return f"PYTHON_EXE {python_exe} is not an executable", None, None
    if shutil.which("klayout") is None:
        return "klayout is not on PATH (the deck runs it)", None, None
    return None, python_path, deck


def check_cell(cell, options):
    """'match', or raises CheckFailure with the reason."""
    # Inputs
    if not CELL_NAME.match(cell):
        raise CheckFailure("cell name must be letters, digits, '_' or '-'")
    gds = os.path.join(options.gds, cell + ".gds")
    netlist = os.path.join(options.netlist, cell + ".spice")
    if not os.path.isfile(gds):
        raise CheckFailure(f"no GDS: {gds}")
    if not os.path.isfile(netlist):
        raise CheckFailure(f"no netlist: {netlist}")
    problem, python_exe, deck = environment_problem()
    if problem:
        raise CheckFailure(problem)

    # Remove the results of an earlier run so that they cannot stand in for this one. Only the
    # deck's and the gate's files go, because the folder belongs to the caller.
    run_dir = os.path.join(options.run_dir, cell)
    os.makedirs(run_dir, exist_ok=True)
    earlier = [cell + ".log", cell + ".lvsdb", cell + "_extracted.cir", cell + ".lvs.spice", "run_lvs.out"]
    earlier += glob.glob(os.path.join(glob.escape(run_dir), "lvs_run_*.log"))
    for name in earlier:
        try:
            os.remove(os.path.join(run_dir, name))
        except FileNotFoundError:
            pass

    # Netlist in the deck's form, with the other cells' netlists it calls
    text, added = with_called_netlists(read_netlist(netlist), cell, options.netlist)
    form, rewritten = deck_form(text, cell)
    deck_netlist = netlist
    if rewritten or added:
        deck_netlist = os.path.join(run_dir, cell + ".lvs.spice")
        with open(deck_netlist, "w", encoding="utf-8", errors="surrogateescape") as handle:
            handle.write(form)

    # Deck run
    command = [python_exe, deck, "--run_mode=deep",
               f"--layout={os.path.abspath(gds)}",
               f"--netlist={os.path.abspath(deck_netlist)}",
               f"--topcell={cell}",
               f"--run_dir={os.path.abspath(run_dir)}"]
    output_path = os.path.join(run_dir, "run_lvs.out")
    with open(output_path, "w") as output:
        # Start the deck in a session of its own so that a timeout can end it and the klayout
        # it started.
        with running_decks_lock:
            if gate_interrupted.is_set():
                raise CheckFailure("interrupted")
            process = subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=output,
                                       stderr=subprocess.STDOUT, start_new_session=True)
            running_decks.add(process)
        try:
            exit_code = process.wait(timeout=options.timeout)
        except subprocess.TimeoutExpired:
            end_deck(process)
            raise CheckFailure(f"timeout: no result after {options.timeout:g} s")
        finally:
            with running_decks_lock:
                running_decks.discard(process)

    if exit_code != 0:
        errors = deck_error_lines(output_path)
        detail = f": {errors[0]}" if errors else ""
        raise CheckFailure(f"deck failed with exit status {exit_code}{detail}")

    # Take the verdict from the deck's log statement, which covers compare and flag_missing_ports.
    # The lvsdb holds the compare status alone and can only confirm a match, since a netlist with
    # two pins swapped still matches there.
    log_path = os.path.join(run_dir, cell + ".log")
    lvsdb_path = os.path.join(run_dir, cell + ".lvsdb")
    try:
        with open(log_path, errors="replace") as handle:
            log = handle.read()
    except OSError:
        raise CheckFailure(f"deck wrote no log {cell}.log")
    said_match = MATCH_STATEMENT in log
    said_mismatch = MISMATCH_STATEMENT in log
    if said_match == said_mismatch:
        raise CheckFailure("deck wrote no result: its log has no single match statement")

    try:
        with open(lvsdb_path, errors="replace") as handle:
            summary = lvsdb_summary(handle.read(), cell)
    except OSError:
        raise CheckFailure(f"deck wrote no result {cell}.lvsdb")
    except ValueError as error:
        raise CheckFailure(f"cannot read {cell}.lvsdb: {error}")

    # Verdict
    if said_mismatch:
        raise CheckFailure(mismatch_reason(summary))
    if summary["top_status"] not in MATCHED or summary["errors"]:
        raise CheckFailure("log says match but the lvsdb does not: " + mismatch_reason(summary))
    return "match"


def verdict_line(cell, options):
    try:
        return True, f"lvs {cell} = {check_cell(cell, options)}"
    except CheckFailure as failure:
        return False, f"lvs {cell} = MISMATCH ({single_line(failure)})"
    except Exception as error:  # a gate that breaks must fail the cell, never pass it
        return False, f"lvs {cell} = MISMATCH (checker error: {single_line(repr(error))})"


# --------------------------------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------------------------------

def positive_number(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError("must be greater than 0")
    return value


def positive_count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError("must be 1 or more")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="KLayout LVS gate for IHP SG13G2 cells.",
        epilog="Each cell runs the kit's deck (run_lvs.py under $PDK_ROOT) in a process of its own, "
               "with $PYTHON_EXE, a Python with the klayout module, and the klayout found on PATH. "
               "The gate prints one line per cell, 'lvs CELL = match' or 'lvs CELL = MISMATCH (reason)'. "
               "It exits with 1 when any cell does not match and with 2 on a usage error.")
    parser.add_argument("--gds", required=True, help="folder holding CELL.gds")
    parser.add_argument("--netlist", required=True, help="folder holding CELL.spice")
    parser.add_argument("--run-dir", required=True, help="folder for the deck's runs, one subfolder per cell")
    parser.add_argument("--jobs", type=positive_count, default=2, help="deck runs at once (default 2)")
    parser.add_argument("--timeout", type=positive_number, default=600.0,
                        help="seconds one cell may take before it fails (default 600)")
    parser.add_argument("cells", nargs="+", metavar="CELL",
                        help="cell to check, read from GDS/CELL.gds and NETLIST/CELL.spice")
    options = parser.parse_args(argv)

    # A terminated gate ends its decks too, as an interrupted one does.
    signal.signal(signal.SIGTERM, lambda signum, frame: sys.exit(128 + signum))

    # Cells in parallel, lines in order
    all_match = True
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs)
    futures = []
    try:
        futures = [pool.submit(verdict_line, cell, options) for cell in options.cells]
        for future in futures:
            matched, line = future.result()
            all_match = all_match and matched
            print(line, flush=True)
    except BaseException:
        for future in futures:
            future.cancel()
        with running_decks_lock:
            gate_interrupted.set()
            for process in list(running_decks):
                end_deck(process)
        raise
    finally:
        pool.shutdown(wait=True)
    return 0 if all_match else 1


if __name__ == "__main__":
    sys.exit(main())
