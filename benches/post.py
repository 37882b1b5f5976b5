#!/usr/bin/env python3
# ============================================================================
# post.py    figures computed from a bench run's log and data
# ============================================================================

import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tester import comtap_tester as tester  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PostError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def read_log(folder):
    path = folder / "run.log"
    if not path.is_file():
        raise PostError(f"no run.log in {folder}")
    return path.read_text(errors="replace")


def figure(log, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.M)
    if not found:
        raise PostError(f"no figure {name} in run.log")
    return float(found[-1])


def readings(log):
    """Bus readings in the order taken, as lines of the tester's file."""
    lines = []
    tstim = None
    for match in re.finditer(rf"^reading_(\w+)\s*=\s*({NUMBER})\s*$", log, re.M):
        name, value = match.group(1), match.group(2)
        if name == "null_tstim":
            tstim = value
        elif name == "null_v0":
            if tstim is None:
                raise PostError("null reading without its tstim")
            lines.append(f"null {tstim} {value}")
            tstim = None
        else:
            lines.append(f"{name} {value}")
    if not lines:
        raise PostError("no bus readings in run.log")
    return lines


def read_table(path):
    """wrdata output with one scale column and a header of vector names."""
    if not path.is_file():
        raise PostError(f"no data file {path.name}")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 16 or data.shape[1] != len(names):
        raise PostError(f"{path.name} holds {data.shape[0]} rows of {len(names)} columns")
    return {name: data[:, column] for column, name in enumerate(names)}


# ============================================================================
# Spectra
# ============================================================================

def resample(time, signal, frequency, start, stop):
    """Uniform resampling over whole periods, with the tone's phase."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise PostError(f"window holds {periods:.3f} periods of {frequency} Hz")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise PostError("window lies outside the simulated time")
    points = 4096 * int(round(periods))
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, time, signal)
    phase = 2 * math.pi * frequency * (grid - start)
    return grid, samples, phase


def tone(time, signal, frequency, start, stop):
    """Amplitude of one tone over whole periods, on a uniform resampling."""
    _, samples, phase = resample(time, signal, frequency, start, stop)
    real = 2 * np.mean(samples * np.cos(phase))
    imaginary = 2 * np.mean(samples * np.sin(phase))
    return math.hypot(real, imaginary)


# ============================================================================
# Benches
# ============================================================================

def post_offset(folder):
    log = read_log(folder)
    result, _ = tester.run(readings(log))
    vos_tm_uv = result.vos * 1e6
    vos_ol_uv = figure(log, "vos_ol_uv")
    print(f"vos_tm_uv = {vos_tm_uv:.3f}")
    print(f"error_uv = {abs(vos_tm_uv - vos_ol_uv):.3f}")


def post_gain(folder):
    log = read_log(folder)
    _, gain = tester.run(readings(log))
    if gain is None:
        raise PostError("no gain readings in run.log")
    print(f"tm_gain = {gain.gain:.3f}")
    print(f"null_steps = {gain.steps}")


def post_function(folder):
    table = read_table(folder / "function.dat")
    time = table["time"]
    start, stop = 0.0253, 0.1253
    differential_in = table["v(elp_src)"] - table["v(eln_src)"]
    signal_in = tone(time, differential_in, 40, start, stop)
    signal_out = tone(time, table["v(out)"], 40, start, stop)
    common_in = tone(time, table["v(ecm)"], 50, start, stop)
    common_out = tone(time, table["v(out)"], 50, start, stop)
    gain = signal_out / signal_in
    print(f"gain_db = {20 * math.log10(gain):.4f}")
    print(f"cm_rejection_db = {20 * math.log10(gain * common_in / common_out):.2f}")


def harmonics_with_drift(time, signal, frequency, orders, start, stop):
    """Tone amplitudes and the slope of a straight line, fitted together.

    The high-pass still settles in the window, from the step at the start of
    the sine and at 70 C from the pseudo-resistors' inner nodes, and a drift
    that is not fitted leaks into every harmonic bin. The fit takes the mean,
    a linear drift and the sine and cosine of each order over whole periods of
    a uniform resampling.
    """
    grid, samples, phase = resample(time, signal, frequency, start, stop)
    points = len(grid)
    columns = [np.ones(points), grid - (start + stop) / 2]
    for order in orders:
        columns += [np.cos(order * phase), np.sin(order * phase)]
    solution = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)[0]
    amplitudes = [math.hypot(solution[2 + 2 * index], solution[3 + 2 * index])
                  for index in range(len(orders))]
    return amplitudes, solution[1]


def post_thd(folder):
    table = read_table(folder / "thd.dat")
    start, stop = 0.010, 0.050
    amplitudes, drift = harmonics_with_drift(table["time"], table["v(out)"], 100,
                                             range(1, 8), start, stop)
    distortion = math.sqrt(sum(value ** 2 for value in amplitudes[1:]))
    print(f"drift_v_per_s = {drift:.4f}")
    print(f"thd_db = {20 * math.log10(distortion / amplitudes[0]):.2f}")


def junction_thermal_voltage(low_v, high_v, low_a, high_a):
    """nVt of I = Is (exp(V / nVt) - 1) through two forward points."""
    if not 0 < low_v < high_v or not 0 < low_a < high_a:
        raise PostError("test junction points are not two rising forward biases")
    ratio = high_a / low_a

    def excess(nvt):
        return math.expm1(high_v / nvt) / math.expm1(low_v / nvt) - ratio

    lower, upper = 0.005, 0.2
    if excess(lower) < 0 or excess(upper) > 0:
        raise PostError(f"test junction ratio {ratio:.4g} lies outside nVt 5 to 200 mV")
    for _ in range(100):
        middle = (lower + upper) / 2
        if excess(middle) > 0:
            lower = middle
        else:
            upper = middle
    return (lower + upper) / 2


def rectified_offset(amplitude, nvt):
    """Rise of a junction's DC bias that passes its mean current under a sine.

    nVt ln I0(a / nVt), written with the scaled Bessel function so that large
    amplitudes do not overflow.
    """
    ratio = amplitude / nvt
    return nvt * (ratio + math.log(float(np.i0(ratio) * math.exp(-ratio))))


def chain_offset(amplitudes, nvt):
    """Shift of the b end against the a end of one pseudo-resistor.

    Junctions in order a to well_a, middle to well_a, middle to well_b and
    b to well_b, each named by its p+ side first.
    """
    first, second, third, fourth = (rectified_offset(value, nvt) for value in amplitudes)
    return first - second + third - fourth


def post_shift(folder):
    log = read_log(folder)
    nvt = junction_thermal_voltage(*(figure(log, name) for name in (
        "junction_low_v", "junction_high_v", "junction_low_a", "junction_high_a")))
    negative = [figure(log, f"n{index}_mv") * 1e-3 for index in range(1, 5)]
    positive = [figure(log, f"p{index}_mv") * 1e-3 for index in range(1, 5)]

    # out follows inp at DC, and the feedback element adds its own offset
    shift = chain_offset(negative, nvt) - chain_offset(positive, nvt)
    print(f"junction_nvt_mv = {nvt * 1e3:.3f}")
    print(f"signed_shift_mv = {shift * 1e3:.3f}")
    print(f"shift_mv = {abs(shift) * 1e3:.3f}")


def post_noise(folder):
    path = folder / "noise_shares.txt"
    if not path.is_file():
        raise PostError("no noise_shares.txt")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(rf"^inoise_total[._](\S+)\s*=\s*({NUMBER})$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    # A device's total has its noise sources listed under longer names.
    totals = [(value, name) for name, value in values.items()
              if not any(name.startswith(other) and name[len(other)] in "._"
                         for other in values if len(other) < len(name))]
    if not totals:
        raise PostError("noise_shares.txt lists no device")
    total = math.sqrt(sum(value ** 2 for value, _ in totals))
    print(f"# largest input-referred shares, 1 Hz to 1 kHz, of {total * 1e6:.3f} uVrms")
    for value, name in sorted(totals, reverse=True)[:12]:
        print(f"#   {name:64s} {value * 1e6:7.3f} uVrms {100 * value ** 2 / total ** 2:5.1f} %")


# Stacks of the drawn core whose margin above saturation is judged
CORE_STACKS = ["xtail", "xinp", "xinn", "xskp1", "xskn1", "xcnp", "xcnn",
               "xcpp", "xcpn", "xmpp", "xmpn"]
CORE_PATH = "xdut.xamp"


def device_table(log):
    """vds and vdsat of every MOS instance, for each state the deck names."""
    states = {}
    state = None
    instances = []
    for line in log.splitlines():
        fields = line.split()
        if not fields:
            continue
        if line.startswith("headroom state "):
            state = states.setdefault(fields[2], {})
        elif state is not None and fields[0] == "model":
            instances = [field.split(":")[0].lower() for field in fields[1:]]
        elif state is not None and fields[0] in ("vds", "vdsat") and instances:
            if len(fields) - 1 != len(instances):
                raise PostError(f"device table row does not fit its header: {line.strip()}")
            for instance, value in zip(instances, fields[1:]):
                state.setdefault(instance, {})[fields[0]] = float(value)
    if not states:
        raise PostError("run.log holds no device table")
    return states


def subcircuit(text, name):
    """Element lines of one subcircuit, continuation lines joined."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        if line.lower().startswith(".subckt") and line.split()[1].lower() == name:
            inside = True
        elif inside and line.lower().startswith(".ends"):
            return lines
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line and line[0] not in "*.":
            lines.append(line.split("$")[0].split())
    raise PostError(f"no subcircuit {name}")


def core_devices(netlist):
    """Instance paths of each core stack, from the extracted or schematic core."""
    amp = subcircuit((ROOT / "spice" / "comtap_amp.spice").read_text(), "comtap_amp")
    ota_line = next(line for line in amp if line[-1].lower() == "comtap_ota")
    ota = subcircuit((ROOT / "spice" / "comtap_ota.spice").read_text(), "comtap_ota")
    ports = dict(zip(["vdd", "vss", "inp", "inn", "out", "ib"], ota_line[1:-1]))
    schematic = {line[0].lower(): line[1:6] for line in ota}

    # With no drawn core in the run's cells, the deck's own schematic serves.
    if not re.search(r"^\.subckt\s+comtap_amp\s", netlist, re.M | re.I):
        return {name: [f"{CORE_PATH}.{ota_line[0]}.{name}".lower()] for name in CORE_STACKS}
    built = subcircuit(netlist, "comtap_amp")
    if any(line[-1].lower() == "comtap_ota" for line in built):
        return {name: [f"{CORE_PATH}.{ota_line[0]}.{name}".lower()] for name in CORE_STACKS}

    found = {}
    for name in CORE_STACKS:
        drain, gate, source, _, model = schematic[name]
        nets = [ports.get(net, f"{ota_line[0]}_{net}").lower() for net in (drain, gate, source)]
        found[name] = [f"{CORE_PATH}.{line[0]}".lower() for line in built
                       if len(line) > 5 and line[5].lower() == model.lower()
                       and line[2].lower() == nets[1]
                       and {line[1].lower(), line[3].lower()} == {nets[0], nets[2]}]
        if not found[name]:
            raise PostError(f"no extracted device matches {name}")
    return found


def post_headroom(folder):
    log = read_log(folder)
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise PostError(f"no cells.spice in {folder}")
    stacks = core_devices(netlist.read_text())
    figure(log, "buffer_margin_mv")
    buffer_values = re.findall(rf"^buffer_margin_mv\s*=\s*({NUMBER})\s*$", log, re.M)
    worst = min(float(value) for value in buffer_values)
    for state, table in device_table(log).items():
        for name, instances in stacks.items():
            missing = [instance for instance in instances if instance not in table]
            if missing:
                raise PostError(f"device table lacks {missing[0]}")
            margin = min(abs(table[i]["vds"]) - abs(table[i]["vdsat"]) for i in instances) * 1e3
            print(f"# stack {name} at {state}: {margin:.1f} mV over {len(instances)} devices")
            worst = min(worst, margin)
    print(f"margin_mv = {worst:.2f}")


# Metal3 to metal4 capacitance that Magic extracts inside one 10 x 10 um MIM
# unit beside the device, from layout/unit_plate.tcl (make unit-plate).
UNIT_PLATE_FF = 9.487

# Ports of the core that carry no common mode. The OTA's inner nets join them.
QUIET_PORTS = ["vss", "vdd", "vmid", "out", "s56n", "s56p", "ib"]


def element_nets(line):
    """Nets of one element line, split into fields, continuation joined."""
    if line[0][0] in "Cc":
        if len(line) != 4:
            raise PostError(f"unparsed line: {' '.join(line)}")
        return line[1:3]
    if line[0][0] in "Xx":
        fields = [field for field in line[1:] if "=" not in field]
        if len(fields) < 3:
            raise PostError(f"unparsed line: {' '.join(line)}")
        return fields[:-1]
    raise PostError(f"unparsed line: {' '.join(line)}")


def instance_nets(lines, cell):
    """Nets of every instance of one subcircuit, by instance name."""
    return {line[0].lower(): [net.lower() for net in element_nets(line)]
            for line in lines if line[-1].lower() == cell}


def core_couplings(text):
    """Extracted capacitance between each pair of nets of comtap_amp, in F."""
    couplings = {}
    nets = set()
    for line in subcircuit(text, "comtap_amp"):
        pair = [net.lower() for net in element_nets(line)]
        nets.update(pair)
        if line[0][0] in "Cc":
            try:
                value = float(line[3])
            except ValueError:
                raise PostError(f"unparsed line: {' '.join(line)}") from None
            key = frozenset(pair)
            couplings[key] = couplings.get(key, 0.0) + value
    return couplings, nets


def post_core(folder):
    """Coupling of inp and inn to every net without common mode, and of out to both."""
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise PostError(f"no cells.spice in {folder}")
    text = netlist.read_text()
    if not re.search(r"^\.subckt\s+comtap_amp\s", text, re.M | re.I):
        raise PostError("cells.spice holds no extracted comtap_amp")
    couplings, nets = core_couplings(text)

    def between(one, two):
        return couplings.get(frozenset((one, two)), 0.0) * 1e15

    # schematic nets of the core, by instance
    amp = subcircuit((ROOT / "spice" / "comtap_amp.spice").read_text(), "comtap_amp")
    ota_name, ota_ports = next(iter(instance_nets(amp, "comtap_ota").items()))
    array_ports = next(iter(instance_nets(amp, "comtap_caparray").values()))
    ota = subcircuit((ROOT / "spice" / "comtap_ota.spice").read_text(), "comtap_ota")
    array = subcircuit((ROOT / "spice" / "comtap_caparray.spice").read_text(), "comtap_caparray")
    array_map = dict(zip(["ptp", "ptn", "inp", "inn", "out", "vmid", "vss"], array_ports))
    ota_map = dict(zip(["vdd", "vss", "inp", "inn", "out", "ib"], ota_ports))

    # The pair's common source follows the inputs' common mode, so its
    # coupling converts none and it is left out with the moving nets.
    pair_sources = {net.lower() for line in ota for net in element_nets(line)[2:4]
                    if element_nets(line)[1].lower() in ("inp", "inn")}
    inner = {net.lower() for line in ota for net in element_nets(line)} - set(ota_map)
    quiet = QUIET_PORTS + [f"{ota_name}_{net}" for net in sorted(inner - pair_sources)]
    missing = [net for net in quiet if net not in nets]
    if missing:
        raise PostError(f"the extracted core lacks {', '.join(missing)}")

    # The pseudo-resistors' own nodes sit between a summing node and its far
    # end, and the outer plates carry the electrodes, so they stay out too.
    moving = {"inp", "inn", array_map["ptp"], array_map["ptn"]}
    moving.update(f"{ota_name}_{net}" for net in pair_sources)
    for pins in instance_nets(amp, "comtap_pseudores").values():
        moving.update(pins[2:])
    extra = sorted({net for key in couplings for net in key
                    if key & {"inp", "inn"} and net not in moving and net not in quiet})

    # intended plates of the units, a unit plate each
    plates = {}
    for line in array:
        top, bottom = (array_map[net.lower()] for net in element_nets(line))
        plates[(top, bottom)] = plates.get((top, bottom), 0.0) + UNIT_PLATE_FF

    total = 0.0
    for net in quiet + extra:
        difference = (between("inp", net) - plates.get(("inp", net), 0.0)
                      - between("inn", net) + plates.get(("inn", net), 0.0))
        total += difference
        print(f"balance_{net}_ff = {difference:.3f}")
    print(f"balance_sum_ff = {total:.3f}")

    coupling = between("inn", "out")
    if coupling == 0.0:
        raise PostError("no capacitance between inn and out in the extracted core")
    print(f"out_inn_ff = {coupling:.3f}")
    print(f"out_inn_extra_ff = {coupling - UNIT_PLATE_FF:.3f}")
    print(f"out_inp_ff = {between('inp', 'out'):.3f}")


POSTS = {"offset": post_offset, "core": post_core, "gain": post_gain, "function": post_function,
         "thd": post_thd, "noise": post_noise, "headroom": post_headroom, "shift": post_shift}


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        print(f"usage: post.py {{{','.join(sorted(POSTS))}}}", file=sys.stderr)
        return 2
    try:
        POSTS[argv[1]](run_folder())
    except (PostError, tester.TestFailure, ValueError) as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
