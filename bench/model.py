#!/usr/bin/env python3
import dataclasses
import os

import numpy as np

import blocks
import calibration
import cell_deck
import handover
import whole
from whole import CELLS, UNIT
from model import cell_model, modulator

BOLTZMANN = 1.380649e-23
IDEAL_SQNR_DB = 66.0


def hold_capacitance(env, vgref):
    """Capacitance at the hold node of a cell in service with SAMP open, from one ac point."""
    text = whole.ngspice(env, f"""hold node capacitance
.include {env.header}
.include {env.netlist}
vdd vdd 0 {{vdd}}
ib ibias 0 25u
xb vdd 0 ibias vbc vgref cal 0 0 steer_bias
x vdd 0 ibias vbc vgref cal o o 0 vdd 0 0 steer_cell
vo o 0 0
vg g 0 dc {vgref:.6f} ac 1
rg g x.g 1
.control
ac lin 1 10meg 10meg
let capacitance = imag(i(vg)) / (2 * pi * 10e6)
echo "capacitance $&capacitance"
.endc
.end
""", "hold")
    for line in text.splitlines():
        if line.startswith("capacitance "):
            return abs(float(line.split()[1]))
    raise SystemExit("hold node run printed no capacitance")


def parameters(env):
    """Every model parameter at this corner and sample, from the block runs."""
    raw, calibrated, load, holds = calibration.run(env)
    volts, ratio = blocks.output_current(env)
    levels, fractions = blocks.tail(env)
    coupling, window = blocks.cal_moves(env)
    droop = blocks.droop_slope(env)
    noise_rms, _ = blocks.noise(env)
    charges = handover.charges(env, holds)

    # sampled kT/C of the hold node, through the trim's gm
    vgref = whole.bias_point(env)
    _, gm = cell_deck.margins(env, 0.3, vgref)
    capacitance = hold_capacitance(env, vgref)
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    ktc = gm * np.sqrt(BOLTZMANN * kelvin / capacitance)

    # the calibration run reads its cells at mid-scale, the model takes them at 0 V
    at_read = np.interp(CELLS // 2 * np.mean(calibrated) * load, volts, ratio)
    found = cell_model.Parameters(
        unit=UNIT, load=load, currents=calibrated / at_read, droop=droop, ktc=ktc,
        compliance=(volts, ratio), tail=(levels, fractions), handover=charges,
        coupling=coupling, window=window, noise=noise_rms)
    return found, {"hold_ff": capacitance * 1e15, "gm_trim_us": gm * 1e6}


def main():
    env = whole.Environment()
    codes, internal = modulator.loop(modulator.tone(modulator.RECORD, modulator.TONE_BIN, -3))
    ideal_sqnr, _ = modulator.in_band(codes)
    if ideal_sqnr < IDEAL_SQNR_DB:
        raise SystemExit(f"the ideal stream gives {ideal_sqnr:.2f} dB SQNR, "
                         f"less than {IDEAL_SQNR_DB} dB")

    found, extra = parameters(env)
    samples = cell_model.outputs(codes, found)
    sndr, sfdr = modulator.in_band(samples)
    np.save(env.folder / "spectrum.npy", samples)

    figures = {"sndr_db": sndr, "sfdr_dbc": sfdr, "ideal_sqnr_db": ideal_sqnr,
               "clipped_samples": int(np.sum((internal > modulator.TOP + 0.5)
                                             | (internal < -0.5)))}
    for (returning, leaving), charge in sorted(found.handover.items()):
        figures[f"handover_{returning}{leaving}_fc"] = charge * 1e15
    # each term alone, on cells of equal current unless the term is the cells' own spread
    equal = found.ideal().currents
    for term in cell_model.TERMS:
        alone = found if term == "static" else dataclasses.replace(found, currents=equal)
        figures[f"sndr_{term}_db"] = modulator.in_band(
            cell_model.outputs(codes, alone, terms=("static", term)))[0]
    figures |= extra
    figures["noise_rms_ua"] = found.noise * 1e6
    figures["ktc_rms_na"] = found.ktc * 1e9

    print("noise: thermal noise is an estimate from .noise, since ngspice has no periodic "
          "noise analysis and its devices are silent in transient")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    whole.print_cpu()


if __name__ == "__main__":
    main()
