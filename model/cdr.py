import numpy as np

from simulation.measure import MeasureError


def alexander_votes(bits, edge_levels):
    """Early and late votes of an Alexander phase detector over a bit sequence.

    edge_levels[k] is the edge sample between bits k and k+1, so it has one entry fewer than bits.
    A transition whose edge sample agrees with the bit before it was sampled ahead of the
    crossing and votes early; one that agrees with the bit after it votes late.
    """
    bits = np.asarray(bits)
    edge = np.asarray(edge_levels, dtype=float)
    if bits.ndim != 1 or bits.size < 2 or not np.all(np.isin(bits, (0, 1))):
        raise MeasureError("bits must be a sequence of two or more 0 and 1")
    if edge.shape != (bits.size - 1,) or not np.all(np.isfinite(edge)):
        raise MeasureError(f"need {bits.size - 1} finite edge samples, got shape {edge.shape}")
    before, after = bits[:-1].astype(bool), bits[1:].astype(bool)
    transition = before != after
    high = edge > 0
    early = int(np.sum(transition & (high == before)))
    late = int(np.sum(transition & (high == after)))
    return early, late


def lock_phase(phases, early, late):
    """Phase at which early and late votes balance, with the number of balance points found.

    The balance early - late falls as the clock moves later, and a bang-bang loop rests where it
    changes from positive to negative. Between the last positive and the first negative phase it
    is taken midway across any run of exact balance, or where the line between the two crosses
    zero. Of several such points the one nearest the middle of the scan is returned.
    """
    phases = np.asarray(phases, dtype=float)
    balance = np.asarray(early, dtype=float) - np.asarray(late, dtype=float)
    if phases.ndim != 1 or phases.size < 3 or balance.shape != phases.shape:
        raise MeasureError("phases and vote counts must be equal 1-D arrays of three or more")
    if np.any(np.diff(phases) <= 0) or not np.all(np.isfinite(balance)):
        raise MeasureError("phases must increase and vote counts be finite")

    points = []
    signed = np.flatnonzero(balance != 0)
    for left, right in zip(signed[:-1], signed[1:]):
        if not (balance[left] > 0 > balance[right]):
            continue
        if right > left + 1:
            points.append((phases[left + 1] + phases[right - 1]) / 2)
        else:
            share = balance[left] / (balance[left] - balance[right])
            points.append(phases[left] + share * (phases[right] - phases[left]))
    if not points:
        raise MeasureError("early and late votes never balance over the phases scanned")
    middle = (phases[0] + phases[-1]) / 2
    return float(min(points, key=lambda point: abs(point - middle))), len(points)
