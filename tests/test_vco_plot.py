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


def fine_text(ranges=range(4), bands=(0, 5, 10, 15), rows=None):
    lines = ["range band kfine_over_f_per_v"]
    for code in ranges:
        # bands written high to low, so the reader must sort them
        for band in reversed(bands):
            lines.append(f"{code} {band} {0.03 * (0.35, 0.5, 0.71, 1.0)[code] * (1 + 0.01 * band):.6f}")
    lines.extend(rows or [])
    return "\n".join(lines) + "\n"


def test_known_fine_table_is_read_per_range_and_sorted(tmp_path):
    fine = vco_plot.read_fine(write(tmp_path, fine_text()))
    assert sorted(fine) == [0, 1, 2, 3]
    assert [band for band, _ in fine[2]] == [0, 5, 10, 15]
    assert fine[3][0][1] == pytest.approx(0.03, rel=1e-4)
    assert fine[0][3][1] == pytest.approx(0.03 * 0.35 * 1.15, rel=1e-4)
    assert fine[0][0][1] < fine[3][0][1]


def test_plot_with_fine_ranges_is_written(tmp_path):
    out = tmp_path / "plots" / "tuning_ss.png"
    bands = vco_plot.read_table(write(tmp_path, table_text()))
    fine = vco_plot.read_fine(write(tmp_path, fine_text()))
    vco_plot.plot(bands, "ss", out, 80, fine)
    assert out.stat().st_size > 1000


def test_missing_fine_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        vco_plot.read_fine(tmp_path / "fine.txt")


@pytest.mark.parametrize("text", [
    "",
    "0 0 0.03\n",
    fine_text(range(3)),
    fine_text(rows=["3 7 0.03"]),
    fine_text(rows=["3 5 0.03"]),
    fine_text(rows=["2 5"]),
    fine_text(rows=["2 5 abc"]),
    fine_text(rows=["4 5 0.03"]),
    fine_text(rows=["2 16 0.03"]),
    fine_text(rows=["2 5 0"]),
    fine_text(rows=["2 5 -0.03"]),
    fine_text(rows=["2 5 nan"]),
])
def test_garbled_fine_table_raises(tmp_path, text):
    with pytest.raises(vco_plot.TableError):
        vco_plot.read_fine(write(tmp_path, text))
