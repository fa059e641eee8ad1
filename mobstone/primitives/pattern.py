# ----------------------------------------------------------------------------
# pattern.py   finger patterns, strip nets and centroids
# ----------------------------------------------------------------------------

DUMMY = "dummy"


def symmetric(counts):
    """1-D common-centroid sequence holding each label `counts[label]` times.

    Each label's ideal places are spread evenly over the row, which is
    symmetric about its centre by construction. Ties left of the centre go
    in label order and right of it in reverse, so that equal counts give
    ABBA rather than ABAB.
    """
    labels = list(counts)
    total = sum(counts.values())
    odd = [label for label in labels if counts[label] % 2]
    if len(odd) > 1:
        raise ValueError(f"pattern: {' and '.join(odd)} both have an odd count "
                         f"({', '.join(str(counts[label]) for label in odd)}), "
                         "so their centroids cannot meet on the centre line")
    centre = (total - 1) / 2
    places = []
    for rank, label in enumerate(labels):
        step = total / counts[label]
        for index in range(counts[label]):
            ideal = (index + 0.5) * step - 0.5
            tie = rank if ideal < centre else -rank
            places.append((round(ideal, 9), tie, label))
    return [label for _, _, label in sorted(places)]


def centroids(sequence, pitch=1.0):
    """Offset of each label's centroid from the row centre, in units of pitch."""
    centre = (len(sequence) - 1) / 2
    found = {}
    for index, label in enumerate(sequence):
        found.setdefault(label, []).append(index)
    return {label: (sum(places) / len(places) - centre) * pitch for label, places in found.items()}


def strip_nets(fingers, drains, source):
    """Net of every strip of a finger row, one more than the fingers.

    Neighbouring fingers share a strip, so strips alternate between the
    source and a drain. A drain strip between two fingers must serve one
    device, so both parities are tried and the one that keeps that true is
    taken. With both possible, the row starts on the source.
    """
    for source_parity in (0, 1):
        nets = []
        for index in range(len(fingers) + 1):
            if index % 2 == source_parity:
                nets.append(source)
                continue
            owners = {fingers[position] for position in (index - 1, index)
                      if 0 <= position < len(fingers)}
            if len(owners) != 1:
                break
            nets.append(drains[owners.pop()])
        else:
            return nets
    raise ValueError(f"pattern: {''.join(fingers)} cannot share its strips; "
                     "each drain strip must lie between fingers of one device")


def add_dummies(gates, strips, dummies, gate):
    """Add dummy fingers at both ends.

    A dummy's strips take the net of the row's end strip, so its channel is
    shorted, and its gate goes to `gate`. The common source keeps a dummy
    beside a drain off in either polarity.
    """
    if dummies == 0:
        return list(gates), list(strips)
    left, right = strips[0], strips[-1]
    return ([gate] * dummies + list(gates) + [gate] * dummies,
            [left] * dummies + list(strips) + [right] * dummies)
