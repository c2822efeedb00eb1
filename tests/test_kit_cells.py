import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")


def used_kit_cells():
    sources = sorted((ROOT / "netlist").glob("*.spice")) + [ROOT / "build/logic/eupnix_ctrl_cells.spice"]
    found = set()
    for path in sources:
        # the mapped logic is built by make logic, which make check runs first
        text = path.read_text()
        found |= {name for line in text.splitlines() if not line.lstrip().startswith("*") for name in KIT_CELL.findall(line)}
    return found


def test_every_kit_cell_is_simulated_with_its_layout():
    config = tomllib.loads((ROOT / "signoff/eupnix.toml").read_text())
    extracted = {cell["name"] for cell in config.get("cell", []) if cell.get("parasitics") == "c"}
    missing = used_kit_cells() - extracted
    assert not missing, f"kit cells without parasitics = \"c\" in signoff/eupnix.toml: {sorted(missing)}"


def test_power_bench_holds_every_kit_cell():
    config = tomllib.loads((ROOT / "signoff/eupnix.toml").read_text())
    extracted = {cell["name"] for cell in config.get("cell", []) if cell.get("parasitics") == "c"}
    power = next(bench for bench in config["bench"] if bench["name"] == "power")
    missing = extracted - set(power["cell"])
    assert not missing, f"kit cells missing from the power bench's cells: {sorted(missing)}"
