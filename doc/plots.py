#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

try:
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.lines import Line2D
    from matplotlib.ticker import EngFormatter, LogLocator, MultipleLocator, NullFormatter, StrMethodFormatter
    from PIL import Image, PngImagePlugin
except ImportError as error:
    sys.exit(f"plots.py: {error.name} is not installed, install doc/requirements-plots.txt")

PLOTS = ("zt", "zt_low", "pulse", "pulse_low", "noise", "loop", "psr")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
LOOP_CORNER = "ff_cold"
NOISE_CORNER = "tt"

# run folders of the rows with at = {low_range = 1}
LOW_RANGE = "_low_range_1"

FREQUENCY_HZ = (100e3, 1e9)
PULSE_START_S = 50e-9
PULSE_WIDTH_S = 100e-9

# the 8 uA pulse of the range_change bench, the second of its three, in the low range
LOW_PULSE_START_S = 18.1e-6
LOW_PULSE_A = 8e-6
LOW_PULSE_SHOWN_S = 210e-9

NETLIST = "four blocks extracted"

FIGSIZE = (6.4, 4)
DPI = 100


# reading

def read_vectors(path, scale, real=(), complex_=()):
    vectors = measure.read_vectors(path, [*real, *complex_])
    if next(iter(vectors)) != scale:
        raise MeasureError(f"{path}: first column is '{next(iter(vectors))}', expected '{scale}'")
    for name in real:
        if np.iscomplexobj(vectors[name]):
            raise MeasureError(f"{path}: '{name}' is complex, expected a real vector")
    for name in complex_:
        if not np.iscomplexobj(vectors[name]):
            raise MeasureError(f"{path}: '{name}' has no imaginary column, expected a complex vector")
    return vectors


def data_file(runs, bench, corner):
    folder = Path(runs) / bench
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder, the run holds no {bench} bench")
    return folder / corner / f"{bench}.dat"


def plot_span(path, frequency, span=FREQUENCY_HZ):
    low, high = span
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency must be positive")
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(f"{path}: data from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                           f"does not cover {low:.4g} to {high:.4g} Hz")

    # one sample past each edge, so the curves reach the frame
    first = np.searchsorted(frequency, low, side="right") - 1
    last = np.searchsorted(frequency, high, side="left")
    return slice(first, last + 1)


def in_file(path, function, *args):
    try:
        return function(*args)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


# data per plot

def load_zt(runs, suffix=""):
    curves = {}
    for corner in CORNERS:
        path = data_file(runs, "ac", corner + suffix)
        vectors = read_vectors(path, "frequency", complex_=["zt"])
        keep = plot_span(path, vectors["frequency"])
        curves[corner] = (vectors["frequency"][keep], np.abs(vectors["zt"][keep]) / 1e3)
    return curves


def load_zt_low(runs):
    return load_zt(runs, LOW_RANGE)


def load_pulse(runs):
    curves = {}
    for corner in CORNERS:
        path = data_file(runs, "pulse", corner)
        vectors = read_vectors(path, "time", real=["v(out)"])
        time, out = vectors["time"], vectors["v(out)"]
        window, baseline, *_ = in_file(path, measure.leading_edge, time, out, PULSE_START_S, PULSE_WIDTH_S)

        # the record opens with the settling from the operating point
        keep = time >= time[window][0]
        curves[corner] = (1e9 * time[keep], 1e3 * (out[keep] - baseline))
    return curves


def load_pulse_low(runs):
    curves = {}
    for corner in CORNERS:
        path = data_file(runs, "range_change", corner)
        vectors = read_vectors(path, "time", real=["v(out)", "v(gl)", "i(vpd)"])
        time, out, gl, current = vectors["time"], vectors["v(out)"], vectors["v(gl)"], vectors["i(vpd)"]
        start = LOW_PULSE_START_S
        window, baseline, *_ = in_file(path, measure.leading_edge, time, out, start, PULSE_WIDTH_S)

        # the pulse times are the deck's, so check that they still find the 8 uA pulse in the low range
        level = in_file(path, measure.value_at, time, current, start + measure.AMPLITUDE_S)
        if abs(level - LOW_PULSE_A) > 0.05 * LOW_PULSE_A:
            raise MeasureError(f"{path}: i(vpd) is {1e6 * level:.4g} uA {1e9 * measure.AMPLITUDE_S:g} ns after "
                               f"{start:.5g} s, expected {1e6 * LOW_PULSE_A:g} uA")
        if in_file(path, measure.value_at, time, gl, start) < max(measure.GL_LEAST_V, 0.5 * gl.max()):
            raise MeasureError(f"{path}: v(gl) is low at {start:.5g} s, the pulse is not in the low range")

        keep = (time >= time[window][0]) & (time <= start + LOW_PULSE_SHOWN_S)
        curves[corner] = (1e9 * (time[keep] - start), 1e3 * (out[keep] - baseline))
    return curves


def load_noise(runs):
    path = data_file(runs, "noise", NOISE_CORNER)
    vectors = read_vectors(path, "frequency", real=["inoise_spectrum"])
    frequency, density = vectors["frequency"], vectors["inoise_spectrum"]
    keep = plot_span(path, frequency)
    if np.any(density <= 0):
        raise MeasureError(f"{path}: noise density must be positive")
    figures = in_file(path, measure.measure_noise, np.column_stack((frequency, density)))
    return frequency[keep], 1e12 * density[keep], figures["in_parthz"]


def load_loop(runs):
    path = data_file(runs, "loop", LOOP_CORNER)
    vectors = read_vectors(path, "frequency", complex_=["t"])
    frequency, gain = vectors["frequency"], vectors["t"]
    table = np.column_stack((frequency, gain.real, gain.imag))
    figures = in_file(path, measure.measure_loop, table)
    gain_db = in_file(path, measure.level_db, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return frequency, gain_db, phase, figures


def load_psr(runs):
    curves = {}
    for corner in CORNERS:
        path = data_file(runs, "psr", corner)
        vectors = read_vectors(path, "frequency", complex_=["supply_gain", "cathode_gain"])
        keep = plot_span(path, vectors["frequency"])
        supply = in_file(path, measure.level_db, vectors["supply_gain"][keep])
        cathode = in_file(path, measure.level_db, vectors["cathode_gain"][keep])
        curves[corner] = (vectors["frequency"][keep], supply, cathode)
    return curves


# drawing

def new_figure(note):
    figure = Figure(figsize=FIGSIZE, dpi=DPI)
    figure.text(0.99, 0.012, note, ha="right", va="bottom", fontsize=7, color="dimgray")
    return figure


def frequency_axis(axes, span=FREQUENCY_HZ):
    axes.set_xscale("log")
    axes.set_xlim(*span)
    axes.xaxis.set_major_formatter(EngFormatter(sep=""))
    axes.set_xlabel("Frequency (Hz)")


def grid(axes):
    axes.grid(True, which="major", linewidth=0.5, alpha=0.5)
    axes.grid(True, which="minor", axis="x", linewidth=0.4, alpha=0.2)


def save(figure, path):
    figure.tight_layout(rect=(0, 0.025, 1, 1))
    canvas = FigureCanvasAgg(figure)
    canvas.draw()
    image = Image.fromarray(np.asarray(canvas.buffer_rgba())).convert("RGB")

    # a 256-colour palette takes each plot to about a third of its size with no visible change
    palette = image.quantize(256, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "doc/plots.py of doctia")
    palette.save(path, optimize=True, pnginfo=info)
    return path


def draw_zt(curves, note, path, title="Transimpedance, IN to OUT, high range (GL low)"):
    figure = new_figure(note)
    axes = figure.add_subplot()
    for corner, (frequency, zt) in curves.items():
        axes.plot(frequency, zt, color=COLORS[corner], linewidth=1.2, label=corner)
    frequency_axis(axes)
    axes.set_ylim(bottom=0)
    axes.set_ylabel("|Zt| (kΩ)")
    grid(axes)
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title(title, loc="left", fontsize=10)
    return save(figure, path)


def draw_pulse(curves, note, path, title="Response to a 2 µA, 100 ns pulse, high range (GL low)",
               axis="Time (ns)"):
    figure = new_figure(note)
    axes = figure.add_subplot()
    for corner, (time, change) in curves.items():
        axes.plot(time, change, color=COLORS[corner], linewidth=1.2, label=corner)
    axes.set_xlim(min(time[0] for time, _ in curves.values()), max(time[-1] for time, _ in curves.values()))
    axes.set_xlabel(axis)
    axes.set_ylabel("OUT change from rest (mV)")
    grid(axes)
    axes.legend(fontsize=8, loc="lower right")
    axes.set_title(title, loc="left", fontsize=10)
    return save(figure, path)


def draw_noise(data, note, path):
    frequency, density, band_rms = data
    low, high = measure.NOISE_BAND_HZ
    figure = new_figure(note)
    axes = figure.add_subplot()
    axes.axvspan(low, high, color="tab:blue", alpha=0.12, linewidth=0,
                 label=f"{low / 1e6:g} to {high / 1e6:g} MHz, {band_rms:.2f} pA/√Hz RMS")
    axes.plot(frequency, density, color="black", linewidth=1.2, label=NOISE_CORNER)
    frequency_axis(axes)
    axes.set_yscale("log")
    axes.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(StrMethodFormatter("{x:g}"))
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_ylabel("Input noise current (pA/√Hz)")
    grid(axes)
    axes.legend(fontsize=8, loc="upper left")
    axes.set_title("Input-referred noise current", loc="left", fontsize=10)
    return save(figure, path)


def draw_loop(data, note, path):
    frequency, gain_db, phase, figures = data
    crossover = 1e6 * figures["ugf_mhz"]
    figure = new_figure(note)
    magnitude_axes, phase_axes = figure.subplots(2, 1, sharex=True)

    magnitude_axes.plot(frequency, gain_db, color="black", linewidth=1.2)
    magnitude_axes.axhline(0, color="gray", linewidth=0.8)
    magnitude_axes.set_ylabel("|T| (dB)")
    magnitude_axes.yaxis.set_major_locator(MultipleLocator(40))
    phase_axes.plot(frequency, phase, color="black", linewidth=1.2)
    phase_axes.axhline(-180, color="gray", linewidth=0.8)
    phase_axes.set_ylabel("Phase (°)")
    phase_axes.set_yticks(np.arange(-270, 91, 90))
    phase_axes.set_ylim(min(-200, phase.min() - 10), max(20, phase.max() + 10))

    for axes in (magnitude_axes, phase_axes):
        axes.axvline(crossover, color="tab:red", linestyle="--", linewidth=0.9)
        grid(axes)
    crossover_phase = np.interp(np.log10(crossover), np.log10(frequency), phase)
    magnitude_axes.plot([crossover], [0], "o", color="tab:red", markersize=4)
    phase_axes.plot([crossover], [crossover_phase], "o", color="tab:red", markersize=4)
    magnitude_axes.annotate(f"crossover {figures['ugf_mhz']:.0f} MHz\nphase margin {figures['pm_deg']:.1f}°",
                            (crossover, 0), xytext=(8, 6), textcoords="offset points",
                            ha="left", va="bottom", fontsize=8, color="tab:red")

    frequency_axis(phase_axes, (frequency[0], frequency[-1]))
    magnitude_axes.set_xlabel("")
    magnitude_axes.set_title(f"Pre-TIA loop gain, {LOOP_CORNER}", loc="left", fontsize=10)
    return save(figure, path)


def draw_zt_low(curves, note, path):
    return draw_zt(curves, note, path, "Transimpedance, IN to OUT, low range (GL high)")


def draw_pulse_low(curves, note, path):
    return draw_pulse(curves, f"{note}, gain_ctrl RTL in Icarus", path,
                      "Response to an 8 µA, 100 ns pulse, low range (GL high) set by gain_ctrl",
                      "Time from the pulse start (ns)")


def draw_psr(curves, note, path):
    figure = new_figure(note)
    axes = figure.add_subplot()
    for corner, (frequency, supply, cathode) in curves.items():
        axes.plot(frequency, supply, color=COLORS[corner], linewidth=1.2)
        axes.plot(frequency, cathode, color=COLORS[corner], linewidth=1.0, linestyle="--")
    frequency_axis(axes)
    axes.set_ylabel("Gain to OUT (dB)")
    grid(axes)

    handles = [Line2D([], [], color=COLORS[corner], linewidth=1.2, label=corner) for corner in curves]
    handles += [Line2D([], [], color="gray", linewidth=1.2, label="VDD to OUT"),
                Line2D([], [], color="gray", linewidth=1.0, linestyle="--", label="VPD to OUT")]
    axes.legend(handles=handles, fontsize=8, ncols=2, loc="best")
    axes.set_title("Supply (VDD) and cathode (VPD) to OUT", loc="left", fontsize=10)
    return save(figure, path)


# command line

LOADERS = {"zt": load_zt, "zt_low": load_zt_low, "pulse": load_pulse, "pulse_low": load_pulse_low,
           "noise": load_noise, "loop": load_loop, "psr": load_psr}
DRAWERS = {"zt": draw_zt, "zt_low": draw_zt_low, "pulse": draw_pulse, "pulse_low": draw_pulse_low,
           "noise": draw_noise, "loop": draw_loop, "psr": draw_psr}


def plot_names(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in PLOTS]
    if unknown or not names:
        raise argparse.ArgumentTypeError(f"'{text}': choose from {', '.join(PLOTS)}")
    return names


def build_parser():
    parser = argparse.ArgumentParser(prog="plots.py", description="Draw the datasheet plots from a sign-off run.")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "doctia" / "spec",
                        help="run folder holding BENCH/CORNER/ (default: build/signoff/doctia/spec)")
    parser.add_argument("--psr-runs", type=Path, help="run folder of the psr bench (default: --runs)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots", help="folder for the PNGs")
    parser.add_argument("--label", required=True, help="name of the run, printed on every plot")
    parser.add_argument("--netlist", default=NETLIST, help=f"netlist the run simulated (default: {NETLIST})")
    parser.add_argument("--only", type=plot_names, default=list(PLOTS), help="comma-separated subset of "
                        + ",".join(PLOTS))
    return parser


def run(argv=None):
    args = build_parser().parse_args(argv)
    if not args.label.strip():
        raise MeasureError("--label must not be empty")
    note = f"{args.label.strip()}, {args.netlist}"

    # read every file before drawing, so a bad run overwrites none of the plots already in --out
    data = {}
    for name in PLOTS:
        if name in args.only:
            runs = (args.psr_runs or args.runs) if name == "psr" else args.runs
            data[name] = LOADERS[name](runs)

    args.out.mkdir(parents=True, exist_ok=True)
    return [DRAWERS[name](values, note, args.out / f"{name}.png") for name, values in data.items()]


def main(argv=None):
    try:
        written = run(argv)
    except MeasureError as error:
        print(f"plots.py: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    for path in written:
        print(f"{path} {path.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
