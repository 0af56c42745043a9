import whole
from whole import CELLS, PERIOD, ngspice, power_up
from model import measure

EDGE = 50e-12
SLOT = 16 * PERIOD
REFRESH = CELLS * SLOT
STEP = 1e-9
LEVEL = {0: "0", 1: "{vdd}"}

# edges counted from the start of the calibrating cell's slot, the previous slot's are negative
PRESET_RISE = -2
MAKE = -1
PRESET_FALL = -1
PRECAL_RISE = 2
SAMPLE_CLOSE = 3
SAMPLE_OPEN = 13
RETURN = 16
BREAK = 17


def at(start, edge):
    return start + edge * PERIOD


def steering(cell, to_outp):
    return {f"dp{cell}": 0 if to_outp else 1, f"dn{cell}": 1 if to_outp else 0,
            f"calen{cell}": 0, f"samp{cell}": 0}


def calibrating(cell):
    return {f"dp{cell}": 1, f"dn{cell}": 1, f"calen{cell}": 1, f"samp{cell}": 1}


def cell_changes(cell, start, to_outp):
    side = f"dp{cell}" if to_outp else f"dn{cell}"
    changes = {
        f"calen{cell}": [(at(start, MAKE), 1), (at(start, BREAK), 0)],
        f"dp{cell}": [(start, 1)],
        f"dn{cell}": [(start, 1)],
        f"samp{cell}": [(at(start, SAMPLE_CLOSE), 1), (at(start, SAMPLE_OPEN), 0)],
    }
    changes[side].append((at(start, RETURN), 0))
    return changes


def bias_changes(start):
    return {
        "preset": [(at(start, PRESET_RISE), 1), (at(start, PRESET_FALL), 0)],
        "precal": [(at(start, PRECAL_RISE), 1), (at(start, SAMPLE_CLOSE), 0)],
    }


class Schedule:
    """Starting levels and timed changes of every control of the array and the bias."""

    def __init__(self, outp=()):
        self.initial = {"preset": 0, "precal": 0}
        for cell in range(CELLS):
            self.initial.update(steering(cell, cell in outp))
        self.changes = {name: [] for name in self.initial}

    def calibrate(self, cell, start, to_outp):
        changes = cell_changes(cell, start, to_outp) | bias_changes(start)
        for name, events in changes.items():
            self.changes[name].extend(events)

    def leave(self, cell, start, to_outp):
        """The cell calibrates from time zero and leaves as if its slot started at `start`."""
        self.initial.update(calibrating(cell))
        for name, events in cell_changes(cell, start, to_outp).items():
            self.changes[name].extend(event for event in events if event[1] == 0)

    def rotate(self, cells, first, stop, outp=()):
        """Slots of `cells` in turn from `first` until the slot that holds `stop`."""
        for slot in range(int((stop - first) / SLOT) + 1):
            cell = cells[slot % len(cells)]
            self.calibrate(cell, first + slot * SLOT, cell in outp)

    def sources(self, ramp=None):
        lines = []
        for name, level in self.initial.items():
            wave = pwl(level, self.changes[name], ramp)
            # the operating point of a power-up deck takes the settled levels
            dc = f"dc {LEVEL[level]} " if ramp else ""
            lines.append(f"v{name} {name}src 0 {dc}pwl({wave})")
            lines.append(f"r{name} {name}src {name} 100")
        return "\n".join(lines)


def pwl(initial, changes, ramp=None):
    """Levels of one control; with `ramp`, a high start follows the supply up from 0 V."""
    points = [(0.0, 0), (ramp, initial)] if ramp else [(0.0, initial)]
    level = initial
    for time, new in sorted(changes):
        if time <= (ramp or 0):
            raise ValueError(f"control change at {time:g} s, before the start of the run")
        if new != level:
            points += [(time, level), (time + EDGE, new)]
            level = new
    return " ".join(f"{time * 1e9:.4f}n {LEVEL[value]}" for time, value in points)


def deck(env, title, schedule, holds, probes, stop, tmax, name, ramp=None, operating=()):
    """Array, bias and load, with cell 0 into OUTP through the sense source vsense.

    With `ramp` the supply rises from 0 V and the run starts with no operating point, from the
    hold nodes of `holds` and every other node at 0 V. `operating` lists vectors printed at
    the operating point of the same deck before the run.
    """
    ports = "\n".join("+ " + " ".join(f"{signal}{cell}" for cell in range(CELLS))
                      for signal in ("dp", "dn", "calen", "samp"))
    ic = " ".join(f"v(xarr.{whole.array_net(env, cell, 'g')})={hold:.6f}"
                  for cell, hold in enumerate(holds))
    probes = " ".join(probes)
    supply, sink = power_up(ramp) if ramp else ("vdd vdd 0 {vdd}\nib ibias 0 25u", "")
    operating = f"op\nprint {' '.join(operating)}\n" if operating else ""
    return f"""{title}
.include {env.header}
.include {env.netlist}
{whole.array_include(env)}

* array, bias and load, in the order of steer_top, so that a mismatch sample draws the
* same devices as in the whole circuit
{supply}
xarr vdd 0 ibias vbc vgref cal outpa outn
{ports} steer_array
xb vdd 0 ibias vbc vgref cal preset precal steer_bias
xl outp outn 0 steer_load
vsense outpa outp 0
cbp outp 0 1p
cbn outn 0 1p
{sink}

* controls
{schedule.sources(ramp)}

.ic {ic}
* gear, because the trapezoidal rule leaves about 1 uA of ringing on i(vsense) after each handover
.options klu method=gear reltol=1e-4
.control
{operating}save {probes}
tran {STEP:.4e} {stop:.4e} 0 {tmax:.4e}{" uic" if ramp else ""}
set wr_singlescale
set wr_vecnames
wrdata {name}.wave {probes}
.endc
.end
"""


def simulate(env, name, title, schedule, holds, probes, stop, tmax, ramp=None):
    ngspice(env, deck(env, title, schedule, holds, probes, stop, tmax, name, ramp), name)
    return measure.read_wrdata(env.folder / f"{name}.wave", probes)
