"""The stability benches rebuild the top level with one loop opened; the rest must match it."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def subcircuit(path, name):
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"(?ms)^\.subckt {name} (.*?)$(.*?)^\.ends", text)
    assert match, f"{path.name} has no .subckt {name}"
    ports = match[1].split()
    instances = [line.split() for line in match[2].splitlines() if line.startswith("x")]
    return ports, instances


def wired(ports, instances, joined):
    """Instance lines with each port renamed to the top level's name for it."""
    rename = dict(joined)
    return [[rename.get(word, word) for word in line] for line in instances]


@pytest.mark.parametrize("top, bench, name, joined", [
    ("photoamp", "tia_loop.spice", "photoamp_tia_probe", {"g1": "pd"}),
    ("photoamp", "fvf_loop.spice", "photoamp_fvf_probe", {"xf": "x"}),
    ("pair", "pair_loop.spice", "pair_tia_probe", {"gs_a": "g1_a", "gs_b": "g1_b"}),
])
def test_probe_matches_top_level_but_for_the_opened_net(top, bench, name, joined):
    top_ports, top_instances = subcircuit(ROOT / "cells" / f"{top}.spice", top)
    ports, instances = subcircuit(ROOT / "benches" / bench, name)
    assert ports[:len(top_ports)] == top_ports
    assert sorted(ports[len(top_ports):]) == sorted({*joined, *joined.values()} - set(top_ports))
    assert wired(ports, instances, joined) == top_instances
    opened = {word for line in instances for word in line if word in joined}
    assert opened == set(joined), "the probe leaves a net closed"
