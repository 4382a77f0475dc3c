# SG13G2 cell port tests
import pathlib
import re

import pytest

from cinch_tone.cells import ported

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = {"sky130_fd_pr__nfet_01v8": "sg13_lv_nmos", "sky130_fd_pr__pfet_01v8": "sg13_lv_pmos",
          "sky130_fd_pr__res_high_po": "rppd", "sky130_fd_pr__cap_mim_m3_1": "cap_cmim"}


def test_committed_cells_follow_the_port(capsys):
    status = ported.main(["--check"])
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    assert status == 0, "run python3 -m cinch_tone.cells.ported"


def test_resistor_bulk_becomes_its_body():
    text = (ROOT / "xschem" / "sky130" / "output_filter.sch").read_text()
    found = ported.port_text(text)
    print(f"ported: {found.count('body=VSS')} resistors with body=VSS")
    assert found.count("body=VSS") == 4 and "_bulk" not in found and "sky130" not in found


def test_resistor_without_bulk_label_fails():
    text = (ROOT / "xschem" / "sky130" / "output_filter.sch").read_text()
    text = re.sub(r"^C \{lab_pin\.sym\} \S+ \S+ \d \d \{name=lR2N_bulk .*\n", "", text, flags=re.M)
    with pytest.raises(ported.PortError, match="resistor R2N.* has no labelled bulk pin"):
        ported.port_text(text)


def test_device_without_twin_fails():
    text = (ROOT / "xschem" / "sky130" / "switch_driver.sch").read_text().replace(
        "sky130_fd_pr/nfet_01v8.sym", "sky130_fd_pr/nfet_g5v0d10v5.sym", 1)
    with pytest.raises(ported.PortError, match="no SG13G2 device stands for nfet_g5v0d10v5"):
        ported.port_text(text)


def test_garbled_device_fails():
    text = (ROOT / "xschem" / "sky130" / "switch_driver.sch").read_text()
    text = text.replace("{name=MINN\n", "{\n", 1)
    with pytest.raises(ported.PortError, match="has no name"):
        ported.port_text(text)


def devices(path, models):
    # List each device's nodes and model by instance
    text = re.sub(r"\n\+", " ", path.read_text())
    found = {}
    subcircuit = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            subcircuit = words[1]
            continue
        model = next((word for word in words if word in models), None)
        if words and words[0][0] in "xX" and model is not None:
            nodes = words[1:words.index(model)]
            if models[model] == "rppd":
                # Either end of a resistor may come first
                nodes = sorted(nodes[:2]) + nodes[2:]
            found[(subcircuit, words[0].upper())] = (nodes, models[model])
    return chains_as_ends(found)


def chains_as_ends(found):
    # Keep a resistor chain's two ends and bulk, since its segment count is a size
    chains = {}
    for (subcircuit, name), (nodes, model) in list(found.items()):
        if "[" not in name:
            continue
        base = name.split("[")[0]
        inner = f"{base[1:].lower()}["
        del found[(subcircuit, name)]
        ends = chains.setdefault((subcircuit, base), [set(), model])
        ends[0].update(node for node in nodes if not node.startswith(inner))
    found.update({key: (sorted(ends), model) for key, (ends, model) in chains.items()})
    return found


@pytest.mark.built
def test_sg13g2_tonegen_draws_the_sky130_topology():
    # Compare the two kits' simulation netlists device by device
    paths = {kit: ROOT / "build" / kit / "sim" / "tonegen.spice" for kit in ("sky130", "sg13g2")}
    for path in paths.values():
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make netlist first")
    sky130 = devices(paths["sky130"], MODELS)
    sg13g2 = devices(paths["sg13g2"], {model: model for model in MODELS.values()})
    print(f"ported: {len(sky130)} SKY130 and {len(sg13g2)} SG13G2 device lines")
    assert len(sky130) > 70 and sorted(sky130) == sorted(sg13g2)
    differing = [name for name in sky130 if sky130[name] != sg13g2[name]]
    assert not differing, differing[:5]
