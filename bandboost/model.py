"""The link model of bandboost-tx (statistical eye, boost choice, Touchstone input).

This module is being built; the data types below are its inputs from the driver benches.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np


@dataclass(frozen=True, eq=False)
class StepResponse:
    """The driver's differential pad voltage vd = v(pad_p) - v(pad_n) (V) into the bench load
    (50 ohm a side to vdd) after one edge, on a uniform grid: sample k is at t0 + k*dt_s - edge_s
    relative to the edge, i.e. the edge (the UI boundary at which the data change) falls at
    t = edge_s on the grid. rise_v follows a run of at least 16 zeros, fall_v a run of at least 16
    ones; v_low and v_high are the settled levels before each edge.
    """

    code: int
    dt_s: float
    edge_s: float
    rise_v: np.ndarray = field(repr=False)
    fall_v: np.ndarray = field(repr=False)
    v_low: float
    v_high: float
