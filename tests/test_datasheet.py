import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases"

BREAKDOWN = """frequency = 1.0000000000e+04
inoise_spectrum = 2.0e-13
onoise_spectrum = 2.0e-11
onoise_r.xdut.xcore.xrf1a.rbody = 3.0e-12
onoise_r.xdut.xcore.xrf1a.rbody_thermal = 3.0e-12
onoise_r.xdut.xcore.xrf2a.rbody = 4.0e-12
onoise.m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt = 1.0e-12
onoise.m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf = 0.9e-12
onoise.m.xdut.xbias.xmna.msky130_fd_pr__nfet_01v8 = 6.0e-12
onoise_r.xdut.xcore.xrssc.rbody = 3.0e-12
onoise.m.xdut.xcore.xmsink.msky130_fd_pr__nfet_01v8 = 4.0e-12
onoise.m.xdut.xcore.xswp.msky130_fd_pr__pfet_01v8_lvt = 2.0e-12
onoise.m.xdut.xcore.xsw3.msky130_fd_pr__pfet_01v8 = 1.0e-12
onoise.m.xdut.xunknown.xq.msky130_fd_pr__nfet_01v8 = 2.0e-12
"""


def test_groups_add_in_power_and_refer_to_the_input():
    total, gain, rows = datasheet.noise_breakdown(BREAKDOWN)
    groups = dict(rows)
    assert total == pytest.approx(200.0)
    assert gain == pytest.approx(100.0)
    assert groups["Rf (twelve units and the trim piece)"] == pytest.approx(50.0)
    assert groups["M1"] == pytest.approx(10.0)
    assert groups["bias block"] == pytest.approx(60.0)
    assert groups["everything else"] == pytest.approx(20.0)
    assert groups["follower sink and its resistor"] == pytest.approx(50.0)
    assert groups["range switch and its gate drive"] == pytest.approx(20.0)
    assert groups["Rg with its trim segments and switches"] == pytest.approx(10.0)
    assert groups["mirror"] == 0


def test_breakdown_without_spectrum_fails():
    with pytest.raises(datasheet.DatasheetError, match="onoise_spectrum"):
        datasheet.noise_breakdown(BREAKDOWN.replace("onoise_spectrum", "onoise_other"))


def test_verdict_is_the_last_line():
    assert datasheet.verdict("checks\nSIGNOFF OPEN\n") == "SIGNOFF OPEN"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.verdict("SIGNOFF OPEN\nTraceback\n")


def test_results_block_replaced_between_markers():
    text = f"intro\n{datasheet.BEGIN}\nold\n{datasheet.END}\noutro\n"
    assert datasheet.replace_block(text, "new\n") == f"intro\n{datasheet.BEGIN}\nnew\n{datasheet.END}\noutro\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_block("no markers\n", "new\n")


HEADER = "row,where,value,unit,netlist\n"


def values_file(gain, bandwidth, noise, corners=datasheet.CORNERS, standing=5.0, startup=8.0, park=25.0,
                wake=100.0):
    lines = [HEADER.strip()]
    for corner in corners:
        lines += [f"gain_untrimmed,{corner},{gain},A/A,schematic", f"bandwidth,{corner},{bandwidth},kHz,schematic",
                  f"noise,{corner},{noise},fA/rtHz,schematic", f"supply,{corner} lowrange=0,70,uA,schematic",
                  f"standing,{corner} lowrange=1 vout=0.5,{standing},uA,schematic",
                  f"standing,{corner} lowrange=0 vout=0.5,9.9,uA,schematic",
                  f"startup,{corner},{startup},us,schematic",
                  f"pair_noise_a,{corner},{noise + 1},fA/rtHz,schematic",
                  f"pair_bandwidth_a,{corner},{bandwidth - 1},kHz,schematic",
                  f"pair_switch_a,{corner},200,Ohm,schematic",
                  f"pair_park_a,{corner} parked=0,0.5,mV,schematic",
                  f"pair_park_a,{corner} parked=1.2e-06,{park},mV,schematic",
                  f"pair_wake,{corner} both=1 lowrange=0,{wake},us,schematic",
                  f"pair_wake,{corner} both=0 lowrange=0,50,us,schematic"]
    return "\n".join(lines) + "\n"


def run_folder(folder, netlist, values, odd=None):
    """A signoff run folder with a netlist of each drawn block and values.csv; the block named
    odd gets the other kind of netlist, and None writes no netlist at all."""
    (folder / "netlists").mkdir(parents=True)
    (folder / "spec").mkdir()
    for block in datasheet.DRAWN:
        kind = netlist
        if block == odd:
            kind = "schematic" if netlist == "extracted" else "extracted"
        if kind == "extracted":
            (folder / "netlists" / f"{block}.spice").write_text(f"* {block}, extracted by Magic\n.subckt {block} vdd vss\n")
        elif kind == "schematic":
            (folder / "netlists" / f"{block}.schematic.spice").write_text(f"* {block}\n.subckt {block} vdd vss\n")
    (folder / "spec" / "values.csv").write_text(values)
    return folder


def comparison(tmp_path, schematic_text, extracted_text, netlists=("schematic", "extracted"), odd=None):
    schematic = datasheet.run_values(run_folder(tmp_path / "schematic", netlists[0], schematic_text), "schematic")
    extracted = datasheet.run_values(run_folder(tmp_path / "extracted", netlists[1], extracted_text, odd),
                                     "extracted")
    return {(words, corner): (change, within)
            for words, corner, _, _, change, _, within in datasheet.extraction_rows(schematic, extracted)}


def test_extraction_changes_have_their_sign_and_scale(tmp_path):
    rows = comparison(tmp_path, values_file(100.0, 120.0, 240.0),
                      values_file(100.4, 118.0, 243.0, standing=5.5, startup=7.0, park=22.0, wake=120.0))
    change, within = rows[("untrimmed gain at code 16", "ss_cold")]
    assert change == pytest.approx(0.4) and within
    assert rows[("-3 dB bandwidth", "tt")] == (pytest.approx(2.0), True)
    assert rows[("input noise at 10 kHz", "ff_hot")] == (pytest.approx(3.0), True)
    # the standing row of the low range at 0.5 V, not the other condition, in percent
    assert rows[("standing current, low range, 0.5 V", "tt")] == (pytest.approx(10.0), True)
    assert rows[("start-up time", "ff_hot")] == (pytest.approx(-1.0), True)
    # the pair's rows at the condition named, with no budget
    assert rows[("pair: park less A's input, 1.2 uA parked", "tt")] == (pytest.approx(-3.0), True)
    assert rows[("pair: wake of both channels, high range", "ss_cold")] == (pytest.approx(20.0), True)
    assert rows[("pair: A's -3 dB bandwidth", "tt")] == (pytest.approx(2.0), True)


def test_extraction_over_budget_in_either_direction(tmp_path):
    rows = comparison(tmp_path / "a", values_file(100.0, 120.0, 240.0), values_file(99.4, 116.0, 246.0))
    assert rows[("untrimmed gain at code 16", "tt")] == (pytest.approx(-0.6), False)
    assert rows[("-3 dB bandwidth", "tt")] == (pytest.approx(4.0), False)
    assert rows[("input noise at 10 kHz", "tt")] == (pytest.approx(6.0), False)
    rows = comparison(tmp_path / "b", values_file(99.4, 116.0, 246.0), values_file(100.0, 120.0, 240.0))
    assert rows[("untrimmed gain at code 16", "tt")][1] is False
    assert rows[("-3 dB bandwidth", "tt")] == (pytest.approx(-4.0), True)
    assert rows[("input noise at 10 kHz", "tt")] == (pytest.approx(-6.0), True)


def test_figures_without_a_budget_are_printed_not_judged(tmp_path):
    rows = comparison(tmp_path, values_file(100.0, 120.0, 240.0),
                      values_file(100.0, 120.0, 240.0, standing=2.0, startup=30.0))
    assert rows[("standing current, low range, 0.5 V", "tt")] == (pytest.approx(-60.0), True)
    table = "\n".join(datasheet.extraction_table(datasheet.extraction_rows(
        datasheet.read_values(values_file(100.0, 120.0, 240.0)),
        datasheet.read_values(values_file(100.0, 120.0, 240.0, startup=30.0)))))
    assert "| start-up time | tt | 8 | 30 | +22 us (added) | none | printed |" in table
    assert "| -3 dB bandwidth | tt | 120 | 120 | +0 kHz (lost) | at most 3.0 kHz lost | within |" in table


def test_extraction_runs_swapped_or_missing_fail(tmp_path):
    good = values_file(100.0, 120.0, 240.0)
    with pytest.raises(datasheet.DatasheetError, match="simulated the extracted bias"):
        comparison(tmp_path / "a", good, good, netlists=("extracted", "schematic"))
    with pytest.raises(datasheet.DatasheetError, match="no bias netlist"):
        comparison(tmp_path / "b", good, good, netlists=("schematic", None))
    with pytest.raises(datasheet.DatasheetError, match="ff_hot"):
        comparison(tmp_path / "c", good, values_file(100.0, 120.0, 240.0, corners=("tt", "ss_cold")))
    with pytest.raises(datasheet.DatasheetError, match="no number"):
        comparison(tmp_path / "d", good, good.replace("120.0", "n/a", 1))
    with pytest.raises(datasheet.DatasheetError, match="header"):
        comparison(tmp_path / "e", "row;where\n", good)


@pytest.mark.parametrize("block", ["mirror", "sleep", "select"])
def test_one_block_left_schematic_fails(tmp_path, block):
    good = values_file(100.0, 120.0, 240.0)
    with pytest.raises(datasheet.DatasheetError, match=f"simulated the schematic {block}"):
        comparison(tmp_path, good, good, odd=block)


def test_netlist_that_does_not_say_extracted_fails(tmp_path):
    folder = run_folder(tmp_path / "run", None, values_file(100.0, 120.0, 240.0))
    (folder / "netlists" / "core.spice").write_text("* core\n")
    with pytest.raises(datasheet.DatasheetError, match="does not say"):
        datasheet.block_netlist(folder, "core")


def test_printed_figures_take_the_named_values():
    text = "powerup tt\nsettle_us = 1.4674e+03\nother = 3\nfinal_ua = 1.0108e+01\n"
    assert datasheet.printed_figures(text, ("settle_us", "final_ua")) == {"settle_us": 1467.4, "final_ua": 10.108}


def test_printed_figures_missing_or_garbled_fail():
    with pytest.raises(datasheet.DatasheetError, match="final_ua"):
        datasheet.printed_figures("settle_us = 1.4674e+03\n", ("settle_us", "final_ua"))
    with pytest.raises(datasheet.DatasheetError, match="settle_us"):
        datasheet.printed_figures("settle_us = nan\nfinal_ua = 10\n", ("settle_us", "final_ua"))


# trim, range change and model tables

def search_text(slope_of):
    lines = []
    for code in range(32):
        for force in (40e-9, 60e-9):
            lines += [f"trim_code = {code}", f"trim_force = {force:.6e}", f"trim_iout = {slope_of(code) * force:.9e}"]
    return "\n".join(lines) + "\n"


def test_trim_table_gives_each_code_its_slope():
    lines = datasheet.trim_table(search_text(lambda code: 110 - 0.6 * code), chosen=17)
    body = "\n".join(lines[2:])
    assert len(lines) == 10
    assert "| 0 | 110.000 " in body and "| 31 | 91.400 " in body
    assert "| 17 (chosen) | 99.800 " in body
    assert body.count("(chosen)") == 1


def test_trim_table_with_a_code_missing_or_not_in_the_search_fails():
    text = search_text(lambda code: 100.0)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.trim_table(text.replace("trim_code = 9\n", "trim_code = 99\n"), chosen=16)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.trim_table(text, chosen=32)


def test_range_table_keeps_corners_apart_and_fails_on_a_gap():
    values = {(row, corner): index * 10 + place
              for index, (row, _, _) in enumerate(datasheet.RANGE_ROWS)
              for place, corner in enumerate(datasheet.CORNERS)}
    lines = datasheet.figure_table(values, datasheet.RANGE_ROWS)
    assert lines[2].startswith("| spike after lo rises | uA | 0 | 1 | 2 |")
    del values[("range_step", "ff_hot")]
    with pytest.raises(datasheet.DatasheetError, match="range_step"):
        datasheet.figure_table(values, datasheet.RANGE_ROWS)


def model_log(offset):
    names = ["code"] + [name for row in datasheet.MODEL_AGAINST for name in row[2:]]
    names += [name for name, *_ in datasheet.MODEL_PARAMETERS]
    return "".join(f"{name} = {index + offset}\n" for index, name in enumerate(names))


def test_model_tables_read_each_corner_log(tmp_path):
    for offset, corner in enumerate(datasheet.CORNERS):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text("model: start\n" + model_log(100 * offset))
    against, parameters = datasheet.model_tables(datasheet.model_figures(tmp_path))
    assert against[2] == "| trimmed gain at 10 kHz (A/A) | tt | 1 | 2 | 3.00 % |"
    assert against[3] == "| trimmed gain at 10 kHz (A/A) | ss_cold | 101 | 102 | 103.00 % |"
    assert parameters[2].startswith("| trim code | | 0 | 100 | 200 |")


def test_model_log_missing_or_short_fails(tmp_path):
    for corner in datasheet.CORNERS[:2]:
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text(model_log(0))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_figures(tmp_path)
    (tmp_path / "ff_hot").mkdir()
    (tmp_path / "ff_hot" / "command.log").write_text(model_log(0).replace("gain_error_pct", "gain_error"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_figures(tmp_path)


def doppler_text(failed_corner=None):
    lines = ["# Verilog-A model of the channel, from python3 tools/doppler_record.py, with the model cards tt: x"]
    for offset, corner in enumerate(datasheet.CORNERS):
        if corner == failed_corner:
            lines.append(f"{corner}.failed = ngspice exited with 1")
            continue
        lines += [f"{corner}.{name} = {index + 10 * offset + 0.5}"
                  for index, (name, *_) in enumerate(datasheet.DOPPLER_FIGURES)]
    return "\n".join(lines) + "\n"


def test_doppler_record_keeps_corners_apart():
    command, results = datasheet.doppler_record(doppler_text())
    assert command == "python3 tools/doppler_record.py"
    assert results["tt"]["gain_10k"] == 0.5 and results["ff_hot"]["gain_10k"] == 20.5
    assert results["ss_cold"]["m1_ratio"] == 13.5


def test_doppler_failure_is_shown_not_dropped():
    _, results = datasheet.doppler_record(doppler_text(failed_corner="ss_cold"))
    lines = datasheet.doppler_table(results)
    assert lines[2].startswith("| model gain at 10 kHz | A/A | 0.50 | failed | 20.50 |")
    assert lines[-1] == "The record failed at ss_cold: ngspice exited with 1"


def test_doppler_record_without_header_or_figure_fails():
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.doppler_record(doppler_text().split("\n", 1)[1])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.doppler_record(doppler_text().replace("tt.m1_ratio", "tt.m1_rate"))


# channel pair

TABLE = [
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
    "|---|---|---|---|---|---|---|---|",
    "| trimmed gain | at least 98 | 99.1 | A/A | ss_cold | 99.1 | 100.1 | met |",
    "| pair: channel A's trimmed gain | at least 98 | 99.0 | A/A | tt temp=27 | 99.0 | 100.0 | met |",
    "| register: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |",
    "| register: hold slack, fast | at least 0 | 0.06 | ns | tt | 0.06 | 0.06 | met |",
]


def test_pair_and_register_rows_split_from_the_channel_rows():
    single, pair, register = datasheet.split_rows(TABLE)
    assert single == TABLE[:3]
    assert pair == TABLE[:2] + TABLE[3:4]
    assert register == TABLE[:2] + TABLE[4:]
    with pytest.raises(datasheet.DatasheetError, match="pair"):
        datasheet.split_rows(TABLE[:3] + TABLE[4:])
    with pytest.raises(datasheet.DatasheetError, match="register"):
        datasheet.split_rows(TABLE[:4])


def test_single_table_reads_its_place_and_misses_fail():
    values = {("register_hold_fast", "tt"): 0.0644, ("register_route_drc", "tt"): 0.0}
    rows = (("register_hold_fast", "hold slack, fast corner", "ns"), ("register_route_drc", "DRC errors", ""))
    assert datasheet.single_table(values, rows) == [
        "| Figure | Value | Unit |", "|---|---|---|",
        "| hold slack, fast corner | 0.0644 | ns |", "| DRC errors | 0 |  |"]
    with pytest.raises(datasheet.DatasheetError, match="register_route_drc"):
        datasheet.single_table({("register_hold_fast", "tt"): 0.0644}, rows)


def test_pair_readme_block_has_its_own_markers():
    text = f"{datasheet.BEGIN}\na\n{datasheet.END}\n{datasheet.PAIR_BEGIN}\nb\n{datasheet.PAIR_END}\n"
    text = datasheet.replace_block(text, "pair\n", datasheet.PAIR_BEGIN, datasheet.PAIR_END)
    assert text == f"{datasheet.BEGIN}\na\n{datasheet.END}\n{datasheet.PAIR_BEGIN}\npair\n{datasheet.PAIR_END}\n"


def test_pair_table_spans_conditions_and_skips_samples():
    values = {
        ("pair_park_a", "tt parked=0"): 0.5, ("pair_park_a", "tt parked=1.2e-06"): 22.7,
        ("pair_park_a", "ss_cold parked=0"): 0.6, ("pair_park_a", "ss_cold parked=1.2e-06"): 27.3,
        ("pair_park_a", "ff_hot parked=1.2e-06"): 18.8, ("pair_park_a", "tt parked=0 sample 1"): 99.0,
    }
    lines = datasheet.pair_table(values, [("pair_park_a", "park less A's input", "mV")])
    assert lines[2] == "| park less A's input | mV | 0.5 to 22.7 | 0.6 to 27.3 | 18.8 |"
    del values[("pair_park_a", "ff_hot parked=1.2e-06")]
    with pytest.raises(datasheet.DatasheetError, match="ff_hot"):
        datasheet.pair_table(values, [("pair_park_a", "park less A's input", "mV")])
    assert datasheet.sample_span(values, "pair_park_a") == (99.0, 99.0, 1)


def test_pair_moves_name_the_moved_and_the_held_channel():
    text = "\n".join(["settle_1_a_us = 5.0", "peak_1_a_ua = 4.0", "other_1_b_ua = 0.002",
                      "settle_2_a_us = 2.0", "settle_2_b_us = 3.0", "peak_2_a_ua = 1.0", "peak_2_b_ua = 1.5"])
    lines = datasheet.pair_moves(text, ["into A", "swap"])
    assert lines[2] == "| 1. into A | settles in 5 us, peak 4 uA | held, moves 2 nA |"
    assert lines[3] == "| 2. swap | settles in 2 us, peak 1 uA | settles in 3 us, peak 1.5 uA |"
    with pytest.raises(datasheet.DatasheetError, match="move 2"):
        datasheet.pair_moves(text.replace("peak_2_b_ua = 1.5", ""), ["into A", "swap"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.pair_moves(text + "\nsettle_1_a_us = 6.0", ["into A", "swap"])


def test_drawn_area_from_the_figures_line():
    log = "PASS  drc\nfigures: mirror.area_um2=2924.2, mirror.wiring_fF=55\nSIGNOFF PASS mirror\n"
    assert datasheet.drawn_area(log, "mirror") == pytest.approx(2924.2)
    with pytest.raises(datasheet.DatasheetError, match="bias.area_um2"):
        datasheet.drawn_area(log, "bias")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.drawn_area("figures: mirror.area_um2=\n", "mirror")


def test_yield_record_gives_both_corners():
    command, lines = datasheet.yield_table((CASES / "standing_yield.toml").read_text())
    assert "commit abc1234" in command and "--corner ss_cold" in command and "--corner ff_hot" in command
    assert lines[2] == ("| ss_cold | lowrange=1 vout=0.5 | at least 2.5 uA | 200 | 4.100 | 0.300 | 3.200 | "
                        "5.000 | 5.33 |")
    assert lines[3].startswith("| ff_hot | lowrange=0 vout=0.1 | at most 10 uA | 200 | 7.500 | 0.400 |")


def test_yield_record_missing_a_corner_or_garbled_fails():
    text = (CASES / "standing_yield.toml").read_text()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.yield_table(text.split("[ff_hot]")[0])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.yield_table(text.replace("mean_ua = 4.1000", "mean_ua = four"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.yield_table("")


def test_yield_record_written_by_its_tool_reads_back():
    import standing_yield

    results = []
    for corner, conditions, side, limit in standing_yield.CASES:
        values = [3.0, 4.0, 5.0, 4.0] if side == "low" else [7.0, 8.0, 9.0, 8.0]
        from photoamp import spread
        result = spread.margin(values, **{side: limit})
        result.update(command=standing_yield.command(corner, conditions, 4, 2), netlist="extracted",
                      side="at least" if side == "low" else "at most", limit=limit)
        results.append((corner, result))
    text = standing_yield.record_text("abc1234", "2026-12-20", results)
    command, lines = datasheet.yield_table(text)
    assert "commit abc1234 on 2026-12-20" in command and "--out" not in command
    assert lines[2].startswith("| ss_cold | lowrange=1 vout=0.5 | at least 2.5 uA | 4 | 4.000 | 0.817 |")
    assert lines[3].startswith("| ff_hot | lowrange=0 vout=0.1 | at most 10 uA | 4 | 8.000 | 0.817 |")
    assert lines[2].endswith("| 1.84 |") and lines[3].endswith("| 2.45 |")


def test_search_codes_in_the_order_measured():
    text = (Path(__file__).resolve().parent / "cases" / "search_bracket_tt.log").read_text()
    assert datasheet.search_codes(text) == [15, 23, 19, 17, 16]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.search_codes(text.replace("trim_chosen = 1.5", "trim_chosen = 1.6"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.search_codes(search_text(lambda code: 110 - 0.6 * code) + "trim_chosen = 17\n")


# sleep section

def sleep_folder(root, filters):
    """A spec folder with the wake and sleep benches' logs; filters gives, for each corner, the
    filter distances printed by the four wake cases in turn."""
    for number, corner in enumerate(datasheet.CORNERS):
        for index, (_, both, lowrange) in enumerate(datasheet.WAKE_CASES):
            folder = root / "pair_wake" / f"{corner}_both_{both}_lowrange_{lowrange}"
            folder.mkdir(parents=True)
            lines = [f"wake_us = {40 + 10 * index + number}", f"hold_us = {100 + 50 * number + index}",
                     f"filter_a_mv = {filters[corner][index]}"]
            if both:
                lines.append(f"filter_b_mv = {filters[corner][index] / 2}")
            (folder / "command.log").write_text("\n".join(lines) + "\n")
        folder = root / "pair_sleep" / f"{corner}_vout_0.1"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"own_a_na = {40 + number}\nown_b_na = {60 + number}\n")
    return root


def test_sleep_table(tmp_path):
    filters = {"tt": [-0.1, 0.5, -0.9, 0.2], "ss_cold": [0.3, -0.2, 0.1, 0.0], "ff_hot": [0.0, 0.0, 0.0, -0.05]}
    lines = datasheet.sleep_table(sleep_folder(tmp_path, filters))
    body = "\n".join(lines)
    assert "| wake, one channel, high range | us | 40 | 41 | 42 |" in body
    assert "| wake, both channels, low range | us | 70 | 71 | 72 |" in body
    assert "| shortest bypass hold | us | 100 | 150 | 200 |" in body
    assert "| mV | -0.9 | 0.3 | -0.05 |" in body
    assert "| A's own supply current asleep | nA | 40 | 41 | 42 |" in body
    assert "| B's own supply current asleep | nA | 60 | 61 | 62 |" in body


def test_sleep_table_without_a_log_fails(tmp_path):
    root = sleep_folder(tmp_path, {corner: [0.1] * 4 for corner in datasheet.CORNERS})
    (root / "pair_sleep" / "ff_hot_vout_0.1" / "run.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.sleep_table(root)
    (root / "pair_sleep" / "ff_hot_vout_0.1" / "run.log").write_text("own_a_na = 41\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sleep_table(root)
