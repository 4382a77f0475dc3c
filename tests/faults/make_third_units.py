# Third-units patch writer
import pathlib
import subprocess
import sys
import tempfile
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cinch_tone.model import spectrum

# Give each kit's second group about three eighths of its units
FAULTS = {
    "sky130": {"patch": "third_units.patch", "faulty": [5, 3, 8, 5]},
    "sg13g2": {"patch": "third_units_sg13g2.patch", "faulty": [8, 5, 13, 8]},
}


def prediction(design, faulty):
    # Predict tt as the schematic writer's check does
    parts, adder = design["filter"], design["adder"]
    values = {name: spectrum.check_value(key, parts[key]) * scale
              for name, key, scale, required, _ in spectrum.LADDER_INPUTS if required or key in parts}
    return spectrum.predict(faulty, adder["unit_current_ua"] * 1e-6, spectrum.Ladder(**values),
                            mv=adder.get("group_mv_pct"))


def write_patch(kit):
    design_path = ROOT / "design" / f"{kit}.toml"
    patch = ROOT / "tests" / "faults" / FAULTS[kit]["patch"]
    wrong = FAULTS[kit]["faulty"]
    text = design_path.read_text()
    design = tomllib.loads(text)
    result = prediction(design, wrong)
    tt = design["prediction"]["tt"]
    right = design["adder"]["allocation"]
    title = {"sky130": "SKY130", "sg13g2": "IHP SG13G2"}[kit]
    label = "/".join(map(str, wrong))

    # Swap the allocation and the tt figures
    faulty = text.replace(f"allocation = [{', '.join(map(str, design['adder']['allocation']))}]",
                          f"allocation = [{', '.join(map(str, wrong))}]", 1)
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
        diff = subprocess.run(["diff", "-u", "--label", f"a/design/{kit}.toml", "--label", f"b/design/{kit}.toml",
                               "a", "b"], cwd=folder, capture_output=True, text=True).stdout
    head = (f"Deliberate test bug: the fault third_units of the {title} sign-off.\n"
            f"It gives the second unit group {wrong[1]} of its {right[1]} units, and writes the tool's tt prediction for\n"
            f"the {label} allocation (HD3 {result.hd(3):.2f} dBc, THD {result.thd_db:.2f} dB, "
            f"{result.amplitude_vpp:.4f} Vpp) so that the schematic writer\n"
            "accepts the file. The build writes the schematics and the adder layout again, and the tone bench\n"
            "must fail spec:thd. Written by tests/faults/make_third_units.py.\n\n")
    patch.write_text(head + f"diff --git a/design/{kit}.toml b/design/{kit}.toml\n" + diff)
    print(f"third units: wrote {patch.relative_to(ROOT)}, HD3 {result.hd(3):.2f} dBc, THD {result.thd_db:.2f} dB")


def main():
    for kit in FAULTS:
        write_patch(kit)


if __name__ == "__main__":
    main()
