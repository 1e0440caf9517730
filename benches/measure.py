#!/usr/bin/env python3
"""Figures of the SNOQ benches, taken from the waveforms that the decks write with wrdata."""

import math
import os
import sys

import numpy as np

HARMONICS = 9
SETTLE_BAND = 0.10
STILL_SPAN = 20e-6
SUPPLY_UP_V = 2.7


class MeasureError(Exception):
    pass


def read_columns(path, names):
    # wrdata with wr_singlescale writes one time column, then one column per vector
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}")
            if len(values) != len(names) + 1:
                raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {len(names) + 1}")
            rows.append(values)
    if len(rows) < 100:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return time, {name: data[:, i + 1] for i, name in enumerate(names)}


def rising_crossings(time, signal, level):
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_window(time, signal, cycles):
    """Start and end of the last whole cycles of signal, by its rising crossings of its mean."""
    tail = time >= time[-1] - 0.5 * (time[-1] - time[0])
    level = 0.5 * (signal[tail].max() + signal[tail].min())
    edges = rising_crossings(time, signal, level)
    if len(edges) < cycles + 1:
        raise MeasureError(f"only {len(edges)} rising crossings, {cycles + 1} needed")
    return edges[-cycles - 1], edges[-1]


def frequency(time, signal, cycles):
    start, end = cycle_window(time, signal, cycles)
    return cycles / (end - start)


def harmonic(time, signal, start, end, order, cycles):
    """Complex amplitude of harmonic `order` over [start, end], which spans `cycles` whole cycles."""
    points = 64 * cycles * max(order, 1)
    grid = np.linspace(start, end, points, endpoint=False)
    sampled = np.interp(grid, time, signal)
    phase = 2 * math.pi * order * cycles * (grid - start) / (end - start)
    return 2 * np.mean(sampled * np.exp(-1j * phase))


def thd_pct(time, signal, start, end, cycles):
    fundamental = abs(harmonic(time, signal, start, end, 1, cycles))
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    rest = sum(abs(harmonic(time, signal, start, end, k, cycles)) ** 2 for k in range(2, HARMONICS + 1))
    return 100 * math.sqrt(rest) / fundamental


def lead_deg(time, leading, lagging, start, end, cycles):
    """Phase by which `leading` is ahead of `lagging`, in -180 to 180 degrees."""
    a = harmonic(time, leading, start, end, 1, cycles)
    b = harmonic(time, lagging, start, end, 1, cycles)
    return math.degrees(np.angle(a / b))


def envelope(time, signal, period, start):
    """Half the peak-to-peak value in each period after start, with the period's end time."""
    ends, values = [], []
    edge = start
    while edge + period <= time[-1]:
        mask = (time >= edge) & (time < edge + period)
        if np.count_nonzero(mask) >= 4:
            piece = signal[mask]
            ends.append(edge + period)
            values.append(0.5 * (piece.max() - piece.min()))
        edge += period
    if len(values) < 4:
        raise MeasureError("too few periods for an envelope")
    return np.array(ends), np.array(values)


def settle_time(ends, values, final):
    """End of the last period whose amplitude lies outside 10% of final.

    Where the last period is still outside, the amplitude has not settled within the run, and the
    run's end is returned: a lower bound that fails any limit shorter than the run."""
    outside = np.nonzero(np.abs(values - final) > SETTLE_BAND * final)[0]
    if len(outside) == 0:
        return ends[0]
    return ends[outside[-1]]


def first_edge(time, signal, level):
    edges = rising_crossings(time, signal, level)
    if len(edges) == 0:
        raise MeasureError("no enable edge")
    return edges[0]


def envelope_change_pct(ends, values, final, span=STILL_SPAN):
    """Largest change of the envelope over the last `span` seconds, in percent of final."""
    recent = values[ends >= ends[-1] - span]
    if len(recent) < 4:
        raise MeasureError("too few periods in the last 20 us")
    return 100 * (recent.max() - recent.min()) / final


def supply_up(time, supply):
    # the slowest supply reaches 2.7 V only at the end of its ramp, so allow a millivolt
    index = np.nonzero(supply >= SUPPLY_UP_V - 1e-3)[0]
    if len(index) == 0:
        raise MeasureError("the supply never reaches 2.7 V")
    return time[index[0]]


def osc_figures(path, cycles=8):
    time, wave = read_columns(path, ["out_lp", "out_bp", "en", "idd", "vctl", "supply"])
    lp, bp = wave["out_lp"], wave["out_bp"]
    start, end = cycle_window(time, lp, cycles)
    fo = cycles / (end - start)
    amp_lp = abs(harmonic(time, lp, start, end, 1, cycles))
    amp_bp = abs(harmonic(time, bp, start, end, 1, cycles))
    if amp_lp < 1e-3 or amp_bp < 1e-3:
        raise MeasureError("no oscillation at the outputs")
    window = (time >= start) & (time <= end)
    idd = np.trapezoid(wave["idd"][window], time[window]) / (time[window][-1] - time[window][0])
    enable = first_edge(time, wave["en"], 0.5 * wave["en"].max())
    ends, values = envelope(time, lp, 1 / fo, enable)
    final = np.mean(values[-cycles:])
    bp_ends, bp_values = envelope(time, bp, 1 / fo, enable)
    changes = [envelope_change_pct(ends, values, final),
               envelope_change_pct(bp_ends, bp_values, np.mean(bp_values[-cycles:]))]
    settled = settle_time(ends, values, final)
    return {
        "fo_khz": fo / 1e3,
        "amp_mv": [amp_lp * 1e3, amp_bp * 1e3],
        "balance_pct": 100 * (amp_lp / amp_bp - 1),
        "phase_deg": lead_deg(time, bp, lp, start, end, cycles),
        "thd_pct": thd_pct(time, lp, start, end, cycles),
        "settle_us": (settled - enable) * 1e6,
        "supply_settle_us": (settled - supply_up(time, wave["supply"])) * 1e6,
        "idd_ua": abs(idd) * 1e6,
        "envelope_change_pct": changes,
        "vctl_v": float(np.mean(wave["vctl"][window])),
    }


def span_figures(low_path, high_path, cycles=8):
    low_time, low = read_columns(low_path, ["out_lp"])
    high_time, high = read_columns(high_path, ["out_lp"])
    low_fo = frequency(low_time, low["out_lp"], cycles)
    high_fo = frequency(high_time, high["out_lp"], cycles)
    return {"fo_low_khz": low_fo / 1e3, "fo_high_khz": high_fo / 1e3, "ratio": high_fo / low_fo}


def step_overshoot_pct(time, signal, step, cycles=8):
    """Overshoot of the amplitude envelope after an amplitude step at time `step`, from its first peak."""
    fo = frequency(time, signal, cycles)
    before = time < step
    ends, values = envelope(time, signal, 1 / fo, time[0])
    prior = values[ends < step][-cycles:]
    after = values[ends > step + 1 / fo]
    if len(prior) < 2 or len(after) < 2 * cycles:
        raise MeasureError("too few periods around the step")
    if not np.any(before):
        raise MeasureError("the step lies before the waveform")
    initial = np.mean(prior)
    final = np.mean(after[-cycles:])
    change = final - initial
    if abs(change) < 0.01 * initial:
        raise MeasureError("the amplitude did not move with the step")
    peak = after.max() if change > 0 else after.min()
    return 100 * max(0.0, (peak - final) / change)


def agcstep_figures(path, step):
    time, wave = read_columns(path, ["out_bp"])
    return {"overshoot_pct": step_overshoot_pct(time, wave["out_bp"], step)}


def codechange_figures(path, change, cycles=8):
    """Amplitude of out_lp before and after a code change at `change`, its largest excursion and resettling."""
    time, wave = read_columns(path, ["out_lp", "out_bp"])
    lp = wave["out_lp"]
    before = time < change
    fo_before = frequency(time[before], lp[before], cycles)
    fo_after = frequency(time, lp, cycles)
    ends, values = envelope(time, lp, 1 / fo_after, change)
    prior_ends, prior = envelope(time[before], lp[before], 1 / fo_before, time[0])
    initial = np.mean(prior[-cycles:])
    final = np.mean(values[-cycles:])
    return {
        "fo_before_khz": fo_before / 1e3,
        "fo_after_khz": fo_after / 1e3,
        "amp_before_mv": initial * 1e3,
        "amp_after_mv": final * 1e3,
        "excursion_pct": 100 * np.max(np.abs(values - final)) / final,
        "resettle_us": (settle_time(ends, values, final) - change) * 1e6,
    }


def emit(figures):
    for name, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            if not math.isfinite(item):
                raise MeasureError(f"{name} is not finite")
            print(f"{name} = {item:.6g}")


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv[:1] == ["osc"]:
            emit(osc_figures(os.path.join(folder, "osc.txt")))
        elif argv[:1] == ["span"]:
            emit(span_figures(os.path.join(folder, "span_code0.txt"), os.path.join(folder, "span_code15.txt")))
        elif argv[:1] == ["agcstep"] and len(argv) == 2:
            emit(agcstep_figures(os.path.join(folder, "agcstep.txt"), float(argv[1])))
        elif argv[:1] == ["codechange"] and len(argv) == 2:
            emit(codechange_figures(os.path.join(folder, "codechange.txt"), float(argv[1])))
        else:
            raise MeasureError("usage: measure.py osc | span | agcstep SECONDS | codechange SECONDS")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
