#!/usr/bin/env python3
"""cal_ctrl through the stock OpenROAD flow"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "flow"
WORK = BUILD / "work"
ACTIVITY = BUILD / "activity"
DESIGN_CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "cal_ctrl.sdc"
TIMING_TCL = ROOT / "flow" / "routed_timing.tcl"
POWER_TCL = ROOT / "flow" / "routed_power.tcl"

PLATFORM = "ihp-sg13g2"
DESIGN = "cal_ctrl"
CORNERS = ("slow", "fast")
ACTIVITY_SOURCES = ("rtl/cal_ctrl.sv", "rtl/cal_clock_gate.sv", "benches/pilot_source.sv",
                    "tests/logic/cal_ctrl_activity_tb.sv")
ACTIVITY_TOP = "cal_ctrl_activity_tb"
ACTIVITY_DUT = (ACTIVITY_TOP, "dut")
FINAL_COUNTS = ("max slew", "max fanout", "max cap", "setup", "hold")


class FlowError(Exception):
    pass


def say(message):
    print(f"flow: {message}", flush=True)


# Report parsers

def parse_slacks(text):
    """Worst slack of each check and corner from the timing script's lines."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        match = re.fullmatch(r"slack (setup|hold) (\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", line.strip())
        if not match:
            raise FlowError(f"unreadable slack line: {line.strip()!r}")
        slacks[(match.group(1), match.group(2))] = float(match.group(3))
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in slacks:
                raise FlowError(f"no {check} slack at the {corner} corner")
    return slacks


def worst_slacks(slacks):
    setup = min(slacks[("setup", corner)] for corner in CORNERS)
    hold = min(slacks[("hold", corner)] for corner in CORNERS)
    return setup, hold


def count_route_drc(report, log):
    """Violations in the detailed router's report, checked against its log's last count."""
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if report.strip() and listed == 0:
        raise FlowError("the detailed router's DRC report lists no violation in a form that can be read")
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    if int(counts[-1]) != listed:
        raise FlowError(f"the detailed router's log ends at {counts[-1]} violations, its report lists {listed}")
    return listed


def parse_final_counts(text):
    """Violation counts of the flow's final report."""
    counts = {}
    for name in FINAL_COUNTS:
        found = re.findall(rf"^{name} violation count (\S+)\s*$", text, re.M)
        if len(found) != 1 or not found[0].isdigit():
            raise FlowError(f"the final report has no single readable '{name} violation count'")
        counts[name] = int(found[0])
    return counts


def parse_power(text):
    """Power of each group in W, from OpenSTA's report_power."""
    groups = {}
    for name in ("Sequential", "Combinational", "Clock", "Total"):
        found = re.findall(rf"^{name}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
        if not found:
            raise FlowError(f"no {name} row in the power report")
        try:
            groups[name] = float(found[0][3])
        except ValueError:
            raise FlowError(f"unreadable {name} power {found[0][3]!r}") from None
        if not math.isfinite(groups[name]) or groups[name] < 0.0:
            raise FlowError(f"unreadable {name} power {found[0][3]!r}")
    if not groups["Total"] > 0.0:
        raise FlowError("the power report gives no positive total")
    return groups


def parse_annotation(text):
    """Pins annotated from the VCD and pins in all, from report_activity_annotation."""
    counts = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(vcd|unannotated|clock|constant|user|input|saif|propagated)\s+(\d+)", line.strip())
        if match:
            counts[match.group(1)] = int(match.group(2))
    if "vcd" not in counts or "unannotated" not in counts:
        raise FlowError("no activity annotation counts in the power log")
    total = sum(counts.values())
    return counts["vcd"], total


# Liberty, netlist and VCD

def liberty_cells(text):
    """Output pins of each cell, and the cells whose output copies one input."""
    outputs = {}
    buffers = {}
    for cell_match in re.finditer(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', text):
        name = cell_match.group(1)
        end = text.find("\n  cell", cell_match.end())
        body = text[cell_match.end():end if end > 0 else len(text)]
        pins = set()
        inputs = set()
        copies = []
        for pin_match in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body):
            following = body[pin_match.end():pin_match.end() + 600]
            direction = re.search(r"direction\s*:\s*\"?(\w+)", following)
            if direction and direction.group(1) == "input":
                inputs.add(pin_match.group(1))
            if direction and direction.group(1) == "output":
                pins.add(pin_match.group(1))
                function = re.search(r'function\s*:\s*"\(?\s*(\w+)\s*\)?"', following)
                if function and "three_state" not in following.partition("pin")[0]:
                    copies.append((function.group(1), pin_match.group(1)))
        outputs[name] = pins
        for source, output in copies:
            if source in inputs:
                buffers[name] = (source, output)
    if not outputs:
        raise FlowError("no cells in the Liberty file")
    return outputs, buffers


def verilog_name(token):
    token = token.strip()
    return token[1:].strip() if token.startswith("\\") else token


def parse_netlist(text):
    """Ports, and each instance's cell and pin connections, of a flat netlist."""
    ports = set()
    for match in re.finditer(r"^\s*(?:input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?(\S+?)\s*;", text, re.M):
        name = verilog_name(match.group(3))
        if match.group(1) is None:
            ports.add(name)
        else:
            high, low = int(match.group(1)), int(match.group(2))
            for bit in range(min(high, low), max(high, low) + 1):
                ports.add(f"{name}[{bit}]")
    instances = []
    statement = r"^\s*(\w+)\s+(\\\S+\s|\w+)\s*\((\s*\..*?)\);"
    for match in re.finditer(statement, text, re.M | re.S):
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)", match.group(3)):
            if net:
                pins[pin] = verilog_name(net)
        instances.append((match.group(1), verilog_name(match.group(2)), pins))
    if not instances:
        raise FlowError("no instances in the netlist")
    return ports, instances


def net_pins(ports, instances, outputs, buffers):
    """Pins of each net, and the net that feeds each buffer's output net."""
    pins = {}
    feeds = {}
    for cell, name, connections in instances:
        if cell not in outputs:
            raise FlowError(f"cell {cell} of instance {name} is not in the Liberty file")
        for pin, net in connections.items():
            pins.setdefault(net, []).append(f"{name}/{pin}")
        if cell in buffers:
            source, output = buffers[cell]
            if source in connections and output in connections:
                feeds[connections[output]] = connections[source]
    for port in ports:
        pins.setdefault(port, []).append(port)
    return pins, feeds


def bit_names(name, width, bounds):
    if bounds is None:
        return [name] if width == 1 else [f"{name}[{bit}]" for bit in range(width - 1, -1, -1)]
    high, low = bounds
    step = -1 if high >= low else 1
    return [f"{name}[{bit}]" for bit in range(high, low + step, step)]


def read_vcd(text, dut):
    """Timescale, each variable under the DUT by its bit names, and the value section."""
    header, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise FlowError("the VCD has no end of definitions")
    body = body.partition("$end")[2]
    timescale = re.search(r"\$timescale\s+(.*?)\s*\$end", header, re.S)
    if not timescale or not timescale.group(1).strip():
        raise FlowError("the VCD has no timescale")
    scopes = []
    variables = {}
    tokens = iter(header.split())
    for token in tokens:
        if token == "$scope":
            next(tokens)
            scopes.append(next(tokens))
        elif token == "$upscope":
            scopes.pop()
        elif token == "$var":
            kind, width, ident, name = next(tokens), int(next(tokens)), next(tokens), next(tokens)
            rest = next(tokens)
            bounds = None
            if rest != "$end":
                match = re.fullmatch(r"\[(\d+)(?::(\d+))?\]", rest)
                if not match:
                    raise FlowError(f"unreadable VCD range {rest!r}")
                high = int(match.group(1))
                bounds = (high, int(match.group(2)) if match.group(2) else high)
                next(tokens)
            if kind not in ("wire", "reg") or tuple(scopes[:len(dut)]) != dut:
                continue
            prefix = ".".join(scopes[len(dut):])
            full = f"{prefix}.{name}" if prefix else name
            variables.setdefault(ident, []).append((width, bit_names(full, width, bounds)))
    if not variables:
        raise FlowError(f"the VCD has no variable under {'.'.join(dut)}")
    return " ".join(timescale.group(1).split()), variables, body


def vcd_ident(number):
    chars = []
    while True:
        number, digit = divmod(number, 94)
        chars.append(chr(33 + digit))
        if number == 0:
            return "".join(chars)


def translate_vcd(text, dut, pins, feeds, scope):
    """Rewrite a VCD of the RTL onto the netlist's pins, one bit a variable."""
    timescale, variables, body = read_vcd(text, dut)

    # Bus indices of the netlist, to skip vectors that synthesis re-encoded
    indices = {}
    for net in pins:
        match = re.fullmatch(r"(.+)\[(\d+)\]", net)
        if match:
            indices.setdefault(match.group(1), set()).add(int(match.group(2)))

    # Name every pin of each RTL net, and of the nets behind its buffers
    bit_ident = {}
    pin_ident = {}
    for ident, declarations in variables.items():
        for width, names in declarations:
            bits = [re.fullmatch(r"(.+)\[(\d+)\]", name) for name in names]
            if all(bits) and width > 1:
                base = bits[0].group(1)
                if not indices.get(base, set()) <= {int(bit.group(2)) for bit in bits}:
                    continue
            for position, net in enumerate(names):
                targets = []
                seen = set()
                while net is not None and net in pins and net not in seen:
                    seen.add(net)
                    targets.extend(pins[net])
                    net = feeds.get(net)
                fresh = [pin for pin in targets if pin not in pin_ident]
                if not fresh:
                    continue
                key = (ident, position)
                if key not in bit_ident:
                    bit_ident[key] = vcd_ident(len(bit_ident))
                for pin in fresh:
                    pin_ident[pin] = bit_ident[key]
    if not pin_ident:
        raise FlowError("no RTL signal of the VCD names a net of the netlist")

    # Header, with each instance as a scope of its own
    lines = [f"$timescale {timescale} $end", f"$scope module {scope} $end"]
    by_instance = {}
    for pin, ident in sorted(pin_ident.items()):
        instance, _, port = pin.rpartition("/")
        by_instance.setdefault(instance, []).append((port, ident))
    for instance, entries in by_instance.items():
        if instance:
            lines.append(f"$scope module {instance} $end")
        lines.extend(f"$var wire 1 {ident} {port} $end" for port, ident in entries)
        if instance:
            lines.append("$upscope $end")
    lines += ["$upscope $end", "$enddefinitions $end"]

    # Value changes, split into bits
    widths = {ident: declarations[0][0] for ident, declarations in variables.items()}
    last = {}
    for token_line in body.splitlines():
        token_line = token_line.strip()
        if not token_line or token_line.startswith("$"):
            continue
        if token_line.startswith("#"):
            lines.append(token_line)
            continue
        if token_line[0] in "bB":
            value, _, ident = token_line[1:].partition(" ")
            ident = ident.strip()
        elif token_line[0] in "rR":
            continue
        else:
            value, ident = token_line[0], token_line[1:]
        if ident not in widths:
            continue
        width = widths[ident]
        value = value.lower()
        if len(value) < width:
            value = ("0" if value[0] == "1" else value[0]) * (width - len(value)) + value
        for position, bit in enumerate(value[-width:]):
            new = bit_ident.get((ident, position))
            if new is not None and last.get(new) != bit:
                last[new] = bit
                lines.append(f"{bit}{new}")
    if not any(line.startswith("#") for line in lines):
        raise FlowError("the VCD has no time steps")
    return "\n".join(lines) + "\n", len(pin_ident)


# Steps

def run(command, log, env=None, cwd=ROOT):
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} failed with exit code {result.returncode} (log {log}):\n"
                        + "\n".join(tail))
    return log.read_text(errors="replace")


def read_path(path, what):
    if not path.is_file():
        raise FlowError(f"no {what} at {path}")
    return path


def read(path, what):
    return read_path(path, what).read_text(errors="replace")


def check_tools():
    for tool in ("make", "openroad", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an ORFS flow directory")
    platform = Path(flow_home) / "platforms" / PLATFORM
    if not platform.is_dir():
        raise FlowError(f"no {PLATFORM} platform under {flow_home}")
    return Path(flow_home), platform


def run_flow(flow_home):
    say("running the stock ORFS flow from synthesis to the final report (one thread)")
    shutil.rmtree(WORK, ignore_errors=True)
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={DESIGN_CONFIG}",
         f"WORK_HOME={WORK}", "NUM_CORES=1", "finish"], BUILD / "orfs.log")
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    return results, reports, logs


def route_violations(reports, logs):
    drc = count_route_drc(read(reports / "5_route_drc.rpt", "detailed routing DRC report"),
                          read(logs / "5_2_route.log", "detailed routing log"))
    final = parse_final_counts(read(reports / "6_finish.rpt", "final report"))
    say(f"detailed routing DRC violations: {drc}")
    for name, count in final.items():
        say(f"final report, {name} violations: {count}")
    return drc + sum(final.values())


def sign_off_timing(platform, results):
    say("timing the routed design at the slow and fast libraries with 5% derates")
    env = dict(os.environ,
               SLOW_LIB=str(platform / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"),
               FAST_LIB=str(platform / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"),
               ROUTED_ODB=str(read_path(results / "6_final.odb", "routed database")),
               ROUTED_SPEF=str(read_path(results / "6_final.spef", "routed extraction")),
               CAL_CTRL_SDC=str(SDC))
    text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING_TCL)],
               BUILD / "timing.log", env)
    slacks = parse_slacks(text)
    for (check, corner), value in sorted(slacks.items()):
        say(f"{check} slack at {corner}: {value:.3f} ns")
    return worst_slacks(slacks)


def simulate_activity():
    say("simulating one calibration in Icarus for its switching activity")
    ACTIVITY.mkdir(parents=True, exist_ok=True)
    image = ACTIVITY / "cal_ctrl_activity.vvp"
    vcd = ACTIVITY / "cal_ctrl_rtl.vcd"
    run(["iverilog", "-g2012", "-Wall", "-s", ACTIVITY_TOP, "-o", str(image)]
        + [str(ROOT / source) for source in ACTIVITY_SOURCES], ACTIVITY / "iverilog.log")
    text = run(["vvp", "-n", str(image), f"+vcd={vcd}"], ACTIVITY / "vvp.log")
    for line in text.splitlines():
        if line.startswith("activity:"):
            say(line)
    return read_path(vcd, "activity VCD")


def netlist_vcd(platform, results, rtl_vcd):
    say("mapping the RTL signals of the VCD onto the routed netlist's pins")
    outputs, buffers = liberty_cells(read(platform / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
                                          "typical Liberty"))
    ports, instances = parse_netlist(read(results / "6_final.v", "routed netlist"))
    pins, feeds = net_pins(ports, instances, outputs, buffers)
    text, mapped = translate_vcd(rtl_vcd.read_text(), ACTIVITY_DUT, pins, feeds, DESIGN)
    path = ACTIVITY / "cal_ctrl_netlist.vcd"
    path.write_text(text)
    say(f"{mapped} netlist pins take their activity from RTL signals")
    return path


def routed_power(platform, results, vcd):
    say("power of the routed design at the typical library and 250 MHz")
    env = dict(os.environ,
               TYP_LIB=str(platform / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"),
               ROUTED_ODB=str(read_path(results / "6_final.odb", "routed database")),
               ROUTED_SPEF=str(read_path(results / "6_final.spef", "routed extraction")),
               CAL_CTRL_SDC=str(SDC), ACTIVITY_VCD=str(vcd), ACTIVITY_SCOPE=DESIGN)
    text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(POWER_TCL)],
               BUILD / "power.log", env)
    groups = parse_power(text)
    annotated, total = parse_annotation(text)
    return groups, annotated, total


def main():
    try:
        flow_home, platform = check_tools()
        BUILD.mkdir(parents=True, exist_ok=True)
        results, reports, logs = run_flow(flow_home)
        violations = route_violations(reports, logs)
        setup, hold = sign_off_timing(platform, results)
        vcd = netlist_vcd(platform, results, simulate_activity())
        groups, annotated, total = routed_power(platform, results, vcd)
    except FlowError as error:
        print(f"flow: FAIL: {error}", flush=True)
        return 1

    for name in ("Sequential", "Combinational", "Clock"):
        say(f"{name.lower()} power: {groups[name] * 1e3:.3f} mW")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    print(f"power_mw = {groups['Total'] * 1e3:.3f}")
    print(f"annotated_pins_pct = {100.0 * annotated / total:.1f}")
    say(f"{annotated} of {total} pins annotated from the calibration's VCD")
    return 0


if __name__ == "__main__":
    sys.exit(main())
