#!/usr/bin/env python3
# ============================================================================
# plot_datasheet.py    datasheet figures from the benches' run folders
# ============================================================================
"""Usage: plot_datasheet.py SPEC [SPEC ...] [--corners tt,ss_cold,ff_hot] [--out doc]

SPEC is a folder that holds bench folders (ac, noise, output), each with one
folder per corner, as signoff leaves them under build/signoff/NAME/spec. A
bench folder may also be given itself."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "#1f4e9c", "ss_cold": "#2b8c5a", "ff_hot": "#c0392b"}
SIZE_IN = (7.0, 4.5)
DPI = 100
SOURCE = "simulation of the extracted core"
WINDOW_US = (-2.0, 10.0)


class PlotError(Exception):
    pass


# ============================================================================
# Run folders
# ============================================================================

def find_run(folders, bench, corner):
    for folder in folders:
        for run in (folder / bench / corner, folder / corner):
            if run.is_dir() and (run.parent.name == bench):
                return run
    listed = ", ".join(str(folder) for folder in folders)
    raise PlotError(f"no run of {bench} at {corner} under {listed}")


def corner_label(run, corner):
    """Corner name with the supply and temperature of its deck."""
    path = run / "run.sp"
    if not path.is_file():
        raise PlotError(f"no run.sp in {run}")
    text = path.read_text(errors="replace")
    supply = re.search(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    temperature = re.search(r"^\.temp\s+([-+0-9.eE]+)\s*$", text, re.M)
    if not supply or not temperature:
        raise PlotError(f"run.sp in {run} names no vdd or temperature")
    return f"{corner}, {float(supply.group(1)):.2f} V, {float(temperature.group(1)):.0f} C"


def load_columns(path, columns, skip_header=False):
    if not path.is_file():
        raise PlotError(f"no {path.name} in {path.parent}")
    try:
        data = np.loadtxt(path, ndmin=2, skiprows=1 if skip_header else 0)
    except ValueError as error:
        raise PlotError(f"{path} does not parse: {error}") from None
    if data.shape[1] != columns or data.shape[0] < 8:
        raise PlotError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                        f"not at least 8 of {columns}")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path} holds a value that is not a number")
    return data


# ============================================================================
# Bench files
# ============================================================================

def read_response(path):
    """Frequency, gain (dB) and phase (degrees) from the ac bench."""
    data = load_columns(path, 4)
    frequency = data[:, 0]
    if not np.allclose(frequency, data[:, 2], rtol=1e-9, atol=0):
        raise PlotError(f"{path} has two different frequency columns")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path} has frequencies that do not rise")
    return frequency, data[:, 1], data[:, 3]


def read_noise(path):
    """Frequency and input-referred density in nV/sqrt(Hz) from V/sqrt(Hz)."""
    data = load_columns(path, 2)
    frequency, density = data[:, 0], data[:, 1]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path} has frequencies that do not rise")
    if np.any(density <= 0):
        raise PlotError(f"{path} has a density that is not positive")
    return frequency, density * 1e9


def read_transient(path):
    """Columns of the output bench's wrdata file, by vector name."""
    if not path.is_file():
        raise PlotError(f"no {path.name} in {path.parent}")
    with open(path) as handle:
        names = handle.readline().split()
    needed = ["time", "v(out)", "v(xdut.vmid)", "v(elp_src)", "v(eln_src)"]
    if names != needed:
        raise PlotError(f"{path} has columns {names}, not {needed}")
    data = load_columns(path, len(names), skip_header=True)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path} has times that do not rise")
    return {name: data[:, column] for column, name in enumerate(names)}


def step_edges(time, differential):
    """Times of the last rising and the last falling zero crossing."""
    sign = np.sign(differential)
    rising = np.nonzero((sign[:-1] < 0) & (sign[1:] > 0))[0]
    falling = np.nonzero((sign[:-1] > 0) & (sign[1:] < 0))[0]
    if len(rising) == 0 or len(falling) == 0:
        raise PlotError("the input has no rising or no falling step")

    def crossing(index):
        t0, t1 = time[index], time[index + 1]
        v0, v1 = differential[index], differential[index + 1]
        return t0 + (t1 - t0) * v0 / (v0 - v1)

    return crossing(rising[-1]), crossing(falling[-1])


def step_response(table, edge):
    """Time from the edge (us) and out about vmid at rest (V), over the window.

    The samples on either side of the window are kept, because the simulator
    takes steps of up to 2 us where out is at rest."""
    time = table["time"]
    start, stop = edge + WINDOW_US[0] * 1e-6, edge + WINDOW_US[1] * 1e-6
    if time[0] > start or time[-1] < stop:
        raise PlotError("the step window lies outside the simulated time")
    first = np.searchsorted(time, start, side="right") - 1
    last = np.searchsorted(time, stop, side="left")
    kept = slice(first, last + 1)
    vmid = table["v(xdut.vmid)"][0]
    return (time[kept] - edge) * 1e6, table["v(out)"][kept] - vmid


# ============================================================================
# Figures
# ============================================================================

def save(figure, path, title):
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={
        "Software": "doc/plot_datasheet.py",
        "Description": f"Generated by doc/plot_datasheet.py from the {SOURCE}"})
    plt.close(figure)


def plot_response(folders, corners, out):
    figure, (gain_axis, phase_axis) = plt.subplots(
        2, 1, sharex=True, figsize=SIZE_IN, gridspec_kw={"height_ratios": [2, 1]})
    for corner in corners:
        run = find_run(folders, "ac", corner)
        frequency, gain, phase = read_response(run / "ac_response.txt")
        label = corner_label(run, corner)
        gain_axis.semilogx(frequency, gain, color=COLOURS.get(corner), label=label)
        phase_axis.semilogx(frequency, phase, color=COLOURS.get(corner))
    gain_axis.set_ylabel("Gain (dB)")
    gain_axis.set_ylim(0, 45)
    gain_axis.legend(fontsize=8, loc="lower center")
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    phase_axis.set_xlim(1e-3, 1e6)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    path = out / "comtap_response.png"
    save(figure, path, f"Gain from elp - eln to out, 5 pF load, {SOURCE}")
    return path


def plot_noise(folders, corners, out):
    figure, axis = plt.subplots(figsize=SIZE_IN)
    for corner in corners:
        run = find_run(folders, "noise", corner)
        frequency, density = read_noise(run / "noise_density.txt")
        axis.loglog(frequency, density, color=COLOURS.get(corner),
                    label=corner_label(run, corner))
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input-referred noise (nV/\u221aHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    path = out / "comtap_noise.png"
    save(figure, path, f"Input-referred noise density, electrode resistors noiseless, {SOURCE}")
    return path


def plot_slew(folders, corners, out):
    figure, (rise_axis, fall_axis) = plt.subplots(1, 2, sharey=True, figsize=SIZE_IN)
    for corner in corners:
        run = find_run(folders, "output", corner)
        table = read_transient(run / "output.dat")
        rise, fall = step_edges(table["time"], table["v(elp_src)"] - table["v(eln_src)"])
        label = corner_label(run, corner)
        for axis, edge in ((rise_axis, rise), (fall_axis, fall)):
            time, level = step_response(table, edge)
            axis.plot(time, level, color=COLOURS.get(corner), label=label)
    rise_axis.set_title("Rising step", fontsize=9)
    fall_axis.set_title("Falling step", fontsize=9)
    rise_axis.set_ylabel("out - vmid (V)")
    for axis in (rise_axis, fall_axis):
        axis.set_xlabel("Time from input edge (\u00b5s)")
        axis.set_xlim(*WINDOW_US)
        axis.grid(True, linewidth=0.3)
    fall_axis.legend(fontsize=8)
    path = out / "comtap_slew.png"
    save(figure, path, f"Output after a 0.8 V differential input step, 5 pF load, {SOURCE}")
    return path


# ============================================================================
# Command line
# ============================================================================

def main(argv):
    parser = argparse.ArgumentParser(prog="plot_datasheet.py", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("spec", nargs="+", type=pathlib.Path)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default=pathlib.Path(__file__).resolve().parent,
                        type=pathlib.Path)
    arguments = parser.parse_args(argv)
    corners = [corner for corner in arguments.corners.split(",") if corner]
    try:
        for folder in arguments.spec:
            if not folder.is_dir():
                raise PlotError(f"no folder {folder}")
        if not corners:
            raise PlotError("no corner named")
        arguments.out.mkdir(parents=True, exist_ok=True)
        for plot in (plot_response, plot_noise, plot_slew):
            print(plot(arguments.spec, corners, arguments.out))
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
