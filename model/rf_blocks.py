"""Two-port block runs of the signal path"""

import re
from pathlib import Path

import numpy as np

from model import rundir

CODES = 32
BAND = (17.7e9, 21.2e9, 36)
PILOT = 19e9
Z0 = 50.0

# Path of the analog top: its nodes in order, the blocks between them and the
# parts that hang on each node
INPUT_SERIES = ["xcin", "xlg"]
STAGE1 = "xs1"
DEGENERATION = "xls1"
STAGE2 = "xs2"
BUFFER = "xbuf"
DETECTOR = "xdet"
DETECTOR_LOAD = "xldet"
SHUNTS = {"drain1": ["xld1"], "drain2": ["xld2", "xrd2", "cw_drain2"], "rf_out": ["cw_out"]}
PATH_NODES = ["rf_in", "lg_in", "gate1", "src1", "drain1", "drain2", "rf_out"]
GROUNDS = {"vdd", "vss", "0"}
KNOWN = set(INPUT_SERIES) | {STAGE1, DEGENERATION, STAGE2, BUFFER, DETECTOR} | {
    name for names in SHUNTS.values() for name in names}

# Passives of the path, each measured as a one-port
PASSIVES = INPUT_SERIES + [name for names in SHUNTS.values() for name in names]
PASSIVES_A_DECK = 4


class BlockError(Exception):
    pass


def top_elements(text):
    """Element lines of the vga_top subcircuit, keyed by instance name, continuations joined."""
    body = []
    inside = False
    subckt_line = False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.lower().startswith(".subckt vga_top"):
            inside = True
            subckt_line = True
            continue
        if subckt_line and stripped.startswith("+"):
            continue
        subckt_line = False
        if stripped.lower().startswith(".ends"):
            inside = False
            continue
        if not inside or not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not body:
                raise BlockError("continuation line before any element of vga_top")
            body[-1] += " " + stripped[1:].strip()
        else:
            body.append(stripped.split("$")[0].strip())
    elements = {}
    for line in body:
        fields = line.split()
        elements[fields[0].lower()] = fields
    return elements


def element_nodes(fields):
    """Nodes of an element line: two for R, C and L, all but the last field for a subcircuit."""
    kind = fields[0][0].lower()
    if kind in "rcl":
        return fields[1:3]
    if kind == "x":
        nodes = [field for field in fields[1:] if "=" not in field]
        return nodes[:-1]
    raise BlockError(f"element {fields[0]} of vga_top is of a kind the model does not place")


def check_path(elements):
    """Every element on a path node must be one that the cascade places."""
    for name, fields in elements.items():
        if name in KNOWN or name == DETECTOR_LOAD:
            continue
        touched = [node for node in element_nodes(fields) if node in PATH_NODES]
        if touched:
            raise BlockError(f"{name} on {', '.join(touched)} is not placed by the model's cascade")
    for name in KNOWN | {DETECTOR_LOAD}:
        if name not in elements:
            raise BlockError(f"vga_top has no {name}")


def renamed(fields, mapping, name=None):
    """An element line with its nodes renamed, for a fixture."""
    nodes = element_nodes(fields)
    out = [name or fields[0]]
    for index, field in enumerate(fields[1:]):
        if index < len(nodes):
            out.append(mapping.get(field, field))
        else:
            out.append(field)
    return " ".join(out)


def feeds(elements, node, fixture_node, tag):
    """DC feed of a fixture node: copies of the parts that tie the node to vdd, behind 1 H."""
    lines = []
    for name in SHUNTS.get(node, []):
        fields = elements[name]
        nodes = element_nodes(fields)
        if "vdd" in nodes:
            mapping = {node: f"feed_{tag}", "vss": "0"}
            lines.append(renamed(fields, mapping, f"{fields[0]}_feed_{tag}"))
    if lines:
        lines.append(f"lfeed_{tag} feed_{tag} {fixture_node} 1")
    return lines


def port(number, node, blocked):
    """A 50 ohm port, behind a 1 F DC block where the node sits at a bias."""
    if blocked:
        return [f"vport{number} port{number} 0 dc 0 ac 1 portnum {number} z0 {Z0:g}",
                f"cblock{number} port{number} {node} 1"]
    return [f"vport{number} {node} 0 dc 0 ac 1 portnum {number} z0 {Z0:g}"]


def header_lines(title):
    return [title, ".include header.spice", ".include cells.spice",
            f".include {rundir.ROOT / 'spice/ind_q10.spice'}", "",
            "vdd vdd 0 {vdd}", "xbias vb1 vb2 vcas vbsf vbdrv vbdet vdd 0 bias_cgm", ""]


def sweep():
    start, stop, points = BAND
    return f"sp lin {points} {start:g} {stop:g}"


def static_deck(elements):
    """Buffer and detector input, in one S-parameter run."""
    lines = header_lines("* omesteer model: buffer and detector input")

    # buffer from the stage-2 drain to the output
    lines += ["* buffer"]
    lines += feeds(elements, "drain2", "buffer_in", "buffer")
    lines.append(renamed(elements[BUFFER], {"drain2": "buffer_in", "rf_out": "buffer_out", "vss": "0"}))
    lines += port(1, "buffer_in", True) + port(2, "buffer_out", False) + [""]

    # detector input with its driver load
    lines += ["* detector input"]
    mapping = {"rf_out": "detector_in", "ldet": "detector_ld", "det": "detector_det",
               "rep": "detector_rep", "vss": "0"}
    lines.append(renamed(elements[DETECTOR], mapping))
    lines.append(renamed(elements[DETECTOR_LOAD], mapping))
    lines += port(3, "detector_in", False) + [""]

    vectors = ["s_1_1", "s_1_2", "s_2_1", "s_2_2", "s_3_3"]
    lines += [".control", "set wr_singlescale", "op", sweep(),
              f"wrdata static.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def passive_deck(elements, names, data):
    """Passives of the path, each as a one-port from its node to AC ground.

    ngspice's S-parameter run grows about tenfold in time with each port above seven, so
    the passives are split over decks of a few ports each.
    """
    lines = header_lines("* omesteer model: passives of the path")
    for number, name in enumerate(names, start=1):
        fields = elements[name]
        nodes = element_nodes(fields)
        signal = [node for node in nodes if node not in GROUNDS]
        mapping = {node: "0" for node in nodes if node in GROUNDS}
        mapping[signal[0]] = f"passive{number}"
        for node in signal[1:]:
            mapping[node] = "0"
        lines.append(renamed(fields, mapping, f"{fields[0]}_port"))
        lines += port(number, f"passive{number}", False)
    vectors = [f"s_{number}_{number}" for number in range(1, len(names) + 1)]
    lines += ["", ".control", "set wr_singlescale", "op", sweep(),
              f"wrdata {data} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def stage_deck(elements):
    """Both steering stages as two-ports at every code, 32 S-parameter runs."""
    lines = header_lines("* omesteer model: steering stages at every code")
    lines += [f"vcode{bit} code{bit} 0 dc 0" for bit in range(5)] + [""]

    # stage 1 with its source inductor
    lines += ["* stage 1"]
    mapping = {"gate1": "stage1_in", "src1": "stage1_src", "drain1": "stage1_out", "vss": "0"}
    mapping.update({f"code1_{bit}": f"code{bit}" for bit in range(5)})
    lines.append(renamed(elements[STAGE1], mapping))
    lines.append(renamed(elements[DEGENERATION], mapping))
    lines += feeds(elements, "drain1", "stage1_out", "stage1")
    lines += port(1, "stage1_in", True) + port(2, "stage1_out", True) + [""]

    # stage 2
    lines += ["* stage 2"]
    mapping = {"drain1": "stage2_in", "drain2": "stage2_out", "vss": "0"}
    mapping.update({f"code2_{bit}": f"code{bit}" for bit in range(5)})
    lines.append(renamed(elements[STAGE2], mapping))
    lines += feeds(elements, "drain1", "stage2_in", "stage2in")
    lines += feeds(elements, "drain2", "stage2_out", "stage2out")
    lines += port(3, "stage2_in", True) + port(4, "stage2_out", True) + [""]

    vectors = [f"s_{row}_{column}" for row in (1, 2) for column in (1, 2)]
    vectors += [f"s_{row}_{column}" for row in (3, 4) for column in (3, 4)]
    codes = " ".join(str(code) for code in range(CODES))
    lines += [".control", "set wr_singlescale", "set appendwrite", "shell rm -f stages.txt",
              "op", "let vhigh = v(vdd)", "set vh = \"$&vhigh\"",
              f"foreach code {codes}"]
    for bit in range(5):
        lines.append(f"  let b{bit} = $vh * (floor($code/{2 ** bit}) % 2)")
        lines.append(f"  alter vcode{bit} dc = b{bit}")
    lines += [f"  {sweep()}", "  let code = 0 * real(frequency) + $code",
              f"  wrdata stages.txt code {' '.join(vectors)}", "  destroy", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def read_columns(path, vectors, extra=0):
    """Frequency and complex columns of a wrdata file in the order of vectors."""
    rows = rundir.read_numbers(path, BlockError)
    table = np.array(rows)
    width = 1 + extra + 2 * len(vectors)
    if table.shape[1] != width:
        raise BlockError(f"{path} has {table.shape[1]} columns, not {width}")
    if not np.all(np.isfinite(table)):
        raise BlockError(f"{path} holds a value that is not a number")
    return table


def band():
    start, stop, points = BAND
    return np.linspace(start, stop, points)


def check_frequency(path, frequency):
    expected = band()
    if frequency.size != expected.size or np.max(np.abs(frequency - expected)) > 1e3:
        raise BlockError(f"{path} does not hold the band of {expected.size} points")


def parse_static(path, vectors):
    """Buffer two-port and detector input, S-parameters against 50 ohm."""
    table = read_columns(path, vectors)
    frequency = table[:, 0]
    check_frequency(path, frequency)
    values = table[:, 1::2] + 1j * table[:, 2::2]
    column = {name: values[:, index] for index, name in enumerate(vectors)}
    buffer = np.stack([np.stack([column["s_1_1"], column["s_1_2"]], -1),
                       np.stack([column["s_2_1"], column["s_2_2"]], -1)], -2)
    return frequency, buffer, column["s_3_3"]


def parse_passives(path, vectors, names):
    """Reflection of each passive's one-port."""
    table = read_columns(path, vectors)
    check_frequency(path, table[:, 0])
    return {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index, name in enumerate(names)}


def parse_stages(path, vectors):
    """S-parameters of each stage at each code, [code, frequency, 2, 2]."""
    table = read_columns(path, vectors, extra=1)
    code = table[:, 1]
    if np.any(code != np.round(code)):
        raise BlockError(f"{path} has a code that is not a whole number")
    code = code.astype(int)
    frequency = band()
    points = frequency.size
    if table.shape[0] != CODES * points:
        raise BlockError(f"{path} has {table.shape[0]} rows, not {CODES} codes of {points} frequencies")
    stages = []
    for first in (0, 4):
        matrix = np.empty((CODES, points, 2, 2), dtype=complex)
        for index, (row, column) in enumerate(((0, 0), (0, 1), (1, 0), (1, 1))):
            real = table[:, 2 + 2 * (first + index)]
            imaginary = table[:, 3 + 2 * (first + index)]
            matrix[:, :, row, column] = (real + 1j * imaginary).reshape(CODES, points)
        stages.append(matrix)
    order = code.reshape(CODES, points)
    if np.any(order != np.arange(CODES)[:, np.newaxis]):
        raise BlockError(f"{path} does not hold codes 0 to {CODES - 1} in order")
    for code_rows in table[:, 0].reshape(CODES, points):
        check_frequency(path, code_rows)
    return frequency, stages[0], stages[1]


def measure(folder):
    """Run the block decks in a prepared folder and return the blocks of the cascade."""
    folder = Path(folder)
    elements = top_elements((folder / "vga_top.spice").read_text())
    check_path(elements)

    deck, vectors = static_deck(elements)
    (folder / "rf_static.sp").write_text(deck)
    rundir.ngspice(folder, "rf_static.sp")
    frequency, buffer, detector = parse_static(folder / "static.txt", vectors)
    ports = {"detector": detector}

    for part, start in enumerate(range(0, len(PASSIVES), PASSIVES_A_DECK)):
        names = PASSIVES[start:start + PASSIVES_A_DECK]
        deck, vectors = passive_deck(elements, names, f"passives{part}.txt")
        (folder / f"rf_passives{part}.sp").write_text(deck)
        rundir.ngspice(folder, f"rf_passives{part}.sp")
        ports.update(parse_passives(folder / f"passives{part}.txt", vectors, names))

    deck, vectors = stage_deck(elements)
    (folder / "rf_stages.sp").write_text(deck)
    rundir.ngspice(folder, "rf_stages.sp")
    _, stage1, stage2 = parse_stages(folder / "stages.txt", vectors)
    return {"frequency": frequency, "stage1": stage1, "stage2": stage2, "buffer": buffer, "ports": ports}


# Noise of the three sections, each from a noiseless 50 ohm source into a noiseless 50 ohm load
BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_deck(elements):
    """Noise of each section of the path: the input network, stage 1 and its tank; stage 2
    and its tank; the buffer with the output node's loads. Stage 1 and stage 2 at every code."""
    lines = header_lines("* omesteer model: noise of the path sections")
    lines += [f"vcode{bit} code{bit} 0 dc 0" for bit in range(5)] + [""]

    # input network, stage 1 and its tank
    mapping = {"rf_in": "input_in", "gate1": "input_gate", "src1": "input_src", "drain1": "input_out",
               "lg_in": "input_lg", "vss": "0"}
    mapping.update({f"code1_{bit}": f"code{bit}" for bit in range(5)})
    lines += ["* input section", "vinput input_source 0 dc 0 ac 1",
              "rinput input_source input_in 50 noisy=0"]
    for name in INPUT_SERIES + [STAGE1, DEGENERATION] + SHUNTS["drain1"]:
        lines.append(renamed(elements[name], mapping, f"{elements[name][0]}_input"))
    lines += ["cinput_load input_out input_load 1", "rinput_load input_load 0 50 noisy=0", ""]

    # stage 2 and its tank
    mapping = {"drain1": "middle_in", "drain2": "middle_out", "vss": "0"}
    mapping.update({f"code2_{bit}": f"code{bit}" for bit in range(5)})
    lines += ["* middle section", "vmiddle middle_source 0 dc 0 ac 1",
              "rmiddle middle_source middle_feed 50 noisy=0", "cmiddle middle_feed middle_in 1",
              "lmiddle_bias vdd middle_in 1"]
    for name in [STAGE2] + SHUNTS["drain2"]:
        lines.append(renamed(elements[name], mapping, f"{elements[name][0]}_middle"))
    lines += ["cmiddle_load middle_out middle_load 1", "rmiddle_load middle_load 0 50 noisy=0", ""]

    # buffer with the loads of the output node
    mapping = {"drain2": "output_in", "rf_out": "output_out", "ldet": "output_ld", "det": "output_det",
               "rep": "output_rep", "vss": "0"}
    lines += ["* output section", "voutput output_source 0 dc 0 ac 1",
              "routput output_source output_feed 50 noisy=0", "coutput output_feed output_in 1"]
    lines += feeds(elements, "drain2", "output_in", "output")
    for name in [BUFFER, DETECTOR, DETECTOR_LOAD] + SHUNTS["rf_out"]:
        lines.append(renamed(elements[name], mapping, f"{elements[name][0]}_output"))
    lines += ["routput_load output_out 0 50 noisy=0", ""]

    start, stop, points = BAND
    sweep_noise = f"lin {points} {start:g} {stop:g}"
    codes = " ".join(str(code) for code in range(CODES))
    lines += [".options sparse", ".control", "set wr_singlescale", "set appendwrite",
              "shell rm -f noise_input.txt noise_middle.txt noise_output.txt",
              "op", "let vhigh = v(vdd)", "set vh = \"$&vhigh\"",
              f"noise v(output_out) voutput {sweep_noise}", "setplot noise1",
              "wrdata noise_output.txt inoise_spectrum", "destroy all",
              f"foreach code {codes}"]
    for bit in range(5):
        lines.append(f"  let b{bit} = $vh * (floor($code/{2 ** bit}) % 2)")
        lines.append(f"  alter vcode{bit} dc = b{bit}")
    for section in ("input", "middle"):
        lines += [f"  noise v({section}_out) v{section} {sweep_noise}", "  setplot noise1",
                  f"  wrdata noise_{section}.txt inoise_spectrum", "  destroy all"]
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_noise(path, runs):
    """Noise factor from a noiseless 50 ohm source, [run, frequency]."""
    rows = rundir.read_numbers(path, BlockError)
    table = np.array(rows)
    points = band().size
    if table.ndim != 2 or table.shape != (runs * points, 2):
        raise BlockError(f"{path} holds {table.shape}, not {runs} runs of {points} frequencies")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1] < 0):
        raise BlockError(f"{path} holds a value that is not a noise density")
    for run in range(runs):
        check_frequency(path, table[run * points:(run + 1) * points, 0])
    added = table[:, 1] ** 2
    return (1 + added / (4 * BOLTZMANN * T0 * Z0)).reshape(runs, points)


def measure_noise(folder):
    """Noise factor of each section: input and middle at every code, output once."""
    folder = Path(folder)
    elements = top_elements((folder / "vga_top.spice").read_text())
    (folder / "rf_noise.sp").write_text(noise_deck(elements))
    rundir.ngspice(folder, "rf_noise.sp")
    return {"input": parse_noise(folder / "noise_input.txt", CODES),
            "middle": parse_noise(folder / "noise_middle.txt", CODES),
            "output": parse_noise(folder / "noise_output.txt", 1)[0]}
