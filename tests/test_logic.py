# ---------------------------------------------------------------------------
# test_logic.py   parsing of the logic bench and reset test output
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402
from logic import LogicError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def bench_output():
    return (CASES / "logic_tb_output.txt").read_text()


# ---------------------------------------------------------------------------
# Logic bench
# ---------------------------------------------------------------------------
def test_logic_counts_failures_cases_and_core_errors():
    failures, cases, missed = logic.parse_logic(bench_output())
    assert failures == 3
    assert cases == 7
    assert missed == ["wake_after_cooling"]


def test_logic_trial_failures_are_counted():
    text = "FAIL race/ndiv+0: calibration restarted by the write at 1.000 us\n" \
           "CASE race FAILED\nfailures = 1\ncases = 1\n"
    assert logic.parse_logic(text) == (1, 1, ["race"])


def test_logic_lock_check_lines_are_not_counted_twice():
    text = bench_output().replace("ERROR pll_core_model", "ERROR argontxclock_model")
    assert logic.parse_logic(text)[0] == 2


def test_logic_clean_run():
    text = "CASE a passed\nCASE b passed\nfailures = 0\ncases = 2\n"
    assert logic.parse_logic(text) == (0, 2, [])


def test_logic_result_missing():
    text = bench_output().replace("failures = 2\n", "")
    with pytest.raises(LogicError):
        logic.parse_logic(text)


def test_logic_result_repeated():
    with pytest.raises(LogicError):
        logic.parse_logic(bench_output() + "failures = 0\n")


def test_logic_result_garbled():
    text = bench_output().replace("cases = 7", "cases = seven")
    with pytest.raises(LogicError):
        logic.parse_logic(text)


@pytest.mark.parametrize("counted", [1, 3])
def test_logic_listed_failures_must_match(counted):
    text = bench_output().replace("failures = 2", f"failures = {counted}")
    with pytest.raises(LogicError):
        logic.parse_logic(text)


def test_logic_truncated_output():
    text = bench_output()
    with pytest.raises(LogicError):
        logic.parse_logic(text[: len(text) // 2])


# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------
def test_reset_known_count():
    text = "UNKNOWN in reset: address 0, output bit 3 is x\nreset_checks = 32\nreset_unknown = 5\n"
    assert logic.parse_reset(text) == 5


def test_reset_clean():
    assert logic.parse_reset("reset_checks = 32\nreset_unknown = 0\n") == 0


def test_reset_missing():
    with pytest.raises(LogicError):
        logic.parse_reset("reset_checks = 32\nreset_tb.sv:74: $finish called\n")


def test_reset_garbled():
    with pytest.raises(LogicError):
        logic.parse_reset("reset_checks = 32\nreset_unknown = x\n")


def test_reset_without_checks():
    with pytest.raises(LogicError):
        logic.parse_reset("reset_checks = 0\nreset_unknown = 0\n")


# ---------------------------------------------------------------------------
# Case groups
# ---------------------------------------------------------------------------
def part_output(failures, cases):
    lines = [f"FAIL case_{index}: wrong" for index in range(failures)]
    return "\n".join(lines + [f"failures = {failures}", f"cases = {cases}", ""])


def test_parts_are_summed():
    outputs = {"main": part_output(0, 22), "race_search": part_output(2, 1),
               "race_trim": part_output(0, 1), "race_lock": part_output(1, 1)}
    failures, cases, _ = logic.combine(outputs)
    assert (failures, cases) == (3, 25)


def test_missing_part_fails():
    outputs = {"main": part_output(0, 22), "race_search": part_output(0, 1), "race_trim": part_output(0, 1)}
    with pytest.raises(LogicError, match="race_lock"):
        logic.combine(outputs)


def test_part_without_cases_fails():
    outputs = {part: part_output(0, 1) for part in logic.PARTS}
    outputs["race_trim"] = part_output(0, 0)
    with pytest.raises(LogicError, match="race_trim"):
        logic.combine(outputs)


def test_garbled_part_fails():
    outputs = {part: part_output(0, 1) for part in logic.PARTS}
    outputs["main"] = "failures = x\ncases = 3\n"
    with pytest.raises(LogicError):
        logic.combine(outputs)
