import math

import numpy as np
import pytest

from conftest import assert_fails, run_tool
from rawfile import RawFileError, read_raw


# HELPERS
def split_binary(data):
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    return data[:start], data[start:]


def write(tmp_path, name, data):
    path = tmp_path / name
    path.write_bytes(data)
    return path


def edit_values(data, change):
    header, body = split_binary(data)
    values = np.frombuffer(body, dtype="<f8").copy().reshape(-1, 3)
    change(values)
    return header + values.astype("<f8").tobytes()


def swap_times(values):
    values[[10, 11], 0] = values[[11, 10], 0]


def put_nan(values):
    values[5, 1] = math.nan


BINARY_DAMAGE = {
    "truncated by one value": lambda data: data[:-8],
    "truncated by one byte": lambda data: data[:-1],
    "truncated to half": lambda data: data[:len(data) // 2],
    "header only": lambda data: split_binary(data)[0],
    "cut inside the header": lambda data: data[:100],
    "bytes after the data": lambda data: data + b"\0" * 24,
    "points count too high": lambda data: data.replace(b"No. Points: ", b"No. Points: 1", 1),
    "points count not a number": lambda data: data.replace(b"No. Points: ", b"No. Points: x", 1),
    "no variables line": lambda data: data.replace(b"Variables:\n", b"", 1),
    "variables count wrong": lambda data: data.replace(b"No. Variables: 3", b"No. Variables: 4", 1),
    "complex flags": lambda data: data.replace(b"Flags: real", b"Flags: complex", 1),
    "not a transient": lambda data: data.replace(b"Transient Analysis", b"AC Analysis", 1),
    "first vector not time": lambda data: data.replace(b"\ttime\ttime", b"\tvin\tvoltage", 1),
    "garbled line": lambda data: data.replace(b"Flags:", b"Flags", 1),
    "time decreasing": lambda data: edit_values(data, swap_times),
    "nan value": lambda data: edit_values(data, put_nan),
    "empty file": lambda data: b"",
}


def drop_last_lines(text, count):
    return "\n".join(text.rstrip("\n").split("\n")[:-count]) + "\n"


def garble_value(text):
    head, _, tail = text.partition("Values:\n")
    lines = tail.split("\n")
    lines[6] = lines[6] + "x"
    return head + "Values:\n" + "\n".join(lines)


def nan_value(text):
    head, _, tail = text.partition("Values:\n")
    lines = tail.split("\n")
    lines[5] = "\tnan"
    return head + "Values:\n" + "\n".join(lines)


def renumber_point(text):
    head, _, tail = text.partition("Values:\n")
    return head + "Values:\n" + tail.replace("\n 3\t", "\n 4\t", 1)


ASCII_DAMAGE = {
    "truncated by one value": lambda text: drop_last_lines(text, 2),
    "truncated by one point": lambda text: drop_last_lines(text, 4),
    "garbled value": garble_value,
    "nan value": nan_value,
    "point out of sequence": renumber_point,
    "extra value": lambda text: text + "\t1.0\n",
}


# READING
def test_binary_and_ascii_agree(rc_raw):
    binary = read_raw(rc_raw["raw"])
    ascii = read_raw(rc_raw["ascii"])
    assert len(binary) == len(ascii) > 1000
    assert binary.names == ascii.names == ["time", "v(rise)", "v(fall)"]
    assert np.allclose(binary.time, ascii.time, rtol=1e-14, atol=0)
    for name in ("rise", "fall"):
        assert np.allclose(binary[name], ascii[name], rtol=1e-14, atol=1e-300)


def test_values_follow_the_circuit(rc_raw):
    raw = read_raw(rc_raw["raw"])
    assert raw.time[0] == 0 and raw.time[-1] == pytest.approx(12e-6)
    assert raw["rise"][0] == pytest.approx(0, abs=1e-9)
    assert raw["fall"][0] == pytest.approx(1, abs=1e-9)
    assert raw["rise"][-1] == pytest.approx(1 - math.exp(-11), abs=1e-4)
    assert raw["fall"][-1] == pytest.approx(math.exp(-22), abs=1e-4)


def test_lookup_accepts_both_forms_and_any_case(rc_raw):
    raw = read_raw(rc_raw["raw"])
    vector = raw.vector("v(rise)")
    for name in ("rise", "RISE", "V(Rise)", " v( rise ) "):
        assert raw[name] is vector
        assert name in raw
    assert raw["fall"] is not vector
    assert "v(nothere)" not in raw
    with pytest.raises(RawFileError, match="nothere"):
        raw.vector("nothere")


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "none.raw")


# DAMAGED FILES
@pytest.mark.parametrize("damage", BINARY_DAMAGE, ids=list(BINARY_DAMAGE))
def test_damaged_binary_fails(rc_raw, tmp_path, damage):
    path = write(tmp_path, "bad.raw", BINARY_DAMAGE[damage](rc_raw["raw"].read_bytes()))
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("damage", ASCII_DAMAGE, ids=list(ASCII_DAMAGE))
def test_damaged_ascii_fails(rc_raw, tmp_path, damage):
    text = rc_raw["ascii"].read_text()
    path = write(tmp_path, "bad.raw", ASCII_DAMAGE[damage](text).encode())
    with pytest.raises(RawFileError):
        read_raw(path)


def test_damage_helpers_leave_a_good_file_readable(rc_raw, tmp_path):
    data = rc_raw["raw"].read_bytes()
    path = write(tmp_path, "same.raw", edit_values(data, lambda values: None))
    assert np.array_equal(read_raw(path).time, read_raw(rc_raw["raw"]).time)


@pytest.mark.parametrize("damage", ["truncated by one value", "points count not a number", "nan value"])
def test_damaged_file_stops_both_scripts(rc_raw, divider_raw, tmp_path, damage):
    bad_rc = write(tmp_path, "rc.raw", BINARY_DAMAGE[damage](rc_raw["raw"].read_bytes()))
    assert_fails(run_tool("window.py", "--raw", bad_rc, "--mean", "rise:2u:4u", "--name", "m"))

    data = divider_raw["raw"].read_bytes()
    if damage == "nan value":
        header, body = split_binary(data)
        count = int(header.split(b"No. Variables: ")[1].split(b"\n")[0])
        values = np.frombuffer(body, dtype="<f8").copy().reshape(-1, count)
        values[3, 1:] = math.nan
        damaged = header + values.tobytes()
    else:
        damaged = BINARY_DAMAGE[damage](data)
    bad_divider = write(tmp_path, "divider.raw", damaged)
    assert_fails(run_tool("stress.py", "--netlist", "tests/cases/stress_top.sp", "--raw", bad_divider))
