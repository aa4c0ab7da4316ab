#!/usr/bin/env python3
"""Closed loop at 1.0 GHz: lock on presets, step the reference by pi/4, measure the settling."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from panhold import measure  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
N_DIV = 20
F_OUT = N_DIV * F_REF
CYCLES_BEFORE = 12
CYCLES_AFTER = 20
STEP_S = 125e-12  # pi/4 at 1 GHz
LAST = 10
SKIP = 2  # reference edges while the ring starts

# PRESETS
# Codes that the register block holds after trim at tt; the bench presets them as the sequencer would.
BAND = 1
DELAY_CODE = 8
ACQUISITION_CODE = 1
TRACKING_CODE = 8
V1_PRESET = 0.83  # first sample and vavg at lock, tt
V2_PRESET = 1.0  # second sample at lock, tt
REF_EDGE_S = 100e-12
REF_SOURCE_OHM = 50


class LoopError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LoopError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def ngspice(deck, folder, minutes):
    log = folder / (deck.stem + ".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise LoopError(f"{deck.name} ran past {minutes} minutes") from error
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in done.stdout.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if done.returncode != 0 or bad:
        raise LoopError(f"ngspice failed on {deck.name} (exit {done.returncode}): {bad[:3]}; see {log}")
    return done.stdout


def bits(value, count):
    return ["vdd" if value >> index & 1 else "0" for index in range(count)]


def reference_pwl(vdd, cycles_before, cycles_after, step):
    """Reference edges 1 ns into each cycle, late by `step` from the first cycle after the lock."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles_before + cycles_after):
        start = cycle * T_REF + 1e-9 + (step if cycle >= cycles_before else 0.0)
        points += [(start, 0.0), (start + REF_EDGE_S, vdd),
                   (start + T_REF / 2, vdd), (start + T_REF / 2 + REF_EDGE_S, 0.0)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def build_logic(folder):
    """Compiles the schedule for d_cosim into the run folder, with this bench's table codes."""
    sources = [str(ROOT / "rtl" / name) for name in ("schedule_cosim.sv", "schedule.sv")]
    done = subprocess.run(["iverilog", "-g2012", f"-DACQUISITION_CODE={ACQUISITION_CODE}",
                           f"-DTRACKING_CODE={TRACKING_CODE}", "-s", "schedule_cosim",
                           "-o", str(folder / "schedule_cosim.vvp"), *sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise LoopError(f"iverilog failed: {done.stderr.strip()}")


# PRESET SEARCH
def preset_deck(env, vint):
    return f"""* ring at its loop loads, fine path at mid-scale
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
Vdd vdd 0 {{vdd}}
Xbias nbias pbias vmid vwp vwn vdd 0 bias
Xhb vmid 0 vfine nbias vdd 0 hold_buffer
Vint vint 0 {vint}
Xvco vint vfine {' '.join(bits(BAND, 4))} p1 p2 p3 vdd 0 ring_vco
Xs1 p1 0 hold1 vdd 0 sampler
Xs2 p1 0 hold2 vdd 0 sampler
Xob p2 clk_out clk_div vdd 0 out_buffer
Cload clk_out 0 200f
.options method=trap
.tran 20p 60n 0 20p
.meas tran t_first when v(p1)={{vdd/2}} rise=10
.meas tran t_last when v(p1)={{vdd/2}} rise=40
.end
"""


def ring_frequency(env, folder, vint):
    deck = folder / f"preset_{vint:.3f}.sp"
    deck.write_text(preset_deck(env, vint))
    text = ngspice(deck, folder, 5)
    found = {}
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=" and words[0] in ("t_first", "t_last"):
            found[words[0]] = float(words[2])
    if set(found) != {"t_first", "t_last"}:
        raise LoopError(f"preset run at vint = {vint:.3f} V gave no ring period")
    return 30 / (found["t_last"] - found["t_first"])


def preset_vint(env, folder):
    """vint that puts the ring at 1.0 GHz with the hold node at vmid, by secant steps."""
    points = [(0.8, ring_frequency(env, folder, 0.8)), (1.0, ring_frequency(env, folder, 1.0))]
    for _ in range(3):
        (v0, f0), (v1, f1) = points[-2:]
        if f1 == f0:
            raise LoopError("ring frequency does not move with vint")
        guess = min(max(v1 + (F_OUT - f1) * (v1 - v0) / (f1 - f0), 0.3), 1.5)
        points.append((guess, ring_frequency(env, folder, guess)))
        if abs(points[-1][1] - F_OUT) < 0.5e6:
            break
    vint, frequency = points[-1]
    if abs(frequency - F_OUT) > 2e6:
        raise LoopError(f"no vint puts the ring within 2 MHz of 1 GHz (best {frequency / 1e9:.4f} GHz)")
    return vint


# CLOSED LOOP
def loop_deck(env, vint, step):
    vdd = float(env["SIGNOFF_VDD"])
    total = (CYCLES_BEFORE + CYCLES_AFTER) * T_REF
    return f"""* panhold closed loop
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT}/spice/divider.spice
.include {ROOT}/spice/schedule_logic.spice

* SUPPLY AND PORTS
Vdd vdd 0 {{vdd}}
Vref refsrc 0 PWL({reference_pwl(vdd, CYCLES_BEFORE, CYCLES_AFTER, step)})
Rref refsrc ref {REF_SOURCE_OHM}
Vrst rstsrc 0 PWL(0 0 2n 0 2.1n {vdd})
Rrst rstsrc rst_n 1k
Cload clk_out 0 200f

* BLOCKS
Xbias nbias pbias vmid vwp vwn vdd 0 bias
Xvco vint vfine {' '.join(bits(BAND, 4))} p1 p2 p3 vdd 0 ring_vco
Xs1 p1 clk1 hold1 vdd 0 sampler
Xs2 p1 clk2 hold2 vdd 0 sampler
Xdl ref hold1 vavg vmid {' '.join(bits(DELAY_CODE, 4))} g0 g1 g2 g3 g4 clk1 clk2 nbias pbias vdd 0 delay_line
Xhb hold2 clk2 vfine nbias vdd 0 hold_buffer
Xob p2 clk_out clk_div vdd 0 out_buffer
Xdiv clk_div {' '.join(bits(N_DIV, 5))} div vdd 0 divider
Xpfd ref div 0 nbias pbias vint vdd 0 pfd_cp
* The window comparators strobe when sampler 2 closes, so their kickback lands after the trip decision.
Xstrobe clk2 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_1
Xhigh hold1 vavg vwp vwn strobe high vdd 0 strongarm
Xlow vavg hold1 vwp vwn strobe low vdd 0 strongarm
Xlogic ref rst_n high low g0 g1 g2 g3 g4 vdd 0 schedule_logic

.ic v(vint)={vint:.4f} v(hold1)={V1_PRESET} v(vavg)={V1_PRESET} v(hold2)={V2_PRESET} v(xhb.g)={V2_PRESET}
.options method=trap klu
.tran 20p {total:.4e} 0 20p
.control
set numdgt=15
save v(ref) v(p1) i(vdd) v(hold1) v(hold2) v(vavg) v(vfine) v(vint) v(clk_out) v(g0) v(g1) v(g2) v(g3) v(g4)
run
wrdata loop.dat v(ref) v(p1) i(vdd) v(hold1) v(hold2) v(vavg) v(vfine) v(vint) v(clk_out) v(g0) v(g1) v(g2) v(g3) v(g4)
.endc
.end
"""


NAMES = ["v(ref)", "v(p1)", "i(vdd)", "v(hold1)", "v(hold2)", "v(vavg)", "v(vfine)", "v(vint)", "v(clk_out)",
         "v(g0)", "v(g1)", "v(g2)", "v(g3)", "v(g4)"]


def gain_codes(data, ref_times, vdd):
    """Gain code at each reference edge, read 5 ns after it."""
    codes = []
    for edge in ref_times:
        index = np.searchsorted(data["time"], edge + 5e-9)
        index = min(index, len(data["time"]) - 1)
        codes.append(sum(1 << bit for bit in range(5) if data[f"v(g{bit})"][index] > vdd / 2))
    return codes


def analyse(data, vdd, folder):
    ref_times = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    ring_times = measure.crossings(data["time"], data["v(p1)"], vdd / 2, "rise")
    expected = CYCLES_BEFORE + CYCLES_AFTER
    if len(ref_times) != expected:
        raise LoopError(f"{len(ref_times)} reference edges where {expected} were driven")
    ref_times = measure.centred_reference(ref_times[SKIP:], ring_times, F_OUT, LAST)
    errors = measure.relative_to_final(measure.nearest_edge_errors(ref_times, ring_times, F_OUT), LAST)
    locked = data["time"][-1] - LAST * T_REF
    figures = {
        "lock_error_rad": measure.lock_error(errors, LAST),
        "settle_cycles_pi4": measure.settle_cycles(errors, CYCLES_BEFORE - SKIP),
        "power_mw": 1e3 * measure.mean_power(data["time"], data["i(vdd)"], vdd, locked, data["time"][-1]),
        "ref_spur_dbc": measure.spur_dbc(data["time"], data["v(clk_out)"], F_OUT, F_REF, locked, data["time"][-1]),
    }
    codes = gain_codes(data, ref_times, vdd)
    if not any(codes):
        raise LoopError("the gain code stayed 0: the schedule logic did not run")
    step = CYCLES_BEFORE - SKIP
    figures["schedule_changes"] = sum(1 for before, after in zip(codes[step:], codes[step + 1:]) if before != after)
    with open(folder / "cycles.csv", "w") as table:
        table.write("cycle,error_rad,gain_code\n")
        for cycle, (error, code) in enumerate(zip(errors, codes), SKIP):
            table.write(f"{cycle},{error:.5f},{code}\n")
    return figures, errors, codes


def plot(data, errors, codes, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles = np.arange(len(errors)) + SKIP - CYCLES_BEFORE
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 7), sharex=True)
    top.plot(cycles, errors, "o-")
    top.axhspan(-0.05, 0.05, color="0.9")
    top.set_ylabel("phase error (rad)")
    middle.step(cycles, codes, where="post")
    middle.set_ylabel("gain code")
    hold_time = data["time"] / T_REF - CYCLES_BEFORE - 0.05
    bottom.plot(hold_time, data["v(vfine)"], lw=0.8)
    bottom.set_ylabel("vfine (V)")
    bottom.set_xlabel("reference cycles after the pi/4 step")
    top.set_title("panhold closed loop, transistors, tt, 1.0 GHz")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="also write the lock transient to this PNG")
    arguments = parser.parse_args()

    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    vint = preset_vint(env, folder)
    print(f"vint_preset = {vint:.4f}")

    build_logic(folder)
    deck = folder / "loop.sp"
    deck.write_text(loop_deck(env, vint, STEP_S))
    ngspice(deck, folder, 50)
    data = measure.read_wrdata(folder / "loop.dat", NAMES)
    figures, errors, codes = analyse(data, vdd, folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    plot(data, errors, codes, arguments.plot or folder / "lock_transient.png")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
