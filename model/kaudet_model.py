"""Model of the pixel's start-up search and its residual dark step, from block parameters."""
import json
import math

import numpy as np

BOLTZMANN = 1.380649e-23
PERIOD = 100e-6
RESET = 10e-6
MAGNITUDE_BITS = 5
# DAC switch lines in the order of the pixel's ports: magnitude bits 4..0, then the half cell
SOURCE_LINES = ["sp4", "sp3", "sp2", "sp1", "sp0", "sph"]
SINK_LINES = ["sn4", "sn3", "sn2", "sn1", "sn0", "snh"]
# a current table that a cubic misses by more than this is refused (A)
FIT_TOLERANCE = 0.5e-12

REQUIRED = {
    "corner": str,
    "temp_c": float,
    "vdet_source": list,
    "vds": list,
    "inn_current": list,
    "vos": float,
    "dac_off": float,
    "dac_group": dict,
    "c_int": float,
    "pedestal": float,
    "a0": float,
    "f_u": float,
    "cmp_offset": float,
    "td_fall": float,
}


class ParameterError(Exception):
    """The parameter file is missing, unreadable or incomplete."""


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"parameter {name} is not a finite number: {value!r}")
    return float(value)


def check_parameters(p):
    """Every parameter present, of its kind, and physical; returns p with floats."""
    if not isinstance(p, dict):
        raise ParameterError("the parameter file does not hold an object")
    for name, kind in REQUIRED.items():
        if name not in p:
            raise ParameterError(f"parameter {name} is missing")
        if kind is float:
            p[name] = _number(name, p[name])
        elif not isinstance(p[name], kind):
            raise ParameterError(f"parameter {name} is not a {kind.__name__}")
    n = len(p["vds"])
    if n < 4 or len(p["inn_current"]) != n or len(p["vdet_source"]) != n:
        raise ParameterError("vds, vdet_source and inn_current need the same length, at least 4")
    for key in ("vds", "inn_current", "vdet_source"):
        p[key] = [_number(key, v) for v in p[key]]
    for line in SOURCE_LINES + SINK_LINES:
        if line not in p["dac_group"]:
            raise ParameterError(f"DAC group {line} is missing")
        p["dac_group"][line] = _number(line, p["dac_group"][line])
    for name in ("c_int", "a0", "f_u", "td_fall"):
        if p[name] <= 0:
            raise ParameterError(f"parameter {name} must be positive: {p[name]}")
    return p


def load_parameters(path):
    try:
        with open(path) as f:
            p = json.load(f)
    except OSError as e:
        raise ParameterError(f"cannot read {path}: {e}") from e
    except json.JSONDecodeError as e:
        raise ParameterError(f"{path} is not JSON: {e}") from e
    return check_parameters(p)


class Pixel:
    """One pixel at one corner and seed, built from its block parameters.

    The search runs frame by frame as rtl/kaudet_sar.sv does it: an arming frame, a sign
    frame with every unit at the dump, five magnitude frames with the half cell off, then the
    half cell on and DONE. Each frame integrates on Cf the current drawn out of INN, and the
    comparator decides on OUT against VREF at the frame's end."""

    def __init__(self, p):
        p = check_parameters(dict(p))
        self.p = p
        vds = np.array(p["vds"])
        current = np.array(p["inn_current"])
        # I(V_DS) out of INN: detector channel, OTA gate, switch and dummy (R7: not linear)
        self.fit = np.polyfit(vds, current, 3)
        miss = np.max(np.abs(np.polyval(self.fit, vds) - current))
        if miss > FIT_TOLERANCE:
            raise ParameterError(f"a cubic misses the INN current table by {miss * 1e12:.2f} pA")
        # V_DS at the frame's INN level for a VDET source (same 1 kohm and replica current)
        self.source = np.array(p["vdet_source"])
        self.vds_of_source = vds
        self.cf = p["c_int"]
        self.a0 = p["a0"]
        self.wu = 2 * math.pi * p["f_u"]
        self.t_int = PERIOD - RESET - p["td_fall"]
        self.kt = BOLTZMANN * (p["temp_c"] + 273.15)
        self.groups = p["dac_group"]

    def vds_at(self, vdet_source):
        lo, hi = self.source.min(), self.source.max()
        if not lo <= vdet_source <= hi:
            raise ParameterError(f"VDET source {vdet_source} V is outside the table {lo} to {hi} V")
        order = np.argsort(self.source)
        return float(np.interp(vdet_source, self.source[order], self.vds_of_source[order]))

    def inn_current(self, vds):
        """Current drawn out of INN with the DAC off, and the channel's conductance."""
        return float(np.polyval(self.fit, vds)), float(np.polyval(np.polyder(self.fit), vds))

    def dac_current(self, sign, magnitude, half):
        """The DAC's share of the current drawn out of INN: negative when it sources."""
        lines = SOURCE_LINES if sign else SINK_LINES
        on = [(magnitude >> (MAGNITUDE_BITS - 1 - k)) & 1 for k in range(MAGNITUDE_BITS)] + [half]
        return self.p["dac_off"] + sum(self.groups[line] for line, b in zip(lines, on) if b)

    def lsb(self):
        """Unit step of the source and of the sink array, each from its binary groups (A)."""
        def step(lines):
            return sum(abs(self.groups[line]) for line in lines[:MAGNITUDE_BITS]) / ((1 << MAGNITUDE_BITS) - 1)
        return step(SOURCE_LINES), step(SINK_LINES)

    def frame_step(self, current, conductance):
        """OUT's change over one integration for a current drawn out of INN at the frame start.

        INN moves by -(dOUT/dt)/w_u (finite f_u) and -dOUT/A0 (finite gain), and the channel
        takes back that voltage over R = 1/g:
            (Cf + g/w_u) dx/dt = I - x g / A0
        so x(T) = I T / C_eff * (1 - exp(-T/tau)) / (T/tau), C_eff = Cf + g/w_u,
        tau = A0 C_eff / g. The loss at a steady ramp is 1/(1 + w_u R Cf) of the current.
        """
        c_eff = self.cf + conductance / self.wu
        ramp = current * self.t_int / c_eff
        if conductance <= 0:
            return ramp
        r = self.t_int * conductance / (self.a0 * c_eff)
        return ramp * (-math.expm1(-r) / r)

    def frame_noise(self, conductance):
        """Per-frame rms on OUT (V) of the detector's thermal noise and of kTC on Cf.

        Estimates, as ngspice's devices are silent in transient: the channel's white noise
        4kT g_ds0 (no DC channel current, so no flicker) integrated over the frame, and kTC
        sampled on Cf when the switch opens."""
        detector = math.sqrt(4 * self.kt * max(conductance, 0.0) * self.t_int / 2) / self.cf
        ktc = math.sqrt(self.kt / self.cf)
        return detector, ktc

    def calibrate(self, vdet_source, rng=None):
        """Run the search and the dark frame after DONE.

        Returns a dict: code (signed magnitude), sign, magnitude, dark_step (V, signed, the
        pedestal included as the pixel bench reads it), the decisions and the currents. rng
        (a numpy Generator) adds each calibration frame's noise; None runs noiseless. The
        dark frame's step is its mean: its own noise is left out."""
        vds = self.vds_at(vdet_source)
        base, g = self.inn_current(vds)
        sigma_det, sigma_ktc = self.frame_noise(g)
        # OUT after the switch opens: the reset level plus the switch's pedestal
        start = self.p["vos"] + self.p["pedestal"]

        def decide(dac):
            x = self.frame_step(base + dac, g)
            if rng is not None:
                x += rng.normal(0.0, sigma_det) + rng.normal(0.0, sigma_ktc)
            return 1 if start + x > self.p["cmp_offset"] else 0

        # the arming frame decides nothing; the sign frame runs with every unit at the dump
        sign = decide(self.p["dac_off"])
        decisions = [sign]
        magnitude, trial = 0, 1 << (MAGNITUDE_BITS - 1)
        while trial:
            magnitude |= trial
            cmp = decide(self.dac_current(sign, magnitude, 0))
            decisions.append(cmp)
            if cmp != sign:
                magnitude &= ~trial
            trial >>= 1
        final = base + self.dac_current(sign, magnitude, 1)
        return {
            "sign": sign,
            "magnitude": magnitude,
            "code": magnitude if sign else -magnitude,
            "sat": int(magnitude == 31),
            "decisions": decisions,
            "vds": vds,
            "current_before": base + self.p["dac_off"],
            "current_after": final,
            "dark_step": self.p["pedestal"] + self.frame_step(final, g),
            "noise_detector": sigma_det,
            "noise_ktc": sigma_ktc,
        }


def worst_abs(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst of")
    return max(values, key=abs)
