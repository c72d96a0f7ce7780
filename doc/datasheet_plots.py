#!/usr/bin/env python3
# Datasheet plots and results table

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image
from PIL.PngImagePlugin import PngInfo

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "doc/datasheet_plots.py"

BAND_LOW = 0.3e9
BAND_HIGH = 2.5e9
PSR_LOW = 1e6
PSR_HIGH = 2.5e9

# Check the outputs at the sweep's ends only, since psr.sp reads 100 MHz and 1 GHz from a second
# sweep whose points the curve does not hit.
PSR_POINTS = {"1meg": 1e6, "2g5": 2.5e9}
PSR_OUTPUTS = ["outp_gain_db", "outp_phase_deg", "outn_gain_db", "outn_phase_deg"]

CODES = 16
RAMP_US = 10

# End the start-up plot where top.sp reads the settled current, since its 1 GHz tone starts there.
SETTLED_US = 14

# Curves must agree with the figures that the same run printed, to within the printed digits.
FIGURE_TOLERANCE = 0.005

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
TRIM_LINE = re.compile(r"^state (off|\d+) iip3_dbm = (\S+)$")
SAMPLE_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")
CODE_LINE = re.compile(r"^\.param pd_code = (\d+)$")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (.*)$")
LIMIT_TEXT = re.compile(r"\(((?:at least|at most) [^)]*)\)")

SOURCES = {"kobnc": "schematic with the extracted core"}

# PD gain of each tone pair: tones, bench, figure, IIP3 at the held code, IIP3 with pd_off
PD_POINTS = [
    (0.4e9, 0.5e9, "edges", "pd_gain_low_db", "iip3_low_dbm", "iip3_low_off_dbm"),
    (1.0e9, 1.1e9, "twotone", "pd_gain_db", "iip3_dbm", "iip3_off_dbm"),
    (2.3e9, 2.4e9, "edges", "pd_gain_high_db", "iip3_high_dbm", "iip3_high_off_dbm"),
]

COLOURS = {
    "tt": "black",
    "ss_hot": "tab:red",
    "ss_cold": "tab:blue",
    "ff_cold": "tab:cyan",
    "ff_hot": "tab:orange",
}
LIMIT_STYLE = {"color": "tab:purple", "linestyle": "--", "linewidth": 1.2}


class DataError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def progress(text):
    print(f"datasheet: {text}", flush=True)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{where}: {text!r} is not finite")
    return value


def read_text(path):
    if not path.is_file():
        raise DataError(f"{shown(path)}: missing")
    return path.read_text()


# configuration and its included limits
def load_config(name):
    path = ROOT / "signoff" / f"{name}.toml"
    config = tomllib.loads(read_text(path))
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    corners = []
    specs = []
    for part in [tomllib.loads(read_text(ROOT / include)) for include in includes] + [config]:
        corners += part.get("corner", [])
        specs += part.get("spec", [])
    if not corners:
        raise DataError(f"{shown(path)}: no [[corner]]")
    return [corner["name"] for corner in corners], {spec["name"]: spec for spec in specs}


def spec_for_figure(specs, figure):
    for spec in specs.values():
        if spec["figure"] == figure:
            return spec
    raise DataError(f"no [[spec]] row judges {figure}")


# figures printed by a run
def read_figures(path):
    figures = {}
    for line in read_text(path).splitlines():
        if line.startswith("no figure:"):
            raise DataError(f"{shown(path)}: {line}")
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = number(match.group(2), shown(path))
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise DataError(f"{shown(path)}: no figure {name}")
    return figures[name]


# ngspice wrdata file with a header of vector names
def read_curve(path, columns):
    lines = read_text(path).splitlines()
    if not lines or lines[0].split() != columns:
        raise DataError(f"{shown(path)}: expected the columns {' '.join(columns)}")
    rows = []
    for index, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise DataError(f"{shown(path)}:{index}: cannot read {line!r}")
        rows.append([number(field, f"{shown(path)}:{index}") for field in fields])
    if len(rows) < 2:
        raise DataError(f"{shown(path)}: fewer than two points")
    return [list(column) for column in zip(*rows)]


def band(frequency, values, low, high, path):
    inside = [value for f, value in zip(frequency, values) if low * (1 - 1e-9) <= f <= high * (1 + 1e-9)]
    if min(frequency) > low * (1 + 1e-9) or max(frequency) < high * (1 - 1e-9):
        raise DataError(f"{shown(path)}: the curve does not span {low:g} to {high:g} Hz")
    return inside


def agree(curve_value, printed, what, path):
    if abs(curve_value - printed) > FIGURE_TOLERANCE:
        raise DataError(f"{shown(path)}: {what} is {curve_value:.4f} on the curve but {printed} in run.log")


def wrapped(degrees):
    return (degrees + 180) % 360 - 180


def unwrapped(phases):
    result = [phases[0]]
    for value in phases[1:]:
        result.append(value - 360 * round((value - result[-1]) / 360))
    return result


def point_index(frequency, wanted, path):
    for index, value in enumerate(frequency):
        if abs(value - wanted) <= 1e-6 * wanted:
            return index
    raise DataError(f"{shown(path)}: the curve has no point at {wanted:g} Hz")


class Sources:
    def __init__(self, arguments):
        self.run = arguments.run.resolve()
        self.from_sim = arguments.from_sim
        self.trim = arguments.trim.resolve()
        self.name = self.run.name

    def bench(self, bench):
        if self.from_sim:
            return self.run.parent / f"{self.name}.sim.{bench}" / "spec" / bench
        return self.run / "spec" / bench

    def corner_folder(self, bench, corner):
        folder = self.bench(bench) / corner
        if not folder.is_dir():
            raise DataError(f"{shown(folder)}: missing, so {bench} has no {corner} run")
        return folder


# gain and S11 from ac, NF from noise
def load_rf(sources, corners):
    curves = {}
    for corner in corners:
        folder = sources.corner_folder("ac", corner)
        path = folder / "ac_curve.txt"
        frequency, gain, s11 = read_curve(path, ["frequency", "gain_db", "s11_db"])
        figures = read_figures(folder / "run.log")
        agree(min(band(frequency, gain, BAND_LOW, BAND_HIGH, path)),
              figure(figures, "gain_min_db", folder / "run.log"), "the least gain", path)
        agree(max(band(frequency, s11, BAND_LOW, BAND_HIGH, path)),
              figure(figures, "s11_max_db", folder / "run.log"), "the greatest S11", path)

        folder = sources.corner_folder("noise", corner)
        path = folder / "noise_curve.txt"
        noise_frequency, nf = read_curve(path, ["frequency", "nf_db"])
        agree(max(band(noise_frequency, nf, BAND_LOW, BAND_HIGH, path)),
              figure(read_figures(folder / "run.log"), "nf_max_db", folder / "run.log"), "the greatest NF", path)
        curves[corner] = (frequency, gain, s11, noise_frequency, nf)
    return curves


# supply rejection of every mismatch sample
def load_psr(sources, corners, samples):
    folder = sources.bench("psr")
    if not folder.is_dir():
        raise DataError(f"{shown(folder)}: missing")
    found = {corner: [] for corner in corners}
    for entry in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.match(entry.name)
        if not match or match.group(1) not in found:
            raise DataError(f"{shown(entry)}: not a sample folder of a known corner")
        found[match.group(1)].append(entry)
    curves = {}
    for corner in corners:
        if len(found[corner]) != samples:
            raise DataError(f"{shown(folder)}: {len(found[corner])} samples at {corner}, expected {samples}")
        curves[corner] = []
        for entry in found[corner]:
            path = entry / "psr_curve.txt"
            log = entry / "run.log"
            frequency, gain, *outputs = read_curve(path, ["frequency", "supply_gain_db"] + PSR_OUTPUTS)
            figures = read_figures(log)
            agree(max(band(frequency, gain, PSR_LOW, PSR_HIGH, path)), figure(figures, "gain_max_db", log),
                  "the greatest supply gain", path)

            # check each output against the points that the run printed
            for label, wanted in PSR_POINTS.items():
                index = point_index(frequency, wanted, path)
                for column, values in zip(PSR_OUTPUTS, outputs):
                    stem, unit = column.rsplit("_", 1)
                    name = f"{stem}_{label}_{unit}"
                    printed = figure(figures, name, log)
                    difference = values[index] - printed
                    if unit == "deg":
                        difference = wrapped(difference)
                    if abs(difference) > FIGURE_TOLERANCE:
                        raise DataError(f"{shown(path)}: {name} is {values[index]:.4f} on the curve "
                                        f"but {printed} in run.log")

            outp_gain, outp_phase, outn_gain, outn_phase = outputs
            curves[corner].append((frequency, gain, outp_gain, unwrapped(outp_phase), outn_gain,
                                   unwrapped(outn_phase)))
    return curves


# amplitude and phase of outp against the inverted outn
def load_balance(sources, corners):
    curves = {}
    for corner in corners:
        folder = sources.corner_folder("balance", corner)
        path = folder / "balance_curve.txt"
        log = folder / "run.log"
        frequency, amplitude, phase = read_curve(path, ["frequency", "amp_error_db", "phase_error_deg"])
        figures = read_figures(log)
        agree(max(abs(value) for value in band(frequency, amplitude, BAND_LOW, BAND_HIGH, path)),
              figure(figures, "amp_error_db", log), "the greatest amplitude error", path)
        agree(max(abs(value) for value in band(frequency, phase, BAND_LOW, BAND_HIGH, path)),
              figure(figures, "phase_error_deg", log), "the greatest phase error", path)
        curves[corner] = (frequency, amplitude, phase)
    return curves


# reference current through the supply ramp
def load_startup(sources, corners):
    curves = {}
    for corner in corners:
        folder = sources.corner_folder("top", corner)
        path = folder / "top_curve.txt"
        time, current = read_curve(path, ["time", "reference_current"])
        settle = figure(read_figures(folder / "run.log"), "settle_us", folder / "run.log")
        if time[-1] < SETTLED_US * 1e-6 or not 0 < settle < SETTLED_US:
            raise DataError(f"{shown(path)}: the curve ends before {SETTLED_US} us or settle_us = {settle} lies past it")
        curves[corner] = (time, current, settle)
    return curves


# two-tone IIP3 of every state of the trim
def load_trim(folder):
    logs = sorted(folder.glob("trim_*.log"))
    if not logs:
        raise DataError(f"{shown(folder)}: no trim_*.log")
    states = {}
    for path in logs:
        for line in read_text(path).splitlines():
            if not line.startswith("state "):
                continue
            match = TRIM_LINE.match(line)
            if not match:
                raise DataError(f"{shown(path)}: cannot read {line!r}")
            if match.group(1) in states:
                raise DataError(f"{shown(path)}: state {match.group(1)} appears twice")
            states[match.group(1)] = number(match.group(2), shown(path))
    missing = [state for state in ["off"] + [str(code) for code in range(CODES)] if state not in states]
    if missing:
        raise DataError(f"{shown(folder)}: no IIP3 for state {', '.join(missing)}")
    return states["off"], [states[str(code)] for code in range(CODES)]


def held_code():
    path = ROOT / "bench" / "trim_code.spice"
    for line in read_text(path).splitlines():
        match = CODE_LINE.match(line.strip())
        if match:
            return int(match.group(1))
    raise DataError(f"{shown(path)}: no .param pd_code line")


# two-tone IIP3 at every corner, always from the run folder
def load_twotone(run, corners):
    result = {}
    for corner in corners:
        path = run / "spec" / "twotone" / corner / "run.log"
        figures = read_figures(path)
        result[corner] = (figure(figures, "iip3_off_dbm", path), figure(figures, "iip3_dbm", path),
                          figure(figures, "pd_gain_db", path))
    return result


# PD gain at the three tone pairs, always from the run folder
def load_pd_gain(run, corners):
    result = {}
    for corner in corners:
        result[corner] = []
        for _, _, bench, name, held, off in PD_POINTS:
            path = run / "spec" / bench / corner / "run.log"
            figures = read_figures(path)
            gain = figure(figures, name, path)
            difference = figure(figures, held, path) - figure(figures, off, path)
            if abs(difference - gain) > FIGURE_TOLERANCE:
                raise DataError(f"{shown(path)}: {name} = {gain} but {held} less {off} is {difference:.4f}")
            result[corner].append(gain)
    return result


# model fit and two-tone run at every corner, from the model bench's log
MODEL_FIGURES = ["a1", "a2", "a3", "a1_off", "a2_off", "pd_delay_ps", "nf_db", "pad_ratio",
                 "harmonic_spread_db", "iip3_off_dbm", "iip3_dbm", "iip3_pd_gain_db", "gain_error_db",
                 "twotone_iip3_off_dbm", "twotone_iip3_dbm", "twotone_pd_gain_db", "iip3_off_error_db",
                 "iip3_error_db", "pd_gain_error_db", "code_error_db", "model_best_code", "twotone_best_code"]
MODEL_FIGURES += [f"a3_pd_{code}" for code in range(16)]


def load_model(run, corners):
    result = {}
    for corner in corners:
        path = run / "spec" / "model" / corner / "command.log"
        figures = read_figures(path)
        result[corner] = {name: figure(figures, name, path) for name in MODEL_FIGURES}
    return result


def limit_line(axes, low, high, value, label="limit"):
    axes.plot([low, high], [value, value], label=label, **LIMIT_STYLE)


def save(figure_object, path, source, colours=64):
    figure_object.set_dpi(100)
    figure_object.canvas.draw()
    image = Image.frombuffer("RGBA", figure_object.canvas.get_width_height(),
                             figure_object.canvas.buffer_rgba(), "raw", "RGBA", 0, 1)
    plt.close(figure_object)

    # Quantize to a small palette to keep the PNGs small in git.
    image = image.convert("RGB").quantize(colors=colours, method=Image.Quantize.MEDIANCUT)
    info = PngInfo()
    info.add_text("Software", f"{GENERATOR} (Matplotlib {matplotlib.__version__})")
    info.add_text("Comment", f"Generated by {GENERATOR} from {source}")
    image.save(path, optimize=True, pnginfo=info)
    progress(f"wrote {shown(path)} ({path.stat().st_size // 1024} kB)")


def plot_rf(curves, specs, path, source):
    figure_object, (gain_axes, nf_axes, s11_axes) = plt.subplots(3, 1, figsize=(6, 7), sharex=True,
                                                                      layout="constrained")
    for corner, (frequency, gain, s11, noise_frequency, nf) in curves.items():
        style = {"color": COLOURS.get(corner), "linewidth": 1.2, "label": corner}
        gain_axes.plot([f / 1e9 for f in frequency], gain, **style)
        s11_axes.plot([f / 1e9 for f in frequency], s11, **style)
        nf_axes.plot([f / 1e9 for f in noise_frequency], nf, **style)
    limit_line(gain_axes, BAND_LOW / 1e9, BAND_HIGH / 1e9, specs["gain"]["min"])
    limit_line(nf_axes, BAND_LOW / 1e9, BAND_HIGH / 1e9, specs["nf"]["max"])
    limit_line(s11_axes, BAND_LOW / 1e9, BAND_HIGH / 1e9, specs["s11"]["max"])
    for axes, label in [(gain_axes, "Gain (dB)"), (nf_axes, "NF (dB)"), (s11_axes, "S11 (dB)")]:
        axes.set_ylabel(label)
        axes.grid(True, linewidth=0.4)
        axes.axvspan(BAND_LOW / 1e9, BAND_HIGH / 1e9, color="0.93", zorder=0)
    figure_object.legend(*gain_axes.get_legend_handles_labels(), ncol=6, fontsize=8, loc="outside upper center")
    s11_axes.set_xlabel("Frequency (GHz)")
    s11_axes.set_xlim(0.1, 3.0)
    save(figure_object, path, source)


def plot_psr(curves, specs, path, source):
    figure_object, (axes, gain_axes, phase_axes) = plt.subplots(
        3, 1, figsize=(6, 8), sharex=True, layout="constrained", gridspec_kw={"height_ratios": [4, 3, 3]})
    for corner, samples in curves.items():
        colour = COLOURS.get(corner)
        for index, (frequency, gain, outp_gain, outp_phase, outn_gain, outn_phase) in enumerate(samples):
            axes.semilogx(frequency, gain, color=colour, linewidth=0.6, label=corner if index == 0 else None)
            gain_axes.semilogx(frequency, outp_gain, color=colour, linewidth=0.6)
            gain_axes.semilogx(frequency, outn_gain, color=colour, linewidth=0.6, linestyle="--")
            phase_axes.semilogx(frequency, outp_phase, color=colour, linewidth=0.6)
            phase_axes.semilogx(frequency, outn_phase, color=colour, linewidth=0.6, linestyle="--")
    limit_line(axes, PSR_LOW, PSR_HIGH, specs["psr"]["max"])
    count = len(next(iter(curves.values())))
    axes.set_title(f"VDD to differential output, {count} mismatch samples a corner", fontsize=10)
    axes.set_ylabel("Gain (dB)")
    axes.legend(ncol=3, fontsize=8, loc="lower left")

    # label the outputs by line style
    gain_axes.set_title("VDD to each output", fontsize=10)
    gain_axes.plot([], [], color="black", linewidth=0.8, label="outp")
    gain_axes.plot([], [], color="black", linewidth=0.8, linestyle="--", label="outn")
    gain_axes.legend(fontsize=8, loc="lower left")
    gain_axes.set_ylabel("Gain (dB)")
    phase_axes.set_ylabel("Phase (degrees)")
    phase_axes.set_xlabel("Frequency (Hz)")
    phase_axes.set_xlim(PSR_LOW, PSR_HIGH)
    for each in (axes, gain_axes, phase_axes):
        each.grid(True, which="both", linewidth=0.3)

    # Give this plot a larger palette, since at 64 colours its many curves take the limit's purple.
    save(figure_object, path, source, colours=128)


def plot_balance(curves, specs, path, source):
    figure_object, (amplitude_axes, phase_axes) = plt.subplots(2, 1, figsize=(6, 5), sharex=True,
                                                               layout="constrained")
    for corner, (frequency, amplitude, phase) in curves.items():
        style = {"color": COLOURS.get(corner), "linewidth": 1.2, "label": corner}
        amplitude_axes.plot([f / 1e9 for f in frequency], amplitude, **style)
        phase_axes.plot([f / 1e9 for f in frequency], phase, **style)
    for axes, row, label in [(amplitude_axes, "balance_amp", "Amplitude error (dB)"),
                             (phase_axes, "balance_phase", "Phase error (degrees)")]:
        limit = specs[row]["max"]
        limit_line(axes, BAND_LOW / 1e9, BAND_HIGH / 1e9, limit)
        limit_line(axes, BAND_LOW / 1e9, BAND_HIGH / 1e9, -limit, label=None)
        axes.axhline(0, color="tab:gray", linewidth=0.6)
        axes.set_ylabel(label)
        axes.grid(True, linewidth=0.4)
    figure_object.legend(*amplitude_axes.get_legend_handles_labels(), ncol=6, fontsize=8,
                         loc="outside upper center")
    phase_axes.set_xlabel("Frequency (GHz)")
    phase_axes.set_xlim(BAND_LOW / 1e9, BAND_HIGH / 1e9)
    save(figure_object, path, source)


def plot_pd_gain(gains, specs, code, path, source):
    corners = list(gains)
    centres = [(tone1 + tone2) / 2 for tone1, tone2, *_ in PD_POINTS]
    figure_object, axes = plt.subplots(figsize=(6, 3.5), layout="constrained")
    for corner, values in gains.items():
        axes.plot([f / 1e9 for f in centres], values, "o-", color=COLOURS.get(corner), markersize=4,
                  linewidth=1.2, label=corner)

    # limits held at every corner as one line, the others as bars
    common = []
    partial = {}
    for centre, (_, _, bench, name, *_) in zip(centres, PD_POINTS):
        figure_name = f"{bench}.{name}"
        rows = [spec for spec in specs.values()
                if spec["figure"] == figure_name and "min" in spec and not spec.get("stretch")]
        if not rows:
            raise DataError(f"no [[spec]] row gives {figure_name} a lower limit")
        every = [spec["min"] for spec in rows if set(spec.get("corners", corners)) >= set(corners)]
        if not every:
            raise DataError(f"no [[spec]] row holds {figure_name} at every corner")
        common.append(max(every))
        for spec in rows:
            applies = spec.get("corners", corners)
            if not set(applies) >= set(corners):
                partial.setdefault(", ".join(applies), []).append((centre, spec["min"]))
    axes.plot([f / 1e9 for f in centres], common, label="limit", **LIMIT_STYLE)
    for where, points in partial.items():
        axes.plot([centre / 1e9 for centre, _ in points], [value for _, value in points], "_",
                  color=LIMIT_STYLE["color"], markersize=24, markeredgewidth=1.5, label=f"limit at {where}")

    axes.set_title(f"IIP3 at the held code {code} less IIP3 with pd_off", fontsize=10)
    axes.set_xlabel("Tones (GHz), plotted at their centre")
    axes.set_ylabel("PD gain (dB)")
    axes.set_xlim(BAND_LOW / 1e9, BAND_HIGH / 1e9)
    axes.set_xticks([f / 1e9 for f in centres],
                    [f"{tone1 / 1e9:.1f} and {tone2 / 1e9:.1f}" for tone1, tone2, *_ in PD_POINTS])
    axes.grid(True, linewidth=0.4)
    axes.legend(ncol=2, fontsize=8)
    save(figure_object, path, source)


def plot_iip3(trim, code, twotone, model, path, source):
    off, codes = trim
    figure_object, (code_axes, corner_axes) = plt.subplots(
        1, 2, figsize=(7, 3.5), sharey=True, layout="constrained", gridspec_kw={"width_ratios": [3, 2]})
    code_axes.plot(range(CODES), codes, "o-", color="black", markersize=4, label="every code")
    code_axes.axhline(off, color="tab:gray", linestyle="--", label="pd_off")
    code_axes.plot([code], [codes[code]], "o", color="tab:red", markersize=8, fillstyle="none",
                   label=f"held code {code}")
    code_axes.set_title("Trim at tt", fontsize=10)
    code_axes.set_xlabel("V_pd code")
    code_axes.set_ylabel("Two-tone IIP3 (dBm)")
    code_axes.set_xticks(range(0, CODES, 3))
    code_axes.grid(True, linewidth=0.4)
    code_axes.legend(fontsize=8)

    names = list(twotone)
    positions = range(len(names))
    corner_axes.plot(positions, [twotone[name][0] for name in names], "s", color="tab:gray",
                     fillstyle="none", label="pd_off")
    corner_axes.plot(positions, [twotone[name][1] for name in names], "o", color="tab:red",
                     label=f"code {code}")
    corner_axes.plot(positions, [model[name]["iip3_off_dbm"] for name in names], "x", color="tab:gray",
                     label="model, pd_off")
    corner_axes.plot(positions, [model[name]["iip3_dbm"] for name in names], "+", color="tab:red",
                     markersize=9, label=f"model, code {code}")
    corner_axes.set_title("Every corner", fontsize=10)
    corner_axes.set_xticks(list(positions), names, rotation=30, fontsize=8)
    corner_axes.grid(True, linewidth=0.4)
    corner_axes.legend(fontsize=8)
    save(figure_object, path, source)


def plot_startup(curves, specs, path, source):
    figure_object, axes = plt.subplots(figsize=(6, 3.5), layout="constrained")
    for corner, (time, current, settle) in curves.items():
        axes.plot([t * 1e6 for t in time], [i * 1e6 for i in current], color=COLOURS.get(corner),
                  linewidth=1.2, label=f"{corner}, {settle:.2f} us")
        nearest = min(range(len(time)), key=lambda index: abs(time[index] - settle * 1e-6))
        axes.plot([settle], [current[nearest] * 1e6], "o", color=COLOURS.get(corner), markersize=4)
    limit = specs["startup"]["max"]
    axes.axvline(limit, label=f"limit {limit:g} us", **LIMIT_STYLE)
    axes.axvline(RAMP_US, color="tab:gray", linestyle=":", linewidth=1, label="end of ramp")
    axes.set_xlim(0, SETTLED_US)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Reference current (uA)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="upper left")
    save(figure_object, path, source)


# results table
def read_values(path, corners):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DataError(f"{shown(path)}: unexpected header {header}")
        for index, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise DataError(f"{shown(path)}:{index}: cannot read {fields}")
            row, where = fields[0], fields[1].split()
            if not where or where[0] not in corners or (len(where) > 1 and not (
                    len(where) == 3 and where[1] == "sample" and where[2].isdigit())):
                raise DataError(f"{shown(path)}:{index}: unknown place {fields[1]!r}")
            value = number(fields[2], f"{shown(path)}:{index}")
            values.setdefault(row, {}).setdefault(where[0], []).append(value)
    return values


def margin(spec, value):
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    if not margins:
        raise DataError(f"row {spec['name']} has no limit")
    return min(margins)


def check_limits(spec, text, path):
    match = LIMIT_TEXT.search(text)
    if not match:
        raise DataError(f"{shown(path)}: no limit in the result of {spec['name']}: {text!r}")
    limits = {}
    for part in match.group(1).split(", "):
        bound, value = part.rsplit(" ", 1)
        limits["min" if bound == "at least" else "max"] = number(value, shown(path))
    if limits != {key: spec[key] for key in ("min", "max") if key in spec}:
        raise DataError(f"{shown(path)}: {spec['name']} was judged against {match.group(1)}, "
                        f"not the configuration's limit")


def limit_text(spec, unit):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


def value_text(value):
    if abs(value) >= 0.1:
        return f"{value:.2f}"
    return f"{value:.2g}"


def table_rows(run, corners, specs):
    report_path = run / "report.json"
    report = json.loads(read_text(report_path))
    name = report.get("name")
    if name not in SOURCES:
        raise DataError(f"{shown(report_path)}: no source wording for configuration {name}")
    figures = report["figures"]
    values = read_values(run / "spec" / "values.csv", corners)

    # Take the stretch rows from the notes, since report.json lists them there and not among the items.
    texts = {item["name"]: item["text"] for item in report["checks"]["spec"]["items"]}
    for note in report["checks"]["spec"]["notes"]:
        match = STRETCH_NOTE.match(note)
        if match:
            texts.setdefault(match.group(1), match.group(2))
    missing = [row for row in specs if row not in texts]
    if missing:
        raise DataError(f"{shown(report_path)}: no result for row {', '.join(missing)}")

    rows = []
    for row_name, text in texts.items():
        spec = specs.get(row_name)
        if spec is None:
            raise DataError(f"{shown(report_path)}: row {row_name} has no [[spec]] in the configuration")
        unit = f" {spec['unit']}" if spec.get("unit") else ""
        applies = spec.get("corners", corners)
        source = "model" if spec["figure"].startswith("model.") else SOURCES[name]
        label = spec["name"]
        if spec.get("samples"):
            label += f", worst of {spec['samples']} samples"
        if spec.get("stretch") and "stretch" not in label:
            label += " (stretch)"
        row = [label, limit_text(spec, unit)]

        worst = figures.get(f"spec.{spec['name']}")
        measured = values.get(spec["name"], {})
        if worst is None:
            if measured:
                raise DataError(f"{spec['name']}: values.csv has figures but report.json has none")
            row += ["not measured" if corner in applies else "n/a" for corner in corners]
            row += ["not measured", "", source]
            rows.append(row)
            continue

        check_limits(spec, text, report_path)
        corner_worst = {}
        for corner in applies:
            if corner not in measured:
                raise DataError(f"{spec['name']}: no figure at {corner} in values.csv")
            samples = measured[corner]
            if spec.get("samples") and len(samples) != spec["samples"]:
                raise DataError(f"{spec['name']}: {len(samples)} samples at {corner}, expected {spec['samples']}")
            corner_worst[corner] = min(samples, key=lambda value: margin(spec, value))
        extra = set(measured) - set(applies)
        if extra:
            raise DataError(f"{spec['name']}: values.csv has figures at {', '.join(sorted(extra))}")
        computed = min(corner_worst.values(), key=lambda value: margin(spec, value))
        if abs(computed - worst) > 1e-5 * max(1.0, abs(worst)):
            raise DataError(f"{spec['name']}: worst is {worst} in report.json but {computed} in values.csv")

        row += [value_text(corner_worst[corner]) if corner in applies else "n/a" for corner in corners]
        row += [f"{value_text(worst)}{unit}", f"{value_text(margin(spec, worst))}{unit}", source]
        rows.append(row)
    return rows


def write_table(rows, corners, path, report_path):
    header = ["Row", "Limit"] + corners + ["Worst", "Margin", "Source"]
    lines = [
        f".. Generated by {GENERATOR} from {shown(report_path)}. Do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    path.write_text("\n".join(lines) + "\n")
    progress(f"wrote {shown(path)} ({len(rows)} rows)")


# model coefficients, and its IIP3 against the transistors' two-tone run of the same netlist
def write_model_table(model, code, corners, path, run):
    coefficients = [["Corner", "a1", "a2 (1/V)", "a3, CS (1/V^2)", f"a3, Mpd at code {code} (1/V^2)",
                     "Mpd delay (ps)", "a1, pd_off", "a2, pd_off (1/V)", "Pad ratio", "NF at 1 GHz (dB)"]]
    comparison = [["Corner", "IIP3, pd_off, model / two-tone (dBm)", "Error (dB)",
                   f"IIP3, code {code}, model / two-tone (dBm)", "Error (dB)",
                   "PD gain, model / two-tone (dB)", "Error (dB)",
                   "Best code, model (all codes) / two-tone (held code +-1, +-3 at tt)"]]
    for corner in corners:
        fit = model[corner]
        coefficients.append([corner] + [f"{fit[name]:.4g}" for name in ["a1", "a2", "a3", f"a3_pd_{code}"]]
                            + [f"{fit['pd_delay_ps']:.1f}"]
                            + [f"{fit[name]:.4g}" for name in ["a1_off", "a2_off", "pad_ratio"]]
                            + [f"{fit['nf_db']:.2f}"])
        comparison.append([corner,
                           f"{fit['iip3_off_dbm']:.2f} / {fit['twotone_iip3_off_dbm']:.2f}",
                           f"{fit['iip3_off_error_db']:+.2f}",
                           f"{fit['iip3_dbm']:.2f} / {fit['twotone_iip3_dbm']:.2f}",
                           f"{fit['iip3_error_db']:+.2f}",
                           f"{fit['iip3_pd_gain_db']:.2f} / {fit['twotone_pd_gain_db']:.2f}",
                           f"{fit['pd_gain_error_db']:+.2f}",
                           f"{fit['model_best_code']:.0f} / {fit['twotone_best_code']:.0f}"])
    lines = [f".. Generated by {GENERATOR} from the model logs of {shown(run)}. Do not edit.", ""]
    for rows in (coefficients, comparison):
        lines += [".. list-table::", "   :header-rows: 1", ""]
        for row in rows:
            lines.append(f"   * - {row[0]}")
            lines += [f"     - {cell}" for cell in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines))
    progress(f"wrote {shown(path)} ({len(coefficients) - 1} corners)")


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet plots and results table.")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "kobnc",
                        help="sign-off run folder (report.json, values.csv, twotone logs and curves)")
    parser.add_argument("--from-sim", action="store_true",
                        help="take the ac, noise, psr, top and balance curves from the RUN.sim.BENCH "
                             "folders of signoff sim")
    parser.add_argument("--trim", type=Path,
                        default=ROOT / "build" / "signoff" / "kobnc.sim.trim" / "spec" / "trim" / "tt",
                        help="folder with the trim_*.log files of make trim")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs and the table")
    arguments = parser.parse_args()

    try:
        sources = Sources(arguments)
        corners, specs = load_config(sources.name)
        if sources.from_sim:
            curve_source = shown(sources.run.parent / f"{sources.name}.sim.*")
        else:
            curve_source = shown(sources.run)
        progress(f"corners {', '.join(corners)}; curves from {curve_source}")

        progress("reading gain, S11 and NF")
        rf = load_rf(sources, corners)
        progress("reading supply rejection")
        psr = load_psr(sources, corners, spec_for_figure(specs, "psr.gain_max_db")["samples"])
        progress("reading start-up")
        startup = load_startup(sources, corners)
        progress("reading output balance")
        balance = load_balance(sources, corners)
        progress(f"reading the trim from {shown(sources.trim)}")
        trim = load_trim(sources.trim)
        code = held_code()
        progress("reading the two-tone figures")
        twotone = load_twotone(sources.run, corners)
        progress("reading the PD gain at the three tone pairs")
        pd_gain = load_pd_gain(sources.run, corners)
        progress("reading the model fits")
        model = load_model(sources.run, corners)
        progress("reading report.json and values.csv")
        rows = table_rows(sources.run, corners, specs)

        output = arguments.out.resolve()
        output.mkdir(parents=True, exist_ok=True)
        plot_rf(rf, specs, output / "datasheet_rf.png", curve_source)
        plot_psr(psr, specs, output / "datasheet_psr.png", curve_source)
        plot_iip3(trim, code, twotone, model, output / "datasheet_iip3.png",
                  f"{shown(sources.trim)} and {shown(sources.run)}")
        plot_startup(startup, specs, output / "datasheet_startup.png", curve_source)
        plot_balance(balance, specs, output / "datasheet_balance.png", curve_source)
        plot_pd_gain(pd_gain, specs, code, output / "datasheet_pdgain.png", shown(sources.run))
        write_table(rows, corners, output / "datasheet_table.rst", sources.run / "report.json")
        write_model_table(model, code, corners, output / "datasheet_model.rst", sources.run)
    except KeyError as error:
        print(f"datasheet: error: missing entry {error} in the configuration or report.json", file=sys.stderr)
        return 1
    except (DataError, OSError, tomllib.TOMLDecodeError, json.JSONDecodeError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    progress("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
