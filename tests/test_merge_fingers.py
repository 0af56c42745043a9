import subprocess
import sys
from pathlib import Path

import pytest

LAYOUT = Path(__file__).parents[1] / "layout"
sys.path.append(str(LAYOUT))
import merge_fingers  # noqa: E402

CASE = Path(__file__).parent / "cases" / "merge_fingers.spice"


def merged(path=CASE):
    netlist = merge_fingers.read(path)
    return {line.split()[0]: line for line in merge_fingers.merge(netlist.elements)}


def values(line):
    return {key: float(value) for key, _, value in (word.partition("=") for word in line.split() if "=" in word)}


# known answer

def test_three_fingers_become_one_instance():
    lines = merged()
    assert "X2" not in lines and "X3" not in lines
    first = values(lines["X1"])
    assert first["m"] == 3 and first["mult"] == 3
    assert first["w"] == 6 and first["l"] == 0.35
    assert lines["X1"].split()[1:6] == ["D", "G", "S", "B", "sky130_fd_pr__pfet_01v8_lvt"]


def test_junctions_follow_their_net():
    first = values(merged()["X1"])
    # on D: 0.87 from X1 and X3, none from X2, whose D is its source
    assert first["ad"] * first["m"] == pytest.approx(1.74)
    assert first["as"] * first["m"] == pytest.approx(1.74 + 0.87 + 0.87)
    assert first["pd"] * first["m"] == pytest.approx(12.58)
    assert first["ps"] * first["m"] == pytest.approx(12.58 + 6.29 + 6.29)


def test_fingers_in_either_order(tmp_path):
    lines = CASE.read_text().splitlines()
    fingers = [n for n, line in enumerate(lines) if line.split()[0] in ("X1", "X2", "X3")]
    swapped = list(lines)
    swapped[fingers[0]], swapped[fingers[-1]] = lines[fingers[-1]], lines[fingers[0]]
    path = tmp_path / "swapped.spice"
    path.write_text("\n".join(swapped) + "\n")
    line = merged(path)["X3"]
    assert line.split()[1:5] == ["D", "G", "S", "B"]
    reordered, first = values(line), values(merged()["X1"])
    for key in ("ad", "as", "pd", "ps", "m"):
        assert reordered[key] == pytest.approx(first[key])


def test_shorted_dummies_merge_too():
    dummy = values(merged()["X10"])
    assert dummy["m"] == 2 and "X11" not in merged()


# devices that differ stay apart

@pytest.mark.parametrize("name", ["X4", "X5", "X6", "X7", "X8", "X9"])
def test_unlike_devices_stay_apart(name):
    original = next(line for line in CASE.read_text().splitlines() if line.split()[0] == name)
    assert merged()[name] == original


def test_capacitors_and_nets_are_kept(tmp_path):
    out = tmp_path / "pex" / "pair.spice"
    lines = merge_fingers.write(merge_fingers.read(CASE), out)
    assert [line for line in lines if line.startswith("C")] == [
        "Cw0 D S 1.5e-15", "Cw1 G B 2e-16", "Cw2 OUT VDD 3.3e-16"]
    assert merge_fingers.summary(lines) == (8, 3, pytest.approx(2.03e-15))
    text = out.read_text()
    assert text.startswith("* pair, extracted by hand\n") and text.rstrip().endswith(".ends pair")
    assert ".subckt pair D G S B OUT VDD" in text


# garbled or missing input

@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text.replace(".ends pair\n", ""),
    lambda text: text.replace(".subckt pair D G S B OUT VDD\n", ""),
    lambda text: text.replace("w=6 l=0.5", "w=6x l=0.5"),
    lambda text: text.replace("Cw1 G B 2e-16", "Cw1 G B"),
    lambda text: text.replace("l=18 w=18", "l=18 w="),
    lambda text: text.replace("X9 G VDD", "Q9 G VDD"),
    lambda text: text + "X12 D G S B sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35\n",
    lambda text: text.replace("X7 D G S B", ".subckt inner D G S B\nX7 D G S B"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("X")) + "\n",
])
def test_garbled_netlist_fails(tmp_path, edit):
    path = tmp_path / "garbled.spice"
    path.write_text(edit(CASE.read_text()))
    with pytest.raises(merge_fingers.Garbled):
        merge_fingers.read(path)


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(LAYOUT / "merge_fingers.py"), str(tmp_path / "none.spice"),
                           "--out", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and "no such netlist" in done.stderr
    assert not (tmp_path / "out.spice").exists()


def test_command_line(tmp_path):
    out = tmp_path / "pair.spice"
    done = subprocess.run([sys.executable, str(LAYOUT / "merge_fingers.py"), str(CASE), "--out", str(out)],
                          capture_output=True, text=True, check=True)
    assert "11 devices, 3 capacitors" in done.stdout and "8 devices, 3 capacitors" in done.stdout
