#!/usr/bin/env python3
"""The pair with its diode-select register under d_cosim: a lit and a dark diode routed by two
words, then B put to sleep. --gates runs the register's gate-level netlist from the flow's
synthesis in place of its RTL."""

import argparse
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from photoamp import register, spice  # noqa: E402
from photoamp.register import Channel  # noqa: E402

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")

RTL = ROOT / "build" / "rtl" / "select_reg_cosim.vvp"
GATES = ROOT / "build" / "rtl" / "select_reg_gates.vvp"

# the name that the fixture's d_cosim model opens in the run folder
LOADED = "select_reg.vvp"

# A run takes one to two minutes on one thread. The limit catches a hung co-simulator early.
TIMEOUT = 900

# The lit diode goes to A and the dark one to B, then they swap. Each of these windows starts
# after the benches' 2 ms wait for the nbias filters, and holds two periods of the 10 kHz signal.
LIT_ON_A = register.word(Channel(diode=register.LIT), Channel(diode=register.DARK))
SWAPPED = register.word(Channel(diode=register.DARK), Channel(diode=register.LIT))

# The third word moves the lit diode back to A and puts B to sleep. A's output settles within
# about 10 us of the move, so one signal period from 2.52 ms is enough. B's output falls below
# 50 nA about 15 us after the word at tt but keeps falling slowly, so its window waits until
# 2.6 ms and reads the largest value there.
B_ASLEEP = register.word(Channel(diode=register.LIT), Channel(en=0, diode=register.DARK))

PLAN = register.Plan(
    reset_end=20e-6,
    writes=((40e-6, LIT_ON_A), (2.21e-3, SWAPPED), (2.51e-3, B_ASLEEP)),
    windows=((2.0e-3, 2.2e-3), (2.3e-3, 2.5e-3), (2.52e-3, 2.62e-3)),
    names=("", "swap_", "sleep_"),
    end=2.62e-3,
    step=0.5e-6,
    asleep=(None, None, (2.6e-3, 2.62e-3)),
)


def run(environ, compiled):
    folder = Path(environ["SIGNOFF_DIR"])
    vdd = spice.number(environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    temp = spice.number(environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    if not compiled.is_file():
        raise spice.SpiceError(f"{compiled} is missing; make rtl compiles the register")
    shutil.copyfile(compiled, folder / LOADED)

    netlist = spice.register_netlist_text(ROOT, environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"])
    deck = folder / "pair_register.spice"
    deck.write_text(spice.deck_text(netlist, register.run_control(PLAN, vdd, temp)))
    text = spice.run_ngspice(deck, folder, timeout=TIMEOUT)
    for name, value in register.read_run(text, PLAN, vdd).items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gates", action="store_true", help="run the gate-level register")
    args = parser.parse_args(argv)
    name, compiled = ("pair_register_gates", GATES) if args.gates else ("pair_register", RTL)
    return spice.bench_main(name, ENVIRONMENT, lambda environ: run(environ, compiled))


if __name__ == "__main__":
    sys.exit(main())
