import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ROOT / "tools"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(TOOLS))
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

# The RTL testbench under tests/rtl runs in Icarus, not in pytest
collect_ignore = ["rtl"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def simulate(deck, folder, extra="", **outputs):
    """Run a deck from tests/cases in ngspice, its __NAME__ outputs placed in folder.

    ngspice runs from the project root, so that includes resolve as they do
    for the post scripts. Extra lines go in front of the .control block.
    """
    text = (CASES / deck).read_text()
    paths = {}
    for key, name in outputs.items():
        paths[key] = Path(folder) / name
        text = text.replace(f"__{key.upper()}__", str(paths[key]))
    if extra:
        text = text.replace(".control", extra.rstrip("\n") + "\n.control", 1)
    copy = Path(folder) / deck
    copy.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(copy)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    for path in paths.values():
        assert path.is_file(), f"ngspice wrote no {path}"
    return paths


def run_tool(script, *arguments):
    return subprocess.run([sys.executable, str(TOOLS / script), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def assert_fails(result, message=None):
    """Non-zero exit, nothing on stdout that reads as a figure."""
    assert result.returncode != 0, result.stdout
    assert figures(result.stdout) == {}, result.stdout
    if message:
        assert message in result.stderr, result.stderr


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    return simulate("rc_step.sp", folder, raw="rc.raw", ascii="rc_ascii.raw")


@pytest.fixture(scope="session")
def divider_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("divider")
    return simulate("stress_top.sp", folder, raw="divider.raw", partial="partial.raw")


def write_raw(path, time, vectors):
    """A binary raw file in ngspice's layout, for hand-made waveforms."""
    import numpy as np
    names = ["time", *vectors]
    header = ["Title: hand-made", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([np.asarray(time, dtype=float)] + [np.asarray(v, dtype=float) for v in vectors.values()])
    Path(path).write_bytes(("\n".join(header) + "\n").encode() + data.astype("<f8").tobytes())
