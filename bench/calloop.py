#!/usr/bin/env python3
import numpy as np

import whole
from whole import UNIT
from model import measure

STEP_TIME = 150e-9
STOP = 300e-9
EDGE = 50e-12
STEP = 0.01 * UNIT


def deck(env):
    return f"""calloop one cell in calibration
.include {env.header}
.include {env.netlist}

* supply and bias
vdd vdd 0 {{vdd}}
ib ibias 0 25u
xb vdd 0 ibias vbc vgref cal 0 steer_bias

* cell in calibration, steering pair off
x vdd 0 ibias vbc vgref cal outp outn dp dn calen samp steer_cell
xl outp outn 0 steer_load
vdp dpsrc 0 {{vdd}}
rdp dpsrc dp 100
vdn dnsrc 0 {{vdd}}
rdn dnsrc dn 100
vcalen calensrc 0 {{vdd}}
rcalen calensrc calen 100
vsamp sampsrc 0 {{vdd}}
rsamp sampsrc samp 100

* one percent of the unit current into CAL
istep 0 cal pwl(0 0 {STEP_TIME:.4e} 0 {STEP_TIME + EDGE:.4e} {STEP:.4e})

.options reltol=1e-5
.control
save v(x.g)
tran 50p {STOP:.4e}
set wr_singlescale
set wr_vecnames
wrdata calloop.wave v(x.g)
.endc
.end
"""


def main():
    env = whole.Environment()
    whole.ngspice(env, deck(env), "calloop")
    time, (gate,) = measure.read_wrdata(env.folder / "calloop.wave", ["v(x.g)"])

    overshoot, final = measure.step_overshoot(time, gate, STEP_TIME)
    start = measure.sample(time, gate, [STEP_TIME])[0]
    tau = measure.settling_time(time, gate, STEP_TIME, final, abs(final - start) / np.e)
    print(f"phase_margin_deg = {measure.two_pole_phase_margin(overshoot):.4g}")
    print(f"calloop_overshoot_pct = {overshoot * 100:.3g}")
    print(f"calloop_tau_ns = {tau * 1e9:.4g}")
    whole.print_cpu()


if __name__ == "__main__":
    main()
