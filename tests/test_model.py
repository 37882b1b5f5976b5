# ============================================================================
# test_model.py    known answers and rejects of the model fit
# ============================================================================

import json
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import record  # noqa: E402

TYPICAL = {"gain": 99.4, "fl": 3.7e-3, "fh": 12.3e3, "fp2": 1.7e6}


def sweep(points_per_decade=20, start=1e-6, stop=1e7):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(int(round(decades * points_per_decade)) + 1) / points_per_decade)


def single_poles(frequency, gain, low_hz, high_hz):
    s = 2j * math.pi * frequency
    return gain * (s / (s + 2 * math.pi * low_hz)) / (1 + s / (2 * math.pi * high_hz))


# ============================================================================
# Corners
# ============================================================================

def test_corners_of_single_poles():
    frequency = sweep()
    gain_db, low_hz, high_hz = fit.corners(frequency, single_poles(frequency, 100, 0.01, 1e4))
    assert gain_db == pytest.approx(40.0, abs=1e-3)
    assert low_hz == pytest.approx(0.01, rel=5e-3)
    assert high_hz == pytest.approx(1e4, rel=5e-3)


def resonance(frequency, centre_hz, quality=10):
    return 1 / (1 + 1j * quality * (frequency / centre_hz - centre_hz / frequency))


def test_corners_take_nearest_crossing_on_each_side():
    # Resonances far out on either side lift the response over -3 dB again.
    frequency = sweep()
    response = single_poles(frequency, 100, 0.01, 1e4)
    response += 90 * (resonance(frequency, 1e-4) + resonance(frequency, 10 ** 5.5))
    level_db = 20 * np.log10(np.abs(response))
    assert level_db[np.argmin(abs(frequency - 1e-4))] > 37
    assert level_db[np.argmin(abs(frequency - 10 ** 5.5))] > 37
    _, low_hz, high_hz = fit.corners(frequency, response)
    assert low_hz == pytest.approx(0.01, rel=0.02)
    assert high_hz == pytest.approx(1e4, rel=0.02)


def test_corners_need_both_crossings():
    frequency = sweep()
    flat = np.full(frequency.size, 100.0 + 0j)
    with pytest.raises(fit.FitError, match="below the reference"):
        fit.corners(frequency, flat)
    with pytest.raises(fit.FitError, match="above the reference"):
        fit.corners(frequency, single_poles(frequency, 100, 0.01, 1e9))


def test_corners_need_the_reference():
    frequency = sweep(start=1e3)
    with pytest.raises(fit.FitError, match="100 Hz"):
        fit.corners(frequency, single_poles(frequency, 100, 0.01, 1e4))


# ============================================================================
# Response fit
# ============================================================================

def test_fit_recovers_its_own_response():
    frequency = sweep()
    response = fit.amplifier_response(frequency, *TYPICAL.values())
    parameters, misfit = fit.fit_response(frequency, response)
    for name, value in TYPICAL.items():
        assert parameters[name] == pytest.approx(value, rel=1e-3), name
    assert misfit < 1e-4


def test_fit_keeps_the_midband_gain_under_a_low_shelf():
    # The extracted core's gain stands about 0.1 dB higher below 0.3 Hz.
    frequency = sweep()
    shelf = 1 + 0.0116 / (1 + 1j * frequency / 0.3)
    response = fit.amplifier_response(frequency, *TYPICAL.values()) * shelf
    parameters, _ = fit.fit_response(frequency, response)
    assert 20 * math.log10(parameters["gain"]) == pytest.approx(20 * math.log10(99.4), abs=0.005)
    assert parameters["fh"] == pytest.approx(TYPICAL["fh"], rel=0.01)
    assert parameters["fl"] == pytest.approx(TYPICAL["fl"], rel=0.05)


def test_fit_rejects_a_response_it_cannot_follow():
    frequency = sweep()
    response = single_poles(frequency, 100, 0.01, 1e4)
    response *= np.exp(1j * np.sin(np.log(frequency) * 3))
    with pytest.raises(fit.FitError, match="misfit"):
        fit.fit_response(frequency, response)


def test_response_is_in_phase_at_midband():
    response = fit.amplifier_response(np.array([100.0]), *TYPICAL.values())[0]
    assert response.real > 99 and abs(math.degrees(math.atan2(response.imag, response.real))) < 1


# ============================================================================
# Noise fit
# ============================================================================

def noise_band():
    return 10 ** (np.arange(61) / 20)


def test_noise_fit_known_answer():
    frequency = noise_band()
    density = fit.noise_density(frequency, 30e-9, 400e-9, 0.9, 800e-9)
    values, misfit = fit.fit_noise(frequency, density)
    assert values["vn_white"] == pytest.approx(30e-9, rel=0.01)
    assert values["vn_flicker"] == pytest.approx(400e-9, rel=0.01)
    assert values["af"] == pytest.approx(0.9, abs=0.01)
    assert values["vn_pseudo"] == pytest.approx(800e-9, rel=0.02)
    assert misfit < 1e-3


def test_noise_fit_without_pseudo_resistor_noise():
    frequency = noise_band()
    values, _ = fit.fit_noise(frequency, fit.noise_density(frequency, 28e-9, 416e-9, 0.875, 0))
    assert values["vn_white"] == pytest.approx(28e-9, rel=0.01)
    assert values["vn_pseudo"] < 40e-9


def test_noise_fit_keeps_to_its_band():
    frequency = 10 ** (np.arange(-40, 1) / 20)
    with pytest.raises(fit.FitError, match="points in the noise band"):
        fit.fit_noise(frequency, fit.noise_density(frequency, 28e-9, 416e-9, 1, 0))


def test_noise_fit_rejects_a_spectrum_it_cannot_follow():
    frequency = noise_band()
    density = 30e-9 * (1 + 0.9 * np.sin(frequency / 20))
    with pytest.raises(fit.FitError, match="misfit"):
        fit.fit_noise(frequency, density)


# ============================================================================
# Errors and operating point
# ============================================================================

def test_error_is_absolute_in_both_orders():
    assert fit.error_pct(11, 10) == pytest.approx(10)
    assert fit.error_pct(9, 10) == pytest.approx(10)
    assert fit.error_pct(20, 10) == pytest.approx(100)


def test_operating_point_window():
    fit.check_operating_point(6.7, 13.0, 304.0)
    for supply, offset, tail in [(3.0, 13.0, 304.0), (12.0, 13.0, 304.0),
                                 (6.7, 6e4, 304.0), (6.7, -6e4, 304.0),
                                 (6.7, 13.0, 20.0), (6.7, 13.0, 900.0)]:
        with pytest.raises(fit.FitError):
            fit.check_operating_point(supply, offset, tail)


# ============================================================================
# Logs, tables and netlists
# ============================================================================

def test_figures_from_a_log():
    log = (CASES / "model_core.log").read_text()
    assert fit.figure(log, "supply_ua") == pytest.approx(6.709136)
    assert fit.figure(log, "offset_uv") == pytest.approx(13.25109)
    assert fit.figure(log, "inoise_total") == pytest.approx(1.639234e-6)


def test_missing_and_garbled_figures():
    with pytest.raises(fit.FitError, match="no figure"):
        fit.figure((CASES / "model_core.log").read_text(), "vn_uvrms")
    garbled = (CASES / "model_garbled.log").read_text()
    for name in ("supply_ua", "offset_uv"):
        with pytest.raises(fit.FitError, match="reads"):
            fit.figure(garbled, name)


def test_log_with_an_error():
    fit.check_log((CASES / "model_core.log").read_text(), "core")
    with pytest.raises(fit.FitError, match="Error on line 5"):
        fit.check_log((CASES / "model_error.log").read_text(), "model")


def test_response_table():
    frequency, response = fit.read_response(CASES / "model_ac.txt")
    assert frequency.size == 29
    gain_db, low_hz, high_hz = fit.corners(frequency, response)
    assert gain_db == pytest.approx(40.0, abs=1e-3)
    assert low_hz == pytest.approx(1.0, rel=0.02)
    assert high_hz == pytest.approx(1e4, rel=0.02)


@pytest.mark.parametrize("name, message", [
    ("model_ac_garbled.txt", "model_ac_garbled.txt"),
    ("model_ac_short.txt", "rows"),
    ("model_ac_missing.txt", "lacks response_im"),
    ("model_ac_falling.txt", "rising"),
    ("model_ac_absent.txt", "no data file"),
])
def test_bad_response_tables(name, message):
    with pytest.raises(fit.FitError, match=message):
        fit.read_response(CASES / name)


def test_negative_noise_density():
    with pytest.raises(fit.FitError, match="not positive"):
        fit.read_spectrum(CASES / "model_noise_negative.txt")


def test_tail_node_of_either_netlist():
    assert fit.tail_node((CASES / "model_netlist_extracted.spice").read_text()) == "xdut.xota_cs"
    assert fit.tail_node((CASES / "model_netlist_schematic.spice").read_text()) == "xdut.xota.cs"
    with pytest.raises(fit.FitError, match="no comtap_amp"):
        fit.tail_node((CASES / "model_netlist_other.spice").read_text())


# ============================================================================
# Settings
# ============================================================================

def signoff_environment(folder):
    startup = folder / "startup"
    startup.mkdir(exist_ok=True)
    (startup / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                        "set numdgt=10\nset ngbehavior=hsa\n")
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
            "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(CASES / "model_header.spice"),
            "SIGNOFF_NETLIST": str(CASES / "model_netlist_extracted.spice"),
            "SPICE_USERINIT_DIR": str(startup)}


def test_signoff_startup_lines_reach_the_fit(monkeypatch, tmp_path):
    for name, value in signoff_environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    fit.compile_model(tmp_path, startup=fit.signoff_startup())
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "set norefvalue" in lines and "set numdgt=10" in lines
    assert lines[-1].startswith("osdi ")

    (tmp_path / "startup" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    with pytest.raises(fit.FitError, match="num_threads"):
        fit.signoff_startup()
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    with pytest.raises(fit.FitError, match="SPICE_USERINIT_DIR"):
        fit.signoff_startup()


def test_settings(monkeypatch, tmp_path):
    for name, value in signoff_environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    found = fit.settings()
    assert found["vdd"] == 1.8 and found["temp"] == 27 and found["dir"] == tmp_path.resolve()

    monkeypatch.setenv("SIGNOFF_VDD", "1,8")
    with pytest.raises(fit.FitError, match="SIGNOFF_VDD"):
        fit.settings()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(fit.FitError, match="SIGNOFF_HEADER"):
        fit.settings()


def test_fit_exits_non_zero_without_signoff():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    status = subprocess.run([sys.executable, str(ROOT / "model" / "fit.py")], env=environment,
                            capture_output=True, text=True, check=False)
    assert status.returncode != 0
    assert "not set" in status.stderr
    assert " = " not in status.stdout


def test_fit_exits_non_zero_when_the_core_run_fails(tmp_path):
    # The netlist holds no comtap_amp, so the core deck cannot be built.
    environment = dict(os.environ, **signoff_environment(tmp_path))
    environment["SIGNOFF_NETLIST"] = str(CASES / "model_netlist_other.spice")
    status = subprocess.run([sys.executable, str(ROOT / "model" / "fit.py")], env=environment,
                            capture_output=True, text=True, check=False)
    assert status.returncode != 0
    assert "fh_error_pct" not in status.stdout


def test_fit_exits_non_zero_when_ngspice_fails(tmp_path):
    # The schematic core's children are not in the netlist.
    environment = dict(os.environ, **signoff_environment(tmp_path))
    environment["SIGNOFF_NETLIST"] = str(CASES / "model_netlist_schematic.spice")
    status = subprocess.run([sys.executable, str(ROOT / "model" / "fit.py")], env=environment,
                            capture_output=True, text=True, check=False)
    assert status.returncode != 0
    assert "unknown subckt" in status.stderr
    assert "fh_error_pct" not in status.stdout


# ============================================================================
# Verilog-A model in ngspice
# ============================================================================

@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    fit.compile_model(folder)
    parameters = dict(TYPICAL, vos=20e-6, vn_white=30e-9, vn_flicker=400e-9, af=1.0,
                      vn_pseudo=0.0, cl=fit.LOAD_F)
    (folder / "model.sp").write_text(fit.model_deck(CASES / "model_header.spice", parameters))
    log = fit.run_ngspice(folder, "model.sp", ["model_ac.txt", "model_noise.txt"])
    return folder, log


def test_model_gain_and_corners(model_run):
    folder, _ = model_run
    frequency, response = fit.read_response(folder / "model_ac.txt")
    gain_db, low_hz, high_hz = fit.corners(frequency, response)
    assert gain_db == pytest.approx(20 * math.log10(99.4), abs=0.002)
    assert low_hz == pytest.approx(3.7e-3, rel=0.01)
    assert high_hz == pytest.approx(12.3e3, rel=0.01)
    midband = response[np.argmin(abs(frequency - 100))]
    assert midband.real > 0


def test_model_offset_and_noise(model_run):
    folder, log = model_run
    assert fit.figure(log, "offset_uv") == pytest.approx(20.0, abs=0.01)
    expected = math.sqrt(30e-9 ** 2 * 999 + 400e-9 ** 2 * math.log(1000))
    assert fit.figure(log, "inoise_total") == pytest.approx(expected, rel=0.02)
    frequency, density = fit.read_spectrum(folder / "model_noise.txt")
    assert density[0] == pytest.approx(math.hypot(30e-9, 400e-9), rel=0.01)
    assert density[-1] == pytest.approx(math.hypot(30e-9, 400e-9 / math.sqrt(1000)), rel=0.01)


def test_model_corner_follows_the_load(model_run):
    folder, _ = model_run
    deck = (folder / "model.sp").read_text().replace(f"cload out  0   {fit.LOAD_F}", "cload out  0   10e-12")
    (folder / "heavy.sp").write_text(deck.replace("model_ac.txt", "heavy_ac.txt").replace("model_noise", "heavy_noise"))
    fit.run_ngspice(folder, "heavy.sp", ["heavy_ac.txt"])
    _, _, high_hz = fit.corners(*fit.read_response(folder / "heavy_ac.txt"))
    assert high_hz == pytest.approx(12.3e3 / 2, rel=0.02)


# ============================================================================
# Record
# ============================================================================

def test_ecg_r_wave_and_rate():
    peaks = record.r_peaks()
    assert np.diff(peaks) == pytest.approx(60 / 72)
    assert peaks.size == 12
    values = record.ecg(peaks)
    assert values == pytest.approx(0.995e-3, rel=0.01)


def test_tone_amplitude_beside_a_drift():
    time = np.arange(0, 2, 1e-4)
    signal = 3e-3 * np.sin(2 * math.pi * 50 * time + 0.4) + 1e-3 * time + 0.2
    assert abs(record.tone(time, signal, 50)) == pytest.approx(3e-3, rel=1e-4)
    cleaned = record.remove_tone(time, signal, 50)
    assert np.ptp(cleaned - 1e-3 * time) < 1e-8


def test_beats_level_and_amplitude():
    time = np.arange(0, 10, 5e-4)
    peaks = record.r_peaks()
    signal = 2e-3 + 0.1 * sum(np.exp(-0.5 * ((time - peak) / 0.01) ** 2) for peak in peaks)
    rows = record.beats(time, signal, peaks)
    assert rows[:, 0] == pytest.approx(2e-3, abs=1e-6)
    assert rows[:, 1] == pytest.approx(0.1, rel=1e-3)


def test_beats_need_samples():
    time = np.arange(0, 1, 5e-4)
    with pytest.raises(fit.FitError, match="no samples"):
        record.beats(time, np.zeros_like(time), [5.0])


@pytest.mark.parametrize("name, message", [
    ("model_params_ss.json", "ss_cold, not tt"),
    ("model_params_missing.json", "lacks vn_flicker"),
    ("model_params_absent.json", "run the model bench"),
])
def test_bad_parameter_files(name, message):
    with pytest.raises(fit.FitError, match=message):
        record.load_parameters(CASES / name)


def test_parameter_file_written_by_fit_reads_back(tmp_path):
    path = tmp_path / "params.json"
    parameters = json.loads((CASES / "model_params_ss.json").read_text())
    parameters["corner"] = "tt"
    path.write_text(json.dumps(parameters))
    assert record.load_parameters(path)["parameters"]["gain"] == 99.4


def test_record_figures_known_answer():
    time = np.arange(0, 10 + 2.5e-4, 5e-4)
    mains = 10e-6 * np.sin(2 * math.pi * 50 * time + 0.3)
    differential = 0.3 + record.ecg(time) + mains
    out = 99 * (record.ecg(time) + mains) + 20e-6 - 1e-4 * time
    found = {name: value for name, value, _ in record.figures(time, out, differential, 99.0, 3.7e-3)}
    assert found["r_wave_ratio"] == pytest.approx(0.99, rel=1e-4)
    assert found["mains_gain"] == pytest.approx(99, rel=1e-3)
    assert found["baseline_drift_mv"] == pytest.approx(-1e-4 * 11 * 60 / 72 * 1e3, rel=5e-3)
    assert found["baseline_start_mv"] == pytest.approx((20e-6 - 1e-4 * 0.06) * 1e3, abs=1e-3)
    assert found["electrode_offset_mv"] == pytest.approx(300, abs=0.05)


def test_record_that_ends_early(tmp_path):
    path = tmp_path / "record.txt"
    time = np.arange(0, 5, 1e-3)
    with open(path, "w") as handle:
        handle.write("time out_rel input\n")
        np.savetxt(handle, np.column_stack([time, time, time]))
    with pytest.raises(fit.FitError, match="ends at"):
        record.read_record(path)
