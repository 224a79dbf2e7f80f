"""Mismatch spread of a figure from a sign-off run's values.csv, and its distance to a limit."""

import csv
import io
import math
import re

from photoamp.spice import SpiceError, number

_SAMPLE = re.compile(r"\bsample (\d+)$")


def read_samples(text, row, corner):
    """The sampled values of one row at one corner, by sample number, from values.csv text."""
    reader = csv.DictReader(io.StringIO(text))
    if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise SpiceError("values.csv has no row, where and value columns")
    samples = {}
    for line in reader:
        if line["row"] != row:
            continue
        where = line["where"] or ""
        match = _SAMPLE.search(where)
        if not match or where.split()[0] != corner:
            continue
        index = int(match.group(1))
        if index in samples:
            raise SpiceError(f"{row}: sample {index} at {corner} appears twice")
        samples[index] = number(line["value"], f"{row} sample {index}")
    return samples


def complete(samples, count, name):
    """The values of samples 1..count in order; fails on a missing or extra sample."""
    expected = set(range(1, count + 1))
    if set(samples) != expected:
        missing = sorted(expected - set(samples))[:5]
        extra = sorted(set(samples) - expected)[:5]
        raise SpiceError(f"{name}: {len(samples)} samples, {count} expected (missing {missing}, extra {extra})")
    return [samples[index] for index in sorted(samples)]


def margin(values, low=None, high=None):
    """Mean, sample sigma, extremes and the distance in sigma from the mean to the nearer limit."""
    if len(values) < 2:
        raise SpiceError("a spread needs at least two samples")
    if low is None and high is None:
        raise SpiceError("a margin needs a limit")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    if sigma == 0:
        raise SpiceError("the samples do not spread")
    distances = []
    if low is not None:
        distances.append((mean - low) / sigma)
    if high is not None:
        distances.append((high - mean) / sigma)
    return {"mean": mean, "sigma": sigma, "least": min(values), "greatest": max(values),
            "sigmas": min(distances), "count": len(values)}
