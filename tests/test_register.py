"""Known-answer tests of the register's word, its decode, the write stimulus and the checks of
the mixed-signal run, photoamp/register.py, with a stand-in for the pair under d_cosim."""

import itertools
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from photoamp import register, spice  # noqa: E402
from photoamp.register import Channel  # noqa: E402
from spice import case_text  # noqa: E402

VDD = 1.8


# word and decode

def test_reset_word_is_a_on_d0_b_on_d1_high_range_code_16():
    assert register.RESET_WORD == 0b1_00_0_10000_1_01_0_10000
    assert register.route(register.RESET_WORD) == (0, 1)


def test_fields_sit_a_first_msb_first():
    value = register.word(Channel(en=1, diode=2, lo=1, trim=3), Channel(en=0, diode=1, lo=0, trim=17))
    assert value == 0b1_10_1_00011_0_01_0_10001
    assert register.fields(value) == (Channel(1, 2, 1, 3), Channel(0, 1, 0, 17))


@pytest.mark.parametrize("bad", [Channel(diode=4), Channel(trim=32), Channel(en=2), Channel(lo=-1)])
def test_a_field_that_does_not_fit_fails(bad):
    with pytest.raises(spice.SpiceError):
        register.word(bad, Channel())


def test_a_word_of_more_than_18_bits_fails():
    with pytest.raises(spice.SpiceError):
        register.fields(1 << 18)


def test_b_takes_a_diode_that_a_names_while_disabled():
    value = register.word(Channel(en=0, diode=0), Channel(en=1, diode=0))
    assert register.route(value) == (None, 0)
    levels = register.outputs(value)
    assert (levels["a0_n"], levels["b0_n"], levels["p0_n"]) == (1, 0, 1)


def test_a_wins_a_diode_that_both_name():
    assert register.route(register.word(Channel(diode=3), Channel(diode=3))) == (3, None)


@pytest.mark.parametrize("fields", list(itertools.product((0, 1), range(4), (0, 1), range(4))))
def test_every_diode_on_exactly_one_switch(fields):
    en_a, diode_a, en_b, diode_b = fields
    levels = register.outputs(register.word(Channel(en_a, diode_a), Channel(en_b, diode_b)))
    for k in range(4):
        assert [levels[f"{side}{k}_n"] for side in "abp"].count(0) == 1
    assert [levels[f"a{k}_n"] for k in range(4)].count(0) <= 1
    assert [levels[f"b{k}_n"] for k in range(4)].count(0) <= 1


def test_trim_bits_in_outputs():
    levels = register.outputs(register.word(Channel(trim=0b10110, lo=1), Channel(trim=0b00001)))
    assert [levels[f"trim_a{bit}"] for bit in range(4, -1, -1)] == [1, 0, 1, 1, 0]
    assert [levels[f"trim_b{bit}"] for bit in range(4, -1, -1)] == [0, 0, 0, 0, 1]
    assert (levels["lo_a"], levels["lo_b"]) == (1, 0)


# stimulus

def level_at(series, time):
    """The level a PWL holds at a time that falls on no edge."""
    value = series[0][1]
    for point, level in series:
        if point <= time:
            value = level
    return value


@pytest.mark.parametrize("value", [0x22150, 0x321d0, 0x3ffff, 0x00000, 0x2aaaa])
def test_sdi_at_each_rising_edge_spells_the_word_msb_first(value):
    shapes = register.waveforms([(10e-6, value)], VDD, 5e-6)
    rises, cs_rise = register.write_times(10e-6)
    assert len(rises) == 18
    bits = 0
    for rise in rises:
        assert level_at(shapes["sclk"], rise - 1e-9) == 0
        assert level_at(shapes["sclk"], rise + 3e-9) == VDD
        assert level_at(shapes["cs_n"], rise) == 0
        bits = (bits << 1) | (level_at(shapes["sdi"], rise) == VDD)
    assert bits == value
    assert cs_rise - rises[-1] >= register.PERIOD / 2
    assert level_at(shapes["cs_n"], cs_rise + 3e-9) == VDD
    assert level_at(shapes["rst_n"], 4e-6) == 0 and level_at(shapes["rst_n"], 6e-6) == VDD


def test_writes_in_either_order_give_one_stimulus():
    writes = [(10e-6, 0x22150), (50e-6, 0x321d0)]
    assert register.waveforms(writes, VDD, 5e-6) == register.waveforms(writes[::-1], VDD, 5e-6)


def test_a_write_during_reset_fails():
    with pytest.raises(spice.SpiceError):
        register.waveforms([(4e-6, 0x22150)], VDD, 5e-6)


def test_overlapping_writes_fail():
    with pytest.raises(spice.SpiceError):
        register.waveforms([(10e-6, 0x22150), (11e-6, 0x321d0)], VDD, 5e-6)


# checks

def test_level_reads_rails_and_refuses_the_middle():
    assert register.level(0.05, VDD, "x") == 0
    assert register.level(1.75, VDD, "x") == 1
    with pytest.raises(spice.SpiceError):
        register.level(0.9, VDD, "x")


def voltages(value):
    return {name: level * VDD for name, level in register.outputs(value).items()}


def test_outputs_of_the_word_pass_and_one_wrong_gate_fails():
    value = register.word(Channel(diode=2), Channel(diode=3))
    register.check_outputs(voltages(value), value, VDD, "case")
    wrong = voltages(value)
    wrong["a2_n"] = VDD
    with pytest.raises(spice.SpiceError):
        register.check_outputs(wrong, value, VDD, "case")


def test_outputs_all_zero_fail():
    with pytest.raises(spice.SpiceError):
        register.check_outputs({name: 0.0 for name in register.CONTROLS}, register.RESET_WORD, VDD, "case")


def test_missing_output_fails():
    readings = voltages(register.RESET_WORD)
    del readings["trim_b0"]
    with pytest.raises(spice.SpiceError):
        register.check_outputs(readings, register.RESET_WORD, VDD, "case")


def samples(value):
    return [VDD * ((value >> (17 - bit)) & 1) for bit in range(18)]


def test_read_back_msb_first():
    assert register.check_read_back(samples(0x321d0), 0x321d0, VDD, "case") == 0x321d0


def test_read_back_reversed_fails():
    with pytest.raises(spice.SpiceError):
        register.check_read_back(samples(0x321d0)[::-1], 0x321d0, VDD, "case")


def test_read_back_short_fails():
    with pytest.raises(spice.SpiceError):
        register.check_read_back(samples(0x321d0)[:17], 0x321d0, VDD, "case")


# mixed-signal run on a stand-in

STANDIN = register.Plan(
    reset_end=2e-6,
    writes=((5e-6, register.word(Channel(diode=2), Channel(diode=3))),
            (200e-6, register.word(Channel(diode=3), Channel(diode=2)))),
    windows=((20e-6, 120e-6), (220e-6, 320e-6)),
    names=("", "swap_"),
    end=320e-6,
    step=0.1e-6,
)


def test_a_window_before_its_write_fails():
    plan = register.Plan(reset_end=2e-6, writes=STANDIN.writes, windows=((4e-6, 120e-6), (220e-6, 320e-6)),
                         names=STANDIN.names, end=320e-6, step=0.1e-6)
    with pytest.raises(spice.SpiceError):
        plan.checked()


def run_standin(folder, compiled):
    folder = Path(folder)
    if compiled:
        subprocess.run(["iverilog", "-g2012", "-o", str(folder / "select_reg_cosim.vvp"), "-s", "select_reg_cosim",
                        str(ROOT / "benches" / "select_reg_cosim.sv"), str(ROOT / "rtl" / "select_reg.sv")],
                       check=True)
    text = case_text("register_standin.spice").replace("../../benches/", f"{ROOT}/benches/")
    deck = folder / "standin.spice"
    deck.write_text(spice.deck_text(text, ["set num_threads=1"] + register.run_control(STANDIN, VDD, 27)))
    return spice.run_ngspice(deck, folder, timeout=60)


def test_standin_run_gives_the_known_figures(tmp_path):
    figures = register.read_run(run_standin(tmp_path, True), STANDIN, VDD)
    assert figures["gain_a"] == pytest.approx(100, rel=2e-3)
    assert figures["standing_b_ua"] == pytest.approx(3.0, rel=1e-3)
    assert figures["swap_gain_b"] == pytest.approx(150, rel=2e-3)
    assert figures["swap_standing_a_ua"] == pytest.approx(4.0, rel=1e-3)


def test_standin_run_without_the_compiled_register_fails(tmp_path):
    # ngspice only warns and runs the bridges with zeros, so the reset word's gates read wrong.
    # About one run in 40 hangs instead, which the time limit turns into a failure too.
    with pytest.raises(spice.SpiceError, match="do not show word 22150|ran past 60 s"):
        register.read_run(run_standin(tmp_path, False), STANDIN, VDD)
