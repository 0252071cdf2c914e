import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* three fingers of one device, the middle one drawn the other way round
.subckt cell a g b vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.1 ps=0.9 w=1 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.9 as=0.1 ps=0.9 w=1 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.9 as=0.2 ps=1.8 w=1 l=0.5
X3 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.9 as=0.1 ps=0.9 w=1 l=0.5
X4 a b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
C0 a vss 1.5f
.ends
"""


def devices(text):
    return [merge_fingers.parse_device(line) for line in text if line.startswith("X")]


def test_parallel_fingers_join_with_their_areas_summed():
    text, count = merge_fingers.merge(NETLIST.splitlines())
    assert count == 2
    joined = [d for d in devices(text) if d[2].get("m") == "3"]
    assert len(joined) == 1
    name, nets, params = joined[0]
    assert nets[:4] == ["a", "g", "b", "vss"]
    # areas a finger: drain (a) 0.2 + 0.1 + 0.1, source (b) 0.1 + 0.1 + 0.2, divided by three
    assert float(params["ad"]) * 3 == pytest.approx(0.4)
    assert float(params["as"]) * 3 == pytest.approx(0.4)
    assert float(params["pd"]) * 3 == pytest.approx(3.6)
    assert (params["w"], params["l"]) == ("1", "0.5")
    # the kit scales the mismatch draw by 1/sqrt(l*w*mult)
    assert params["mult"] == "3"


def test_other_lines_are_kept():
    text, _ = merge_fingers.merge(NETLIST.splitlines())
    assert "X4 a b sky130_fd_pr__cap_mim_m3_1 l=6 w=6" in text
    assert "C0 a vss 1.5f" in text
    single = [d for d in devices(text) if d[1][2] == "vss" and "fet" in d[1][4]]
    assert len(single) == 1 and "m" not in single[0][2]


def test_different_gate_length_stays_apart():
    lines = NETLIST.replace("X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.9 as=0.2 ps=1.8 w=1 l=0.5",
                            "X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.9 as=0.2 ps=1.8 w=1 l=0.6").splitlines()
    _, count = merge_fingers.merge(lines)
    assert count == 3


def test_netlist_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge_fingers.main(str(source), str(tmp_path / "out.spice"))
