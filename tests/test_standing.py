import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import standing  # noqa: E402
from photoamp import spice, trim  # noqa: E402


def test_repeat_at_nominal_precedes_the_transient():
    lines = standing.standing_control(code=21, vdd=1.62, temp=0, lowrange=1, vout=0.5)
    first_sweep = lines.index("dc iforce 40n 60n 20n")
    transient = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert lines[:first_sweep] == spice.condition_control(trim.SEARCH_VDD, trim.SEARCH_TEMP, trim.NOMINAL_CODE)
    assert first_sweep < transient


def test_transient_runs_at_the_trimmed_code_and_the_row_condition():
    lines = standing.standing_control(code=21, vdd=1.62, temp=0, lowrange=1, vout=0.5)
    transient = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    last_reset = max(index for index, line in enumerate(lines[:transient]) if line == "reset")
    before = lines[:last_reset]
    assert "alterparam code=21" in before and "alterparam vdd=1.62" in before
    assert "alterparam lowrange=1" in before and "alterparam vout=0.5" in before
    assert lines[last_reset + 1] == "option temp=0"
    assert "alter iforce dc=0" in lines[last_reset:transient]


def test_average_window_ends_with_the_run():
    lines = standing.standing_control(code=16, vdd=1.8, temp=27, lowrange=0, vout=0.1)
    transient = next(line for line in lines if line.startswith("tran "))
    average = next(line for line in lines if "standing_avg avg" in line)
    end = float(transient.split()[2])
    assert end == standing.SETTLE + standing.AVERAGE
    assert f"from={standing.SETTLE:g}" in average and f"to={end:g}" in average
