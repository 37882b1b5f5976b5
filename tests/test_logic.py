# ============================================================================
# test_logic.py    decoder netlist, flow reports and logic bench
# ============================================================================

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "spice"))
sys.path.insert(0, str(ROOT / "flow"))

import gen_tmdec  # noqa: E402
import read_reports  # noqa: E402

STAGE = "sky130hd/comtap_tmdec/base"


def case(name):
    return (CASES / name).read_text()


def run(command, **environment):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False,
                          env=os.environ | environment)


# ============================================================================
# Decoder subcircuit
# ============================================================================

@pytest.fixture(scope="module")
def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    return gen_tmdec.read_kit(gen_tmdec.kit_path().read_text())


def subcircuit_lines(kit, text=None):
    netlist = gen_tmdec.subcircuit(text or case("tmdec_final.v"), kit, "tests/cases/tmdec_final.v")
    return netlist.splitlines()


def instance(lines, name):
    found = [line.split() for line in lines if line.startswith(name + " ")]
    assert len(found) == 1
    return found[0]


def test_kit_pin_order_and_devices(kit):
    assert kit["sky130_fd_sc_hd__nand2_1"][:2] == (["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], 4)
    assert kit["sky130_fd_sc_hd__fill_1"][1] == 0
    assert kit["sky130_fd_sc_hd__tapvpwrvgnd_1"][:2] == (["VGND", "VPWR"], 0)


def test_kit_driving_pins(kit):
    supplies = {"VGND", "VNB", "VPB", "VPWR"}
    assert kit["sky130_fd_sc_hd__nand2_1"][2] - supplies == {"Y"}
    assert kit["sky130_fd_sc_hd__dfrtp_1"][2] - supplies == {"Q"}
    assert kit["sky130_fd_sc_hd__conb_1"][2] - supplies == {"HI", "LO"}


def test_pins_follow_kit_not_verilog(kit):
    lines = subcircuit_lines(kit)
    assert instance(lines, "x_07_") == ["x_07_", "net1", "_00_", "vss", "vss", "vdd", "vdd",
                                        "net8", "sky130_fd_sc_hd__nand2_1"]
    assert instance(lines, "x_04_") == ["x_04_", "net3", "net2", "net1", "vss", "vss", "vdd",
                                        "vdd", "net5", "sky130_fd_sc_hd__o21ai_0"]
    assert instance(lines, "xoutput9") == ["xoutput9", "net8", "vss", "vss", "vdd", "vdd", "s56",
                                           "sky130_fd_sc_hd__buf_2"]


def test_ports_header_and_drops(kit):
    lines = subcircuit_lines(kit)
    assert lines[1].split()[0] == "*" and "generated" in lines[1]
    assert "spice/gen_tmdec.py" in lines[3]
    assert "tests/cases/tmdec_final.v" in lines[4]
    assert lines.count(".subckt comtap_tmdec vdd vss rst_n tm1 tm0 s1 s2 s3 s4 s56 s7 s8 s9 busen") == 1
    assert "*   2 sky130_fd_sc_hd__tapvpwrvgnd_1" in lines
    assert "*   1 sky130_fd_sc_hd__fill_2" in lines
    cells = [line for line in lines if line.startswith("x")]
    assert len(cells) == 22
    assert not any("TAP" in line or "FILLER" in line for line in cells)
    assert lines[-1] == ".ends comtap_tmdec"


def test_open_pin_gets_own_node(kit):
    assert instance(subcircuit_lines(kit), "xtie1")[5:7] == ["open_tie1_HI", "net12"]


@pytest.mark.parametrize("old, new, message", [
    ("module comtap_tmdec", "module comtap_other", "not comtap_tmdec"),
    (" output busen;\n", " wire busen;\n", "differ"),
    (" input tm0;", " output tm0;", "not those of"),
    ("sky130_fd_sc_hd__nor2_1 _09_", "sky130_fd_sc_hd__nokit_1 _09_", "not in the kit"),
    (".B(_00_),\n    .Y(net6)", ".Q(_00_),\n    .Y(net6)", "not pins of"),
    (".A(net5),\n    .Y(net4)", ".A(1'b0),\n    .Y(net4)", "constant"),
    ("\nendmodule", "\n assign s4 = busen;\nendmodule", "assign"),
    (".X(s56)", ".X()", "no cell drives the output s56"),
])
def test_netlist_rejects(kit, old, new, message):
    text = case("tmdec_final.v")
    assert old in text
    with pytest.raises(gen_tmdec.NetlistError, match=message):
        subcircuit_lines(kit, text.replace(old, new, 1))


def test_truncated_netlist_fails(kit):
    with pytest.raises(gen_tmdec.NetlistError, match="one module"):
        subcircuit_lines(kit, case("tmdec_truncated.v"))


def test_script_writes_output(tmp_path):
    output = tmp_path / "comtap_tmdec.spice"
    result = run([sys.executable, "spice/gen_tmdec.py", str(CASES / "tmdec_final.v"), str(output)])
    assert result.returncode == 0, result.stderr
    assert ".subckt comtap_tmdec vdd vss" in output.read_text()


def test_script_fails_without_kit(tmp_path):
    output = tmp_path / "comtap_tmdec.spice"
    result = run([sys.executable, "spice/gen_tmdec.py", str(CASES / "tmdec_final.v"), str(output)],
                 PDK_ROOT="/nokit")
    assert result.returncode == 1
    assert "no cell netlist" in result.stderr
    assert not output.exists()


def test_script_fails_without_netlist(tmp_path):
    result = run([sys.executable, "spice/gen_tmdec.py", str(tmp_path / "6_final.v"),
                  str(tmp_path / "out.spice")])
    assert result.returncode == 1
    assert "no flow netlist" in result.stderr


# ============================================================================
# Flow reports
# ============================================================================

MAX = "finish report_checks -path_delay max"
MIN = "finish report_checks -path_delay min"


def test_slack_of_routed_run():
    report = case("flow_finish.rpt")
    assert read_reports.worst_slack(read_reports.section(report, MAX)) == (6.74, "slow")
    assert read_reports.worst_slack(read_reports.section(report, MIN)) == (0.72, "fast")


def swap_paths(text):
    head, first, second = text.split("Startpoint:")
    return head + "Startpoint:" + second.rstrip("\n") + "\n\n\nStartpoint:" + first


def test_worst_path_in_either_order():
    report = case("flow_finish_violated.rpt")
    setup = read_reports.section(report, MAX)
    hold = read_reports.section(report, MIN)
    assert read_reports.worst_slack(setup) == (-0.35, "slow")
    assert read_reports.worst_slack(swap_paths(setup)) == (-0.35, "slow")
    assert read_reports.worst_slack(hold) == (0.15, "fast")
    assert read_reports.worst_slack(swap_paths(hold)) == (0.15, "fast")


@pytest.mark.parametrize("old, new, message", [
    ("6.74   slack (MET)", "0.00   slack (VIOLATED)", "marked violated"),
    ("6.74   slack (MET)", "-6.74   slack (MET)", "marked met"),
    ("Corner: slow", "Corner: typical", "not slow or fast"),
    ("Corner: slow\n", "", "no corner"),
    ("6.74   slack (MET)", "6.74   slack", "no corner or no slack"),
])
def test_slack_rejects(old, new, message):
    section = read_reports.section(case("flow_finish.rpt"), MAX)
    with pytest.raises(read_reports.ReportError, match=message):
        read_reports.worst_slack(section.replace(old, new, 1))


def test_missing_section_and_paths():
    with pytest.raises(read_reports.ReportError, match="no section"):
        read_reports.section(case("flow_finish.rpt"), "finish report_checks -path_delay typ")
    with pytest.raises(read_reports.ReportError, match="no timing path"):
        read_reports.worst_slack("No paths found.\n")


def test_route_counts():
    log = case("flow_route.log")
    assert read_reports.route_violations(log, "") == 0
    assert read_reports.antenna_violations(log) == 0
    head, tail = log.rsplit("Number of violations = 0.", 1)
    assert read_reports.route_violations(head + "Number of violations = 2." + tail,
                                         case("flow_route_drc.rpt")) == 2
    head, tail = log.rsplit("Found 0 net violations.", 1)
    assert read_reports.antenna_violations(head + "Found 3 net violations." + tail) == 3


def test_route_rejects():
    log = case("flow_route.log")
    with pytest.raises(read_reports.ReportError, match="its report lists 2"):
        read_reports.route_violations(log, case("flow_route_drc.rpt"))
    with pytest.raises(read_reports.ReportError, match="no violation count"):
        read_reports.route_violations(log.replace("Number of violations", "violations"), "")
    with pytest.raises(read_reports.ReportError, match="no antenna check"):
        read_reports.antenna_violations(log.replace("ANT-0002", "ANT-2"))


def flow_folder(root):
    for kind, name, source in [("reports", "6_finish.rpt", "flow_finish.rpt"),
                               ("reports", "5_route_drc.rpt", None),
                               ("logs", "5_2_route.log", "flow_route.log"),
                               ("results", "6_final.sdc", "flow_final.sdc")]:
        folder = root / kind / STAGE
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(case(source) if source else "")
    return root


def test_figures_of_run_folder(tmp_path):
    work = flow_folder(tmp_path)
    assert read_reports.figures(work) == ((6.74, "slow"), (0.72, "fast"), 0)
    result = run([sys.executable, "flow/read_reports.py", str(work)])
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[1:] == ["setup_slack_ns = 6.74", "hold_slack_ns = 0.72",
                                              "violations = 0"]


@pytest.mark.parametrize("kind, name", [("reports", "5_route_drc.rpt"),
                                        ("reports", "6_finish.rpt"),
                                        ("logs", "5_2_route.log")])
def test_missing_report_fails(tmp_path, kind, name):
    work = flow_folder(tmp_path)
    (work / kind / STAGE / name).unlink()
    result = run([sys.executable, "flow/read_reports.py", str(work)])
    assert result.returncode == 1
    assert "missing" in result.stderr
    assert "violations =" not in result.stdout


def test_derate_must_reach_final_constraints(tmp_path):
    work = flow_folder(tmp_path)
    sdc = work / "results" / STAGE / "6_final.sdc"
    sdc.write_text(sdc.read_text().replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(read_reports.ReportError, match="-late"):
        read_reports.figures(work)


# ============================================================================
# Logic bench
# ============================================================================

def logic(tmp_path, patch=None, rtl_text=None):
    """Runs the bench on a copy of rtl/ and tb/, changed as asked."""
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    copy = tmp_path / "project"
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, copy / folder)
    if patch is not None:
        applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy,
                                 capture_output=True, text=True, check=False)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    if rtl_text is not None:
        (copy / "rtl" / "comtap_tmdec.sv").write_text(rtl_text)
    work = tmp_path / "work"
    return subprocess.run(["bash", str(copy / "tb" / "run_logic.sh")], cwd=copy,
                          capture_output=True, text=True, check=False,
                          env=os.environ | {"SIGNOFF_DIR": str(work)})


def figures_of(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines())


def test_bench_passes_decoder(tmp_path):
    result = logic(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"failures": "0", "reset_failures": "0"}
    assert (tmp_path / "work" / "logic.log").is_file()


def test_bench_counts_fault(tmp_path):
    result = logic(tmp_path, patch=ROOT / "tests" / "faults" / "rtl_s7_without_reset.patch")
    assert result.returncode == 0, result.stderr
    counts = {name: int(value) for name, value in figures_of(result.stdout).items()}
    # s7 follows tm0 in restore: two failures in each of the 28 checks of codes
    # 001 and 011, and one in each of the 96 reset cases with tm0 at 1, x or z
    assert counts["failures"] == 56
    assert counts["reset_failures"] == 96
    assert "bus input selected with the buffer off" in result.stderr


def test_bench_fails_on_broken_source(tmp_path):
    result = logic(tmp_path, rtl_text="module comtap_tmdec (input logic rst_n\n")
    assert result.returncode != 0
    assert "failures =" not in result.stdout
