import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 666.67e-12


def run_folder(tmp_path, bench, deck):
    run = tmp_path / "spec" / bench / "case"
    run.mkdir(parents=True)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (run / "cells.spice").write_text("* no cells\n")
    (run / "run.sp").write_text(deck)
    return run


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


def rises(output):
    return {(int(n), int(k)): float(cycles)
            for n, k, cycles in re.findall(r"^rise n(\d+) (\d+) \S+ (\S+)$", output, re.M)}


# DIVIDER WINDOW
def divider_control():
    deck = (ROOT / "benches" / "divider.sp").read_text()
    return deck[deck.index(".control"):deck.index(".endc") + len(".endc")]


def divided(name, periods, high=1):
    """PWL output that rises after each of the given periods (in input periods) and stays high for `high`."""
    points, time = ["0 0"], 2 * PERIOD
    for count in periods:
        time += count * PERIOD
        points += [f"{time:.6e} 0", f"{time + 20e-12:.6e} 1.8",
                   f"{time + high * PERIOD:.6e} 1.8", f"{time + high * PERIOD + 20e-12:.6e} 0"]
    return f"V{name} {name} 0 PWL({' '.join(points)})\n"


def divider_deck(short_first=False):
    first = [10, 2, 6] if short_first else [10, 10]
    return ("divider stand-in with known periods\n"
            "Vhalf half 0 0.9\n"
            f"Vclk clk20 0 PULSE(1.8 0 0 20p 20p {PERIOD / 2 - 20e-12:.6e} {PERIOD:.6e})\n"
            "V20 vdd20 0 1.8\nR20 vdd20 0 1k\n"
            + divided("div10", first + [10] * 10)
            + divided("div15", [15] * 9)
            + divided("div20", [20] * 7)
            + divider_control() + "\n.end\n")


def window(tmp_path, deck, stop="120n"):
    run = run_folder(tmp_path, "divider", deck)
    return subprocess.run([str(ROOT / "crossings" / "divider_window.sh"), str(run), stop],
                          capture_output=True, text=True)


def test_window_even_periods(tmp_path):
    done = window(tmp_path, divider_deck())
    assert done.returncode == 0, done.stdout + done.stderr
    values = figures(done.stdout)
    assert values["ratio_error"] < 0.01
    assert values["ratio_n20"] == pytest.approx(20, abs=0.01)
    # Rises, not falls: the N = 10 output rises 12 input periods in and falls one later
    found = rises(done.stdout)
    assert found[(20, 2)] - found[(20, 1)] == pytest.approx(20, abs=0.05)
    assert found[(10, 1)] == pytest.approx(12, abs=0.05)


def test_window_short_second_period(tmp_path):
    done = window(tmp_path, divider_deck(short_first=True))
    values = figures(done.stdout)
    assert values["ratio_error"] == pytest.approx(4, abs=0.05)
    found = rises(done.stdout)
    assert found[(10, 3)] - found[(10, 2)] == pytest.approx(6, abs=0.05)


def test_window_without_tran_line_fails(tmp_path):
    deck = divider_deck().replace("tran 25p 90n", "tran 25p 89n")
    done = window(tmp_path, deck)
    assert done.returncode != 0
    assert "no tran line" in done.stdout


def test_window_without_run_folder_fails(tmp_path):
    done = subprocess.run([str(ROOT / "crossings" / "divider_window.sh"), str(tmp_path / "missing")],
                          capture_output=True, text=True)
    assert done.returncode != 0


# BIAS NODES
BIAS_DECK = """bias stand-in with known nodes
.subckt standin nbias pbias VSS
Vst st VSS 1.5
Rst st VSS 1k
Vns ns VSS 0.1
Rns ns VSS 1k
.ends
Vn nbias 0 0.7
Vp pbias 0 0.9
XDUT nbias pbias 0 standin
.tran 100n 10u
.control
run
let i_unit_ua = 10
let power_mw = 1
print i_unit_ua power_mw
.endc
.end
"""


def bias_nodes(tmp_path, deck):
    run = run_folder(tmp_path, "bias", deck)
    return subprocess.run([str(ROOT / "crossings" / "bias_nodes.sh"), str(run)], capture_output=True, text=True)


def test_bias_nodes_known_values(tmp_path):
    done = bias_nodes(tmp_path, BIAS_DECK)
    assert done.returncode == 0, done.stdout + done.stderr
    values = figures(done.stdout)
    assert values["st_v"] == pytest.approx(1.5, abs=1e-3)
    assert values["ns_v"] == pytest.approx(0.1, abs=1e-3)
    assert values["nbias_v"] == pytest.approx(0.7, abs=1e-3)
    assert values["pbias_v"] == pytest.approx(0.9, abs=1e-3)


def test_bias_nodes_without_print_line_fails(tmp_path):
    done = bias_nodes(tmp_path, BIAS_DECK.replace("print i_unit_ua power_mw", "print power_mw"))
    assert done.returncode != 0
    assert "no print line" in done.stdout


def test_bias_nodes_garbled_deck_fails(tmp_path):
    done = bias_nodes(tmp_path, BIAS_DECK.replace("Vn nbias 0 0.7", "Vn nbias 0 zero"))
    assert done.returncode != 0


# SAMPLER SWING
SAMPLER_DECK = """sampler stand-in with known swings
Vp1 p1 0 PULSE(0.1 1.2 4n 100p 100p 400p 1n)
Vhold hold 0 PWL(0 0 10n 0.3 20n 0.7 30n 0.2)
.control
tran 10p 42n
let tc = 1
print tc
.endc
.end
"""


def sampler_swing(tmp_path, deck):
    run = run_folder(tmp_path, "sampler", deck)
    return subprocess.run([str(ROOT / "crossings" / "sampler_swing.sh"), str(run)], capture_output=True, text=True)


def test_sampler_swing_known_values(tmp_path):
    done = sampler_swing(tmp_path, SAMPLER_DECK)
    assert done.returncode == 0, done.stdout + done.stderr
    values = figures(done.stdout)
    assert values["p1_max"] == pytest.approx(1.2, abs=1e-3)
    assert values["p1_min"] == pytest.approx(0.1, abs=1e-3)
    assert values["hold_max"] == pytest.approx(0.7, abs=1e-3)


def test_sampler_swing_without_sweep_fails(tmp_path):
    done = sampler_swing(tmp_path, SAMPLER_DECK.replace("tran 10p 42n", "tran 10p 40n"))
    assert done.returncode != 0
    assert "no coarse sweep" in done.stdout


def test_sampler_swing_garbled_deck_fails(tmp_path):
    done = sampler_swing(tmp_path, SAMPLER_DECK.replace("Vp1 p1 0 PULSE", "Vp1 p1 0 PULSF"))
    assert done.returncode != 0


# BIAS BENCH START-UP
def bias_bench_deck(current_pwl):
    deck = (ROOT / "benches" / "bias.sp").read_text()
    control = deck[deck.index(".control"):deck.index(".endc") + len(".endc")]
    return ("bias stand-in with a known unit current\n"
            "VDD vdd 0 1.8\nRDD vdd 0 18k\n"
            "Vmid vmid 0 0.9\nVwp vwp 0 0.95\nVwn vwn 0 0.85\n"
            "VLN a 0 0\n"
            f"Iu 0 a PWL({current_pwl})\n"
            "VLP b 0 0\nIp 0 b 10u\n"
            ".tran 2n 10u\n"
            + control + "\n.end\n")


def bias_bench(tmp_path, deck):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    return done, figures(done.stdout)


def test_bias_startup_known_rise(tmp_path):
    done, values = bias_bench(tmp_path, bias_bench_deck("0 0 1u 0 2u 10u"))
    assert values["startup_us"] == pytest.approx(1.9, abs=0.01)
    assert values["i_unit_ua"] == pytest.approx(10, abs=0.01)


def test_bias_startup_takes_last_crossing(tmp_path):
    # Overshoot to 12 uA, a dip to 7 uA and a settle at 10 uA: the last crossing of 9 uA is 2/3 us after the dip
    done, values = bias_bench(tmp_path, bias_bench_deck("0 0 1u 0 1.5u 12u 2u 7u 3u 10u"))
    assert values["startup_us"] == pytest.approx(2 + 2 / 3, abs=0.01)


def test_bias_startup_overshoot_then_low_is_timed_on_its_own_level(tmp_path):
    # Settles at 7 uA after a 12 uA overshoot: 6.3 uA is crossed once, on the rise
    done, values = bias_bench(tmp_path, bias_bench_deck("0 0 1u 0 1.5u 12u 3u 7u"))
    assert values["startup_us"] == pytest.approx(1 + 0.5 * 6.3 / 12, abs=0.01)
    assert values["i_unit_ua"] == pytest.approx(7, abs=0.01)


def test_bias_startup_below_half_the_limit_gives_no_figure(tmp_path):
    done, values = bias_bench(tmp_path, bias_bench_deck("0 0 1u 0 2u 4u"))
    assert "startup_us" not in values
    assert "has not started" in done.stdout


def test_bias_startup_stuck_gives_no_figure(tmp_path):
    done, values = bias_bench(tmp_path, bias_bench_deck("0 0 1u 0.149u"))
    assert "startup_us" not in values
    assert "has not started" in done.stdout


def test_bias_startup_without_load_fails(tmp_path):
    deck = bias_bench_deck("0 0 1u 0 2u 10u").replace("VLN a 0 0\n", "")
    done, values = bias_bench(tmp_path, deck)
    assert "startup_us" not in values
