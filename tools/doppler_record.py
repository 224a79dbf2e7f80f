#!/usr/bin/env python3
"""Doppler-like record and the noise first moment, on the behavioural model at each corner."""

import argparse
import math
import re
import shlex
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from photoamp import doppler, spice  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
DEFAULT_RUN = ROOT / "build" / "signoff" / "photoamp"
OSDI = ROOT / "build" / "photoamp.osdi"
WORK = ROOT / "build" / "doppler"
OUTPUT = ROOT / "build" / "records" / "doppler.txt"

DURATION = 50e-3
RATE = 1e6
DC = 50e-9
RMS = 5e-9
SEED = 1
CPD = "70p"
VOUT = 0.3
GAIN_AT = 10e3
POINTS = 2000
TIMEOUT = 900

CARD_VALUE = re.compile(r"(\w+)\s*=\s*(\S+)")


class RecordError(spice.SpiceError):
    """A model card or a model run that the record cannot use."""


# model cards

def card_folders(arguments):
    """Corner to run folder, from FOLDER (every corner) or CORNER=FOLDER items."""
    folders = {corner: DEFAULT_RUN for corner in CORNERS}
    for item in arguments:
        corner, sep, folder = item.partition("=")
        if not sep:
            folders = {corner: Path(item) for corner in CORNERS}
        elif corner in CORNERS:
            folders[corner] = Path(folder)
        else:
            raise RecordError(f"{corner} is not one of {', '.join(CORNERS)}")
    return {corner: Path(folder).resolve() for corner, folder in folders.items()}


def card_files(run, corner):
    folder = run / "spec" / "model" / corner
    card = folder / "model_card.spice"
    header = folder / "header.spice"
    for path in (card, header):
        if not path.is_file():
            raise RecordError(f"{path} is missing; run 'make test', or 'signoff sim signoff/photoamp.toml "
                              f"model --corner {corner} --samples 0 --out FOLDER' and give FOLDER")
    return card, header


def card_parameters(card):
    text = card.read_text()
    if not text.lstrip().lower().startswith(".model amp photoamp_model"):
        raise RecordError(f"{card} holds no '.model amp photoamp_model' card")
    parameters = {}
    for name, value in CARD_VALUE.findall(text):
        parameters[name] = spice.number(value, f"{card.name} {name}")
    if "gain" not in parameters:
        raise RecordError(f"{card} gives no gain")
    return parameters


# deck

def deck_text(card, header, parameters):
    lines = [
        "photoamp model with a Doppler-like record",
        f'.include "{header}"',
        f'.include "{ROOT / "benches" / "photodiode.spice"}"',
        f'.include "{card}"',
        '.include "record.spice"',
        "vsupply vdd 0 dc {vdd}",
        f"xpd vdd pd photodiode iph=0 cpd={CPD} iac=0 shot=0",
        "vinput light pd dc 0",
        "n1 vdd 0 pd iout amp",
        f"vhold iout 0 {VOUT:g}",
        "hsense sense 0 vhold 1",
        "",
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1",
        "set numdgt=12",
        f"ac lin 1 {GAIN_AT:g} {GAIN_AT:g}",
        "let model_gain = mag(i(vhold))",
        "print model_gain",
        f"ac lin {POINTS} {doppler.BAND[0]:g} {doppler.BAND[1]:g}",
        "let response = mag(i(vhold))",
        "wrdata response.txt response",
    ]
    lines += spice.card_control("amp", parameters)
    lines += [
        f"noise v(sense) isignal lin {POINTS} {doppler.BAND[0]:g} {doppler.BAND[1]:g}",
        "let noise_total = inoise_total",
        "print noise_total",
        # plots are numbered across analyses, so the spectrum is found as the one before
        "setplot previous",
        "wrdata noise.txt inoise_spectrum",
        f"tran {1 / RATE:g} {DURATION:g} 0 {1 / RATE:g}",
        "wrdata record.txt i(vinput) i(vhold)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# one corner

def record_corner(corner, run, record):
    if not OSDI.is_file():
        raise RecordError(f"{OSDI} is missing; run 'make model'")
    card, header = card_files(run, corner)
    parameters = card_parameters(card)
    folder = WORK / corner
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("response.txt", "noise.txt", "record.txt"):
        (folder / name).unlink(missing_ok=True)
    grid, current = record
    (folder / "record.spice").write_text(doppler.pwl_source("isignal", "vdd", "light", grid, current, ac=1))
    deck = folder / "doppler.spice"
    deck.write_text(deck_text(card, header, parameters))

    started = time.monotonic()
    output = spice.run_ngspice(deck, folder, timeout=TIMEOUT)
    seconds = time.monotonic() - started

    figures = spice.read_figures(output, ("model_gain", "noise_total") + tuple(f"card_{name}" for name in parameters))
    for name, value in parameters.items():
        if not math.isclose(figures[f"card_{name}"], value, rel_tol=1e-6, abs_tol=1e-30):
            raise RecordError(f"the model ran with {name} = {figures[f'card_{name}']:g}, not {value:g}")
    gain = figures["model_gain"]
    if gain <= 0:
        raise RecordError(f"the model's gain at {GAIN_AT:g} Hz is {gain:g}")

    # signal, in and out, on the record's own grid
    times, (light, sourced) = spice.read_wrdata(folder / "record.txt", 2)
    _, light = doppler.resample(times, light, RATE, 0.0, grid.size, "input current")
    _, sourced = doppler.resample(times, sourced, RATE, 0.0, grid.size, "output current")
    # The record repeats exactly and the model settles within microseconds, so each holds
    # whole periods and needs no window.
    frequency, density_in = doppler.power_spectrum(light, RATE, window="rectangular")
    _, density_out = doppler.power_spectrum(sourced / gain, RATE, window="rectangular")
    m0_in, m1_in = doppler.spectrum_moments(frequency, density_in * doppler.interpolation_weight(frequency, RATE))
    m0_out, m1_out = doppler.spectrum_moments(frequency, density_out)

    # the same ratio for a flat input, from the model's small-signal response
    response_frequency, (response,) = spice.read_wrdata(folder / "response.txt", 1)
    _, m1_response = doppler.density_moments(response_frequency, response / gain)
    _, m1_flat = doppler.density_moments(response_frequency, np.ones(response.size))

    # own noise, referred to the input
    noise_frequency, (noise,) = spice.read_wrdata(folder / "noise.txt", 1)
    noise_m0, noise_m1 = doppler.density_moments(noise_frequency, noise)

    level = DC * DC
    return {
        "card": str(card),
        "gain_10k": gain,
        "signal_rms_in_na": math.sqrt(m0_in) * 1e9,
        "signal_rms_out_na": math.sqrt(m0_out) * 1e9,
        "m1_in_hz": m1_in / level,
        "m1_out_hz": m1_out / level,
        "m1_ratio": m1_out / m1_in,
        "m1_ratio_ac": m1_response / m1_flat,
        "mean_freq_in_hz": m1_in / m0_in,
        "mean_freq_out_hz": m1_out / m0_out,
        "noise_10k_fa": float(np.interp(GAIN_AT, noise_frequency, noise)) * 1e15,
        "noise_rms_pa": math.sqrt(noise_m0) * 1e12,
        "noise_rms_ngspice_pa": figures["noise_total"] * 1e12,
        "noise_m1_hz": noise_m1 / level,
        "noise_mean_freq_hz": noise_m1 / noise_m0,
        "noise_to_signal_m1": noise_m1 / m1_in,
        "run_s": seconds,
    }


def value_text(value):
    return value if isinstance(value, str) else f"{value:.6g}"


def write_results(path, command, cards, lines, failed):
    header = [f"# Verilog-A model of the channel, from {command}, with the model cards " + ("; ".join(cards) or "none"),
              "# Moments are normalised by the DC photocurrent squared. The output is referred to the input "
              "by the model's gain at 10 kHz."]
    if failed:
        header.append(f"# failed: {', '.join(failed)}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(header + lines) + "\n")
    print(f"doppler: results in {path}")
    return 1 if failed else 0


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", metavar="[CORNER=]FOLDER",
                        help="signoff run folder holding spec/model/CORNER/model_card.spice "
                             f"(default {DEFAULT_RUN.relative_to(ROOT)})")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    command = " ".join(shlex.quote(word) for word in ["python3", "tools/doppler_record.py", *argv])

    try:
        runs = card_folders(arguments.runs)
    except spice.SpiceError as error:
        print(f"doppler: {error}", file=sys.stderr)
        return write_results(arguments.output, command, [], [f"arguments.failed = {error}"], ["arguments"])

    record = doppler.band_limited_record(DURATION, RATE, RMS, dc=DC, seed=SEED)
    lines = [
        f"record.duration_ms = {DURATION * 1e3:g}",
        f"record.rate_khz = {RATE / 1e3:g}",
        f"record.dc_na = {DC * 1e9:g}",
        f"record.rms_na = {RMS * 1e9:g}",
        f"record.band_low_hz = {doppler.BAND[0]:g}",
        f"record.band_high_hz = {doppler.BAND[1]:g}",
        f"record.seed = {SEED}",
    ]
    cards = []
    failed = []
    for corner, run in runs.items():
        cards.append(f"{corner}: {run / 'spec' / 'model' / corner / 'model_card.spice'} (run folder {run})")
        try:
            results = record_corner(corner, run, record)
        except spice.SpiceError as error:
            failed.append(corner)
            lines.append(f"{corner}.failed = {error}")
            print(f"doppler {corner}: {error}", file=sys.stderr)
            continue
        lines += [f"{corner}.{name} = {value_text(value)}" for name, value in results.items()]
        print(f"doppler {corner}: " + ", ".join(f"{name}={value_text(value)}" for name, value in results.items()
                                                if name != "card"))
    return write_results(arguments.output, command, cards, lines, failed)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
