import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import vco_plot  # noqa: E402


def table_text(bands=range(16), rows=None):
    lines = ["band vint_v f_ghz"]
    for band in bands:
        # vint sweep written high to low, so the reader must sort it
        for vint in (1.3, 0.9, 0.5):
            lines.append(f"{band} {vint} {1.5 / (1 + 0.2 * band) * (0.5 + vint / 2.6):.5f}")
    lines.extend(rows or [])
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path / "tuning.txt"
    path.write_text(text)
    return path


def test_known_table_is_read_per_band_and_sorted(tmp_path):
    bands = vco_plot.read_table(write(tmp_path, table_text()))
    assert sorted(bands) == list(range(16))
    assert [vint for vint, _ in bands[3]] == [0.5, 0.9, 1.3]
    assert bands[0][0][1] == pytest.approx(1.5 * (0.5 + 0.5 / 2.6), rel=1e-4)
    assert bands[15][2][1] == pytest.approx(1.5 / 4 * 1.0, rel=1e-4)
    assert bands[0][2][1] > bands[1][2][1]


def test_plot_is_written(tmp_path):
    out = tmp_path / "plots" / "tuning_tt.png"
    vco_plot.plot(vco_plot.read_table(write(tmp_path, table_text())), "tt", out, 80)
    assert out.stat().st_size > 1000


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        vco_plot.read_table(tmp_path / "tuning.txt")


@pytest.mark.parametrize("text", [
    "",
    "0 0.5 1.2\n",
    table_text(range(15)),
    table_text(rows=["3 0.7"]),
    table_text(rows=["3 0.7 abc"]),
    table_text(rows=["16 0.7 0.4"]),
    table_text(rows=["3 0.7 0"]),
])
def test_garbled_table_raises(tmp_path, text):
    with pytest.raises(vco_plot.TableError):
        vco_plot.read_table(write(tmp_path, text))
