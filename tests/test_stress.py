import re

import pytest

from conftest import CASES, ROOT, assert_fails, figures, run_tool, simulate
from rawfile import read_raw
from stress import NetlistError, StressError, flatten, measure, read_netlists, stressed_devices, tokenize

DECK = "tests/cases/stress_top.sp"

# Worst pair of each thin device on the divider: volts, terminals, signed value, time
EXPECTED_IP = {
    "xm2": (2.3, ("s", "b"), -2.3, None),
    "x1.x3": (2.1, ("vpb", "y"), 2.1, 2e-6),
    "xm1": (1.9, ("d", "g"), 1.9, None),
    "xm4": (1.3, ("d", "g"), -1.3, 2e-6),
    "x1.x2.xmn": (0.4, ("g", "s"), 0.4, None),
}
EXPECTED_ARRAY = {
    "xarr.xleak1": (2.7, ("d", "b"), 2.7, None),
    "xarr.xleak0": (0.7, ("d", "b"), 0.7, None),
}
SAVED = ["n1", "n2", "n3", "n4", "sw", "top", "vbb", "x1.mid", "x1.x2.t"]


# HELPERS
def reverse_instances(text):
    """Reverse the order of the X lines (with their continuations) in every scope."""
    lines = text.split("\n")
    scopes = [[]]
    for number, line in enumerate(lines):
        word = line.strip().lower()
        if word.startswith(".subckt"):
            scopes.append([])
        elif word.startswith(".ends"):
            reverse_scope(lines, scopes.pop())
        elif word.startswith("x"):
            scopes[-1].append([number])
        elif word.startswith("+") and scopes[-1] and scopes[-1][-1][-1] in (number - 1, number - 2):
            scopes[-1][-1].append(number)
    reverse_scope(lines, scopes.pop())
    return "\n".join(lines)


def reverse_scope(lines, groups):
    texts = ["\n".join(lines[number] for number in group) for group in groups]
    slots = [group[0] for group in groups]
    for group in groups:
        for number in group:
            lines[number] = None
    for slot, text in zip(slots, reversed(texts)):
        lines[slot] = text
    lines[:] = [line for line in lines if line is not None]


def reversed_netlist(folder):
    cells = (CASES / "stress_cells.spice").read_text()
    cells = cells.replace(".include stress_kit.spice", f".include {CASES / 'stress_kit.spice'}")
    (folder / "cells.spice").write_text(reverse_instances(cells))
    top = (CASES / "stress_top.sp").read_text()
    top = top.replace(".include tests/cases/stress_cells.spice", f".include {folder / 'cells.spice'}")
    path = folder / "top.sp"
    path.write_text(reverse_instances(top))
    return path


def results_by_name(netlist, raw_path, array="gaincell_array"):
    devices = flatten(read_netlists([netlist]), array)
    ip, cells = stressed_devices(devices, array)
    raw = read_raw(raw_path)
    return measure(ip, raw), measure(cells, raw)


def check(results, expected):
    assert [item.device.name for item in results] == list(expected)
    for item in results:
        volts, pair, signed, time = expected[item.device.name]
        assert item.volts == pytest.approx(volts, abs=1e-3), item.device.name
        assert item.pair == pair, item.device.name
        assert item.signed == pytest.approx(signed, abs=1e-3), item.device.name
        if time is not None:
            assert item.time == pytest.approx(time, abs=1e-8), item.device.name


# FLATTENING
def test_flatten_names_nets_like_ngspice(monkeypatch):
    monkeypatch.chdir(ROOT)
    devices = {device.name: device for device in flatten(read_netlists([DECK]), "gaincell_array")}
    assert devices["xm1"].nets == ("n3", "vbb", "n1", "n2")
    assert devices["xm4"].nets == ("sw", "n2", "0", "0")
    assert devices["x1.x3"].terminals == ("a", "vgnd", "vnb", "vpb", "vpwr", "y")
    assert devices["x1.x3"].nets == ("x1.mid", "n1", "n1", "n4", "n3", "sw")
    assert devices["x1.x2.xmn"].nets == ("x1.x2.t", "x1.mid", "n1", "n1")
    assert devices["xarr.xleak1"].nets == ("top", "0", "top", "vbb")
    assert not any(name.startswith("x1.x3.") for name in devices)

    thin = {name for name, device in devices.items() if device.thin}
    assert thin == set(EXPECTED_IP) | set(EXPECTED_ARRAY)
    assert {name for name, device in devices.items() if device.in_array} == {"xarr.xleak1", "xarr.xleak0",
                                                                            "xarr.xwell"}
    assert not devices["xm5"].thin and not devices["xr1"].thin and not devices["xd1"].thin


def test_tokenize_keeps_expressions_whole():
    assert tokenize("xm1 d g s b nfet w = {2 * 0.42} l= 0.15 m =2") == \
        ["xm1", "d", "g", "s", "b", "nfet", "w={2 * 0.42}", "l=0.15", "m=2"]


def test_mos_lines_globals_and_comments(tmp_path):
    (tmp_path / "lib.spice").write_text(
        ".subckt pair in out\n"
        "M1 out in vss vss sky130_fd_pr__nfet_01v8 w=1\n"
        "m2 out in VDD VDD sky130_fd_pr__pfet_01v8\n"
        "+ w=2 ; second line\n"
        "m3 out in vss vss plain_nmos\n"
        ".ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include lib.spice\n.global vdd\n* x9 a b c nothing\n"
                    "xa a b pair $ inline comment\n.control\nx5 a b missing\n.endc\n.end\nx6 a b missing\n")
    devices = flatten(read_netlists([deck]))
    assert [(device.name, device.nets) for device in devices] == [
        ("xa.m1", ("b", "a", "xa.vss", "xa.vss")),
        ("xa.m2", ("b", "a", "vdd", "vdd")),
    ]


@pytest.mark.parametrize("deck, message", [
    ("title\nx1 a b nothing\n", "not defined"),
    ("title\n.include none.spice\n", "cannot find"),
    ("title\n.subckt s a b\nr1 a b 1\n.ends\nx1 a s\n", "pins"),
    ("title\nx1 a b c sky130_fd_pr__nfet_01v8\n", "four terminals"),
    ("title\n.subckt s a b\n", "no .ends"),
    (".subckt s a b\n.ends\n", "first netlist must be the deck"),
    ("title\n.subckt s a\nx1 a s\n.ends\nx1 a s\n", "deeper"),
])
def test_bad_netlists(tmp_path, deck, message):
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    with pytest.raises(NetlistError, match=message):
        flatten(read_netlists([path]))


# STRESS ON THE DIVIDER
def test_known_stress_of_every_device(divider_raw, monkeypatch):
    monkeypatch.chdir(ROOT)
    ip, cells = results_by_name(DECK, divider_raw["raw"])
    check(ip, EXPECTED_IP)
    check(cells, EXPECTED_ARRAY)


def test_order_of_devices_does_not_matter(divider_raw, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    netlist = reversed_netlist(tmp_path)
    top_order = [line.split()[0] for line in netlist.read_text().split("\n") if line.startswith("x")]
    assert top_order[-1] == "xm2" and top_order[0] == "xarr"
    ip, cells = results_by_name(netlist, divider_raw["raw"])
    check(ip, EXPECTED_IP)
    check(cells, EXPECTED_ARRAY)

    result = run_tool("stress.py", "--netlist", netlist, "--raw", divider_raw["raw"])
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"vmax_thin_v": 2.3, "vmax_array_v": 2.7}, abs=1e-3)


def test_cli_figures_and_report(divider_raw):
    result = run_tool("stress.py", "--netlist", DECK, "--raw", divider_raw["raw"], "--report")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"vmax_thin_v": 2.3, "vmax_array_v": 2.7}, abs=1e-3)
    report = [line for line in result.stdout.splitlines() if line.startswith("#")]
    names = [line.split()[3] for line in report if re.match(r"#\s+\d", line)]
    assert names == list(EXPECTED_IP) + list(EXPECTED_ARRAY)
    assert "s-b" in report[1] and "vbb to n4" in report[1]


def test_cli_without_array(divider_raw):
    result = run_tool("stress.py", "--netlist", DECK, "--raw", divider_raw["raw"], "--no-array")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"vmax_thin_v": 2.7}, abs=1e-3)


def test_cli_absent_array_fails(divider_raw):
    assert_fails(run_tool("stress.py", "--netlist", DECK, "--raw", divider_raw["raw"], "--array", "other"),
                 "other")


def test_cli_missing_saved_node_fails(divider_raw):
    assert_fails(run_tool("stress.py", "--netlist", DECK, "--raw", divider_raw["partial"]), "x1.x2.t")


def test_cli_missing_raw_or_netlist_fails(divider_raw, tmp_path):
    assert_fails(run_tool("stress.py", "--netlist", DECK, "--raw", tmp_path / "none.raw"), "cannot read")
    assert_fails(run_tool("stress.py", "--netlist", tmp_path / "none.sp", "--raw", divider_raw["raw"]),
                 "cannot read")


def test_missing_net_raises(divider_raw, monkeypatch):
    monkeypatch.chdir(ROOT)
    ip, _ = stressed_devices(flatten(read_netlists([DECK]), "gaincell_array"), "gaincell_array")
    with pytest.raises(StressError, match="x1.x2.t"):
        measure(ip, read_raw(divider_raw["partial"]))


# SAVE CARD
def test_save_card_lists_every_net_and_simulates(tmp_path):
    result = run_tool("stress.py", "saves", "--netlist", DECK)
    assert result.returncode == 0, result.stderr
    card = result.stdout.strip()
    assert card.startswith(".save ")
    assert all(line.startswith("+ ") for line in card.split("\n")[1:])
    assert re.findall(r"v\(([^)]+)\)", card) == SAVED

    # Only the saved vectors go into the raw file, and they are enough
    paths = simulate("stress_top.sp", tmp_path, extra=card, raw="saved.raw", partial="partial.raw")
    names = read_raw(paths["raw"]).names[1:]
    assert sorted(name[2:-1] for name in names) == SAVED
    result = run_tool("stress.py", "--netlist", DECK, "--raw", paths["raw"])
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"vmax_thin_v": 2.3, "vmax_array_v": 2.7}, abs=1e-3)
