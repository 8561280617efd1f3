"""Seeded copies of cells and the spread over seeds"""

import re

import numpy as np

from leyrelock import measure

SIGMA_VT = 0.015


def subcircuits(text):
    """Subcircuit bodies by lowercase name, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = [line]
        elif current is not None:
            found[current].append(line)
            if words and words[0].lower().startswith(".ends"):
                current = None
    return found


def seeded_copies(text, copies, seed, sigma=SIGMA_VT):
    """Netlist of renamed copies of leaf cells, every device with its own drawn threshold offset.

    copies lists (cell, new name) pairs in drawing order, so a cell placed four
    times is copied four times and each copy draws its own offsets. A cell that
    holds a subcircuit instance is refused, because its children would share
    their draws.
    """
    found = subcircuits(text)
    missing = [cell for cell, _ in copies if cell.lower() not in found]
    if missing:
        raise ValueError(f"netlist has no {', '.join(missing)}")
    rng = np.random.default_rng(seed)
    out = [f"* seed {seed}, {sigma * 1e3:.0f} mV sigma on every device"]
    for cell, new_name in copies:
        for line in found[cell.lower()]:
            words = line.split()
            head = words[0].lower() if words else ""
            if head == ".subckt":
                line = re.sub(rf"^(\.subckt\s+){cell}\b", rf"\g<1>{new_name}", line, flags=re.IGNORECASE)
            elif head.startswith(".ends"):
                line = f".ends {new_name}"
            elif head.startswith("x"):
                raise ValueError(f"{cell} holds the instance {words[0]}, which would share its draws")
            elif head.startswith("n"):
                device, _, comment = line.partition("$")
                line = f"{device.rstrip()} delvtrand={rng.normal(0, sigma):.6f}"
                if comment:
                    line += f" ${comment}"
            out.append(line)
    return "\n".join(out) + "\n"


def spread(currents, reference):
    """Sigma over mean in percent of seeded currents, and the lowest and highest as a share of reference."""
    values = np.asarray([float(x) for x in currents], dtype=float)
    reference = float(reference)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasureError(f"seeded currents {list(values)} give no spread")
    if not (np.isfinite(reference) and reference > 0):
        raise measure.MeasureError(f"seed-free current {reference} is no reference")
    return 100 * values.std(ddof=1) / values.mean(), values.min() / reference, values.max() / reference


def extremes(values, count, lowest=True):
    """Keys of the count lowest (or highest) values of a mapping, the most extreme first."""
    if count < 1:
        raise measure.MeasureError(f"cannot pick {count} seeds")
    items = [(key, float(value)) for key, value in values.items()]
    if len(items) < count or not all(np.isfinite(value) for _, value in items):
        raise measure.MeasureError(f"{len(items)} seeded values cannot give the {count} most extreme")
    items.sort(key=lambda item: item[1], reverse=not lowest)
    return [key for key, _ in items[:count]]


def range_estimate(currents, runs, lowest=True):
    """Mean frequency of the seeds, its three-sigma end and the slope of frequency on current.

    currents holds every seed's current at the operating point, and runs the (current,
    frequency) pairs of the transients, the seed-free ring among them. A least-squares
    line through runs maps every current to a frequency. The end is the mean less three
    sigma where the range is lost low, and the mean plus three sigma where it is lost high.
    """
    try:
        values = np.asarray([float(x) for x in currents], dtype=float)
        pairs = np.asarray([(float(current), float(frequency)) for current, frequency in runs], dtype=float)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"seeded currents or runs are not numbers: {error}") from None
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasureError(f"seeded currents {list(values)} give no spread")
    if pairs.ndim != 2 or pairs.shape[0] < 2 or not np.all(np.isfinite(pairs)) or np.any(pairs <= 0):
        raise measure.MeasureError(f"runs {pairs.tolist()} give no line")
    if np.ptp(pairs[:, 0]) == 0:
        raise measure.MeasureError("the runs share one current, so they give no slope")

    # Map every seed through the line
    slope, intercept = np.polyfit(pairs[:, 0], pairs[:, 1], 1)
    if not slope > 0:
        raise measure.MeasureError(f"frequency falls with current ({slope:.3e} Hz/A)")
    mapped = intercept + slope * values
    mean, sigma = mapped.mean(), mapped.std(ddof=1)
    return mean, mean - 3 * sigma if lowest else mean + 3 * sigma, slope
