"""Tests of the conversion control in Icarus."""
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_tb(tb, tmp_path):
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), os.path.join(ROOT, tb),
                    os.path.join(ROOT, "rtl", "kaudra_ctrl.sv")], check=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True,
                         text=True).stdout
    return out


def test_ctrl_timing_and_codes(tmp_path):
    """Control windows of the plan's timing table, and ideal-stage codes."""
    out = run_tb("tests/ctrl_timing_tb.sv", tmp_path)
    last = [l for l in out.splitlines() if l.strip()][-2]
    passed, failed = [int(w) for w in last.replace(",", "").split() if w.isdigit()]
    assert failed == 0, out
    assert passed > 1000, out


def test_cosim_wrapper_builds(tmp_path):
    """The d_cosim wrapper compiles with the control module."""
    vvp = tmp_path / "w.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp),
                    os.path.join(ROOT, "rtl", "kaudra_ctrl_cosim.sv"),
                    os.path.join(ROOT, "rtl", "kaudra_ctrl.sv")], check=True)
    assert vvp.stat().st_size > 0


def test_reset_state(tmp_path):
    """Reset state held with the clock running, entered at once mid-conversion."""
    out = run_tb("tests/ctrl_timing_tb.sv", tmp_path)
    counts = [l for l in out.splitlines() if l.startswith("reset checks")]
    assert counts and int(counts[0].split()[-1]) > 40, out
    assert not [l for l in out.splitlines() if l.startswith("FAIL") and "reset" in l], out
