"""Static linearity of a digitiser transfer swept in fine input steps."""

from dataclasses import dataclass


class TransferError(ValueError):
    pass


@dataclass
class Linearity:
    inl_lsb: float
    dnl_lsb: float
    missing_codes: int
    lsb_v: float
    offset_v: float


def read_transfer(lines, end_marker="end"):
    """Pairs of (input volts, code) from 'vhold_v code' lines, closed by 'end' or 'end COUNT'."""
    pairs = []
    closed = False
    count = 0
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        if text.split()[0] == end_marker:
            closed = True
            fields = text.split()
            if len(fields) > 2 or (len(fields) == 2 and fields[1] != str(count)):
                raise TransferError(f"line {number}: the end marker does not count {count} lines")
            break
        count += 1
        fields = text.split()
        if len(fields) != 2:
            raise TransferError(f"line {number}: expected 'volts code', got {text!r}")
        try:
            volts = float(fields[0])
            code = int(fields[1])
        except ValueError:
            raise TransferError(f"line {number}: expected 'volts code', got {text!r}") from None
        if pairs and volts <= pairs[-1][0]:
            raise TransferError(f"line {number}: input does not rise")
        pairs.append((volts, code))
    if not closed:
        raise TransferError("the transfer has no end marker, so it may be truncated")
    if len(pairs) < 2:
        raise TransferError("the transfer has fewer than two points")
    return pairs


def transitions(pairs, top_code):
    """Input at which the code first reaches each code k, 1 <= k <= top_code + 1; None if never.

    Any code above top_code (the overflow) counts as top_code + 1, so a top code that no input
    gives has no width.
    """
    edges = [None] * (top_code + 2)
    previous_volts = None
    reached = 0
    for volts, code in pairs:
        while reached < min(code, top_code + 1):
            reached += 1
            # midpoint between the last step below and the first step at or above
            edges[reached] = volts if previous_volts is None else 0.5 * (previous_volts + volts)
        previous_volts = volts
    return edges


def best_fit(points):
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    sxx = sum((x - mean_x) ** 2 for x, _ in points)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in points)
    slope = sxy / sxx
    return mean_y - slope * mean_x, slope


@dataclass
class Profile:
    codes: list
    inl: list
    dnl: list
    missing: list
    lsb_v: float
    offset_v: float


def profile(pairs, first_code=128, top_code=1023):
    """INL and DNL of each code, in LSB of a best-fit line through the transitions."""
    edges = transitions(pairs, top_code)
    codes = range(first_code, top_code + 1)
    reached = [(k, edges[k]) for k in codes if edges[k] is not None]
    if len(reached) < 2:
        raise TransferError(f"fewer than two transitions between codes {first_code} and {top_code}")
    offset, lsb = best_fit(reached)
    if lsb <= 0:
        raise TransferError("the transfer does not rise with its input")

    # a code is missing when no input gives it: its transitions coincide, or it is never reached
    inl, dnl, missing = [], [], []
    for k in codes:
        if edges[k] is None:
            missing.append(k)
            inl.append(None)
            dnl.append(None)
            continue
        inl.append((edges[k] - (offset + lsb * k)) / lsb)
        upper = edges[k + 1]
        if upper is None:
            dnl.append(None)
            continue
        if upper == edges[k]:
            missing.append(k)
        dnl.append((upper - edges[k]) / lsb - 1.0)
    return Profile(list(codes), inl, dnl, missing, lsb, offset)


def linearity(pairs, first_code=128, top_code=1023):
    """Largest INL and DNL magnitudes and the count of missing codes."""
    shape = profile(pairs, first_code, top_code)
    inl = max(abs(value) for value in shape.inl if value is not None)
    dnl = max((abs(value) for value in shape.dnl if value is not None), default=0.0)
    return Linearity(inl, dnl, len(shape.missing), shape.lsb_v, shape.offset_v)


def worst(results):
    """The worst figures over several transfers (load patterns)."""
    if not results:
        raise TransferError("no transfer to judge")
    return Linearity(
        max(r.inl_lsb for r in results),
        max(r.dnl_lsb for r in results),
        max(r.missing_codes for r in results),
        results[0].lsb_v,
        results[0].offset_v,
    )
