#!/usr/bin/env python3
import csv
import os
import subprocess
import sys
import tempfile
import threading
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
DELAY_STEP_CODES = (6, 10)
CODES = list(range(32))
TRIM_CODE = 4           # base trim of the gain runs, which centre v1 and v2 by the phase probe
# The base runs stop at code 5 of the eight. Every code adds delay, so once each channel is late at
# code 5, codes 6 and 7 can only be later. best_trim fails where that does not hold.
TRIM_CODES = list(range(6))
# A trim capacitor whose switch has just opened still loads r3 in the next cycle, by up to 36 ps at
# tt. Each code is held for TRIM_HOLD cycles and only the last is read, as the loop holds its trim.
TRIM_HOLD = 2           # cycles a code in the base runs
OFFSET_CODES = [0, 8, 16, 20, 24, 28, 31]
S_EPS = 0.1             # v1 - vavg held by a base-delay error, V

# RING OPERATING POINT
# The gain bench finds the band and vint for 1 GHz at its corner before the other runs.
VFINE = 0.44
OPERATING = {"band": 1, "vint": 0.95}

# REPLICA EDGE
# p1 rises on the fall of p3, which in the ring is a starved stage's slow pull-down, and its slope
# follows that fall. The bench fits the pulse's fall time at its corner so that p1 rises at the
# ring's own slope, and keeps the fall's midpoint EDGE_MIDPOINT after the start, so that p1's phase
# and high time stay those of the ring.
EDGE_START = 0.5e-9
EDGE_RISE = 160e-12
EDGE_MIDPOINT = 585e-12
EDGE = {"fall": 380e-12}
FIT_FALLS = (250e-12, 500e-12)
FIT_LIMITS = (100e-12, 2 * (EDGE_MIDPOINT - EDGE_RISE))
EDGE_OHM = 100
BURST_BEFORE = 1.5e-9
BURST_AFTER = 3e-9
SLOPE_TOLERANCE = 0.1

# REFERENCE AND LEVELS
# The zero phase centres v1 and v2 on vmid (VDD/2) at code 0. With t2 - t1 at one output period this
# is the lock point, and with a base delay error both samplers still stay on their ramps.
FIRST_EDGE = 1e-9
PHASE_GUESS = -1.15e-9  # reference edge against the train that centres v1 and v2 on vmid at tt
REF_EDGE = 100e-12
REF_OHM = 50
CODE_OHM = 1000
LEVEL_CHANGE = 12e-9    # codes and levels move here, after both closes and the read-out

# MEASUREMENT
SHIFT = 30e-12          # +-0.19 rad: numerical noise is near 1 mV on a held value
DV1 = 0.05
W0_STEP = 0.05
READ_AFTER = 0.2e-9
WARM_UP = 4
PROBE_WARM_UP = 3
PROBE_OFFSETS = [offset * 1e-12 for offset in range(-480, 481, 80)]
MIN_PREDICTION = 0.05
SCHEDULE_GAMMA = (0.45, 0.81)  # tracking end of the schedule once alpha lies in 0.85 to 1.4

# TIME STEP
# Each measured reference cycle is paced from just before its edge to after the last read-out.
# The bias nodes settle through warm-up cycles that are not paced.
FINE_HZ = 7.31e9        # about 20 ps steps
COARSE_HZ = 4.73e9      # about 30 ps steps, for W0 only
PACE_BEFORE = 0.1e-9
PACE_LEAD = 1.0e-9      # pacing starts this long before the first close, after the coarse delay
PROBE_SPAN = 3.5e-9
READ_MARGIN = 0.45e-9   # after the probe's latest close in the gain run
CLOSE_MARGIN = 0.15e-9  # the same in the delay line runs
CLOSE_WINDOW = 5.5e-9   # both closes fall within this of the reference edge, down to N = 10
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


CPU_FILE = "cpu.txt"
CPU_LOCK = threading.Lock()


def run_cpu(command, folder):
    """Runs command and returns its exit code, output and CPU seconds (user and system)."""
    with tempfile.TemporaryFile(mode="w+") as out, tempfile.TemporaryFile(mode="w+") as err:
        child = subprocess.Popen(command, cwd=folder, stdout=out, stderr=err, text=True)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        return child.returncode, out.read(), err.read(), usage.ru_utime + usage.ru_stime


def cpu_minutes(path):
    """Sum of the CPU seconds column of the run table, in minutes."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        seconds = [float(row[1]) for row in rows if len(row) == 2]
    except (OSError, ValueError) as error:
        raise BenchError(f"CPU table {path} cannot be read: {error}") from None
    if not rows or len(seconds) != len(rows):
        raise BenchError(f"CPU table {path} is empty or garbled")
    return sum(seconds) / 60


def ngspice(folder, name, text, vectors):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    code, stdout, stderr, seconds = run_cpu(["ngspice", "-b", deck.name], folder)
    log = folder / f"{name}.log"
    log.write_text(stdout + stderr + f"\nCPU seconds = {seconds:.1f}\n")
    with CPU_LOCK, open(folder / CPU_FILE, "a") as table:
        table.write(f"{name} {seconds:.1f}\n")
    bad = [line for line in stdout.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if code != 0 or bad:
        raise BenchError(f"ngspice failed on {deck.name} (exit {code}): {bad[:3]}; see {log}")
    return measure.read_wrdata(folder / f"{name}.dat", vectors)


# SOURCES
def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def reference_source(edges, vdd, period=T_REF):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + REF_EDGE, vdd),
                   (edge + period / 2, vdd), (edge + period / 2 + REF_EDGE, 0.0)]
    return pwl(points)


def level_source(levels, edges, edge=100e-12, change=LEVEL_CHANGE):
    points = [(0.0, levels[0])]
    for before, level, start in zip(levels, levels[1:], edges):
        if level != before:
            points += [(start + change, before), (start + change + edge, level)]
    return pwl(points)


def code_sources(codes, edges, vdd, delay_codes=None, trim_codes=None, fast=None, change=LEVEL_CHANGE):
    """Gain code, delay code, base trim and fast mode per cycle, each through its own resistor."""
    count = len(codes)
    delay_codes = delay_codes or [DELAY_CODE] * count
    trim_codes = trim_codes or [TRIM_CODE] * count
    fast = fast or [0] * count
    if not len(delay_codes) == len(trim_codes) == len(fast) == count:
        raise BenchError("code lists of unequal length")
    lines = []
    for prefix, node, width, values in (("Vg", "g", 5, codes), ("Vd", "d", 4, delay_codes),
                                        ("Vt", "trim", 3, trim_codes), ("Vf", "fast", 1, fast)):
        for bit in range(width):
            name = f"{node}{bit}" if width > 1 else node
            levels = [vdd * (value >> bit & 1) for value in values]
            lines += [f"{prefix}{bit} {name}s 0 {level_source(levels, edges, change=change)}",
                      f"R{prefix}{bit} {name}s {name} {CODE_OHM}"]
    return "\n".join(lines)


def delay_line(vint="vint", vfine="vfine", bands="b0 b1 b2 b3"):
    return (f"XDL ref v1 vavg d0 d1 d2 d3 g0 g1 g2 g3 g4 trim0 trim1 trim2 fast {vint} {vfine} VDD VDD {bands} "
            "v1b vavgb clk1 clk2 nbias pbias VDD 0 delay_line")


def edge_train(edges, vdd):
    """Pulses on the exact 1 ns grid, in a burst around each reference edge."""
    points = [(0.0, 0.0)]
    for edge in edges:
        first = int(np.ceil((edge - BURST_BEFORE - EDGE_START) / T_OUT))
        last = int(np.floor((edge + BURST_AFTER - EDGE_START) / T_OUT))
        for count in range(max(first, 0), last + 1):
            start = EDGE_START + count * T_OUT
            if start > points[-1][0]:
                fall = EDGE["fall"]
                points += [(start, 0.0), (start + EDGE_RISE, vdd), (start + EDGE_MIDPOINT - fall / 2, vdd),
                           (start + EDGE_MIDPOINT + fall / 2, 0.0)]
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


def windows(edges, span, frequency, start=-PACE_BEFORE):
    return [(edge + start, edge + span, frequency) for edge in edges]


# NETLIST PIECES
def deck_head(env, title):
    vdd = float(env["SIGNOFF_VDD"])
    bands = band_lines(OPERATING["band"], vdd)
    return f"""{title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}

* SUPPLY AND BIAS
VDD VDD 0 {{vdd}}
XBIAS nbias pbias vmid vwp vwn VDD 0 bias
Vint vint 0 {OPERATING["vint"]:.5f}
Vfine vfine 0 {VFINE}
{bands}
"""


def ring_stage(index, inp, out):
    """The delay line's copy of a ring stage, so the bench's edge follows the ring that it copies."""
    return f"XRS{index} {inp} {out} vint nfine fg1 fg2 fg3 b0 b1 b2 b3 VDD 0 delay_line_stage\n"


P2_LOAD = "XLP p2 p2x VDD 0 delay_line_load\n"


def replica_edge(edges, vdd):
    return f"""* REPLICA RING EDGE
* Two ring stages at the ring's controls. Stage 1 turns an exact 1 GHz pulse train into
* p1. Stage 2 loads p1 as in the ring and drives the out_buffer input that p2 sees there. The
* train runs in bursts around each reference edge, because outside the sampling windows the
* samplers' steering is off and nothing depends on p1.
Vedge es 0 {edge_train(edges, vdd)}
Redge es p3 {EDGE_OHM}
XFINE vint vfine VDD VDD nfine fg1 fg2 fg3 VDD 0 delay_line_fine
{ring_stage(1, 'p3', 'p1')}{ring_stage(2, 'p1', 'p2')}{P2_LOAD}"""


HOLD_LOADS = """* HOLD NODE LOADS
* The buffered v1b drives one input of each of the four schedule and monitor comparators, copied
* here as the StrongARM's input pair, tail and cascodes with the other input on vavgb. The hold
* buffer's isolation switch on h2 is held open, so the read-out holds sampler 2's own charge.
.subckt window_input inp inn VDD VSS
XRT VDD nt VSS sky130_fd_pr__res_high_po_0p35 L=200
XMT0 nt nt VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA ta nt VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 xa inp ta VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 xb inn ta VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA VDD VDD xa VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB VDD VDD xb VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends window_input
XWH v1b vavgb VDD 0 window_input
XWL vavgb v1b VDD 0 window_input
XMH v1b vavgb VDD 0 window_input
XML vavgb v1b VDD 0 window_input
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
set num_threads=1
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
XR vint vfine VDD VDD b0 b1 b2 b3 p1 p2 p3 VDD 0 ring_vco
XS1 p1 0 h1 VDD 0 sampler
XS2 p1 0 h2 VDD 0 sampler
{P2_LOAD}.ic v(p1)=0 v(p2)={{vdd}} v(p3)=0
.options method=trap
.tran 20p 25n uic
.control
set num_threads=1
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
    """vavg is one level for the run or one a cycle."""
    vdd = float(env["SIGNOFF_VDD"])
    return deck_head(env, title) + f"""
{replica_edge(edges, vdd)}
* REFERENCE, CODES AND AVERAGE
* vavg is held at v1's zero-shift value, so the averaging capacitor cannot drift through the run.
Vref refs 0 {reference_source(edges, vdd)}
Rref refs ref {REF_OHM}
{code_sources(codes, edges, vdd)}
Vavg vavg 0 {level_source(list(np.broadcast_to(vavg, len(edges))), edges)}

* SAMPLING PATH
XS1 p1 clk1 v1 VDD 0 sampler
XS2 p1 clk2 h2 VDD 0 sampler
{delay_line()}

{HOLD_LOADS}
{pacer(paced)}
{transient(edges[-1] + 4e-9, name, PATH_VECTORS)}"""


# DELAY LINE ALONE
DELAY_VECTORS = ["clk1", "clk2", "xdl.xk1.ramp", "xdl.th0"]


def delay_deck(env, title, name, edges, codes, levels, paced, reltol=None, delay_codes=None):
    vdd = float(env["SIGNOFF_VDD"])
    return deck_head(env, title) + f"""
* REFERENCE, CODES AND LEVELS
Vref refs 0 {reference_source(edges, vdd)}
Rref refs ref {REF_OHM}
{code_sources(codes, edges, vdd, delay_codes)}
Vv1 v1 0 {level_source([level[0] for level in levels], edges)}
Vavg vavg 0 {level_source([level[1] for level in levels], edges)}

* DELAY LINE
{delay_line()}
CWB1 v1b 0 100f
CWB2 vavgb 0 100f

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
        t1 = one_crossing(data, "clk1", vdd / 2, "fall", edge, edge + CLOSE_WINDOW)
        t2 = one_crossing(data, "clk2", vdd / 2, "fall", t1, edge + CLOSE_WINDOW)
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


def reference_edges(phase, offsets, period=T_REF):
    return [FIRST_EDGE + index * period + phase + offset for index, offset in enumerate(offsets)]


# BASE DELAY
# The ring runs at its own loads, and the chain's controls are the ring's. Each cycle has its own trim.
# The samplers' and the output buffer's inputs load p1 and p2 as in the loop, as in the band search.
RING_LOADS = """XLA p1 la VDD 0 delay_line_load
XLB p1 lb VDD 0 delay_line_load
XLC p2 lc VDD 0 delay_line_load
"""
BASE_VECTORS = ["p1", "clk1", "clk2"]


def band_lines(band, vdd):
    return "\n".join(f"Vb{bit} b{bit} 0 {vdd * (band >> bit & 1)}" for bit in range(4))


def search_deck(env, bands, vints):
    """One ring for each band and vint, with the ring's p1 and p2 loads as inverters."""
    lines = []
    for band in bands:
        bits = " ".join("VDD" if band >> bit & 1 else "0" for bit in range(4))
        for index in range(len(vints)):
            tag = f"{band}_{index}"
            lines += [f"XR{tag} vi{index} vfine VDD VDD {bits} p{tag} q{tag} r{tag} VDD 0 ring_vco",
                      f"XLA{tag} p{tag} la{tag} VDD 0 delay_line_load",
                      f"XLB{tag} p{tag} lb{tag} VDD 0 delay_line_load",
                      f"XLC{tag} q{tag} lc{tag} VDD 0 delay_line_load"]
    sources = "\n".join(f"Vi{index} vi{index} 0 {vint}" for index, vint in enumerate(vints))
    tags = [f"{band}_{index}" for band in bands for index in range(len(vints))]
    saved = " ".join(f"v(p{tag})" for tag in tags)
    ics = " ".join(f"v(p{tag})=0 v(q{tag})={{vdd}}" for tag in tags)
    return f"""band search at the corner
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
VDD VDD 0 {{vdd}}
Vfine vfine 0 {VFINE}
{sources}
{chr(10).join(lines)}
.ic {ics}
.options method=trap
.tran 20p {SEARCH_STOP:.3e}
.control
set num_threads=1
set numdgt=15
save {saved}
run
wrdata search.dat {saved}
.endc
.end
"""


def ring_settings(periods, bands, vints, targets):
    """Band and vint for each target frequency. periods[band index][vint index] in s, measured at a few
    bands, with the band capacitance adding to the period in proportion to the band code. The band is
    the one whose period at the middle vint lies nearest, and vint comes from that band's curve."""
    periods = np.asarray(periods, dtype=float)
    bands = np.asarray(bands, dtype=float)
    vints = np.asarray(vints, dtype=float)
    if periods.shape != (len(bands), len(vints)) or len(bands) < 2 or len(vints) < 2:
        raise BenchError("band curves need two or more bands at two or more vints")
    if np.any(np.diff(vints) <= 0) or np.any(np.diff(bands) <= 0):
        raise BenchError("bands and vints must increase")
    if not np.all(np.isfinite(periods)) or np.any(np.diff(periods, axis=1) >= 0):
        raise BenchError("a band's period does not fall with vint")
    codes = np.arange(16)
    curves = np.array([np.polyval(np.polyfit(bands, periods[:, index], min(2, len(bands) - 1)), codes)
                       for index in range(len(vints))]).T
    middle = len(vints) // 2
    settings = []
    for target in targets:
        band = int(np.argmin(np.abs(curves[:, middle] - 1 / target)))
        vint = float(np.interp(1 / target, curves[band, ::-1], vints[::-1]))
        settings.append((band, vint))
    return settings


def base_deck(env, name, band, vint, edges, trims):
    vdd = float(env["SIGNOFF_VDD"])
    codes = [0] * len(edges)
    return f"""second close against one output period
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}

* SUPPLY, BIAS AND RING CONTROLS
VDD VDD 0 {{vdd}}
XBIAS nbias pbias vmid vwp vwn VDD 0 bias
Vint vint 0 {vint:.5f}
Vfine vfine 0 {VFINE}
{band_lines(band, vdd)}

* RING
XR vint vfine VDD VDD b0 b1 b2 b3 p1 p2 p3 VDD 0 ring_vco
{RING_LOADS}
* REFERENCE, CODES AND LEVELS
* v1 and vavg sit at vmid, so the second close is at its base delay.
Vref refs 0 {reference_source(edges, vdd, BASE_REF)}
Rref refs ref {REF_OHM}
{code_sources(codes, edges, vdd, trim_codes=trims, change=0.75 * BASE_REF)}
Vv1 v1 0 {{vdd/2}}
Vavg vavg 0 {{vdd/2}}
{delay_line()}
CWB1 v1b 0 100f
CWB2 vavgb 0 100f
{CLOCK_LOADS}
.ic v(p1)=0 v(p2)={{vdd}} v(p3)=0
.options method=trap klu
.tran 20p {edges[-1] + 6e-9:.6e} 0 20p
.control
set num_threads=1
set numdgt=15
save {" ".join(f"v({vector})" for vector in BASE_VECTORS)}
run
wrdata {name}.dat {" ".join(f"v({vector})" for vector in BASE_VECTORS)}
.endc
.end
"""


def base_errors(data, edges, vdd):
    """t2 - t1 less the mean ring period over each window, one a cycle."""
    rises = measure.crossings(data["time"], data["p1"], vdd / 2, "rise")
    errors = []
    for row in closes(data, edges, vdd):
        inside = rises[(rises > row["edge"] - 2e-9) & (rises < row["t2"] + 2e-9)]
        if len(inside) < 3:
            raise BenchError("too few ring edges around a base-delay window")
        errors.append(row["t2"] - row["t1"] - float(np.mean(np.diff(inside))))
    return errors, float(np.mean(np.diff(rises[len(rises) // 2:])))


def last_of_each_code(values, hold=TRIM_HOLD):
    """The last cycle of each trim code, from `hold` cycles a code in TRIM_CODES order."""
    values = list(values)
    if hold < 1 or len(values) != hold * len(TRIM_CODES):
        raise BenchError(f"{len(values)} cycles where {hold} for each of {len(TRIM_CODES)} trim codes were expected")
    return values[hold - 1::hold]


def best_trim(errors):
    """Trim code with the smallest worst |error| over the channels; errors[channel][code]."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[1] != len(TRIM_CODES) or errors.shape[0] < 1:
        raise BenchError(f"base-delay errors must be channels by {len(TRIM_CODES)} trim codes")
    if not np.all(np.isfinite(errors)):
        raise BenchError("a base-delay error is not finite")
    if np.any(np.diff(errors, axis=1) <= 0):
        raise BenchError("a channel's base-delay error does not rise with the trim code")
    if np.any(errors[:, -1] <= 0):
        raise BenchError(f"a channel is still early at trim code {TRIM_CODES[-1]}, so a code above it could be better")
    worst = np.max(np.abs(errors), axis=0)
    code = int(np.argmin(worst))
    return code, float(worst[code])


# AVERAGE
# Normal mode is read over four cycles, whose own time constants differ by under 1%. Fast mode keeps
# ten, because its time constant grows by 5% over them as vavg closes in.
NORMAL_CYCLES = 6
FAST_CYCLES = 12
AVERAGE_STEP = 0.2      # v1 above vavg's starting value, V


def average_deck(env, edges, fast):
    vdd = float(env["SIGNOFF_VDD"])
    codes = [0] * len(edges)
    return deck_head(env, "averager time constants") + f"""
* REFERENCE AND FIRST SAMPLE
Vref refs 0 {reference_source(edges, vdd)}
Rref refs ref {REF_OHM}
{code_sources(codes, edges, vdd, fast=fast)}
Vv1 v1s 0 {{vdd/2 + {AVERAGE_STEP}}}
Rv1 v1s v1 10k
Cv1 v1 0 100f
{delay_line()}
CWB1 v1b 0 100f
CWB2 vavgb 0 100f
.ic v(vavg)={{vdd/2}}
.options method=trap klu
.tran 20p {edges[-1] + T_REF:.6e} 0 {MAX_STEP:.3e}
.control
set num_threads=1
set numdgt=15
save v(vavg) v(xdl.v1a)
run
wrdata average.dat v(vavg) v(xdl.v1a)
.endc
.end
"""


def run_ring(env, folder, vdd):
    data = ngspice(folder, "ring", ring_deck(env), ["p1"])
    return edge_figures(data["time"], data["p1"], vdd, [(10e-9, 25e-9)])


def edge_deck(env, name, vdd, edges):
    return deck_head(env, "replica edge at one fall time") + f"""
{replica_edge(edges, vdd)}
XS1 p1 0 h1 VDD 0 sampler
XS2 p1 0 h2 VDD 0 sampler
{pacer(windows(edges, BURST_AFTER, FINE_HZ, -BURST_BEFORE))}
{transient(edges[-1] + BURST_AFTER + 1e-9, name, ["p1"])}"""


def fall_for_slope(falls, slopes, target):
    """Fall time that gives p1 the slope `target`, on the line through two (fall, slope) points."""
    falls = np.asarray(falls, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    if falls.shape != (2,) or slopes.shape != (2,) or not np.all(np.isfinite(falls)) \
            or not np.all(np.isfinite(slopes)) or not np.isfinite(target):
        raise BenchError("the edge fit needs two finite fall times and slopes")
    if falls[0] == falls[1] or slopes[0] == slopes[1]:
        raise BenchError("the replica slope does not move with the fall time")
    fall = falls[0] + (target - slopes[0]) * (falls[1] - falls[0]) / (slopes[1] - slopes[0])
    if not FIT_LIMITS[0] <= fall <= FIT_LIMITS[1]:
        raise BenchError(f"the ring's slope {target * 1e-9:.2f} V/ns needs a fall of {fall * 1e12:.0f} ps, "
                         f"outside {FIT_LIMITS[0] * 1e12:.0f} to {FIT_LIMITS[1] * 1e12:.0f} ps")
    return float(fall)


def fit_edge(env, folder, vdd, ring_slope):
    """Sets the pulse's fall time for the ring's slope from two short runs of the replica alone."""
    edges = [FIRST_EDGE + index * T_REF for index in range(1, 3)]
    slopes = []
    for fall in FIT_FALLS:
        EDGE["fall"] = fall
        name = f"edge{fall * 1e12:.0f}"
        data = ngspice(folder, name, edge_deck(env, name, vdd, edges), ["p1"])
        slopes.append(edge_figures(data["time"], data["p1"], vdd, [(edge - 1e-9, edge + 3e-9) for edge in edges])[1])
    EDGE["fall"] = fall_for_slope(FIT_FALLS, slopes, ring_slope)
    return EDGE["fall"]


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
    start = min(row["t1"] - row["edge"] for row in rows) - PACE_LEAD
    return PHASE_GUESS + offset, v1[index] + fraction * (v1[index + 1] - v1[index]), (start, delay)


def run_gain(env, folder, vdd, phase, vavg, timing, part):
    start, delay = timing
    chosen = CODES[part::2]
    name = f"gain{part}"
    offsets = [0.0] * WARM_UP + [shift for _ in chosen for shift in (SHIFT, -SHIFT)]
    codes = [0] * WARM_UP + [code for code in chosen for _ in (0, 1)]
    edges = reference_edges(phase, offsets)
    measured = edges[WARM_UP:]
    data = ngspice(folder, name, path_deck(env, "sample gain on the replica edge", name, edges, codes, vavg,
                                           windows(measured, delay + READ_MARGIN, FINE_HZ, start)), PATH_VECTORS)
    rows = samples(data, measured, vdd)
    replica = edge_figures(data["time"], data["p1"], vdd, [(edge - 1e-9, edge + 3e-9) for edge in measured])
    return rows, replica


def run_offset(env, folder, vdd, phase, vavg, timing):
    start, delay = timing
    """The same pairs with vavg S_EPS below and above v1's zero value, at a few codes."""
    plan = [(code, sign) for code in OFFSET_CODES for sign in (-1, 1)]
    offsets = [0.0] * WARM_UP + [shift for _ in plan for shift in (SHIFT, -SHIFT)]
    codes = [0] * WARM_UP + [code for code, _ in plan for _ in (0, 1)]
    levels = [vavg] * WARM_UP + [vavg + sign * S_EPS for _, sign in plan for _ in (0, 1)]
    edges = reference_edges(phase, offsets)
    measured = edges[WARM_UP:]
    data = ngspice(folder, "offset", path_deck(env, "sample gain with v1 off vavg", "offset", edges, codes, levels,
                                               windows(measured, delay + READ_MARGIN, FINE_HZ, start)), PATH_VECTORS)
    return plan, samples(data, measured, vdd)


def run_slope(env, folder, vdd, vavg, timing):
    start, delay = timing
    """dt2/dv1 with v1 from a source at vavg + DV1 and vavg - DV1, two cycles a code."""
    levels = [(vavg, vavg)] * WARM_UP + [(vavg + sign * DV1, vavg) for _ in CODES for sign in (1, -1)]
    codes = [0] * WARM_UP + [code for code in CODES for _ in (0, 1)]
    edges = reference_edges(0.0, [0.0] * len(codes))
    measured = edges[WARM_UP:]
    data = ngspice(folder, "slope", delay_deck(env, "delay line gain against v1", "slope", edges, codes, levels,
                                               windows(measured, delay + CLOSE_MARGIN, FINE_HZ, start), SLOPE_RELTOL),
                   DELAY_VECTORS)
    rows = closes(data, measured, vdd)
    edge = measured[0]
    th0 = at(data, "xdl.th0", rows[0]["t1"] - 0.5e-9)
    top = one_crossing(data, "xdl.xk1.ramp", th0 + 0.1, "fall", edge, rows[0]["t1"])
    bottom = one_crossing(data, "xdl.xk1.ramp", th0 - 0.1, "fall", edge, rows[0]["t1"])
    middle = one_crossing(data, "xdl.xk1.ramp", th0, "fall", edge, rows[0]["t1"])
    return rows, 0.2 / (bottom - top), rows[0]["t1"] - middle


def run_w0(env, folder, vdd, timing):
    """t2 - t1 at v1 = vavg, with vavg at vmid - W0_STEP and vmid + W0_STEP, two cycles a code, then
    two cycles at other delay codes for the code step."""
    start, delay = timing
    levels = ([(vdd / 2, vdd / 2)] * WARM_UP + [(vdd / 2 + sign * W0_STEP,) * 2 for _ in CODES for sign in (-1, 1)]
              + [(vdd / 2, vdd / 2)] * len(DELAY_STEP_CODES))
    codes = [0] * WARM_UP + [code for code in CODES for _ in (0, 1)] + [0] * len(DELAY_STEP_CODES)
    delay_codes = [DELAY_CODE] * (len(codes) - len(DELAY_STEP_CODES)) + list(DELAY_STEP_CODES)
    edges = reference_edges(0.0, [0.0] * len(codes))
    measured = edges[WARM_UP:]
    data = ngspice(folder, "w0", delay_deck(env, "delay line base timing across codes", "w0", edges, codes, levels,
                                            windows(measured, delay + CLOSE_MARGIN, COARSE_HZ, start),
                                            delay_codes=delay_codes), DELAY_VECTORS)
    rows = closes(data, measured, vdd)
    widths = clock_widths(data, measured, vdd)
    steps = rows[-len(DELAY_STEP_CODES):]
    code_step = ((steps[1]["t1"] - steps[1]["edge"]) - (steps[0]["t1"] - steps[0]["edge"])) / (
        DELAY_STEP_CODES[1] - DELAY_STEP_CODES[0])
    return rows[:-len(DELAY_STEP_CODES)], code_step, widths


def run_search(env, folder, vdd, targets):
    bands, vints = SEARCH_BANDS, SEARCH_VINTS
    data = ngspice(folder, "search", search_deck(env, bands, vints),
                   [f"p{band}_{index}" for band in bands for index in range(len(vints))])
    periods = np.zeros((len(bands), len(vints)))
    for row, band in enumerate(bands):
        for index in range(len(vints)):
            rises = measure.crossings(data["time"], data[f"p{band}_{index}"], vdd / 2, "rise")
            rises = rises[rises > SEARCH_START]
            if len(rises) < 3:
                raise BenchError(f"band {band} at vint {vints[index]} V gave too few edges")
            periods[row, index] = (rises[-1] - rises[0]) / (len(rises) - 1)
    return ring_settings(periods, bands, vints, targets)


BASE_CHANNELS = (10, 15, 20)
BASE_WARM_UP = 4
BASE_REF = 12e-9        # shorter reference period: the base runs hold the step at 20 ps for the ring
RING_TOLERANCE = 0.02
SEARCH_BANDS = (0, 7, 15)
SEARCH_VINTS = (0.6, 0.95, 1.3)
SEARCH_START = 5e-9
SEARCH_STOP = 25e-9


def run_base(env, folder, vdd, channel, band, vint):
    trims = [TRIM_CODE] * BASE_WARM_UP + [code for code in TRIM_CODES for _ in range(TRIM_HOLD)]
    period = T_REF / channel
    edges = reference_edges(0.0, [0.0] * len(trims), BASE_REF)
    name = f"base{channel}"
    data = ngspice(folder, name, base_deck(env, name, band, vint, edges, trims), BASE_VECTORS)
    errors, ring_period = base_errors(data, edges[BASE_WARM_UP:], vdd)
    errors = last_of_each_code(errors)
    return errors, ring_period, abs(ring_period / period - 1) > RING_TOLERANCE


def run_average(env, folder, vdd):
    fast = [0] * NORMAL_CYCLES + [1] * FAST_CYCLES
    edges = reference_edges(0.0, [0.0] * len(fast))
    data = ngspice(folder, "average", average_deck(env, edges, fast), ["vavg", "xdl.v1a"])
    before = [at(data, "vavg", edge - 1e-9) for edge in edges]
    target = at(data, "xdl.v1a", edges[-1] - 1e-9)
    # The first cycle of each mode is left out: fast switches while its sampling capacitor is reading.
    normal = measure.time_constant(before[1:NORMAL_CYCLES - 1], before[2:NORMAL_CYCLES], target)
    quick = measure.time_constant(before[NORMAL_CYCLES + 1:-1], before[NORMAL_CYCLES + 2:], target)
    return normal, quick


# FIGURES
def gamma_table(slope_rows, s1):
    """gamma per code from the DC delay gain, with the first sample's slope."""
    t2 = np.array([row["t2"] - row["edge"] for row in slope_rows])
    if t2.size != 2 * len(CODES):
        raise BenchError(f"the slope run has {t2.size} closes where {2 * len(CODES)} were expected")
    return -s1 * (t2[0::2] - t2[1::2]) / (2 * DV1)


def gamma_steps(gamma, low=0.62, high=0.80):
    """Largest step between neighbouring codes whose gamma lies in [low, high], and the number of
    codes that fall below their neighbour."""
    gamma = np.asarray(gamma, dtype=float)
    if gamma.ndim != 1 or gamma.size < 2 or not np.all(np.isfinite(gamma)):
        raise BenchError("gamma needs two or more finite codes")
    steps = np.diff(gamma)
    inside = (gamma >= low) & (gamma <= high)
    near = inside[:-1] & inside[1:]
    if not near.any():
        # No two neighbours inside: the steps that jump across the range are the tracking steps.
        near = (np.maximum(gamma[:-1], gamma[1:]) >= low) & (np.minimum(gamma[:-1], gamma[1:]) <= high)
    if not near.any():
        raise BenchError(f"no gain code comes near gamma {low} to {high}")
    return float(np.max(np.abs(steps[near]))), int(np.sum(steps <= 0))


def sampled_gamma(dvdtheta):
    """gamma per code from the sampled gain, 1 - G(code) / G(0), as the schedule's table takes it."""
    dvdtheta = np.asarray(dvdtheta, dtype=float)
    if dvdtheta.ndim != 1 or dvdtheta.size < 2 or not np.all(np.isfinite(dvdtheta)):
        raise BenchError("the sampled gamma needs two or more finite codes")
    if dvdtheta[0] <= MIN_PREDICTION:
        raise BenchError(f"code 0 sample gain {dvdtheta[0]:.3f} V/rad is not above {MIN_PREDICTION} V/rad")
    return 1 - dvdtheta / dvdtheta[0]


def schedule_spread(w0_rows, gamma, high=SCHEDULE_GAMMA[1]):
    """Largest spread of t2 - t1 at either vavg level over the codes that the schedule can use, from
    code 0 up to the last code whose sampled gamma is at most `high`."""
    gamma = np.asarray(gamma, dtype=float)
    if len(w0_rows) != 2 * gamma.size or gamma.size < 2 or not np.all(np.isfinite(gamma)):
        raise BenchError(f"{len(w0_rows)} W0 closes for {gamma.size} gamma codes")
    usable = np.flatnonzero(gamma <= high)
    if not usable.size or usable[-1] < 1:
        raise BenchError(f"no code above code 0 has gamma at or below {high}")
    last = usable[-1] + 1
    w0 = np.array([row["t2"] - row["t1"] for row in w0_rows])
    return float(max(np.ptp(w0[0:2 * last:2]), np.ptp(w0[1:2 * last:2]))), int(last - 1)


def figures(ring, vavg, pairs, replica, slope_rows, ramp_slope, trip_delay, w0_rows, offset):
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
    k_sspd1 = float(np.mean(dv1 / dtheta))
    s1 = k_sspd1 * OMEGA
    close_move = (plus[0]["t2"] - plus[0]["p2"]) - (minus[0]["t2"] - minus[0]["p2"])

    # v2 - V = K_SSPD2 theta (1 - gamma) holds with gamma taken on the first sample's slope, because that
    # slope turns theta into v1 and the second close moves by dt2/dv1 times it.
    gamma = gamma_table(slope_rows, s1)
    predicted = k_sspd * (1 - gamma)
    usable = predicted > MIN_PREDICTION
    if not usable.any():
        raise BenchError(f"no gain code has a prediction above {MIN_PREDICTION} V/rad")
    error = np.max(np.abs(dvdtheta[usable] / predicted[usable] - 1)) * 100
    try:
        step_max, steps_down = gamma_steps(gamma)
    except BenchError as problem:
        # The other rows still get their figures, and the tracking-step row stays unmeasured.
        print(f"sample_gain: gamma_step_max_tracking not measured: {problem}", file=sys.stderr)
        step_max, steps_down = None, int(np.sum(np.diff(gamma) <= 0))

    sampled = sampled_gamma(dvdtheta)
    try:
        schedule_step, _ = gamma_steps(sampled, *SCHEDULE_GAMMA)
    except BenchError as problem:
        print(f"sample_gain: gamma_step_max_schedule not measured: {problem}", file=sys.stderr)
        schedule_step = None
    try:
        w0_schedule, last_code = schedule_spread(w0_rows, sampled)
    except BenchError as problem:
        print(f"sample_gain: w0_spread_schedule_ps not measured: {problem}", file=sys.stderr)
        w0_schedule = last_code = None

    plan, offset_rows = offset
    offset_error = 0.0
    for index, (code, _) in enumerate(plan):
        high, low = offset_rows[2 * index], offset_rows[2 * index + 1]
        slope = (high["v2"] - low["v2"]) / (high["theta"] - low["theta"])
        if predicted[code] > MIN_PREDICTION:
            offset_error = max(offset_error, abs(slope / predicted[code] - 1) * 100)

    w0 = np.array([row["t2"] - row["t1"] for row in w0_rows])
    t1 = np.array([row["t1"] - row["edge"] for row in w0_rows])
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
        "k_sspd1_v_rad": k_sspd1,
        "s1_v_ns": s1 * 1e-9,
        "s2_v_ns": dv2[0] / close_move * 1e-9,
        "s_r_v_ns": ramp_slope * 1e-9,
        "trip_delay_ps": trip_delay * 1e12,
        "t1_from_ref_ns": float(np.mean(t1)) * 1e9,
        "t2_minus_t1_ns": np.mean(w0) * 1e9,
        "w0_spread_ps": max(np.ptp(w0[0::2]), np.ptp(w0[1::2])) * 1e12,
        "gain_error_max_pct": error,
        "law_offset_error_max_pct": offset_error,
        "gamma_max": float(np.max(gamma)),
        "gamma_steps_down": steps_down,
    }
    values["gamma_top"] = float(sampled[-1])
    values["gamma_sampled_max"] = float(np.max(sampled))
    values["gamma_sampled_steps_down"] = int(np.sum(np.diff(sampled) <= 0))
    if step_max is not None:
        values["gamma_step_max_tracking"] = step_max
    if schedule_step is not None:
        values["gamma_step_max_schedule"] = schedule_step
    if w0_schedule is not None:
        values["w0_spread_schedule_ps"] = w0_schedule * 1e12
        values["w0_schedule_last_code"] = last_code
    for code in CODES:
        values[f"dvdtheta_code_{code:02d}"] = dvdtheta[code]
        values[f"predicted_code_{code:02d}"] = predicted[code]
        values[f"gamma_code_{code:02d}"] = gamma[code]
        values[f"gamma_sampled_code_{code:02d}"] = sampled[code]
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        raise BenchError(f"not finite: {', '.join(bad)}")
    return values, gamma, dvdtheta, predicted


def clock_widths(data, edges, vdd):
    widths = []
    for row in closes(data, edges, vdd):
        up1 = one_crossing(data, "clk1", vdd / 2, "rise", row["edge"], row["t1"])
        up2 = one_crossing(data, "clk2", vdd / 2, "rise", row["t1"] - 0.5e-9, row["t2"])
        widths.append((row["t1"] - up1, row["t2"] - up2))
    return np.mean(widths, axis=0)


def gain_bench(env, folder, vdd):
    band, vint = run_search(env, folder, vdd, [1 / T_OUT])[0]
    OPERATING.update(band=band, vint=vint)

    # Two ngspice runs at a time: the probe sets the phase, vavg and pacing of the later runs.
    ring = run_ring(env, folder, vdd)
    fall = fit_edge(env, folder, vdd, ring[1])
    with ThreadPoolExecutor(max_workers=2) as pool:
        probe = pool.submit(run_probe, env, folder, vdd)
        phase, vavg, timing = probe.result()
        gains = [pool.submit(run_gain, env, folder, vdd, phase, vavg, timing, part) for part in (0, 1)]
        slope = pool.submit(run_slope, env, folder, vdd, vavg, timing)
        w0 = pool.submit(run_w0, env, folder, vdd, timing)
        offset = pool.submit(run_offset, env, folder, vdd, phase, vavg, timing)
        parts = [future.result() for future in gains]
        pairs = [None] * (2 * len(CODES))
        for part, (rows, _) in enumerate(parts):
            for index, code in enumerate(CODES[part::2]):
                pairs[2 * code:2 * code + 2] = rows[2 * index:2 * index + 2]
        slope_rows, ramp_slope, trip_delay = slope.result()
        w0_rows, code_step, widths = w0.result()
        values, gamma, dvdtheta, predicted = figures(ring, vavg, pairs, parts[0][1], slope_rows,
                                                     ramp_slope, trip_delay, w0_rows, offset.result())
    values["band"] = band
    values["vint_v"] = vint
    values["edge_fall_ps"] = fall * 1e12
    values["clk1_width_ps"] = widths[0] * 1e12
    values["clk2_width_ps"] = widths[1] * 1e12
    values["delay_code_step_ps"] = code_step * 1e12
    with open(folder / "gain_codes.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["code", "gamma_dc", "dvdtheta_v_rad", "predicted_v_rad"])
        for code in CODES:
            writer.writerow([code, f"{gamma[code]:.5f}", f"{dvdtheta[code]:.5f}", f"{predicted[code]:.5f}"])
    return values


def base_bench(env, folder, vdd):
    with ThreadPoolExecutor(max_workers=2) as pool:
        search = pool.submit(run_search, env, folder, vdd, [channel / T_REF for channel in BASE_CHANNELS])
        average = pool.submit(run_average, env, folder, vdd)
        settings = search.result()
        bases = [pool.submit(run_base, env, folder, vdd, channel, band, vint)
                 for channel, (band, vint) in zip(BASE_CHANNELS, settings)]
        base = [future.result() for future in bases]
        tau_normal, tau_fast = average.result()

    errors = [errors for errors, _, _ in base]
    trim, worst = best_trim(errors)
    values = {
        "base_trim_code": trim,
        "base_delay_error_max_ps": worst * 1e12,
        "base_trim_step_ps": float(np.mean(np.diff(errors[-1]))) * 1e12,
        "base_channels_off_target": sum(off for _, _, off in base),
    }
    for channel, (band, vint), (channel_errors, period, _) in zip(BASE_CHANNELS, settings, base):
        values[f"eps_n{channel}_ps"] = channel_errors[trim] * 1e12
        values[f"eps_n{channel}_trim0_ps"] = channel_errors[0] * 1e12
        values[f"ring_n{channel}_ghz"] = 1e-9 / period
        values[f"band_n{channel}"] = band
        values[f"vint_n{channel}_v"] = vint
    values["vavg_tau_cycles"] = tau_normal
    values["vavg_tau_fast_cycles"] = tau_fast
    return values


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    modes = {"gain": gain_bench, "base": base_bench}
    mode = sys.argv[1] if len(sys.argv) > 1 else "gain"
    if mode not in modes:
        raise BenchError(f"unknown mode {mode!r}, expected one of {', '.join(modes)}")
    (folder / CPU_FILE).unlink(missing_ok=True)
    values = modes[mode](env, folder, vdd)
    values["ngspice_cpu_minutes"] = cpu_minutes(folder / CPU_FILE)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"sample_gain: {error}", file=sys.stderr)
        sys.exit(1)
