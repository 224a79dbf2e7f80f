#!/usr/bin/env python3
"""Writes the README's results table, doc/datasheet.md and its plots from signoff's output."""

import argparse
import csv
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from photoamp.spice import SpiceError, read_figures  # noqa: E402

BEGIN = "<!-- results: written by tools/datasheet.py -->"
END = "<!-- end of results -->"

# noise breakdown groups, by instance path
GROUPS = (
    ("Rf (twelve units and the trim piece)", r"xcore\.xrf[12]"),
    ("M1", r"xcore\.xm1$"),
    ("TIA load and its resistor", r"xcore\.(xmload|xrsl)$"),
    ("M2 and its cascode", r"xcore\.(xm2|xmc2)$"),
    ("range switch and its gate drive", r"xcore\.(xsw[pn]|xinv[pn]|xramp\w+|x[pn](source|up|down|sink)|xcgate[pn])$"),
    ("Rg with its trim segments and switches", r"xcore\.(xrg\w*|xsw[0-4])$"),
    ("follower sink and its resistor", r"xcore\.(xmsink|xrss[a-e])$"),
    ("MNfb and its resistor", r"xcore\.(xmfb|xrfb[a-c])$"),
    ("mirror", r"xmirror\."),
    ("bias block", r"xbias\."),
    ("photodiode shunt", r"xpd\."),
)


# schematic against extraction: row, words, unit, how the change is taken, budget
EXTRACTION_BUDGET = (
    ("gain_untrimmed", "untrimmed gain at code 16", "A/A", "moved", 0.55),
    ("bandwidth", "-3 dB bandwidth", "kHz", "lost", 3.0),
    ("noise", "input noise at 10 kHz", "fA/rtHz", "added", 5.0),
)
CORNERS = ("tt", "ss_cold", "ff_hot")


class DatasheetError(Exception):
    """An input that the datasheet cannot be written from."""


def read_text(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run the step that makes it first")
    return path.read_text()


def verdict(log_text):
    lines = [line for line in log_text.splitlines() if line.strip()]
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise DatasheetError("the sign-off log does not end in a verdict")
    return lines[-1].strip()


def results_table(table_text):
    rows = [line for line in table_text.splitlines() if line.startswith("|")]
    if len(rows) < 3 or not rows[0].startswith("| Row | Limit | Worst"):
        raise DatasheetError("the sign-off table has no rows")
    return rows


def noise_breakdown(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(\S+)\s*=\s*(\S+)$", line.strip())
        if match:
            values[match[1]] = float(match[2])
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise DatasheetError(f"the noise breakdown has no {name}")
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    power = {label: 0.0 for label, _ in GROUPS}
    other = 0.0
    for name, value in values.items():
        if not name.startswith("onoise") or name.endswith(("_spectrum", "_total")):
            continue
        if re.search(r"(_thermal|_1overf|\.1overf|\.id|\.rd|\.rs)$", name):
            continue
        path = re.sub(r"^onoise(_r)?\.(m\.)?", "", name)
        path = re.sub(r"\.(msky130\w*|rbody|rhead)$", "", path)
        label = next((label for label, pattern in GROUPS if re.search(pattern, path)), None)
        if label is None:
            other += value ** 2
        else:
            power[label] += value ** 2
    rows = [(label, (total ** 0.5) / gain * 1e15) for label, total in power.items()]
    rows.append(("everything else", (other ** 0.5) / gain * 1e15))
    return values["inoise_spectrum"] * 1e15, gain, rows


def read_values(text):
    """Row values of one run's values.csv, keyed by (row, where)."""
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError("the values file has no row,where,value,unit,netlist header")
    values = {}
    for record in reader:
        try:
            values[(record["row"], record["where"])] = float(record["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{record['row']} at {record['where']} has no number") from None
    return values


def core_netlist(folder):
    """'extracted' or 'schematic': the core netlist that a signoff run folder simulated.

    values.csv cannot tell, since the reference and the mirror are schematics in both."""
    netlists = folder / "netlists"
    extracted, schematic = netlists / "core.spice", netlists / "core.schematic.spice"
    if extracted.is_file():
        first = extracted.read_text().split("\n", 1)[0]
        if "extracted" in first:
            return "extracted"
        raise DatasheetError(f"{extracted} does not say that it is extracted")
    if schematic.is_file():
        return "schematic"
    raise DatasheetError(f"{netlists} holds no core netlist")


def run_values(folder, netlist):
    """Row values of a run folder, which must have simulated the named core netlist."""
    found = core_netlist(folder)
    if found != netlist:
        raise DatasheetError(f"{folder} simulated the {found} core, not the {netlist} one")
    return read_values(read_text(folder / "spec" / "values.csv"))


def extraction_rows(schematic, extracted):
    """(words, corner, schematic, extracted, change, unit of change, within budget) for each budget row."""
    rows = []
    for row, words, unit, kind, budget in EXTRACTION_BUDGET:
        for corner in CORNERS:
            key = (row, corner)
            for values, netlist in ((schematic, "schematic"), (extracted, "extracted")):
                if key not in values:
                    raise DatasheetError(f"the {netlist} run has no {row} at {corner}")
            before, after = schematic[key], extracted[key]
            if kind == "moved":
                change, change_unit = (after - before) / before * 100, "%"
                within = abs(change) < budget
            elif kind == "lost":
                change, change_unit = before - after, unit
                within = change <= budget
            else:
                change, change_unit = after - before, unit
                within = change <= budget
            rows.append((words, corner, before, after, change, change_unit, within))
    return rows


def extraction_table(rows):
    budget = {words: (kind, limit) for _, words, _, kind, limit in EXTRACTION_BUDGET}
    lines = ["| Figure | Corner | Schematic | Extracted | Change | Budget | Status |", "|---" * 7 + "|"]
    for words, corner, before, after, change, change_unit, within in rows:
        kind, limit = budget[words]
        bound = f"under {limit} %" if kind == "moved" else f"at most {limit} {change_unit} {kind}"
        lines.append(f"| {words} | {corner} | {before:.5g} | {after:.5g} | {change:+.3g} {change_unit} ({kind}) | "
                     f"{bound} | {'within' if within else 'over budget'} |")
    return lines


def printed_figures(text, names):
    """The value printed once as 'name = number' for each of names."""
    try:
        return read_figures(text, names)
    except SpiceError as error:
        raise DatasheetError(f"the run printed no usable figure: {error}") from None


def read_curve(path):
    points = []
    for line in read_text(path).splitlines():
        words = line.split()
        if len(words) >= 2:
            points.append((float(words[0]), float(words[1])))
    if len(points) < 10:
        raise DatasheetError(f"{path} holds too few points")
    return points


def plot(curves, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    def draw(file_name, title, unit, series, limit=None):
        figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
        for label, points, scale in series:
            frequency, value = zip(*points)
            axes.loglog(frequency, [number * scale for number in value], label=label)
        if limit is not None:
            axes.axhline(limit, color="red", linewidth=0.8, linestyle="--", label="limit at 10 kHz")
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel(unit)
        axes.set_title(title, fontsize=9)
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(folder / file_name)
        pyplot.close(figure)

    folder.mkdir(parents=True, exist_ok=True)
    draw("gain.png", "Output current gain, tt, 50 nA, 70 pF (extracted core)", "gain (A/A)",
         [("high range", curves["gain_high.txt"], 1), ("low range", curves["gain_low.txt"], 1)])
    draw("noise.png", "Input-referred noise, tt, 100 nA, 70 pF (extracted core)", "input noise (fA/rtHz)",
         [("input noise", curves["noise.txt"], 1e15)], limit=300)


def commit(tree):
    """The commit of the tree whose build folder is read."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tree, capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"git could not name the commit of {tree}")
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "signoff"], cwd=tree,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes to cells, benches or signoff" if dirty else "")


def replace_block(text, block):
    if BEGIN not in text or END not in text:
        raise DatasheetError("README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + BEGIN + "\n" + block + END + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build", help="the build folder of the runs")
    parser.add_argument("--no-plots", action="store_true", help="leave the PNG files as they are")
    args = parser.parse_args()
    run = args.build / "signoff" / "photoamp"
    curves_folder = args.build / "signoff" / "photoamp.sim.curves" / "spec" / "curves" / "tt"
    breakdown_file = args.build / "breakdown" / "noise_breakdown.txt"
    schematic_run = args.build / "signoff" / "photoamp.sim.trim+bandwidth+noise"
    core_run = args.build / "signoff" / "core" / "spec" / "table.md"
    try:
        source = commit(args.build.resolve().parent)
        today = datetime.date.today().isoformat()
        final = verdict(read_text(args.build / "signoff-photoamp.log"))
        rows = results_table(read_text(run / "spec" / "table.md"))
        core_final = verdict(read_text(args.build / "signoff-core.log"))
        core_rows = results_table(read_text(core_run))
        total, gain, breakdown = noise_breakdown(read_text(breakdown_file))
        curves = {name: read_curve(curves_folder / name) for name in ("gain_high.txt", "gain_low.txt", "noise.txt")}
        powerup = {corner: printed_figures(read_text(args.build / "signoff" / "photoamp.sim.powerup" / "spec" / "powerup"
                                                    / corner / "run.log"), ("settle_us", "final_ua"))
                   for corner in CORNERS}
        comparison = extraction_rows(run_values(schematic_run, "schematic"), run_values(run, "extracted"))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    run_line = (f"From `signoff run signoff/photoamp.toml` at commit {source} on {today}, which ended "
                f"`{final}`. The core is simulated from its drawn layout, extracted by Magic with wiring "
                "capacitance; the reference and the mirror are schematics, which is why signoff marks each row "
                "\"on the schematic\". Worst is the value with the least margin over the row's corners, conditions "
                "and samples.\n")
    core_line = (f"From `signoff run signoff/core.toml` at commit {source} on {today}, which ended "
                 f"`{core_final}`: DRC (KLayout and Magic), LVS and extraction of the drawn core, and the noise "
                 "row on the whole channel with the extracted core.\n")
    block = run_line + "\n" + "\n".join(rows) + "\n\n" + core_line + "\n" + "\n".join(core_rows) + "\n"
    readme = ROOT / "README.md"
    readme.write_text(replace_block(readme.read_text(), block))

    lines = [
        "# hoop-photoamp datasheet",
        "",
        "This page is written by `tools/datasheet.py`; edit the generator, not the page.",
        "",
        "## Figures against the specification",
        "",
        run_line,
        *rows,
        "",
        core_line,
        *core_rows,
        "",
        "## Frequency response and noise",
        "",
        f"From `signoff sim signoff/photoamp.toml curves --corner tt` at commit {source} on {today}, "
        "with the extracted core, code 16.",
        "",
        "![gain](plots/gain.png)",
        "",
        "![noise](plots/noise.png)",
        "",
        "## Noise at 10 kHz by block",
        "",
        f"Input-referred, at tt, 100 nA, high range, 70 pF, from `signoff sim signoff/photoamp.toml curves "
        f"--corner tt --schematic` at commit {source}, on the schematic netlists, because the extracted core's "
        f"devices are renumbered and cannot be grouped by name. The total is {total:.1f} fA/rtHz at a gain of "
        f"{gain:.4g} A/A from the diode current to the output current. The groups add in power.",
        "",
        "| Group | fA/rtHz |",
        "|---|---|",
        *[f"| {label} | {value:.1f} |" for label, value in breakdown],
        "",
        "## Extraction against schematic",
        "",
        f"Schematic figures from `signoff sim signoff/photoamp.toml trim bandwidth noise --schematic --samples 0`, "
        f"extracted figures from the sign-off run above, both at commit {source}. The budget is a move of the "
        "untrimmed gain under one trim step (0.55 %), at most 3 kHz of bandwidth lost and at most 5 fA/rtHz of "
        "noise added. The trimmed gain is not compared, because the trim search reruns on the extraction.",
        "",
        *extraction_table(comparison),
        "",
        "## Power-up",
        "",
        f"From `signoff sim signoff/photoamp.toml powerup` at commit {source}, with the extracted core: the whole "
        "channel from a 10 us supply ramp at 50 nA and code 16. The settling time runs from the start of the ramp "
        "to the last moment the output is more than 1 % away from its final level (the average over the last "
        "50 us of a 4 ms run). Most of it is the nbias filter, whose time constant is 235 us.",
        "",
        "| Corner | Final output (uA) | Settled within 1 % after (us) |",
        "|---|---|---|",
        *[f"| {corner} | {powerup[corner]['final_ua']:.3f} | {powerup[corner]['settle_us']:.0f} |" for corner in CORNERS],
        "",
        "## Layout",
        "",
        "The drawn core, rendered from `build/gds/core.gds` by `tools/plot_layout.py`. Its area is in the "
        "sign-off table of the core above.",
        "",
        "![core layout](plots/core_layout.png)",
        "",
    ]
    (ROOT / "doc" / "datasheet.md").write_text("\n".join(lines))
    if not args.no_plots:
        plot(curves, ROOT / "doc" / "plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
