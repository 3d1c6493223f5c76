import subprocess
import sys
from pathlib import Path

import pytest

from merge_fingers import NetlistError, merge

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "merge_fingers.py"


def netlist(*devices):
    body = "\n".join(devices)
    return f"* cell\n.subckt cell a b g h vss\n{body}\nCw0 a vss 1.5e-15\nX9 a b cap_cmim l=2u w=2u\n.ends cell\n"


def mos_lines(text):
    return [line for line in text.splitlines() if "sg13_lv_nmos" in line]


def parameters(line):
    return dict(token.split("=") for token in line.split() if "=" in token)


def test_two_fingers_one_swapped():
    text = netlist(
        "X1 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0",
        "X2 b g a vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.3p ps=3.1u w=2u l=0.13u pre_layout=0",
    )
    print("merging two fingers, the second with drain and source swapped")
    lines = mos_lines(merge(text))
    assert len(lines) == 1
    assert lines[0].split()[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    values = parameters(lines[0])
    assert values["m"] == "2"
    assert 2 * float(values["ad"]) == pytest.approx(0.68e-12)
    assert 2 * float(values["as"]) == pytest.approx(0.88e-12)
    assert 2 * float(values["pd"]) == pytest.approx(5.48e-6)
    assert 2 * float(values["ps"]) == pytest.approx(5.88e-6)
    assert values["w"] == "2u"
    assert values["l"] == "0.13u"
    assert values["pre_layout"] == "0"
    assert "ng" not in values


def test_copies_add_up():
    text = netlist(*[f"X{n} a g b vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=2u l=0.13u" for n in range(3)],
                   "X7 a g b vss sg13_lv_nmos ad=4p pd=1u as=2p ps=2u w=2u l=0.13u m=2")
    values = parameters(mos_lines(merge(text))[0])
    assert values["m"] == "5"
    assert 5 * float(values["ad"]) == pytest.approx(11e-12)
    assert 5 * float(values["as"]) == pytest.approx(10e-12)


def test_other_elements_kept():
    text = netlist("X1 a g b vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=2u l=0.13u")
    merged = merge(text)
    assert "Cw0 a vss 1.5e-15" in merged
    assert "X9 a b cap_cmim l=2u w=2u" in merged
    assert merged.splitlines()[1] == ".subckt cell a b g h vss"
    assert merged.splitlines()[-1] == ".ends cell"


@pytest.mark.parametrize("second", [
    "X2 a h b vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=2u l=0.13u",
    "X2 a g b vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=2u l=0.26u",
    "X2 a g b a sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=2u l=0.13u",
    "X2 a g vss vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=2u l=0.13u",
    "X2 a g b vss sg13_lv_pmos ad=1p pd=1u as=2p ps=2u w=2u l=0.13u",
    "X2 a g b vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=1u l=0.13u",
    "X2 a g b vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=4u ng=2 l=0.13u",
])
def test_fingers_that_stay_apart(second):
    text = netlist("X1 a g b vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=2u l=0.13u", second)
    print(f"keeping apart: {second}")
    merged = merge(text)
    devices = [line for line in merged.splitlines() if "sg13_lv_" in line]
    assert len(devices) == 2
    assert all(parameters(line)["m"] == "1" for line in devices)


def test_finger_with_kit_areas_kept():
    # as = 0 lets the kit compute the areas of the finger, so it is not summed
    zero = "X2 a g b vss sg13_lv_nmos ad=1p pd=1u as=0 ps=0 w=2u l=0.13u"
    text = netlist("X1 a g b vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=2u l=0.13u", zero)
    assert zero in merge(text)


@pytest.mark.parametrize("line", [
    "X1 a g b sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=2u l=0.13u",
    "X1 a g b vss sg13_lv_nmos ad=1p pd=1u as=2p w=2u l=0.13u",
    "X1 a g b vss sg13_lv_nmos ad=1p pd=1u as=2x ps=2u w=2u l=0.13u",
    "M1 a g b vss nmos w=2u l=0.13u",
    "garbage",
])
def test_garbled_lines_fail(line):
    print(f"refusing: {line}")
    with pytest.raises(NetlistError):
        merge(netlist(line))


def test_no_subcircuit_fails():
    with pytest.raises(NetlistError):
        merge("")
    with pytest.raises(NetlistError):
        merge(".subckt cell a vss\nX1 a a a vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=2u l=0.13u\n")


def test_command_line(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(netlist(
        "X1 a g b vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=2u l=0.13u",
        "X2 b g a vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=2u l=0.13u",
    ))
    output = tmp_path / "merged" / "cell.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(output)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "2 MOS fingers into 1 devices" in result.stdout
    assert len(mos_lines(output.read_text())) == 1


def test_command_line_missing_or_garbled_input(tmp_path):
    output = tmp_path / "cell.spice"
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(output)],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(netlist("X1 a g b sg13_lv_nmos w=2u l=0.13u"))
    result = subprocess.run([sys.executable, str(SCRIPT), str(garbled), str(output)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "unparsed device line" in result.stderr
    assert not output.exists()
