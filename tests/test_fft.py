# Coherent FFT tests
import math

import numpy as np
import pytest

from cinch_tone.model import fft

SAMPLES = fft.SAMPLES_PER_PERIOD
OMEGA = 2 * math.pi / (SAMPLES * fft.SAMPLE_STEP)


def tone(periods, fundamental=0.2, harmonics=None, dc=0.0, start=1.3e-9):
    # Build a tone from dBc levels
    time = start + fft.SAMPLE_STEP * np.arange(SAMPLES * periods)
    wave = dc + fundamental * np.sin(OMEGA * time + 0.4)
    for harmonic, (level_dbc, phase) in (harmonics or {}).items():
        wave += fundamental * 10 ** (level_dbc / 20) * np.sin(harmonic * OMEGA * time + phase)
    return time, wave


KNOWN = {3: (-62.0, 0.3), 5: (-75.5, 1.1), 7: (-58.0, -2.0), 9: (-45.0, 2.7), 11: (-48.0, 0.0),
         19: (-70.0, 1.9), 25: (-90.0, -0.7)}


@pytest.mark.parametrize("periods", [1, 2, 3])
def test_known_harmonics(periods):
    _, wave = tone(periods, harmonics=KNOWN)
    result = fft.analyse(wave)
    print(f"{periods} periods: amplitude {result.amplitude_vpp:.6f} Vpp, THD {result.thd_db:.3f} dB, "
          f"SFDR {result.sfdr_dbc:.3f} dBc at hd{result.spur_harmonic}, HD2 {result.hd(2):.1f} dBc")
    for harmonic, (level_dbc, _) in KNOWN.items():
        print(f"  hd{harmonic}: {result.hd(harmonic):.3f} dBc, expected {level_dbc} dBc")
        assert result.hd(harmonic) == pytest.approx(level_dbc, abs=0.1)
    assert result.hd(2) < -120
    assert result.amplitude_vpp == pytest.approx(0.4, rel=1e-9)
    expected_thd = 10 * math.log10(sum(10 ** (KNOWN[n][0] / 10) for n in KNOWN if n <= 9))
    assert result.thd_db == pytest.approx(expected_thd, abs=0.01)
    assert result.sfdr_dbc == pytest.approx(45.0, abs=0.01)
    assert result.spur_harmonic == 9
    assert set(result.named()) >= {"thd_db", "sfdr_dbc", "dc_mv", "amplitude_vpp"} | {
        f"hd{n}_dbc" for n in range(2, 10)}


@pytest.mark.parametrize("count", [501, 249, 251, 0, 750 + 1, 125])
def test_window_of_wrong_length_fails(count):
    print(f"expecting {count} samples to be refused")
    with pytest.raises(fft.FftError, match=f"{count} samples is not a whole number of periods of 250"):
        fft.analyse(np.zeros(count))


def test_two_dimensional_input_fails():
    with pytest.raises(fft.FftError, match="one column"):
        fft.analyse(np.zeros((250, 2)))


def test_dc_is_reported_apart_from_sfdr():
    harmonics = {3: (-50.0, 0.2), 7: (-60.0, 0.0)}
    _, clean = tone(2, harmonics=harmonics)
    dc = 0.2 * 10 ** (-35 / 20)
    _, offset = tone(2, harmonics=harmonics, dc=dc)
    without, with_dc = fft.analyse(clean), fft.analyse(offset)
    print(f"SFDR {without.sfdr_dbc:.4f} dBc without DC, {with_dc.sfdr_dbc:.4f} dBc with DC at -35 dBc; "
          f"dc_mv {with_dc.dc_mv:.4f} mV, THD {with_dc.thd_db:.3f} dB")
    assert with_dc.sfdr_dbc == pytest.approx(without.sfdr_dbc, abs=1e-6)
    assert with_dc.sfdr_dbc == pytest.approx(50.0, abs=0.01)
    assert with_dc.spur_harmonic == 3
    assert with_dc.thd_db == pytest.approx(without.thd_db, abs=1e-6)
    assert with_dc.dc_mv == pytest.approx(dc * 1e3, rel=1e-9)
    assert without.dc_mv == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("larger, smaller", [(3, 17), (17, 3), (2, 24), (24, 2)])
def test_sfdr_finds_the_larger_spur(larger, smaller):
    _, wave = tone(2, harmonics={larger: (-52.0, 0.5), smaller: (-57.0, 1.0)})
    result = fft.analyse(wave)
    print(f"hd{larger} at -52 dBc, hd{smaller} at -57 dBc: SFDR {result.sfdr_dbc:.3f} dBc at hd{result.spur_harmonic}")
    assert result.spur_harmonic == larger
    assert result.sfdr_dbc == pytest.approx(52.0, abs=0.01)


def test_spur_above_the_ninth_counts_in_sfdr_but_not_thd():
    _, wave = tone(1, harmonics={3: (-70.0, 0.0), 11: (-48.0, 0.0)})
    result = fft.analyse(wave)
    print(f"SFDR {result.sfdr_dbc:.3f} dBc at hd{result.spur_harmonic}, THD {result.thd_db:.3f} dB")
    assert result.spur_harmonic == 11
    assert result.thd_db == pytest.approx(-70.0, abs=0.01)


def ramped_tone(levels):
    # Each period holds one amplitude, so its fundamental is known exactly.
    pieces = []
    for index, level in enumerate(levels):
        time = fft.SAMPLE_STEP * np.arange(SAMPLES * index, SAMPLES * (index + 1))
        pieces.append(level * np.sin(OMEGA * time + 0.9))
    return np.concatenate(pieces)


@pytest.mark.parametrize("levels, periods", [
    ([0.0, 0.1, 0.3, 0.6, 0.8, 10 ** (-0.99 / 20), 1.0, 1.0, 1.0, 1.0], 5),
    ([0.0, 0.1, 0.3, 0.6, 0.8, 10 ** (-1.01 / 20), 1.0, 1.0, 1.0, 1.0], 6),
    ([0.0, 0.5, 10 ** (1.01 / 20), 10 ** (0.99 / 20), 1.0, 1.0], 3),
    ([0.0, 0.7, 0.95, 1.0, 0.85, 1.0, 1.0, 1.0], 5),
    ([1.0, 1.0, 1.0], 0),
])
def test_startup_count(levels, periods):
    wave = ramped_tone([0.3 * level for level in levels])
    amplitudes = fft.period_amplitudes(wave)
    count = fft.startup_periods(amplitudes)
    print(f"period amplitudes {np.round(amplitudes, 5)} Vpp: start-up after {count} periods")
    assert amplitudes == pytest.approx([0.6 * level for level in levels], abs=1e-12)
    assert count == periods


def test_startup_without_tone_fails():
    with pytest.raises(fft.FftError, match="never started"):
        fft.startup_periods([0.1, 0.2, 0.0])


def write_waveform(path, time, wave, header=None):
    lines = [header] if header else []
    lines += [f" {t:.12e}  {v:.12e}" for t, v in zip(time, wave)]
    path.write_text("\n".join(lines) + "\n")


def test_file_round_trip(tmp_path, capsys):
    time, wave = tone(2, harmonics=KNOWN, start=1.0e-6)
    path = tmp_path / "tone.txt"
    write_waveform(path, time, wave, header="time v(op,on)")
    loaded_time, loaded = fft.load_waveform(path)
    assert loaded.size == 500
    assert fft.analyse(loaded).hd(9) == pytest.approx(-45.0, abs=0.1)
    assert fft.main([str(path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "500 samples, 2 periods" in out
    assert "startup_periods" in out


def test_linearized_file_fails(tmp_path, capsys):
    # Keep both end points, like linearize
    time = 1.0e-6 + fft.SAMPLE_STEP * np.arange(501)
    wave = 0.2 * np.sin(OMEGA * time)
    path = tmp_path / "linearized.txt"
    write_waveform(path, time, wave)
    assert fft.main([str(path)]) == 1
    err = capsys.readouterr().err
    print(err)
    assert "501 samples is not a whole number of periods" in err


@pytest.mark.parametrize("text, message", [
    ("0 0.1\n2e-9 0.2\n4e-9\n", "line 3: expected two columns"),
    ("0 0.1\n2e-9 zero\n", "line 2: '2e-9 zero' is not two numbers"),
    ("0 0.1\n2e-9 0.2 0.3\n", "line 2: expected two columns"),
    ("", "holds no samples"),
    ("0 0.1\n2e-9 0.2\n5e-9 0.3\n", "not on a 2 ns grid"),
    ("time value\nstart 0.1\n", "line 2: 'start 0.1' is not two numbers"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "waveform.txt"
    path.write_text(text)
    print(f"expecting {message!r}")
    with pytest.raises(fft.FftError, match=message):
        fft.load_waveform(path)


def test_missing_file_fails(tmp_path, capsys):
    assert fft.main([str(tmp_path / "absent.txt")]) == 1
    assert "not found" in capsys.readouterr().err


def test_non_finite_sample_fails():
    _, wave = tone(1)
    wave[17] = np.nan
    with pytest.raises(fft.FftError, match="not a finite number"):
        fft.analyse(wave)


def test_uneven_steps_resample_onto_the_grid():
    # Step a 2 MHz tone and its 3rd harmonic at 0.3 to 0.5 ns, as a simulator would
    steps = np.resize([0.3e-9, 0.5e-9, 0.4e-9], 6000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    wave = 0.2 * np.sin(OMEGA * time) + 0.2e-3 * np.sin(3 * OMEGA * time)
    samples = fft.resample(time, wave, 500e-9, 2)
    found = fft.analyse(samples)
    print(f"amplitude {found.amplitude_vpp:.5f} Vpp, HD3 {found.hd(3):.2f} dBc")
    assert samples.size == 2 * SAMPLES
    assert found.amplitude_vpp == pytest.approx(0.4, rel=1e-4)
    assert found.hd(3) == pytest.approx(-60.0, abs=0.05)


@pytest.mark.parametrize("start, message", [(0.0 - 1e-9, "outside the run"), (2.0e-6 - 1e-9, "outside the run")])
def test_window_past_either_end_fails(start, message):
    time = np.linspace(0.0, 2.0e-6, 4001)
    with pytest.raises(fft.FftError, match=message):
        fft.resample(time, np.zeros_like(time), start, 1)


def test_garbled_resample_input_fails():
    with pytest.raises(fft.FftError, match="equal columns"):
        fft.resample([0.0, 1e-6], [0.0], 0.0, 1)
    with pytest.raises(fft.FftError, match="runs backwards"):
        fft.resample([0.0, 2e-6, 1e-6], [0.0, 0.0, 0.0], 0.0, 1)
