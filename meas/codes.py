"""Output codes of the converter against the sampled input, from a transient record."""

import numpy as np

from .wave import RecordError, at, crossings

BITS = ["d5", "d4", "d3", "d2", "d1", "d0"]


def code_at(record, when, vdd):
    """D read at the given times from the bridged outputs d5..d0."""
    levels = np.array([at(record["time"], record[name], when) for name in BITS])
    if np.any((levels > 0.1 * vdd) & (levels < 0.9 * vdd)):
        raise RecordError("an output bit is between its levels when it is read")
    weights = 2 ** np.arange(5, -1, -1)
    return (levels > 0.5 * vdd).astype(int).T @ weights


def samples(record, vdd, first, count, latency=3, partial=False):
    """(input, code) for count samples from the falling CLK edge nearest `first` on.

    The S/H samples at a falling CLK edge (the end of p1). D for that sample is read `latency` falling
    edges later, mid-way between the rising edges where D changes. With partial, a record that ends early
    gives the samples whose codes it holds, two at least.
    """
    falls = crossings(record["time"], record["clk"], 0.5 * vdd, rising=False)
    start = int(np.searchsorted(falls, first - 1e-9))
    if partial:
        count = max(min(count, len(falls) - start - latency), min(count, 2))
    if start + count + latency > len(falls):
        raise RecordError(f"the record holds {len(falls) - start} falling CLK edges after {first:g} s, "
                          f"and {count + latency} are needed")
    sampled = falls[start:start + count]
    read = falls[start + latency:start + latency + count]
    inputs = at(record["time"], record["vinp"], sampled) - at(record["time"], record["vinn"], sampled)
    return inputs, code_at(record, read, vdd)
