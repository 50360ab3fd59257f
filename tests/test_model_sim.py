import subprocess

import pytest

from filadder import model_sim
from filadder.model_sim import ModelError, convert, write_params

VREF = 1.2
LSB = VREF / 1024


def ideal_params(**changes):
    params = model_sim.quiet_params(VREF, [code * LSB for code in range(1024)], [(0.0, 0.0), (0.29, 0.0)])
    params.update(changes)
    return params


@pytest.mark.parametrize("slow", [False, True])
def test_ideal_model_converts_a_ramp_to_the_ideal_codes(tmp_path, slow):
    write_params(tmp_path / "params.txt", ideal_params())
    codes = list(range(0, 1024, 7 if slow else 1)) + [1023]
    inputs = [(code + 0.5) * LSB for code in codes]
    assert convert(tmp_path / "params.txt", inputs, 1, tmp_path / "run", slow=slow) == codes


def test_codes_follow_the_inputs_in_order(tmp_path):
    write_params(tmp_path / "params.txt", ideal_params())
    codes = [1023, 0, 512, 511, 300, 300, 5]
    inputs = [(code + 0.25) * LSB for code in codes]
    assert convert(tmp_path / "params.txt", inputs, 3, tmp_path / "run") == codes


def test_offset_follows_the_common_mode(tmp_path):
    # an offset of 4 LSB at full-scale common-mode drop and none at vcm
    offset = [(0.0, 0.0), (0.29, 4 * LSB)]
    write_params(tmp_path / "params.txt", ideal_params(offset=offset))
    codes = convert(tmp_path / "params.txt", [10.5 * LSB, 1000.5 * LSB], 1, tmp_path / "run")
    assert codes[0] == 10
    assert codes[1] == 996


def test_slow_settling_loses_codes_and_fast_settling_does_not(tmp_path):
    inputs = [(code + 0.5) * LSB for code in range(256, 768, 16)]
    ideal = list(range(256, 768, 16))
    write_params(tmp_path / "settled.txt", ideal_params(tau_dac=5e-9, tau_preamp=2e-9))
    assert convert(tmp_path / "settled.txt", inputs, 1, tmp_path / "run") == ideal

    # 40 ns against the 83 ns half cycle leaves an eighth of each step
    for key in ("tau_dac", "tau_preamp"):
        write_params(tmp_path / "slow.txt", ideal_params(**{key: 40e-9}))
        codes = convert(tmp_path / "slow.txt", inputs, 1, tmp_path / "run")
        assert max(abs(code - expected) for code, expected in zip(codes, ideal)) > 8


def test_noise_is_seeded(tmp_path):
    write_params(tmp_path / "params.txt", ideal_params(noise_comparator=2 * LSB, noise_sampling=LSB))
    inputs = [(code + 0.5) * LSB for code in range(100, 900, 10)]
    first = convert(tmp_path / "params.txt", inputs, 11, tmp_path / "run")
    again = convert(tmp_path / "params.txt", inputs, 11, tmp_path / "run")
    other = convert(tmp_path / "params.txt", inputs, 12, tmp_path / "run")
    assert first == again
    assert first != other
    errors = [code - expected for code, expected in zip(first, range(100, 900, 10))]
    assert any(errors)
    assert max(abs(error) for error in errors) < 10


@pytest.mark.parametrize("key, low, high", [
    ("noise_sampling", 1.7, 2.4),
    ("noise_reference", 1.7, 2.4),
    ("noise_comparator", 1.1, 1.8),
    ("noise_dac", 1.1, 1.8),
])
def test_each_noise_term_spreads_the_codes(tmp_path, key, low, high):
    # 2 LSB rms on one term: a draw for each hold spreads a constant input by about 2 LSB rms,
    # a draw for each decision by about 1.45 LSB
    write_params(tmp_path / "params.txt", ideal_params(**{key: 2 * LSB}))
    codes = convert(tmp_path / "params.txt", [512.5 * LSB] * 500, 5, tmp_path / "run")
    mean = sum(codes) / len(codes)
    spread = (sum((code - mean) ** 2 for code in codes) / len(codes)) ** 0.5
    assert abs(mean - 512) < 0.4
    assert low < spread < high


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read the parameter file"):
        convert(tmp_path / "absent.txt", [0.1], 1, tmp_path / "run")


def test_garbled_parameter_file_fails(tmp_path):
    write_params(tmp_path / "params.txt", ideal_params())
    text = (tmp_path / "params.txt").read_text().replace("tau_dac 0.0", "tau_dac zero")
    (tmp_path / "garbled.txt").write_text(text)
    with pytest.raises(ModelError, match="tau_dac is not a number"):
        convert(tmp_path / "garbled.txt", [0.1], 1, tmp_path / "run")


def test_truncated_parameter_file_fails(tmp_path):
    write_params(tmp_path / "params.txt", ideal_params())
    lines = (tmp_path / "params.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(ModelError, match="ends inside level"):
        convert(tmp_path / "short.txt", [0.1], 1, tmp_path / "run")


def test_parameter_file_without_a_key_fails(tmp_path):
    write_params(tmp_path / "params.txt", ideal_params())
    lines = (tmp_path / "params.txt").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("noise_dac")]
    (tmp_path / "partial.txt").write_text("\n".join(kept) + "\n")
    with pytest.raises(ModelError, match="missing parameter keys: noise_dac"):
        convert(tmp_path / "partial.txt", [0.1], 1, tmp_path / "run")


@pytest.mark.parametrize("count", [1023, 1025, 0])
def test_level_list_of_the_wrong_length_fails(tmp_path, count):
    params = ideal_params(level=[code * LSB for code in range(count)])
    with pytest.raises(ModelError, match=f"level has {count} entries, expected 1024"):
        write_params(tmp_path / "params.txt", params)
    assert not (tmp_path / "params.txt").exists()


def test_bad_parameter_values_fail(tmp_path):
    with pytest.raises(ModelError, match="unknown parameter keys: vrf"):
        write_params(tmp_path / "p.txt", {**ideal_params(), "vrf": 1.2})
    with pytest.raises(ModelError, match="noise_dac must not be negative"):
        write_params(tmp_path / "p.txt", ideal_params(noise_dac=-1e-4))
    with pytest.raises(ModelError, match="cm_drop values of offset must rise"):
        write_params(tmp_path / "p.txt", ideal_params(offset=[(0.2, 0.0), (0.1, 0.0)]))
    with pytest.raises(ModelError, match=r"level\[3\] is not finite"):
        write_params(tmp_path / "p.txt", ideal_params(level=[0.0, 0.1, 0.2, float("nan")] + [0.3] * 1020))


def test_parameters_survive_the_file(tmp_path):
    params = ideal_params(tau_dac=7.3e-9, offset=[(0.0, -1.5e-4), (0.29, 2.25e-4)])
    params["level"][5] = 0.0058593751234567
    write_params(tmp_path / "params.txt", params)
    assert model_sim.read_params(tmp_path / "params.txt") == params


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("level 1024", "level 1000"), "1000 levels, expected 1024"),
    (lambda text: text.replace("cm_span 0.29", "cm_span x"), "'cm_span' lacks a number"),
    (lambda text: text.replace("tau_preamp 0.0\n", ""), "'tau_preamp' is missing"),
])
def test_model_itself_rejects_a_bad_parameter_file(tmp_path, edit, message):
    write_params(tmp_path / "params.txt", ideal_params())
    (tmp_path / "bad.txt").write_text(edit((tmp_path / "params.txt").read_text()))
    (tmp_path / "inputs.txt").write_text("1\n0.1\n")
    image = model_sim.compile_model(tmp_path)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={tmp_path / 'bad.txt'}",
                             f"+inputs={tmp_path / 'inputs.txt'}", f"+codes={tmp_path / 'codes.txt'}",
                             "+seed=1"], capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_bad_inputs_fail(tmp_path):
    write_params(tmp_path / "params.txt", ideal_params())
    with pytest.raises(ModelError, match="no inputs"):
        convert(tmp_path / "params.txt", [], 1, tmp_path / "run")
    with pytest.raises(ModelError, match="input 1 is not finite"):
        convert(tmp_path / "params.txt", [0.1, float("inf")], 1, tmp_path / "run")
    with pytest.raises(ModelError, match="seed must be an int"):
        convert(tmp_path / "params.txt", [0.1], 1.5, tmp_path / "run")
