#!/usr/bin/env python3
"""The pair with its diode-select register under d_cosim: a lit and a dark diode routed by two words."""

import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from photoamp import register, spice  # noqa: E402
from photoamp.register import Channel  # noqa: E402

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")

COMPILED = ROOT / "build" / "rtl" / "select_reg_cosim.vvp"

# A run takes one to two minutes on one thread. The limit catches a hung co-simulator early.
TIMEOUT = 900

# The lit diode goes to A and the dark one to B, then they swap. Each window starts after
# the benches' 2 ms wait for the nbias filters, and holds two periods of the 10 kHz signal.
LIT_ON_A = register.word(Channel(diode=register.LIT), Channel(diode=register.DARK))
SWAPPED = register.word(Channel(diode=register.DARK), Channel(diode=register.LIT))
PLAN = register.Plan(
    reset_end=20e-6,
    writes=((40e-6, LIT_ON_A), (2.21e-3, SWAPPED)),
    windows=((2.0e-3, 2.2e-3), (2.3e-3, 2.5e-3)),
    names=("", "swap_"),
    end=2.5e-3,
    step=0.5e-6,
)


def run(environ):
    folder = Path(environ["SIGNOFF_DIR"])
    vdd = spice.number(environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    temp = spice.number(environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    if not COMPILED.is_file():
        raise spice.SpiceError(f"{COMPILED} is missing; make rtl compiles the register")
    shutil.copyfile(COMPILED, folder / COMPILED.name)

    netlist = spice.register_netlist_text(ROOT, environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"])
    deck = folder / "pair_register.spice"
    deck.write_text(spice.deck_text(netlist, register.run_control(PLAN, vdd, temp)))
    text = spice.run_ngspice(deck, folder, timeout=TIMEOUT)
    for name, value in register.read_run(text, PLAN, vdd).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main("pair_register", ENVIRONMENT, run))
