import json
import sys
from pathlib import Path

SPEEDS = {"tt": 1.0, "ss": 0.8, "ff": 1.2}


def synthetic_params(corner="tt"):
    """A corner with a linear gain DAC (gamma 0.9 over 32 codes), alpha near 1.3 and a 10 ps base error."""
    speed = SPEEDS[corner]
    vint = [0.3, 0.5, 0.7, 0.9, 1.1, 1.3]
    offset = [-200e-12 + 5e-12 * i for i in range(81)]
    curve = [0.9 + max(-0.35, min(0.35, 3e9 * t)) for t in offset]
    vin = [0.3 + 0.05 * i for i in range(25)]
    return {
        "corner": f"synthetic {corner}", "vdd": 1.8, "vmid": 0.9, "band_vint": vint,
        "band_hz": [[1.25e9 * speed * 0.93 ** b * (1 + 0.25 * (v - 0.3)) for v in vint] for b in range(16)],
        "k_fine_hz_v": [-25e6 * 1.25 * speed * 0.93 ** b for b in range(16)], "vfine_ref": 0.75,
        "hold_vin": vin, "hold_vfine": [0.85 * (v - 0.9) + 0.75 for v in vin], "hold_tau_s": 1e-9,
        "delay_codes": [6, 7, 8, 9, 10], "delay_code_s": [-60e-12, -30e-12, 0.0, 30e-12, 60e-12],
        "sampler_offset1_s": offset, "sampler_v1": curve, "sampler_offset2_s": offset, "sampler_v2": curve,
        "sample_gain_v_rad": [0.477 * (1 - 0.9 * c / 31) for c in range(32)], "delay_step_s": 30e-12,
        "clk1_delay_s": 0.0, "base_delay_s": 1.01e-9, "base_period_s": 1e-9, "base_trim_code": 4,
        "base_trim_s": [1e-9 + 20e-12 * (code - 4) for code in range(8)], "pair_b_range_v": 0.45, "schedule_window_v": 0.048,
        "average_cycles": 100, "average_fast_cycles": 8, "pump_a": 20e-6, "filter_r": 20e3,
        "filter_c": 20e-12, "filter_c_ripple": 1e-12, "dead_zone_s": 1.3e-9, "vint_min": 0.3, "vint_max": 1.3,
        "vint_leakage_a": 2e-12, "recentre_v": 2e-4, "base_trim_step_s": 20e-12, "ring_tempco_per_k": -1.5e-3,
    }


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for corner in SPEEDS:
        (folder / f"{corner}.json").write_text(json.dumps(synthetic_params(corner), indent=1) + "\n")


if __name__ == "__main__":
    write(sys.argv[1])
