import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
from wrdata import write_wrdata

MEASURE = Path(__file__).resolve().parents[1] / "benches" / "measure.py"


def run_post(folder, bench):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(MEASURE), bench], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=60)


def seq_start_folder(tmp_path):
    time = np.linspace(0, 3e-3, 3001)
    write_wrdata(tmp_path / "seq_start.txt", time, ready=np.where(time > 2.5e-3, 1.2, 0.0),
                 boost=np.where((time > 0.1e-3) & (time < 0.16e-3), 1.2, 0.0))
    (tmp_path / "run.log").write_text("stop_s = 0.003\nvdd_v = 1.2\n")
    return tmp_path


def test_every_bench_of_the_configuration_has_a_post():
    toml = (Path(__file__).resolve().parents[1] / "signoff" / "dorvox.toml").read_text()
    named = {line.split()[-1].strip('"') for line in toml.splitlines() if "benches/measure.py" in line}
    assert named and named <= set(measure.BENCHES)


def test_post_prints_each_figure_on_its_own_line(tmp_path):
    result = run_post(seq_start_folder(tmp_path), "seq_start")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert abs(float(lines["ready_ms_from_start"]) - 2.5) < 2e-3


def test_post_without_its_waveform_exits_with_an_error(tmp_path):
    folder = seq_start_folder(tmp_path)
    (folder / "seq_start.txt").unlink()
    result = run_post(folder, "seq_start")
    assert result.returncode == 1
    assert "seq_start.txt: no such file" in result.stdout


def test_post_of_an_unknown_bench_exits_with_its_usage(tmp_path):
    result = run_post(tmp_path, "ripple")
    assert result.returncode == 2 and "usage" in result.stderr
