#!/usr/bin/env python3
"""Behavioural model fitted from block runs, against the whole channel on transistors."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from photoamp import fit, spice, trim  # noqa: E402

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")

FORCE = 50e-9
VOUT = 0.3
CPD = "70p"
NOISE_POINTS = (100.0, 1e3, 10e3)
NOISE_AT = 10e3
CORE_BAND = (1e3, 300e3)
MIRROR_BAND = (1e3, 1e6)
INPUT_BAND = (1e3, 1e6)

# bench copy of the mirror's diode side, which holds the core's copy output in the core run;
# its own noise belongs to the mirror and is taken out. The mirror run is fed from an ideal
# current source and has no stand-in.
CORE_STAND_INS = (
    "onoise.m.xcopypd.msky130_fd_pr__pfet_01v8_lvt",
    "onoise.m.xcopypdc.msky130_fd_pr__pfet_01v8_lvt",
)
MIRROR_STAND_INS = ()

PARAMETERS = ("vsg", "rin", "rin_hf", "fin", "gain", "core_f0", "core_q", "mirror_f0", "mirror_q",
              "i0", "in_white", "f_corner")


# decks

def corner_control(vdd, temp):
    return [f"alterparam vdd={vdd:g}", "reset", f"option temp={temp:g}"]


def noise_control(output, source, noise_points=NOISE_POINTS):
    lines = []
    for frequency in noise_points:
        lines += [
            f"noise v({output}) {source} lin 1 {frequency:g} {frequency:g} 1",
            f"echo noise_point = {frequency:g}",
            "print all",
        ]
    return lines


def wrdata_control(path, expression):
    return [f"let response = {expression}", "let response_re = real(response)",
            "let response_im = imag(response)", f"wrdata {path} response_re response_im"]


def block_header(title, environ):
    header = Path(environ["SIGNOFF_HEADER"]).resolve()
    cells = Path(environ["SIGNOFF_NETLIST"]).resolve()
    return [title, f'.include "{header}"', f'.include "{cells}"', "vsupply vdd 0 dc {vdd}",
            "xbias vdd 0 nbias pcasc pfc pg bias"]


def core_deck(environ, code, vdd, temp):
    lines = block_header("photoamp core block run", environ)
    lines += [
        f'.include "{ROOT / "benches" / "photodiode.spice"}"',
        f'.include "{ROOT / "benches" / "pins.spice"}"',
        f".param code={int(code)} lowrange=0",
        "xcore vdd 0 pdcore pdcore lo trim4 trim3 trim2 trim1 trim0 nbias pfc x x icopy core",
        "",
        "* diode with its own sources zeroed; iforce carries the input and vport senses the core's share",
        f"xpd vdd pd photodiode iph=0 cpd={CPD} iac=0 shot=0",
        f"iforce vdd pd dc {FORCE:g} ac 1",
        "vport pd pdcore dc 0",
        "",
        "* the core's copy current read at its port, which a copy of the mirror's diode side holds",
        "vcopy copy_g icopy dc 0",
        "xcopypd copy_c copy_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16",
        "xcopypdc copy_g pcasc copy_c vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16",
        "hcopy copy_sense 0 vcopy 1",
    ]
    control = corner_control(vdd, temp)
    control += [
        "alter iforce dc=0",
        "op",
        "let core_dark = i(vcopy)",
        "let core_vsg = v(vdd) - v(pdcore)",
        "let core_iref = (v(vdd) - v(xbias.sref)) / 34k",
        "print core_dark core_vsg core_iref",
        f"alter iforce dc={FORCE:g}",
        "op",
        "let core_copy = i(vcopy)",
        "let core_gate = v(copy_g)",
        "let core_drain = v(copy_c)",
        "print core_copy core_gate core_drain",
        "ac dec 20 1k 10meg",
        *wrdata_control("core_transfer.txt", "i(vcopy) / i(vport)"),
        *wrdata_control("core_input.txt", "v(pdcore) / i(vport)"),
        *noise_control("copy_sense", "iforce"),
    ]
    return spice.deck_text("\n".join(lines) + "\n", control)


def mirror_deck(environ, vdd, temp, dark, signal, gate, drain):
    lines = block_header("photoamp mirror block run", environ)
    lines += [
        "xmirror vdd 0 pgm pcasc iout mirror",
        "",
        "* the core's copy current, drawn from the diode side",
        f"ifeed pgm 0 dc {signal:.6e} ac 1",
        "* An ideal feed can leave the operating point with pgm far below vss, held there by gmin",
        "* alone, so pgm and pdc start where the core run's copy of the diode side sat when lit.",
        f".nodeset v(pgm)={gate:.4f} v(xmirror.pdc)={drain:.4f}",
        f"vhold iout 0 {VOUT:g}",
        "hsense sense 0 vhold 1",
    ]
    control = corner_control(vdd, temp)
    control += [
        f"alter ifeed dc={dark:.6e}",
        "op",
        "let mirror_dark = i(vhold)",
        "print mirror_dark",
        f"alter ifeed dc={signal:.6e}",
        "op",
        "let mirror_out = i(vhold)",
        "print mirror_out",
        "ac dec 20 1k 10meg",
        *wrdata_control("mirror_transfer.txt", "i(vhold)"),
        *noise_control("sense", "ifeed"),
    ]
    return spice.deck_text("\n".join(lines) + "\n", control)


def chain_control(code, vdd, temp):
    lines = spice.condition_control(vdd, temp, code)
    lines += trim.bias_control("chain")
    lines += [
        "alter iforce dc=0",
        "op",
        "let chain_standing = i(vhold)",
        "print chain_standing",
        f"alter iforce dc={FORCE:g}",
        "ac dec 50 100 100meg",
        "let gain = mag(i(vhold))",
        f'.include "{ROOT / "benches" / "f3db.ctl"}"',
        "meas ac chain_gain find gain at=10k",
        "let chain_f3db = f3db",
        "print chain_f3db",
        f"noise v(sense) iforce lin 1 {NOISE_AT:g} {NOISE_AT:g}",
        "let chain_noise = inoise_spectrum",
        "print chain_noise",
    ]
    return lines


def model_card(parameters):
    values = " ".join(f"{name}={parameters[name]:.9e}" for name in PARAMETERS)
    return f".model amp photoamp_model {values}\n"


def model_deck(environ, vdd, temp):
    header = Path(environ["SIGNOFF_HEADER"]).resolve()
    lines = [
        "photoamp model run",
        f'.include "{header}"',
        f'.include "{ROOT / "benches" / "photodiode.spice"}"',
        '.include "model_card.spice"',
        "vsupply vdd 0 dc {vdd}",
        f"xpd vdd pd photodiode iph=0 cpd={CPD} iac=0 shot=0",
        f"iforce vdd pd dc {FORCE:g} ac 1",
        "n1 vdd 0 pd iout amp",
        f"vhold iout 0 {VOUT:g}",
        "hsense sense 0 vhold 1",
    ]
    control = corner_control(vdd, temp)
    control += [
        "alter iforce dc=0",
        "op",
        "let model_standing = i(vhold)",
        "print model_standing",
        f"alter iforce dc={FORCE:g}",
        "ac dec 50 100 100meg",
        "let gain = mag(i(vhold))",
        f'.include "{ROOT / "benches" / "f3db.ctl"}"',
        "meas ac model_gain find gain at=10k",
        "let model_f3db = f3db",
        "print model_f3db",
        f"noise v(sense) iforce lin 1 {NOISE_AT:g} {NOISE_AT:g}",
        "let model_noise = inoise_spectrum",
        "print model_noise",
    ]
    control += spice.card_control("amp", PARAMETERS)
    return spice.deck_text("\n".join(lines) + "\n", control)


# readings

def noise_blocks(text, names, noise_points=NOISE_POINTS):
    """The named noise figures at each noise point, from the 'print all' after each echo."""
    blocks = {}
    current = None
    for line in text.splitlines():
        name, sep, value = line.partition("=")
        if sep and name.strip() == "noise_point":
            current = spice.number(value.strip(), "noise_point")
            if current in blocks:
                raise fit.FitError(f"noise point {current:g} Hz printed twice")
            blocks[current] = []
        elif current is not None:
            blocks[current].append(line)
    if sorted(blocks) != sorted(noise_points):
        raise fit.FitError(f"noise points {sorted(blocks)} printed; {sorted(noise_points)} expected")
    return {point: spice.read_figures("\n".join(lines), names) for point, lines in blocks.items()}


def input_noise(core_points, mirror_points):
    """Input-referred density at each point: the core without its stand-in, and the mirror
    without its stand-in, referred back through both blocks' gains at that frequency."""
    densities = []
    for frequency, core in sorted(core_points.items()):
        mirror = mirror_points[frequency]
        core_gain = core["onoise_spectrum"] / core["inoise_spectrum"]
        mirror_gain = mirror["onoise_spectrum"] / mirror["inoise_spectrum"]
        core_out = fit.without(core["onoise_spectrum"], [core[name] for name in CORE_STAND_INS], "core noise")
        mirror_out = fit.without(mirror["onoise_spectrum"], [mirror[name] for name in MIRROR_STAND_INS],
                                 "mirror noise")
        core_in = core_out / core_gain
        mirror_in = mirror_out / (mirror_gain * core_gain)
        densities.append((frequency, math.hypot(core_in, mirror_in)))
    return densities


def percent_apart(model, transistors, name):
    if transistors == 0:
        raise fit.FitError(f"{name} of the transistors is zero")
    return abs(model - transistors) / abs(transistors) * 100


# procedure

def run(environ):
    folder = Path(environ["SIGNOFF_DIR"])
    vdd = spice.number(environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    temp = spice.number(environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    netlist = spice.netlist_text(ROOT, environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"],
                                 title="photoamp model against transistors")

    # trim code at this corner: the search's code on the whole table, once the table's slope
    # falls with the code as the search assumes
    slopes = trim.falling(trim.slopes_from_points(trim.run_table(netlist, folder, "model_search")))
    code, _ = trim.bracket_code(slopes.__getitem__)

    # whole channel on transistors
    chain_deck = folder / "model_chain.spice"
    chain_deck.write_text(spice.deck_text(netlist + "hsense sense 0 vhold 1\n", chain_control(code, vdd, temp)))
    chain = spice.read_figures(spice.run_ngspice(chain_deck, folder),
                               ("chain_iref", "chain_im1", "chain_standing", "chain_gain", "chain_f3db",
                                "chain_noise"))
    faults = trim.bias_faults(chain["chain_iref"], chain["chain_im1"], f"{vdd:g} V, {temp:g} C")
    if faults:
        for fault in faults:
            print(f"model: {fault}; no figure printed", file=sys.stderr)
        return 0

    # core block
    deck = folder / "model_core.spice"
    deck.write_text(core_deck(environ, code, vdd, temp))
    text = spice.run_ngspice(deck, folder)
    core = spice.read_figures(text.split("noise_point =")[0],
                              ("core_dark", "core_vsg", "core_iref", "core_copy", "core_gate", "core_drain"))
    core_noise = noise_blocks(text, ("onoise_spectrum", "inoise_spectrum") + CORE_STAND_INS)
    transfer = fit.fit_second_order(fit.read_response(folder / "core_transfer.txt", "core transfer"),
                                    *CORE_BAND, name="core transfer")
    impedance = fit.fit_impedance(fit.read_response(folder / "core_input.txt", "core input"),
                                  *INPUT_BAND, name="core input")
    low, high = trim.BIAS_WINDOW
    if not low * trim.IREF_DESIGN <= core["core_iref"] <= high * trim.IREF_DESIGN:
        print(f"model: Iref = {core['core_iref']:.3g} A in the core block run; no figure printed", file=sys.stderr)
        return 0
    if core["core_dark"] <= 0 or core["core_copy"] <= core["core_dark"]:
        raise fit.FitError(f"core copy current {core['core_dark']:g} A dark, {core['core_copy']:g} A lit")

    # mirror block, fed with the core's dark and lit copy currents
    deck = folder / "model_mirror.spice"
    deck.write_text(mirror_deck(environ, vdd, temp, core["core_dark"], core["core_copy"], core["core_gate"],
                                core["core_drain"]))
    text = spice.run_ngspice(deck, folder)
    mirror = spice.read_figures(text.split("noise_point =")[0], ("mirror_dark", "mirror_out"))
    mirror_noise = noise_blocks(text, ("onoise_spectrum", "inoise_spectrum") + MIRROR_STAND_INS)
    mirror_transfer = fit.fit_second_order(
        fit.read_response(folder / "mirror_transfer.txt", "mirror transfer"),
        *MIRROR_BAND, name="mirror transfer")
    densities = input_noise(core_noise, mirror_noise)
    noise = fit.fit_noise(densities, "input noise")

    parameters = {
        "vsg": core["core_vsg"],
        **impedance,
        "gain": transfer["gain"] * mirror_transfer["gain"],
        "core_f0": transfer["f0"],
        "core_q": transfer["q"],
        "mirror_f0": mirror_transfer["f0"],
        "mirror_q": mirror_transfer["q"],
        "i0": mirror["mirror_dark"],
        **noise,
    }

    # model
    (folder / "model_card.spice").write_text(model_card(parameters))
    deck = folder / "model_run.spice"
    deck.write_text(model_deck(environ, vdd, temp))
    model = spice.read_figures(spice.run_ngspice(deck, folder),
                               ("model_standing", "model_gain", "model_f3db", "model_noise")
                               + tuple(f"card_{name}" for name in PARAMETERS))
    for name in PARAMETERS:
        if not math.isclose(model[f"card_{name}"], parameters[name], rel_tol=1e-6, abs_tol=1e-30):
            raise fit.FitError(f"the model ran with {name} = {model[f'card_{name}']:g}, not {parameters[name]:g}")

    print(f"code = {code}")
    print(f"model_gain = {model['model_gain']:.6g}")
    print(f"chain_gain = {chain['chain_gain']:.6g}")
    print(f"gain_error_pct = {percent_apart(model['model_gain'], chain['chain_gain'], 'gain'):.4g}")
    print(f"model_f3db_khz = {model['model_f3db'] / 1e3:.5g}")
    print(f"chain_f3db_khz = {chain['chain_f3db'] / 1e3:.5g}")
    print(f"f3db_error_pct = {percent_apart(model['model_f3db'], chain['chain_f3db'], 'bandwidth'):.4g}")
    print(f"model_standing_ua = {model['model_standing'] * 1e6:.5g}")
    print(f"chain_standing_ua = {chain['chain_standing'] * 1e6:.5g}")
    print(f"standing_error_pct = "
          f"{percent_apart(model['model_standing'], chain['chain_standing'], 'standing current'):.4g}")
    print(f"model_noise_fa = {model['model_noise'] * 1e15:.5g}")
    print(f"chain_noise_fa = {chain['chain_noise'] * 1e15:.5g}")
    print(f"noise_error_pct = {percent_apart(model['model_noise'], chain['chain_noise'], 'noise'):.4g}")
    print(f"blocks_noise_fa = {dict(densities)[NOISE_AT] * 1e15:.5g}")

    # fitted parameters, as the model ran with them
    print(f"vsg_v = {model['card_vsg']:.5g}")
    print(f"rin_kohm = {model['card_rin'] / 1e3:.5g}")
    print(f"rin_hf_kohm = {model['card_rin_hf'] / 1e3:.5g}")
    print(f"fin_khz = {model['card_fin'] / 1e3:.5g}")
    print(f"fit_gain = {model['card_gain']:.6g}")
    print(f"core_f0_khz = {model['card_core_f0'] / 1e3:.5g}")
    print(f"core_q = {model['card_core_q']:.4g}")
    print(f"mirror_f0_khz = {model['card_mirror_f0'] / 1e3:.5g}")
    print(f"mirror_q = {model['card_mirror_q']:.4g}")
    print(f"i0_ua = {model['card_i0'] * 1e6:.5g}")
    print(f"in_white_fa = {model['card_in_white'] * 1e15:.5g}")
    print(f"f_corner_hz = {model['card_f_corner']:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main("model", ENVIRONMENT, run))
