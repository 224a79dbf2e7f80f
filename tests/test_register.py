"""Known-answer tests of the register's word, its decode, the write stimulus and the checks of
the mixed-signal run, photoamp/register.py, with a stand-in for the pair under d_cosim."""

import importlib.util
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


@pytest.mark.parametrize("en_a, en_b", [(0, 1), (1, 0), (0, 0), (1, 1)])
def test_a_channel_with_en_clear_sleeps(en_a, en_b):
    levels = register.outputs(register.word(Channel(en=en_a, diode=2), Channel(en=en_b, diode=3)))
    assert (levels["sleep_a"], levels["sleep_b"]) == (1 - en_a, 1 - en_b)


def test_reset_word_is_awake():
    levels = register.outputs(register.RESET_WORD)
    assert (levels["sleep_a"], levels["sleep_b"]) == (0, 0)


def test_sleep_outputs_sit_after_the_trims_and_before_sdo():
    assert register.CONTROLS[-2:] == ("sleep_a", "sleep_b")
    assert register.CONTROLS[-3] == "trim_b0"
    assert register.OUTPUTS[-3:] == ("sleep_a", "sleep_b", "sdo")
    assert len(register.OUTPUTS) == 27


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


def test_a_wrong_sleep_output_fails():
    value = register.word(Channel(diode=2), Channel(en=0, diode=3))
    register.check_outputs(voltages(value), value, VDD, "case")
    awake = voltages(value)
    awake["sleep_b"] = 0.0
    with pytest.raises(spice.SpiceError, match="sleep_b = 0"):
        register.check_outputs(awake, value, VDD, "case")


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


# roles of the run's words

@pytest.mark.parametrize("a, b, expected", [
    (Channel(diode=2), Channel(diode=3), ("lit", "dark")),
    (Channel(diode=3), Channel(diode=2), ("dark", "lit")),
    (Channel(diode=2), Channel(en=0, diode=3), ("lit", "asleep")),
    (Channel(en=0, diode=2), Channel(diode=2), ("asleep", "lit")),
])
def test_roles_of_the_run_words(a, b, expected):
    assert register.roles(register.word(a, b)) == expected


@pytest.mark.parametrize("a, b", [
    (Channel(diode=2), Channel(diode=1)),
    (Channel(diode=2), Channel(diode=2)),
    (Channel(en=0, diode=2), Channel(en=0, diode=3)),
    (Channel(diode=3), Channel(en=0, diode=2)),
    (Channel(en=0, diode=2), Channel(diode=0)),
])
def test_a_word_that_measures_nothing_known_fails(a, b):
    with pytest.raises(spice.SpiceError):
        register.roles(register.word(a, b))


# mixed-signal run on a stand-in

LIT_ON_A = register.word(Channel(diode=2), Channel(diode=3))
SWAPPED = register.word(Channel(diode=3), Channel(diode=2))
B_ASLEEP = register.word(Channel(diode=2), Channel(en=0, diode=3))

STANDIN = register.Plan(
    reset_end=2e-6,
    writes=((5e-6, LIT_ON_A), (200e-6, SWAPPED), (340e-6, B_ASLEEP)),
    windows=((20e-6, 120e-6), (220e-6, 320e-6), (360e-6, 460e-6)),
    names=("", "swap_", "sleep_"),
    end=500e-6,
    step=0.1e-6,
    asleep=(None, None, (400e-6, 500e-6)),
)


def test_a_window_before_its_write_fails():
    plan = register.Plan(reset_end=2e-6, writes=STANDIN.writes[:2], windows=((4e-6, 120e-6), (220e-6, 320e-6)),
                         names=STANDIN.names[:2], end=320e-6, step=0.1e-6)
    with pytest.raises(spice.SpiceError):
        plan.checked()


def test_plan_without_a_sleeping_channel_needs_no_sleep_window():
    plan = register.Plan(reset_end=2e-6, writes=STANDIN.writes[:2], windows=STANDIN.windows[:2],
                         names=STANDIN.names[:2], end=320e-6, step=0.1e-6)
    assert plan.checked() is plan


@pytest.mark.parametrize("asleep", [
    (),
    (None, None, None),
    (None, None, (330e-6, 400e-6)),
    (None, None, (400e-6, 510e-6)),
    ((20e-6, 120e-6), None, (400e-6, 500e-6)),
    (None, (400e-6, 500e-6)),
])
def test_a_sleep_window_missing_misplaced_or_spare_fails(asleep):
    plan = register.Plan(reset_end=2e-6, writes=STANDIN.writes, windows=STANDIN.windows, names=STANDIN.names,
                         end=500e-6, step=0.1e-6, asleep=asleep)
    with pytest.raises(spice.SpiceError):
        plan.checked()


def test_a_sleeping_channel_is_read_at_its_largest_over_its_own_window():
    found = dict(register.measures(STANDIN))
    assert found["sleep_pp_a"] == "pp i(vhold_a) from=0.00036 to=0.00046"
    assert found["sleep_max_b"] == "max size_b from=0.0004 to=0.0005"
    assert "sleep_avg_b" not in found


def test_sleep_word_on_the_other_channel_names_its_figures():
    plan = register.Plan(reset_end=2e-6, writes=((5e-6, register.word(Channel(en=0, diode=3), Channel(diode=2))),),
                         windows=((20e-6, 120e-6),), names=("sleep_",), end=200e-6, step=0.1e-6,
                         asleep=((100e-6, 200e-6),))
    found = dict(register.measures(plan))
    assert found["sleep_pp_b"] == "pp i(vhold_b) from=2e-05 to=0.00012"
    assert found["sleep_max_a"] == "max size_a from=0.0001 to=0.0002"


def run_standin(folder, compiled):
    folder = Path(folder)
    if compiled:
        subprocess.run(["iverilog", "-g2012", "-o", str(folder / "select_reg.vvp"), "-s", "select_reg_cosim",
                        str(ROOT / "benches" / "select_reg_cosim.sv"), str(ROOT / "rtl" / "select_reg.sv")],
                       check=True)
    text = case_text("register_standin.spice").replace("../../benches/", f"{ROOT}/benches/")
    deck = folder / "standin.spice"
    deck.write_text(spice.deck_text(text, ["set num_threads=1"] + register.run_control(STANDIN, VDD, 27)))
    return spice.run_ngspice(deck, folder, timeout=60)


@pytest.fixture(scope="module")
def standin_text(tmp_path_factory):
    return run_standin(tmp_path_factory.mktemp("standin"), True)


def test_standin_run_gives_the_known_figures(standin_text):
    figures = register.read_run(standin_text, STANDIN, VDD)
    assert figures["gain_a"] == pytest.approx(100, rel=2e-3)
    assert figures["standing_b_ua"] == pytest.approx(3.0, rel=1e-3)
    assert figures["swap_gain_b"] == pytest.approx(150, rel=2e-3)
    assert figures["swap_standing_a_ua"] == pytest.approx(4.0, rel=1e-3)
    assert figures["sleep_gain_a"] == pytest.approx(120, rel=2e-3)
    assert figures["sleep_iout_b_na"] == pytest.approx(30, rel=2e-3)
    assert len(figures) == 6


def test_standin_run_without_the_sleep_reading_fails(standin_text):
    text = "\n".join(line for line in standin_text.splitlines() if not line.startswith("sleep_max_b"))
    with pytest.raises(spice.SpiceError, match="sleep_max_b"):
        register.read_run(text, STANDIN, VDD)


def test_standin_run_with_b_awake_after_the_sleep_word_fails(standin_text):
    # sleep_b read mid-window after the third write, as a register that ignored en would show
    index = len(STANDIN.writes)
    lines = [f"reg{index}_sleep_b = 0" if line.startswith(f"reg{index}_sleep_b ") else line
             for line in standin_text.splitlines()]
    with pytest.raises(spice.SpiceError, match="sleep_b = 0"):
        register.read_run("\n".join(lines), STANDIN, VDD)


def test_standin_run_without_the_compiled_register_fails(tmp_path):
    # ngspice only warns and runs the bridges with zeros, so the reset word's gates read wrong.
    # About one run in 40 hangs instead, which the time limit turns into a failure too.
    with pytest.raises(spice.SpiceError, match="do not show word 22150|ran past 60 s"):
        register.read_run(run_standin(tmp_path, False), STANDIN, VDD)


# the bench

def load_bench():
    spec = importlib.util.spec_from_file_location("pair_register_bench", ROOT / "benches" / "pair_register.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_bench_plan_names_six_figures():
    bench = load_bench()
    names = [name for name, _ in register.measures(bench.PLAN.checked())][:6]
    assert names == ["pp_a", "avg_b", "swap_avg_a", "swap_pp_b", "sleep_pp_a", "sleep_max_b"]
    assert register.outputs(bench.B_ASLEEP)["sleep_b"] == 1


@pytest.mark.parametrize("argv, name, attribute", [([], "pair_register", "RTL"),
                                                   (["--gates"], "pair_register_gates", "GATES")])
def test_bench_without_its_compiled_register_fails(argv, name, attribute, tmp_path, monkeypatch, capsys):
    bench = load_bench()
    missing = tmp_path / f"{attribute.lower()}_missing.vvp"
    monkeypatch.setattr(bench, attribute, missing)
    for key, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                       ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(key, value)
    assert bench.main(argv) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith(f"{name}: ") and missing.name in err
    assert not (tmp_path / "pair_register.spice").exists()


def test_a_sleeping_output_is_read_by_its_size():
    # the sizes are made after the transient and before any meas reads them
    lines = register.run_control(STANDIN, 1.8, 27)
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    first_meas = next(index for index, line in enumerate(lines) if line.startswith("meas "))
    for channel in "ab":
        size = lines.index(f"let size_{channel} = abs(i(vhold_{channel}))")
        assert tran < size < first_meas
