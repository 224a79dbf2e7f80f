import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import standing  # noqa: E402
from photoamp import spice, trim  # noqa: E402
from spice import case_text, run_text  # noqa: E402


def test_no_search_of_its_own():
    lines = standing.standing_control(vdd=1.62, temp=0, lowrange=1, vout=0.5)
    assert not [line for line in lines if line.startswith("dc ") or "_chosen =" in line]


def test_transient_runs_at_the_chosen_code_and_the_row_condition():
    lines = standing.standing_control(vdd=1.62, temp=0, lowrange=1, vout=0.5)
    transient = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert lines.count("reset") == 1
    reset = lines.index("reset")
    before = lines[:reset]
    assert "alterparam code=$trim_chosen" in before and "alterparam vdd=1.62" in before
    assert "alterparam lowrange=1" in before and "alterparam vout=0.5" in before
    assert lines[reset + 1] == "option temp=0"
    assert "alter iforce dc=0" in lines[reset:transient]


def test_average_window_ends_with_the_run():
    lines = standing.standing_control(vdd=1.8, temp=27, lowrange=0, vout=0.1)
    transient = next(line for line in lines if line.startswith("tran "))
    average = next(line for line in lines if "standing_avg avg" in line)
    end = standing.SETTLE + standing.AVERAGE
    assert transient.split()[1:] == [f"{standing.STEP:g}", f"{end:g}", "0", f"{standing.STEP:g}"]
    assert f"from={standing.SETTLE:g}" in average and f"to={end:g}" in average


def test_one_run_on_a_stand_in(tmp_path, monkeypatch):
    # The stand-in's output at zero light is 1 nA per code step, and code 13 is nearest 100 A/A.
    def run_ngspice(deck, folder):
        return run_text(Path(deck).read_text(), folder, Path(deck).name)[1]

    monkeypatch.setattr(trim, "run_ngspice", run_ngspice)
    netlist = case_text("trim_standin.spice", {"idle": "1n"})
    before = spice.condition_control(1.8, 27, 5) + ["op", "let before_code = v(code)", "print before_code"]
    after = standing.standing_control(vdd=1.62, temp=0, lowrange=1, vout=0.5)
    text, codes = trim.run_trimmed(netlist, tmp_path, "standing", before, after)
    assert codes == {"code": 13}
    figures = spice.read_figures(text, ("before_code", "standing_iout", "standing_iref_end"))
    assert figures["before_code"] == 5
    assert figures["standing_iout"] == pytest.approx(13e-9, rel=1e-6)
    assert figures["standing_iref_end"] == pytest.approx(2.2e-6, rel=1e-3)
