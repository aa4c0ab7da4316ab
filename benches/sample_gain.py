#!/usr/bin/env python3
import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from panhold import measure  # noqa: E402

T_REF = 20e-9
T_OUT = 1e-9
OMEGA = 2 * np.pi / T_OUT
DELAY_CODE = 8
CODES = list(range(32))

# RING OPERATING POINT
# Band 1 runs at 1.000 GHz with these controls at tt. The replica stage is starved the same way.
BAND = 1
VINT = 0.95
VFINE = 0.44

# REPLICA EDGE
# The pulse edges copy the ring's own p3 edges and the width sets p1's high time to the ring's.
EDGE_START = 0.5e-9
EDGE_RISE = 160e-12
EDGE_FALL = 140e-12
EDGE_WIDTH = 355e-12
EDGE_OHM = 100
BURST_BEFORE = 1.5e-9
BURST_AFTER = 3e-9
SLOPE_TOLERANCE = 0.1

# REFERENCE AND LEVELS
# The zero phase centres v1 and v2 on vmid (VDD/2) at code 0. With t2 - t1 at one output period this
# is the lock point, and with a base delay error both samplers still stay on their ramps.
FIRST_EDGE = 1e-9
PHASE_GUESS = -0.76e-9  # reference edge against the train that centres v1 and v2 on vmid at tt
REF_EDGE = 100e-12
REF_OHM = 50
CODE_OHM = 1000
LEVEL_CHANGE = 12e-9    # codes and levels move here, after both closes and the read-out

# MEASUREMENT
SHIFT = 30e-12          # +-0.19 rad: numerical noise is near 1 mV on a held value
DV1 = 0.05
W0_STEP = 0.05
READ_AFTER = 0.2e-9
WARM_UP = 10
PROBE_WARM_UP = 6
PROBE_OFFSETS = [offset * 1e-12 for offset in range(-240, 321, 80)]
MIN_PREDICTION = 0.05

# TIME STEP
# Each measured reference cycle is paced from just before its edge to after the last read-out.
# The bias nodes settle through warm-up cycles that are not paced.
FINE_HZ = 7.31e9        # about 20 ps steps
COARSE_HZ = 4.73e9      # about 30 ps steps, for W0 only
PACE_BEFORE = 0.1e-9
PROBE_SPAN = 3.5e-9
READ_MARGIN = 0.45e-9   # after the probe's latest close in the gain run
CLOSE_MARGIN = 0.15e-9  # the same in the delay line runs
MAX_STEP = 0.5e-9
SLOPE_RELTOL = 3e-4     # dt2/dv1 needs sub-picosecond closes, which the default 1e-3 misses


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def ngspice(folder, name, text, vectors):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in done.stdout.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck.name} (exit {done.returncode}): {bad[:3]}; see {log}")
    return measure.read_wrdata(folder / f"{name}.dat", vectors)


# SOURCES
def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def reference_source(edges, vdd):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + REF_EDGE, vdd),
                   (edge + T_REF / 2, vdd), (edge + T_REF / 2 + REF_EDGE, 0.0)]
    return pwl(points)


def level_source(levels, edges, edge=100e-12):
    points = [(0.0, levels[0])]
    for before, level, start in zip(levels, levels[1:], edges):
        if level != before:
            points += [(start + LEVEL_CHANGE, before), (start + LEVEL_CHANGE + edge, level)]
    return pwl(points)


def code_sources(codes, edges, vdd):
    lines = []
    for bit in range(5):
        levels = [vdd * (code >> bit & 1) for code in codes]
        lines += [f"Vg{bit} gs{bit} 0 {level_source(levels, edges)}", f"Rg{bit} gs{bit} g{bit} {CODE_OHM}"]
    lines += [f"Vd{bit} d{bit} 0 {vdd * (DELAY_CODE >> bit & 1)}" for bit in range(4)]
    return "\n".join(lines)


def edge_train(edges, vdd):
    """Pulses on the exact 1 ns grid, in a burst around each reference edge."""
    points = [(0.0, 0.0)]
    for edge in edges:
        first = int(np.ceil((edge - BURST_BEFORE - EDGE_START) / T_OUT))
        last = int(np.floor((edge + BURST_AFTER - EDGE_START) / T_OUT))
        for count in range(max(first, 0), last + 1):
            start = EDGE_START + count * T_OUT
            if start > points[-1][0]:
                points += [(start, 0.0), (start + EDGE_RISE, vdd), (start + EDGE_RISE + EDGE_WIDTH, vdd),
                           (start + EDGE_RISE + EDGE_WIDTH + EDGE_FALL, 0.0)]
    return pwl(points)


def pacer(windows):
    """Gated sines on a dummy capacitor; each window is (start, stop, frequency)."""
    if not windows:
        return ""
    terms = []
    for frequency in sorted({window[2] for window in windows}):
        gate = [(0.0, 0)]
        for start, stop, _ in (window for window in windows if window[2] == frequency):
            gate += [(start - 0.05e-9, 0), (start, 1), (stop, 1), (stop + 0.05e-9, 0)]
        table = ", ".join(f"{time:.6e}, {value}" for time, value in gate)
        terms.append(f"pwl(time, {table}) * sin({2 * np.pi * frequency:.6e} * time)")
    return f"""* TIME STEP
* The truncation error of this dummy capacitor holds the step near 20 ps (30 ps for the W0 cycles)
* through each measured cycle. Between these windows nothing switches and the step may grow to
* MAX_STEP, so a run takes about a third of the steps of a 20 ps limit throughout.
Bpace pace 0 V = {" + ".join(terms)}
Cpace pace 0 1p
"""


def windows(edges, span, frequency):
    return [(edge - PACE_BEFORE, edge + span, frequency) for edge in edges]


# NETLIST PIECES
def deck_head(env, title):
    vdd = float(env["SIGNOFF_VDD"])
    bands = "\n".join(f"Vb{bit} b{bit} 0 {vdd * (BAND >> bit & 1)}" for bit in range(4))
    return f"""{title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}

* SUPPLY AND BIAS
* vmid comes from a source at its DC value: the ladder recovers from the pair-A kicks over
* microseconds, which would drift W0 through the run.
VDD VDD 0 {{vdd}}
XBIAS nbias pbias vmid_ladder vwp vwn VDD 0 bias
Vmid vmid 0 {{vdd/2}}
Vint vint 0 {VINT}
Vfine vfine 0 {VFINE}
{bands}
"""


def ring_stage(index, inp, out):
    return f"""XMP{index} {out} {inp} VDD VDD sky130_fd_pr__pfet_01v8 W=7 L=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMN{index} {out} {inp} sn{index} 0 sky130_fd_pr__nfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNC{index} sn{index} vint 0 0 sky130_fd_pr__nfet_01v8_lvt W=7 L=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XNK{index} sn{index} VDD 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNF{index} sn{index} nfine 0 0 sky130_fd_pr__nfet_01v8 W=2.8 L=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
XC{index}0 {out} m{index}0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.55
XS{index}0 m{index}0 b0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC{index}1 {out} m{index}1 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=3.25
XS{index}1 m{index}1 b1 0 0 sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XC{index}2 {out} m{index}2 sky130_fd_pr__cap_mim_m3_1 W=3.15 L=3.25
XS{index}2 m{index}2 b2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC{index}3 {out} m{index}3 sky130_fd_pr__cap_mim_m3_1 W=3.15 L=6.65
XS{index}3 m{index}3 b3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CW{index} {out} 0 2f
"""


P2_LOAD = """XLP p2x p2 VDD VDD sky130_fd_pr__pfet_01v8 W=7 L=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XLN p2x p2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""


def replica_edge(edges, vdd):
    return f"""* REPLICA RING EDGE
* Stages 1 and 2 of ring_vco at the ring's controls. Stage 1 turns an exact 1 GHz pulse train into
* p1. Stage 2 loads p1 as in the ring and drives the out_buffer input that p2 sees there. The
* train runs in bursts around each reference edge, because outside the sampling windows the
* samplers' steering is off and nothing depends on p1.
Vedge es 0 {edge_train(edges, vdd)}
Redge es p3 {EDGE_OHM}
XGP nfine vfine VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGN nfine nfine 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
{ring_stage(1, 'p3', 'p1')}{ring_stage(2, 'p1', 'p2')}{P2_LOAD}"""


HOLD_LOADS = """* HOLD NODE LOADS
* v1 also drives one input of each window comparator, copied here as the StrongARM's input
* pair, tail and cascodes with the other input on vavg. The hold buffer's isolation switch on h2
* is held open, so the read-out holds sampler 2's own charge.
.subckt window_input inp inn VDD VSS
XRT VDD nt VSS sky130_fd_pr__res_high_po_0p35 L=200
XMT0 nt nt VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA ta nt VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 xa inp ta VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 xb inn ta VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA VDD VDD xa VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB VDD VDD xb VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends window_input
XWH v1 vavg VDD 0 window_input
XWL vavg v1 VDD 0 window_input
XHN h2 0 hg 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XHP h2 VDD hg VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
CHG hg 0 2f
"""


CLOCK_LOADS = """* CLOCK LOADS
* With v1 from a source the samplers only load clk1 and clk2. Their clock stages are copied from
* sampler with the ramp-window gates on c0, and the track switch gates are lumped as capacitors.
.subckt sampler_clock clk VDD VSS
XI0P c0 clk VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XI0N c0 clk VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI1P c1 c0 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XI1N c1 c0 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTEP c0 VSS c2 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XTEN c0 VDD c2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDPP gp c1 VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XDPN gp c1 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDNP gn c2 VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XDNN gn c2 VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XW1P w1 c0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW1N w1 c0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XW3P wl c0 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW3N wl c0 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWP gp VSS 100f
CWN gn VSS 70f
CWL wl VSS 30f
.ends sampler_clock
XC1 clk1 VDD 0 sampler_clock
XC2 clk2 VDD 0 sampler_clock
"""


def transient(stop, name, vectors, reltol=None):
    listed = " ".join(f"v({vector})" for vector in vectors)
    options = f" reltol={reltol:g}" if reltol else ""
    return f""".options method=trap klu{options}
.tran 20p {stop:.6e} 0 {MAX_STEP:.3e}
.control
set numdgt=15
save {listed}
run
wrdata {name}.dat {listed}
.endc
.end
"""


# RING
def ring_deck(env):
    return deck_head(env, "ring at the gain bench's band and controls") + f"""
XR vint vfine b0 b1 b2 b3 p1 p2 p3 VDD 0 ring_vco
XS1 p1 0 h1 VDD 0 sampler
XS2 p1 0 h2 VDD 0 sampler
{P2_LOAD}.ic v(p1)=0 v(p2)={{vdd}} v(p3)=0
.options method=trap
.tran 20p 25n uic
.control
set numdgt=15
save v(p1)
run
wrdata ring.dat v(p1)
.endc
.end
"""


def edge_figures(time, value, vdd, spans):
    """Period, 30-70% rise slope and high time of value's rising edges inside the spans."""
    rises = measure.crossings(time, value, vdd / 2, "rise")
    falls = measure.crossings(time, value, vdd / 2, "fall")
    lows = measure.crossings(time, value, 0.3 * vdd, "rise")
    highs = measure.crossings(time, value, 0.7 * vdd, "rise")
    periods, slopes, widths = [], [], []
    for start, stop in spans:
        inside = rises[(rises > start) & (rises < stop)]
        periods += list(np.diff(inside))
        for edge in inside:
            low, high, fall = lows[lows < edge], highs[highs > edge], falls[falls > edge]
            if len(low) and len(high) and len(fall) and fall[0] < stop:
                slopes.append(0.4 * vdd / (high[0] - low[-1]))
                widths.append(fall[0] - edge)
    if len(periods) < 3 or len(slopes) < 3:
        raise BenchError("too few edges to measure the edge shape")
    return float(np.mean(periods)), float(np.mean(slopes)), float(np.mean(widths))


# SAMPLING PATH
PATH_VECTORS = ["p1", "clk1", "clk2", "v1", "h2"]


def path_deck(env, title, name, edges, codes, vavg, paced):
    vdd = float(env["SIGNOFF_VDD"])
    return deck_head(env, title) + f"""
{replica_edge(edges, vdd)}
* REFERENCE, CODES AND AVERAGE
* vavg is held at v1's zero-shift value, so the averaging capacitor cannot drift through the run.
Vref refs 0 {reference_source(edges, vdd)}
Rref refs ref {REF_OHM}
{code_sources(codes, edges, vdd)}
Vavg vavg 0 {vavg:.6f}

* SAMPLING PATH
XS1 p1 clk1 v1 VDD 0 sampler
XS2 p1 clk2 h2 VDD 0 sampler
XDL ref v1 vavg vmid d0 d1 d2 d3 g0 g1 g2 g3 g4 clk1 clk2 nbias pbias VDD 0 delay_line

{HOLD_LOADS}
{pacer(paced)}
{transient(edges[-1] + 4e-9, name, PATH_VECTORS)}"""


# DELAY LINE ALONE
DELAY_VECTORS = ["clk1", "clk2", "xdl.ramp"]


def delay_deck(env, title, name, edges, codes, levels, paced, reltol=None):
    vdd = float(env["SIGNOFF_VDD"])
    return deck_head(env, title) + f"""
* REFERENCE, CODES AND LEVELS
Vref refs 0 {reference_source(edges, vdd)}
Rref refs ref {REF_OHM}
{code_sources(codes, edges, vdd)}
Vv1 v1 0 {level_source([level[0] for level in levels], edges)}
Vavg vavg 0 {level_source([level[1] for level in levels], edges)}

* DELAY LINE
XDL ref v1 vavg vmid d0 d1 d2 d3 g0 g1 g2 g3 g4 clk1 clk2 nbias pbias VDD 0 delay_line

{CLOCK_LOADS}
{pacer(paced)}
{transient(edges[-1] + 4e-9, name, DELAY_VECTORS, reltol)}"""


# READ-OUT
def at(data, name, when):
    return float(np.interp(when, data["time"], data[name]))


def one_crossing(data, name, level, direction, start, stop):
    time = data["time"]
    first = max(np.searchsorted(time, start) - 1, 0)
    last = np.searchsorted(time, stop) + 1
    try:
        found = measure.crossings(time[first:last], data[name][first:last], level, direction)
    except measure.MeasureError:
        found = []
    found = [value for value in found if start <= value <= stop]
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} {direction} crossings between {start * 1e9:.3f} and "
                         f"{stop * 1e9:.3f} ns where one was expected")
    return found[0]


def closes(data, edges, vdd):
    rows = []
    for edge in edges:
        t1 = one_crossing(data, "clk1", vdd / 2, "fall", edge, edge + 4e-9)
        t2 = one_crossing(data, "clk2", vdd / 2, "fall", t1, edge + 4e-9)
        rows.append({"edge": edge, "t1": t1, "t2": t2})
    return rows


def samples(data, edges, vdd):
    rows = closes(data, edges, vdd)
    for row in rows:
        row["p1"] = one_crossing(data, "p1", vdd / 2, "rise", row["t1"] - T_OUT, row["t1"])
        row["p2"] = one_crossing(data, "p1", vdd / 2, "rise", row["t2"] - T_OUT, row["t2"])
        row["v1"] = at(data, "v1", row["t1"] + READ_AFTER)
        row["v2"] = at(data, "h2", row["t2"] + READ_AFTER)
        row["theta"] = OMEGA * (row["edge"] - row["p1"])
    return rows


def reference_edges(phase, offsets):
    return [FIRST_EDGE + index * T_REF + phase + offset for index, offset in enumerate(offsets)]


# RUNS
def run_ring(env, folder, vdd):
    data = ngspice(folder, "ring", ring_deck(env), ["p1"])
    return edge_figures(data["time"], data["p1"], vdd, [(10e-9, 25e-9)])


def run_probe(env, folder, vdd):
    """Zero phase, v1 there, and the delay from the reference edge to sampler 2's close."""
    offsets = [0.0] * PROBE_WARM_UP + PROBE_OFFSETS
    edges = reference_edges(PHASE_GUESS, offsets)
    data = ngspice(folder, "probe", path_deck(env, "gain bench phase probe", "probe", edges, [0] * len(edges),
                                              vdd / 2, windows(edges[PROBE_WARM_UP:], PROBE_SPAN, FINE_HZ)),
                   PATH_VECTORS)
    rows = samples(data, edges[PROBE_WARM_UP:], vdd)
    v1 = np.array([row["v1"] for row in rows])
    centre = (v1 + np.array([row["v2"] for row in rows])) / 2
    rising = np.flatnonzero((centre[:-1] < vdd / 2) & (centre[1:] >= vdd / 2))
    if len(rising) != 1:
        raise BenchError("the held values do not rise through vmid exactly once over the probe offsets: "
                         + ", ".join(f"{value:.3f}" for value in centre))
    index = rising[0]
    fraction = (vdd / 2 - centre[index]) / (centre[index + 1] - centre[index])
    offset = PROBE_OFFSETS[index] + fraction * (PROBE_OFFSETS[index + 1] - PROBE_OFFSETS[index])
    delay = max(row["t2"] - row["edge"] for row in rows)
    return PHASE_GUESS + offset, v1[index] + fraction * (v1[index + 1] - v1[index]), delay


def run_gain(env, folder, vdd, phase, vavg, delay):
    offsets = [0.0] * WARM_UP + [shift for _ in CODES for shift in (SHIFT, -SHIFT)]
    codes = [0] * WARM_UP + [code for code in CODES for _ in (0, 1)]
    edges = reference_edges(phase, offsets)
    measured = edges[WARM_UP:]
    data = ngspice(folder, "gain", path_deck(env, "sample gain on the replica edge", "gain", edges, codes, vavg,
                                             windows(measured, delay + READ_MARGIN, FINE_HZ)), PATH_VECTORS)
    rows = samples(data, measured, vdd)
    replica = edge_figures(data["time"], data["p1"], vdd, [(edge - 1e-9, edge + 3e-9) for edge in measured])
    return rows, replica


def run_slope(env, folder, vdd, vavg, delay):
    """dt2/dv1 with v1 from a source at vavg + DV1 and vavg - DV1, two cycles a code."""
    levels = [(vavg, vavg)] * WARM_UP + [(vavg + sign * DV1, vavg) for _ in CODES for sign in (1, -1)]
    codes = [0] * WARM_UP + [code for code in CODES for _ in (0, 1)]
    edges = reference_edges(0.0, [0.0] * len(codes))
    measured = edges[WARM_UP:]
    data = ngspice(folder, "slope", delay_deck(env, "delay line gain against v1", "slope", edges, codes, levels,
                                               windows(measured, delay + CLOSE_MARGIN, FINE_HZ), SLOPE_RELTOL),
                   DELAY_VECTORS)
    rows = closes(data, measured, vdd)
    edge = measured[0]
    top = one_crossing(data, "xdl.ramp", vdd / 2 + 0.1, "fall", edge, edge + 4e-9)
    bottom = one_crossing(data, "xdl.ramp", vdd / 2 - 0.1, "fall", edge, edge + 4e-9)
    middle = one_crossing(data, "xdl.ramp", vdd / 2, "fall", edge, edge + 4e-9)
    return rows, 0.2 / (bottom - top), rows[0]["t2"] - middle


def run_w0(env, folder, vdd, delay):
    """t2 - t1 at v1 = vavg, with vavg at vmid - W0_STEP and vmid + W0_STEP, two cycles a code."""
    levels = [(vdd / 2, vdd / 2)] * WARM_UP + [(vdd / 2 + sign * W0_STEP,) * 2 for _ in CODES for sign in (-1, 1)]
    codes = [0] * WARM_UP + [code for code in CODES for _ in (0, 1)]
    edges = reference_edges(0.0, [0.0] * len(codes))
    measured = edges[WARM_UP:]
    data = ngspice(folder, "w0", delay_deck(env, "delay line base timing across codes", "w0", edges, codes, levels,
                                            windows(measured, delay + CLOSE_MARGIN, COARSE_HZ)), DELAY_VECTORS)
    return closes(data, measured, vdd)


# FIGURES
def figures(ring, vavg, pairs, replica, slope_rows, ramp_slope, trip_delay, w0_rows):
    ring_period, ring_slope, ring_width = ring
    edge_period, edge_slope, edge_width = replica
    if abs(edge_period / T_OUT - 1) > 1e-3:
        raise BenchError(f"replica edge period {edge_period * 1e12:.2f} ps is not one output period")
    if abs(edge_slope / ring_slope - 1) > SLOPE_TOLERANCE:
        raise BenchError(f"replica edge slope {edge_slope * 1e-9:.2f} V/ns is not within "
                         f"{SLOPE_TOLERANCE:.0%} of the ring's {ring_slope * 1e-9:.2f} V/ns")

    plus, minus = pairs[0::2], pairs[1::2]
    dtheta = np.array([high["theta"] - low["theta"] for high, low in zip(plus, minus)])
    if np.any(np.abs(dtheta / (2 * OMEGA * SHIFT) - 1) > 0.01):
        raise BenchError("a shifted pair did not sample the same replica edge")
    dv1 = np.array([high["v1"] - low["v1"] for high, low in zip(plus, minus)])
    dv2 = np.array([high["v2"] - low["v2"] for high, low in zip(plus, minus)])
    dvdtheta = dv2 / dtheta
    k_sspd = dvdtheta[0]
    close_move = (plus[0]["t2"] - plus[0]["p2"]) - (minus[0]["t2"] - minus[0]["p2"])
    slope = dv2[0] / close_move

    # t1 does not depend on v1, so t2 is taken from the reference edge and t1's noise stays out
    t2 = np.array([row["t2"] - row["edge"] for row in slope_rows])
    dt2dv1 = (t2[0::2] - t2[1::2]) / (2 * DV1)
    gamma = -slope * dt2dv1
    predicted = k_sspd * (1 - gamma)
    usable = predicted > MIN_PREDICTION
    if not usable.any():
        raise BenchError(f"no gain code has a prediction above {MIN_PREDICTION} V/rad")
    error = np.max(np.abs(dvdtheta[usable] / predicted[usable] - 1)) * 100

    w0 = np.array([row["t2"] - row["t1"] for row in w0_rows])
    values = {
        "ring_ghz": 1e-9 / ring_period,
        "ring_slope_v_ns": ring_slope * 1e-9,
        "edge_slope_v_ns": edge_slope * 1e-9,
        "ring_high_ps": ring_width * 1e12,
        "edge_high_ps": edge_width * 1e12,
        "vavg_v": vavg,
        "v1_zero_v": (plus[0]["v1"] + minus[0]["v1"]) / 2,
        "v2_zero_v": (plus[0]["v2"] + minus[0]["v2"]) / 2,
        "k_sspd_v_rad": k_sspd,
        "k_sspd1_v_rad": float(np.mean(dv1 / dtheta)),
        "s_v_ns": slope * 1e-9,
        "s_r_v_ns": ramp_slope * 1e-9,
        "trip_delay_ps": trip_delay * 1e12,
        "t2_minus_t1_ns": np.mean(w0) * 1e9,
        "w0_spread_ps": max(np.ptp(w0[0::2]), np.ptp(w0[1::2])) * 1e12,
        "gain_error_max_pct": error,
    }
    for code in CODES:
        values[f"dvdtheta_c{code:02d}"] = dvdtheta[code]
        values[f"predicted_c{code:02d}"] = predicted[code]
        values[f"gamma_c{code:02d}"] = gamma[code]
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        raise BenchError(f"not finite: {', '.join(bad)}")
    return values, gamma, dvdtheta, predicted


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    # Two ngspice runs at a time: the probe sets the phase, vavg and pacing of the later runs.
    with ThreadPoolExecutor(max_workers=2) as pool:
        ring = pool.submit(run_ring, env, folder, vdd)
        phase, vavg, delay = pool.submit(run_probe, env, folder, vdd).result()
        gain = pool.submit(run_gain, env, folder, vdd, phase, vavg, delay)
        slope = pool.submit(run_slope, env, folder, vdd, vavg, delay)
        w0 = pool.submit(run_w0, env, folder, vdd, delay)
        pairs, replica = gain.result()
        slope_rows, ramp_slope, trip_delay = slope.result()
        values, gamma, dvdtheta, predicted = figures(ring.result(), vavg, pairs, replica, slope_rows,
                                                     ramp_slope, trip_delay, w0.result())

    with open(folder / "gain_codes.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["code", "gamma_dc", "dvdtheta_v_rad", "predicted_v_rad"])
        for code in CODES:
            writer.writerow([code, f"{gamma[code]:.5f}", f"{dvdtheta[code]:.5f}", f"{predicted[code]:.5f}"])
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"sample_gain: {error}", file=sys.stderr)
        sys.exit(1)
