import numpy as np
import pytest

from hamper import chain, decisions, stimuli
from hamper.waveforms import WaveformError, crossings, read_table

import synthetic


def run(table):
    return chain.figures(table, synthetic.VDD, synthetic.START, synthetic.PERIOD, synthetic.LATENCY)


def sent():
    return [bit for bit, _ in stimuli.chain_pattern()]


def test_clean_run_has_no_errors():
    print("checking a clean synthetic chain run")
    result = run(synthetic.chain_table())
    assert result["errors_50mv"] == 0 and result["errors_20mv"] == 0
    assert result["got_50mv"] == result["sent_50mv"]


def test_wrong_decisions_are_counted_per_amplitude():
    bits = sent()
    flipped = list(bits)
    for index in (5, 40, 70):
        flipped[index] ^= 1
    result = run(synthetic.chain_table(decided=flipped))
    assert result["errors_50mv"] == 2
    assert result["errors_20mv"] == 1


def test_lead_in_symbols_are_not_counted():
    flipped = sent()
    flipped[0] ^= 1
    flipped[65] ^= 1
    result = run(synthetic.chain_table(decided=flipped))
    assert result["errors_50mv"] == 0 and result["errors_20mv"] == 0


def test_unresolved_decision_that_matches_still_counts():
    print("checking an unresolved decision that happens to match")
    spreads = [synthetic.VDD] * len(sent())
    spreads[80] = 0.3
    result = run(synthetic.chain_table(spreads=spreads))
    assert result["got_20mv"] == result["sent_20mv"]
    assert result["errors_20mv"] == 1 and result["unresolved_20mv"] == 1


def test_decisions_shifted_by_one_symbol_are_caught():
    bits = sent()
    late = [0] + bits[:-1]
    result = run(synthetic.chain_table(decided=late))
    assert result["errors_50mv"] > 10


def test_calibration_cycles_and_code_of_both_signs():
    result = run(synthetic.chain_table(reset_s=3.2e-9, done_s=3.2e-9 + 50 * synthetic.PERIOD + 0.3e-9, code=-5))
    assert result["calibration_cycles"] == 51
    assert result["trim_code"] == -5
    assert run(synthetic.chain_table(code=19))["trim_code"] == 19


def test_calibration_that_never_ends_fails():
    with pytest.raises(WaveformError):
        run(synthetic.chain_table(done_s=1.0))


def test_lowest_integrator_is_found_in_any_column():
    table = synthetic.chain_table(floor=0.62)
    assert run(table)["min_integrator_v"] == pytest.approx(0.62)
    table["int1"], table["int3"] = table["int3"].copy(), table["int1"].copy()
    table["int4"][len(table["time"]) // 3] = 0.65
    assert run(table)["min_integrator_v"] == pytest.approx(0.62)


def test_written_table_round_trip_and_truncation(tmp_path):
    path = tmp_path / "chain.dat"
    synthetic.write_table(path, synthetic.chain_table())
    end = synthetic.START + synthetic.PERIOD * (len(sent()) + 2)
    table = read_table(path, chain.COLUMNS, end)
    assert run(table)["errors_50mv"] == 0
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[: len(lines) // 2]))
    with pytest.raises(WaveformError):
        read_table(path, chain.COLUMNS, end)


def test_tally_counts_lengths_that_differ_as_a_fault():
    with pytest.raises(ValueError):
        decisions.tally([0, 1], [0], [True])


def test_smallest_decision_difference_at_20mv_is_signed():
    print("checking the smallest correct-signed difference at 20 mV")
    pattern = stimuli.chain_pattern()
    differences = [10e-3 if bit == 0 else -10e-3 for bit, _ in pattern]
    differences[75] = 3e-3 if pattern[75][0] == 0 else -3e-3
    differences[100] = 7e-3 if pattern[100][0] == 0 else -7e-3
    assert run(synthetic.chain_table(differences=differences))["min_difference_20mv_mv"] == pytest.approx(3.0, abs=0.01)
    differences[100] = -2e-3 if pattern[100][0] == 0 else 2e-3
    assert run(synthetic.chain_table(differences=differences))["min_difference_20mv_mv"] == pytest.approx(-2.0, abs=0.01)


def test_differences_at_50mv_are_not_taken_for_20mv():
    differences = [10e-3 if bit == 0 else -10e-3 for bit, _ in stimuli.chain_pattern()]
    differences[20] = -differences[20]
    assert run(synthetic.chain_table(differences=differences))["min_difference_20mv_mv"] == pytest.approx(10.0, abs=0.01)


def test_start_voltage_of_each_integrator():
    print("checking the start voltage where each steering gate opens")
    table = synthetic.chain_table()
    time = table["time"]
    openings = crossings(time, table["gate2"], synthetic.VDD / 2, rising=True)
    opening = np.searchsorted(time, openings[openings > synthetic.START][3])
    table["int2"][opening - 2: opening + 2] = 0.93
    result = run(table)
    assert result["start_int2_v"] == pytest.approx(0.93, abs=1e-3)
    assert result["start_int1_v"] == pytest.approx(1.0) and result["start_int4_v"] == pytest.approx(1.0)


def test_gate_that_never_opens_fails():
    table = synthetic.chain_table()
    table["gate3"][:] = 0.0
    with pytest.raises(WaveformError):
        run(table)
