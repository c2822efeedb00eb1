"""Decks of the whole-circuit command benches: the kit's corner, the cells and the project's files in one."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)", re.IGNORECASE)
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def inline(path, seen=()):
    """The file's lines with the project's includes read in and $ROOT set."""
    path = Path(path)
    if path in seen:
        raise ValueError(f"{path} includes itself")
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = INCLUDE.match(line)
        if match and (ROOT / match[1]).is_file():
            lines += inline(ROOT / match[1], (*seen, path))
        else:
            lines.append(line)
    return lines


def kit_cells(lines, netlist, from_netlist=False):
    """Subcircuits of the kit cells that the parents use and the cells' netlist lacks.

    With from_netlist, every kit cell must be in the netlist, where signoff gives it with its layout extracted.
    """
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text()))
    wanted = {name for line in lines if not line.lstrip().startswith("*") for name in KIT_CELL.findall(line)} - defined
    if not wanted:
        return []
    if from_netlist:
        raise SystemExit(f"the kit cells {', '.join(sorted(wanted))} are not among the bench's cells in {netlist}")
    try:
        kit = KIT_SPICE.read_text()
    except OSError as error:
        raise SystemExit(f"the kit's cell netlist cannot be read: {error}") from None
    found = []
    for name in sorted(wanted):
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", kit)
        if not match:
            raise SystemExit(f"{name} is not in {KIT_SPICE}")
        found += match[0].splitlines()
    return found


def corner():
    """The header, netlist and folder that signoff gives a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise SystemExit(f"{error.args[0]} is not set; run this bench through signoff") from None


def set_params(lines, params):
    """The lines with the named .param values replaced; each name must be there."""
    lines = list(lines)
    for name, value in params.items():
        pattern = re.compile(rf"(?i)(^\s*\.param\b.*?\s){re.escape(name)}\s*=\s*\S+")
        hits = [index for index, line in enumerate(lines) if pattern.search(line)]
        if len(hits) != 1:
            raise ValueError(f".param {name} is set {len(hits)} times in the deck, not once")
        lines[hits[0]] = pattern.sub(lambda match: f"{match[1]}{name}={value}", lines[hits[0]])
    return lines


def write(bench, folder, header, netlist, params=None, kit_from_netlist=False):
    """bench.sp after the corner's header and the cells, as run.sp in folder."""
    body = set_params(inline(ROOT / "benches" / f"{bench}.sp"), params or {})
    title, rest = body[0], body[1:]
    deck = [title, f".include {header}", f".include {netlist}", *kit_cells(rest, netlist, kit_from_netlist), *rest]
    path = folder / "run.sp"
    path.write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    return path


def run(*decks):
    """ngspice in batch mode, one process a deck in its own folder, all at once; returns the CPU seconds they took."""
    start = os.times()
    runs = []
    for deck in decks:
        log = open(deck.with_suffix(".log"), "w")
        runs.append((deck, log, subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT)))
    failures = []
    for deck, log, process in runs:
        code = process.wait()
        log.close()
        text = deck.with_suffix(".log").read_text(errors="replace")
        if code != 0 or re.search(r"(?im)^\s*(error|fatal)|simulation interrupted|timestep too small", text):
            failures.append(f"ngspice failed on {deck} (exit {code}); see {deck.with_suffix('.log')}")
    if failures:
        raise SystemExit("\n".join(failures))
    finish = os.times()
    return (finish.children_user + finish.children_system) - (start.children_user + start.children_system)
