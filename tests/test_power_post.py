"""The power bench's post script: figures read, and no total without the report."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "power_post.py")


def run_post(tmp_path, log, report=None):
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.log").write_text(log)
    work = tmp_path / "root"
    if report is not None:
        d = work / "build" / "flow" / "kaudra_ctrl"
        d.mkdir(parents=True)
        (d / "power_tt.rpt").write_text(report)
    else:
        work.mkdir()
    env = dict(os.environ, SIGNOFF_DIR=str(run))
    return subprocess.run([sys.executable, POST], cwd=work, env=env,
                          capture_output=True, text=True)


def test_no_report_no_total(tmp_path):
    r = run_post(tmp_path, "analog_uw           =  2.50000e+02\n")
    assert r.returncode == 0
    assert "analog_mw = 0.250000" in r.stdout
    assert "total_mw" not in r.stdout.replace("total_mw not printed", "")


def test_total_with_report(tmp_path):
    rpt = ("Group                  Internal  Switching    Leakage      Total\n"
           "Total                  1.00e-04   5.00e-05   1.00e-09   1.50e-04 100.0%\n")
    r = run_post(tmp_path, "analog_uw = 250\n", rpt)
    assert r.returncode == 0, r.stderr
    assert "total_mw = 0.400000" in r.stdout


def test_missing_analog_figure_fails(tmp_path):
    r = run_post(tmp_path, "nothing here\n")
    assert r.returncode != 0
