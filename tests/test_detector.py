# ---------------------------------------------------------------------------
# test_detector.py   sign count and segment timing of the detector bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import detector
from measure import MeasureError


# ---------------------------------------------------------------------------
# Sign count
# ---------------------------------------------------------------------------
def test_signs_all_right():
    assert detector.sign_errors([-2e-9, -1e-9, 1e-9, 2e-9], [-2e-13, -1e-13, 1e-13, 2e-13]) == 0


def test_signs_counts_each_wrong_point():
    assert detector.sign_errors([-2e-9, -1e-9, 1e-9, 2e-9], [-2e-13, 1e-13, -1e-13, 2e-13]) == 2


def test_signs_of_a_swapped_pump():
    assert detector.sign_errors([-2e-9, -1e-9, 1e-9, 2e-9], [2e-13, 1e-13, -1e-13, -2e-13]) == 4


def test_signs_count_zero_charge_as_wrong():
    assert detector.sign_errors([-1e-9, 1e-9], [-1e-13, 0.0]) == 1


@pytest.mark.parametrize("offsets, charges", [
    ([-1e-9, 1e-9], [-1e-13]),
    ([0.0, 1e-9], [0.0, 1e-13]),
    ([-1e-9, 1e-9], [-1e-13, float("nan")]),
    ([], []),
])
def test_signs_refuse_bad_input(offsets, charges):
    with pytest.raises(MeasureError):
        detector.sign_errors(offsets, charges)


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------
def edges(text):
    """Times of the rising edges in a PWL text, in seconds."""
    values = text.split()
    points = [(float(values[index].rstrip("n")) * 1e-9, float(values[index + 1])) for index in range(0, len(values), 2)]
    return [time for (time, volts), (_, after) in zip(points, points[1:]) if volts == 0 and after > 0]


def test_segments_put_the_named_clock_first():
    _, ref, div, _, _ = detector.segments([(16, 5e-9), (24, -5e-9)], 1.8)
    first = detector.FIRST_EDGE + detector.RUN_LEAD
    ref_edges, div_edges = edges(ref), edges(div)
    assert ref_edges[0] == pytest.approx(first)
    assert div_edges[0] == pytest.approx(first + 5e-9)
    assert div_edges[1] - ref_edges[1] == pytest.approx(-5e-9)


def test_segments_have_one_length():
    _, _, _, spans, stop = detector.segments([(16, 0.5e-9), (16, 19e-9)], 1.8)
    assert stop == pytest.approx(2 * detector.SEGMENT)
    assert spans[1][1] - spans[0][1] == pytest.approx(detector.SEGMENT)


def test_windows_hold_both_edges_and_never_overlap():
    cases = [(divide, offset) for divide in (16, 24) for offset in detector.points()]
    _, ref, div, spans, stop = detector.segments(cases, 1.8)
    for (start, end), ref_edge, div_edge in zip(spans, edges(ref), edges(div)):
        assert start < min(ref_edge, div_edge)
        assert max(ref_edge, div_edge) + 2e-9 <= end + 1e-15
        assert min(ref_edge, div_edge) + detector.PERIOD / 2 < end
    assert all(end < start for (_, end), (start, _) in zip(spans, spans[1:]))
    assert spans[-1][1] < stop
