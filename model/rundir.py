"""Run folder of the model's block runs"""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
CELL_FILES = re.compile(r"^\.include\s+(\S+)\.spice\s*$", re.IGNORECASE)


class RunError(Exception):
    pass


def analog_top(cells):
    """vga_top with the listed cells left to the sign-off netlist."""
    lines = []
    for line in (ROOT / "spice/vga_top.spice").read_text().splitlines():
        match = CELL_FILES.match(line.strip())
        if match and match.group(1) in cells:
            continue
        if match:
            line = f".include {ROOT / 'spice' / (match.group(1) + '.spice')}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def without_latch(top):
    """The analog top without its StrongARM, for runs that look only at rf_out."""
    lines = [line for line in top.splitlines()
             if not (line.lower().startswith("x") and line.split("$")[0].split()[-1:] == ["strongarm"])]
    if len(lines) != len(top.splitlines()) - 1:
        raise RunError("the analog top has no single StrongARM instance to leave out")
    return "\n".join(lines) + "\n"


def listed_cells(netlist):
    return {match.group(1) for match in re.finditer(r"^\.subckt\s+(\S+)", netlist, re.IGNORECASE | re.MULTILINE)}


def prepare(folder, header, netlist):
    """Fill a run folder with the corner header, the cells, the analog top and a start-up file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source in (header, netlist):
        if not Path(source).is_file():
            raise RunError(f"{source} is missing")
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if Path(source).resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)
    cells = listed_cells(Path(netlist).read_text())
    if "vga_top" in cells:
        raise RunError("the analog top must not be a listed cell")
    top = analog_top(cells)
    (folder / "vga_top.spice").write_text(top)
    (folder / "vga_top_rf.spice").write_text(without_latch(top))
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {KIT / 'libs.tech/ngspice/osdi' / name}" for name in OSDI]
    init.append(f"setcs sourcepath = ( $sourcepath {KIT / 'libs.ref/sg13g2_stdcell/spice'} )")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    return folder


def from_environment(folder=None):
    """Prepare the sign-off's run folder from $SIGNOFF_DIR, $SIGNOFF_HEADER and $SIGNOFF_NETLIST."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set")
    return prepare(folder or os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def read_numbers(path, error):
    """Rows of numbers of a data file; a missing file or a word among them raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError as problem:
            raise error(f"{path} line {number} can't be read: {problem}") from problem
    if not rows:
        raise error(f"{path} holds no data")
    if len({len(row) for row in rows}) != 1:
        raise error(f"{path} has rows of different lengths")
    return rows


def ngspice(folder, deck):
    """Run one deck in batch mode and return its log; any error fails the run."""
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    print(f"model: ngspice {deck}", flush=True)
    result = subprocess.run(["ngspice", "-b", "-o", log.name, Path(deck).name], cwd=folder,
                            capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0:
        raise RunError(f"ngspice {deck} exited with {result.returncode}: {text[-1500:]}{result.stderr[-500:]}")
    for marker in ("Error", "error:", "simulation(s) aborted", "Timestep too small"):
        if marker in text:
            raise RunError(f"ngspice {deck} reports '{marker}': see {log}")
    return text
