import os
import subprocess
import sys

import pytest

import logic_bench
from conftest import ROOT, assert_fails, run_tool
from logic_bench import BenchError

KNOWN = """\
decisions = 50176
resets = 321
ready_vbb_v = -0.7401 to -0.7092
failures = 3
unknown_outputs = 0
benches/vbb_logic_tb.sv:400: $finish called at 3902811050 (1ps)
"""


# SUMMARY
def test_summary_known_answer():
    counts = logic_bench.summary(KNOWN, ["failures", "unknown_outputs"])
    assert counts == {"failures": 3, "unknown_outputs": 0}


def test_summary_missing_line():
    with pytest.raises(BenchError, match="no summary line failures"):
        logic_bench.summary(KNOWN.replace("failures = 3\n", ""), ["failures"])
    with pytest.raises(BenchError, match="no summary line"):
        logic_bench.summary("", ["failures"])


@pytest.mark.parametrize("value", ["", "x", "-1", "1.5", "3 4", "nan"])
def test_summary_garbled(value):
    with pytest.raises(BenchError):
        logic_bench.summary(KNOWN.replace("failures = 3", f"failures = {value}"), ["failures"])


def test_summary_printed_twice():
    with pytest.raises(BenchError, match="twice"):
        logic_bench.summary(KNOWN + "failures = 0\n", ["failures"])


# RUNS
def python_bench(text, code):
    return [sys.executable, "-c", f"import sys; sys.stdout.write({text!r}); sys.exit({code})"]


def test_run_reads_summary(tmp_path):
    counts = logic_bench.run_bench(python_bench(KNOWN, 0), tmp_path / "bench.log", ["failures"])
    assert counts == {"failures": 3}
    assert (tmp_path / "bench.log").read_text() == KNOWN


def test_run_accepts_own_verdict_after_summary(tmp_path):
    text = KNOWN + "FATAL: tests/rtl/vbb_ctrl_tb.sv:428: vbb_ctrl testbench failed\n"
    counts = logic_bench.run_bench(python_bench(text, 1), tmp_path / "bench.log", ["unknown_outputs"],
                                   logic_bench.RESET_VERDICT)
    assert counts == {"unknown_outputs": 0}


def test_run_fails_on_crash(tmp_path):
    with pytest.raises(BenchError, match="exited with 1"):
        logic_bench.run_bench(python_bench(KNOWN, 1), tmp_path / "bench.log", ["failures"])
    timed_out = "FATAL: tests/rtl/vbb_ctrl_tb.sv:437: vbb_ctrl testbench timed out\n"
    with pytest.raises(BenchError):
        logic_bench.run_bench(python_bench(timed_out, 1), tmp_path / "bench.log", ["failures"],
                              logic_bench.RESET_VERDICT)


def test_run_fails_on_verdict_without_summary(tmp_path):
    text = "FATAL: vbb_ctrl testbench failed\n"
    with pytest.raises(BenchError, match="no summary line"):
        logic_bench.run_bench(python_bench(text, 1), tmp_path / "bench.log", ["failures"],
                              logic_bench.RESET_VERDICT)


def test_run_fails_on_cut_output(tmp_path):
    with pytest.raises(BenchError, match="no summary line"):
        logic_bench.run_bench(python_bench(KNOWN.split("failures")[0], 0), tmp_path / "bench.log", ["failures"])


# NETLIST AND SETUP
def test_stale_netlist(tmp_path):
    source = tmp_path / "vbb_ctrl.sv"
    netlist = tmp_path / "vbb_ctrl.v"
    with pytest.raises(BenchError, match="no mapped netlist"):
        logic_bench.netlist_fresh(netlist, [])
    netlist.write_text("")
    source.write_text("")
    os.utime(netlist, (1000, 1000))
    with pytest.raises(BenchError, match="older"):
        logic_bench.netlist_fresh(netlist, [source])
    os.utime(netlist, None)
    os.utime(source, (1000, 1000))
    logic_bench.netlist_fresh(netlist, [source])


def test_compile_error(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin end begin endmodule\n")
    with pytest.raises(BenchError, match="does not compile"):
        logic_bench.compile_bench(tmp_path / "broken.vvp", [broken], [], tmp_path)


def test_script_prints_no_figure_without_kit(tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "PDK_ROOT": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "tools/logic_bench.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert_fails(result, "no cell models")


def test_script_rejects_arguments():
    assert_fails(run_tool("logic_bench.py", "extra"), "usage")
