"""Error budget of powtri from its block benches at one corner: delay, offset, lost charge, trim and supply."""

import argparse
import csv
import glob
import os
import re
import subprocess
import sys

import numpy as np

from powtri import measure

CONFIG = "signoff/powtri.toml"
GAMMA = 4.0
CHARGE_RATIO = 80.0
FIGURE = re.compile(r"^([a-z][a-z_0-9]*) = ([-+0-9.eE]+)\s*$")


class BudgetError(RuntimeError):
    """A block bench that did not run or did not print what the budget needs."""


def block_figures(bench, corner, at=None, config=CONFIG):
    """Run one block bench through signoff and return the figures its deck printed."""
    # The gain bench probes pair devices by name, which only the schematic keeps.
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--schematic"]
    if at:
        command += ["--at", f"{at[0]}={at[1]}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BudgetError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    name = os.path.splitext(os.path.basename(config))[0]
    folder = corner if not at else f"{corner}_{at[0]}_{at[1]}"
    log = os.path.join("build", "signoff", f"{name}.sim.{bench}", "spec", bench, folder, "run.log")
    if not os.path.isfile(log):
        raise BudgetError(f"{bench}: no run log at {log}")
    figures = {}
    with open(log) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
    if not figures:
        raise BudgetError(f"{bench}: {log} holds no figures")
    return figures


def need(figures, name, bench):
    if name not in figures:
        raise BudgetError(f"{bench} printed no {name}")
    return figures[name][0]


def delay_error(freq, delay):
    """Frequency error in % from a delay that lets the charge current flow past each threshold."""
    return -100.0 * GAMMA * freq * delay / (1.0 + GAMMA * freq * delay)


def schmitt_delay_law(fast, slow, fast_slope, slow_slope):
    """t_0 and the trip charge of t_s = t_0 + sqrt(2 Q / S), from the delays at two slopes."""
    root_fast, root_slow = np.sqrt(2.0 / fast_slope), np.sqrt(2.0 / slow_slope)
    charge = ((slow - fast) / (root_slow - root_fast)) ** 2
    return slow - np.sqrt(charge) * root_slow, charge


def whole_circuit(row):
    """Values of a row in the last signoff run of the whole circuit, or None."""
    path = os.path.join("build", "signoff", "powtri", "spec", "values.csv")
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        lines = [line for line in csv.DictReader(handle) if line.get("row") == row]
    values = []
    for line in lines:
        try:
            values.append(float(line.get("value", "")))
        except ValueError:
            continue
    return values or None


def budget(corner):
    print(f"# error budget at {corner}, from block benches on the schematic, I_Control 2 uA")

    # Schmitt delay at the 200 kHz and 25 kHz ramps, I_Control 2 uA
    fast_slope, slow_slope = 0.8, 0.1
    delays = block_figures("schmitt_delay", corner)
    cases = list(zip(*(delays.get(name, []) for name in
                       ("ictrl_ua", "slope_na_per_ns", "delay_rise_ns", "delay_fall_ns"))))

    def worst_delay(slope):
        for ictrl, case_slope, rise, fall in cases:
            if abs(ictrl - 2.0) < 0.05 and abs(case_slope - slope) < 1e-6:
                return 1e-9 * max(rise, fall)
        raise BudgetError(f"schmitt_delay printed no case at I_Control 2 uA and {slope} nA/ns")

    t_fast, t_slow = worst_delay(fast_slope), worst_delay(slow_slope)
    t_zero, q_trip = schmitt_delay_law(t_fast, t_slow, fast_slope, slow_slope)

    # split, charge steering and match
    gain = block_figures("integrator_gain", corner)
    t_split = 1e-9 * need(gain, "split_delay_ns", "integrator_gain")
    charge = block_figures("integrator_charge", corner)
    i_chg = 2e-6 / CHARGE_RATIO
    match = need(charge, "match_pct", "integrator_charge")
    lost = 1e-15 * abs(need(charge, "charge_fc", "integrator_charge"))

    # trim residual
    transfer = block_figures("squarer_transfer", corner)
    trim = {int(key.rsplit("_", 1)[1]): values[0] for key, values in transfer.items()
            if key.startswith("gm_swing_err_pct_")}
    if not trim:
        raise BudgetError("squarer_transfer printed no gm_swing_err_pct_N")

    print(f"schmitt_t0_ns = {t_zero * 1e9:.4g}")
    print(f"schmitt_qtrip_fc = {q_trip * 1e15:.4g}")
    print(f"split_delay_ns = {t_split * 1e9:.4g}")
    print(f"match_pct = {match:.4g}")
    print(f"charge_fc = {lost * 1e15:.4g}")

    # frequency error of each term at five points over 8:1 from 25 kHz
    freqs = 25e3 * np.array([1, 2, 4, 6, 8])
    slopes = 2.0 * freqs * 2e-6  # A/s, numerically nA/ns like the bench's slopes
    t_schmitt = t_zero + np.sqrt(2.0 * q_trip / slopes)
    delay = delay_error(freqs, t_schmitt + t_split)
    offset = np.full_like(freqs, -100.0 * (match / 200.0) ** 2)
    steering = -100.0 * 2.0 * lost * freqs / i_chg
    # trim points are tagged in tenths of a uA; the plan's 50 kHz/uA maps them to frequency
    trim_bias = np.array(sorted(trim)) / 10.0
    trim_error = np.interp(freqs / 50e3, trim_bias, [trim[key] for key in sorted(trim)])
    total = (1 + delay / 100) * (1 + offset / 100) * (1 + steering / 100) * (1 + trim_error / 100)
    for name, values in (("delay", delay), ("offset", offset), ("steering", steering), ("trim", trim_error)):
        print(f"# {name} term at 25, 50, 100, 150, 200 kHz: {', '.join(f'{v:.3g}' for v in values)} %")
        print(f"{name}_linearity_pct = {measure.linearity(freqs, freqs * (1 + values / 100)):.4g}")
    print(f"linearity_pct = {measure.linearity(freqs, freqs * total):.4g}")
    seen = whole_circuit("linearity")
    print(f"# whole circuit, last sign-off run: {seen if seen else 'no run found'}")

    # each block's share of the supply change from 1.62 V to 1.98 V
    shares = {}
    low, high = {}, {}
    for volts, store in ((1.62, low), (1.98, high)):
        charge = block_figures("integrator_charge", corner, ("vdd", volts))
        store["charge"] = 0.5 * (need(charge, "source_na", "integrator_charge") + need(charge, "sink_na", "integrator_charge"))
        gain = block_figures("integrator_gain", corner, ("vdd", volts))
        store["gain"] = need(gain, "gain_s_100", "integrator_gain")
        thresholds = block_figures("schmitt_thresholds", corner, ("vdd", volts))
        store["span"] = need(thresholds, "upper_pct", "schmitt_thresholds") + need(thresholds, "lower_pct", "schmitt_thresholds")
        transfer = block_figures("squarer_transfer", corner, ("vdd", volts))
        store["gm"] = need(transfer, "gm_us_20", "squarer_transfer")
    for key, sign in (("charge", 1), ("gain", 1), ("gm", 1), ("span", -1)):
        shares[key] = sign * measure.relative_change(high[key], low[key])
        print(f"supply_{key}_pct = {shares[key]:.4g}")
    print(f"supply_pct = {abs(sum(shares.values())):.4g}")
    seen = whole_circuit("supply")
    print(f"# whole circuit, last sign-off run: {seen if seen else 'no run found'}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m powtri.budget")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        budget(args.corner)
    except (BudgetError, measure.WaveformError) as error:
        print(f"powtri.budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
