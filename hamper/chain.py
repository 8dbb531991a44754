"""Figures of the chain bench from its waveform table."""

import argparse
import os
import pathlib
import sys

import numpy as np

from . import decisions, stimuli
from .waveforms import WaveformError, crossings, read_table, value_at

COLUMNS = ["clk", "ph0", "sela", "gate1", "gate2", "gate3", "gate4", "rst_n", "done", "dout", "strobe", "sap", "san", "int1", "int2", "int3", "int4",
           "trim4", "trim3", "trim2", "trim1", "trim0", "trims"]
INTEGRATORS = ("int1", "int2", "int3", "int4")
LEAD_IN = 2


def trim_code(table, moment, vdd):
    """The signed trim code at a moment; positive codes push decisions toward 0."""
    bits = [int(value_at(table["time"], table[name], moment)[0] > vdd / 2) for name in ("trim4", "trim3", "trim2", "trim1", "trim0")]
    magnitude = int("".join(map(str, bits)), 2)
    sign = int(value_at(table["time"], table["trims"], moment)[0] > vdd / 2)
    return magnitude if sign else -magnitude


def figures(table, vdd, start, period, latency):
    """Calibration time, errors at each amplitude and the lowest integrator voltage."""
    time = table["time"]
    pattern = stimuli.chain_pattern()
    starts = start + period * np.arange(len(pattern))
    if starts[-1] + latency > time[-1]:
        raise WaveformError("the run ends before the last decision")

    # Calibration
    released = crossings(time, table["rst_n"], vdd / 2, rising=True)
    done = crossings(time, table["done"], vdd / 2, rising=True)
    if len(released) != 1:
        raise WaveformError(f"reset was released {len(released)} times, not once")
    done = done[done > released[0]]
    if not len(done):
        raise WaveformError("DONE never rose after reset, so calibration did not end")
    if done[0] > start:
        raise WaveformError("DONE rose after the first symbol had started")
    result = {"calibration_cycles": decisions.count_cycles(time, table["clk"], vdd, released[0], done[0]),
              "trim_code": trim_code(table, start, vdd)}

    # Decisions
    decided = decisions.symbol_decisions(time, table["dout"], vdd, starts, latency)
    spreads = decisions.strobe_spread(time, table["strobe"], table["sap"], table["san"], vdd, starts, period)
    resolved = [spread >= vdd / 2 for spread in spreads]
    block = len(pattern) // 2
    for label, first in (("50mv", 0), ("20mv", block)):
        chosen = slice(first + LEAD_IN, first + block)
        bits = [bit for bit, _ in pattern[chosen]]
        count = decisions.tally(bits, decided[chosen], resolved[chosen])
        result[f"errors_{label}"] = count.errors
        result[f"unresolved_{label}"] = count.unresolved
        result[f"sent_{label}"] = "".join(map(str, bits))
        result[f"got_{label}"] = "".join(map(str, decided[chosen]))

    # Decision difference at 20 mV
    differences = decision_differences(table, vdd, starts, period)
    chosen = slice(block + LEAD_IN, 2 * block)
    signed = [difference if bit == 0 else -difference for (bit, _), difference in zip(pattern[chosen], differences[chosen])]
    result["min_difference_20mv_mv"] = 1e3 * min(signed)

    # Headroom
    window = (time >= start) & (time <= starts[-1] + period)
    result["min_integrator_v"] = float(min(table[name][window].min() for name in INTEGRATORS))
    for name, value in start_voltages(table, vdd, start, starts[-1] + period).items():
        result[f"start_{name}_v"] = value
    return result


def decision_differences(table, vdd, starts, period):
    """Late minus early integrator voltage where the strobe that decides each symbol rises.

    A symbol is decided in the slot that follows it. SELA high at that moment
    means the pair C1/C2 holds it, low means C3/C4.
    """
    time = table["time"]
    rises = crossings(time, table["strobe"], vdd / 2, rising=True)
    result = []
    for begin in starts:
        inside = rises[(rises > begin + period) & (rises <= begin + 2 * period)]
        if len(inside) != 1:
            raise WaveformError(f"{len(inside)} strobes for the symbol at {begin:.4g} s, not one")
        moment = inside[0]
        early, late = ("int1", "int2") if value_at(time, table["sela"], moment)[0] > vdd / 2 else ("int3", "int4")
        result.append(float(value_at(time, table[late], moment)[0] - value_at(time, table[early], moment)[0]))
    return result


def start_voltages(table, vdd, begin, end):
    """Lowest voltage of each integrator where its steering gate opens."""
    time = table["time"]
    result = {}
    for number, name in enumerate(INTEGRATORS, start=1):
        openings = crossings(time, table[f"gate{number}"], vdd / 2, rising=True)
        openings = openings[(openings >= begin) & (openings <= end)]
        if not len(openings):
            raise WaveformError(f"the steering gate of {name} never opens")
        result[name] = float(value_at(time, table[name], openings).min())
    return result


def main():
    parser = argparse.ArgumentParser(description="Print the chain bench's figures.")
    parser.add_argument("--table", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "chain.dat"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    parser.add_argument("--start-ns", type=float, required=True)
    parser.add_argument("--period-ns", type=float, default=0.8)
    parser.add_argument("--latency-ns", type=float, required=True)
    arguments = parser.parse_args()
    period = arguments.period_ns * 1e-9
    start = arguments.start_ns * 1e-9
    until = start + period * (len(stimuli.chain_pattern()) + 2)
    print(f"reading {arguments.table}")
    try:
        table = read_table(pathlib.Path(arguments.table), COLUMNS, until)
        result = figures(table, arguments.vdd, start, period, arguments.latency_ns * 1e-9)
    except WaveformError as problem:
        print(f"chain measurement failed: {problem}", file=sys.stderr)
        return 1
    for label in ("50mv", "20mv"):
        print(f"sent {label}: {result.pop('sent_' + label)}")
        print(f"got  {label}: {result.pop('got_' + label)}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
