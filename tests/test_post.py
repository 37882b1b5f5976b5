# ============================================================================
# test_post.py    known answers and rejects of the bench measurements
# ============================================================================

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import post  # noqa: E402


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


def run_post(kind, folder):
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "post.py"), kind],
        capture_output=True, text=True, check=False,
        env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


# ============================================================================
# Tone amplitude
# ============================================================================

def test_tone_separates_40_and_50_hz():
    time = np.linspace(0, 0.2, 20001)
    signal = 1.5 * np.sin(2 * math.pi * 40 * time) + 0.3 * np.cos(2 * math.pi * 50 * time)
    assert post.tone(time, signal, 40, 0.05, 0.15) == pytest.approx(1.5, rel=1e-4)
    assert post.tone(time, signal, 50, 0.05, 0.15) == pytest.approx(0.3, rel=1e-4)


def test_tone_needs_whole_periods():
    time = np.linspace(0, 0.2, 2001)
    with pytest.raises(post.PostError, match="periods"):
        post.tone(time, np.sin(2 * math.pi * 40 * time), 40, 0.05, 0.12)


def test_tone_window_inside_run():
    time = np.linspace(0, 0.1, 2001)
    with pytest.raises(post.PostError, match="outside"):
        post.tone(time, np.sin(2 * math.pi * 40 * time), 40, 0.05, 0.15)


# ============================================================================
# Bench figures
# ============================================================================

def test_thd_of_one_percent_second_harmonic(tmp_path):
    time = np.linspace(0, 0.05, 50001)
    out = 0.9 + 0.25 * np.sin(2 * math.pi * 100 * time) \
        + 0.0025 * np.sin(2 * math.pi * 200 * time)
    write_table(tmp_path / "thd.dat", {"time": time, "v(out)": out})
    completed = run_post("thd", tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert "thd_db = -40.00" in completed.stdout


def test_thd_with_drift_fitted_out(tmp_path):
    time = np.linspace(0, 0.05, 50001)
    out = 0.9 - 0.25 * time + 0.25 * np.sin(2 * math.pi * 100 * time) \
        + 0.000025 * np.sin(2 * math.pi * 300 * time)
    write_table(tmp_path / "thd.dat", {"time": time, "v(out)": out})
    completed = run_post("thd", tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert "thd_db = -80.00" in completed.stdout
    assert "drift_v_per_s = -0.2500" in completed.stdout


def shift_log(amplitudes_mv, nvt=0.03):
    """run.log of the shift bench, negative side at these amplitudes, positive at rest."""
    low, high = 0.02, 0.06
    lines = [f"junction_low_v = {low}", f"junction_high_v = {high}",
             f"junction_low_a = {math.expm1(low / nvt) * 1e-15}",
             f"junction_high_a = {math.expm1(high / nvt) * 1e-15}"]
    lines += [f"n{index}_mv = {value}" for index, value in enumerate(amplitudes_mv, 1)]
    lines += [f"p{index}_mv = 0" for index in range(1, 5)]
    return "\n".join(lines) + "\n"


def test_junction_thermal_voltage_from_two_points():
    nvt = post.junction_thermal_voltage(0.02, 0.06, math.expm1(0.02 / 0.0317),
                                        math.expm1(0.06 / 0.0317))
    assert nvt == pytest.approx(0.0317, rel=1e-6)


def test_rectified_offset_small_and_large():
    # a^2 / (4 nVt) for a small sine, a less nVt ln sqrt(2 pi a / nVt) for a large one
    assert post.rectified_offset(0.003, 0.03) == pytest.approx(0.003 ** 2 / 0.12, rel=0.01)
    assert post.rectified_offset(3.0, 0.03) == pytest.approx(
        3.0 - 0.03 * math.log(math.sqrt(2 * math.pi * 100)), rel=1e-4)


@pytest.mark.parametrize("amplitudes, shift", [
    ((0, 0, 125, 125), 0.0),
    ((0, 0, 0, 250), None),
])
def test_shift_of_a_chain(tmp_path, amplitudes, shift):
    (tmp_path / "run.log").write_text(shift_log(amplitudes))
    completed = run_post("shift", tmp_path)
    assert completed.returncode == 0, completed.stderr
    expected = shift if shift is not None else post.rectified_offset(0.25, 0.03) * 1e3
    assert f"shift_mv = {expected:.3f}" in completed.stdout


def test_shift_without_junction_points_fails(tmp_path):
    (tmp_path / "run.log").write_text("n1_mv = 1\n")
    assert run_post("shift", tmp_path).returncode == 1


def test_function_gain_and_mains_rejection(tmp_path):
    time = np.linspace(0, 0.13, 130001)
    differential = 1e-3 * np.sin(2 * math.pi * 40 * time)
    common = 0.9 + 0.05 * np.sin(2 * math.pi * 50 * time)
    out = 0.9 + 100 * differential + 5e-6 * np.sin(2 * math.pi * 50 * time)
    write_table(tmp_path / "function.dat", {
        "time": time, "v(out)": out, "v(elp_src)": differential / 2,
        "v(eln_src)": -differential / 2, "v(ecm)": common})
    completed = run_post("function", tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert "gain_db = 40.0000" in completed.stdout
    assert "cm_rejection_db = 120.00" in completed.stdout


def offset_log(vos_ol_uv):
    return "\n".join([
        "reading_vdd = 1.8000000000e+00",
        "reading_v10 = 9.0100000000e-01",
        "reading_v01 = 9.0000000000e-01",
        "reading_v10 = 9.0100000000e-01",
        f"vos_ol_uv = {vos_ol_uv}",
    ]) + "\n"


@pytest.mark.parametrize("vos_ol_uv", [990, 1010])
def test_offset_error_in_both_orders(tmp_path, vos_ol_uv):
    (tmp_path / "run.log").write_text(offset_log(vos_ol_uv))
    completed = run_post("offset", tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert "vos_tm_uv = 1000.000" in completed.stdout
    assert "error_uv = 10.000" in completed.stdout


def test_gain_from_readings(tmp_path):
    lines = [
        "reading_vdd = 1.8", "reading_v10 = 0.9", "reading_v01 = 0.8988",
        "reading_v10 = 0.9", "reading_null_tstim = 0.9", "reading_null_v0 = 0.8988",
        "reading_v1 = 0.7988", "reading_v2 = 0.9988"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    completed = run_post("gain", tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert "tm_gain = 100.000" in completed.stdout


# ============================================================================
# Inputs that must fail
# ============================================================================

def test_missing_log_fails(tmp_path):
    assert run_post("offset", tmp_path).returncode == 1


def test_missing_data_fails(tmp_path):
    assert run_post("function", tmp_path).returncode == 1


def test_garbled_data_fails(tmp_path):
    (tmp_path / "thd.dat").write_text("time v(out)\n0 0.9\n1e-5 x.9\n" * 20)
    assert run_post("thd", tmp_path).returncode == 1


def test_null_reading_without_tstim_fails(tmp_path):
    lines = ["reading_vdd = 1.8", "reading_v10 = 0.9", "reading_v01 = 0.8988",
             "reading_v10 = 0.9", "reading_null_v0 = 0.8988"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    completed = run_post("gain", tmp_path)
    assert completed.returncode == 1
    assert "without its tstim" in completed.stderr


def test_offset_without_open_loop_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text(offset_log(1000).replace("vos_ol_uv", "vos_x"))
    assert run_post("offset", tmp_path).returncode == 1


def test_unknown_kind_fails(tmp_path):
    assert run_post("nokind", tmp_path).returncode == 2


# ============================================================================
# Stack margins of the extracted core
# ============================================================================

def extracted_core(stacks):
    """A comtap_amp netlist in which every core stack is two extracted fingers,
    the second with drain and source exchanged, as extraction may write them."""
    ota = post.subcircuit((ROOT / "spice" / "comtap_ota.spice").read_text(), "comtap_ota")
    schematic = {line[0].lower(): line[1:6] for line in ota}
    ports = {"vdd": "vdd", "vss": "vss", "inp": "inp", "inn": "inn", "out": "out", "ib": "ib"}
    lines = [".subckt comtap_amp vdd vss ptp ptn vmid out s56n s56p ib"]
    instances = {}
    for index, name in enumerate(stacks):
        drain, gate, source, bulk, model = schematic[name]
        nets = [ports.get(net, f"xota_{net}") for net in (drain, gate, source, bulk)]
        first, second = f"X{2 * index}", f"X{2 * index + 1}"
        lines.append(f"{first} {nets[0]} {nets[1]} {nets[2]} {nets[3]} {model} w=1 l=1")
        lines.append(f"{second} {nets[2]} {nets[1]} {nets[0]} {nets[3]} {model} w=1 l=1")
        instances[name] = [f"xdut.xamp.{first.lower()}", f"xdut.xamp.{second.lower()}"]
    lines.append("Cw0 inp inn 1e-15")
    lines.append(".ends comtap_amp")
    return "\n".join(lines) + "\n", instances


def device_rows(state, margins_mv):
    """One state of the device table, every device 0.1 V into saturation but
    those given, with the columns split as ngspice splits them."""
    rows = [f"headroom state {state}"]
    names = list(margins_mv)
    for start in range(0, len(names), 3):
        block = names[start:start + 3]
        rows.append("     device " + " ".join(f"m.{name}.msky130_fd_" for name in block))
        rows.append("      model " + " ".join(f"{name}:nshort_model." for name in block))
        rows.append("        vds " + " ".join(f"{-(0.1 + margins_mv[name] / 1e3):.6f}" for name in block))
        rows.append("      vdsat " + " ".join("0.100000" for _ in block))
    return rows


def headroom_run(tmp_path, worst_at):
    netlist, instances = extracted_core(post.CORE_STACKS)
    (tmp_path / "cells.spice").write_text(netlist)
    margins = {instance: 300.0 for group in instances.values() for instance in group}
    rest, peak = dict(margins), dict(margins)
    (rest if worst_at == "rest" else peak)[instances["xcpp"][1]] = 87.5
    (peak if worst_at == "rest" else rest)[instances["xskp1"][0]] = 95.0
    log = ["buffer_margin_mv = 400", *device_rows("rest", rest),
           "buffer_margin_mv = 410", *device_rows("peak", peak)]
    (tmp_path / "run.log").write_text("\n".join(log) + "\n")
    return run_post("headroom", tmp_path)


@pytest.mark.parametrize("worst_at", ["rest", "peak"])
def test_headroom_finds_worst_finger_in_either_state(tmp_path, worst_at):
    completed = headroom_run(tmp_path, worst_at)
    assert completed.returncode == 0, completed.stderr
    assert "margin_mv = 87.50" in completed.stdout
    assert f"stack xcpp at {worst_at}: 87.5 mV over 2 devices" in completed.stdout


def test_headroom_buffer_can_be_worst(tmp_path):
    headroom_run(tmp_path, "rest")
    log = (tmp_path / "run.log").read_text().replace("buffer_margin_mv = 410", "buffer_margin_mv = 42")
    (tmp_path / "run.log").write_text(log)
    completed = run_post("headroom", tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert "margin_mv = 42.00" in completed.stdout


def test_headroom_without_device_table_fails(tmp_path):
    headroom_run(tmp_path, "rest")
    log = (tmp_path / "run.log").read_text().replace("headroom state", "state")
    (tmp_path / "run.log").write_text(log)
    assert run_post("headroom", tmp_path).returncode == 1


def test_headroom_garbled_table_row_fails(tmp_path):
    headroom_run(tmp_path, "rest")
    log = (tmp_path / "run.log").read_text().replace("vdsat 0.100000", "vdsat", 1)
    (tmp_path / "run.log").write_text(log)
    completed = run_post("headroom", tmp_path)
    assert completed.returncode == 1
    assert "does not fit" in completed.stderr


def test_headroom_missing_extracted_stack_fails(tmp_path):
    headroom_run(tmp_path, "rest")
    lines = (tmp_path / "cells.spice").read_text().splitlines()
    lines = [line.replace(" ib ", " ib_other ") if line.split()[0] in ("X0", "X1") else line
             for line in lines]
    (tmp_path / "cells.spice").write_text("\n".join(lines) + "\n")
    completed = run_post("headroom", tmp_path)
    assert completed.returncode == 1
    assert "no extracted device matches xtail" in completed.stderr


# ============================================================================
# Balance of inp and inn, coupling from out
# ============================================================================

def core_with_couplings(couplings, drop=None):
    """An extracted comtap_amp with every schematic net of the OTA on its own
    devices, the feedback units, S5's ports and the given capacitors in fF."""
    ota = post.subcircuit((ROOT / "spice" / "comtap_ota.spice").read_text(), "comtap_ota")
    ports = {"vdd", "vss", "inp", "inn", "out", "ib"}
    lines = [".subckt comtap_amp vdd vss ptp ptn vmid out s56n s56p ib"]
    for index, line in enumerate(ota):
        nets = [net if net in ports else f"xota_{net}" for net in post.element_nets(line)]
        lines.append(f"X{index} {' '.join(nets)} {line[len(nets) + 1]} w=1 l=1")
    lines.append("X100 inp vmid sky130_fd_pr__cap_mim_m3_1 l=10 w=10")
    lines.append("X101 inn out sky130_fd_pr__cap_mim_m3_1 l=10 w=10")
    lines.append("X102 inp vmid s56n s56p vdd vss comtap_pass")
    lines = [line for line in lines if line[0] == "." or drop not in line.split()[1:]]
    for index, (pair, value) in enumerate(couplings.items()):
        lines.append(f"Cw{index} {pair} {value}e-15")
    lines.append(".ends comtap_amp")
    return "\n".join(lines) + "\n"


BALANCE = {"inp vss": 70.5, "vss inn": 70.2, "inp vmid": 9.687, "inn vmid": 0.1,
           "inn out": 9.987, "out inn": 0.3, "inp out": 0.4, "inp xota_fp": 40.0,
           "inn xota_fn": 40.2, "inn xota_cs": 0.05, "inp ptp": 1000.0, "inn ptn": 990.0,
           "inp prp_well_a": 0.2, "inp inn": 30.0}


def test_core_balance_per_net_and_sum(tmp_path):
    (tmp_path / "cells.spice").write_text(core_with_couplings(BALANCE))
    completed = run_post("core", tmp_path)
    assert completed.returncode == 0, completed.stderr
    for line in ["balance_vss_ff = 0.300", "balance_vmid_ff = 0.100",
                 "balance_out_ff = -0.400", "balance_xota_fp_ff = 40.000",
                 "balance_xota_fn_ff = -40.200", "balance_s56p_ff = 0.000",
                 "balance_sum_ff = -0.200",
                 "out_inn_ff = 10.287", "out_inn_extra_ff = 0.800", "out_inp_ff = 0.400"]:
        assert line in completed.stdout
    for net in ["ptp", "prp_well_a", "xota_cs"]:
        assert net not in completed.stdout


def test_core_balance_counts_unnamed_nets(tmp_path):
    couplings = dict(BALANCE, **{"inp net_1_2": 0.125})
    (tmp_path / "cells.spice").write_text(core_with_couplings(couplings))
    completed = run_post("core", tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert "balance_net_1_2_ff = 0.125" in completed.stdout
    assert "balance_sum_ff = -0.075" in completed.stdout


@pytest.mark.parametrize("net", ["xota_vbnc", "s56n"])
def test_core_balance_missing_net_fails(tmp_path, net):
    (tmp_path / "cells.spice").write_text(core_with_couplings(BALANCE, drop=net))
    completed = run_post("core", tmp_path)
    assert completed.returncode == 1
    assert "lacks" in completed.stderr and net in completed.stderr
    assert "balance_sum_ff" not in completed.stdout


@pytest.mark.parametrize("line", ["Cw99 inp vss 1.2fF", "Cw99 inp 1e-15", "R1 inp vss 10"])
def test_core_balance_unparsed_line_fails(tmp_path, line):
    netlist = core_with_couplings(BALANCE).replace(".ends", f"{line}\n.ends")
    (tmp_path / "cells.spice").write_text(netlist)
    completed = run_post("core", tmp_path)
    assert completed.returncode == 1
    assert "unparsed line" in completed.stderr


def test_core_without_out_inn_coupling_fails(tmp_path):
    couplings = {pair: value for pair, value in BALANCE.items() if "out" not in pair}
    (tmp_path / "cells.spice").write_text(core_with_couplings(couplings))
    completed = run_post("core", tmp_path)
    assert completed.returncode == 1
    assert "no capacitance between inn and out" in completed.stderr


def test_core_coupling_without_extracted_core_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt comtap_ota vdd vss inp inn out ib\n.ends\n")
    completed = run_post("core", tmp_path)
    assert completed.returncode == 1
    assert "no extracted comtap_amp" in completed.stderr
