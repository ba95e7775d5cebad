"""Post step of the powtri testbenches: reads the vectors a deck wrote and prints `name = number` lines."""

import glob
import os
import re
import sys

import numpy as np

from powtri import measure


class DataError(ValueError):
    """A data file that is missing, short or garbled."""


def read_vectors(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into a dict of arrays."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    if not lines:
        raise DataError(f"{path}: empty")
    header = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    if len(header) < 2:
        raise DataError(f"{path}: no header of vector names")
    if len(rows) < 16:
        raise DataError(f"{path}: only {len(rows)} rows")
    if any(len(row) != len(header) for row in rows):
        raise DataError(f"{path}: a row does not have {len(header)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise DataError(f"{path}: {error}") from None
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def _run_dir():
    return os.environ.get("SIGNOFF_DIR", ".")


def _waveform(path):
    vectors = read_vectors(path)
    needed = ["time", "v(sq)", "i(vmeas_tri)", "i(vmeas_ctrl)", "i(vmeas_bias)"]
    missing = [name for name in needed if name not in vectors]
    if missing:
        raise DataError(f"{path}: missing vectors {', '.join(missing)}")
    return vectors


def _steady(vectors, periods=4):
    """Frequency, duty and triangle extremes over the last periods, with the pin currents there."""
    t = vectors["time"]
    sq = vectors["v(sq)"]
    after = 0.4 * t[-1]
    freq = measure.frequency(t, sq, periods, after)
    window = t >= t[-1] - periods / freq
    result = {
        "freq": freq,
        "duty": measure.duty(t, sq, periods, after),
        "extremes": measure.triangle_extremes(t, sq, vectors["i(vmeas_tri)"], periods, after),
        "ictrl": float(np.mean(vectors["i(vmeas_ctrl)"][window])),
        "ibias": float(np.mean(vectors["i(vmeas_bias)"][window])),
    }
    if "i(vsup)" in vectors:
        result["power"] = measure.mean_power(t, -vectors["i(vsup)"], 1.0, t[-1] - periods / freq)
    return result


def _print(name, value):
    print(f"{name} = {value:.6g}")


def post_tune(run_dir):
    steady = _steady(_waveform(os.path.join(run_dir, "tune.dat")))
    peak, valley = steady["extremes"]
    _print("freq_khz", steady["freq"] / 1e3)
    _print("duty_pct", steady["duty"])
    _print("pp_pct", measure.amplitude_error(peak, valley, steady["ictrl"]))
    _print("centre_pct", measure.centre_offset(peak, valley, steady["ictrl"]))
    _print("ictrl_ua", steady["ictrl"] * 1e6)


def post_power(run_dir):
    vectors = _waveform(os.path.join(run_dir, "tune.dat"))
    if "i(vsup)" not in vectors or "v(vdd)" not in vectors:
        raise DataError("power needs i(vsup) and v(vdd)")
    steady = _steady(vectors)
    vdd = float(np.mean(vectors["v(vdd)"][-16:]))
    _print("freq_khz", steady["freq"] / 1e3)
    _print("power_uw", steady["power"] * vdd * 1e6)


def _cases(run_dir, prefix):
    paths = sorted(glob.glob(os.path.join(run_dir, f"{prefix}_*.dat")))
    if not paths:
        raise DataError(f"no {prefix}_*.dat files in {run_dir}")
    return paths


def post_linearity(run_dir, expected=10):
    groups = {}
    paths = _cases(run_dir, "linearity")
    if len(paths) != expected:
        raise DataError(f"expected {expected} linearity cases, found {len(paths)}")
    for path in paths:
        match = re.search(r"linearity_c([0-9.]+u)_b([0-9.]+)\.dat$", path)
        if not match:
            raise DataError(f"{path}: name is not linearity_cCONTROL_bSCALE.dat")
        steady = _steady(_waveform(path))
        groups.setdefault(match.group(1), []).append((steady["ibias"], steady["freq"]))
    for key in sorted(groups):
        bias, freq = np.array(sorted(groups[key])).T
        for ib, f in zip(bias, freq):
            print(f"# I_Control {key} ibias_ua {ib * 1e6:.4g} freq_khz {f / 1e3:.5g}")
        _print("linearity_pct", measure.linearity(bias, freq))


def post_drift(run_dir):
    freqs = {}
    for celsius in (27, -20, 85):
        freqs[celsius] = _steady(_waveform(os.path.join(run_dir, f"drift_{celsius}.dat")))["freq"]
        print(f"# freq_khz at {celsius} C {freqs[celsius] / 1e3:.5g}")
    for celsius in (-20, 85):
        _print("drift_pct", measure.relative_change(freqs[celsius], freqs[27]))


def post_supply(run_dir):
    cases = {}
    for path in _cases(run_dir, "supply"):
        match = re.search(r"supply_b([0-9.]+)_([0-9.]+)\.dat$", path)
        if not match:
            raise DataError(f"{path}: name is not supply_bMULTIPLE_VOLTS.dat")
        volts = float(match.group(2))
        cases.setdefault(match.group(1), {})[volts] = _steady(_waveform(path))["freq"]
    for key in sorted(cases):
        if sorted(cases[key]) != [1.62, 1.98]:
            raise DataError(f"supply case b{key} is not run at 1.62 V and 1.98 V")
        low, high = cases[key][1.62], cases[key][1.98]
        print(f"# b{key} freq_khz at 1.62 V {low / 1e3:.5g}, at 1.98 V {high / 1e3:.5g}")
        _print("supply_pct", measure.largest_deviation([high], low))


def post_startup(run_dir):
    for path in _cases(run_dir, "startup"):
        vectors = _waveform(path)
        if "v(en)" not in vectors or "v(vdd)" not in vectors:
            raise DataError(f"{path}: startup needs v(en) and v(vdd)")
        t = vectors["time"]
        start = _start_time(t, vectors["v(en)"], vectors["v(vdd)"])
        name = os.path.basename(path)
        try:
            periods = measure.startup_periods(t, vectors["v(sq)"], vectors["i(vmeas_tri)"], start)
        except measure.NotSteadyError as error:
            # a case that never settles still fails its row: report the run length as a lower bound
            bound = (t[-1] - start) * _nominal_frequency(vectors)
            print(f"# {name}: {error}; the figure is the run length, a lower bound")
            _print("startup_periods", bound)
            continue
        print(f"# {name} start at {start * 1e6:.4g} us")
        _print("startup_periods", periods)


def _nominal_frequency(vectors):
    """Frequency of the plan at the measured I_Bias, 50 kHz/uA, for bounds only."""
    return 5e10 * float(np.mean(vectors["i(vmeas_bias)"][-16:]))


def _start_time(t, en, vdd):
    """Last moment at which the generator is enabled and its supply within range."""
    final = float(np.mean(vdd[-16:]))
    enabled = (en > 0.5 * vdd) & (vdd > 0.9 * final)
    if not enabled[-1]:
        raise DataError("the generator is not enabled at the end of the run")
    off = np.nonzero(~enabled)[0]
    if off.size == 0:
        return float(t[0])
    return float(t[off[-1] + 1])


def post_biasstart(run_dir):
    vectors = read_vectors(os.path.join(run_dir, "biasstart.dat"))
    for name in ("time", "v(xdut.xbias.vgs)", "v(en)", "v(vdd)"):
        if name not in vectors:
            raise DataError(f"biasstart.dat: missing {name}")
    t = vectors["time"]
    reference = vectors["v(xdut.xbias.vgs)"]
    en, vdd = vectors["v(en)"], vectors["v(vdd)"]
    final_vdd = float(np.mean(vdd[-16:]))
    events = []
    ramp_done = np.nonzero(vdd >= 0.999 * final_vdd)[0]
    if ramp_done.size == 0:
        raise DataError("biasstart.dat: supply never reaches its final value")
    events.append(t[ramp_done[0]])
    enabled = en > 0.5 * final_vdd
    rise = t[np.nonzero(~enabled[:-1] & enabled[1:])[0] + 1]
    fall = t[np.nonzero(enabled[:-1] & ~enabled[1:])[0] + 1]
    events.extend(rise[rise > events[0]])
    if len(events) < 2:
        raise DataError("biasstart.dat: no enable edge after the supply ramp")
    for start in events:
        later = fall[fall > start]
        stop = later[0] if later.size else t[-1]
        window = (t >= start) & (t < stop)
        segment_t, segment = t[window], reference[window]
        final = float(np.mean(segment[segment_t >= stop - 0.1 * (stop - start)]))
        if final <= 0.1:
            raise DataError(f"reference did not start after {start * 1e6:.4g} us")
        outside = np.nonzero(np.abs(segment / final - 1) > 0.02)[0]
        if outside.size and outside[-1] + 1 >= segment.size:
            raise DataError(f"reference not within 2% by {stop * 1e6:.4g} us")
        settle = segment_t[outside[-1] + 1] if outside.size else segment_t[0]
        _print("start_us", (settle - start) * 1e6)


def post_chatter(run_dir, settle_periods=4):
    vectors = _waveform(os.path.join(run_dir, "chatter.dat"))
    if "v(en)" not in vectors:
        raise DataError("chatter.dat: missing v(en)")
    t, en = vectors["time"], vectors["v(en)"]
    enabled = np.nonzero(en > 0.5 * np.max(en))[0]
    if enabled.size == 0 or np.max(en) < 0.5:
        raise DataError("chatter.dat: en never rises")
    tri = vectors["i(vmeas_tri)"]
    period = measure.triangle_period(t, tri, t[enabled[0]])
    after = t[enabled[0]] + settle_periods * period
    count, period = measure.short_pulses(t, vectors["v(sq)"], tri, after=after)
    print(f"# triangle period {period * 1e6:.4g} us ({1e-3 / period:.4g} kHz), counted from {after * 1e6:.4g} us"
          f" over {(t[-1] - after) / period:.3g} periods")
    _print("short_pulses", count)


def post_linearity_mc(run_dir):
    post_linearity(run_dir, expected=5)


BENCHES = {
    "tune": post_tune,
    "power": post_power,
    "linearity": post_linearity,
    "linearity_mc": post_linearity_mc,
    "drift": post_drift,
    "supply": post_supply,
    "startup": post_startup,
    "biasstart": post_biasstart,
    "chatter": post_chatter,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m powtri.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](_run_dir())
    except (DataError, measure.WaveformError) as error:
        print(f"powtri.post {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
