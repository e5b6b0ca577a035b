# ----------------------------------------------------------------------------
# test_fingers.py  --  finger merge on small made-up extractions
# ----------------------------------------------------------------------------

import pytest

from ourcolsd import fingers
from ourcolsd.wave import BadInput

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


def netlist(*lines):
    return "\n".join(["* made up", ".subckt blk A B C VSS VDD", *lines, ".ends blk"])


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            words = line.split()
            values = dict(word.split("=") for word in words[6:])
            found[tuple(words[1:6])] = {name: float(value) for name, value in values.items()}
    return found


def test_fingers_sum_with_drain_and_source_swapped():
    text, count, merged = fingers.merge(netlist(
        f"X0 A B VSS VSS {NFET} ad=1 pd=4 as=2 ps=6 w=3 l=0.5",
        f"X1 VSS B A VSS {NFET} ad=5 pd=12 as=7 ps=16 w=3 l=0.5",
        f"X2 A B VSS VSS {NFET} ad=1 pd=4 as=2 ps=6 w=3 l=0.5"))
    assert (count, merged) == (3, 1)
    (nets, values), = devices(text).items()
    # drain and source in name order: A before VSS
    assert nets == ("A", "B", "VSS", "VSS", NFET)
    assert values["w"] == pytest.approx(9)
    assert values["nf"] == 3
    assert values["l"] == pytest.approx(0.5)
    assert values["ad"] == pytest.approx(1 + 7 + 1)
    assert values["as"] == pytest.approx(2 + 5 + 2)
    assert values["pd"] == pytest.approx(4 + 16 + 4)
    assert values["ps"] == pytest.approx(6 + 12 + 6)


def test_other_length_gate_or_model_stay_apart():
    text, count, merged = fingers.merge(netlist(
        f"X0 A B VSS VSS {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
        f"X1 A B VSS VSS {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1",
        f"X2 A C VSS VSS {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
        f"X3 A B VDD VDD {PFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.5"))
    assert (count, merged) == (4, 4)
    assert all(values["nf"] == 1 for values in devices(text).values())


def test_capacitors_and_ports_pass_unchanged():
    text, _, _ = fingers.merge(netlist(
        f"X0 A B VSS VSS {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
        "X7 A VSS sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03",
        "C0 A VSS 1.5f"))
    lines = text.splitlines()
    assert ".subckt blk A B C VSS VDD" in lines
    assert "X7 A VSS sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03" in lines
    assert "C0 A VSS 1.5f" in lines
    assert lines[-1] == ".ends blk"


@pytest.mark.parametrize("text", [
    netlist(f"X0 A B VSS VSS {NFET} ad=1 pd=4 as=1 ps=4 w=two l=0.5"),
    netlist(f"X0 A B VSS VSS {NFET} ad=1 pd=4 as=1 ps=4 l=0.5"),
    netlist(f"X0 A B VSS VSS {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.5 nf=2"),
    netlist(f"X0 A B VSS VSS {NFET} ad=1 pd=4", "+ as=1 ps=4 w=2 l=0.5"),
    "\n".join([".subckt blk A", f"X0 A A A A {NFET} w=1 l=1"]),
    netlist("C0 A VSS 1f"),
    "",
])
def test_garbled_or_cut_netlist_fails(text):
    with pytest.raises(BadInput):
        fingers.merge(text)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert fingers.main(["fingers", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "fingers:" in capsys.readouterr().err
