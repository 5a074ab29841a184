import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if line.startswith("X") and words[5] in merge_fingers.TRANSISTORS:
            found[words[0]] = (words[1:5], {key: float(value) for key, value in
                                            (word.split("=") for word in words[6:])})
    return found


def test_fingers_join_with_their_areas_on_their_own_nodes():
    out, fingers, count = merge_fingers.merge(CASE.read_text().splitlines(keepends=True))
    assert (fingers, count) == (6, 3)
    merged = devices(out)
    nodes, sizes = merged["X0"]
    assert nodes == ["a", "g", "tail", "vdd"]
    # a carries 0.5 + 0.5 + 0.5 um2, tail 1 + 1 + 0.25 um2
    assert sizes == {"ad": 1.5, "pd": 9.0, "as": 2.25, "ps": 14.0, "w": 6.0, "l": 0.5, "nf": 3.0}
    assert merged["X3"][1]["w"] == 2.0 and merged["X3"][1]["nf"] == 2.0
    # a finger of another width stays a device of its own
    assert merged["X5"][1]["w"] == 0.5 and merged["X5"][1]["nf"] == 1.0


def test_everything_else_is_kept():
    out, _, _ = merge_fingers.merge(CASE.read_text().splitlines(keepends=True))
    text = "".join(out)
    assert "X6 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in text and "Cw0 a b 1e-15" in text
    assert text.count("\n") == CASE.read_text().count("\n") - 3


@pytest.mark.parametrize("line", [
    "X9 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15 m=2",
    "X9 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1",
    "X9 a g b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15",
    "X9 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15 nf=2",
])
def test_an_unexpected_device_line_fails(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([line + "\n"])


def test_the_command_fails_on_a_netlist_without_transistors(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty a b\nC1 a b 1f\n.ends empty\n")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(source),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1 and "no transistor" in result.stderr
