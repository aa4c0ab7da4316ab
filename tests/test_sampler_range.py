import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sampler_range  # noqa: E402

PS = 1e-12
VMID = 0.9


def write_sweep(path, phase, held, vmid):
    window = np.arange(phase.size, dtype=float)
    rows = np.column_stack([window, phase, window, held, window, vmid])
    np.savetxt(path, rows, fmt="%.15e")
    return path


def clipped_sweep(below, above):
    phase = 330 * PS + np.arange(-16, 17) * 19 * PS
    offset = np.clip(phase - 330 * PS, -below, above)
    return phase, VMID + 3e9 * offset


def run(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = sampler_range.main()
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, err


@pytest.mark.parametrize("below, above", [(80 * PS, 160 * PS), (160 * PS, 80 * PS)])
def test_figures_name_the_smaller_side(tmp_path, monkeypatch, capsys, below, above):
    phase, held = clipped_sweep(below, above)
    write_sweep(tmp_path / sampler_range.SWEEP_FILE, phase, held, np.full(phase.size, VMID))
    code, figures, _ = run(monkeypatch, capsys, tmp_path)
    assert code == 0
    assert figures["linear_below_ps"] == pytest.approx(below / 0.95 / PS, rel=0.03)
    assert figures["linear_above_ps"] == pytest.approx(above / 0.95 / PS, rel=0.03)
    assert figures["linear_range_ps"] == pytest.approx(80 / 0.95, rel=0.03)


def test_missing_sweep_fails(tmp_path, monkeypatch, capsys):
    code, figures, err = run(monkeypatch, capsys, tmp_path)
    assert code == 1 and not figures
    assert "cannot read" in err


def test_garbled_sweep_fails(tmp_path, monkeypatch, capsys):
    phase, held = clipped_sweep(80 * PS, 160 * PS)
    path = write_sweep(tmp_path / sampler_range.SWEEP_FILE, phase, held, np.full(phase.size, VMID))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines[:20]) + "\n")
    code, figures, err = run(monkeypatch, capsys, tmp_path)
    assert code == 1 and not figures
    assert "cannot parse" in err


def test_moving_vmid_fails(tmp_path, monkeypatch, capsys):
    phase, held = clipped_sweep(80 * PS, 160 * PS)
    write_sweep(tmp_path / sampler_range.SWEEP_FILE, phase, held, VMID + np.arange(phase.size) * 1e-3)
    code, figures, err = run(monkeypatch, capsys, tmp_path)
    assert code == 1 and not figures
    assert "vmid changes" in err


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sampler_range.main() == 1
