"""The datasheet's performance table from a signoff run's values and the configuration's rows."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"
EXTRACTED = re.compile(r"^\* (\S+), extracted\b", re.MULTILINE)
CELL_TITLE = re.compile(r"^\* (\w+)$", re.MULTILINE)
KIT_CELL = re.compile(r"^sky130_fd_sc_\w+$")

# benches that simulate no circuit of the configuration
OWN_SOURCES = {"model_sndr": "model", "logic_bench": "RTL", "logic_reset": "RTL", "flow": "routed logic"}


class TableError(ValueError):
    """The run or the configuration cannot give the table: missing, inconsistent or garbled."""


def read_config(config):
    """The configuration's [[spec]] rows in signoff's order, included files first, each marked as the
    specification's (from an included file) or the project's own, and its corner names."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config}: {error}") from None
    rows, corners = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_rows, more_corners = read_config(Path(name))
        rows += [(row, True) for row, _ in more_rows]
        corners += more_corners
    for row in data.get("spec", []):
        if "name" not in row or "figure" not in row or "." not in row["figure"]:
            raise TableError(f"{config}: a [[spec]] row lacks a name or a BENCH.NAME figure: {row}")
        rows.append((row, False))
    corners += [corner["name"] for corner in data.get("corner", [])]
    names = [row["name"] for row, _ in rows]
    if len(set(names)) != len(names):
        raise TableError(f"{config}: a row name is used twice")
    return rows, corners


def read_values(path):
    """values.csv as a dict of row name to [(where, value, unit, netlist)]."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: the first line is not {','.join(HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise TableError(f"{path}, line {number}: {len(line)} fields, {len(HEADER)} expected")
        name, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}, line {number}: {text!r} is not a number") from None
        if not math.isfinite(value) or not name or not where:
            raise TableError(f"{path}, line {number}: an empty field or a value that is not finite")
        values.setdefault(name, []).append((where, value, unit, netlist))
    return values


def read_statuses(path):
    """signoff's own status of each row in table.md, keyed by the row's first cell."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    statuses = {}
    for line in text.splitlines()[2:]:
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise TableError(f"{path}: a line has {len(cells)} cells, 8 expected: {line}")
        statuses[cells[0]] = cells[7]
    return statuses


def status_words(status, stretch):
    """signoff's status in the datasheet's words; the source column carries the netlist."""
    match = re.fullmatch(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?", status)
    if not match or bool(match[3]) != bool(stretch):
        raise TableError(f"unknown status {status!r}")
    words = {"met": "met", "missed": "not met", "measured": "measured", "not measured": "not measured"}[match[1]]
    return words + " (stretch, gates nothing)" * bool(stretch)


def bench_source(folder):
    """Model, schematic or extracted, from the cells that signoff wrote for one bench's runs."""
    bench = Path(folder).name
    if bench in OWN_SOURCES:
        return OWN_SOURCES[bench]
    listings = sorted(Path(folder).glob("*/cells.spice"))
    if not listings:
        raise TableError(f"{folder}: no run of the bench holds a cells.spice")
    extracted, schematic = set(), set()
    for listing in listings:
        text = listing.read_text()
        extracted |= set(EXTRACTED.findall(text))
        schematic |= set(CELL_TITLE.findall(text)) - extracted
    names = sorted(name for name in extracted if not KIT_CELL.match(name))
    names += ["kit cells"] * any(KIT_CELL.match(name) for name in extracted)
    if not extracted:
        return "schematic"
    joined = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return f"schematic, {joined} extracted" if schematic else "extracted"


def figure(value):
    return f"{value:.4g}"


def limit_words(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{figure(low)} to {figure(high)}"
    if high is not None:
        return f"at most {figure(high)}"
    if low is not None:
        return f"at least {figure(low)}"
    return "none"


def is_typical(where):
    words = where.split()
    return words[0] == TYPICAL and "sample" not in words


def table_rows(rows, values, statuses, spec_folder):
    """One list of cells a row: name, condition, min, typ, max, unit, limit, status, source."""
    unknown = sorted(set(values) - {row["name"] for row, _ in rows})
    if unknown:
        raise TableError(f"values.csv has rows that the configuration lacks: {', '.join(unknown)}")
    sources = {}
    lines = []
    for row, specified in rows:
        name, unit = row["name"], row.get("unit", "")
        found = values.get(name, [])
        label = name if specified else f"{name} (project row)"
        stretch = bool(row.get("stretch"))
        status = status_words(statuses.get(row.get("about") or name, "not measured" + " (stretch)" * stretch), stretch)
        if not found:
            if not status.startswith("not measured"):
                raise TableError(f"{name}: signoff's table says {status!r}, but values.csv holds no value")
            lines.append([label, row.get("about", ""), "", "", "", unit, limit_words(row), status, ""])
            continue
        if status.startswith("not measured"):
            raise TableError(f"{name}: values.csv holds values, but signoff's table has it as not measured or lacks it")
        if any(one[2] != unit for one in found):
            raise TableError(f"{name}: values.csv gives a unit other than {unit!r}")
        numbers = [one[1] for one in found]
        typical = [one[1] for one in found if is_typical(one[0])]
        bench = row["figure"].split(".")[0]
        if bench not in sources:
            sources[bench] = bench_source(spec_folder / bench)
        source = sources[bench]
        if row["figure"].split(".")[1].startswith("model_"):
            source = f"model against {source}"
        lines.append([label, row.get("about", ""), figure(min(numbers)), figure(typical[0]) if len(typical) == 1 else "",
                      figure(max(numbers)), unit, limit_words(row), status, source])
    return lines


def rst_text(text):
    """Text with the characters that reStructuredText would read as markup escaped."""
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    text = re.sub(r"_(?=\W|$)", r"\\_", text)

    # a leading enumerator such as (1), or a cell of punctuation alone, would be read as a list or a transition
    return "\\" + text if re.match(r"\(?\w{1,2}[.)] |[-+] |[^\w\s\\]+$", text) else text


def rst_table(title, lines):
    header = ["Row", "Condition", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Status", "Source"]
    out = [f".. list-table:: {rst_text(title)}", "   :header-rows: 1", "   :widths: 14 40 7 7 7 6 9 8 14", ""]
    for cells in [header, *lines]:
        cells = [rst_text(cell) for cell in cells]
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the signoff run's folder, holding spec/values.csv")
    parser.add_argument("--run", required=True, help='the run, as it is to be named ("signoff run signoff/eupnix.toml, CI of commit abc1234")')
    parser.add_argument("--config", type=Path, default=Path("signoff/eupnix.toml"))
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet_values.rst"))
    args = parser.parse_args(argv)

    spec = args.folder / "spec"
    rows, _ = read_config(args.config)
    values = read_values(spec / "values.csv")
    statuses = read_statuses(spec / "table.md")
    lines = table_rows(rows, values, statuses, spec)

    text = [f".. Generated by tools/datasheet_table.py from {args.run}; do not edit.", ""]
    text += rst_table(f"Results of {args.run}", lines)
    args.out.write_text("\n".join(text) + "\n")
    measured = sum(line[2] != "" for line in lines)
    print(f"{args.out}: {len(lines)} rows, {measured} measured, from {args.folder}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        sys.exit(f"datasheet_table: {error}")
