import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_speed_benchmark_runs_and_prints_its_figures(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "model_speed.py"), "--cycles", "300", "--repeat", "2",
                          "--build", str(tmp_path)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr[-2000:]
    best = re.search(r"^cycles_per_s_best = (\d+)$", run.stdout, re.MULTILINE)
    median = re.search(r"^cycles_per_s_median = (\d+)$", run.stdout, re.MULTILINE)
    assert best and median and int(best.group(1)) >= int(median.group(1)) > 0
    assert len(re.findall(r"^run: ", run.stdout, re.MULTILINE)) == 2


def test_speed_benchmark_fails_on_a_missing_table(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "model_speed.py"), "--cycles", "100", "--repeat", "1",
                          "--corner", "nowhere", "--build", str(tmp_path)], capture_output=True, text=True, timeout=300)
    assert run.returncode != 0
    assert "cycles_per_s_best" not in run.stdout
