# Bias loop margin tests
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from cinch_tone.model import loop

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "bias_loop.py"
sys.path.insert(0, str(ROOT / "benches"))
import bias_loop  # noqa: E402

FREQUENCY = np.logspace(3, 10, 1401)


def three_poles(gain, pole_hz):
    return gain / (1 + 1j * FREQUENCY / pole_hz) ** 3


def test_three_equal_poles_by_hand():
    # Work the margins of A / (1 + s/p)^3 by hand
    # The phase reaches -180 degrees at sqrt(3) p, where |T| = A / 8, and |T| = 1 where
    # (1 + (f/p)^2)^1.5 = A.
    gain, pole = 4.0, 1e6
    unity = pole * math.sqrt(gain ** (2 / 3) - 1)
    expected_pm = 180 - 3 * math.degrees(math.atan(unity / pole))
    expected_gm = 20 * math.log10(8 / gain)
    found = loop.margins(FREQUENCY, three_poles(gain, pole))
    print(f"hand: GM {expected_gm:.3f} dB at {math.sqrt(3) * pole:.4g} Hz, PM {expected_pm:.3f} deg at {unity:.4g} Hz")
    print(f"margins: GM {found.gain_margin_db:.3f} dB at {found.phase_crossing_hz:.4g} Hz, "
          f"PM {found.phase_margin_deg:.3f} deg at {found.unity_hz:.4g} Hz")
    assert found.gain_margin_db == pytest.approx(expected_gm, abs=0.01)
    assert found.phase_crossing_hz == pytest.approx(math.sqrt(3) * pole, rel=0.002)
    assert found.phase_margin_deg == pytest.approx(expected_pm, abs=0.05)
    assert found.unity_hz == pytest.approx(unity, rel=0.002)
    assert found.dc_gain_db == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert not found.gain_margin_at_end


def test_unstable_loop_reads_a_negative_gain_margin():
    # Give A = 10, past the 8 at which three equal poles oscillate
    found = loop.margins(FREQUENCY, three_poles(10.0, 1e6))
    print(f"margins of A = 10: GM {found.gain_margin_db:.3f} dB, PM {found.phase_margin_deg:.3f} deg")
    assert found.gain_margin_db == pytest.approx(20 * math.log10(0.8), abs=0.01)
    assert found.phase_margin_deg < 0


def shaped(magnitude_corners, phase_corners):
    # Build a response from (frequency, dB) and (frequency, degrees) corners, on log frequency
    frequency = np.logspace(3, 9, 2401)
    at = np.log10(frequency)
    magnitude = np.interp(at, *np.log10(np.array(magnitude_corners)[:, 0:1]).T, np.array(magnitude_corners)[:, 1])
    phase = np.interp(at, *np.log10(np.array(phase_corners)[:, 0:1]).T, np.array(phase_corners)[:, 1])
    return frequency, 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


# Several crossings with the least margin first or last
# Unity crossings at 10^4.33, 10^5.5 and 10^6.33 Hz; crossings of -180 degrees at 10^5.82, 10^6.5 and
# 10^7.5 Hz. Each case gives the magnitude and phase corners, the margin read, its frequency and the
# values expected.
UNITY_MAGNITUDE = [(1e3, 40), (1e5, -20), (1e6, 20), (1e7, -40), (1e9, -80)]
CROSSING_PHASE = [(1e3, -10), (1e5, -90), (1e6, -200), (1e7, -160), (1e8, -200), (1e9, -200)]
SEVERAL = {
    "phase margin, least first": (UNITY_MAGNITUDE, [(1e3, -10), (1e4, -150), (1e5, -150), (2e5, -100), (1e9, -100)],
                                  "phase_margin_deg", "unity_hz", 30, 10 ** (3 + 4 / 3)),
    "phase margin, least last": (UNITY_MAGNITUDE, [(1e3, -10), (1e4, -100), (1e6, -100), (1.5e6, -150), (1e9, -150)],
                                 "phase_margin_deg", "unity_hz", 30, 10 ** (6 + 1 / 3)),
    "gain margin, least first": ([(1e3, 40), (1e5, 0), (3e5, -4), (2e6, -4), (2.5e6, -12), (1e9, -40)],
                                 CROSSING_PHASE, "gain_margin_db", "phase_crossing_hz", 4, 10 ** (5 + 9 / 11)),
    "gain margin, least last": ([(1e3, 40), (1e5, 0), (3e5, -12), (2e7, -12), (2.5e7, -4), (5e7, -4), (1e9, -40)],
                                CROSSING_PHASE, "gain_margin_db", "phase_crossing_hz", 4, 10 ** 7.5),
}


@pytest.mark.parametrize("name", SEVERAL)
def test_least_margin_of_several_crossings(name):
    magnitude_corners, phase_corners, margin_name, frequency_name, margin, at = SEVERAL[name]
    found = loop.margins(*shaped(magnitude_corners, phase_corners))
    read, where = getattr(found, margin_name), getattr(found, frequency_name)
    print(f"{name}: {read:.2f} at {where:.4g} Hz, expected {margin} at {at:.4g}")
    assert read == pytest.approx(margin, abs=0.01)
    assert where == pytest.approx(at, rel=0.01)


def test_phase_past_360_at_unity_reads_a_negative_margin():
    # Cross 0 dB with the phase at -380 degrees, which must not wrap to +160
    found = loop.margins(*shaped([(1e3, 40), (1e5, 10), (1e6, 0), (1e9, -60)],
                                 [(1e3, -10), (1e5, -200), (1e6, -380), (1e9, -400)]))
    print(f"PM {found.phase_margin_deg:.1f} deg, GM {found.gain_margin_db:.2f} dB")
    assert found.phase_margin_deg == pytest.approx(-200, abs=0.01)
    assert found.gain_margin_db < 0


def test_phase_that_never_reaches_180_reads_the_last_point():
    frequency, gain = shaped([(1e3, 40), (1e5, 0), (1e9, -80)], [(1e3, -10), (1e5, -90), (1e9, -170)])
    found = loop.margins(frequency, gain)
    print(f"GM {found.gain_margin_db:.2f} dB at the end, {found.gain_margin_at_end}")
    assert found.gain_margin_at_end
    assert found.gain_margin_db == pytest.approx(80, abs=0.01)


REFUSED = {
    "positive feedback at low frequency": (FREQUENCY, -three_poles(4.0, 1e6)),
    "no gain at low frequency": (FREQUENCY, three_poles(0.5, 1e6)),
    "never falls through 0 dB": (FREQUENCY[:200], three_poles(1000.0, 1e9)[:200]),
    "falling frequencies": (FREQUENCY[::-1], three_poles(4.0, 1e6)),
    "not finite": (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, three_poles(4.0, 1e6))),
    "two points": (FREQUENCY[:2], three_poles(4.0, 1e6)[:2]),
    "lengths differ": (FREQUENCY, three_poles(4.0, 1e6)[:-1]),
}


@pytest.mark.parametrize("name", REFUSED)
def test_refused_responses(name):
    frequency, gain = REFUSED[name]
    with pytest.raises(loop.LoopError) as error:
        loop.margins(frequency, gain)
    print(f"{name}: {error.value}")


# An ideal loop for the double injection
# Three inverting transconductors each drive R parallel C. The break sits between the third stage's
# output a, the dominant pole, and the first stage's input b, which carries its own capacitor, so a probe
# that ignores b's load reads the wrong loop gain. The return ratio is -G / (Ya + Yb), with G the
# chain's transconductance into node a.
INNER_GM = 1e-4
OUTER_GM = 1e-5
STAGE_R = 1e5
INNER_C = 0.1e-12
OUTER_C = 50e-12
INPUT_C = 10e-12
IDEAL_LOOP = "\n".join([
    "* ideal three-stage loop broken at the first stage's input",
    f"g1 n1 0 loop_b 0 {INNER_GM}", f"r1 n1 0 {STAGE_R}", f"c1 n1 0 {INNER_C}",
    f"g2 n2 0 n1 0 {INNER_GM}", f"r2 n2 0 {STAGE_R}", f"c2 n2 0 {INNER_C}",
    f"g3 loop_a 0 n2 0 {OUTER_GM}", f"r3 loop_a 0 {STAGE_R}", f"c3 loop_a 0 {OUTER_C}",
    f"cin loop_b 0 {INPUT_C}",
    *loop.probe_lines(),
    ".control", *loop.control_lines(), ".endc", ".end"]) + "\n"


def ideal_return_ratio(frequency, input_c=INPUT_C):
    # Work the return ratio by hand
    s = 2j * math.pi * frequency
    inner = -INNER_GM * STAGE_R / (1 + s * STAGE_R * INNER_C)
    gain_into_a = -OUTER_GM * inner * inner
    admittance_a = 1 / STAGE_R + s * OUTER_C
    admittance_b = s * input_c
    return -gain_into_a / (admittance_a + admittance_b)


def test_double_injection_against_hand_calculation(tmp_path):
    (tmp_path / "loop.sp").write_text(IDEAL_LOOP)
    print("running: ngspice -b loop.sp on an ideal three-stage loop")
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    simulated = loop.folder_margins(tmp_path)
    frequency = np.logspace(3, 10, 281)
    expected = loop.margins(frequency, ideal_return_ratio(frequency))
    naive = loop.margins(frequency, ideal_return_ratio(frequency, input_c=0.0))
    print(f"hand: GM {expected.gain_margin_db:.3f} dB, PM {expected.phase_margin_deg:.3f} deg; "
          f"simulated: GM {simulated.gain_margin_db:.3f} dB, PM {simulated.phase_margin_deg:.3f} deg; "
          f"without b's load: GM {naive.gain_margin_db:.3f} dB")
    assert simulated.gain_margin_db == pytest.approx(expected.gain_margin_db, abs=0.05)
    assert simulated.phase_margin_deg == pytest.approx(expected.phase_margin_deg, abs=0.2)
    assert simulated.unity_hz == pytest.approx(expected.unity_hz, rel=0.005)
    assert abs(naive.gain_margin_db - expected.gain_margin_db) > 1


def write_run(path, frequency, vectors):
    columns = [frequency]
    for vector in vectors:
        columns += [np.real(vector), np.imag(vector)]
    np.savetxt(path, np.column_stack(columns))


def run_script(*options):
    command = [sys.executable, str(SCRIPT), *map(str, options)]
    print("running: python3 benches/bias_loop.py " + " ".join(map(str, options)))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env={name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")})
    print(done.stdout + done.stderr)
    return done


def good_folder(folder):
    # Write both runs of a loop whose probe sees T = A / (1 + s/p)^3 with an unloaded input
    gain = three_poles(4.0, 1e6)
    driving = -gain
    write_run(folder / "voltage.txt", FREQUENCY, [driving, np.ones_like(gain), -(1 + 0j) * np.ones_like(gain)])
    write_run(folder / "current.txt", FREQUENCY, [np.zeros_like(gain), np.zeros_like(gain), -1e-12 * np.ones_like(gain)])


def test_script_reads_a_folder(tmp_path):
    good_folder(tmp_path)
    done = run_script("--read", tmp_path)
    assert done.returncode == 0
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(values["gain_margin_db"]) == pytest.approx(6.02, abs=0.02)


SCRIPT_FAILURES = {
    "no current run": lambda folder: (folder / "current.txt").unlink(),
    "garbled voltage run": lambda folder: (folder / "voltage.txt").write_text("1 2 three\n"),
    "too few columns": lambda folder: (folder / "current.txt").write_text("1 2 3\n4 5 6\n7 8 9\n"),
    "different frequencies": lambda folder: write_run(folder / "current.txt", FREQUENCY * 1.01,
                                                      [FREQUENCY * 0, FREQUENCY * 0, FREQUENCY * 0 - 1e-12]),
}


@pytest.mark.parametrize("name", SCRIPT_FAILURES)
def test_script_refuses_a_broken_run(tmp_path, name):
    good_folder(tmp_path)
    SCRIPT_FAILURES[name](tmp_path)
    done = run_script("--read", tmp_path)
    assert done.returncode == 1
    assert done.stderr.startswith("bias_loop: error:")


def test_script_needs_signoff_variables():
    done = run_script()
    assert done.returncode == 1
    assert "SIGNOFF_NETLIST" in done.stderr


FLAT = """* extracted
.subckt tonegen VDD CLK EN VSS OUTP OUTN
X1 xbias_a xbias_x VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4
X2 xbias_g xbias_a VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=8
X3 xbias_a xbias_g VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1
.ends tonegen
"""

HIERARCHICAL = """* schematic
.subckt tonegen VDD CLK EN VSS OUTP OUTN
xbias VDD VSS VBIAS bias
.ends
.subckt bias VDD VSS VBIAS
XMBIAS A X VSS VSS sg13_lv_nmos w=8u l=4u
XMAMP G A VSS VSS sg13_lv_nmos
+ w=3u l=8u
.ends
"""


def test_flat_netlist_is_opened_at_the_amplifier():
    text = bias_loop.opened(FLAT)
    print(text)
    assert ".subckt tonegen VDD CLK EN VSS OUTP OUTN xbias_a loop_b" in text
    assert "X2 xbias_g loop_b VSS VSS" in text
    assert "X1 xbias_a xbias_x" in text


def test_hierarchical_netlist_is_opened_at_the_amplifier():
    text = bias_loop.opened(HIERARCHICAL)
    print(text)
    assert ".subckt tonegen VDD CLK EN VSS OUTP OUTN loop_a loop_b" in text
    assert "xbias VDD VSS VBIAS loop_a loop_b bias" in text
    assert ".subckt bias VDD VSS VBIAS a loop_b" in text
    assert "XMAMP G loop_b VSS VSS sg13_lv_nmos w=3u l=8u" in text


NETLIST_FAILURES = {
    "no amplifier": FLAT.replace("X2 xbias_g xbias_a", "X2 xbias_g xbias_x"),
    "two amplifiers": FLAT.replace(".ends tonegen", "X4 xbias_st xbias_a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                                   ".ends tonegen"),
    "no top cell": FLAT.replace("tonegen", "other"),
    "amplifier gate elsewhere": HIERARCHICAL.replace("XMAMP G A", "XMAMP G X"),
    "no bias instance": HIERARCHICAL.replace("xbias VDD VSS VBIAS bias", "xbias VDD VSS VBIAS other"),
}


@pytest.mark.parametrize("name", NETLIST_FAILURES)
def test_netlist_without_one_amplifier_is_refused(name):
    with pytest.raises(bias_loop.BenchError) as error:
        bias_loop.opened(NETLIST_FAILURES[name])
    print(f"{name}: {error.value}")
