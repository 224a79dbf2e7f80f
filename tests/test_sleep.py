"""The sleep benches' operating-point check, and the pair that pair_sleep rebuilds with split supplies."""

import re
from pathlib import Path

import pytest

from spice import run_case
from test_benches import subcircuit, wired

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("params, biased, printed", [
    ({"im1_a": "42u", "im1_b": 0, "awake_a": 1, "awake_b": 0}, 1, {"im1_a_ua"}),
    ({"im1_a": 0, "im1_b": "40u", "awake_a": 0, "awake_b": 1}, 1, {"im1_b_ua"}),
    ({"im1_a": 0, "im1_b": 0, "awake_a": 0, "awake_b": 0}, 1, set()),
    ({"im1_a": "42u", "im1_b": "40u", "awake_a": 1, "awake_b": 1}, 1, {"im1_a_ua", "im1_b_ua"}),
    ({"im1_a": "10u", "im1_b": 0, "awake_a": 1, "awake_b": 0}, 0, {"im1_a_ua"}),
    ({"im1_a": 0, "im1_b": "70u", "awake_a": 0, "awake_b": 1}, 0, {"im1_b_ua"}),
    ({"iref": "0.5u", "im1_a": 0, "im1_b": 0, "awake_a": 0, "awake_b": 0}, 0, set()),
])
def test_sleep_check_holds_awake_channels_only(tmp_path, params, biased, printed):
    values, log = run_case("pair_sleepcheck_fixture.spice", tmp_path, params)
    assert values["biased"] == biased, log
    assert {name for name in ("im1_a_ua", "im1_b_ua") if name in values} == printed
    assert ("no figure printed" in log) == (not biased)
    assert not re.search(r"(?m)^\s*Error", log)


def test_sleep_check_without_marks_fails(tmp_path):
    values, log = run_case("pair_sleepcheck_fixture.spice", tmp_path, {"marked": 0})
    assert values["biased"] == 0
    assert "no figure printed" in log
    assert re.search(r"(?m)^\s*Error", log), "an unset mark must be an ngspice error, which voids the run"


def test_split_pair_matches_the_pair_but_for_the_channel_supplies():
    top_ports, top_instances = subcircuit(ROOT / "cells" / "pair.spice", "pair")
    ports, instances = subcircuit(ROOT / "benches" / "pair_sleep.spice", "pair_split")
    assert ports == top_ports + ["vdd_a", "vdd_b"]
    assert wired(ports, instances, {"vdd_a": "vdd", "vdd_b": "vdd"}) == top_instances
    for channel in "ab":
        branch = {line[0] for line in instances if f"vdd_{channel}" in line}
        assert branch == {f"xsleep_{channel}", f"xcore_{channel}", f"xmirror_{channel}"}
