import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).parents[1] / "bench"))
import handover  # noqa: E402
from whole import PERIOD, SETTLED  # noqa: E402

EDGE = 16


def record(before, after, glitch, end_edge=EDGE + 6):
    """i_diff stepping from `before` to `after` at edge 16 with a rectangular glitch of charge
    `glitch` in the cycle after it."""
    edges = np.arange(end_edge + 1) * PERIOD
    time = np.linspace(0, edges[-1] + SETTLED + 0.2e-9, 20001)
    current = np.where(time < edges[EDGE], before, after).astype(float)
    width = 0.5e-9
    pulse = (time >= edges[EDGE] + 0.2e-9) & (time < edges[EDGE] + 0.2e-9 + width)
    current[pulse] += glitch / width
    return time, current, edges


@pytest.mark.parametrize("before, after", [(1e-3, -1e-3), (-1e-3, 1e-3), (2e-4, 2e-4)])
@pytest.mark.parametrize("glitch", [10e-15, -4e-15])
def test_step_is_taken_out_and_glitch_kept(before, after, glitch):
    time, current, edges = record(before, after, glitch)
    value, found_before, found_after = handover.charge(time, current, edges, EDGE)
    assert value == pytest.approx(glitch, rel=0.01)
    assert (found_before, found_after) == pytest.approx((before, after))


def test_record_ending_before_the_settled_level_fails():
    time, current, edges = record(1e-3, -1e-3, 5e-15, end_edge=EDGE + 6)
    short = time < edges[EDGE + 2]
    with pytest.raises(ValueError):
        handover.charge(time[short], current[short], edges, EDGE)
