"""PPM decisions against the sent pattern."""

import dataclasses

import numpy as np

from .waveforms import WaveformError, crossings, value_at


@dataclasses.dataclass
class Tally:
    bits: list
    decided: list
    resolved: list

    @property
    def wrong(self):
        return sum(1 for bit, got in zip(self.bits, self.decided) if bit != got)

    @property
    def unresolved(self):
        return self.resolved.count(False)

    @property
    def errors(self):
        """Every wrong decision, and every unresolved one even where it matches the pattern."""
        return sum(1 for bit, got, ok in zip(self.bits, self.decided, self.resolved) if bit != got or not ok)


def tally(bits, decided, resolved):
    if not (len(bits) == len(decided) == len(resolved)):
        raise ValueError("bits, decisions and resolution flags differ in length")
    return Tally(list(bits), list(decided), [bool(flag) for flag in resolved])


def symbol_decisions(time, dout, vdd, starts, latency):
    """DOUT read as a logic level a fixed latency after each symbol's start."""
    return [int(level > vdd / 2) for level in value_at(time, dout, np.asarray(starts) + latency)]


def strobe_spread(time, strobe, plus, minus, vdd, starts, period):
    """|plus - minus| of the comparator where its strobe falls, for the decision of each symbol.

    A symbol is decided in the slot that follows it, so its strobe rises
    between one and two periods after its start and falls after that.
    """
    rises = crossings(time, strobe, vdd / 2, rising=True)
    falls = crossings(time, strobe, vdd / 2, rising=False)
    spreads = []
    for start in starts:
        inside = rises[(rises > start + period) & (rises <= start + 2 * period)]
        if len(inside) != 1:
            raise WaveformError(f"{len(inside)} strobes for the symbol at {start:.4g} s, not one")
        after = falls[falls > inside[0]]
        if not len(after):
            raise WaveformError(f"the strobe for the symbol at {start:.4g} s never falls")
        spreads.append(abs(float(value_at(time, plus, after[0])[0] - value_at(time, minus, after[0])[0])))
    return spreads


def count_cycles(time, clock, vdd, begin, end):
    """Rising clock edges after begin up to and including end."""
    edges = crossings(time, clock, vdd / 2, rising=True)
    return int(np.count_nonzero((edges > begin) & (edges <= end)))
