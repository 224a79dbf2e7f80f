import math
from pathlib import Path

import pytest

from photoamp import spread
from photoamp.spice import SpiceError

CASES = Path(__file__).parent / "cases"


def table():
    return (CASES / "standing_samples.csv").read_text()


def test_samples_of_one_row_at_one_corner():
    samples = spread.read_samples(table(), "standing_mismatch", "ss_cold")
    assert samples == {1: 3.0, 2: 4.0, 3: 5.0, 4: 4.0}
    assert spread.read_samples(table(), "standing_mismatch", "ff_hot") == {1: 9.0}


def test_known_mean_and_sigma():
    # 3, 4, 5, 4: mean 4, sample variance 2/3
    result = spread.margin([3.0, 4.0, 5.0, 4.0], low=2.5)
    assert result["mean"] == pytest.approx(4.0)
    assert result["sigma"] == pytest.approx(math.sqrt(2 / 3))
    assert result["sigmas"] == pytest.approx(1.5 / math.sqrt(2 / 3))
    assert (result["least"], result["greatest"], result["count"]) == (3.0, 5.0, 4)


def test_the_nearer_limit_counts_in_either_order():
    values = [3.0, 4.0, 5.0, 4.0]
    sigma = math.sqrt(2 / 3)
    near_low = spread.margin(values, low=3.5, high=10.0)
    near_high = spread.margin(values, low=0.0, high=4.5)
    assert near_low["sigmas"] == pytest.approx(0.5 / sigma)
    assert near_high["sigmas"] == pytest.approx(0.5 / sigma)
    assert spread.margin(values, high=10.0)["sigmas"] == pytest.approx(6.0 / sigma)
    # a mean beyond its limit is a negative margin, never a pass
    assert spread.margin(values, low=5.0)["sigmas"] < 0


def test_every_sample_must_be_there():
    samples = spread.read_samples(table(), "standing_mismatch", "ss_cold")
    assert spread.complete(samples, 4, "case") == [3.0, 4.0, 5.0, 4.0]
    with pytest.raises(SpiceError, match="4 samples, 5 expected"):
        spread.complete(samples, 5, "case")
    with pytest.raises(SpiceError, match="4 samples, 3 expected"):
        spread.complete(samples, 3, "case")


def test_garbled_or_missing_input_fails():
    with pytest.raises(SpiceError):
        spread.read_samples("", "standing_mismatch", "ss_cold")
    with pytest.raises(SpiceError):
        spread.read_samples("name,value\nx,1\n", "standing_mismatch", "ss_cold")
    garbled = table().replace("sample 2,4.0", "sample 2,four")
    with pytest.raises(SpiceError):
        spread.read_samples(garbled, "standing_mismatch", "ss_cold")
    twice = table() + "standing_mismatch,ss_cold lowrange=1.0 vout=0.5 sample 2,4.1,uA,schematic\n"
    with pytest.raises(SpiceError, match="twice"):
        spread.read_samples(twice, "standing_mismatch", "ss_cold")
    with pytest.raises(SpiceError):
        spread.margin([4.0, 4.0], low=2.5)
    with pytest.raises(SpiceError):
        spread.margin([4.0], low=2.5)
    with pytest.raises(SpiceError):
        spread.margin([3.0, 4.0])
