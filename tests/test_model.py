import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from photoamp import fit, spice  # noqa: E402
from spice import run_case  # noqa: E402


# the Verilog-A model against its own equations

@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    built = subprocess.run(["openvaf", str(ROOT / "model" / "photoamp.va"), "-o", str(folder / "photoamp.osdi")],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    values, log = run_case("model_known.spice", folder)
    return values, log


def test_standing_and_signal_add_at_dc(known):
    values, log = known
    # 5 uA standing plus 100 A/A times 50 nA
    assert values["iout_dc"] == pytest.approx(10e-6, rel=1e-4), log


def test_input_sits_vsg_below_vdd_through_rin(known):
    values, _ = known
    assert values["vpd_dc"] == pytest.approx(1.8 - 0.5 + 4e3 * 50e-9, abs=1e-7)
    assert values["zin_low"] == pytest.approx(4e3, rel=1e-4)


def test_section_peaks_by_q_at_its_natural_frequency(known):
    values, _ = known
    assert values["gain_low"] == pytest.approx(100, rel=1e-4)
    # |H(j w0)| = Q for the core section; the input divider and the mirror section are flat here
    assert values["gain_f0"] == pytest.approx(200, rel=2e-3)


def test_noise_floor_with_its_corner(known):
    values, _ = known
    assert values["noise_1k"] == pytest.approx(200e-15 * math.sqrt(2), rel=1e-3)


# bench pieces

def noise_text(points, names, skip=None):
    lines = ["Reference value : 0", "core_dark = 1.0e-06"]
    for frequency in points:
        lines.append(f"noise_point = {frequency:g}")
        for index, name in enumerate(names):
            if (frequency, name) != skip:
                lines.append(f"{name} = {(index + 1) * frequency * 1e-15:.6e}")
    return "\n".join(lines) + "\n"


def test_noise_blocks_keep_each_point_apart():
    names = ("onoise_spectrum", "inoise_spectrum")
    blocks = model.noise_blocks(noise_text(model.NOISE_POINTS, names), names)
    assert blocks[1e3]["inoise_spectrum"] == pytest.approx(2e-12)
    assert blocks[100.0]["onoise_spectrum"] == pytest.approx(1e-13)


def test_noise_point_missing_or_figure_missing_fails():
    names = ("onoise_spectrum", "inoise_spectrum")
    with pytest.raises(spice.SpiceError):
        model.noise_blocks(noise_text(model.NOISE_POINTS[:-1], names), names)
    with pytest.raises(spice.SpiceError):
        model.noise_blocks(noise_text(model.NOISE_POINTS, names, skip=(1e3, "inoise_spectrum")), names)
    with pytest.raises(spice.SpiceError):
        model.noise_blocks(noise_text(model.NOISE_POINTS + model.NOISE_POINTS[:1], names), names)


def block_noise(onoise, gain, stand_ins, stand_in_value):
    figures = {"onoise_spectrum": onoise, "inoise_spectrum": onoise / gain}
    figures.update({name: stand_in_value for name in stand_ins})
    return figures


def test_input_noise_takes_out_the_stand_ins_and_refers_the_mirror_back():
    # core: 5 at its output with 3 of stand-ins, gain 2; mirror: 12 at its output, gain 4, fed
    # from an ideal source and so with no stand-in
    assert model.MIRROR_STAND_INS == ()
    core_stand_in = 3 / math.sqrt(len(model.CORE_STAND_INS))
    core = {1e3: block_noise(5.0, 2.0, model.CORE_STAND_INS, core_stand_in)}
    mirror = {1e3: block_noise(12.0, 4.0, model.MIRROR_STAND_INS, 0.0)}
    [(frequency, density)] = model.input_noise(core, mirror)
    assert frequency == 1e3
    # core 4 / 2 = 2 at the input, mirror 12 / (4 * 2) = 1.5 at the input
    assert density == pytest.approx(2.5)


def test_stand_ins_above_the_total_fail():
    core = {1e3: block_noise(5.0, 2.0, model.CORE_STAND_INS, 5.0)}
    mirror = {1e3: block_noise(13.0, 4.0, model.MIRROR_STAND_INS, 0.1)}
    with pytest.raises(fit.FitError):
        model.input_noise(core, mirror)


def test_percent_apart_is_absolute_and_against_the_transistors():
    assert model.percent_apart(98.0, 100.0, "gain") == pytest.approx(2.0)
    assert model.percent_apart(102.0, 100.0, "gain") == pytest.approx(2.0)
    assert model.percent_apart(100.0, 50.0, "gain") == pytest.approx(100.0)
    with pytest.raises(fit.FitError):
        model.percent_apart(1.0, 0.0, "gain")


def test_model_card_carries_every_parameter():
    parameters = {name: index + 1.5 for index, name in enumerate(model.PARAMETERS)}
    card = model.model_card(parameters)
    assert card.startswith(".model amp photoamp_model ")
    for name in model.PARAMETERS:
        assert f" {name}={parameters[name]:.9e}" in card


def test_card_is_read_back_under_its_own_names():
    lines = spice.card_control("amp", ("gain", "i0"))
    assert lines == ["let card_gain = @amp[gain]", "print card_gain", "let card_i0 = @amp[i0]", "print card_i0"]
