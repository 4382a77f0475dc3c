# Simulation netlister tests
import pytest

from cinch_tone.cells import netlist, schematic

BENCH = """** sch_path: /somewhere/tone.sch
**.subckt tone
xdut vdd clk en GND outp outn tonegen
Vvdd vdd GND pwl(0 0 0.2u {vdd})
.control
tran 0.1n 2.7u
.endc
**.ends

.subckt tonegen VDD CLK EN VSS OUTP OUTN
.ends
.end
"""


def test_bench_deck_keeps_the_testbench_only():
    deck = netlist.bench_deck(BENCH, "benches/tone.sch")
    lines = deck.splitlines()
    print(deck)
    assert lines[0] == "* tone testbench of tonegen, netlisted by xschem from benches/tone.sch"
    assert lines[1:-1] == BENCH.splitlines()[1:8]
    assert lines[-1] == ".end"
    assert ".subckt tonegen" not in deck


@pytest.mark.parametrize("text, message", [
    (BENCH.replace("**.ends", "** ends"), "no \\*\\*.ends"),
    (BENCH.replace("xdut ", "xother "), "no xdut"),
    ("", "no \\*\\*.ends"),
])
def test_bench_deck_refuses_a_broken_netlist(text, message):
    with pytest.raises(schematic.SchematicError, match=message):
        netlist.bench_deck(text, "benches/tone.sch")


def test_missing_schematic_fails(tmp_path, capsys):
    status = netlist.main(["sky130", str(tmp_path / "absent.sch"), "--folder", str(tmp_path / "out")])
    printed = capsys.readouterr()
    print(printed.err)
    assert status == 1
    assert printed.err.startswith("netlist: error:") and "not found" in printed.err


def test_unknown_kit_fails(tmp_path, capsys):
    source = tmp_path / "cell.sch"
    source.write_text("v {xschem version=3.4.5 file_version=1.2}\n")
    status = netlist.main(["nokit", str(source), "--folder", str(tmp_path / "out")])
    printed = capsys.readouterr()
    print(printed.err)
    assert status == 1
    assert "nokit" in printed.err
