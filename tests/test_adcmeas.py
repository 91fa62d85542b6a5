# Tests of the converter measurements
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPTS = os.path.join(HERE, "..", "scripts")
sys.path.insert(0, SCRIPTS)
sys.path.insert(0, HERE)

import adcmeas  # noqa: E402
from synthetic import write_record  # noqa: E402

LSB = 125e-9
COLUMNS = ["time", "phi2", "clk", "iin", "valid"] + [f"c{bit}" for bit in range(7)]


def run_script(name, *arguments):
    """Run a measurement script as the benches do and return its result."""
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, name), *map(str, arguments)],
                          capture_output=True, text=True)


def centres(codes):
    return [-8e-6 + (code + 0.5) * LSB for code in codes]


def judge(path, latency=5):
    pairs = adcmeas.sample_codes(adcmeas.read_wrdata(path, COLUMNS), 1.8, latency)
    return pairs, adcmeas.code_errors(pairs)


def test_ideal_code_known_values():
    assert adcmeas.ideal_code(-8e-6) == 0
    assert adcmeas.ideal_code(0.0) == 64
    assert adcmeas.ideal_code(-1e-9) == 63
    assert adcmeas.ideal_code(4e-6) == 96
    assert adcmeas.ideal_code(-4e-6) == 32
    assert adcmeas.ideal_code(8e-6) == 127
    assert adcmeas.ideal_code(7.99e-6) == 127


def test_perfect_record_has_no_error(tmp_path):
    codes = list(range(2, 126, 5))
    path = tmp_path / "ok.dat"
    write_record(path, centres(codes), codes)
    pairs, errors = judge(path)
    assert [code for _, _, code, _ in pairs] == codes
    assert adcmeas.worst_magnitude(errors) == 0


@pytest.mark.parametrize("first, second", [(2, -3), (-3, 2)])
def test_worst_error_is_signed_and_picked_in_either_order(tmp_path, first, second):
    codes = [10, 40, 70, 100]
    shown = [codes[0] + first, codes[1], codes[2] + second, codes[3]]
    path = tmp_path / "off.dat"
    write_record(path, centres(codes), shown)
    _, errors = judge(path)
    assert errors == [first, 0, second, 0]
    assert adcmeas.worst_magnitude(errors) == 3


@pytest.mark.parametrize("latency", [4, 6])
def test_one_period_latency_shift_fails(tmp_path, latency):
    codes = list(range(3, 127, 6))
    path = tmp_path / "shifted.dat"
    write_record(path, centres(codes), codes, latency=latency)
    _, errors = judge(path)
    assert adcmeas.worst_magnitude(errors) > 1


def test_post_script_reports_and_fails_on_shift(tmp_path):
    codes = list(range(3, 127, 5))[:24]
    good = tmp_path / "good.dat"
    write_record(good, centres(codes), codes)
    result = run_script("dc_codes_post.py", "--data", str(good), "--count", "24")
    assert result.returncode == 0, result.stderr
    assert "max_code_error_lsb = 0" in result.stdout
    late = tmp_path / "late.dat"
    write_record(late, centres(codes), codes, latency=6)
    result = run_script("dc_codes_post.py", "--data", str(late), "--count", "24")
    worst = float(result.stdout.split("max_code_error_lsb = ")[1].split()[0])
    assert worst > 1


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.read_wrdata(tmp_path / "absent.dat", COLUMNS)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time phi2 clk\n1e-9 0.0 x\n")
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.read_wrdata(garbled, ["time", "phi2", "clk"])
    short = tmp_path / "short.dat"
    short.write_text("time phi2\n1e-9 0.0\n")
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.read_wrdata(short, COLUMNS)
    result = run_script("dc_codes_post.py", "--data", str(garbled), "--count", "24")
    assert result.returncode != 0
    assert "max_code_error_lsb" not in result.stdout


@pytest.mark.parametrize("script, arguments", [
    ("dc_codes_post.py", ["--count", "24"]),
    ("tone_post.py", ["--count", "32", "--bin", "15"]),
    ("power_up_post.py", ["--ramp-end", "0", "--minimum", "20"]),
])
def test_post_scripts_fail_on_missing_record(tmp_path, script, arguments):
    result = run_script(script, "--data", str(tmp_path / "absent.dat"), *arguments)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_too_few_samples_fail(tmp_path):
    codes = [10, 20, 30]
    path = tmp_path / "few.dat"
    write_record(path, centres(codes), codes)
    result = run_script("dc_codes_post.py", "--data", str(path), "--count", "24")
    assert result.returncode != 0


def test_invalid_code_is_never_judged(tmp_path):
    codes = [10, 20, 30, 40]
    path = tmp_path / "invalid.dat"
    write_record(path, centres(codes), codes, valid_from=2)
    with pytest.raises(adcmeas.MeasurementError):
        judge(path)


def test_sndr_of_ideal_quantizer_and_of_known_noise():
    count, tone = 32, 15
    phase = 2 * math.pi * tone * np.arange(count) / count
    amplitude = 0.999 * 8e-6
    codes = [adcmeas.ideal_code(amplitude * math.sin(value + 0.3)) for value in phase]
    assert 41.0 < adcmeas.sndr_db(codes, tone) < 47.0
    # known answer: a sine of amplitude 1 with noise of rms 0.01 gives 37.0 dB
    noise = 0.01 * np.sqrt(2) * np.cos(2 * math.pi * 4 * np.arange(count) / count)
    record = np.sin(phase) + noise
    assert adcmeas.sndr_db(record, tone) == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=0.01)
    doubled = np.sin(phase) + 2 * noise
    assert adcmeas.sndr_db(doubled, tone) == pytest.approx(36.99 - 6.02, abs=0.02)


def test_sndr_rejects_bad_record():
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.sndr_db([1, 2, 3], 1)
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.sndr_db(np.sin(2 * math.pi * 3 * np.arange(32) / 32), 16)


@pytest.mark.parametrize("errors, expected", [([5, -3, 0, 0, 1, 0], 2), ([0, 0, -4, 1, 0], 3), ([0, 0, 0], 0)])
def test_settle_count(errors, expected):
    assert adcmeas.settle_count(errors) == expected


def test_settle_count_fails_when_never_settled():
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.settle_count([0, 0, 3])
    with pytest.raises(adcmeas.MeasurementError):
        adcmeas.settle_count([])


def test_dc_codes_post_counts_start_up_to_the_last_judged_code(tmp_path):
    held, staircase = [20] * 6, [40, 60, 80, 100]
    inputs = centres(held + staircase)
    shown = [127, 0, 24, 20, 20, 20] + staircase
    path = tmp_path / "dc_codes.dat"
    write_record(path, inputs, shown)
    script = "dc_codes_post.py"
    window = ["--skip", "6", "--count", "4"]
    result = run_script(script, "--data", str(path), *window, "--ramp-end", "0")
    assert result.returncode == 0, result.stderr
    assert "max_code_error_lsb = 0" in result.stdout
    assert "settle_samples = 3" in result.stdout
    # the first two samples fall before a ramp that ends at 1.1 us
    result = run_script(script, "--data", str(path), *window, "--ramp-end", "1.1e-6")
    assert "settle_samples = 1" in result.stdout
    # no ramp end, no count
    result = run_script(script, "--data", str(path), *window)
    assert "settle_samples" not in result.stdout


@pytest.mark.parametrize("wrong, expected", [(6, 7), (8, 9)])
def test_dc_codes_post_counts_past_a_late_staircase_error(tmp_path, wrong, expected):
    codes = [20] * 6 + [40, 60, 80, 100]
    shown = list(codes)
    shown[wrong] -= 2
    path = tmp_path / "dc_codes.dat"
    write_record(path, centres(codes), shown)
    result = run_script("dc_codes_post.py", "--data", str(path), "--skip", "6", "--count", "4", "--ramp-end", "0")
    assert result.returncode == 0, result.stderr
    assert "max_code_error_lsb = 2" in result.stdout
    assert f"settle_samples = {expected}" in result.stdout


def test_dc_codes_post_gives_no_count_when_the_last_code_is_wrong(tmp_path):
    codes = [20] * 6 + [40, 60, 80, 100]
    path = tmp_path / "dc_codes.dat"
    write_record(path, centres(codes), codes[:-1] + [103])
    result = run_script("dc_codes_post.py", "--data", str(path), "--skip", "6", "--count", "4", "--ramp-end", "0")
    assert result.returncode == 0, result.stderr
    assert "max_code_error_lsb = 3" in result.stdout
    assert "settle_samples =" not in result.stdout


def test_tone_post_known_answer_and_bad_input(tmp_path):
    count, tone = 32, 15
    phase = 2 * math.pi * tone * np.arange(count) / count + 0.3
    inputs = list(0.99 * 8e-6 * np.sin(phase))
    codes = [adcmeas.ideal_code(value) for value in inputs]
    good = tmp_path / "tone.dat"
    write_record(good, inputs, codes)
    script = "tone_post.py"
    result = run_script(script, "--data", str(good), "--count", "32", "--bin", "15")
    assert result.returncode == 0, result.stderr
    sndr = float(result.stdout.split("sndr_db = ")[1].split()[0])
    assert 41.0 < sndr < 47.0
    # a record that is one sample short must fail
    short = tmp_path / "short.dat"
    write_record(short, inputs[:31], codes[:31])
    result = run_script(script, "--data", str(short), "--count", "32", "--bin", "15")
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


def test_power_up_post_counts_from_the_ramp(tmp_path):
    codes = [90] * 24
    inputs = centres(codes)
    shown = [20, 127, 95, 91] + codes[4:]
    path = tmp_path / "power_up.dat"
    write_record(path, inputs, shown)
    script = "power_up_post.py"
    result = run_script(script, "--data", str(path), "--ramp-end", "0", "--minimum", "20")
    assert result.returncode == 0, result.stderr
    assert "settle_samples = 3" in result.stdout
    # counting from a later ramp end leaves out the first wrong samples
    result = run_script(script, "--data", str(path), "--ramp-end", "1.1e-6", "--minimum", "20")
    assert "settle_samples = 1" in result.stdout
    # a converter that never settles must fail
    stuck = tmp_path / "stuck.dat"
    write_record(stuck, inputs, [94] * 24)
    result = run_script(script, "--data", str(stuck), "--ramp-end", "0", "--minimum", "20")
    assert result.returncode != 0
    assert "settle_samples" not in result.stdout
