# Harmonic prediction tests
import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest
from scipy.linalg import expm
from scipy.optimize import brentq

from cinch_tone.model import fft, spectrum
from ladder_deck import segment_lines, spice_value

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = spectrum.PERIOD
BASE = [8, 13, 13, 8]
UNIT_CURRENT = 2.5e-6


def no_filter(r1=1e4):
    return spectrum.Ladder(r1=r1, r2=1.0, c1s=0.0, c2s=0.0, cl=0.0)


def tuned_ladder(ratio, loss_db=6.0, r1=1e4):
    # Keep R1 C1 = R2 C2 and tune C1 to the loss at 2 MHz
    def ladder(c1_pf):
        return spectrum.Ladder(r1=r1, r2=r1 / ratio, c1s=c1_pf * 1e-12, c2s=ratio * c1_pf * 1e-12, cl=0.0)

    c1_pf = brentq(lambda c1_pf: ladder(c1_pf).loss_db(1 / PERIOD) - loss_db, 1e-3, 1e3, xtol=1e-12)
    return ladder(c1_pf)


@pytest.mark.parametrize("allocation, hd3, hd7", [
    ([5, 8, 8, 5], -55.5, -62.9),
    ([8, 13, 13, 8], -63.9, -71.2),
    ([13, 21, 21, 13], -72.2, -79.6),
    ([21, 34, 34, 21], -80.6, -88.0),
])
def test_staircase_without_filter(allocation, hd3, hd7):
    result = spectrum.predict(allocation, UNIT_CURRENT, no_filter())
    print(f"{allocation}: HD3 {result.hd(3):.2f} dBc, HD5 {result.hd(5):.1f} dBc, "
          f"HD7 {result.hd(7):.2f} dBc, HD9 {result.hd(9):.3f} dBc, HD11 {result.hd(11):.3f} dBc")
    assert result.hd(9) == pytest.approx(-20 * math.log10(9), abs=1e-6)
    assert result.hd(11) == pytest.approx(-20 * math.log10(11), abs=1e-6)
    assert result.hd(3) == pytest.approx(hd3, abs=0.1)
    assert result.hd(7) == pytest.approx(hd7, abs=0.1)
    assert result.hd(5) < -250
    assert max(result.hd(n) for n in range(2, 26, 2)) < -250
    assert result.dc_mv == pytest.approx(0.0, abs=1e-9)


def test_unfiltered_amplitude_follows_highest_step():
    # Compare with 1.034 times the step
    result = spectrum.predict(BASE, UNIT_CURRENT, no_filter(r1=3200.0))
    step = sum(BASE) * UNIT_CURRENT * 3200.0
    print(f"amplitude {result.amplitude_vpp:.4f} Vpp for a highest step of {step:.4f} V")
    assert result.amplitude_vpp / (2 * step) == pytest.approx(1.0347, abs=1e-4)


@pytest.mark.parametrize("ratio, hd9", [(1.0, -44.2), (0.5, -47.4), (0.1, -50.5)])
def test_ladder_sections_load_each_other(ratio, hd9):
    ladder = tuned_ladder(ratio)
    result = spectrum.predict(BASE, UNIT_CURRENT, ladder)
    print(f"C2/C1 = {ratio}: C1 {ladder.c1 * 1e12:.4f} pF, loss {result.loss_db:.4f} dB, "
          f"HD9 {result.hd(9):.2f} dBc, HD3 {result.hd(3):.2f} dBc")
    assert result.loss_db == pytest.approx(6.0, abs=1e-6)
    assert result.hd(9) == pytest.approx(hd9, abs=0.1)


def test_ladder_is_not_two_isolated_poles():
    # At 6 dB of loss at 2 MHz, two isolated poles both sit at 2 MHz.
    ladder = tuned_ladder(1.0)
    ladder_rejection = ladder.loss_db(9 / PERIOD) - ladder.loss_db(1 / PERIOD)
    isolated_rejection = 20 * math.log10(abs((1 + 9j) / (1 + 1j)) ** 2)
    print(f"rejection of 18 MHz against 2 MHz: equal-section ladder {ladder_rejection:.2f} dB, "
          f"two isolated poles {isolated_rejection:.2f} dB")
    assert isolated_rejection == pytest.approx(32.3, abs=0.05)
    assert isolated_rejection - ladder_rejection > 7.0


def test_ladder_against_ngspice(tmp_path):
    ladder = spectrum.Ladder(r1=3300.0, r2=27000.0, c1s=9.1e-12, c1d=1.7e-12, c2s=0.25e-12, c2d=0.12e-12,
                             cl=1e-12, c1_extracted=0.31e-12, c2_extracted=0.07e-12)
    run = tmp_path / "ngspice_ac"
    run.mkdir()
    deck = run / "ladder.cir"
    elements = [
        ("Iin an ap dc 0 ac 0.5", None),
        ("Vdd vdd 0 dc 1.8", None),
        ("R1p ap vdd", ladder.r1), ("R1n an vdd", ladder.r1),
        ("C1sp ap 0", ladder.c1s), ("C1sn an 0", ladder.c1s), ("C1d ap an", ladder.c1d),
        ("C1xp ap 0", ladder.c1_extracted), ("C1xn an 0", ladder.c1_extracted),
        ("R2p ap op", ladder.r2), ("R2n an on", ladder.r2),
        ("C2sp op 0", ladder.c2s), ("C2sn on 0", ladder.c2s), ("C2d op on", ladder.c2d),
        ("CLp op 0", ladder.cl), ("CLn on 0", ladder.cl),
        ("C2xp op 0", ladder.c2_extracted), ("C2xn on 0", ladder.c2_extracted),
    ]
    lines = ["* output ladder ac run"]
    lines += [text if value is None else f"{text} {spice_value(value)}" for text, value in elements]
    lines += [
        ".control",
        "set num_threads=1",
        "ac lin 17 2meg 18meg",
        "let gain = db(v(op) - v(on))",
        "meas ac at2 find gain at=2e6",
        "meas ac at18 find gain at=18e6",
        'echo "LADDER_GAIN $&at2 $&at18"',
        "quit",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(lines) + "\n")

    # Run ngspice on one thread
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH, so the ladder cannot be compared"
    print(f"running {ngspice} -b {deck.name} in {run}")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    completed = subprocess.run([ngspice, "-b", deck.name], cwd=run, env=environment,
                               capture_output=True, text=True, timeout=120)
    print(completed.stdout[-2000:])
    assert completed.returncode == 0, f"ngspice failed: {completed.stderr[-2000:]}"

    # Parse and compare the gains
    found = re.findall(r"^LADDER_GAIN\s+(\S+)\s+(\S+)\s*$", completed.stdout, flags=re.MULTILINE)
    assert len(found) == 1, "ngspice printed no LADDER_GAIN line"
    simulated = [float(value) for value in found[0]]
    predicted = 20 * np.log10(np.abs(ladder.response([2e6, 18e6])))
    for frequency, spice_db, model_db in zip((2, 18), simulated, predicted):
        print(f"{frequency} MHz: ngspice {spice_db:.4f} dB ohm, spectrum {model_db:.4f} dB ohm")
        assert model_db == pytest.approx(spice_db, abs=0.1)


def periodic_samples(system, drive, breakpoints, period, sample_times, output):
    # Step x' = A x + b exactly over each interval where b is constant.
    size = system.shape[0]
    points = np.unique(np.concatenate([[0.0, period], np.mod(breakpoints, period), sample_times]))
    steps = []
    for start, stop in zip(points[:-1], points[1:]):
        if stop - start <= 0:
            continue
        augmented = np.zeros((size + 1, size + 1))
        augmented[:size, :size] = system
        augmented[:size, size] = drive(0.5 * (start + stop))
        exponential = expm(augmented * (stop - start))
        steps.append((start, stop, exponential[:size, :size], exponential[:size, size]))

    # Find the periodic state
    transition = np.eye(size)
    forced = np.zeros(size)
    for _, _, matrix, vector in steps:
        transition = matrix @ transition
        forced = matrix @ forced + vector
    state = np.linalg.solve(np.eye(size) - transition, forced)
    start_state = state.copy()

    # Record the samples
    wanted = {float(time): index for index, time in enumerate(sample_times)}
    samples = np.full(len(sample_times), np.nan)
    if 0.0 in wanted:
        samples[wanted[0.0]] = output @ state
    for start, stop, matrix, vector in steps:
        state = matrix @ state + vector
        if float(stop) in wanted:
            samples[wanted[float(stop)]] = output @ state
    assert np.allclose(state, start_state, rtol=1e-9, atol=1e-12), "the period did not close"
    assert not np.any(np.isnan(samples)), "a sample time was missed"
    return samples


def independent_edges(groups, dcv, spe):
    # Place edges from the definitions
    rising = []
    falling = []
    for k in range(groups):
        centre = (k + 1) * PERIOD / 10 + PERIOD / 4 + spe[k] * PERIOD / 100
        width = PERIOD / 2 + dcv[k] * PERIOD / 100
        rising.append(centre - width / 2)
        falling.append(centre + width / 2)
    return np.array(rising), np.array(falling)


def steering(rising, falling, weights, time):
    # Split the current between outputs
    phase = np.mod(time - rising, PERIOD) < np.mod(falling - rising, PERIOD)
    to_outp = float(np.sum(weights[phase]))
    return to_outp, float(np.sum(weights)) - to_outp


def ladder_waveform(ladder, allocation, unit_current, dcv, spe, mv, start, periods=1):
    # Build the four-node circuit
    c1_side = ladder.c1s + ladder.c1d + ladder.c1_extracted
    c2_side = ladder.c2s + ladder.c2d + ladder.cl + ladder.c2_extracted
    capacitance = np.array([
        [c1_side, -ladder.c1d, 0, 0],
        [-ladder.c1d, c1_side, 0, 0],
        [0, 0, c2_side, -ladder.c2d],
        [0, 0, -ladder.c2d, c2_side],
    ])
    g1, g2 = 1 / ladder.r1, 1 / ladder.r2
    conductance = np.array([
        [g1 + g2, 0, -g2, 0],
        [0, g1 + g2, 0, -g2],
        [-g2, 0, g2, 0],
        [0, -g2, 0, g2],
    ])
    supply = 1.8
    inverse = np.linalg.inv(capacitance)
    system = -inverse @ conductance

    weights = unit_current * np.array(allocation) * (1 + np.array(mv) / 100)
    rising, falling = independent_edges(len(allocation), dcv, spe)

    def drive(time):
        outp, outn = steering(rising, falling, weights, time)
        return inverse @ np.array([supply * g1 - outp, supply * g1 - outn, 0, 0])

    # Sample one period, repeat it
    sample_times = np.mod(start + fft.SAMPLE_STEP * np.arange(fft.SAMPLES_PER_PERIOD), PERIOD)
    output = np.array([0, 0, 1.0, -1.0])
    one_period = periodic_samples(system, drive, np.concatenate([rising, falling]), PERIOD, sample_times, output)
    return np.tile(one_period, periods)


def test_prediction_against_time_domain():
    ladder = spectrum.Ladder(r1=3200.0, r2=32000.0, c1s=10e-12, c1d=2e-12, c2s=0.2e-12, c2d=0.1e-12,
                             cl=1e-12, c1_extracted=0.3e-12, c2_extracted=0.1e-12)
    dcv = [0.8, -0.5, 0.3, -0.2]
    spe = [0.4, -0.3, 0.6, -0.1]
    mv = [1.5, -2.0, 0.7, -1.1]
    predicted = spectrum.predict(BASE, UNIT_CURRENT, ladder, dcv=dcv, spe=spe, mv=mv)
    print("comparing the prediction with the exact state-space response over two periods")
    samples = ladder_waveform(ladder, BASE, UNIT_CURRENT, dcv, spe, mv, start=0.37e-9, periods=2)
    measured = fft.analyse(samples)

    compared = 0
    for harmonic in range(2, fft.HARMONICS + 1):
        model, simulated = predicted.hd(harmonic), measured.hd(harmonic)
        print(f"hd{harmonic}: spectrum {model:8.2f} dBc, time domain {simulated:8.2f} dBc")
        if model > -100:
            assert simulated == pytest.approx(model, abs=0.1)
            compared += 1
    print(f"amplitude {predicted.amplitude_vpp:.5f} / {measured.amplitude_vpp:.5f} Vpp, "
          f"DC {predicted.dc_mv:.4f} / {measured.dc_mv:.4f} mV, THD {predicted.thd_db:.2f} / {measured.thd_db:.2f} dB")
    assert compared >= 15
    assert measured.amplitude_vpp == pytest.approx(predicted.amplitude_vpp, rel=1e-3)
    assert measured.dc_mv == pytest.approx(predicted.dc_mv, rel=1e-3)
    assert measured.thd_db == pytest.approx(predicted.thd_db, abs=0.1)
    assert measured.sfdr_dbc == pytest.approx(predicted.sfdr_dbc, abs=0.1)


def test_staircase_through_two_isolated_poles():
    # Pass the staircase through two poles
    tau = PERIOD / (2 * math.pi)
    system = np.array([[-1 / tau, 0.0], [1 / tau, -1 / tau]])
    weights = np.array(BASE, dtype=float)
    rising, falling = independent_edges(4, [0.0] * 4, [0.0] * 4)

    def drive(time):
        outp, outn = steering(rising, falling, weights, time)
        return np.array([(outp - outn) / tau, 0.0])

    sample_times = fft.SAMPLE_STEP * np.arange(fft.SAMPLES_PER_PERIOD)
    one_period = periodic_samples(system, drive, np.concatenate([rising, falling]), PERIOD, sample_times,
                                  np.array([0.0, 1.0]))
    result = fft.analyse(np.tile(one_period, 2))
    print(f"two periods of 250 samples: HD2 {result.hd(2):.1f} dBc, HD3 {result.hd(3):.2f} dBc, "
          f"HD9 {result.hd(9):.2f} dBc, THD {result.thd_db:.2f} dB")
    assert result.hd(3) == pytest.approx(-77.9, abs=0.2)
    assert result.hd(9) == pytest.approx(-51.3, abs=0.2)
    assert result.hd(2) < -120

    # Refuse the linearized window
    linearized = np.append(np.tile(one_period, 2), one_period[0])
    with pytest.raises(fft.FftError, match="501 samples"):
        fft.analyse(linearized)


def test_edges_follow_the_errors():
    rising, falling = spectrum.edges([2.0, 0.0, 0.0, 0.0], [0.0, 1.0, 0.0, 0.0])
    print(f"rising edges {np.round(rising * 1e9, 3)} ns, falling edges {np.round(falling * 1e9, 3)} ns")
    assert rising[0] == pytest.approx(50e-9 - 5e-9)
    assert falling[0] == pytest.approx(300e-9 + 5e-9)
    assert rising[1] == pytest.approx(100e-9 + 5e-9)
    assert falling[1] == pytest.approx(350e-9 + 5e-9)


def test_common_errors_leave_odd_harmonics():
    # A common SPE only delays the tone; a common DCV keeps odd cancellation and adds even harmonics.
    ideal = spectrum.predict(BASE, UNIT_CURRENT, no_filter())
    shifted = spectrum.predict(BASE, UNIT_CURRENT, no_filter(), spe=[3.0] * 4)
    widened = spectrum.predict(BASE, UNIT_CURRENT, no_filter(), dcv=[1.0] * 4)
    print(f"HD3 ideal {ideal.hd(3):.3f}, common SPE {shifted.hd(3):.3f}, common DCV {widened.hd(3):.3f} dBc; "
          f"HD2 with common DCV {widened.hd(2):.2f} dBc, DC {widened.dc_mv:.3f} mV")
    for harmonic in range(1, fft.HARMONICS + 1):
        assert shifted.hd(harmonic) == pytest.approx(ideal.hd(harmonic), abs=1e-6) or ideal.hd(harmonic) < -250
    assert widened.hd(3) == pytest.approx(ideal.hd(3), abs=0.1)
    assert widened.hd(5) < -250
    assert widened.hd(2) > -60
    assert widened.dc_mv < 0


def test_one_error_of_each_kind():
    ladder = tuned_ladder(0.1)
    cases = {"DCV": {"dcv": [0.1, 0, 0, 0]}, "SPE": {"spe": [0.1, 0, 0, 0]}, "MV": {"mv": [1.0, 0, 0, 0]}}
    for name, errors in cases.items():
        result = spectrum.predict(BASE, UNIT_CURRENT, ladder, **errors)
        print(f"{name} on phase 1: HD2 {result.hd(2):.1f}, HD3 {result.hd(3):.1f}, HD5 {result.hd(5):.1f} dBc, "
              f"THD {result.thd_db:.2f} dB")
        assert result.hd(5) > -200
    assert spectrum.predict(BASE, UNIT_CURRENT, ladder, mv=[1.0, 0, 0, 0]).hd(2) < -250


@pytest.mark.parametrize("arguments, message", [
    ({"dcv": [50.0, 0, 0, 0]}, "duty cycle at 100%"),
    ({"dcv": [0, -50.0, 0, 0]}, "duty cycle at 0%"),
    ({"dcv": [0, 0, 62.5, 0]}, "strictly between"),
    ({"dcv": [0, 0, 0, -75.0]}, "strictly between"),
    ({"allocation": [8, -13, 13, 8]}, "negative"),
    ({"allocation": []}, "empty"),
    ({"allocation": [0, 0, 0, 0]}, "no units"),
    ({"allocation": [8, 13.5, 13, 8]}, "not an integer"),
    ({"mv": [0, -120.0, 0, 0]}, "negative current"),
    ({"spe": [0, 0, float("nan"), 0]}, "not a finite number"),
    ({"dcv": [0.1, 0.2]}, "2 values for 4 phases"),
    ({"unit_current": -1e-6}, "must be positive"),
])
def test_limit_inputs_fail(arguments, message):
    values = {"allocation": BASE, "unit_current": UNIT_CURRENT, "ladder": tuned_ladder(0.1)}
    values.update(arguments)
    print(f"expecting {message!r} from {arguments}")
    with pytest.raises(spectrum.SpectrumError, match=message):
        spectrum.predict(**values)


@pytest.mark.parametrize("values, message", [
    ({"r1": -3200.0}, "r1 = -3200.0 must be positive"),
    ({"r2": 0.0}, "r2 = 0.0 must be positive"),
    ({"c1s": -1e-12}, "c1s = -1e-12 is negative"),
    ({"c2d": -0.1e-12}, "c2d = -1e-13 is negative"),
    ({"cl": float("inf")}, "not a finite number"),
])
def test_bad_ladder_fails(values, message):
    ladder = {"r1": 3200.0, "r2": 32000.0, "c1s": 10e-12, "c2s": 0.2e-12}
    ladder.update(values)
    print(f"expecting {message!r} from {values}")
    with pytest.raises(spectrum.SpectrumError, match=message):
        spectrum.Ladder(**ladder)


def test_command_predicts_from_file(capsys):
    path = CASES / "predict_8_13_13_8.toml"
    assert spectrum.main([str(path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "predict: 4 groups 8/13/13/8, 42 units of 2.5 uA" in out
    assert re.search(r"^hd9_dbc\s+-\d+\.\d+$", out, flags=re.MULTILINE)
    assert re.search(r"^sfdr_dbc\s+\d+\.\d+\s+largest spur hd\d+$", out, flags=re.MULTILINE)


def test_command_options_override_file(capsys):
    path = CASES / "predict_8_13_13_8.toml"
    assert spectrum.main([str(path), "--allocation", "5,8,8,5", "--dcv-percent", "0,0,0,0",
                          "--spe-percent", "0,0,0,0", "--mv-percent", "0,0,0,0", "--c2-extracted-pf", "0"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "5/8/8/5, 26 units" in out
    hd3 = float(re.search(r"^hd3_dbc\s+(\S+)$", out, flags=re.MULTILINE).group(1))
    expected = spectrum.predict([5, 8, 8, 5], UNIT_CURRENT, spectrum.Ladder(
        r1=3200.0, r2=32000.0, c1s=10e-12, c1d=2e-12, c2s=0.2e-12, c2d=0.1e-12, c1_extracted=0.3e-12))
    assert hd3 == pytest.approx(expected.hd(3), abs=0.01)


@pytest.mark.parametrize("make_arguments, message", [
    (lambda tmp: [str(tmp / "absent.toml")], "not found"),
    (lambda tmp: [str(CASES / "predict_garbled.toml")], "not valid TOML"),
    (lambda tmp: [str(CASES / "predict_8_13_13_8.toml"), "--r2-ohm", "-5"], "r2_ohm = -5.0 must be positive"),
    (lambda tmp: [str(CASES / "predict_8_13_13_8.toml"), "--c1d-pf", "-0.5"], "c1d_pf = -0.5 is negative"),
    (lambda tmp: [str(CASES / "predict_8_13_13_8.toml"), "--dcv-percent", "50,0,0,0"], "duty cycle at 100%"),
    (lambda tmp: [str(CASES / "predict_8_13_13_8.toml"), "--allocation", "8,-13,13,8"], "negative"),
    (lambda tmp: ["--allocation", "8,13,13,8", "--unit-current-ua", "2.5", "--r1-ohm", "3200"], "no r2_ohm"),
    (lambda tmp: ["--unit-current-ua", "2.5"], "no allocation"),
])
def test_command_fails_on_bad_input(tmp_path, capsys, make_arguments, message):
    arguments = make_arguments(tmp_path)
    print(f"expecting {message!r} from predict {' '.join(arguments)}")
    assert spectrum.main(arguments) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert message in captured.err
    assert "Traceback" not in captured.err


@pytest.mark.parametrize("text, message", [
    ("[adder]\nallocation = \"8,13,13,8\"\nunit_current_ua = 2.5\n[filter]\nr1_ohm = 1e3\nr2_ohm = 1e4\n"
     "c1s_pf = 5.0\nc2s_pf = 0.1\n", "not a list"),
    ("[adder]\nallocation = [8, 13, 13, 8]\nunit_current_ua = 2.5\n[filter]\nr1_ohm = \"3k\"\nr2_ohm = 1e4\n"
     "c1s_pf = 5.0\nc2s_pf = 0.1\n", "r1_ohm = '3k' is not a finite number"),
    ("[adder]\nallocation = [8, 13, 13, 8]\nunit_current_ua = 2.5\n[filter]\nr1_ohm = 1e3\nr2_ohm = 1e4\n"
     "c1s_pf = 5.0\nc2s_pf = 0.1\n[errors]\ndcv = [0, 0, 0, 0]\n", "unknown keys dcv"),
    ("adder = 5\n", "adder is not a table"),
])
def test_command_fails_on_garbled_values(tmp_path, capsys, text, message):
    path = tmp_path / "inputs.toml"
    path.write_text(text)
    print(f"expecting {message!r}")
    assert spectrum.main([str(path)]) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert message in captured.err


def test_command_fails_on_unreadable_option(capsys):
    with pytest.raises(SystemExit) as stop:
        spectrum.main(["--allocation", "8,x,13,8"])
    assert stop.value.code != 0
    assert "not a comma-separated list" in capsys.readouterr().err


def segmented_ladder():
    return spectrum.Ladder(r1=6600.0, r2=52700.0, c1s=0.0, c1d=6.1e-12, c2s=0.0, cl=1e-12, r1_segments=2,
                           r2_segments=10, r1_body=9.0e-15, r2_body=14.2e-15)


def test_segmented_ladder_against_ngspice(tmp_path):
    ladder = segmented_ladder()
    lines = ["* segmented output ladder ac run", "Iin an ap dc 0 ac 0.5", "Vdd vdd 0 dc 1.8",
             f"C1d ap an {spice_value(ladder.c1d)}", f"CLp op 0 {spice_value(ladder.cl)}",
             f"CLn on 0 {spice_value(ladder.cl)}"]
    for side in ("p", "n"):
        lines += segment_lines(f"s1{side}", f"a{side}", "vdd", ladder.r1, ladder.r1_body, 2)
        lines += segment_lines(f"s2{side}", f"a{side}", f"o{side}", ladder.r2, ladder.r2_body, 10)
    lines += [".control", "set num_threads=1", "ac lin 17 2meg 18meg",
              "let output = db(v(op) - v(on))", "let internal = db(v(ap) - v(an))",
              "meas ac out2 find output at=2e6", "meas ac out18 find output at=18e6",
              "meas ac in2 find internal at=2e6", "meas ac in18 find internal at=18e6",
              'echo "LADDER_GAIN $&out2 $&out18 $&in2 $&in18"', "quit", ".endc", ".end"]
    run = tmp_path / "segmented"
    run.mkdir()
    (run / "ladder.cir").write_text("\n".join(lines) + "\n")
    print(f"running ngspice -b ladder.cir in {run}")
    completed = subprocess.run(["ngspice", "-b", "ladder.cir"], cwd=run, env=dict(os.environ, OMP_NUM_THREADS="1"),
                               capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0, f"ngspice failed: {completed.stderr[-2000:]}"
    found = re.findall(r"^LADDER_GAIN\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", completed.stdout, flags=re.MULTILINE)
    assert len(found) == 1, "ngspice printed no LADDER_GAIN line"
    simulated = [float(value) for value in found[0]]
    frequencies = [2e6, 18e6]
    predicted = list(20 * np.log10(np.abs(ladder.response(frequencies))))
    predicted += list(20 * np.log10(np.abs(ladder.internal(frequencies))))
    for name, spice_db, model_db in zip(("output 2 MHz", "output 18 MHz", "internal 2 MHz", "internal 18 MHz"),
                                        simulated, predicted):
        print(f"{name}: ngspice {spice_db:.5f} dB ohm, spectrum {model_db:.5f} dB ohm")
        assert model_db == pytest.approx(spice_db, abs=0.002)


def test_body_capacitance_lowers_the_tone():
    # Compare with the lumped form, which the ladder takes without body capacitance
    body = segmented_ladder()
    bare = dataclasses.replace(body, r1_body=0.0, r2_body=0.0)
    tiny = dataclasses.replace(body, r1_body=1e-24, r2_body=1e-24)
    frequencies = np.arange(1, 10) / PERIOD
    assert np.allclose(tiny.response(frequencies), bare.response(frequencies), rtol=1e-9)
    assert np.allclose(tiny.internal(frequencies), bare.internal(frequencies), rtol=1e-9)
    loss = bare.loss_db(frequencies) - body.loss_db(frequencies)
    print("body capacitance moves the gain by " + ", ".join(f"{value:+.3f}" for value in loss) + " dB")
    assert np.all(loss < 0)
    assert np.all(np.diff(loss) < 0)


@pytest.mark.parametrize("values", [
    {"r1_segments": 0}, {"r2_segments": 1.5}, {"r1_segments": True}, {"r2_segments": 1001},
    {"r1_body": -1e-15}, {"r2_body": float("nan")}, {"r1_segments": "2"},
])
def test_refused_segments_and_body(values):
    with pytest.raises(spectrum.SpectrumError) as error:
        dataclasses.replace(segmented_ladder(), **values)
    print(error.value)
