import numpy as np


def code_bits(value, width, signed=False):
    """Bits of a code word, least significant first; signed codes are two's complement."""
    low, high = (-(1 << (width - 1)), (1 << (width - 1)) - 1) if signed else (0, (1 << width) - 1)
    if not low <= value <= high:
        raise ValueError(f"code {value} outside {low}..{high}")
    value &= (1 << width) - 1
    return [(value >> bit) & 1 for bit in range(width)]


def pattern_mean(bits, amplitude):
    bits = check_bits(bits)
    return amplitude * (2.0 * bits.mean() - 1.0)


def check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    return bits.astype(np.int8)


def pwl_nrz(bits, ui, edge, amplitude, delay, start="mean"):
    """Differential NRZ drive as PWL points [(t, v), ...] in seconds and volts.

    Bit k drives +amplitude for a 1 and -amplitude for a 0. Its edge is a
    linear ramp of `edge` seconds measured 0 to 100%, starting at
    delay + k*ui, so the 50% crossing lies at delay + k*ui + edge/2. Before
    `delay` the drive holds the pattern mean (start="mean") or the first
    bit's level (start="bit"). The last point closes the last bit at
    delay + len(bits)*ui, after which ngspice holds the level.
    """
    bits = check_bits(bits)
    if not ui > 0 or not 0 < edge < ui:
        raise ValueError(f"need ui > 0 and 0 < edge < ui, got ui={ui}, edge={edge}")
    if not amplitude > 0 or delay < 0:
        raise ValueError(f"need amplitude > 0 and delay >= 0, got {amplitude}, {delay}")

    levels = amplitude * (2.0 * bits - 1.0)
    if start == "mean":
        level = pattern_mean(bits, amplitude)
    elif start == "bit":
        level = levels[0]
    else:
        raise ValueError(f"start must be 'mean' or 'bit', got {start!r}")

    points = [(0.0, level), (delay, level)]
    for k, target in enumerate(levels):
        if target != level:
            t_edge = delay + k * ui
            points.append((t_edge, level))
            points.append((t_edge + edge, target))
            level = target
    points.append((delay + len(bits) * ui, level))
    return dedupe(points)


def pulse_points(start, ui, edge, amplitude):
    """Single-UI pulse from 0 to `amplitude` and back, edges 0 to 100% starting at start and start + ui."""
    if not ui > 0 or not 0 < edge < ui or start < 0:
        raise ValueError(f"need ui > 0, 0 < edge < ui and start >= 0, got {ui}, {edge}, {start}")
    return [(start, 0.0), (start + edge, amplitude), (start + ui, amplitude), (start + ui + edge, 0.0)]


def dedupe(points):
    points = [(float(t), float(v)) for t, v in points]
    kept = [points[0]]
    for t, v in points[1:]:
        if t == kept[-1][0]:
            if v != kept[-1][1]:
                raise ValueError(f"two levels at one time {t}")
            continue
        kept.append((t, v))
    return kept


def pwl_lines(points, separator, per_line=6):
    if len(points) == 0:
        raise ValueError("no PWL points")
    times = np.array([t for t, _ in points])
    if np.any(np.diff(times) <= 0):
        raise ValueError("PWL times must increase")

    pairs = [f"{t:.12g}{separator}{v:.12g}" for t, v in points]
    return [separator.join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]


def pwl_text(points, per_line=6):
    """ngspice source value `pwl(t0 v0 t1 v1 ...)` with '+' continuation lines."""
    return "pwl(\n+ " + "\n+ ".join(pwl_lines(points, " ", per_line)) + " )"


def pwl_source(name, node, points):
    """Voltage source line from `node` to ground with the PWL value of `points`."""
    return f"{name} {node} 0 {pwl_text(points)}"


def pwl_function_source(name, node, points):
    """Behavioural source line from `node` to ground with the value pwl(time, ...) of `points`.

    Unlike a PWL voltage source it sets no breakpoints, so its corners are left to the step control.
    ngspice extends the last segment of pwl() beyond its last point, so the last level is held by one
    more point a second later.
    """
    if not name.lower().startswith("b"):
        raise ValueError(f"a behavioural source name starts with b, got {name!r}")
    held = list(points) + [(points[-1][0] + 1.0, points[-1][1])] if points else points
    return f"{name} {node} 0 v=pwl(time,\n+ " + ",\n+ ".join(pwl_lines(held, ", ")) + " )"
