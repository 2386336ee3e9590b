# ==============================================================================
# plots.py    datasheet curves of the extracted amplifier
# ==============================================================================
import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

import matplotlib
matplotlib.use("Agg")
from matplotlib.figure import Figure
from matplotlib.ticker import FuncFormatter

from measure import p1db, sparams, twotone
from measure.signals import MeasureError, db20, dbm_from_peak, read_wrdata
from scripts.run_label import RunLabelError, run_label
from scripts.touchstone import CORES, TouchstoneError, load_corners, run_folder, shown, simulate

LIMITS        = "signoff/gain_block.limits.toml"
RUNS          = "build/plots"
DOC           = "doc"
GENERATOR     = "scripts/plots.py (make plots)"
SOURCE        = "extracted layout"
PARAMETERS    = ("s11", "s21", "s12", "s22")

POWER_CORNERS = ("tt", "skew_hot")
TONE_DBM      = (-30.0, -25.0, -20.0, -15.0, -10.0)
REFERENCE_DBM = -20.0
TONE_1        = 1.95e9
TONE_2        = 2.05e9
TONE_WINDOW   = 20e-9
DRIVE_FREQ    = 2e9
DRIVE_STEP    = 120e-9
DRIVE_MEASURE = 40e-9
SOURCE_OHM    = 50.0
LOAD_OHM      = 50.0

SIZE_INCHES   = (6.4, 4.2)
DPI           = 100
FONT_SIZE     = 8
COLORS        = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red",
                 "ss_hot": "tab:orange", "skew_hot": "tab:purple"}


class PlotError(Exception):
    """Raised when a record cannot give a trustworthy curve."""


@dataclass
class SmallSignal:
    freq: np.ndarray
    s21_db: np.ndarray
    s11_db: np.ndarray
    s22_db: np.ndarray
    mu: np.ndarray
    mu_prime: np.ndarray


@dataclass
class TonePoint:
    pin: float
    pout: float
    im3: float
    oip3: float


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def read_columns(path, names):
    try:
        record = read_wrdata(path)
        return [record.column(name) for name in names]
    except MeasureError as error:
        raise PlotError(str(error)) from None


def small_signal(path):
    """dB curves and Edwards-Sinsky factors of one sparams.dat."""
    names = ["frequency"] + [f"{name}_{part}" for name in PARAMETERS for part in ("re", "im")]
    columns = dict(zip(names, read_columns(path, names)))
    s = {name: columns[f"{name}_re"] + 1j * columns[f"{name}_im"] for name in PARAMETERS}
    mu, mu_prime = sparams.stability_factors(s["s11"], s["s12"], s["s21"], s["s22"])
    return SmallSignal(columns["frequency"], db20(s["s21"]), db20(s["s11"]), db20(s["s22"]),
                       mu, mu_prime)


def noise_curve(path):
    freq, nf = read_columns(path, ["frequency", "nf"])
    return freq, nf


def compression_curve(path):
    """Available input power and output power of every drive step, in dBm."""
    time, source, output = read_columns(path, ["time", "src", "out"])
    try:
        sample, per_step, per_window = p1db.step_layout(time, DRIVE_FREQ, DRIVE_STEP,
                                                        DRIVE_MEASURE)
        pin, gain = p1db.step_powers(source, output, sample, per_step, per_window,
                                     DRIVE_FREQ, LOAD_OHM, SOURCE_OHM)
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    return pin, pin + gain


def tone_point(path, pin):
    """Fundamental and IM3 per tone on the worse IM3 side, with its OIP3."""
    time, output = read_columns(path, ["time", "out"])
    try:
        samples, step = twotone.last_window(time, output, TONE_WINDOW)
        tones = twotone.two_tone(samples, step, TONE_1, TONE_2)
        figures = dict(twotone.intercept(*tones, LOAD_OHM))
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None

    fundamental_1, fundamental_2, lower, upper = (float(dbm_from_peak(amplitude, LOAD_OHM))
                                                  for amplitude in tones[:4])
    if figures["oip3_low_dbm"] <= figures["oip3_high_dbm"]:
        return TonePoint(pin, fundamental_1, lower, float(figures["oip3_low_dbm"]))
    return TonePoint(pin, fundamental_2, upper, float(figures["oip3_high_dbm"]))


# ------------------------------------------------------------------------------
# Two-tone sweep
# ------------------------------------------------------------------------------

def tone_volts(dbm, resistance=SOURCE_OHM):
    """Open-circuit peak volts of a source that makes dbm available."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (dbm / 10))


def available_dbm(volts, resistance=SOURCE_OHM):
    return float(dbm_from_peak(volts / 2, resistance))


def tone_text(dbm):
    return f"{tone_volts(dbm):.6g}"


def intercept(point):
    """Input and output IP3 where the 1:1 and 3:1 lines through point cross."""
    rise = (point.pout - point.im3) / 2
    return point.pin + rise, point.pout + rise


def checked_sweep(points):
    """Points in order of input power, each with more output than the last."""
    points = sorted(points, key=lambda point: point.pin)
    if len(points) < 2:
        raise PlotError(f"{len(points)} two-tone levels, at least 2 are needed")
    for before, after in zip(points, points[1:]):
        if not (after.pin > before.pin and after.pout > before.pout
                and after.im3 > before.im3):
            raise PlotError(f"output at {after.pin:.2f} dBm per tone does not rise above "
                            f"the output at {before.pin:.2f} dBm, so the tone level "
                            "did not reach the deck")
    return points


def reference_point(points, dbm=REFERENCE_DBM):
    for point in points:
        if abs(point.pin - dbm) < 0.01:
            return point
    raise PlotError(f"no two-tone level at {dbm:g} dBm per tone")


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def spec_limit(path, row, bound):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    for spec in data.get("spec", []):
        if spec.get("name") == row:
            if bound not in spec:
                raise PlotError(f"{path}: row {row} has no {bound}")
            return float(spec[bound])
    raise PlotError(f"{path}: no row {row}")


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def source_text(benches, corners, run=None):
    text = f"{SOURCE}, signoff sim {' and '.join(benches)}, {', '.join(corners)}"
    return f"{text}, {run}" if run else text


def new_figure(title, source, columns=1):
    figure = Figure(figsize=SIZE_INCHES, dpi=DPI)
    axes = figure.subplots(1, columns)
    figure.suptitle(title, fontsize=FONT_SIZE + 2)
    figure.text(0.01, 0.012, f"Source: {source}. Made by {GENERATOR}.",
                fontsize=FONT_SIZE - 1.5, color="0.3")
    return figure, axes


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": GENERATOR})
    return path


def style(axes, xlabel, ylabel, log=False):
    if log:
        axes.set_xscale("log")
        axes.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value / 1e9:g}"))
    axes.set_xlabel(xlabel, fontsize=FONT_SIZE)
    axes.set_ylabel(ylabel, fontsize=FONT_SIZE)
    axes.tick_params(labelsize=FONT_SIZE - 1)
    axes.grid(True, which="major", color="0.85", linewidth=0.6)


def draw_sparams(curves, path, source):
    figure, panels = new_figure("Small-signal S-parameters, 50 ohm", source, columns=3)
    for axes, name, title in zip(panels, ("s21_db", "s11_db", "s22_db"), ("S21", "S11", "S22")):
        for corner, curve in curves.items():
            axes.plot(curve.freq, getattr(curve, name), color=COLORS.get(corner),
                      linewidth=1.0, label=corner)
        style(axes, "Frequency (GHz)", "" if name != "s21_db" else "Magnitude (dB)", log=True)
        axes.set_title(title, fontsize=FONT_SIZE + 1)
    panels[0].legend(fontsize=FONT_SIZE - 1, loc="lower left")
    figure.subplots_adjust(left=0.08, right=0.98, top=0.86, bottom=0.16, wspace=0.3)
    return save(figure, path)


def draw_stability(curves, limit, path, source):
    figure, axes = new_figure("Stability factors mu and mu' (Edwards-Sinsky)", source)
    for corner, curve in curves.items():
        color = COLORS.get(corner)
        axes.plot(curve.freq, curve.mu, color=color, linewidth=1.0, label=f"{corner} mu")
        axes.plot(curve.freq, curve.mu_prime, color=color, linewidth=1.0, linestyle="--",
                  label=f"{corner} mu'")
    axes.axhline(limit, color="tab:red", linewidth=1.0, linestyle=":")
    axes.annotate(f"limit {limit:g}", (0.01, limit), xycoords=("axes fraction", "data"),
                  xytext=(0, 3), textcoords="offset points", fontsize=FONT_SIZE - 1,
                  color="tab:red")
    style(axes, "Frequency (GHz)", "mu, mu'", log=True)
    axes.legend(fontsize=FONT_SIZE - 1.5, ncol=5, loc="upper left")
    bottom = min(limit, *(min(curve.mu.min(), curve.mu_prime.min()) for curve in curves.values()))
    top = max(max(curve.mu.max(), curve.mu_prime.max()) for curve in curves.values())
    axes.set_ylim(bottom - 0.05, top + 0.25 * (top - bottom + 0.1))
    figure.subplots_adjust(left=0.1, right=0.98, top=0.9, bottom=0.16)
    return save(figure, path)


def draw_noise(curves, limit, path, source):
    figure, axes = new_figure("Noise figure, 290 K 50 ohm source", source)
    for corner, (freq, nf) in curves.items():
        axes.plot(freq / 1e9, nf, color=COLORS.get(corner), linewidth=1.0, label=corner)
    axes.plot([2.0], [limit], marker="v", color="tab:red", linestyle="none",
              label=f"limit {limit:g} dB at 2 GHz")
    style(axes, "Frequency (GHz)", "Noise figure (dB)")
    axes.set_xlim(0, None)
    axes.legend(fontsize=FONT_SIZE - 1, loc="upper left")
    figure.subplots_adjust(left=0.1, right=0.98, top=0.9, bottom=0.16)
    return save(figure, path)


def draw_power(drives, sweeps, path, source):
    figure, axes = new_figure("Output power and IM3 at 2 GHz", source)
    highest = -math.inf
    for corner in drives:
        color = COLORS.get(corner)
        pin, pout = drives[corner]
        points = sweeps[corner]
        reference = reference_point(points)
        iip3, oip3 = intercept(reference)
        start = points[0].pin

        axes.plot(pin, pout, color=color, marker="o", markersize=3, linewidth=1.2,
                  label=f"{corner} fundamental, one tone")
        axes.plot([point.pin for point in points], [point.pout for point in points],
                  color=color, marker="^", markersize=3, linewidth=0, alpha=0.7,
                  label=f"{corner} fundamental per tone, two tones")
        axes.plot([point.pin for point in points], [point.im3 for point in points],
                  color=color, marker="s", markersize=3, linewidth=1.2, linestyle="--",
                  label=f"{corner} IM3 per tone")
        axes.plot([start, iip3], [reference.pout + start - reference.pin, oip3],
                  color=color, linewidth=0.7, linestyle=":")
        axes.plot([start, iip3], [reference.im3 + 3 * (start - reference.pin), oip3],
                  color=color, linewidth=0.7, linestyle=":")
        axes.plot([iip3], [oip3], color=color, marker="x", markersize=7, linestyle="none",
                  label=f"{corner} OIP3 {oip3:+.1f} dBm at {reference.pin:g} dBm per tone")
        highest = max(highest, oip3)

    style(axes, "Available input power (dBm, per tone for two tones)", "Output power (dBm)")
    axes.set_ylim(None, highest + 8)
    axes.legend(fontsize=FONT_SIZE - 1.5, loc="lower right")
    figure.subplots_adjust(left=0.1, right=0.98, top=0.9, bottom=0.16)
    return save(figure, path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def make_plots(runs, doc, cores=CORES):
    run = run_label("make plots")
    corners = list(load_corners(ROOT / LIMITS))
    for corner in POWER_CORNERS:
        if corner not in corners:
            raise PlotError(f"{LIMITS}: no corner {corner}")
    stability_limit = spec_limit(ROOT / LIMITS, "stability", "min")
    noise_limit = spec_limit(ROOT / LIMITS, "noise_figure", "max")
    levels = {tone_text(dbm): dbm for dbm in TONE_DBM}

    small_runs, drive_runs, tone_runs = runs / "small_signal", runs / "p1db", runs / "twotone"
    simulate(["sparams", "noise"], corners, small_runs, cores=cores)
    simulate(["p1db"], POWER_CORNERS, drive_runs, cores=cores)
    simulate(["twotone"], POWER_CORNERS, tone_runs, ["--at", "tone=" + ",".join(levels)],
             cores=cores)

    curves = {corner: small_signal(run_folder(small_runs, "sparams", corner) / "sparams.dat")
              for corner in corners}
    noise = {corner: noise_curve(run_folder(small_runs, "noise", corner) / "noise.dat")
             for corner in corners}
    drives = {corner: compression_curve(run_folder(drive_runs, "p1db", corner) / "p1db.dat")
              for corner in POWER_CORNERS}
    sweeps = {}
    for corner in POWER_CORNERS:
        points = [tone_point(run_folder(tone_runs, "twotone", f"{corner}_tone_{text}")
                             / "twotone.dat", available_dbm(float(text)))
                  for text in levels]
        sweeps[corner] = checked_sweep(points)

    written = [
        draw_sparams(curves, doc / "plot_sparams.png", source_text(["sparams"], corners, run)),
        draw_stability(curves, stability_limit, doc / "plot_stability.png",
                       source_text(["sparams"], corners, run)),
        draw_noise(noise, noise_limit, doc / "plot_noise.png", source_text(["noise"], corners, run)),
        draw_power(drives, sweeps, doc / "plot_power.png",
                   source_text(["p1db", "twotone"], POWER_CORNERS, run)),
    ]
    for corner in POWER_CORNERS:
        reference = reference_point(sweeps[corner])
        print(f"{corner}: OIP3 {reference.oip3:+.2f} dBm at {reference.pin:g} dBm per tone, "
              f"IM3 from {sweeps[corner][0].im3:.1f} to {sweeps[corner][-1].im3:.1f} dBm")
    for path in written:
        print(f"{shown(path)}: written")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("--runs", default=RUNS, help=f"signoff sim folders (default {RUNS})")
    parser.add_argument("--doc", default=DOC, help=f"folder of the pictures (default {DOC})")
    parser.add_argument("--cores", type=int, default=CORES, help=f"signoff sim -j (default {CORES})")
    options = parser.parse_args(argv)

    try:
        make_plots(ROOT / options.runs, ROOT / options.doc, options.cores)
    except (PlotError, TouchstoneError, RunLabelError) as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
