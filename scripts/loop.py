#!/usr/bin/env python3
"""Loop coefficients of the DOBEX modulator by pulse matching to (1 - z^-1)^2."""
import argparse
import json
import math
import sys
from dataclasses import dataclass, asdict, replace

import numpy as np
from scipy.linalg import expm


@dataclass
class Loop:
    fs: float = 38.4e6
    vref: float = 0.8            # differential reference, VREFP - VREFN
    rin: float = 64e3            # per side
    c1: float = 2.5e-12          # per side
    c_dac: float = 203e-15
    tau: float = 1.45e-9         # SCR time constant 2 (R_DAC + R_on) C_DAC
    gap: float = 0.4e-9          # non-overlap before phi2
    width: float = 12.2e-9       # phi2 window W
    r2: float = 150e3
    c2: float = 1.0e-12
    r_d2: float = 150e3
    tau1: float = 0.0            # OTA1 lag, 1 / (2 pi GBW beta)
    tau2: float = 0.0            # OTA2 lag
    gain1: float = math.inf      # OTA1 DC gain, V/V
    gain2: float = math.inf      # OTA2 DC gain, V/V

    def __post_init__(self):
        for name in ("fs", "vref", "rin", "c1", "c_dac", "tau", "width", "r2", "c2", "r_d2"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, got {value!r}")
        if self.gap < 0 or self.tau1 < 0 or self.tau2 < 0:
            raise ValueError("gap and OTA lags cannot be negative")
        for name in ("gain1", "gain2"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and value > 1 and not math.isnan(value)):
                raise ValueError(f"{name} must be a gain above 1, got {value!r}")
        if self.gap + self.width > 0.5 / self.fs:
            raise ValueError("phi2 window runs past the next sample")

    @property
    def period(self):
        return 1.0 / self.fs

    @property
    def charge(self):
        return self.c_dac * self.vref


# State: SCR current, ideal and lagged first integrator, ideal and lagged second integrator.
# Inputs: differential input voltage, DAC2 drive (v during phi2, else 0).
# A finite OTA gain A leaves the summing nodes at x/A, so each resistor on them leaks the
# integrator by x/(A R C); R_D2 only while it conducts, in phi2. The SCR DAC's share is
# taken per pulse in Stepper.period.
def _system(loop, dac2_on=False):
    lag1 = 1.0 / loop.tau1 if loop.tau1 > 0 else None
    lag2 = 1.0 / loop.tau2 if loop.tau2 > 0 else None
    a = np.zeros((5, 5))
    b = np.zeros((5, 2))
    a[0, 0] = -1.0 / loop.tau
    a[1, 0] = -2.0 / loop.c1
    b[1, 0] = 1.0 / (loop.rin * loop.c1)
    if lag1:
        a[2, 1], a[2, 2] = lag1, -lag1
    x1 = 2 if lag1 else 1
    a[3, x1] = 1.0 / (loop.r2 * loop.c2)
    b[3, 1] = -loop.vref / (loop.r_d2 * loop.c2)
    if lag2:
        a[4, 3], a[4, 4] = lag2, -lag2
    x2 = 4 if lag2 else 3
    a[1, x1] -= 1.0 / (loop.gain1 * loop.rin * loop.c1)
    conductance2 = 1.0 / loop.r2 + (1.0 / loop.r_d2 if dac2_on else 0.0)
    a[3, x2] -= conductance2 / (loop.gain2 * loop.c2)
    return a, b, x1, x2


class Stepper:
    """Exact piecewise-constant propagation of the loop over one clock period."""

    def __init__(self, loop, substeps=16):
        self.loop = loop
        self.a, self.b, self.ix1, self.ix2 = _system(loop)
        self.a_on = _system(loop, dac2_on=True)[0]
        period = loop.period
        start = period / 2 + loop.gap
        stop = min(start + loop.width, period)
        edges = sorted(set([0.0, start, stop, period] + list(np.linspace(0, period, substeps + 1))))
        self.segments = []
        for t0, t1 in zip(edges[:-1], edges[1:]):
            if t1 - t0 < 1e-15:
                continue
            on = start <= t0 < stop
            self.segments.append((t0, t1, on, self._discrete(t1 - t0, on)))
        self.pulse_start = start
        self.pulse_stop = stop

    def _discrete(self, dt, on=False):
        n = self.a.shape[0]
        m = np.zeros((n + 2, n + 2))
        m[:n, :n] = (self.a_on if on else self.a) * dt
        m[:n, n:] = self.b * dt
        e = expm(m)
        return e[:n, :n], e[:n, n:]

    def period(self, state, vin, v):
        """Advance one period with decision v; vin is a callable of time within the period."""
        trace = []
        for t0, t1, on, (ad, bd) in self.segments:
            if abs(t0 - self.pulse_start) < 1e-15:
                # C_DAC ends at the summing-node voltage x1/A1, not at zero
                state = state.copy()
                residual = self.loop.c_dac * state[self.ix1] / self.loop.gain1
                state[0] = (v * self.loop.charge + residual) / self.loop.tau
            if abs(t0 - self.pulse_stop) < 1e-15:
                state = state.copy()
                state[0] = 0.0
            u = np.array([vin(0.5 * (t0 + t1)), v if on else 0.0])
            state = ad @ state + bd @ u
            trace.append(state)
        return state, np.array(trace)


def pulse_responses(loop, count=12):
    """Sampled x2 responses to one DAC1 pulse and to one DAC2 pulse in period 0."""
    responses = []
    for dac in (1, 2):
        probe = replace(loop, r_d2=loop.r_d2 if dac == 2 else 1e30)
        stepper = Stepper(probe)
        state = np.zeros(5)
        samples = []
        for n in range(count + 1):
            v = 1.0 if n == 0 else 0.0
            if dac == 2 and n == 0:
                # no SCR pulse: only DAC2 acts
                state, _ = _period_dac2_only(stepper, state)
            else:
                state, _ = stepper.period(state, lambda t: 0.0, v)
            samples.append(state[stepper.ix2])
        responses.append(-np.array(samples))
    return responses[0], responses[1]


def _period_dac2_only(stepper, state):
    trace = []
    for t0, t1, on, (ad, bd) in stepper.segments:
        state = ad @ state + bd @ np.array([0.0, 1.0 if on else 0.0])
        trace.append(state)
    return state, np.array(trace)


def match(loop, count=12):
    """R_D2 that makes the sampled loop response proportional to n + 1."""
    h1, h2 = pulse_responses(loop, count)
    n = np.arange(1, count + 1)
    target = n + 1.0
    # h1 + alpha h2 = lam (n + 1), linear in (alpha, lam)
    design = np.column_stack([h2[:count], -target])
    alpha, lam = np.linalg.lstsq(design, -h1[:count], rcond=None)[0]
    fit = h1[:count] + alpha * h2[:count]
    residual = np.max(np.abs(fit / lam - target))
    r_d2 = loop.r_d2 / alpha
    step = h1[1] - h1[0]
    share = h1[0] / step
    return {
        "r_d2": r_d2,
        "scale": lam,
        "g": share,
        "k2": alpha * h2[0] / step,
        "residual": residual,
        "h": (fit / lam).tolist(),
    }


def run(loop, vin, clocks, substeps=16, x2_start=1e-6):
    """Clock the loop; returns decisions and the within-period peaks of both integrators."""
    stepper = Stepper(loop, substeps)
    state = np.zeros(5)
    state[stepper.ix2] = x2_start
    bits = np.zeros(clocks, dtype=int)
    peak1 = peak2 = 0.0
    x1_samples = np.zeros(clocks)
    x2_samples = np.zeros(clocks)
    for n in range(clocks):
        x2_samples[n] = state[stepper.ix2]
        x1_samples[n] = state[stepper.ix1]
        v = 1.0 if state[stepper.ix2] >= 0 else -1.0
        bits[n] = 1 if v > 0 else 0
        start = n * loop.period
        state, trace = stepper.period(state, lambda t, s=start: vin(s + t), v)
        peak1 = max(peak1, np.max(np.abs(trace[:, stepper.ix1])))
        peak2 = max(peak2, np.max(np.abs(trace[:, stepper.ix2])))
    return {"bits": bits, "peak_x1": peak1, "peak_x2": peak2,
            "sampled_x1": np.max(np.abs(x1_samples)), "sampled_x2": np.max(np.abs(x2_samples))}


def ideal_sampled(u, clocks, y2_start=1e-6):
    """Discrete-time second-order loop, NTF (1 - z^-1)^2, for comparison."""
    y1 = 0.0
    y2 = y2_start
    bits = np.zeros(clocks, dtype=int)
    for n in range(clocks):
        v = 1.0 if y2 >= 0 else -1.0
        bits[n] = 1 if v > 0 else 0
        y1 = y1 + u[n] - v
        y2 = y2 + y1 - v
    return bits


def lag(gbw, beta):
    return 1.0 / (2 * math.pi * gbw * beta) if gbw > 0 else 0.0


def design(args):
    loop = Loop(tau=args.tau, gap=args.gap, width=args.width, c1=args.c1, c2=args.c2,
                tau1=lag(args.gbw1, args.beta1), tau2=lag(args.gbw2, args.beta2))

    # C1 sets the first integrator's scale, R2 the second's; each from its swing target
    if not getattr(args, "keep_c1", False):
        trial = replace(loop, r_d2=match(loop)["r_d2"])
        loop = replace(loop, c1=loop.c1 * run(trial, _tone(loop, 0.5), 1024)["peak_x1"] / args.x1_peak)
    trial = replace(loop, r2=1.0)
    base = run(replace(trial, r_d2=match(trial)["r_d2"]), _tone(loop, 0.5), 1024)["peak_x2"]
    r2 = base / args.x2_peak
    loop = replace(loop, r2=r2)
    loop = replace(loop, r_d2=match(loop)["r_d2"])
    fit = match(loop)
    tone = run(loop, _tone(loop, 0.5), args.clocks)
    worst = {"peak_x1": tone["peak_x1"], "peak_x2": tone["peak_x2"]}
    for level in (-0.5, 0.5, 0.7):
        dc = run(loop, lambda t, u=level: u * loop.vref, 512)
        for key in worst:
            worst[key] = max(worst[key], dc[key])
    return loop, fit, tone, worst


def _tone(loop, amplitude, cycles=13, points=2048):
    freq = cycles * loop.fs / points
    return lambda t: amplitude * loop.vref * math.sin(2 * math.pi * freq * t)


def decibels_to_gain(db):
    return math.inf if db is None else 10 ** (db / 20)


def sampled(loop):
    """One-period transition matrix and the response to a decision of +1, from the stepper."""
    stepper = Stepper(loop)
    size = stepper.a.shape[0]
    phi = np.column_stack([stepper.period(np.eye(size)[i], lambda t: 0.0, 0.0)[0] for i in range(size)])
    gamma = stepper.period(np.zeros(size), lambda t: 0.0, 1.0)[0]
    return phi, gamma, stepper.ix2


def ntf(loop, omega, scale):
    """Linear NTF at omega (rad/sample) with the comparator gain 1/scale of the matched loop."""
    phi, gamma, ix2 = sampled(loop)
    out = []
    for w in np.atleast_1d(omega):
        z = np.exp(1j * w)
        loop_gain = -np.linalg.solve(z * np.eye(len(gamma)) - phi, gamma)[ix2] / scale
        out.append(1.0 / (1.0 + loop_gain))
    return np.array(out)


def inband_noise(loop, scale, osr=100, points=400):
    omega = np.linspace(math.pi / osr / points, math.pi / osr, points)
    return float(np.mean(np.abs(ntf(loop, omega, scale)) ** 2))


def gain_budget(loop, corners, osr=100):
    """In-band quantization noise at each corner's OTA gains against infinite gain, same comparator gain."""
    ideal = replace(loop, gain1=math.inf, gain2=math.inf)
    scale = match(ideal)["scale"]
    reference = inband_noise(ideal, scale, osr)
    rows = []
    for name, db1, db2 in corners:
        finite = replace(loop, gain1=decibels_to_gain(db1), gain2=decibels_to_gain(db2))
        cost = 10 * math.log10(inband_noise(finite, scale, osr) / reference)
        rows.append({"corner": name, "gain1_db": db1, "gain2_db": db2, "cost_db": cost})
    return rows


def _corner_gains(text):
    try:
        name, db1, db2 = text.split(":")
        return name, float(db1), float(db2)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected NAME:GAIN1_DB:GAIN2_DB, got {text!r}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tau", type=float, default=1.45e-9)
    parser.add_argument("--gap", type=float, default=0.4e-9)
    parser.add_argument("--width", type=float, default=12.2e-9)
    parser.add_argument("--c1", type=float, default=2.5e-12)
    parser.add_argument("--c2", type=float, default=1.0e-12)
    parser.add_argument("--gbw1", type=float, default=150e6)
    parser.add_argument("--gbw2", type=float, default=150e6)
    parser.add_argument("--beta1", type=float, default=0.8)
    parser.add_argument("--beta2", type=float, default=0.9)
    parser.add_argument("--x1-peak", type=float, default=0.37, help="differential V")
    parser.add_argument("--x2-peak", type=float, default=0.4, help="differential V")
    parser.add_argument("--clocks", type=int, default=2048)
    parser.add_argument("--keep-c1", action="store_true", help="hold C1 at --c1 and fit the rest")
    parser.add_argument("--gains", type=_corner_gains, nargs="+", metavar="NAME:DB1:DB2",
                        help="OTA DC gains at each corner for the in-band cost, dB")
    parser.add_argument("--json", help="write the coefficients here")
    args = parser.parse_args(argv)

    loop, fit, tone, worst = design(args)
    result = {
        "loop": asdict(loop),
        "g": fit["g"], "k2": fit["k2"], "match_residual": fit["residual"],
        "peak_x1_v": worst["peak_x1"], "peak_x2_v": worst["peak_x2"],
        "density_tone": float(tone["bits"].mean()),
    }
    print(f"R2 = {loop.r2 / 1e3:.1f} kOhm, C2 = {loop.c2 * 1e12:.2f} pF, R_D2 = {loop.r_d2 / 1e3:.1f} kOhm")
    print(f"C1 = {loop.c1 * 1e12:.2f} pF, C_DAC = {loop.c_dac * 1e15:.0f} fF, tau = {loop.tau * 1e9:.2f} ns")
    print(f"g = {fit['g']:.3f}, k2 = {fit['k2']:.3f}, match residual = {fit['residual']:.2e}")
    print(f"peak |x1| = {worst['peak_x1']:.3f} V, peak |x2| = {worst['peak_x2']:.3f} V (differential, within periods)")
    if args.gains:
        rows = gain_budget(loop, args.gains)
        result["gain_budget"] = rows
        for row in rows:
            print(f"{row['corner']}: A1 = {row['gain1_db']:.1f} dB, A2 = {row['gain2_db']:.1f} dB, "
                  f"in-band quantization noise {row['cost_db']:+.2f} dB against infinite gain")
    if args.json:
        with open(args.json, "w") as handle:
            json.dump(result, handle, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
