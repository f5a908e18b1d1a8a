import re
import tomllib

from conftest import ROOT

CONFIG = ROOT / "signoff" / "vbbgen.toml"
ROUTED = ROOT / "build" / "routed" / "vbb_ctrl.spice"
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")

# Decks that each bench reads besides its own, for the model bench's list
MODEL_DECKS = ["model/decks/*.spice", "benches/pumpdown.spice", "benches/dut.spice"]


def instances(path):
    """Kit cells instantiated in a SPICE file, outside comments."""
    found = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            named = [word for word in words[1:] if "=" not in word]
            if named and KIT_CELL.fullmatch(named[-1]):
                found.add(named[-1])
    return found


def used(patterns):
    cells = set()
    for pattern in patterns:
        for path in sorted(ROOT.glob(pattern)):
            cells |= instances(path)
    assert ROUTED.is_file(), f"{ROUTED} is missing: run make routed first"
    return cells | instances(ROUTED)


def config():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)


def test_instances_reads_cells_and_skips_comments(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* x9 a b sky130_fd_sc_hd__nand2_1\nx1 a b 0 0 v v y sky130_fd_sc_hd__inv_1\n"
                    "xdut a b vbbgen\nX2 a 0 0 v v y sky130_fd_sc_hd__buf_2 m=1\n")
    assert instances(deck) == {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_2"}


def test_every_kit_cell_is_extracted():
    extracted = {cell["name"] for cell in config().get("cell", [])
                 if KIT_CELL.fullmatch(cell["name"]) and cell.get("parasitics") == "c"}
    cells = used(["benches/*.spice", "model/decks/*.spice"])
    missing = sorted(cells - extracted)
    assert not missing, f"kit cells simulated from their bare netlists: {', '.join(missing)}"
    unused = sorted(extracted - cells)
    assert not unused, f"kit cells configured that nothing uses: {', '.join(unused)}"


def test_model_bench_lists_its_kit_cells():
    bench = next(bench for bench in config()["bench"] if bench["name"] == "model")
    missing = sorted(used(MODEL_DECKS) - set(bench["cell"]))
    assert not missing, f"the model bench does not list {', '.join(missing)}"
