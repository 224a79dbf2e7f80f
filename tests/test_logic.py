"""Known-answer tests of the register's logic readings, photoamp/logic.py, and of the logic
bench's testbench and synthesis steps on small cases."""

import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic as logic_bench  # noqa: E402
from photoamp import logic  # noqa: E402

LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / logic_bench.LIBERTY


# testbench counts

def test_counts_read_in_either_order():
    assert logic.read_testbench("x\nchecks = 120\nfailures = 4\n") == (120, 4)
    assert logic.read_testbench("failures = 0\nchecks = 7\n") == (7, 0)


@pytest.mark.parametrize("text", [
    "checks = 10\n",                          # no failures line: the bench stopped early
    "failures = 0\n",
    "checks = 10\nfailures = 0\nfailures = 0\n",
    "checks = 10\nfailures = x\n",
    "checks = 1.5\nfailures = 0\n",
    "checks = 0\nfailures = 0\n",
    "checks = 3\nfailures = 5\n",
    "",
])
def test_garbled_counts_fail(text):
    with pytest.raises(logic.LogicError):
        logic.read_testbench(text)


def test_testbench_step_reads_a_known_count(tmp_path):
    assert logic_bench.testbench(tmp_path, sources=[], bench=CASES / "counts_tb.sv") == (12, 3)


def test_testbench_step_fails_on_a_missing_source(tmp_path):
    with pytest.raises(logic.LogicError):
        logic_bench.testbench(tmp_path, sources=[tmp_path / "missing.sv"], bench=CASES / "counts_tb.sv")


# synthesis counts

def stat(cells, area=None):
    design = {"num_cells_by_type": cells}
    if area is not None:
        design["area"] = area
    return json.dumps({"design": design})


def test_storage_counts_flops_and_latches_apart():
    text = stat({"$_DFF_PN0_": 5, "$_DFFE_PP_": 2, "$_DLATCH_P_": 1, "$_AND_": 7, "$_MUX_": 3})
    assert logic.count_storage(text) == (7, 1)
    assert logic.count_storage(stat({"$_DLATCH_N_": 2, "$_SDFF_PP0_": 4})) == (4, 2)


@pytest.mark.parametrize("text", [
    stat({"$dff": 3}),                         # coarse cell: synthesis did not finish
    stat({}),
    "{not json",
    json.dumps({"modules": {}}),
    stat({"$_DFF_P_": -1}),
])
def test_garbled_generic_statistics_fail(text):
    with pytest.raises(logic.LogicError):
        logic.count_storage(text)


def test_mapped_area_and_an_unmapped_cell():
    assert logic.mapped_area(stat({"sky130_fd_sc_hd__dfrtp_1": 2}, 50.05)) == pytest.approx(50.05)
    with pytest.raises(logic.LogicError):
        logic.mapped_area(stat({"sky130_fd_sc_hd__dfrtp_1": 2, "$_AND_": 1}, 50.05))
    with pytest.raises(logic.LogicError):
        logic.mapped_area(stat({"sky130_fd_sc_hd__dfrtp_1": 2}))


def test_synthesis_finds_the_latch(tmp_path):
    flops, latches, area = logic_bench.synthesis(tmp_path, LIBERTY, sources=[CASES / "latch.sv"], top="latch_case")
    assert (flops, latches) == (0, 1)
    assert area > 0


def test_synthesis_counts_two_flops(tmp_path):
    flops, latches, area = logic_bench.synthesis(tmp_path, LIBERTY, sources=[CASES / "two_flops.sv"], top="two_flops")
    assert (flops, latches) == (2, 0)
    assert 10 < area < 200


def test_synthesis_of_a_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic_bench.synthesis(tmp_path, LIBERTY, sources=[tmp_path / "missing.sv"], top="missing")


# flow readings

def test_slack_and_area_of_a_known_report():
    text = (CASES / "slack_fast.log").read_text()
    assert logic.read_slack(text) == (pytest.approx(39.1486), pytest.approx(0.0644))
    assert logic.read_design_area(text) == pytest.approx(2297)


def test_slack_lines_in_either_order():
    assert logic.read_slack("worst slack min -0.25\nworst slack max 3.5\n") == (3.5, -0.25)


@pytest.mark.parametrize("text", [
    "worst slack max 1.0\n",
    "worst slack max 1.0\nworst slack min 0.1\nworst slack min 0.2\n",
    "worst slack max nan\nworst slack min 0.1\n",
    "worst slack max INF\nworst slack min 0.1\n",
    "worst slack max 1.0\nworst slack min --\n",
])
def test_garbled_slack_fails(text):
    with pytest.raises(logic.LogicError):
        logic.read_slack(text)


@pytest.mark.parametrize("text", ["", "Design area 0 um^2 0% utilization.\n",
                                  "Design area 5 um^2 1% utilization.\nDesign area 5 um^2 1% utilization.\n"])
def test_garbled_area_fails(text):
    with pytest.raises(logic.LogicError):
        logic.read_design_area(text)


def test_route_counts():
    text = json.dumps({"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1,
                       "detailedroute__route__drc_errors__iter:0": 14})
    assert logic.read_route(text) == (3, 1)


@pytest.mark.parametrize("report", [
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0},
    [],
])
def test_garbled_route_report_fails(report):
    with pytest.raises(logic.LogicError):
        logic.read_route(json.dumps(report))


def test_printed_variables():
    text = "make: Entering directory\nSLOW_LIB_FILES: /a/slow.lib\nFAST_LIB_FILES: /a/fast.lib\n"
    assert logic.read_printed(text, ["SLOW_LIB_FILES", "FAST_LIB_FILES"]) == {
        "SLOW_LIB_FILES": "/a/slow.lib", "FAST_LIB_FILES": "/a/fast.lib"}
    with pytest.raises(logic.LogicError):
        logic.read_printed("SLOW_LIB_FILES: /a/slow.lib\nFAST_LIB_FILES: \n", ["SLOW_LIB_FILES", "FAST_LIB_FILES"])


# running a tool

def test_run_tool_keeps_the_output_and_returns_it(tmp_path):
    assert logic.run_tool(["sh", "-c", "echo out; echo err >&2"], tmp_path, "step", 10) == "out\n"
    assert (tmp_path / "step.log").read_text() == "out\nerr\n"


@pytest.mark.parametrize("arguments, timeout, words", [
    (["sh", "-c", "exit 3"], 10, "exited with 3"),
    (["sleep", "5"], 0.5, "ran past"),
    (["no-such-tool-here"], 10, "could not be started"),
])
def test_run_tool_failures(tmp_path, arguments, timeout, words):
    with pytest.raises(logic.LogicError, match=words):
        logic.run_tool(arguments, tmp_path, "step", timeout)
