import os

import numpy as np
import pytest

from powtri import budget, measure, post

CASES = os.path.join(os.path.dirname(__file__), "cases")


def figures(capsys, function, folder):
    function(os.path.join(CASES, folder))
    values = {}
    for line in capsys.readouterr().out.splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    return values


# synthetic triangle with known period and asymmetry

def test_tune_reads_known_triangle(capsys):
    values = figures(capsys, post.post_tune, "tune_asymmetric")
    assert values["freq_khz"] == [pytest.approx(100.0, rel=1e-4)]
    assert values["duty_pct"] == [pytest.approx(60.0, abs=0.01)]
    assert values["pp_pct"] == [pytest.approx(10.0, abs=0.01)]
    assert values["centre_pct"] == [pytest.approx(100 * 0.05 / 2.2, abs=0.01)]


def test_power_is_mean_supply_current_times_vdd(capsys):
    values = figures(capsys, post.post_power, "tune_asymmetric")
    assert values["power_uw"] == [pytest.approx(72.0, rel=1e-3)]


def test_duty_and_centre_change_sign_with_the_waveform():
    t = np.arange(1001) * 1e-7
    sq = np.where(np.mod(np.arange(1001), 100) < 40, 1.8, 0.0)
    assert measure.duty(t, sq) == pytest.approx(40.0, abs=0.01)
    assert measure.centre_offset(2.9e-6, 0.9e-6, 2e-6) == pytest.approx(-5.0)
    assert measure.amplitude_error(2.9e-6, 1.1e-6, 2e-6) == pytest.approx(-10.0)


def test_linearity_finds_the_bent_point():
    bias = np.array([0.5, 1, 2, 3, 4]) * 1e-6
    freq = 50e9 * bias
    freq[0] *= 1.04
    # the least-squares line takes part of the 4% bend, leaving 1.876% at 25 kHz
    assert measure.linearity(bias, freq) == pytest.approx(1.876, abs=0.01)
    assert measure.linearity(bias[::-1], freq[::-1]) == pytest.approx(1.876, abs=0.01)
    assert measure.linearity(bias, 50e9 * bias) == pytest.approx(0.0, abs=1e-9)


# worst-case picks, unequal values in both orders

def test_drift_prints_both_signed_values_in_either_order(capsys):
    cold_low = figures(capsys, post.post_drift, "drift_cold_low")["drift_pct"]
    hot_low = figures(capsys, post.post_drift, "drift_hot_low")["drift_pct"]
    assert cold_low == [pytest.approx(-5.0, abs=0.2), pytest.approx(3.0, abs=0.2)]
    assert hot_low == [pytest.approx(3.0, abs=0.2), pytest.approx(-5.0, abs=0.2)]


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([-3.0, 2.0]) == -3.0
    assert measure.worst([2.0, -3.0]) == -3.0
    assert measure.worst([3.0, -2.0]) == 3.0


def test_supply_change_is_a_magnitude_when_frequency_falls(capsys):
    values = figures(capsys, post.post_supply, "supply_falling")
    assert values["supply_pct"] == [pytest.approx(6.0, abs=0.2)]


def test_largest_deviation_in_both_orders():
    assert measure.largest_deviation([94.0, 101.0], 100.0) == pytest.approx(6.0)
    assert measure.largest_deviation([101.0, 94.0], 100.0) == pytest.approx(6.0)


def test_startup_counts_periods_to_steady(capsys):
    values = figures(capsys, post.post_startup, "startup_slow")
    assert values["startup_periods"] == [pytest.approx(2.39, abs=0.02)]


# truncated and garbled input

def test_truncated_waveform_fails():
    with pytest.raises(measure.WaveformError):
        post.post_tune(os.path.join(CASES, "tune_truncated"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(post.DataError):
        post.post_tune(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    source = os.path.join(CASES, "tune_asymmetric", "tune.dat")
    lines = open(source).read().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    (tmp_path / "tune.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(post.DataError):
        post.post_tune(str(tmp_path))


def test_ragged_row_fails(tmp_path):
    source = os.path.join(CASES, "tune_asymmetric", "tune.dat")
    lines = open(source).read().splitlines()
    lines[60] = " ".join(lines[60].split()[:-1])
    (tmp_path / "tune.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(post.DataError):
        post.post_tune(str(tmp_path))


def test_flat_square_wave_fails():
    t = np.arange(100) * 1e-7
    with pytest.raises(measure.WaveformError):
        measure.frequency(t, np.zeros(100))


def test_cli_exits_non_zero_on_bad_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["tune"]) == 1
    assert post.main(["nosuchbench"]) == 2


def test_startup_that_never_settles_reports_the_run_length(tmp_path, capsys):
    t = np.arange(3001) * 5e-8
    period = np.where(t < 75e-6, 10e-6, 13e-6)
    phase = np.mod(np.cumsum(np.r_[0, np.diff(t)] / period), 1.0)
    sq = np.where(phase < 0.5, 1.8, 0.0)
    tri = np.where(phase < 0.5, 1e-6 + 4e-6 * phase, 3e-6 - 4e-6 * (phase - 0.5))
    # periods alternate in length up to the end, so nothing is steady
    sq[t > 140e-6] = np.where(np.mod(t[t > 140e-6], 3e-6) < 1e-6, 1.8, 0.0)
    names = "time v(sq) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias) v(vdd) v(en)"
    rows = np.column_stack([t, sq, tri, np.full_like(t, 2e-6), np.full_like(t, 2e-6),
                            np.full_like(t, 1.8), np.where(t > 1e-6, 1.8, 0.0)])
    np.savetxt(tmp_path / "startup_1.dat", rows, header=names, comments="")
    post.post_startup(str(tmp_path))
    out = capsys.readouterr().out
    assert "lower bound" in out
    value = float(out.strip().splitlines()[-1].split(" = ")[1])
    assert value == pytest.approx((t[-1] - 1.05e-6) * 5e10 * 2e-6, rel=0.02)


def test_truncated_startup_fails(tmp_path):
    source = os.path.join(CASES, "startup_slow", "startup_1_en.dat")
    lines = open(source).read().splitlines()
    (tmp_path / "startup_1.dat").write_text("\n".join(lines[:12]) + "\n")
    with pytest.raises(post.DataError):
        post.post_startup(str(tmp_path))


def write_point(path, bias, freq):
    t = np.linspace(0, 12 / freq, 4801)
    phase = np.mod(t * freq, 1.0)
    sq = np.where(phase < 0.5, 1.8, 0.0)
    tri = np.where(phase < 0.5, 1e-6 + 4e-6 * phase, 3e-6 - 4e-6 * (phase - 0.5))
    names = "time v(sq) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias)"
    rows = np.column_stack([t, sq, tri, np.full_like(t, 2e-6), np.full_like(t, bias)])
    np.savetxt(path, rows, header=names, comments="")


def test_linearity_mc_reads_five_points(tmp_path, capsys):
    bias = np.array([0.5, 1, 2, 3, 4]) * 1e-6
    freq = 50e9 * bias
    freq[0] *= 1.04
    for point, (ib, f) in enumerate(zip(bias, freq), start=1):
        write_point(tmp_path / f"linearity_c2u_b{point}.dat", ib, f)
    values = figures(capsys, post.post_linearity_mc, str(tmp_path))
    assert values["linearity_pct"] == [pytest.approx(1.876, abs=0.02)]


def test_linearity_mc_fails_on_a_missing_point(tmp_path):
    for point, ib in enumerate([0.5e-6, 1e-6, 2e-6, 3e-6], start=1):
        write_point(tmp_path / f"linearity_c2u_b{point}.dat", ib, 50e9 * ib)
    with pytest.raises(post.DataError):
        post.post_linearity_mc(str(tmp_path))


# square-wave chatter

def chatter_run(glitches, periods=36, period=40e-6):
    """Triangle and sq at 25 kHz with en at 1 us, and sq glitches given as (time, width, level)."""
    t = np.arange(int(round((1e-6 + periods * period) / 50e-9)) + 1) * 50e-9
    phase = np.mod((t - 1e-6) / period, 1.0)
    sq = np.where((t > 1e-6) & (phase < 0.5), 1.8, 0.0)
    tri = np.where(phase < 0.5, 1e-6 + 4e-6 * phase, 3e-6 - 4e-6 * (phase - 0.5))
    for start, width, level in glitches:
        sq[(t >= start) & (t < start + width)] = level
    en = np.where(t >= 1e-6, 1.8, 0.0)
    return t, sq, tri, en


def write_chatter(path, t, sq, tri, en):
    names = "time v(sq) v(en) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias)"
    rows = np.column_stack([t, sq, en, tri, np.full_like(t, 2e-6), np.full_like(t, 0.5e-6)])
    np.savetxt(path / "chatter.dat", rows, header=names, comments="")


def test_short_pulses_count_glitches_under_two_percent_of_the_period():
    # counted: a 0.5 us low glitch in a high phase and a 0.5 us high glitch in a low phase (1.25%),
    # and a top turn that falls, rises for 0.5 us and falls again (two pieces);
    # not counted: a 1 us glitch (2.5%) and one before the start
    t, sq, tri, _ = chatter_run([(411e-6, 0.5e-6, 0.0), (551e-6, 0.5e-6, 1.8), (421.2e-6, 0.5e-6, 1.8),
                                 (651e-6, 1e-6, 0.0), (51e-6, 0.5e-6, 0.0)])
    count, period = measure.short_pulses(t, sq, tri, after=161e-6)
    assert period == pytest.approx(40e-6, rel=1e-3)
    assert count == 4


def test_short_pulses_none_on_a_clean_square_wave():
    t, sq, tri, _ = chatter_run([])
    assert measure.short_pulses(t, sq, tri, after=161e-6)[0] == 0


def test_chatter_post_counts_from_four_periods_after_en(tmp_path, capsys):
    write_chatter(tmp_path, *chatter_run([(131e-6, 0.2e-6, 0.0), (171e-6, 0.2e-6, 0.0), (411e-6, 0.3e-6, 0.0)]))
    assert figures(capsys, post.post_chatter, str(tmp_path))["short_pulses"] == [2]


def test_chatter_fails_on_a_short_run(tmp_path):
    write_chatter(tmp_path, *chatter_run([], periods=30))
    with pytest.raises(measure.WaveformError):
        post.post_chatter(str(tmp_path))


def test_chatter_fails_without_en(tmp_path):
    t, sq, tri, en = chatter_run([])
    write_chatter(tmp_path, t, sq, tri, np.zeros_like(en))
    with pytest.raises(post.DataError):
        post.post_chatter(str(tmp_path))


# error budget terms

def test_delay_term_grows_with_frequency():
    assert budget.delay_error(25e3, 100e-9) == pytest.approx(-100 * 0.01 / 1.01)
    assert budget.delay_error(200e3, 100e-9) == pytest.approx(-100 * 0.08 / 1.08)


def test_delay_law_recovers_its_trip_charge():
    t_zero, charge = 5e-9, 0.2e-15
    fast = t_zero + np.sqrt(2 * charge / 0.8)
    slow = t_zero + np.sqrt(2 * charge / 0.1)
    found = budget.schmitt_delay_law(fast, slow, 0.8, 0.1)
    assert found[0] == pytest.approx(t_zero, rel=1e-6)
    assert found[1] == pytest.approx(charge, rel=1e-6)
    swapped = budget.schmitt_delay_law(slow, fast, 0.1, 0.8)
    assert swapped[1] == pytest.approx(charge, rel=1e-6)


def test_budget_fails_on_a_missing_figure():
    with pytest.raises(budget.BudgetError):
        budget.need({"match_pct": [0.3]}, "charge_fc", "integrator_charge")
