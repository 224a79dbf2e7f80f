#!/usr/bin/env python3
"""The select register's testbench under Icarus, and its synthesis to sky130_fd_sc_hd by Yosys."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from photoamp import logic, spice  # noqa: E402

ENVIRONMENT = ("SIGNOFF_DIR", "PDK_ROOT")

SOURCES = [ROOT / "rtl" / "select_reg.sv"]
TESTBENCH = ROOT / "benches" / "select_reg_tb.sv"
TOP = "select_reg"
SEED = 7
TIMEOUT = 600

# synthesis is mapped at the typical corner; only the cell count and area are read from it
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def testbench(folder, sources=SOURCES, bench=TESTBENCH):
    logic.run_tool(["iverilog", "-g2012", "-o", "testbench.vvp", str(bench), *map(str, sources)],
                   folder, "iverilog", TIMEOUT)
    return logic.read_testbench(logic.run_tool(["vvp", "-n", "testbench.vvp", f"+seed={SEED}"], folder, "vvp",
                                               TIMEOUT))


def synthesis(folder, liberty, sources=SOURCES, top=TOP):
    script = [
        f"read_slang {' '.join(map(str, sources))} --top {top}",
        f"synth -top {top} -flatten",
        "tee -q -o generic.json stat -json",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean",
        f"tee -q -o mapped.json stat -json -liberty {liberty}",
    ]
    (Path(folder) / "synthesis.ys").write_text("\n".join(script) + "\n")
    logic.run_tool(["yosys", "-q", "-s", "synthesis.ys"], folder, "yosys", TIMEOUT)
    flops, latches = logic.count_storage(read(Path(folder) / "generic.json"))
    return flops, latches, logic.mapped_area(read(Path(folder) / "mapped.json"))


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise logic.LogicError(f"{path.name} cannot be read: {error}") from error


def run(environ):
    folder = Path(environ["SIGNOFF_DIR"])
    liberty = Path(environ["PDK_ROOT"]) / LIBERTY
    if not liberty.is_file():
        raise logic.LogicError(f"{liberty} is missing")
    checks, failures = testbench(folder)
    flops, latches, area = synthesis(folder, liberty)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"flops = {flops}")
    print(f"latches = {latches}")
    print(f"cell_area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main("logic", ENVIRONMENT, run))
