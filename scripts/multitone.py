# ==============================================================================
# multitone.py    32-tone dynamic range of the fitted model
# ==============================================================================
import argparse
import csv
import math
import shutil
import subprocess
import sys
import textwrap
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

from measure import icarus, model_fit
from scripts.run_label import run_label
from measure.signals import MILLIWATT, MeasureError, whole_count

CONFIG        = "signoff/gain_block.toml"
CORNERS       = ("tt", "skew_hot")
FOLDER        = ROOT / "build" / "multitone"
DOCUMENT      = ROOT / "doc" / "multitone.rst"
PICTURE       = ROOT / "doc" / "multitone.png"
GENERATOR     = "scripts/multitone.py (make multitone)"
CORES         = 2

# Tone grid and record
LOAD          = 50.0       # ohm
CENTRE_HZ     = 2e9
SPACING_HZ    = 5e6
BINS          = 33
EMPTY_OFFSET  = 0          # bins from the centre
PHASE_SEED    = 7
SETTLE_S      = 5e-9
WINDOW_S      = 1e-6       # 1 MHz bins, one per stated bandwidth

# Noise floor
BANDWIDTH_HZ  = 1e6
FLOOR_SPAN_HZ = (1.5e9, 2.5e9)
FLOOR_BINS    = 100        # fewest bins averaged

# Total input power sweep, dBm
SWEEP_DBM     = np.arange(-110.0, 5.0 + 1e-9, 2.5)

TEXT_WIDTH    = 78


@dataclass
class Crossing:
    power: float           # total input power, dBm
    index: int             # first sweep point at or above the level
    fraction: float        # position between index - 1 and index
    slope: float           # dB per dB between the two points


@dataclass
class Corner:
    name: str
    parameters: dict
    floor_dbm: float = math.nan
    sweep_dbm: np.ndarray = field(default_factory=lambda: SWEEP_DBM.copy())
    tone_dbm: np.ndarray = None
    products_dbm: np.ndarray = None
    drive_floor_dbm: np.ndarray = None
    crossing: Crossing = None
    crossing_tone_dbm: float = math.nan
    crossing_floor_dbm: float = math.nan
    low_end: Crossing = None
    range_db: float = math.nan


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def tone_grid(centre=CENTRE_HZ, spacing=SPACING_HZ, bins=BINS, empty=EMPTY_OFFSET):
    """Tone frequencies of a grid centred on centre, and the one bin left empty."""
    if bins < 3 or bins % 2 == 0:
        raise MeasureError(f"the grid needs an odd number of bins, at least 3, not {bins}")
    offsets = np.arange(bins) - bins // 2
    if not abs(empty) < bins // 2:
        raise MeasureError(f"the empty bin {empty:+d} is not inside the band of {bins} bins")
    return centre + spacing * offsets[offsets != empty], centre + spacing * empty


def tone_phases(count, seed=PHASE_SEED):
    return np.random.default_rng(seed).uniform(0.0, 2 * np.pi, count)


def peak_from_dbm(dbm, load=LOAD):
    return np.sqrt(2 * load * MILLIWATT * 10 ** (np.asarray(dbm, dtype=float) / 10))


def dbm_from_watts(watts):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.asarray(watts, dtype=float) / MILLIWATT)


def record_counts(sample_rate, window=WINDOW_S, settle=SETTLE_S):
    """Settling and analysed samples of a record."""
    settle_count = whole_count(settle * sample_rate, "the settling time in samples")
    window_count = whole_count(window * sample_rate, "the window in samples")
    if window_count < 2:
        raise MeasureError("the window holds fewer than 2 samples")
    return settle_count, window_count


def cycles_in_window(freq, window=WINDOW_S):
    return whole_count(freq * window, f"{freq / 1e6:.6g} MHz over the window in cycles")


def multitone(total_dbm, tones, phases, sample_rate, window=WINDOW_S, settle=SETTLE_S,
              load=LOAD):
    """Incident port voltage of equal tones of total_dbm available power, settle then window."""
    tones = np.asarray(tones, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if tones.ndim != 1 or tones.shape != phases.shape or tones.size == 0:
        raise MeasureError("tones and phases must be two lists of one length")
    settle_count, window_count = record_counts(sample_rate, window, settle)
    for freq in tones:
        if not 0 < cycles_in_window(freq, window) < window_count / 2:
            raise MeasureError(f"{freq / 1e6:.6g} MHz lies outside 0 to half the sample rate")

    # Whole cycles are dropped before the phase is formed, so the window's
    # periodicity does not hang on the rounding of a large argument.
    time = (np.arange(settle_count + window_count) - settle_count) / sample_rate
    cycles = np.outer(tones, time)
    cycles -= np.floor(cycles)
    peak = peak_from_dbm(total_dbm - 10 * math.log10(tones.size), load)
    return peak * np.cos(2 * np.pi * cycles + phases[:, None]).sum(axis=0)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def analysed_window(output, sample_rate, window=WINDOW_S, settle=SETTLE_S):
    settle_count, window_count = record_counts(sample_rate, window, settle)
    output = np.asarray(output, dtype=float)
    if output.ndim != 1 or output.size != settle_count + window_count:
        raise MeasureError(f"the record holds {output.size} samples, "
                           f"{settle_count + window_count} expected")
    if not np.all(np.isfinite(output)):
        raise MeasureError(f"the record holds a sample that is not finite "
                           f"(sample {int(np.argmin(np.isfinite(output))) + 1})")
    return output[settle_count:]


def line_powers(output, sample_rate, freqs, window=WINDOW_S, settle=SETTLE_S, load=LOAD):
    """Power in dBm of the lines at freqs in the analysed window, into load."""
    samples = analysed_window(output, sample_rate, window, settle)
    spectrum = np.fft.rfft(samples) / samples.size
    indices = [cycles_in_window(freq, window) for freq in freqs]
    if not all(0 < index < samples.size / 2 for index in indices):
        raise MeasureError("a line lies outside 0 to half the sample rate")
    peaks = 2 * np.abs(spectrum[indices])
    return dbm_from_watts(peaks ** 2 / (2 * load))


def tone_and_products(output, sample_rate, tones, empty, window=WINDOW_S, settle=SETTLE_S,
                      load=LOAD):
    """Mean power of one tone and the power in the empty bin, both in dBm."""
    powers = line_powers(output, sample_rate, [*tones, empty], window, settle, load)
    tone_watts = np.mean(10 ** (powers[:-1] / 10) * MILLIWATT)
    return float(dbm_from_watts(tone_watts)), float(powers[-1])


def noise_floor(output, sample_rate, span=FLOOR_SPAN_HZ, bandwidth=BANDWIDTH_HZ,
                grid=None, window=WINDOW_S, settle=SETTLE_S, load=LOAD):
    """Noise power in dBm within bandwidth, averaged over the bins of span.

    Bins on whole multiples of grid (Hz) are left out. Every product of tones
    on that grid falls on them, so the rest hold noise alone under drive.
    """
    samples = analysed_window(output, sample_rate, window, settle)
    density = model_fit.record_noise_density(samples, 1 / sample_rate, *span, exclude=grid,
                                             minimum_bins=FLOOR_BINS)
    return float(dbm_from_watts(density ** 2 * bandwidth / load))


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def first_crossing(powers, values, level, what):
    """Drive at which values first reach level, linear in dB between sweep points."""
    powers = np.asarray(powers, dtype=float)
    values = np.asarray(values, dtype=float)
    if powers.ndim != 1 or powers.shape != values.shape or powers.size < 2:
        raise MeasureError(f"{what}: drives and values must be two lists of one length, "
                           f"at least 2")
    if not np.all(np.isfinite(powers)) or not np.all(np.diff(powers) > 0):
        raise MeasureError(f"{what}: the drives must be finite and rising")
    if np.any(np.isnan(values)) or np.any(values == np.inf) or not math.isfinite(level):
        raise MeasureError(f"{what}: a value or the level is not a number")

    above = values >= level
    if above[0]:
        raise MeasureError(f"{what} is at or above {level:.2f} dBm already at "
                           f"{powers[0]:g} dBm, so the sweep must start lower")
    if not above.any():
        raise MeasureError(f"{what} stays below {level:.2f} dBm up to {powers[-1]:g} dBm, "
                           f"so the sweep must go higher")

    index = int(np.argmax(above))
    low, high = values[index - 1], values[index]
    if not math.isfinite(low):
        raise MeasureError(f"{what} is zero at {powers[index - 1]:g} dBm, "
                           f"so the crossing cannot be interpolated")
    fraction = (level - low) / (high - low)
    step = powers[index] - powers[index - 1]
    return Crossing(float(powers[index - 1] + fraction * step), index, float(fraction),
                    float((high - low) / step))


def between(values, crossing):
    """Value of a sweep curve at a crossing, linear in dB."""
    low, high = values[crossing.index - 1], values[crossing.index]
    return float(low + crossing.fraction * (high - low))


def dynamic_range(low_end, crossing):
    """dB of drive from a tone at the floor to the products at the floor."""
    if not crossing > low_end:
        raise MeasureError(f"the products reach the floor at {crossing:.2f} dBm, "
                           f"not above the tone's {low_end:.2f} dBm")
    return crossing - low_end


def narrowest(corners):
    """Corner of least dynamic range."""
    if not corners:
        raise MeasureError("no corner to compare")
    return min(corners, key=lambda corner: corner.range_db)


def judge(corner):
    """Crossings and range of a swept corner."""
    corner.low_end = first_crossing(corner.sweep_dbm, corner.tone_dbm, corner.floor_dbm,
                                    f"{corner.name}: the output tone")
    corner.crossing = first_crossing(corner.sweep_dbm, corner.products_dbm, corner.floor_dbm,
                                     f"{corner.name}: the empty-bin products")
    corner.crossing_tone_dbm = between(corner.tone_dbm, corner.crossing)
    if corner.drive_floor_dbm is not None:
        corner.crossing_floor_dbm = between(corner.drive_floor_dbm, corner.crossing)
    corner.range_db = dynamic_range(corner.low_end.power, corner.crossing.power)
    return corner


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

def fitted_parameters(folder, corners=CORNERS):
    """Parameters that the model bench wrote for each corner."""
    return {corner: icarus.read_parameters(Path(folder) / "spec" / "model" / corner /
                                           "model_parameters.json")
            for corner in corners}


def fit(folder, corners=CORNERS, cores=CORES):
    """A fresh run of the model bench at the corners; their parameters."""
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(corners),
               "--samples", "0", "-j", str(cores), "--out", str(folder)]
    print("===", " ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT)
    except OSError as error:
        raise MeasureError(f"signoff did not run: {error}") from None

    # signoff sim exits 1 when a row is missed, which leaves the fit usable, so
    # only a higher status stops here and the parameter files decide the rest.
    if result.returncode > 1:
        raise MeasureError(f"signoff sim of the model bench exited with {result.returncode}")
    return fitted_parameters(folder, corners)


def given_parameters(pairs):
    """Parameters from CORNER=PATH pairs."""
    parameters = {}
    for pair in pairs:
        corner, separator, path = pair.partition("=")
        if not separator or not corner or not path:
            raise MeasureError(f"--parameters {pair!r} is not CORNER=PATH")
        if corner in parameters:
            raise MeasureError(f"--parameters names {corner} twice")
        parameters[corner] = icarus.read_parameters(path)
    return parameters


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

@dataclass
class Run:
    image: str
    folder: str
    name: str
    sample_rate: float
    noisy: bool
    total_dbm: float = None     # None plays silence


def play_run(run):
    """Floor of a noisy run, or tone and empty-bin powers of a quiet one."""
    tones, empty = tone_grid()
    counts = record_counts(run.sample_rate)
    if run.total_dbm is None:
        samples = np.zeros(sum(counts))
    else:
        samples = multitone(run.total_dbm, tones, tone_phases(tones.size), run.sample_rate)

    output = icarus.play(run.image, samples, run.folder, run.name)
    for suffix in ("in", "out"):
        (Path(run.folder) / f"{run.name}_{suffix}.txt").unlink(missing_ok=True)

    if not run.noisy:
        return tone_and_products(output, run.sample_rate, tones, empty)
    if run.total_dbm is None:
        return noise_floor(output, run.sample_rate)
    return noise_floor(output, run.sample_rate, grid=SPACING_HZ)


def sweep(corners, folder, cores=CORES):
    """Floor, tones and products of every corner over the sweep."""
    runs = []
    for corner in corners:
        work = Path(folder) / corner.name
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        noisy = icarus.compile_model(corner.parameters, work, "noisy")
        quiet = icarus.compile_model({**corner.parameters, "NOISE_V_RTHZ": 0.0}, work, "quiet")
        rate = corner.parameters["SAMPLE_RATE"]

        runs.append(Run(str(noisy), str(work), "silence", rate, True))
        for index, power in enumerate(corner.sweep_dbm):
            runs.append(Run(str(quiet), str(work), f"quiet_{index:02d}", rate, False, power))
            runs.append(Run(str(noisy), str(work), f"noisy_{index:02d}", rate, True, power))

    with ProcessPoolExecutor(max_workers=cores) as pool:
        results = iter(pool.map(play_run, runs))

    for corner in corners:
        corner.floor_dbm = next(results)
        tone, products, floor = [], [], []
        for _ in corner.sweep_dbm:
            quiet_tone, quiet_products = next(results)
            tone.append(quiet_tone)
            products.append(quiet_products)
            floor.append(next(results))
        corner.tone_dbm = np.array(tone)
        corner.products_dbm = np.array(products)
        corner.drive_floor_dbm = np.array(floor)
    return corners


def write_sweep(corner, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["input_dbm", "tone_dbm", "products_dbm", "drive_floor_dbm"])
        for row in zip(corner.sweep_dbm, corner.tone_dbm, corner.products_dbm,
                       corner.drive_floor_dbm):
            writer.writerow([f"{value:.4f}" for value in row])


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def source_label(fitted):
    return "model fitted on the extracted layout" if fitted else "model with given parameters"


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines + [""]


def paragraph(text):
    return [*textwrap.wrap(text, TEXT_WIDTH), ""]


def section(title, underline):
    return [title, underline * len(title), ""]


def render(corners, fitted, run=None):
    tones, empty = tone_grid()
    names = " and ".join(corner.name for corner in corners)
    rate = corners[0].parameters["SAMPLE_RATE"]
    settle_count, window_count = record_counts(rate)
    worst = narrowest(corners)
    label = source_label(fitted)

    made = f" in {run}" if run else ""
    lines = [f".. Generated by {GENERATOR}{made}; do not edit.", ""]
    lines += section("32-tone dynamic range", "=")

    if fitted:
        origin = (f"The real-number model of the gain block is fitted by the model bench on "
                  f"the extracted layout at the {names} corners, in the same run that makes "
                  f"this page.")
    else:
        origin = (f"The model bench was not run for this page. The real-number model of the "
                  f"gain block takes its {names} parameters from files given to the "
                  f"generator, so the figures hold for those parameters only and are not a "
                  f"fit of the extracted layout.")
    lines += paragraph(
        f"{origin} skew_hot has the lowest OIP3 of the specification's corners, so it is "
        f"the worst corner for intermodulation. Each model is driven in Icarus Verilog with "
        f"{tones.size} equal tones around {CENTRE_HZ / 1e9:g} GHz that leave one bin empty, "
        f"and the intermodulation products that fill that bin are set against the model's "
        f"own noise floor.")

    lines += section("1. Record", "-")
    lines += paragraph(
        f"The grid has {BINS} bins spaced {SPACING_HZ / 1e6:g} MHz and centred on "
        f"{CENTRE_HZ / 1e9:g} GHz. Every bin holds a tone of equal amplitude except the one "
        f"at {empty / 1e9:g} GHz, which is left empty. The phases are uniform over a full "
        f"turn, drawn by numpy's default_rng with seed {PHASE_SEED}. Each record starts with "
        f"{SETTLE_S * 1e9:g} ns ({settle_count:,} samples) of settling, after which "
        f"{WINDOW_S * 1e6:g} us ({window_count:,} samples at {rate / 1e9:g} GS/s) is analysed "
        f"without a window function. Every tone completes a whole number of cycles in it, "
        f"and the bin width is {1 / WINDOW_S / 1e6:g} MHz.")
    lines += paragraph(
        f"The total input power is the available power at the input port, swept from "
        f"{SWEEP_DBM[0]:g} dBm to {SWEEP_DBM[-1]:+g} dBm in steps of "
        f"{SWEEP_DBM[1] - SWEEP_DBM[0]:g} dB. A tone of power P has a peak incident voltage "
        f"of sqrt(2 x 50 ohm x P), and output power is taken into the 50 ohm load. The tone "
        f"and product powers come from runs with NOISE_V_RTHZ set to zero, so no noise "
        f"falls in the empty bin.")
    lines += paragraph(
        f"The noise floor comes from one run with zero input and the fitted noise. It holds "
        f"the model's input-referred noise alone, with no source noise added. The output "
        f"noise density is averaged over the bins from {FLOOR_SPAN_HZ[0] / 1e9:g} GHz to "
        f"{FLOOR_SPAN_HZ[1] / 1e9:g} GHz and given in {BANDWIDTH_HZ / 1e6:g} MHz. Every "
        f"power is also run with the noise, and the floor under drive is read there from the "
        f"same bins less those on the {SPACING_HZ / 1e6:g} MHz grid, where every product "
        f"falls. Crossings are interpolated linearly in dB between sweep points.")

    lines += section("2. Results", "-")
    ranges = " and ".join(f"{corner.range_db:.1f} dB at {corner.name}" for corner in corners)
    lines += paragraph(
        f"The intermodulation-limited dynamic range of the {label} is {ranges}, and is "
        f"least at {worst.name}. The products in the empty bin stay below the noise floor "
        f"from the low end, where one output tone reaches the floor, up to the crossing, "
        f"where the products reach it.")

    for number, corner in enumerate(corners, start=1):
        source = f"{label}, {corner.name}"
        bandwidth = f"{BANDWIDTH_HZ / 1e6:g} MHz"
        lines += section(f"2.{number} {corner.name}", "~")
        lines += paragraph(f"The table gives the figures of the {label} at the "
                           f"{corner.name} corner.")
        rows = [
            [f"Output noise floor in {bandwidth}", f"{corner.floor_dbm:.1f} dBm", source],
            ["Total input power, products at the floor", f"{corner.crossing.power:.1f} dBm",
             source],
            ["Output power per tone, products at the floor",
             f"{corner.crossing_tone_dbm:.1f} dBm", source],
            ["Product slope at the crossing", f"{corner.crossing.slope:.2f} dB/dB", source],
            [f"Floor under drive at the crossing, in {bandwidth}",
             f"{corner.crossing_floor_dbm:.1f} dBm", source],
            ["Total input power, one output tone at the floor",
             f"{corner.low_end.power:.1f} dBm", source],
            ["Intermodulation-limited dynamic range", f"{corner.range_db:.1f} dB", source],
        ]
        lines += list_table(["Figure", "Value", "Source"], rows, "46 14 40")

    lines += paragraph(
        "The figure shows the output power of one tone, the products in the empty bin and "
        "the zero-input noise floor against the total input power. The dots are the floor "
        "under drive, and the circles mark the low end and the crossing.")
    lines += [".. image:: multitone.png",
              "   :alt: Tone, empty-bin products and noise floor against total input power", ""]

    lines += section("3. Model parameters", "-")
    if fitted:
        intro = ("The model bench fitted the parameters below on the extracted layout at "
                 "each corner.")
    else:
        intro = ("The parameters below were given to the generator for each corner and "
                 "were not fitted in this run.")
    lines += paragraph(intro)
    scales = [("A1", 1, "V/V", ".4g"), ("A3", 1, "V/V^3", ".4g"),
              ("POLE1_HZ", 1e9, "GHz", ".4g"), ("POLE2_HZ", 1e9, "GHz", ".4g"),
              ("NOISE_V_RTHZ", 1e-9, "nV/sqrt(Hz)", ".4g"),
              ("SAMPLE_RATE", 1e9, "GS/s", "g"), ("SEED", 1, "", "g")]
    rows = [[name, *(format(corner.parameters[name] / scale, style) for corner in corners), unit]
            for name, scale, unit, style in scales]
    widths = " ".join(["28", *["24"] * len(corners), "24"])
    lines += list_table(["Parameter", *(corner.name for corner in corners), "Unit"], rows,
                        widths)
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

def draw(corners, fitted, path, run=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    colours = {0: "tab:blue", 1: "tab:red"}
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=100)
    for number, corner in enumerate(corners):
        colour = colours.get(number, f"C{number + 2}")
        axes.plot(corner.sweep_dbm, corner.tone_dbm, color=colour, linewidth=1.4,
                  label=f"{corner.name}: one tone")
        axes.plot(corner.sweep_dbm, corner.products_dbm, color=colour, linewidth=1.4,
                  linestyle="--", label=f"{corner.name}: empty-bin products")
        axes.plot(corner.sweep_dbm, corner.drive_floor_dbm, color=colour, linestyle="none",
                  marker=".", markersize=3, label=f"{corner.name}: floor under drive")
        axes.axhline(corner.floor_dbm, color=colour, linewidth=1.0, linestyle=":",
                     label=f"{corner.name}: floor in {BANDWIDTH_HZ / 1e6:g} MHz")
        axes.plot([corner.low_end.power, corner.crossing.power],
                  [corner.floor_dbm, corner.floor_dbm], color=colour, linestyle="none",
                  marker="o", markersize=5, markerfacecolor="none")

    axes.set_xlim(SWEEP_DBM[0], SWEEP_DBM[-1])
    axes.set_ylim(-160, 30)
    axes.set_xlabel("Total input power (dBm)")
    axes.set_ylabel("Output power (dBm)")
    axes.set_title(f"32-tone dynamic range, {source_label(fitted)}", fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=7, loc="upper left", ncol=2)

    made = f" in {run}" if run else ""
    figure.text(0.01, 0.01, f"Generated by {GENERATOR}{made}", fontsize=6, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100, metadata={"Software": GENERATOR})
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="multitone.py")
    parser.add_argument("--parameters", action="append", metavar="CORNER=PATH",
                        help="use these parameter files and skip the model bench")
    parser.add_argument("--cores", type=int, default=CORES)
    options = parser.parse_args(argv)

    try:
        if options.parameters:
            parameters = given_parameters(options.parameters)
        else:
            parameters = fit(FOLDER / "fit", CORNERS, options.cores)
        corners = [Corner(name, values) for name, values in parameters.items()]
        sweep(corners, FOLDER, options.cores)
        for corner in corners:
            write_sweep(corner, FOLDER / corner.name / "sweep.csv")
            judge(corner)
        run = run_label("make multitone")
        text = render(corners, not options.parameters, run)
        draw(corners, not options.parameters, PICTURE, run)
    except MeasureError as error:
        print(f"multitone.py: error: {error}", file=sys.stderr)
        return 1

    DOCUMENT.write_text(text)
    for corner in corners:
        print(f"{corner.name}: floor {corner.floor_dbm:.2f} dBm in 1 MHz, "
              f"products at the floor at {corner.crossing.power:.2f} dBm in "
              f"({corner.crossing_tone_dbm:.2f} dBm a tone out), "
              f"tone at the floor at {corner.low_end.power:.2f} dBm in, "
              f"range {corner.range_db:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
