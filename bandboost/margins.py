"""A row's margin, its worst printed value and its limit as text, for the project's tables of rows
(docs/wires2x.md by benches/wires2x.py, docs/datasheet.md by bandboost.datasheet). A row here is any
object with `name`, `lo` and `hi` (the lower and upper limits, None where the row has none)."""
from __future__ import annotations


def margin(row, value: float) -> float:
    """How far a value lies inside the row's limits (negative outside), in the row's unit."""
    parts = []
    if row.lo is not None:
        parts.append(value - row.lo)
    if row.hi is not None:
        parts.append(row.hi - value)
    if not parts:
        raise ValueError(f"row {row.name} has no limit")
    return min(parts)


def worst(row, values: list[float]) -> float:
    """The printed value with the least margin (every printed value is judged); none is an error."""
    if not values:
        raise ValueError(f"no value for row {row.name}")
    return min(values, key=lambda v: margin(row, v))


def limit_text(row) -> str:
    if row.lo is not None and row.hi is not None:
        return f"{row.lo:g} to {row.hi:g}"
    return f">= {row.lo:g}" if row.lo is not None else f"<= {row.hi:g}"
