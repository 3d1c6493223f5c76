"""Parsing of the flow bench's reports and activity."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_bench  # noqa: E402
from flow_bench import FlowError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# Known answers

def test_slacks_known_answer():
    slacks = flow_bench.parse_slacks(case("flow_timing.log"))
    assert slacks == {("setup", "slow"): 0.4120, ("hold", "slow"): 0.3310,
                      ("setup", "fast"): 1.8735, ("hold", "fast"): 0.0612}
    assert flow_bench.worst_slacks(slacks) == (0.4120, 0.0612)


def test_route_violations_known_answer():
    drc = flow_bench.count_route_drc(case("flow_route_drc.rpt"), case("flow_route.log"))
    assert drc == 3
    assert flow_bench.count_route_drc("", case("flow_route_clean.log")) == 0
    counts = flow_bench.parse_final_counts(case("flow_finish.rpt"))
    assert counts == {"max slew": 0, "max fanout": 1, "max cap": 2, "setup": 0, "hold": 0}


def test_power_known_answer():
    text = case("flow_power.log")
    groups = flow_bench.parse_power(text)
    assert groups["Total"] == pytest.approx(3.63e-3, rel=1e-9)
    assert groups["Sequential"] == pytest.approx(1.24e-3, rel=1e-9)
    assert groups["Clock"] == pytest.approx(1.72e-3, rel=1e-9)
    assert flow_bench.parse_annotation(text) == (1080, 1080 + 3811)


# The worst of unequal values, in both orders

@pytest.mark.parametrize("slow, fast", [(0.25, 0.75), (0.75, 0.25), (-0.125, 0.5), (0.5, -0.125)])
def test_worst_slack_either_corner(slow, fast):
    text = (f"slack setup slow = {slow}\nslack hold slow = {fast}\n"
            f"slack setup fast = {fast}\nslack hold fast = {slow}\n")
    setup, hold = flow_bench.worst_slacks(flow_bench.parse_slacks(text))
    assert setup == min(slow, fast)
    assert hold == min(slow, fast)


# Missing or garbled reports

@pytest.mark.parametrize("text", [
    "",
    "slack setup slow = 0.1\nslack hold slow = 0.2\nslack setup fast = 0.3\n",
    "slack setup slow = 0.1\nslack hold slow = 0.2\nslack setup fast = 0.3\nslack hold fast = nan\n",
    "slack setup slow = 0.1\nslack hold slow = 0.2\nslack setup fast = 0.3\nslack hold fast =\n",
])
def test_slacks_missing_or_garbled(text):
    with pytest.raises(FlowError):
        flow_bench.parse_slacks(text)


def test_route_report_garbled_or_disagreeing():
    with pytest.raises(FlowError):
        flow_bench.count_route_drc("Short at 101.12 45.36 on Metal2\n", case("flow_route.log"))
    with pytest.raises(FlowError):
        flow_bench.count_route_drc(case("flow_route_drc.rpt"), case("flow_route_clean.log"))
    with pytest.raises(FlowError):
        flow_bench.count_route_drc("", "[INFO DRT-0198] Complete detail routing.\n")


def test_final_report_missing_count():
    text = case("flow_finish.rpt").replace("max cap violation count 2", "max cap violation count")
    with pytest.raises(FlowError):
        flow_bench.parse_final_counts(text)
    with pytest.raises(FlowError):
        flow_bench.parse_final_counts(case("flow_finish.rpt").replace("hold violation count 0", ""))


def test_power_report_missing_or_garbled():
    text = case("flow_power.log")
    with pytest.raises(FlowError):
        flow_bench.parse_power(re.sub(r"^Total.*$", "", text, flags=re.M))
    with pytest.raises(FlowError):
        flow_bench.parse_power(text.replace("3.63e-03", "-nan"))
    with pytest.raises(FlowError):
        flow_bench.parse_power(text.replace("1.24e-03  34.3%", "nan  34.3%"))
    with pytest.raises(FlowError):
        flow_bench.parse_annotation(text.replace("vcd          1080\n", ""))


def test_missing_report_file(tmp_path):
    with pytest.raises(FlowError):
        flow_bench.read(tmp_path / "6_finish.rpt", "final report")


def test_bench_fails_without_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert flow_bench.main() != 0
    assert "flow: FAIL" in capsys.readouterr().out


# Activity of the RTL moved onto the netlist

def changes(text):
    """Values of each pin over time, from a translated VCD."""
    header, _, body = text.partition("$enddefinitions $end")
    pins = {}
    scope = []
    for line in header.splitlines():
        fields = line.split()
        if fields[:2] == ["$scope", "module"]:
            scope.append(fields[2])
        elif fields[:1] == ["$upscope"]:
            scope.pop()
        elif fields[:1] == ["$var"]:
            pins.setdefault(fields[3], []).append("/".join(scope[1:] + [fields[4]]))
    values = {pin: [] for names in pins.values() for pin in names}
    time = None
    for line in body.split():
        if line.startswith("#"):
            time = int(line[1:])
        else:
            for pin in pins[line[1:]]:
                values[pin].append((time, line[0]))
    return values


def translated():
    outputs, buffers = flow_bench.liberty_cells(case("flow_cells.lib"))
    ports, instances = flow_bench.parse_netlist(case("flow_netlist.v"))
    pins, feeds = flow_bench.net_pins(ports, instances, outputs, buffers)
    return flow_bench.translate_vcd(case("flow_rtl_vcd.txt"), flow_bench.ACTIVITY_DUT, pins, feeds, "cal_ctrl")


def test_activity_known_answer():
    text, mapped = translated()
    values = changes(text)
    assert mapped == 11
    clock = [(0, "0"), (2000, "1"), (4000, "0"), (6000, "1"), (8000, "0")]
    for pin in ("clk", "timer[0]$_DFF_PN0_/CLK", "code1[1]$_DFFE_PN1P_/CLK", "state[7]$_DFF_PN0_/CLK"):
        assert values[pin] == clock, pin

    # code1 goes 00, 10, 01: its bit 1 rises and falls, on the port and behind its buffer
    code1 = [(0, "0"), (2000, "1"), (6000, "0")]
    for pin in ("code1[1]", "output3/X", "output3/A", "code1[1]$_DFFE_PN1P_/Q"):
        assert values[pin] == code1, pin
    assert values["code1[0]"] == [(0, "0"), (6000, "1")]

    # timer goes 0, 1, 2: its bit 0 rises and falls
    assert values["timer[0]$_DFF_PN0_/Q"] == [(0, "0"), (2000, "1"), (6000, "0")]
    assert values["_09_/A"] == values["timer[0]$_DFF_PN0_/Q"]

    # state was re-encoded by synthesis, and above lies outside the DUT
    assert not any(pin.startswith(("state[7]$_DFF_PN0_/Q", "above")) for pin in values)


def test_activity_of_unreadable_vcd():
    outputs, buffers = flow_bench.liberty_cells(case("flow_cells.lib"))
    ports, instances = flow_bench.parse_netlist(case("flow_netlist.v"))
    pins, feeds = flow_bench.net_pins(ports, instances, outputs, buffers)
    text = case("flow_rtl_vcd.txt")
    with pytest.raises(FlowError):
        flow_bench.translate_vcd(text.replace("$enddefinitions $end", ""), flow_bench.ACTIVITY_DUT,
                                 pins, feeds, "cal_ctrl")
    with pytest.raises(FlowError):
        flow_bench.translate_vcd(text.replace("module dut", "module core"), flow_bench.ACTIVITY_DUT,
                                 pins, feeds, "cal_ctrl")
    with pytest.raises(FlowError):
        flow_bench.translate_vcd(text, flow_bench.ACTIVITY_DUT, {"other": ["x/Y"]}, {}, "cal_ctrl")


def test_netlist_with_unknown_cell():
    outputs, buffers = flow_bench.liberty_cells(case("flow_cells.lib"))
    ports, instances = flow_bench.parse_netlist(case("flow_netlist.v").replace("sg13g2_inv_1", "sg13g2_inv_9"))
    with pytest.raises(FlowError):
        flow_bench.net_pins(ports, instances, outputs, buffers)
