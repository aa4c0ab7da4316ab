import math
import random

REFERENCE_HZ = 50e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
DELAY_STEP = 30e-12
VINT_SPAN = 0.22
RANGE_RATIOS = (0.35, 0.5, 0.71, 1.0)


class StubLoop:
    """A first-order stand-in for the loop model, with the same reference_edge interface; alpha is at x1."""

    def __init__(self, alpha=1.3, k_sspd=0.5, base_trim_target=2, seed=1, jitter_ps=0.0,
                 fastest_bottom_hz=1.2e9, band_ratio=0.93, drift_rad=0.0):
        self.alpha = alpha
        self.k_sspd = k_sspd
        self.base_trim_target = base_trim_target
        self.random = random.Random(seed)
        self.jitter_ps = jitter_ps
        self.fastest_bottom_hz = fastest_bottom_hz
        self.band_ratio = band_ratio
        self.drift_rad = drift_rad
        self.temperature_shift = 0.0
        self.vint = 0.5
        self.theta = 0.0
        self.vavg = 0.0
        self.last_delay = None
        self.sampling = False
        self.divided_phase = 0.0
        self.cycle = 0

    def set_temperature_shift(self, kelvin):
        self.temperature_shift = kelvin

    def bottom_hz(self, band):
        return self.fastest_bottom_hz * self.band_ratio ** band * (1 - 4e-4 * self.temperature_shift)

    def ring_hz(self, band):
        return self.bottom_hz(band) * (1 + VINT_SPAN * self.vint)

    @staticmethod
    def gamma(code):
        return 0.9 * code / 31

    def pole(self, code, fine_range=3):
        return 1 - self.alpha * RANGE_RATIOS[fine_range] * (1 - self.gamma(code))

    def reference_edge(self, controls):
        self.cycle += 1
        target_hz = controls["divide_n"] * REFERENCE_HZ
        frequency = self.ring_hz(controls["band"]) if controls["ring_en"] else 0.0

        # HELPER AND PRESETS
        if controls["vint_preset"]:
            self.vint = 0.0
        elif controls["pump_en"] and frequency > 0:
            wanted = (target_hz / self.bottom_hz(controls["band"]) - 1) / VINT_SPAN
            self.vint += max(-0.05, min(0.05, wanted - self.vint))
        self.vint = max(0.0, min(1.0, self.vint))
        self.vint += 1e-4 * (controls["recentre_up"] - controls["recentre_down"])

        # SAMPLED LOOP
        if controls["hold_preset"] or not controls["sample_en"]:
            self.theta = 0.0
            self.vavg = 0.0
        elif not self.sampling:
            self.theta = 0.6
        self.sampling = bool(controls["sample_en"]) and not controls["hold_preset"]
        if self.last_delay is not None and controls["ring_en"]:
            step = (controls["delay_code"] - self.last_delay) * DELAY_STEP
            self.theta -= 2 * math.pi * target_hz * step
        self.last_delay = controls["delay_code"]

        offset = 0.03 * (self.base_trim_target - controls["base_trim"])
        v1 = self.k_sspd * self.theta + offset
        if controls["sample_en"]:
            correction = self.alpha * RANGE_RATIOS[controls["fine_range"]] * (1 - self.gamma(controls["gain_code"]))
            jitter = self.random.gauss(0, self.jitter_ps * 1e-12 * 2 * math.pi * target_hz) if self.jitter_ps else 0
            self.theta = self.theta * (1 - correction) + self.drift_rad + jitter
            self.vavg += (v1 - self.vavg) / (8 if controls["average_fast"] else 100)
        difference = v1 - self.vavg
        window = 0.1 * self.k_sspd
        code = controls["mon_threshold"]
        threshold = (code - 128 if code >= 64 else code) * 2e-3

        # DIVIDED CLOCK
        edges = []
        if frequency > 0:
            divided_hz = frequency / controls["divide_n"]
            start = self.divided_phase
            self.divided_phase += divided_hz * REFERENCE_PERIOD
            next_edge = math.floor(start) + 1
            while next_edge <= self.divided_phase:
                edges.append((next_edge - start) / divided_hz)
                next_edge += 1
            self.divided_phase -= math.floor(self.divided_phase)

        return {
            "sched_high": int(difference > window),
            "sched_low": int(difference < -window),
            "mon_high": int(difference > threshold),
            "mon_low": int(difference < -threshold),
            "avg_high": int(self.vavg > 0.05),
            "avg_low": int(self.vavg < -0.05),
            "vint_high": int(self.vint >= 1.0),
            "vint_low": int(self.vint <= 0.0 and not controls["vint_preset"]),
            "div_edges": edges,
            "error_rad": self.theta,
        }
