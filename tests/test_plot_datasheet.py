# ============================================================================
# test_plot_datasheet.py    parsers and figures of the datasheet plots
# ============================================================================

import math
import pathlib
import shutil
import struct
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import plot_datasheet as plots  # noqa: E402

CASES = ROOT / "tests" / "cases"
VMID = 0.9
RISE = 3.07e-3
FALL = 3.12e-3


def write_transient(path, polarity=1):
    """Ramp, then steps at RISE and FALL, out slewing at 0.5 and 0.25 V/us."""
    time = np.union1d(np.linspace(0, 3.17e-3, 1586),
                      np.concatenate([np.linspace(edge - 5e-6, edge + 15e-6, 2001)
                                      for edge in (RISE, FALL)]))
    differential = np.interp(time, [0, 50e-6, 1.05e-3, 3.05e-3, RISE, RISE + 1e-7, FALL, FALL + 1e-7],
                             [0, 0, 12e-3, -12e-3, -12e-3, 0.2, 0.2, -0.2]) * polarity
    level = np.full_like(time, -0.7)
    rising = time > RISE
    level[rising] = np.minimum(-0.7 + 0.5e6 * (time[rising] - RISE), 0.9)
    falling = time > FALL
    level[falling] = np.maximum(0.9 - 0.25e6 * (time[falling] - FALL), -0.7)
    with open(path, "w") as handle:
        handle.write("time v(out) v(xdut.vmid) v(elp_src) v(eln_src)\n")
        np.savetxt(handle, np.column_stack([
            time, VMID + level, np.full_like(time, VMID),
            VMID + differential / 2, VMID - differential / 2]))


def write_run(folder, vdd, temperature):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"* run\n.temp {temperature}\n.param vdd={vdd}\n")


def build_tree(root):
    for corner, vdd, temperature in (("tt", 1.8, 27), ("ss_cold", 1.62, 0), ("ff_hot", 1.98, 70)):
        for bench in ("ac", "noise", "output"):
            write_run(root / bench / corner, vdd, temperature)
        shutil.copy(CASES / "plot_ac_response.txt", root / "ac" / corner / "ac_response.txt")
        shutil.copy(CASES / "plot_noise_density.txt", root / "noise" / corner / "noise_density.txt")
        write_transient(root / "output" / corner / "output.dat")


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# ============================================================================
# Bench files
# ============================================================================

def test_response_gain_and_phase_at_both_corners():
    frequency, gain, phase = plots.read_response(CASES / "plot_ac_response.txt")
    low = np.argmin(abs(frequency - 1))
    high = np.argmin(abs(frequency - 1e4))
    assert gain[low] == pytest.approx(40 - 10 * math.log10(2), abs=0.01)
    assert phase[low] == pytest.approx(44.99, abs=0.05)
    assert phase[high] == pytest.approx(-44.99, abs=0.05)


def test_response_garbled_fails():
    with pytest.raises(plots.PlotError, match="does not parse"):
        plots.read_response(CASES / "plot_ac_response_garbled.txt")


def test_response_frequency_columns_must_agree(tmp_path):
    data = np.loadtxt(CASES / "plot_ac_response.txt")
    data[:, 2] *= 2
    np.savetxt(tmp_path / "ac_response.txt", data)
    with pytest.raises(plots.PlotError, match="two different"):
        plots.read_response(tmp_path / "ac_response.txt")


def test_noise_in_nanovolts():
    frequency, density = plots.read_noise(CASES / "plot_noise_density.txt")
    assert frequency[0] == pytest.approx(1)
    assert density[0] == pytest.approx(100 * math.sqrt(101), rel=1e-6)
    assert density[-1] == pytest.approx(100 * math.sqrt(1.1), rel=1e-6)


def test_noise_negative_density_fails(tmp_path):
    data = np.loadtxt(CASES / "plot_noise_density.txt")
    data[3, 1] = -data[3, 1]
    np.savetxt(tmp_path / "noise_density.txt", data)
    with pytest.raises(plots.PlotError, match="not positive"):
        plots.read_noise(tmp_path / "noise_density.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no noise_density.txt"):
        plots.read_noise(tmp_path / "noise_density.txt")


# ============================================================================
# Step transient
# ============================================================================

def test_step_edges_in_order(tmp_path):
    write_transient(tmp_path / "output.dat")
    table = plots.read_transient(tmp_path / "output.dat")
    rise, fall = plots.step_edges(table["time"], table["v(elp_src)"] - table["v(eln_src)"])
    assert rise == pytest.approx(RISE + 1e-7 * 0.012 / 0.212, abs=2e-9)
    assert fall == pytest.approx(FALL + 0.5e-7, abs=2e-9)


def test_step_edges_follow_input_sign(tmp_path):
    write_transient(tmp_path / "output.dat", polarity=-1)
    table = plots.read_transient(tmp_path / "output.dat")
    rise, fall = plots.step_edges(table["time"], table["v(elp_src)"] - table["v(eln_src)"])
    assert rise == pytest.approx(FALL + 0.5e-7, abs=2e-9)
    assert fall < RISE + 1e-7


def test_step_response_about_vmid(tmp_path):
    write_transient(tmp_path / "output.dat")
    table = plots.read_transient(tmp_path / "output.dat")
    time, level = plots.step_response(table, RISE)
    assert time[0] == pytest.approx(plots.WINDOW_US[0], abs=0.02)
    assert np.interp(-1.0, time, level) == pytest.approx(-0.7, abs=1e-6)
    assert np.interp(1.0, time, level) == pytest.approx(-0.2, abs=2e-3)
    time, level = plots.step_response(table, FALL)
    assert np.interp(2.0, time, level) == pytest.approx(0.4, abs=2e-3)


def test_step_window_keeps_outer_samples():
    time = np.arange(0, 40e-6, 2e-6)
    table = {"time": time, "v(out)": 1 + time, "v(xdut.vmid)": np.ones_like(time)}
    steps, _ = plots.step_response(table, 15e-6)
    assert steps[0] == pytest.approx(-3)
    assert steps[-1] == pytest.approx(11)


def test_transient_columns_checked(tmp_path):
    write_transient(tmp_path / "output.dat")
    text = (tmp_path / "output.dat").read_text().replace("v(xdut.vmid)", "v(vmid)", 1)
    (tmp_path / "output.dat").write_text(text)
    with pytest.raises(plots.PlotError, match="has columns"):
        plots.read_transient(tmp_path / "output.dat")


# ============================================================================
# Corners and the whole script
# ============================================================================

def test_corner_label_from_deck(tmp_path):
    shutil.copy(CASES / "plot_run.sp", tmp_path / "run.sp")
    assert plots.corner_label(tmp_path, "ss_cold") == "ss_cold, 1.62 V, 0 C"


def test_corner_label_needs_supply(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.temp 27\n")
    with pytest.raises(plots.PlotError, match="no vdd"):
        plots.corner_label(tmp_path, "tt")


def test_three_small_figures(tmp_path):
    build_tree(tmp_path / "spec")
    assert plots.main([str(tmp_path / "spec"), "--out", str(tmp_path / "doc")]) == 0
    for name in ("comtap_response.png", "comtap_noise.png", "comtap_slew.png"):
        path = tmp_path / "doc" / name
        assert png_size(path) == (700, 450)
        assert path.stat().st_size < 100_000


def test_bench_folders_given_one_by_one(tmp_path):
    build_tree(tmp_path / "spec")
    folders = [str(tmp_path / "spec" / bench) for bench in ("ac", "noise", "output")]
    assert plots.main(folders + ["--corners", "tt", "--out", str(tmp_path / "doc")]) == 0


def test_missing_corner_fails(tmp_path, capsys):
    build_tree(tmp_path / "spec")
    shutil.rmtree(tmp_path / "spec" / "noise" / "ss_cold")
    assert plots.main([str(tmp_path / "spec"), "--out", str(tmp_path / "doc")]) == 1
    assert "no run of noise at ss_cold" in capsys.readouterr().err
