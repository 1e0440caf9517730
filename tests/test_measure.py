import math
import pathlib
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
ENABLE_S = 1e-6
STOP_S = 120e-6
STEP_S = 10e-9
VCM = 1.4


def osc_cases():
    with open(CASES / "osc.toml", "rb") as handle:
        return tomllib.load(handle)["case"]


def write_osc(path, case, stop=STOP_S):
    time = np.arange(0, stop, STEP_S)
    w = 2 * math.pi * case["fo_khz"] * 1e3
    running = np.clip(time - ENABLE_S, 0, None)
    grow = np.where(time > ENABLE_S, 1 - np.exp(-running / (case["tau_us"] * 1e-6)), 0)
    phase = w * running
    hd3 = case["hd3_pct"] / 100
    lp = VCM + grow * case["amp_lp_mv"] * 1e-3 * (np.cos(phase) + hd3 * np.cos(3 * phase))
    bp = VCM + grow * case["amp_bp_mv"] * 1e-3 * np.cos(phase + math.radians(case["lead_deg"]))
    en = np.where(time > ENABLE_S, 3.3, 0.0)
    idd = np.full_like(time, -case["idd_ua"] * 1e-6)
    vctl = np.full_like(time, case["vctl_v"])
    supply = np.full_like(time, 3.3)
    np.savetxt(path, np.column_stack([time, lp, bp, en, idd, vctl, supply]))


@pytest.mark.parametrize("case", osc_cases(), ids=lambda case: case["name"])
def test_osc_known_answers(tmp_path, case):
    path = tmp_path / "osc.txt"
    write_osc(path, case)
    figures = measure.osc_figures(str(path))
    period_us = 1e3 / case["fo_khz"]

    # the envelope still grows a little inside the last eight periods
    window_s = 8 * period_us * 1e-6
    growth = 1 - math.exp(-(STOP_S - ENABLE_S - window_s / 2) / (case["tau_us"] * 1e-6))

    assert figures["fo_khz"] == pytest.approx(case["fo_khz"], rel=2e-3)
    assert figures["amp_mv"][0] == pytest.approx(growth * case["amp_lp_mv"], rel=2e-3)
    assert figures["amp_mv"][1] == pytest.approx(growth * case["amp_bp_mv"], rel=2e-3)
    assert figures["balance_pct"] == pytest.approx(100 * (case["amp_lp_mv"] / case["amp_bp_mv"] - 1), abs=0.05)
    assert figures["phase_deg"] == pytest.approx(case["lead_deg"], abs=0.2)
    assert figures["thd_pct"] == pytest.approx(case["hd3_pct"], rel=0.05)
    assert figures["idd_ua"] == pytest.approx(case["idd_ua"], rel=5e-3)
    assert figures["settle_us"] == pytest.approx(case["tau_us"] * math.log(10), abs=1.5 * period_us)
    assert figures["vctl_v"] == pytest.approx(case["vctl_v"], abs=1e-6)

    # the envelope still grows by exp(-t/tau) over the last 20 us, of both outputs alike
    span_s = 20e-6
    rise = math.exp(-(STOP_S - ENABLE_S - span_s) / (case["tau_us"] * 1e-6)) * (1 - math.exp(-span_s / (case["tau_us"] * 1e-6)))
    for change in figures["envelope_change_pct"]:
        assert change == pytest.approx(100 * rise / growth, abs=0.05 + 0.2 * 100 * rise)


@pytest.mark.parametrize("case", osc_cases(), ids=lambda case: case["name"])
def test_measured_cycles_lie_in_the_still_span(tmp_path, case):
    # osc.sp stops at any phase once the envelope was still over the last 20 us or nine periods
    period_s = 1e-3 / case["fo_khz"]
    for phase in (0, 0.25, 0.5, 0.75):
        path = tmp_path / "osc.txt"
        write_osc(path, case, STOP_S + phase * period_s)
        time, wave = measure.read_columns(str(path), ["out_lp", "out_bp", "en", "idd", "vctl", "supply"])
        start, end = measure.cycle_window(time, wave["out_lp"], 8)
        assert start >= time[-1] - max(20e-6, 9 * period_s)
        assert end - start == pytest.approx(8 * period_s, rel=2e-3)


def test_amplitudes_keep_their_order(tmp_path):
    by_name = {case["name"]: case for case in osc_cases()}
    for name, larger in (("bandpass lagging", 1), ("lowpass larger", 0)):
        path = tmp_path / "osc.txt"
        write_osc(path, by_name[name])
        amplitudes = measure.osc_figures(str(path))["amp_mv"]
        assert amplitudes[larger] > amplitudes[1 - larger]


@pytest.mark.parametrize("lowpass_mv, balance", [(196.0, -2.0), (200.0, 0.0), (204.0, 2.0)])
def test_balance_reads_lowpass_against_bandpass(tmp_path, lowpass_mv, balance):
    case = dict(osc_cases()[0], amp_lp_mv=lowpass_mv, amp_bp_mv=200.0)
    path = tmp_path / "osc.txt"
    write_osc(path, case)
    assert measure.osc_figures(str(path))["balance_pct"] == pytest.approx(balance, abs=0.02)


def write_step(path, rise):
    time = np.arange(0, 200e-6, STEP_S)
    w = 2 * math.pi * 320e3
    after = np.clip(time - 100e-6, 0, None)
    # underdamped second-order envelope: 30% overshoot
    zeta = 0.358
    wn = 2 * math.pi * 30e3
    wd = wn * math.sqrt(1 - zeta**2)
    response = 1 - np.exp(-zeta * wn * after) * (np.cos(wd * after) + zeta / math.sqrt(1 - zeta**2) * np.sin(wd * after))
    amplitude = 0.2 + rise * 0.02 * response
    np.savetxt(path, np.column_stack([time, VCM + amplitude * np.sin(w * time)]))


@pytest.mark.parametrize("rise", [1, -1], ids=["step up", "step down"])
def test_step_overshoot(tmp_path, rise):
    path = tmp_path / "agcstep.txt"
    write_step(path, rise)
    overshoot = measure.agcstep_figures(str(path), 100e-6)["overshoot_pct"]
    assert overshoot == pytest.approx(30.0, abs=3.0)


def test_span_ratio_and_order(tmp_path):
    for name, fo_khz in (("low", 320.0), ("high", 697.0)):
        time = np.arange(0, 60e-6, STEP_S)
        np.savetxt(tmp_path / f"{name}.txt", np.column_stack([time, VCM + 0.2 * np.sin(2 * math.pi * fo_khz * 1e3 * time)]))
    figures = measure.span_figures(str(tmp_path / "low.txt"), str(tmp_path / "high.txt"))
    assert figures["ratio"] == pytest.approx(697.0 / 320.0, rel=2e-3)
    swapped = measure.span_figures(str(tmp_path / "high.txt"), str(tmp_path / "low.txt"))
    assert swapped["ratio"] == pytest.approx(320.0 / 697.0, rel=2e-3)


@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "missing.txt"])
def test_bad_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.osc_figures(str(CASES / name))


def test_flat_output_fails(tmp_path):
    time = np.arange(0, STOP_S, STEP_S)
    flat = np.full_like(time, VCM) + 1e-5 * np.sin(2 * math.pi * 320e3 * time)
    en = np.where(time > ENABLE_S, 3.3, 0.0)
    path = tmp_path / "osc.txt"
    np.savetxt(path, np.column_stack([time, flat, flat, en, -3e-4 + 0 * time, 1.0 + 0 * time, 3.3 + 0 * time]))
    with pytest.raises(measure.MeasureError):
        measure.osc_figures(str(path))


def test_nan_fails(tmp_path):
    path = tmp_path / "osc.txt"
    write_osc(path, osc_cases()[0])
    lines = path.read_text().splitlines()
    lines[500] = " ".join(["nan"] * 6)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.osc_figures(str(path))


def test_command_line_fails_without_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["osc"]) == 1
    # span.sp writes no waveform for a run whose fo never became steady
    assert measure.main(["span"]) == 1
    assert capsys.readouterr().out == ""
    assert measure.main(["nothing"]) == 1


def test_code_change(tmp_path):
    time = np.arange(0, 200e-6, STEP_S)
    change = 70e-6
    after = np.clip(time - change, 0, None)
    # 697 kHz at 200 mV, then 320 kHz settling from 260 mV to 190 mV with a 20 us time constant
    amplitude = np.where(time < change, 0.2, 0.19 + 0.07 * np.exp(-after / 20e-6))
    phase = np.where(time < change, 2 * math.pi * 697e3 * time, 2 * math.pi * 697e3 * change + 2 * math.pi * 320e3 * after)
    lp = VCM + amplitude * np.sin(phase)
    np.savetxt(tmp_path / "change.txt", np.column_stack([time, lp, lp]))
    figures = measure.codechange_figures(str(tmp_path / "change.txt"), change)
    assert figures["fo_before_khz"] == pytest.approx(697.0, rel=2e-3)
    assert figures["fo_after_khz"] == pytest.approx(320.0, rel=2e-3)
    assert figures["amp_before_mv"] == pytest.approx(200.0, rel=5e-3)
    assert figures["amp_after_mv"] == pytest.approx(190.0, rel=5e-3)
    # the first period after the change reads the envelope half a period in
    assert figures["excursion_pct"] == pytest.approx(100 * 0.07 * math.exp(-1.56 / 20) / 0.19, abs=2.0)
    # 10% of 190 mV is reached after 20 us ln(70/19)
    assert figures["resettle_us"] == pytest.approx(20 * math.log(70 / 19), abs=2 * 1e3 / 320)


def test_runaway_amplitude_reads_the_run_length(tmp_path):
    time = np.arange(0, STOP_S, STEP_S)
    # an envelope still growing by a third each period at the end of the run
    grow = np.where(time > ENABLE_S, np.exp((time - STOP_S) / 10e-6), 0)
    lp = VCM + 0.2 * grow * np.cos(2 * math.pi * 320e3 * time)
    bp = VCM + 0.2 * grow * np.sin(2 * math.pi * 320e3 * time)
    en = np.where(time > ENABLE_S, 3.3, 0.0)
    path = tmp_path / "osc.txt"
    np.savetxt(path, np.column_stack([time, lp, bp, en, -3e-4 + 0 * time, 1.0 + 0 * time, 3.3 + 0 * time]))
    figures = measure.osc_figures(str(path))
    assert figures["settle_us"] == pytest.approx((STOP_S - ENABLE_S) * 1e6, abs=2 * 1e3 / 320)
    # over the last 20 us the envelope grew by 1 - exp(-2) of its last value, more than its mean
    for change in figures["envelope_change_pct"]:
        assert change > 100 * (1 - math.exp(-2))


def test_envelope_change_picks_the_worse_output(tmp_path):
    time = np.arange(0, STOP_S, STEP_S)
    w = 2 * math.pi * 320e3 * time
    en = np.where(time > ENABLE_S, 3.3, 0.0)
    # a 2% ripple of the envelope at 40 kHz on one output only, in both orders
    ripple = 1 + 0.01 * np.sin(2 * math.pi * 40e3 * time)
    for rippled in (0, 1):
        amplitudes = [0.2 * ripple if k == rippled else 0.2 + 0 * time for k in (0, 1)]
        lp = VCM + amplitudes[0] * np.cos(w)
        bp = VCM + amplitudes[1] * np.sin(w)
        path = tmp_path / "osc.txt"
        np.savetxt(path, np.column_stack([time, lp, bp, en, -3e-4 + 0 * time, 1.0 + 0 * time, 3.3 + 0 * time]))
        changes = measure.osc_figures(str(path))["envelope_change_pct"]
        assert changes[rippled] == pytest.approx(2.0, abs=0.3)
        assert changes[1 - rippled] < 0.05


def test_start_counts_from_the_supply_reaching_2v7(tmp_path):
    # supply ramped to 2.7 V over 100 us with en tied to it, oscillation from 110 us
    ramp_s, start_s, stop_s, tau_s = 100e-6, 110e-6, 260e-6, 8e-6
    time = np.arange(0, stop_s, STEP_S)
    supply = np.minimum(2.7 * time / ramp_s, 2.7)
    grow = np.where(time > start_s, 1 - np.exp(-(time - start_s) / tau_s), 0)
    w = 2 * math.pi * 320e3 * time
    lp = VCM + 0.2 * grow * np.cos(w)
    bp = VCM + 0.2 * grow * np.sin(w)
    path = tmp_path / "osc.txt"
    np.savetxt(path, np.column_stack([time, lp, bp, supply, -3e-4 + 0 * time, 1.0 + 0 * time, supply]))
    figures = measure.osc_figures(str(path))
    expected_us = (start_s + tau_s * math.log(10) - ramp_s) * 1e6
    assert figures["supply_settle_us"] == pytest.approx(expected_us, abs=1e3 / 320)
    assert figures["settle_us"] == pytest.approx(figures["supply_settle_us"] + 50, abs=0.1)


def test_a_supply_that_never_reaches_2v7_fails(tmp_path):
    path = tmp_path / "osc.txt"
    write_osc(path, osc_cases()[0])
    time, wave = measure.read_columns(str(path), ["out_lp", "out_bp", "en", "idd", "vctl", "supply"])
    low = np.column_stack([time] + [wave[name] for name in ("out_lp", "out_bp", "en", "idd", "vctl")] + [2.6 + 0 * time])
    np.savetxt(path, low)
    with pytest.raises(measure.MeasureError, match="2.7 V"):
        measure.osc_figures(str(path))
