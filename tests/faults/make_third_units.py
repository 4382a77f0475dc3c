# Third-units patch writer
import pathlib
import subprocess
import sys
import tempfile
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cinch_tone.model import spectrum

DESIGN = ROOT / "design" / "sky130.toml"
PATCH = ROOT / "tests" / "faults" / "third_units.patch"
FAULTY = [5, 3, 8, 5]


def prediction(design):
    # Predict tt as the schematic writer's check does
    parts, adder = design["filter"], design["adder"]
    values = {name: spectrum.check_value(key, parts[key]) * scale
              for name, key, scale, required, _ in spectrum.LADDER_INPUTS if required or key in parts}
    return spectrum.predict(FAULTY, adder["unit_current_ua"] * 1e-6, spectrum.Ladder(**values),
                            mv=adder.get("group_mv_pct"))


def main():
    text = DESIGN.read_text()
    design = tomllib.loads(text)
    result = prediction(design)
    tt = design["prediction"]["tt"]

    # Swap the allocation and the tt figures
    faulty = text.replace(f"allocation = [{', '.join(map(str, design['adder']['allocation']))}]",
                          f"allocation = [{', '.join(map(str, FAULTY))}]", 1)
    for key, value in (("hd3_dbc", f"{result.hd(3):.2f}"), ("hd5_dbc", f"{result.hd(5):.2f}"),
                       ("hd7_dbc", f"{result.hd(7):.2f}"), ("thd_db", f"{result.thd_db:.2f}"),
                       ("amplitude_vpp", f"{result.amplitude_vpp:.4f}")):
        old = f"[prediction.tt]\nvdd = {tt['vdd']:g}\ntemp = {tt['temp']:g}\n"
        start = faulty.index(old)
        line = f"\n{key} = {tt[key]:g}\n"
        at = faulty.index(line, start)
        faulty = faulty[:at] + f"\n{key} = {value}\n" + faulty[at + len(line):]

    # Diff the two files
    with tempfile.TemporaryDirectory() as folder:
        (pathlib.Path(folder) / "a").write_text(text)
        (pathlib.Path(folder) / "b").write_text(faulty)
        diff = subprocess.run(["diff", "-u", "--label", "a/design/sky130.toml", "--label", "b/design/sky130.toml",
                               "a", "b"], cwd=folder, capture_output=True, text=True).stdout
    head = ("Deliberate test bug: the fault third_units of the SKY130 sign-off.\n"
            "It gives the second unit group 3 of its 8 units, and writes the tool's tt prediction for\n"
            f"the 5/3/8/5 allocation (HD3 {result.hd(3):.2f} dBc, THD {result.thd_db:.2f} dB, "
            f"{result.amplitude_vpp:.4f} Vpp) so that the schematic writer\n"
            "accepts the file. The build writes the schematics and the adder layout again, and the tone bench\n"
            "must fail spec:thd. Written by tests/faults/make_third_units.py.\n\n")
    PATCH.write_text(head + "diff --git a/design/sky130.toml b/design/sky130.toml\n" + diff)
    print(f"third units: wrote {PATCH.relative_to(ROOT)}, HD3 {result.hd(3):.2f} dBc, THD {result.thd_db:.2f} dB")


if __name__ == "__main__":
    main()
