"""Cell-error model of the calibrated array, sample by sample.

The output is the differential current i_diff = i(OUTP) - i(OUTN). Sample n carries code
c[n]: the cells that carry thermometer bits 0 to c[n] - 1 steer to OUTP and the other 16 - c[n]
cells in service to OUTN, so an ideal code k gives (2k - 16) I_unit. Each sample adds

    static       the calibrated current of every cell in service
    droop        droop * (t - t_hold) of each cell since its last hold
    ktc          a fresh draw of the sampled kT/C error at each calibration of a cell
    compliance   the current of an on cell times g(V), g read against its output's voltage V
    tail         -tail(c) * (c[n] - c[n-1]) * 2 I_unit, the previous step not yet settled
    handover     q(b_ret, b_leave) / T at each slot boundary
    coupling     ((2 c - 16) q_cell + q_0) / T at each move of CAL, and
                 (2 c - 16) i_cell + i_0 from PRECAL to PRESET, while the bias recovers
    noise        white, with the in-band power of the .noise estimate
"""
from dataclasses import dataclass, field

import numpy as np

CELLS = 17
SPARE = 16
BITS = 16
SLOT = 16
PERIOD = 2.5e-9
# edges of a slot: SAMP of the calibrating cell opens on 13, PRECAL rises on 2, PRESET on 14
HOLD_EDGE = 13
CAL_MOVES = {"precal": 2, "preset": 14}
WINDOW = range(3, 14)
TERMS = ("static", "droop", "ktc", "compliance", "tail", "handover", "coupling", "noise")


@dataclass
class Parameters:
    unit: float
    load: float
    currents: np.ndarray
    droop: float = 0.0
    ktc: float = 0.0
    compliance: tuple = (np.array([0.0, 1.0]), np.array([1.0, 1.0]))
    tail: tuple = (np.array([0.0, 16.0]), np.array([0.0, 0.0]))
    handover: dict = field(default_factory=lambda: {(0, 0): 0.0, (0, 1): 0.0,
                                                     (1, 0): 0.0, (1, 1): 0.0})
    coupling: dict = field(default_factory=lambda: {name: (0.0, 0.0) for name in CAL_MOVES})
    window: tuple = (0.0, 0.0)
    noise: float = 0.0

    def ideal(self):
        """The same parameters with every cell at the mean current and no error term."""
        return Parameters(self.unit, self.load, np.full(CELLS, np.mean(self.currents)))


def carriers(slot):
    """Cell carrying each thermometer bit while `slot`'s cell calibrates."""
    cells = np.arange(BITS)
    if slot < SPARE:
        cells[slot] = SPARE
    return cells


def boundary_bits(slot):
    """Bits of the leaving and of the joining cell at the boundary into `slot`."""
    leaving = slot if slot < SPARE else BITS - 1
    joining = slot - 1 if slot else 0
    return joining, leaving


def slots_of(count, start_cycle):
    cycles = start_cycle + np.arange(count)
    return (cycles // SLOT) % CELLS, cycles % SLOT, cycles


def cell_currents(parameters, slots, cycles, absolute, terms, rng):
    """Current of every cell at every sample, from calibration, droop and kT/C."""
    currents = np.tile(parameters.currents, (len(slots), 1))
    if "static" not in terms:
        currents[:] = np.mean(parameters.currents)

    # the hold of cell c ends on edge 13 of slot c, once a refresh
    refresh = CELLS * SLOT
    hold = np.arange(CELLS) * SLOT + HOLD_EDGE
    since = (absolute[:, None] - hold[None, :]) % refresh
    if "droop" in terms:
        currents += parameters.droop * since * PERIOD
    if "ktc" in terms and parameters.ktc:
        calibration = (absolute[:, None] - hold[None, :]) // refresh
        first = calibration.min()
        draws = rng.normal(0, parameters.ktc, (calibration.max() - first + 1, CELLS))
        currents += draws[calibration - first, np.arange(CELLS)[None, :]]
    return currents


def compliance(parameters, volts):
    return np.interp(volts, *parameters.compliance)


def outputs(codes, parameters, start_cycle=0, terms=TERMS, fixed_slot=None, seed=1):
    """i_diff of every sample, A. fixed_slot holds the rotation, as under reset."""
    codes = np.asarray(codes, dtype=int)
    if np.any((codes < 0) | (codes > BITS)):
        raise ValueError("code outside 0 to 16")
    terms = set(terms)
    unknown = terms - set(TERMS)
    if unknown:
        raise ValueError(f"unknown model terms {sorted(unknown)}")
    rng = np.random.default_rng(seed)
    count = len(codes)
    slots, cycles, absolute = slots_of(count, start_cycle)
    if fixed_slot is not None:
        slots = np.full(count, fixed_slot)
    currents = cell_currents(parameters, slots, cycles, absolute, terms, rng)

    # cells on either output
    mapping = np.array([carriers(slot) for slot in range(CELLS)])[slots]
    on_outp = np.arange(BITS)[None, :] < codes[:, None]
    carried = np.take_along_axis(currents, mapping, axis=1)
    positive = np.where(on_outp, carried, 0.0).sum(axis=1)
    negative = np.where(on_outp, 0.0, carried).sum(axis=1)

    # each output's voltage sets the current of its cells
    if "compliance" in terms:
        volts_p, volts_n = positive * parameters.load, negative * parameters.load
        for _ in range(4):
            volts_p = positive * compliance(parameters, volts_p) * parameters.load
            volts_n = negative * compliance(parameters, volts_n) * parameters.load
        positive = positive * compliance(parameters, volts_p)
        negative = negative * compliance(parameters, volts_n)
    out = positive - negative

    step = np.diff(codes, prepend=codes[0])
    if "tail" in terms:
        out -= np.interp(codes, *parameters.tail) * step * 2 * parameters.unit

    if "handover" in terms and fixed_slot is None:
        previous = np.roll(codes, 1)
        previous[0] = codes[0]
        for slot in range(CELLS):
            joining, leaving = boundary_bits(slot)
            at = (slots == slot) & (cycles == 0) & (absolute > 0)
            charge = np.array([parameters.handover[(int(now > joining), int(before > leaving))]
                               for now, before in zip(codes[at], previous[at])])
            out[at] += charge / PERIOD

    if "coupling" in terms and fixed_slot is None:
        for name, edge in CAL_MOVES.items():
            per_cell, offset = parameters.coupling[name]
            at = cycles == edge
            out[at] += ((2 * codes[at] - BITS) * per_cell + offset) / PERIOD
        per_cell, offset = parameters.window
        at = (cycles >= WINDOW.start) & (cycles < WINDOW.stop)
        out[at] += (2 * codes[at] - BITS) * per_cell + offset

    if "noise" in terms and parameters.noise:
        # white over half the sample rate, so the band holds one part in the oversampling ratio
        out += rng.normal(0, parameters.noise * np.sqrt(8), count)
    return out


def levels(codes, parameters, start_cycle=0, terms=TERMS, fixed_slot=None):
    """Mean i_diff of each code over a stream, as the dac bench takes its levels."""
    codes = np.asarray(codes, dtype=int)
    values = outputs(codes, parameters, start_cycle, terms, fixed_slot)
    counts = np.bincount(codes, minlength=BITS + 1)
    if np.any(counts == 0):
        raise ValueError(f"codes {np.flatnonzero(counts == 0).tolist()} are missing")
    return np.bincount(codes, weights=values, minlength=BITS + 1) / counts


def shape(levels):
    """Levels less the line through codes 0 and 16, in LSB of that line."""
    levels = np.asarray(levels, dtype=float)
    lsb = (levels[-1] - levels[0]) / BITS
    return (levels - levels[0] - lsb * np.arange(BITS + 1)) / lsb


def disagreement(model_levels, transistor_levels):
    """Largest difference of two sets of per-code levels after each is put on its own line, LSB."""
    return np.max(np.abs(shape(model_levels) - shape(transistor_levels)))
