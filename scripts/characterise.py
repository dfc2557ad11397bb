#!/usr/bin/env python3
"""Block characterisation at one sign-off corner, written as the model's parameter file."""
import argparse
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from bitstream import FS, BenchError, read_wrdata  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORKERS = 3
CHARGE_FROM = 7         # comparator clock edges of the charge deck before its first counted window
C1_SPAN = 0.2           # OTA1 output, V, inside which C1 is read from its ramp
SLOPE_SPREAD = 0.02     # share by which the charge deck's clocks may disagree on the slope
RAMP_INPUT = 0.1        # differential volts on the second integrator's input
RAMPS = {"input": (1.043e-6, 1.0695e-6), "one": (1.113e-6, 1.1245e-6), "zero": (1.168e-6, 1.1795e-6)}
# from the DAC2 switches opening (their gate edges at 1125 and 1180 ns) to just before the reset closes
TAILS = {"one": (1.12505e-6, 1.1395e-6), "zero": (1.18005e-6, 1.1895e-6)}
TAIL_SETTLED = 0.02       # the tail must have slowed to this share of its charge over its last tenth
FIT_GAIN = 0.5          # an OTA is fitted where its incremental gain holds this share
LIMIT_GAIN = 0.2        # and is limited where it falls to this share
SWEEP_STEP = 1e-3       # output grid of the ramped sweeps
TONE_HZ = 10e6          # both OTA decks share the times of their tone and ramps
OTA_TONE = (1.5e-6, 2.0e-6)
OTA_RAMPS = ((6.05e-6, 14e-6), (14.05e-6, 22e-6))
# the charge deck's base case again at these differential comparator inputs, in volts; the other
# cases decide from 10 mV, where the overdrive terms are zero
OVERDRIVES = {"od1": 1e-3, "od100": 100e-3, "od400": 400e-3}
ORDER = ["fs", "rin", "c1", "c_dac", "c_sum", "q_pos_pos", "q_pos_neg", "q_neg_pos", "q_neg_neg",
         "dq_same_1mv", "dq_same_100mv", "dq_same_400mv", "dq_change_1mv", "dq_change_100mv", "dq_change_400mv",
         "tau", "t2_delay", "t2_advance",
         "r2", "c2", "r_d2", "i_d2_pos", "i_d2_neg", "q_d2_tail", "tau_d2",
         "gain1", "gbw1", "offset1", "a2_1", "a3_1", "x1_min", "x1_max",
         "gain2", "gbw2", "offset2", "a2_2", "a3_2", "x2_min", "x2_max",
         "comp_offset", "vn"]


# measurements

def crossings(time, wave, level, rising=True):
    """Interpolated instants where wave crosses level in one direction."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def integral(time, wave, start, stop):
    """Trapezoidal integral of wave from start to stop, ends interpolated."""
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    w = np.concatenate([[np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]])
    return float(np.sum(0.5 * (w[1:] + w[:-1]) * np.diff(t)))


def orientation(values):
    """+1 or -1 for a quantity whose sign must be the same in every period."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no finite values to orient")
    if np.all(values > 0):
        return 1
    if np.all(values < 0):
        return -1
    raise BenchError(f"sign changes between periods ({np.sum(values > 0)} up, {np.sum(values < 0)} down)")


def ota_fit(vin, vout):
    """Gain, offset, second- and third-order terms and output limits of an OTA from a DC sweep.

    The fit is the input as a cubic of the output, v = offset + x/A + a2 x^2 + a3 x^3, over the
    outputs where the incremental gain is at least FIT_GAIN of its value at zero. The output
    limits are where it has fallen to LIMIT_GAIN, past which the OTA barely moves.
    """
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if len(vin) < 20 or len(vin) != len(vout) or not np.all(np.isfinite(vout)) or not np.all(np.isfinite(vin)):
        raise BenchError("DC sweep too short or not finite")
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]
    if np.any(np.diff(vin) <= 0):
        raise BenchError("DC sweep repeats an input")
    sign = 1 if vout[-1] > vout[0] else -1
    x = sign * vout
    if not (x.min() < 0 < x.max()):
        raise BenchError(f"output {x.min():.3f} to {x.max():.3f} V does not cross zero")
    slope = np.gradient(x, vin)
    centre = int(np.argmin(np.abs(x)))
    small = slope[centre]
    if not small > 0:
        raise BenchError("output falls with input at zero output")

    def reach(share):
        above = slope >= share * small
        low = centre
        while low > 0 and above[low - 1]:
            low -= 1
        high = centre
        while high < len(x) - 1 and above[high + 1]:
            high += 1
        return low, high

    low, high = reach(FIT_GAIN)
    if high - low < 8:
        raise BenchError(f"only {high - low + 1} sweep points where the gain holds")
    a3, a2, linear, offset = np.polyfit(x[low:high + 1], vin[low:high + 1], 3)
    if not linear > 0:
        raise BenchError("fitted gain is not positive")
    low, high = reach(LIMIT_GAIN)
    if low == 0 or high == len(x) - 1:
        raise BenchError("the sweep ends before the output limits")
    return {"sign": sign, "gain": 1.0 / linear, "offset": offset, "a2": a2, "a3": a3,
            "x_min": float(x[low]), "x_max": float(x[high])}


def ramp_sweep(time, vs, out, ramps):
    """DC transfer from an integrator ramped down and up through its range, on a uniform output grid.

    The summing nodes lag the DC transfer by the ramp rate over the gain-bandwidth, with opposite
    signs for the two directions, so both ramps' summing-node voltages are averaged at each output.
    """
    curves = []
    for start, stop in ramps:
        inside = (time >= start) & (time <= stop)
        if np.sum(inside) < 100:
            raise BenchError(f"ramp from {start:.3e} s has too few samples")
        order = np.argsort(out[inside])
        curves.append((out[inside][order], vs[inside][order]))
    low = max(c[0][0] for c in curves)
    high = min(c[0][-1] for c in curves)
    grid = np.arange(math.ceil(low / SWEEP_STEP), math.floor(high / SWEEP_STEP) + 1) * SWEEP_STEP
    if len(grid) < 20:
        raise BenchError(f"ramps share only {low:.3f} to {high:.3f} V at the output")
    return np.mean([np.interp(grid, x, v) for x, v in curves], axis=0), grid


def tone_gain(time, vs, out, start, stop, frequency):
    """Magnitude of out over vs at one frequency, from a whole number of its periods."""
    cycles = math.floor((stop - start) * frequency)
    if cycles < 3:
        raise BenchError(f"fewer than 3 periods of {frequency:.3g} Hz between {start:.3e} and {stop:.3e} s")
    inside = (time >= start) & (time < start + cycles / frequency)
    phasor = np.exp(-2j * np.pi * frequency * time[inside])
    drive = np.sum((vs[inside] - vs[inside].mean()) * phasor)
    if not abs(drive) > 0:
        raise BenchError(f"no {frequency:.3g} Hz tone at the summing nodes")
    return float(abs(np.sum((out[inside] - out[inside].mean()) * phasor) / drive))


def clock_windows(time, clock, p2, vdd, first, lag=0.2e-9):
    """Periods from each end of phi2, lag late, to the next, from the first-th rising clock edge on.

    Each window holds one phi2 pulse and, at its start, the charging step of the same decision,
    which couples into the summing nodes when that decision's charging switches close in phi1.
    """
    rises = crossings(time, clock, vdd / 2, True)
    if len(rises) < first + 4:
        raise BenchError(f"{len(rises)} rising clock edges, more than {first + 3} needed")
    rises = rises[first:]
    ends = crossings(time, p2, vdd / 2, False)
    ends = ends[ends > rises[0]] + lag
    if len(ends) < 4:
        raise BenchError(f"{len(ends)} ends of phi2 after the first counted edge")
    return list(zip(ends[:-1], ends[1:])), rises


def window_charges(time, decision, current_p, current_n, windows, vdd):
    """Charge a side of each window in the model's sense, with its decision and the previous one.

    The holding sources take what the DAC drives into the summing nodes, so the model's charge,
    which a one takes out of the first integrator, is minus half their difference.
    """
    half = 0.5 * (np.asarray(current_p) - np.asarray(current_n))
    charges, decisions = [], []
    for start, stop in windows:
        charges.append(-integral(time, half, start, stop))
        decisions.append(int(np.interp(start + 0.25 / FS, time, decision) > vdd / 2))
    return np.array(charges), np.array(decisions)


def charge_table(charges, decisions):
    """Mean signed charge for each decision after each previous one, from the second window on."""
    table = {}
    for one in (1, 0):
        for before in (1, 0):
            picked = charges[1:][(decisions[1:] == one) & (decisions[:-1] == before)]
            if len(picked) < 2:
                raise BenchError(f"fewer than two clocks of decision {one} after {before}")
            table[one, before] = float(np.mean(picked))
    if not all(table[1, b] > 0 and table[0, b] < 0 for b in (1, 0)):
        raise BenchError("SCR charges are not negative feedback: "
                         + ", ".join(f"{k}: {v:.3e} C" for k, v in table.items()))
    return table


def pulse_timing(time, clock, p2, vpulse, vdd, rises):
    """Clock period, phi2 against the rising edges, and the SCR time constant, period by period.

    phi2 starts t2_delay after the middle of the period and ends t2_advance before the next
    rising edge, as the model counts them. The time constant is fitted to the pulse across both
    R_DAC from 1 to 6 ns into phi2.
    """
    half = vdd / 2
    p2_rises = crossings(time, p2, half, True)
    p2_falls = crossings(time, p2, half, False)
    period = float(np.mean(np.diff(rises)))
    delays, advances, widths, taus = [], [], [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        on = p2_rises[(p2_rises > start) & (p2_rises < stop)]
        if len(on) != 1:
            raise BenchError(f"period at {start:.4e} s holds {len(on)} phi2 pulses")
        off = p2_falls[p2_falls > on[0]]
        if len(off) == 0 or off[0] > stop + 0.25 * period:
            raise BenchError(f"phi2 pulse at {on[0]:.4e} s does not end near the next edge")
        delays.append(on[0] - start - (stop - start) / 2)
        advances.append(stop - off[0])
        widths.append(off[0] - on[0])
        a, b = on[0] + 1e-9, min(on[0] + 6e-9, off[0])
        inside = (time >= a) & (time <= b)
        magnitude = np.abs(vpulse[inside])
        if np.sum(inside) < 4 or np.any(magnitude <= 0):
            raise BenchError(f"SCR pulse at {on[0]:.4e} s not resolved")
        taus.append(-1.0 / np.polyfit(time[inside], np.log(magnitude), 1)[0])
    tau = float(np.mean(taus))
    width = float(np.mean(widths))
    if not 0 < tau < width:
        raise BenchError(f"SCR time constant {tau:.3e} s against a window of {width:.3e} s")
    return {"fs": 1.0 / period, "tau": tau, "width": width,
            "t2_delay": float(np.mean(delays)), "t2_advance": float(np.mean(advances))}


def overdrive_shifts(table, other, delivered):
    """Growth of the charge a side from the base case's comparator input to another's.

    Same is a decision after an equal one, change after the other; each is the mean over a one and
    a zero, in the model's sense (positive when the charge grows), extrapolated past the window.
    """
    same = 0.5 * ((other[1, 1] - table[1, 1]) - (other[0, 0] - table[0, 0]))
    change = 0.5 * ((other[1, 0] - table[1, 0]) - (other[0, 1] - table[0, 1]))
    return same / delivered, change / delivered


def dac_figures(records, vdd, first):
    """SCR DAC of the model from the held-node runs: charges, their slope, Rin and timing.

    records maps base, plus, minus, input and the overdrive runs od1, od100 and od400 to
    (time, waves) of the charge deck. The charge of a window is the pulse's whole charge times the
    share that the phi2 window delivers, grows with the summing-node voltage because C_DAC
    discharges to it, and grows with the comparator's overdrive.
    """
    names = ("base", "plus", "minus", "input") + tuple(OVERDRIVES)
    missing = [name for name in names if name not in records]
    if missing:
        raise BenchError(f"charge records missing: {', '.join(missing)}")
    found = {}
    for name in names:
        time, waves = records[name]
        if len(waves) != 11:
            raise BenchError(f"charge record {name} has {len(waves)} columns, 11 expected")
        clock, decision, p2, current_p, current_n, ra, rb, sump, sumn, source_p, source_n = waves
        windows, rises = clock_windows(time, clock, p2, vdd, first)
        charges, decisions = window_charges(time, decision, current_p, current_n, windows, vdd)
        span = (windows[0][0], windows[-1][1])
        found[name] = {
            "time": time, "charges": charges, "decisions": decisions, "span": span[1] - span[0],
            "vs": integral(time, sump - sumn, *span) / (span[1] - span[0]),
            "u": integral(time, source_p - source_n, *span) / (span[1] - span[0]),
        }
        if name == "base":
            timing = pulse_timing(time, clock, p2, (ra - sump) - (rb - sumn), vdd, rises)
    base = found["base"]
    for name in names[1:]:
        if not np.array_equal(found[name]["decisions"], base["decisions"]):
            raise BenchError(f"charge record {name} holds other decisions than the base record")
    delivered = 1.0 - math.exp(-timing["width"] / timing["tau"])
    table = charge_table(base["charges"], base["decisions"])

    # slope against the summing-node voltage, the inputs beside the nodes so Rin carries nothing
    swing = found["plus"]["vs"] - found["minus"]["vs"]
    if not abs(swing) > 1e-3:
        raise BenchError(f"summing nodes moved {swing * 1e3:.2f} mV between the slope runs")
    slopes = (found["plus"]["charges"] - found["minus"]["charges"]) / swing
    slope = float(np.mean(slopes))
    if np.ptp(slopes) > SLOPE_SPREAD * abs(slope):
        raise BenchError(f"slope against the summing nodes not settled: {np.min(slopes):.3e} to {np.max(slopes):.3e} F")

    # Rin a side from the input run's extra charge, which the model counts as input, not DAC
    extra = float(np.sum(base["charges"] - found["input"]["charges"]))
    drive = found["input"]["u"] - found["input"]["vs"]
    if not (extra > 0 and drive > 0):
        raise BenchError(f"input run drove {extra:.3e} C for {drive:.3f} V")
    rin = 0.5 * drive * found["input"]["span"] / extra

    # the charge against the comparator's overdrive, from the base case at each input
    figures = dict(timing)
    for name, volts in OVERDRIVES.items():
        same, change = overdrive_shifts(table, charge_table(found[name]["charges"], base["decisions"]), delivered)
        figures[f"dq_same_{volts * 1e3:.0f}mv"] = same
        figures[f"dq_change_{volts * 1e3:.0f}mv"] = change
    figures.update({
        "rin": rin, "c_sum": slope / delivered, "delivered": delivered,
        "q_pos_pos": table[1, 1] / delivered, "q_pos_neg": table[1, 0] / delivered,
        "q_neg_pos": -table[0, 1] / delivered, "q_neg_neg": -table[0, 0] / delivered,
    })
    return figures


def integrator_capacitance(time, vs, out, current, sign, start, stop):
    """C1 a side from a ramp of the first integrator: twice the input current over the charge state's rate.

    current is half the difference of the two input currents into the summing nodes, and out is
    turned by sign into the model's orientation, where out plus vs is the charge state.
    """
    inside = between(time, start, stop)
    state = sign * np.asarray(out) + np.asarray(vs)
    rate = float(np.polyfit(time[inside], state[inside], 1)[0])
    mean = float(np.mean(np.asarray(current)[inside]))
    if not (rate != 0 and mean / rate > 0):
        raise BenchError(f"integrator rate {rate:.3e} V/s against a current of {mean:.3e} A")
    return 2.0 * mean / rate


def between(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.sum(inside) < 4:
        raise BenchError(f"no samples between {start:.3e} and {stop:.3e} s")
    return inside


def mean_between(time, wave, start, stop):
    return float(np.mean(wave[between(time, start, stop)]))


def ramp_rate(time, wave, start, stop):
    inside = between(time, start, stop)
    return float(np.polyfit(time[inside], wave[inside], 1)[0])


def dac2_tail(time, state, rate, start, stop):
    """Change of the charge state after DAC2's switches open, and the time it takes 1 - 1/e of it.

    The switched ends of R_D2 keep their charge when phi2 ends and give it to C2 through R_D2, so the
    state goes on moving the way the DAC2 ramp (slope rate) moved it. Returns (change, tau).
    """
    inside = between(time, start, stop)
    t = np.concatenate([[start], time[inside]])
    moved = np.concatenate([[0.0], state[inside] - np.interp(start, time, state)])
    change = float(moved[-1])
    if not change * rate > 0:
        raise BenchError(f"DAC2 tail of {change:.3g} V after {start:.4e} s does not follow its ramp ({rate:.3g} V/s)")
    last = t >= stop - 0.1 * (stop - start)
    if abs(moved[last][-1] - moved[last][0]) > TAIL_SETTLED * abs(change):
        raise BenchError(f"DAC2 tail after {start:.4e} s still moves at {stop:.4e} s")
    share = moved / change
    reached = np.nonzero(share >= 1 - np.exp(-1))[0]
    if len(reached) == 0 or reached[0] == 0:
        raise BenchError(f"DAC2 tail after {start:.4e} s has no time constant in the record")
    k = reached[0]
    tau = t[k - 1] + (1 - np.exp(-1) - share[k - 1]) / (share[k] - share[k - 1]) * (t[k] - t[k - 1]) - start
    return change, float(tau)


def comparator_offset(time, clock, inputs, decision, vdd):
    """Input at which the decisions of a slow input ramp change, from the latched decisions."""
    rises = crossings(time, clock, vdd / 2, True)
    if len(rises) < 8:
        raise BenchError("fewer than 8 comparator clocks")
    levels = np.interp(rises, time, inputs)
    later = np.interp(rises + 0.4 / FS, time, decision) > vdd / 2
    changes = np.nonzero(later[1:] != later[:-1])[0]
    if len(changes) != 1:
        raise BenchError(f"decision changed {len(changes)} times over the ramp, expected once")
    k = changes[0]
    return float(0.5 * (levels[k] + levels[k + 1])), bool(later[-1])


# decks

def include_lines():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not os.path.isfile(header) or not os.path.isfile(netlist):
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name files")
    return f".include {header}\n.include {netlist}\n.include {ROOT}/spice/dobex.spice\n"


def deck_text(path):
    """A deck of the project with the corner's models and cells included after its title."""
    with open(os.path.join(ROOT, path)) as handle:
        text = handle.read()
    title, body = text.split("\n", 1)
    return f"{title}\n{include_lines()}{body.replace('$ROOT', ROOT)}"


# ngspice's own words when it falls back to a transient operating point
STEPPING_FAILED = ("gmin stepping failed", "source stepping failed")
FALLBACK_DONE = "Transient op finished successfully"
STATE_LIMIT_MV = 50.0


def operating_state(figures):
    """A fallback operating point is kept only where both OTAs sit at their working state.

    OTA2 has no DC feedback in the noise deck, so its differential output (about 0.2 V at tt)
    is not part of that state.
    """
    names = ("ota1_cm_mv", "ota1_dm_mv", "ota2_cm_mv")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"operating point not printed: {', '.join(missing)}")
    wrong = [f"{name} {figures[name]:.1f}" for name in names if abs(figures[name]) > STATE_LIMIT_MV]
    if wrong:
        raise BenchError(f"transient operating point is not the working state: {', '.join(wrong)} mV")


def simulate(folder, name, text, check_fallback=None):
    """One batch ngspice run in its own folder; the echoed figures as a dict."""
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(os.path.join(folder, name + ".log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    with open(os.path.join(folder, name + ".log")) as log:
        lines = log.read().splitlines()
    failed = [line for line in lines if "rror" in line or "failed" in line.lower()]
    stepping = [line for line in failed if any(words in line.lower() for words in STEPPING_FAILED)]
    fell_back = bool(stepping) and check_fallback is not None and any(FALLBACK_DONE in line for line in lines)
    if fell_back:
        failed = [line for line in failed if line not in stepping]
    if done.returncode != 0 or failed:
        raise BenchError(f"{name}: ngspice failed ({done.returncode}): {' / '.join(failed[:3])}")
    figures = {}
    for line in lines:
        if " = " in line:
            key, value = line.split(" = ", 1)
            try:
                figures[key.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                pass
    if fell_back:
        check_fallback(figures)
    return figures


def corner_value(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise BenchError(f"SIGNOFF_{name.upper()} not set")
    return float(value)


def characterise(folder):
    vdd = corner_value("vdd")
    reference = corner_value("vrefp") - corner_value("vrefn")
    decks = ("charge", "ota1", "int2", "comp", "noise")
    texts = {name: deck_text(f"benches/characterise/{name}.sp") for name in ("charge", "ota1", "int2", "comp")}
    texts["noise"] = deck_text("benches/noise.sp")
    with ThreadPoolExecutor(WORKERS) as pool:
        # the noise deck has no latch, so its operating point can be checked where ngspice falls back
        checks = {"noise": operating_state}
        futures = {name: pool.submit(simulate, os.path.join(folder, name), name, texts[name], checks.get(name))
                   for name in decks}
        figures = {name: future.result() for name, future in futures.items()}

    # SCR DAC, Rin and phi2 from the held summing nodes
    records = {name: read_wrdata(os.path.join(folder, "charge", f"{name}.dat"))
               for name in ("base", "plus", "minus", "input") + tuple(OVERDRIVES)}
    dac = dac_figures(records, vdd, CHARGE_FROM)

    # OTA1, in the model's orientation: the charge state rises while the input is positive
    ramp_time, (ramp_vs, ramp_out, ramp_current) = read_wrdata(os.path.join(folder, "ota1", "ota1.dat"))
    rising = OTA_RAMPS[1]
    inside = between(ramp_time, *rising) & (np.abs(ramp_out) < C1_SPAN)
    if np.sum(inside) < 20:
        raise BenchError("OTA1's rising ramp does not pass through its linear range")
    span = ramp_time[inside]
    sign1 = orientation([np.polyfit(span, ramp_out[inside], 1)[0]])
    ota1 = ota_fit(*ramp_sweep(ramp_time, ramp_vs, ramp_out, OTA_RAMPS))
    if ota1["sign"] != sign1:
        raise BenchError("OTA1's DC sweep and its integrating ramp disagree on its output's sense")
    gbw1 = TONE_HZ * tone_gain(ramp_time, ramp_vs, ramp_out, *OTA_TONE, TONE_HZ)
    c1 = integrator_capacitance(ramp_time, ramp_vs, ramp_out, ramp_current, sign1, span[0], span[-1])

    # a one means OTA2's output above the comparator's threshold
    flip, rises_with_input = comparator_offset(*load_comp(folder), vdd)
    sign2 = 1 if rises_with_input else -1

    ramp_time, (ramp_vs, ramp_out) = read_wrdata(os.path.join(folder, "int2", "sweep.dat"))
    ota2 = ota_fit(*ramp_sweep(ramp_time, sign1 * ramp_vs, ramp_out, OTA_RAMPS))
    gbw2 = TONE_HZ * tone_gain(ramp_time, ramp_vs, ramp_out, *OTA_TONE, TONE_HZ)
    if ota2["sign"] != sign2:
        raise BenchError("OTA2's DC sweep and the comparator disagree on its output's sense")

    # second integrator and DAC2 from their ramps, each 3 ns after the reset opens
    time2, waves2 = read_wrdata(os.path.join(folder, "int2", "ramps.dat"))
    out2, vs2_raw, r2_drop, r2_current, d2_drop, d2_drop_n = waves2
    state2 = sign2 * out2 + sign1 * vs2_raw
    window = RAMPS["input"]
    k2 = ramp_rate(time2, state2, *window) / (sign1 * RAMP_INPUT)
    r2 = mean_between(time2, r2_drop, *window) / mean_between(time2, r2_current, *window)
    c2 = 1.0 / (r2 * k2)
    rates = {name: ramp_rate(time2, state2, *RAMPS[name]) for name in ("one", "zero")}
    i_d2_pos = -rates["one"] * c2 / 2
    i_d2_neg = rates["zero"] * c2 / 2
    if not (k2 > 0 and r2 > 0 and i_d2_pos > 0 and i_d2_neg > 0):
        raise BenchError(f"second integrator rate {k2:.3g}, R2 {r2:.3g} or DAC2 currents "
                         f"{i_d2_pos:.3g}, {i_d2_neg:.3g} are not negative feedback")
    r_d2 = 0.5 * (abs(mean_between(time2, d2_drop, *RAMPS["one"])) / i_d2_pos
                  + abs(mean_between(time2, d2_drop_n, *RAMPS["zero"])) / i_d2_neg)
    tails = [dac2_tail(time2, state2, rates[name], *TAILS[name]) for name in ("one", "zero")]
    q_d2_tail = float(np.mean([abs(change) for change, _ in tails])) * c2 / 2
    tau_d2 = float(np.mean([tau for _, tau in tails]))

    noise = figures["noise"]
    if "vn_avg_nv" not in noise:
        raise BenchError("noise bench printed no vn_avg_nv")

    charges = [dac[name] for name in ("q_pos_pos", "q_pos_neg", "q_neg_pos", "q_neg_neg")]
    params = {
        "fs": dac["fs"], "rin": dac["rin"], "c1": c1, "c_dac": float(np.mean(charges)) / reference,
        "c_sum": dac["c_sum"], "q_pos_pos": dac["q_pos_pos"], "q_pos_neg": dac["q_pos_neg"],
        "q_neg_pos": dac["q_neg_pos"], "q_neg_neg": dac["q_neg_neg"],
        **{name: dac[name] for name in ORDER if name.startswith("dq_")}, "tau": dac["tau"],
        "t2_delay": dac["t2_delay"], "t2_advance": dac["t2_advance"],
        "r2": r2, "c2": c2, "r_d2": r_d2, "i_d2_pos": i_d2_pos, "i_d2_neg": i_d2_neg,
        "q_d2_tail": q_d2_tail, "tau_d2": tau_d2,
        "gain1": ota1["gain"], "gbw1": gbw1, "offset1": ota1["offset"],
        "a2_1": ota1["a2"], "a3_1": ota1["a3"], "x1_min": ota1["x_min"], "x1_max": ota1["x_max"],
        "gain2": ota2["gain"], "gbw2": gbw2, "offset2": ota2["offset"],
        "a2_2": ota2["a2"], "a3_2": ota2["a3"], "x2_min": ota2["x_min"], "x2_max": ota2["x_max"],
        "comp_offset": sign2 * flip,
        "vn": 1e-9 * noise["vn_avg_nv"],
    }
    extra = {"width": dac["width"], "delivered": dac["delivered"]}
    return params, extra


def load_comp(folder):
    time, waves = read_wrdata(os.path.join(folder, "comp", "comp.dat"))
    return time, waves[0], waves[1], waves[2]


def write_params(path, params):
    missing = [name for name in ORDER if name not in params or not math.isfinite(params[name])]
    if missing:
        raise BenchError(f"parameters missing or not finite: {', '.join(missing)}")
    with open(path, "w") as handle:
        for name in ORDER:
            handle.write(f"{name} {params[name]:.9g}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "characterise")))
    args = parser.parse_args(argv)
    try:
        params, extra = characterise(os.path.abspath(args.folder))
        write_params(args.out, params)
        for name in ORDER:
            print(f"{name}: {params[name]:.6g}", file=sys.stderr)
        for name, value in extra.items():
            print(f"{name}: {value:.6g}", file=sys.stderr)
    except (BenchError, KeyError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
