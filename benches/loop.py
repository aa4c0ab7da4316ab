#!/usr/bin/env python3
"""Closed loop at 1.0 GHz: find the lock state, step the reference by pi/4, measure the settling."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from panhold import measure, model  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
N_DIV = 20
F_OUT = N_DIV * F_REF
T_OUT = 1 / F_OUT
CYCLES_BEFORE = 4
CYCLES_AFTER = 20
PI2_CYCLES = 6
STEP_PI4 = T_OUT / 8
STEP_PI2 = T_OUT / 4
LAST = 10
REF_EDGE_S = 100e-12
REF_START_FALL = 0.5e-9
RECORD_MARGIN = 0.5e-9
REF_SOURCE_OHM = 50

# PRESETS
DELAY_CODE = 8
VINT_BOTTOM = 0.5
VINT_TOP = 1.3
BANDS = 16

# LOCK SEARCH
# The ring is released from a forced state, so it runs from the first nanosecond. The first
# reference edge comes after the ring has settled into its cycle, and the hold read-out comes
# after both closes.
FIRST_EDGE = 3e-9
READ_AFTER = 5e-9
SCAN_POINTS = 4
SECANT_STEPS = 6
LOCK_TOLERANCE_V = 5e-3  # 1.5 ps at 3.5 V/ns, about the repeatability of a close at 20 ps steps
PRESET_TOLERANCE_V = 20e-3
GUESS_SPAN = 60e-12
TRIM_CODES = range(8)
TRIM_START = 4
TRIM_PROBE = 0

# SCHEDULE CODES
TRACKING_POLE = 0.62
TRACKING_RANGE = (0.55, 0.70)

# LOCKED CYCLES BEFORE THE RUN
# Each run after the first starts from the node voltages that the run before it left, so the last
# one hands the main run a loop that has already settled. A run ends this long after its last
# reference edge, while the reference is low and no close is due.
SETTLE_ACQUISITION = 3
SETTLE_TRACKING = 2
SPLIT = 12e-9
FRESH_STATE = ("rstsrc", "rst_n", "refsrc", "ref", "vdd")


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


def reference_edges(first, cycles, steps):
    """Rising edge times; `steps` maps a cycle index to the delay added from that cycle on."""
    edges = []
    for cycle in range(cycles):
        delay = sum(step for start, step in steps.items() if cycle >= start)
        edges.append(first + cycle * T_REF + delay)
    return edges


def reference_pwl(vdd, edges, start_high=True):
    """The reference through its edges at 10-90 of REF_EDGE_S, each high for half a period.

    From power-up the reference starts high and falls once before the first edge, because the
    delay line sets its windows up while the reference is low and its first cycle closes late. A
    run that carries on from an earlier one starts low.
    """
    points = [(0.0, vdd), (REF_START_FALL, vdd), (REF_START_FALL + REF_EDGE_S, 0.0)] if start_high else [(0.0, 0.0)]
    for edge in edges:
        start = edge - REF_EDGE_S / 2
        points += [(start, 0.0), (start + REF_EDGE_S, vdd),
                   (start + T_REF / 2, vdd), (start + T_REF / 2 + REF_EDGE_S, 0.0)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def build_logic(folder, acquisition, tracking):
    """Compiles the schedule for d_cosim into the run folder, with this corner's table codes."""
    sources = [str(ROOT / "rtl" / name) for name in ("schedule_cosim.sv", "schedule.sv")]
    done = subprocess.run(["iverilog", "-g2012", f"-DACQUISITION_CODE={acquisition}",
                           f"-DTRACKING_CODE={tracking}", "-s", "schedule_cosim",
                           "-o", str(folder / "schedule_cosim.vvp"), *sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise LoopError(f"iverilog failed: {done.stderr.strip()}")


def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=" and words[0] in names:
            try:
                value = float(words[2])
            except ValueError as error:
                raise LoopError(f"unreadable {words[0]}: {line.strip()}") from error
            if not math.isfinite(value):
                raise LoopError(f"{words[0]} is not a number: {line.strip()}")
            found[words[0]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise LoopError(f"no {', '.join(missing)} in the ngspice output")
    return found


# SCHEDULE CODES
def pick_codes(alpha, gammas):
    """Acquisition and tracking codes from alpha and gamma per code, as trim sets them.

    Acquisition takes the code whose pole z = 1 - alpha (1 - gamma) lies nearest 0, and tracking the
    code above it nearest TRACKING_POLE within TRACKING_RANGE. Returns both codes and every pole.
    """
    poles = {code: 1 - alpha * (1 - gamma) for code, gamma in gammas.items()}
    if not poles or not all(math.isfinite(pole) for pole in poles.values()):
        raise LoopError(f"no finite pole from alpha {alpha} and the gamma per code")
    acquisition = min(poles, key=lambda code: (abs(poles[code]), code))
    low, high = TRACKING_RANGE
    candidates = [code for code in poles if low <= poles[code] <= high and code > acquisition]
    if not candidates:
        raise LoopError(f"no code above {acquisition} puts the pole within {low} to {high} at alpha {alpha:.3f}")
    tracking = min(candidates, key=lambda code: (abs(poles[code] - TRACKING_POLE), code))
    return acquisition, tracking, poles


def table_codes(params, band):
    """Codes of the band from the corner's parameter table (panhold/params, which make params writes
    from the block benches): alpha at 1.0 GHz on the band and gamma from the sample gain per code."""
    try:
        alpha = model.alpha(params, band, F_OUT)
        gammas = {code: model.gamma(params, code) for code in range(model.CODES)
                  if params["sample_gain_v_rad"][code] is not None}
    except (KeyError, IndexError, TypeError, model.ModelError) as error:
        raise LoopError(f"no sample gain per code for band {band}: {error}") from None
    acquisition, tracking, poles = pick_codes(alpha, gammas)
    return acquisition, tracking, alpha, poles


# RING PRESETS
# The ring runs up to 9 MHz fast over its first 10 ns from the forced start, so its frequency is
# taken over 10 periods from 15 ns on.
RING_SETTLE = 15e-9
RING_PERIODS = 10
FINE_PROBE = 0.1


def ring_deck(env, band, vint, hold=None):
    """Ring with the hold buffer's input on the bias's vmid, or driven to `hold` volts."""
    follower = "Xhb vmid 0 vfine nbias vdd 0 hold_buffer"
    if hold is not None:
        follower = f"Vhold vhold 0 {hold:.4f}\nXhb vhold 0 vfine nbias vdd 0 hold_buffer"
    return f"""* ring at its loop loads, fine path at mid-scale
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
Vdd vdd 0 {{vdd}}
Xbias nbias pbias vmid vwp vwn vdd 0 bias
{follower}
Vint vint 0 {vint}
Xvco vint vfine vdd vdd {' '.join(bits(band, 4))} p1 p2 p3 vdd 0 ring_vco
Xs1 p1 0 hold1 vdd 0 sampler
Xs2 p1 0 hold2 vdd 0 sampler
Xob p2 clk_out clk_div vdd 0 out_buffer
Cload clk_out 0 200f
.ic v(p1)=0 v(p2)={{vdd}} v(p3)=0
.options method=trap
.tran 20p 80n 0 20p
.meas tran t_first when v(p1)={{vdd/2}} rise=1 td={RING_SETTLE:g}
.meas tran t_last when v(p1)={{vdd/2}} rise={RING_PERIODS + 1} td={RING_SETTLE:g}
.end
"""


def ring_frequency(env, folder, band, vint, hold=None):
    deck = folder / f"ring_b{band}_{vint:.4f}{'' if hold is None else f'_h{hold:.3f}'}.sp"
    deck.write_text(ring_deck(env, band, vint, hold))
    found = read_figures(ngspice(deck, folder, 5), ("t_first", "t_last"))
    return RING_PERIODS / (found["t_last"] - found["t_first"])


def search_band(frequency_at_bottom):
    """Fastest band whose bottom lies below the target, by four binary steps as the logic does.

    Band 0 is the fastest. frequency_at_bottom(band) is the ring frequency with vint at the
    bottom of its range.
    """
    band = 0
    for weight in (8, 4, 2, 1):
        trial = band + weight
        if frequency_at_bottom(trial - 1) > F_OUT:
            band = trial
    if frequency_at_bottom(band) > F_OUT:
        raise LoopError(f"even band {band} runs above {F_OUT / 1e9:.2f} GHz at the bottom of vint")
    return band


def preset_vint(env, folder, band):
    """vint that puts the ring at 1.0 GHz with the hold node at vmid, by secant steps, and the
    ring's gain in Hz/V there."""
    points = [(0.8, ring_frequency(env, folder, band, 0.8)), (1.0, ring_frequency(env, folder, band, 1.0))]
    for _ in range(4):
        (v0, f0), (v1, f1) = points[-2:]
        if f1 == f0:
            raise LoopError("ring frequency does not move with vint")
        guess = min(max(v1 + (F_OUT - f1) * (v1 - v0) / (f1 - f0), VINT_BOTTOM), VINT_TOP)
        points.append((guess, ring_frequency(env, folder, band, guess)))
        if abs(points[-1][1] - F_OUT) < 0.5e6:
            break
    vint, frequency = points[-1]
    if abs(frequency - F_OUT) > 2e6:
        raise LoopError(f"no vint puts band {band} within 2 MHz of 1 GHz (best {frequency / 1e9:.4f} GHz)")
    (v0, f0), (v1, f1) = points[-2:]
    return vint, (f1 - f0) / (v1 - v0)


# BIAS POINT
# The whole loop finds no operating point at ff, -40 C from its own start. Newton steps of several
# volts land across the gain DAC's short xhigh_po halves, whose kit model turns negative above
# about 10 V, and every stepping method and the transient operating point then diverge. Each deck
# that starts from the presets therefore holds the bias block's nodes at the block's own operating
# point while the loop's is found. The loads on nbias, pbias and the ladder are gates, so the values
# of the bias alone are the values in the loop, and releasing them at the first step moves nothing.
BIAS_NODES = ("nbias", "pbias", "vmid", "vwp", "vwn", "xbias.st", "xbias.ns", "xbias.sd")


def bias_deck(env):
    return f"""* bias alone, operating point
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
Vdd vdd 0 {{vdd}}
Xbias nbias pbias vmid vwp vwn vdd 0 bias
.control
set numdgt=15
op
print {' '.join(f"v({node})" for node in BIAS_NODES)}
.endc
.end
"""


def read_bias_point(path, vdd):
    """Bias node voltages from the operating-point log of bias_deck, checked for a started bias."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LoopError(f"no bias operating point in {path}: {error.strerror or error}") from None
    found = read_figures(text, [f"v({node})" for node in BIAS_NODES])
    point = {node: found[f"v({node})"] for node in BIAS_NODES}
    # st sits near VDD only while the unit current flows.
    if not point["xbias.st"] > vdd / 2 or not 0 < point["nbias"] < vdd:
        raise LoopError(f"the bias alone did not start (st {point['xbias.st']:.3f} V, nbias {point['nbias']:.3f} V)")
    return point


def bias_point(env, folder):
    deck = folder / "bias_point.sp"
    deck.write_text(bias_deck(env))
    ngspice(deck, folder, 5)
    return read_bias_point(folder / "bias_point.log", float(env["SIGNOFF_VDD"]))


# CLOSED LOOP
HOLDS = "v(hold1) v(hold2) v(p1)"
HOLD_READ = """let hold1_end = v(hold1)[length(v(hold1)) - 1]
let hold2_end = v(hold2)[length(v(hold2)) - 1]
echo "hold1_end = $&hold1_end"
echo "hold2_end = $&hold2_end"
"""
SETTLE_NAMES = ["v(ref)", "v(p1)", "v(hold1)", "v(hold2)", "v(vavg)", "v(xdl.v1a)"]


def initial_conditions(presets, state=None):
    """.ic lines: the presets from power-up with the bias held at its own operating point, or every
    node that an earlier run left."""
    if state is None:
        bias = " ".join(f"v({node})={value:.6g}" for node, value in presets["bias"].items())
        return f""".ic v(p1)=0 v(p2)={{vdd}} v(p3)=0 v(vint)={presets['vint']:.5f}
+ v(hold1)={presets['v1']:.4f} v(vavg)={presets['v1']:.4f} v(hold2)={presets['v2']:.4f} v(xhb.g)={presets['v2']:.4f}
.ic {bias}"""
    return "\n".join(f".ic v({node})={value:.6g}" for node, value in state.items())


def loop_deck(env, presets, edges, stop, code=None, state=None, control=None):
    """The whole loop. With a code the gain code is held there by resistors in place of the schedule
    logic, and with a state the run carries on from the node voltages that an earlier run left."""
    vdd = float(env["SIGNOFF_VDD"])
    band_bits = " ".join(bits(presets["band"], 4))
    if code is None:
        codes = "Xlogic ref rst_n high low g0 g1 g2 g3 g4 vdd 0 schedule_logic"
    else:
        codes = "\n".join(f"Rg{bit} g{bit} {level} 1k" for bit, level in enumerate(bits(code, 5)))
    if control is None:
        control = f"save {HOLDS}\nrun\n{HOLD_READ}"
    return f"""* panhold closed loop
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT}/spice/divider.spice
.include {ROOT}/spice/schedule_logic.spice

* SUPPLY AND PORTS
Vdd vdd 0 {{vdd}}
Vref refsrc 0 PWL({reference_pwl(vdd, edges, start_high=state is None)})
Rref refsrc ref {REF_SOURCE_OHM}
Vrst rstsrc 0 PWL(0 0 2n 0 2.1n {vdd})
Rrst rstsrc rst_n 1k
Cload clk_out 0 200f

* BLOCKS
Xbias nbias pbias vmid vwp vwn vdd 0 bias
Xvco vint vfine {' '.join(bits(presets.get('fine_range', 3), 2))} {band_bits} p1 p2 p3 vdd 0 ring_vco
Xs1 p1 clk1 hold1 vdd 0 sampler
Xs2 p1 clk2 hold2 vdd 0 sampler
Xdl ref hold1 vavg {' '.join(bits(DELAY_CODE, 4))} g0 g1 g2 g3 g4 {' '.join(bits(presets['trim'], 3))} 0
+ vint vfine {' '.join(bits(presets.get('fine_range', 3), 2))} {band_bits} v1b vavgb clk1 clk2 nbias pbias vdd 0 delay_line
Xhb hold2 clk2 vfine nbias vdd 0 hold_buffer
Xob p2 clk_out clk_div vdd 0 out_buffer
Xdiv clk_div {' '.join(bits(N_DIV, 5))} div vdd 0 divider
Xpfd ref div 0 nbias pbias vint vdd 0 pfd_cp
* The window comparators strobe when sampler 2 closes, so their kickback lands after the trip decision.
Xstrobe clk2 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_1
Xhigh v1b vavgb vwp vwn strobe high vdd 0 strongarm
Xlow vavgb v1b vwp vwn strobe low vdd 0 strongarm
{codes}

* From power-up the ring is released from a forced state so that every run starts it on the same cycle.
{initial_conditions(presets, state)}
.options method=trap klu
.tran 20p {stop:.4e} 0 20p
.control
set numdgt=15
{control}
.endc
.end
"""


def read_state(path):
    """Node voltages that ngspice's wrnodev left, without the sources' own nodes and device internals."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LoopError(f"no node voltages in {path}: {error.strerror or error}") from None
    state = {}
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        words = line.replace("=", " = ").split()
        if len(words) != 4 or words[0] != ".ic" or words[2] != "=" or not words[1].startswith("v(") \
                or not words[1].endswith(")"):
            raise LoopError(f"unreadable node voltage in {path}: {line.strip()}")
        try:
            value = float(words[3])
        except ValueError:
            raise LoopError(f"unreadable node voltage in {path}: {line.strip()}") from None
        if not math.isfinite(value):
            raise LoopError(f"node voltage is not a number in {path}: {line.strip()}")
        node = words[1][2:-1]
        if "#" not in node and node not in FRESH_STATE:
            state[node] = value
    for node in ("p1", "hold1", "hold2", "vavg", "vint"):
        if node not in state:
            raise LoopError(f"the node voltages in {path} lack {node}")
    return state


def settle(env, folder, presets, first_edge, cycles, code, state, name):
    """Runs the loop for `cycles` reference cycles with the gain code held, from the presets or
    from an earlier run's state. Returns the node voltages at its end, the holds and the phase error
    at each reference edge."""
    vdd = float(env["SIGNOFF_VDD"])
    edges = [first_edge + cycle * T_REF for cycle in range(cycles)]
    control = f"""save {' '.join(SETTLE_NAMES)}
run
wrdata {name}.dat {' '.join(SETTLE_NAMES)}
wrnodev {name}.ic"""
    deck = folder / f"{name}.sp"
    deck.write_text(loop_deck(env, presets, edges, edges[-1] + SPLIT, code=code, state=state, control=control))
    ngspice(deck, folder, 10 * cycles)
    data = measure.read_wrdata(folder / f"{name}.dat", SETTLE_NAMES)
    ref_times = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    ring_times = measure.crossings(data["time"], data["v(p1)"], vdd / 2, "rise")
    if len(ref_times) != cycles:
        raise LoopError(f"{name}: {len(ref_times)} reference edges where {cycles} were driven")
    rows = []
    for edge in ref_times:
        # Holds are read just before the reference falls, after both closes and before the next reset.
        read = edge + T_REF / 2 - 1e-9
        rows.append({name: float(np.interp(read, data["time"], data[name]))
                     for name in ("v(hold1)", "v(hold2)", "v(vavg)", "v(xdl.v1a)")})
    return read_state(folder / f"{name}.ic"), rows, measure.nearest_edge_errors(ref_times, ring_times, F_OUT)


def frequency_offset(first, second):
    """Ring frequency less 1.0 GHz from the phase errors at two reference edges in a row."""
    return -(second - first) * F_REF / (2 * math.pi)


def loop_offset(first, second, hold_offset, fine_gain):
    """Ring frequency less 1.0 GHz that the loop would see with the hold node at vmid, from the
    phase errors at two edges in a row and the hold node's offset from vmid between them."""
    return frequency_offset(first, second) - fine_gain * hold_offset


def with_vavg(state, vavg):
    """State with vavg and the averager's share capacitor moved to `vavg`, and vavg's followers left
    to the operating point."""
    moved = {node: value for node, value in state.items() if node not in ("xdl.vavgg", "vavgb", "xdl.fs2", "xdl.fs4")}
    moved["vavg"] = vavg
    moved["xdl.cs"] = vavg
    return moved


def with_vint(state, vint):
    """State with vint and the helper's integral capacitor moved to `vint`."""
    return {**state, "vint": vint, "xpfd.vz": vint}


def lock_vavg(rows, gamma, vmid):
    """First sample at lock with vavg on it, from a run's holds with vavg and v2 elsewhere.

    The second close moves by gamma (v1a - vavg), v1a being the delay line's copy of v1, so
    v1 - v2 - gamma (v1a - vavg) stays the same at every phase while the loop is still moving. At
    lock v2 sits at vmid and vavg at v1a, which leaves v1 at vmid plus that difference. The rows are
    averaged because the difference still drifts by a few millivolts a cycle.
    """
    if not rows:
        raise LoopError("no holds to place vavg from")
    offsets = [row["v(hold1)"] - row["v(hold2)"] - gamma * (row["v(xdl.v1a)"] - row["v(vavg)"]) for row in rows]
    return vmid + sum(offsets) / len(offsets)


def hold_values(env, folder, presets, first_edge, name):
    deck = folder / f"{name}.sp"
    deck.write_text(loop_deck(env, presets, [first_edge], first_edge + READ_AFTER, code=presets["tracking_code"]))
    found = read_figures(ngspice(deck, folder, 10), ("hold1_end", "hold2_end"))
    return found["hold1_end"], found["hold2_end"]


def lock_crossing(sample, target, period, guess=None, points=SCAN_POINTS, steps=SECANT_STEPS,
                  tolerance=LOCK_TOLERANCE_V):
    """Reference shift in [0, period) at which sampler 2 holds `target` on its rising branch.

    sample(shift) gives the second sample. Over one output period it is a sawtooth: it rises
    through the sampler's linear range with a later reference and wraps to the foot of the ramp at
    the next ring edge. Two samples GUESS_SPAN either side of a guess, or else a scan of the whole
    period, bracket the rising crossing, and regula falsi closes in on it. Returns the shift, the
    sample there and the slope dv/dshift.
    """
    bracket = None
    if guess is not None:
        shifts = [guess - GUESS_SPAN, guess + GUESS_SPAN]
        values = [sample(shift % period) for shift in shifts]
        if values[0] < target <= values[1]:
            bracket = [(shifts[0], values[0]), (shifts[1], values[1])]
    if bracket is None:
        shifts = [period * index / points for index in range(points)]
        values = [sample(shift) for shift in shifts]
        for index in range(points):
            low, high = index, (index + 1) % points
            if values[low] < target <= values[high]:
                upper = shifts[high] + (period if high == 0 else 0.0)
                bracket = [(shifts[low], values[low]), (upper, values[high])]
                break
    if bracket is None:
        raise LoopError(f"no reference shift brackets the lock sample {target:.3f} V: {values}")

    # Illinois steps: the end that stays twice running has its distance to the target halved.
    kept = None
    for _ in range(steps):
        (left, v_left), (right, v_right) = bracket
        shift = left + (target - v_left) * (right - left) / (v_right - v_left)
        value = sample(shift % period)
        if abs(value - target) <= tolerance:
            slope = (v_right - v_left) / (right - left)
            return shift % period, value, slope
        moved = 0 if value < target else 1
        bracket[moved] = (shift, value)
        if kept == 1 - moved:
            other, v_other = bracket[kept]
            bracket[kept] = (other, target + (v_other - target) / 2)
        kept = 1 - moved
    raise LoopError(f"the lock search ended {value - target:+.4f} V from the target after {steps} steps")


def best_trim(offset, trim, per_code, codes=TRIM_CODES):
    """Base trim code that brings v1 - v2 at lock nearest zero.

    offset is v1 - v2 at lock with `trim`, and per_code the change of v2 at a fixed reference
    shift for one trim code. Relocking with a code moves v1 by that change the other way.
    """
    if per_code == 0:
        raise LoopError("the base trim does not move the second close")
    return min(codes, key=lambda code: abs(offset - per_code * (code - trim)))


def find_lock(env, folder, vdd, band, vint, tracking, bias):
    """Reference shift, base trim and hold presets of the locked loop at this corner.

    At lock sampler 2 holds vmid, which the vint preset made the 1.0 GHz point, and vavg sits at
    the first sample, which the base delay's error offsets from v2 by S eps. The search runs on
    the first sample, which depends on neither the gain pair nor the trim. With v1 at vavg the
    second close sits at its base delay at the tracking code, which the schedule applies from
    reset. The base trim is then set as cold start sets it, to bring v2 to v1, and the lock shift
    follows from the remaining offset.
    """
    vmid = vdd / 2
    presets = {"band": band, "vint": vint, "v1": vmid, "v2": vmid, "trim": TRIM_START, "tracking_code": tracking,
               "bias": bias}
    count = iter(range(100))
    record = []

    def holds(shift):
        v1, v2 = hold_values(env, folder, presets, FIRST_EDGE + shift, f"lock_{next(count)}")
        record.append((dict(presets), shift, v1, v2))
        return v1, v2

    shift, v1, slope = lock_crossing(lambda shift: holds(shift)[0], vmid, T_OUT)
    v2 = record[-1][3]
    presets["trim"] = TRIM_PROBE
    per_code = (holds(shift)[1] - v2) / (TRIM_PROBE - TRIM_START)
    trim = best_trim(v1 - v2, TRIM_START, per_code)
    presets["trim"] = trim
    v2 = v2 + per_code * (trim - TRIM_START)

    # With the loop's gain code acting, vavg must sit at the lock's own first sample. At ff the
    # second sample wanders by about 10 mV from step to step here, so the nearest step is kept
    # when none comes within the tolerance, and the locked cycles take up the rest.
    tried = []
    for _ in range(SECANT_STEPS):
        shift = shift + (vmid - v2) / slope
        presets["v1"] = v1 + (vmid - v2)
        v1, v2 = holds(shift % T_OUT)
        tried.append((abs(v2 - vmid), shift, v1, v2, presets["v1"]))
        if abs(v2 - vmid) <= LOCK_TOLERANCE_V:
            break
    distance, shift, v1, v2, presets["v1"] = min(tried)
    if distance > PRESET_TOLERANCE_V:
        raise LoopError(f"the lock presets leave v2 {v2 - vmid:+.4f} V from vmid")
    return {**presets, "shift": shift % T_OUT, "v1": v1, "v2": v2, "slope": slope, "passes": len(record),
            "trim_step_ps": 1e12 * per_code / slope}


LOOP_CONTROL = """save v(ref) v(p1) i(vdd) v(hold1) v(hold2) v(vavg) v(vfine) v(vint) v(clk_out) v(g0) v(g1) v(g2) v(g3) v(g4)
run
wrdata loop.dat v(ref) v(p1) i(vdd) v(hold1) v(hold2) v(vavg) v(vfine) v(vint) v(clk_out) v(g0) v(g1) v(g2) v(g3) v(g4)"""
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


def analyse(data, vdd, folder, cycles_locked):
    """Figures of the pi/4 step, and of the pi/2 step where the run has one after the locked cycles.

    Every error is taken against the lock offset and mean of the last LAST cycles before the pi/2
    step, which are also the window of the lock, power and spur figures.
    """
    ref_times = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    ring_times = measure.crossings(data["time"], data["v(p1)"], vdd / 2, "rise")
    end = CYCLES_BEFORE + CYCLES_AFTER
    if len(ref_times) != end + cycles_locked:
        raise LoopError(f"{len(ref_times)} reference edges where {end + cycles_locked} were driven")
    offset = measure.centred_reference(ref_times[:end], ring_times, F_OUT, LAST)[0] - ref_times[0]
    errors = measure.nearest_edge_errors(ref_times + offset, ring_times, F_OUT)
    errors = errors - errors[end - LAST:end].mean()
    locked_from, locked_to = ref_times[end - LAST], ref_times[end - 1] + T_REF
    figures = {
        "prestep_error_rad": float(np.max(np.abs(errors[:CYCLES_BEFORE]))),
        "lock_error_rad": measure.lock_error(errors[:end], LAST),
        "settle_cycles_pi4": measure.settle_cycles(errors[:end], CYCLES_BEFORE),
        "power_mw": 1e3 * measure.mean_power(data["time"], data["i(vdd)"], vdd, locked_from, locked_to),
        "ref_spur_dbc": measure.spur_dbc(data["time"], data["v(clk_out)"], F_OUT, F_REF, locked_from, locked_to),
    }
    codes = gain_codes(data, ref_times, vdd)
    if not any(codes):
        raise LoopError("the gain code stayed 0: the schedule logic did not run")
    figures["schedule_changes"] = sum(
        1 for before, after in zip(codes[CYCLES_BEFORE:end], codes[CYCLES_BEFORE + 1:end]) if before != after)
    if cycles_locked:
        try:
            figures["settle_cycles_pi2"] = measure.settle_cycles(errors, end)
        except measure.MeasureError:
            # Not settled within the record: the figure is one past the record, which is unmet.
            print(f"loop: the pi/2 step has not settled within {cycles_locked} cycles", file=sys.stderr)
            figures["settle_cycles_pi2"] = cycles_locked + 1

    with open(folder / "cycles.csv", "w") as table:
        table.write("cycle,error_rad,gain_code\n")
        for cycle, (error, code) in enumerate(zip(errors, codes)):
            table.write(f"{cycle - CYCLES_BEFORE},{error:.5f},{code}\n")
    return figures, errors, codes


def plot(data, errors, codes, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles = np.arange(len(errors)) - CYCLES_BEFORE
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 7), sharex=True)
    top.plot(cycles, errors, "o-")
    top.axhspan(-0.05, 0.05, color="0.9")
    top.set_ylabel("phase error (rad)")
    middle.step(cycles, codes[:len(cycles)], where="post")
    middle.set_ylabel("gain code")
    first_edge = measure.crossings(data["time"], data["v(ref)"], float(np.max(data["v(ref)"])) / 2, "rise")[0]
    hold_time = (data["time"] - first_edge) / T_REF - CYCLES_BEFORE
    bottom.plot(hold_time, data["v(vfine)"], lw=0.8)
    bottom.set_ylabel("vfine (V)")
    bottom.set_xlabel("reference cycles after the pi/4 step")
    top.set_title(f"panhold closed loop, transistors, {corner}, 1.0 GHz")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="also write the lock transient to this PNG")
    arguments = parser.parse_args()

    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    corner = env["SIGNOFF_CORNER"]

    band = search_band(lambda trial: ring_frequency(env, folder, trial, VINT_BOTTOM))
    vint, ring_gain = preset_vint(env, folder, band)
    try:
        params = model.load(corner)
    except model.ModelError as error:
        raise LoopError(str(error)) from None
    acquisition, tracking, alpha, poles = table_codes(params, band)
    print(f"band_preset = {band}")
    print(f"vint_preset = {vint:.4f}")
    print(f"alpha_table = {alpha:.4f}")
    print(f"acquisition_code = {acquisition}")
    print(f"acquisition_pole = {poles[acquisition]:.4f}")
    print(f"tracking_code = {tracking}")
    print(f"tracking_pole = {poles[tracking]:.4f}")

    bias = bias_point(env, folder)
    print(f"bias_nbias = {bias['nbias']:.4f}")
    print(f"bias_pbias = {bias['pbias']:.4f}")
    lock = find_lock(env, folder, vdd, band, vint, tracking, bias)
    print(f"v1_preset = {lock['v1']:.4f}")
    print(f"base_trim_code = {lock['trim']}")
    print(f"base_trim_step_ps = {lock['trim_step_ps']:.2f}")
    print(f"base_offset_mv = {1e3 * (lock['v1'] - lock['v2']):.2f}")
    print(f"base_delay_error_ps = {1e12 * (lock['v1'] - lock['v2']) / lock['slope']:.2f}")
    print(f"lock_search_runs = {lock['passes']}")

    # LOCKED CYCLES
    # The acquisition code pulls the loop in from the search's presets. The ring runs a little
    # faster or slower in the loop than alone, so the drift from the second to the third edge, less
    # the fine path's share at the second sample, gives the offset that vint must cancel for the hold
    # node to sit at vmid. The first cycle still carries the ring's start. vavg moves only over
    # about 100 cycles, so it is moved onto the first sample that the loop will hold with vavg on it,
    # once with vint and once more after two cycles at the tracking code. The second close at
    # v1 = vavg moves with the gain code, so the last cycles run at the tracking code.
    fine_gain = (ring_frequency(env, folder, band, vint, vdd / 2 + FINE_PROBE / 2)
                 - ring_frequency(env, folder, band, vint, vdd / 2 - FINE_PROBE / 2)) / FINE_PROBE
    state, rows, errors = settle(env, folder, lock, FIRST_EDGE + lock["shift"], SETTLE_ACQUISITION, acquisition,
                                 None, "settle_acquisition")
    offset = loop_offset(errors[1], errors[2], rows[1]["v(hold2)"] - vdd / 2, fine_gain)
    lock["vint"] -= offset / ring_gain
    last = rows[-1]
    v1 = lock_vavg(rows[1:], model.gamma(params, acquisition), vdd / 2)
    state = with_vint(with_vavg(state, v1 + last["v(xdl.v1a)"] - last["v(hold1)"]), lock["vint"])
    print(f"fine_gain_mhz_v = {fine_gain / 1e6:.3f}")
    print(f"loop_frequency_offset_mhz = {offset / 1e6:.4f}")
    print(f"vint_loop = {lock['vint']:.5f}")

    for name in ("settle_vint", "settle_tracking"):
        state, rows, _ = settle(env, folder, lock, T_REF - SPLIT, SETTLE_TRACKING, tracking, state, name)
        last = rows[-1]
        v1 = lock_vavg(rows, model.gamma(params, tracking), vdd / 2)
        if name == "settle_vint":
            state = with_vavg(state, v1 + last["v(xdl.v1a)"] - last["v(hold1)"])
    for index, row in enumerate(rows):
        print(f"settle_v1_{index} = {row['v(hold1)']:.4f}")
        print(f"settle_v2_{index} = {row['v(hold2)']:.4f}")
    print(f"vavg_preset = {state['vavg']:.4f}")

    cycles_locked = PI2_CYCLES if corner == "tt" else 0
    steps = {CYCLES_BEFORE: STEP_PI4}
    if cycles_locked:
        steps[CYCLES_BEFORE + CYCLES_AFTER] = STEP_PI2
    edges = reference_edges(T_REF - SPLIT, CYCLES_BEFORE + CYCLES_AFTER + cycles_locked, steps)
    build_logic(folder, acquisition, tracking)
    deck = folder / "loop.sp"
    deck.write_text(loop_deck(env, lock, edges, edges[-1] + T_REF + RECORD_MARGIN, state=state, control=LOOP_CONTROL))
    ngspice(deck, folder, 50)
    data = measure.read_wrdata(folder / "loop.dat", NAMES)
    figures, errors, codes = analyse(data, vdd, folder, cycles_locked)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    plot(data, errors, codes, arguments.plot or folder / "lock_transient.png", corner)


if __name__ == "__main__":
    try:
        main()
    except (LoopError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
