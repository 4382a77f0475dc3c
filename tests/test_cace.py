# CACE datasheet and comparison tests
import pathlib
import shutil
import subprocess
import sys
import tomllib

import pytest
import yaml

from cinch_tone.characterise import cace_run, cace_sheet

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cace"
SUMMARY = CASES / "summary_sky130_short.md"
KITS = ("sky130", "sg13g2")


def limits(kit):
    with (ROOT / "signoff" / f"tonegen_{kit}.limits.toml").open("rb") as handle:
        table = tomllib.load(handle)
    return table, {row["name"]: row for row in table["spec"]}


def committed(kit):
    return yaml.safe_load((ROOT / "cace" / kit / "tonegen.yaml").read_text())


def test_committed_files_as_written():
    # The datasheets and testbenches equal what the writer gives
    done = subprocess.run([sys.executable, "-m", "cinch_tone.characterise.cace_sheet", "check"], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0


@pytest.mark.parametrize("kit", KITS)
def test_datasheet_holds_the_specification(kit):
    # Every limit, corner and Monte Carlo setting is the locked file's
    table, rows = limits(kit)
    sheet = committed(kit)
    assert sheet["cace_format"] == 5.2 and sheet["PDK"] == {"sky130": "sky130A", "sg13g2": "ihp-sg13g2"}[kit]
    tone = sheet["parameters"]["tone"]["spec"]
    assert tone["thd"]["maximum"]["value"] == rows["thd"]["max"]
    assert tone["amplitude"]["unit"] == "mV" and rows["amplitude"]["unit"] == "Vpp"
    assert tone["amplitude"]["minimum"]["value"] == pytest.approx(1e3 * rows["amplitude"]["min"])
    assert tone["amplitude"]["maximum"]["value"] == pytest.approx(1e3 * rows["amplitude"]["max"])
    assert tone["supply_current"]["unit"] == "uA" and rows["supply_current"]["unit"] == "mA"
    assert tone["supply_current"]["maximum"]["value"] == pytest.approx(1e3 * rows["supply_current"]["max"])
    assert set(tone) >= {f"hd{n}" for n in range(2, 10)} | {"sfdr"}
    startup = sheet["parameters"]["startup"]["spec"]
    assert startup["startup_periods"]["maximum"]["value"] == rows["startup"]["max"]
    corners = [corner["name"] for corner in table["corner"]]
    for name in ("tone", "startup"):
        assert sheet["parameters"][name]["conditions"]["corner"]["enumerate"] == corners
    mc = sheet["parameters"]["sfdr_yield"]
    assert mc["spec"]["sfdr_pass"]["minimum"] == {"value": rows["sfdr_yield"]["min"], "calculation": "average"}
    conditions = mc["conditions"]
    assert conditions["vdd"]["typical"] == rows["sfdr_yield"]["at"]["vdd"]
    assert conditions["sfdr_min_dbc"]["typical"] == rows["sfdr_yield"]["at"]["sfdr_min_dbc"]
    assert conditions["iterations"]["enumerate"] == list(range(1, rows["sfdr_yield"]["samples"] + 1))
    assert mc["tool"]["ngspice"]["collate"] == "iterations"


@pytest.mark.parametrize("bench", ["tone", "startup", "mc"])
def test_template_keeps_the_bench(bench):
    # Every line of the plain testbench but its title and control text stays in the CACE form
    source = (ROOT / "benches" / f"{bench}.sch").read_text()
    derived = (ROOT / "cace" / "sky130" / "templates" / f"{bench}.sch").read_text()
    for line in source.splitlines():
        if not line.startswith("T {"):
            assert line in derived.splitlines() or line in derived, f"{bench}.sch line {line!r} is lost"
    assert f"benches/fft.py {bench} --raw {bench}.raw" in derived
    assert ".include CACE\\{DUT_path\\}" in derived


def test_changed_bench_shows_in_the_check(tmp_path):
    # A longer run in the plain bench makes the committed CACE form stale
    benches = tmp_path / "benches"
    shutil.copytree(ROOT / "benches", benches)
    path = benches / "tone.sch"
    path.write_text(path.read_text().replace("tran 0.1n 3.7u 0 0.5n", "tran 0.1n 4.1u 0 0.5n"))
    files = cace_sheet.drawn("sky130", benches=benches)
    stale = [name for name, text in files.items() if name.read_text() != text]
    assert stale == [ROOT / "cace" / "sky130" / "templates" / "tone.sch"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("write tone.raw", "write other.raw"), "writes other.raw"),
    (lambda text: text.replace("rusage", "write tone.raw v(outp)"), "2 raw files"),
    (lambda text: text.replace("name=commands", "name=other"), "0 code blocks"),
    (lambda text: text.replace(".endc", ""), "no .control"),
])
def test_garbled_bench_fails(tmp_path, change, message):
    path = tmp_path / "tone.sch"
    path.write_text(change((ROOT / "benches" / "tone.sch").read_text()))
    with pytest.raises(cace_sheet.SheetError, match=message):
        cace_sheet.template("sky130", "tone", path)


def test_missing_bench_fails(tmp_path):
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    (tmp_path / "benches" / "startup.sch").unlink()
    with pytest.raises(cace_sheet.SheetError, match="startup.sch is missing"):
        cace_sheet.drawn("sky130", benches=tmp_path / "benches")


def test_unit_the_datasheet_cannot_take_fails(tmp_path):
    # A limit in volts where the datasheet reads millivolts
    signoff = tmp_path / "signoff"
    shutil.copytree(ROOT / "signoff", signoff)
    path = signoff / "tonegen_sky130.limits.toml"
    path.write_text(path.read_text().replace('unit = "Vpp"', 'unit = "V"'))
    with pytest.raises(cace_sheet.SheetError, match="amplitude of sky130 is in 'V'"):
        cace_sheet.datasheet("sky130", signoff)


def test_unknown_kit_fails():
    with pytest.raises(cace_sheet.SheetError):
        cace_sheet.datasheet("nokit")


def test_short_datasheet_narrows_only_corners_and_samples():
    full = yaml.safe_load(cace_sheet.datasheet("sg13g2"))
    short = yaml.safe_load(cace_sheet.datasheet("sg13g2", corner_names=["tt"], samples=2, root="../../../.."))
    assert short["parameters"]["tone"]["conditions"]["corner"]["enumerate"] == ["tt"]
    assert short["parameters"]["sfdr_yield"]["conditions"]["iterations"]["enumerate"] == [1, 2]
    for name in full["parameters"]:
        assert short["parameters"][name]["spec"] == full["parameters"][name]["spec"]
    with pytest.raises(cace_sheet.SheetError, match="not corners"):
        cace_sheet.datasheet("sg13g2", corner_names=["tt_low"])


# Datasheet checks before CACE runs

def sheet_copy(tmp_path, change=None):
    # Copy a datasheet whose paths reach the committed templates and a sized schematic
    schematic = tmp_path / "build" / "sky130" / "xschem"
    schematic.mkdir(parents=True)
    for suffix in (".sch", ".sym"):
        shutil.copy(ROOT / "xschem" / "sky130" / f"tonegen{suffix}", schematic)
    shutil.copytree(ROOT / "cace" / "sky130" / "templates", tmp_path / "cace" / "sky130" / "templates")
    text = (ROOT / "cace" / "sky130" / "tonegen.yaml").read_text()
    path = tmp_path / "cace" / "sky130" / "tonegen.yaml"
    path.write_text(change(text) if change else text)
    return path


def test_copied_datasheet_reads(tmp_path):
    sheet, results = cace_run.read_datasheet(sheet_copy(tmp_path))
    assert [item["result"] for item in results[:2]] == ["thd", "hd2"]
    assert results[0]["calculation"] == {"maximum": "maximum"}
    assert {item["bench"] for item in results} == {"tone", "startup", "mc"}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("parameters:\n", "parameters: [\n"), "not valid YAML"),
    (lambda text: text.replace("cace_format: 5.2", "cace_format: 5.0"), "format 5.0"),
    (lambda text: text.replace("template: startup.sch", "template: start.sch"), "start.sch is missing"),
    (lambda text: text.replace("variables: [thd,", "variables: [thdx,"), "result thd is none"),
    (lambda text: text.replace("value: -45", "value: minus"), "neither a number nor any"),
    (lambda text: text.replace("PDK: sky130A\n", ""), "has no PDK"),
    (lambda text: "just words\n", "not a table"),
])
def test_garbled_datasheet_fails(tmp_path, change, message):
    with pytest.raises(cace_run.CaceError, match=message):
        cace_run.read_datasheet(sheet_copy(tmp_path, change))


def test_missing_schematic_fails(tmp_path):
    path = sheet_copy(tmp_path)
    (tmp_path / "build" / "sky130" / "xschem" / "tonegen.sym").unlink()
    with pytest.raises(cace_run.CaceError, match="run make netlist"):
        cace_run.read_datasheet(path)


def test_make_cace_refuses_a_garbled_datasheet(tmp_path):
    # The runner stops with a plain message before CACE, which would exit 0 on it
    path = sheet_copy(tmp_path, lambda text: text.replace("parameters:\n", "parameters: [\n"))
    with pytest.raises(cace_run.CaceError, match="not valid YAML"):
        cace_run.run_cace(path, tmp_path / "runs", 1, tmp_path / "cace.log")
    assert not (tmp_path / "cace.log").exists()


# Summary reading

def parameters():
    sheet = yaml.safe_load(cace_sheet.datasheet("sky130", corner_names=["tt"], samples=2))
    results = []
    for name, parameter in sheet["parameters"].items():
        for result, entries in parameter["spec"].items():
            sides = [side for side in ("minimum", "typical", "maximum") if side in entries]
            results.append({"parameter": name, "result": result, "unit": entries.get("unit", ""), "sides": sides,
                            "bench": parameter["tool"]["ngspice"]["template"][:-4],
                            "conditions": parameter["conditions"],
                            "calculation": {side: entries[side].get("calculation", cace_run.CALCULATIONS[side])
                                            for side in sides}})
    return results


def test_summary_reads():
    figures = cace_run.reported(parameters(), cace_run.summary_rows(SUMMARY.read_text(), SUMMARY), SUMMARY)
    values = {(item["parameter"], item["result"]): item["values"] for item in figures}
    assert values[("tone", "thd")] == {"maximum": -49.167}
    assert values[("tone", "amplitude")] == {"minimum": 364.525, "maximum": 364.525}
    assert values[("tone", "supply_current")] == {"maximum": 85.712}
    assert values[("startup", "startup_periods")] == {"maximum": 1.0}
    assert values[("sfdr_yield", "sfdr_pass")] == {"minimum": 1.0}
    assert values[("sfdr_yield", "sfdr")] == {"minimum": 49.204}
    assert all(item["status"] == "Pass" for item in figures)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Max Value", "Largest"), "columns"),
    (lambda text: text.replace("-49.167 dB", "-49.167 dBc"), "not a number in dB"),
    (lambda text: text.replace("-49.167 dB", "\u200b"), "is empty"),
    (lambda text: text.replace("85.712 uA |   Pass", "85.712 uA |   Error"), "status 'Error"),
    (lambda text: "\n".join(line for line in text.splitlines() if "| HD5" not in line), "17 rows"),
    (lambda text: text.replace("| hd3 ", "| hd4 "), "for 'hd4'"),
    (lambda text: "no table\n", "no summary table"),
])
def test_garbled_summary_fails(change, message):
    with pytest.raises(cace_run.CaceError, match=message):
        text = change(SUMMARY.read_text())
        cace_run.reported(parameters(), cace_run.summary_rows(text, SUMMARY), SUMMARY)


# Agreement with signoff's runs

def post_log(folder, values):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["fft: run, window"] + [f"{name} = {value:.6g}" for name, value in values.items()]
    (folder / "post.log").write_text("\n".join(lines) + "\n")


TONE = {"thd_db": -49.167, "sfdr_dbc": 49.224, "amplitude_vpp": 0.364525, "idd_ma": 0.085712,
        "settling_db": 0.0003}
TONE.update(zip([f"hd{n}_dbc" for n in range(2, 10)],
                [-85.977, -68.158, -104.680, -110.739, -112.558, -89.076, -110.140, -49.224]))


def signoff_folder(tmp_path, tone=None, samples=((1, 49.219), (2, 49.204))):
    folder = tmp_path / "tonegen_sky130"
    post_log(folder / "spec" / "tone" / "tt", dict(TONE, **(tone or {})))
    post_log(folder / "spec" / "startup" / "tt", {"startup_periods": 1, "settling_db": 0.0})
    for sample, sfdr in samples:
        post_log(folder / "spec" / "mc" / f"tt_sfdr_min_dbc_40_vdd_1.62_sample_{sample}",
                 {"sfdr_dbc": sfdr, "sfdr_pass": 1, "settling_db": 0.0})
    return folder


def figures_of(changes):
    # The summary's figures, with some replaced
    figures = cace_run.reported(parameters(), cace_run.summary_rows(SUMMARY.read_text(), SUMMARY), SUMMARY)
    for item in figures:
        for key, value in changes.items():
            if (item["parameter"], item["result"]) == key[:2]:
                item["values"][key[2]] = value
    return figures


def verdicts(lines):
    return {tuple(line.split()[:3]): line.split()[-1] for line in lines}


@pytest.mark.parametrize("value, verdict", [(-49.167 + 0.099, "agrees"), (-49.167 + 0.101, "DISAGREES"),
                                            (-49.167 - 0.101, "DISAGREES")])
def test_db_figure_just_past_the_tolerance(tmp_path, value, verdict):
    lines, misses = cace_run.agreement(figures_of({("tone", "thd", "maximum"): value}), signoff_folder(tmp_path))
    print("\n".join(lines))
    assert verdicts(lines)[("tone", "thd", "maximum")] == verdict
    assert misses == (verdict == "DISAGREES")


@pytest.mark.parametrize("value, verdict", [(85.712 * 1.0049, "agrees"), (85.712 * 1.0051, "DISAGREES"),
                                            (85.712 * 0.9949, "DISAGREES"), (85.712 / 1e3, "DISAGREES")])
def test_current_just_past_the_tolerance(tmp_path, value, verdict):
    # A factor of 1000 in the unit fails as surely as 0.51%
    lines, _ = cace_run.agreement(figures_of({("tone", "supply_current", "maximum"): value}),
                                  signoff_folder(tmp_path))
    assert verdicts(lines)[("tone", "supply_current", "maximum")] == verdict


def test_amplitude_just_past_the_tolerance(tmp_path):
    lines, _ = cace_run.agreement(figures_of({("tone", "amplitude", "minimum"): 364.525 * 1.0051}),
                                  signoff_folder(tmp_path))
    assert verdicts(lines)[("tone", "amplitude", "minimum")] == "DISAGREES"
    assert verdicts(lines)[("tone", "amplitude", "maximum")] == "agrees"


def test_startup_count_agrees_only_exactly(tmp_path):
    lines, _ = cace_run.agreement(figures_of({("startup", "startup_periods", "maximum"): 2.0}),
                                  signoff_folder(tmp_path))
    assert verdicts(lines)[("startup", "startup_periods", "maximum")] == "DISAGREES"


@pytest.mark.parametrize("samples", [((1, 49.219), (2, 49.204)), ((1, 49.204), (2, 49.219))])
def test_least_sfdr_in_both_orders(tmp_path, samples):
    # The least of two unequal samples, whichever comes first
    lines, misses = cace_run.agreement(figures_of({}), signoff_folder(tmp_path, samples=samples))
    print("\n".join(lines))
    assert misses == 0
    assert verdicts(lines)[("sfdr_yield", "sfdr", "minimum")] == "agrees"


def test_greatest_figure_in_both_orders():
    assert cace_run.aggregate([1.0, 3.0], "maximum") == cace_run.aggregate([3.0, 1.0], "maximum") == 3.0
    assert cace_run.aggregate([1.0, 3.0], "minimum") == cace_run.aggregate([3.0, 1.0], "minimum") == 1.0
    assert cace_run.aggregate([0.0, 1.0, 1.0, 1.0], "average") == 0.75
    with pytest.raises(cace_run.CaceError):
        cace_run.aggregate([1.0], "mode")


def test_summary_compared_with_the_sample_it_ran(tmp_path):
    # A third sample in signoff's folder is left out; a missing one fails
    folder = signoff_folder(tmp_path, samples=((1, 49.219), (2, 49.204), (3, 30.0)))
    _, misses = cace_run.agreement(figures_of({}), folder)
    assert misses == 0
    shutil.rmtree(folder / "spec" / "mc" / "tt_sfdr_min_dbc_40_vdd_1.62_sample_2")
    with pytest.raises(cace_run.CaceError, match="no signoff run for 2"):
        cace_run.agreement(figures_of({}), folder)


def test_garbled_post_log_fails(tmp_path):
    folder = signoff_folder(tmp_path)
    (folder / "spec" / "tone" / "tt" / "post.log").write_text("thd_db = -49.1\ngarbled line\n")
    with pytest.raises(cace_run.CaceError, match="unreadable line"):
        cace_run.agreement(figures_of({}), folder)
    (folder / "spec" / "tone" / "tt" / "post.log").write_text("thd_db = -49.1\n")
    with pytest.raises(cace_run.CaceError, match="no figure hd2_dbc"):
        cace_run.agreement(figures_of({}), folder)


def test_runner_refuses_bad_options():
    for argv, code in ((["-j", "0"], 2), (["--kit", "nokit"], 1)):
        done = subprocess.run([sys.executable, "-m", "cinch_tone.characterise.cace_run", *argv], cwd=ROOT,
                              capture_output=True, text=True)
        print(done.stderr)
        assert done.returncode == code


# CACE's data rows from fft.py

def test_fft_writes_the_data_row(tmp_path):
    sys.path.insert(0, str(ROOT / "tests"))
    from test_bench_post import post, tone_raw
    tone_raw(tmp_path / "tone.raw")
    data = tmp_path / "tone_0.data"
    done = post("tone", "--raw", tmp_path / "tone.raw", "--data", data, "--columns", "thd_db", "idd_ma",
                "amplitude_vpp")
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    row = [float(word) for word in data.read_text().split()]
    assert row == pytest.approx([float(printed["thd_db"]), float(printed["idd_ma"]) / 1e3,
                                 float(printed["amplitude_vpp"])], rel=1e-5)
    for options, message in ((["--data", data], "go together"), (["--columns", "thd_db"], "go together"),
                             (["--data", data, "--columns", "thd_db", "nothing"], "no figure 'nothing'"),
                             (["--data", data, "--columns", "thd_db", "thd_db"], "twice")):
        done = post("tone", "--raw", tmp_path / "tone.raw", *options)
        assert done.returncode == 1 and message in done.stderr


def test_fft_takes_the_threshold_from_the_option(tmp_path):
    sys.path.insert(0, str(ROOT / "tests"))
    from test_bench_post import post, tone_raw
    tone_raw(tmp_path / "mc.raw", current=False)
    passing = post("mc", "--raw", tmp_path / "mc.raw", "--sfdr-min", "49.9")
    failing = post("mc", "--raw", tmp_path / "mc.raw", "--sfdr-min", "50.1")
    assert "sfdr_pass = 1" in passing.stdout and "sfdr_pass = 0" in failing.stdout
    assert post("mc", "--raw", tmp_path / "mc.raw", "--sfdr-min", "high").returncode == 1


def test_netlist_held_to_signoffs(tmp_path):
    # Comments may differ; a device line or a count may not
    ours = tmp_path / "ours.spice"
    ours.write_text("* ours\n.subckt tonegen A B\nXM1 A B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    theirs = tmp_path / "theirs.spice"
    theirs.write_text("** CACE\n.subckt tonegen A B\nXM1 A B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    assert cace_run.same_netlist(theirs, ours) == 3
    theirs.write_text(".subckt tonegen A B\nXM1 A B sky130_fd_pr__nfet_01v8 w=2 l=0.15\n.ends\n")
    with pytest.raises(cace_run.CaceError, match="line 2"):
        cace_run.same_netlist(theirs, ours)
    theirs.write_text(".subckt tonegen A B\nXM1 A B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n.end\n")
    with pytest.raises(cace_run.CaceError, match="4 lines"):
        cace_run.same_netlist(theirs, ours)
    with pytest.raises(cace_run.CaceError, match="missing"):
        cace_run.same_netlist(tmp_path / "none.spice", ours)


def test_netlist_source_follows_the_configuration(tmp_path):
    # A layout named for tonegen sends CACE to the extracted netlist
    for layout, expected in (('""', "schematic"), ('"build/sky130/tonegen.gds"', "pex")):
        (tmp_path / "tonegen_sky130.toml").write_text(f'[[cell]]\nname = "tonegen"\nlayout = {layout}\n')
        assert cace_run.netlist_source("sky130", tmp_path) == expected
    (tmp_path / "tonegen_sky130.toml").write_text('[[cell]]\nname = "tonegen"\n[[cell]]\nname = "tonegen"\n')
    with pytest.raises(cace_run.CaceError, match="2 times"):
        cace_run.netlist_source("sky130", tmp_path)
    (tmp_path / "tonegen_sky130.toml").write_text("[[cell]\n")
    with pytest.raises(cace_run.CaceError, match="cannot be read"):
        cace_run.netlist_source("sky130", tmp_path)


def test_extracted_netlist_must_exist(tmp_path):
    with pytest.raises(cace_run.CaceError, match="run signoff run"):
        cace_run.place_extracted("sky130", tmp_path / "tonegen_sky130")
