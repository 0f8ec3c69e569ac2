# ---------------------------------------------------------------------------
# test_loop.py   loop bench measures, calibration and fits
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop
import measure
from loop import LoopError
from measure import MeasureError

REFERENCE = 20e-9
PS = 1e-12


def clocks(divide=23, periods=10, delay=0.4e-9, start=5e-9):
    """Output edges at N x 50 MHz and divided edges every N of them, delayed."""
    cycle = REFERENCE / divide
    output = start + cycle * np.arange(divide * (periods + 2))
    divided = output[divide::divide][:periods + 1] + delay
    return output, divided


# ---------------------------------------------------------------------------
# period_counts and count_error
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("delay", [0.1e-9, 0.4e-9, 1.7e-9])
def test_period_counts_exact(delay):
    output, divided = clocks(delay=delay)
    assert measure.period_counts(divided, output) == [23] * 10


def test_period_counts_dropped_edge():
    output, divided = clocks()
    output = np.delete(output, 23 * 4 + 7)
    assert measure.period_counts(divided, output) == [23, 23, 23, 22, 23, 23, 23, 23, 23, 23]


def test_period_counts_divided_at_half_rate():
    output, divided = clocks()
    assert measure.period_counts(divided[::2], output) == [46] * 5


@pytest.mark.parametrize("divided, output", [
    ([1e-9], np.arange(100) * 1e-9),
    ([5e-9, 4e-9], np.arange(100) * 1e-9),
    ([5e-9, 50e-9], np.arange(10, 100) * 1e-9),
    ([5e-9, np.nan], np.arange(100) * 1e-9),
    ([5e-9, 8e-9], ["a", "b", "c", "d"]),
    (None, np.arange(100) * 1e-9),
])
def test_period_counts_reject(divided, output):
    with pytest.raises(MeasureError):
        measure.period_counts(divided, output)


def test_count_error_clean_run():
    output, divided = clocks()
    reference = divided - 0.3e-9
    assert measure.count_error(divided, reference, output, 23, 10) == 0


def test_count_error_counts_slip_and_extra_edge():
    output, divided = clocks()
    reference = divided - 0.3e-9
    assert measure.count_error(divided, reference, np.delete(output, 100), 23, 10) == 1
    extra = np.sort(np.append(reference, reference[3] + 10e-9))
    assert measure.count_error(divided, extra, output, 23, 10) == 1


def test_count_error_wrong_modulus():
    output, divided = clocks(divide=23)
    assert measure.count_error(divided, divided, output, 24, 10) == 10


def test_count_error_divided_at_twice_the_rate():
    output, divided = clocks(divide=23)
    halves = np.sort(np.concatenate((divided, divided[:-1] + REFERENCE / 2)))
    assert measure.count_error(halves, divided, output, 23, 10) > 10


@pytest.mark.parametrize("divide, periods", [(0, 10), (22.5, 10), (23, 0), (23, 2.0), (23, True), (23, 11)])
def test_count_error_reject(divide, periods):
    output, divided = clocks()
    with pytest.raises(MeasureError):
        measure.count_error(divided, divided, output, divide, periods)


# ---------------------------------------------------------------------------
# first_offset and correction_sign
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [0.5e-9, -0.5e-9])
def test_first_offset_sign(offset):
    reference = 40e-9 + REFERENCE * np.arange(5)
    assert measure.first_offset(reference, reference + offset) == pytest.approx(offset, abs=1e-18)


def step(offset, rise):
    """vctrl stepping by rise across a first comparison with the given offset."""
    reference = 40e-9 + REFERENCE * np.arange(3)
    divided = reference + offset
    time = np.linspace(0, 100e-9, 10001)
    vctrl = 0.9 + rise * (time > max(reference[0], divided[0]))
    return time, vctrl, reference, divided


@pytest.mark.parametrize("offset, rise, sign", [
    (0.5e-9, 0.05, 1),
    (0.5e-9, -0.05, -1),
    (-0.5e-9, -0.05, 1),
    (-0.5e-9, 0.05, -1),
])
def test_correction_sign(offset, rise, sign):
    assert measure.correction_sign(*step(offset, rise)) == sign


def test_correction_sign_rejects_flat_and_zero_offset():
    with pytest.raises(MeasureError):
        measure.correction_sign(*step(0.5e-9, 1e-4))
    with pytest.raises(MeasureError):
        measure.correction_sign(*step(0.0, 0.05))


def test_correction_sign_rejects_short_waveform():
    time, vctrl, reference, divided = step(0.5e-9, 0.05)
    inside = time < 40.5e-9
    with pytest.raises(MeasureError):
        measure.correction_sign(time[inside], vctrl[inside], reference, divided)


# ---------------------------------------------------------------------------
# locked_frequency
# ---------------------------------------------------------------------------
def test_locked_frequency_inside_and_sign():
    assert measure.locked_frequency(1.1505e9, 23, 50e6) == pytest.approx(0.0005 / 1.15, rel=1e-9)
    assert measure.locked_frequency(1.1495e9, 23, 50e6) == pytest.approx(-0.0005 / 1.15, rel=1e-9)


@pytest.mark.parametrize("frequency, divide, reference", [
    (1.152e9, 23, 50e6),
    (1.148e9, 23, 50e6),
    (2.3e9, 23, 50e6),
    (0.575e9, 23, 50e6),
    (1.15e9, 23, 50.5e6),
    (1.15e9, 0, 50e6),
    (np.nan, 23, 50e6),
    ("fast", 23, 50e6),
])
def test_locked_frequency_reject(frequency, divide, reference):
    with pytest.raises(MeasureError):
        measure.locked_frequency(frequency, divide, reference)


# ---------------------------------------------------------------------------
# phase_errors at twice the reference rate
# ---------------------------------------------------------------------------
def test_phase_errors_reject_double_rate():
    reference = np.arange(10) * REFERENCE
    divided = np.arange(20) * REFERENCE / 2 + 30 * PS
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, divided)


# ---------------------------------------------------------------------------
# settling_crossing
# ---------------------------------------------------------------------------
def test_settling_crossing_interpolates_last_exit():
    times = np.arange(8) * REFERENCE
    errors = np.array([900, 500, -300, 150, 90, -50, 20, 10]) * PS
    assert measure.settling_crossing(times, errors, 100 * PS, 0.0) == pytest.approx(
        (3 + 50 / 60) * REFERENCE, rel=1e-9)
    assert measure.settling_crossing(times, -errors, 100 * PS, REFERENCE) == pytest.approx(
        (2 + 50 / 60) * REFERENCE, rel=1e-9)


def test_settling_crossing_inside_from_start():
    times = np.arange(5) * REFERENCE
    assert measure.settling_crossing(times, np.full(5, 50 * PS), 100 * PS, 0.0) == 0.0


@pytest.mark.parametrize("errors, bound, start", [
    ([900, 500, 300, 150, 190], 100, 0.0),
    ([900, 500, 300, 50, 10], 0, 0.0),
    ([900, 500, 300, 50, 10], 100, 1.0),
    ([900, 500, np.nan, 50, 10], 100, 0.0),
    ([900, 500, 50], 100, 0.0),
])
def test_settling_crossing_reject(errors, bound, start):
    with pytest.raises(MeasureError):
        measure.settling_crossing(np.arange(5) * REFERENCE, np.array(errors, dtype=float) * PS, bound * PS, start)


# ---------------------------------------------------------------------------
# track_difference
# ---------------------------------------------------------------------------
def step_tracks(count=40, lead=0.36e-9):
    """A 1 ns phase step decaying with some ringing, model and transistor alike.

    The transistor's edges come lead later, as its reference crosses
    mid-supply after the ideal edge.
    """
    times = np.arange(-3, count) * REFERENCE
    errors = np.where(times < 0, 30 * PS, -1e-9 * np.exp(-times / 0.1e-6) * np.cos(times / 0.12e-6) + 30 * PS)
    return (times, errors.copy()), (times + lead, errors.copy())


def test_track_difference_of_equal_tracks_is_zero():
    model, transistor = step_tracks()
    assert measure.track_difference(model, transistor, REFERENCE) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("index, shift", [(5, 52 * PS), (5, -52 * PS), (20, 52 * PS)])
def test_track_difference_takes_the_largest_gap_over_the_step(index, shift):
    model, transistor = step_tracks()
    model[1][3 + index] += shift
    model[1][3 + 30] += shift / 2
    # the largest transistor error is the step's first edge, 1 ns less the 30 ps offset
    assert measure.track_difference(model, transistor, REFERENCE) == pytest.approx(52 / 970)


def test_track_difference_counts_a_static_offset():
    model, transistor = step_tracks()
    offset = (model[0], model[1] + 40 * PS)
    assert measure.track_difference(offset, transistor, REFERENCE) == pytest.approx(40 / 970)


def test_track_difference_ignores_edges_before_the_step():
    model, transistor = step_tracks()
    model[1][0] += 500 * PS
    assert measure.track_difference(model, transistor, REFERENCE) == pytest.approx(0, abs=1e-12)


def test_track_difference_of_a_response_off_by_two():
    model, transistor = step_tracks()
    slow = np.where(model[0] < 0, 30 * PS,
                    -1e-9 * np.exp(-model[0] / 0.2e-6) * np.cos(model[0] / 0.24e-6) + 30 * PS)
    assert measure.track_difference((model[0], slow), transistor, REFERENCE) > 0.2


def test_track_difference_scale_is_the_transistor_track():
    model, transistor = step_tracks()
    half = (model[0], model[1] / 2)
    forward = measure.track_difference(half, transistor, REFERENCE)
    backward = measure.track_difference(transistor, half, REFERENCE)
    assert backward == pytest.approx(2 * forward)


@pytest.mark.parametrize("change", ["short", "skipped", "nan", "sizes", "garbled", "flat", "period"])
def test_track_difference_reject(change):
    model, transistor = step_tracks()
    period = REFERENCE
    if change == "short":
        model = (model[0][:15], model[1][:15])
    elif change == "skipped":
        model = (np.delete(model[0], 10), np.delete(model[1], 10))
    elif change == "nan":
        transistor[1][12] = np.nan
    elif change == "sizes":
        model = (model[0], model[1][:-1])
    elif change == "garbled":
        model = "model"
    elif change == "flat":
        transistor = (transistor[0], np.zeros(transistor[0].size))
    else:
        period = 0.0
    with pytest.raises(MeasureError):
        measure.track_difference(model, transistor, period)


def test_step_response_starts_at_the_step_edge():
    times = np.arange(10) * REFERENCE + 0.36e-9
    errors = np.arange(10) * PS
    found_times, found_errors = loop.step_response(times, errors, 4 * REFERENCE)
    assert found_times[0] == pytest.approx(0.36e-9)
    assert found_errors.tolist() == pytest.approx(list(np.arange(4, 10) * PS))


# ---------------------------------------------------------------------------
# Calibration
# ---------------------------------------------------------------------------
def linear_bands(code):
    return 0.6e9 + 42e6 * code


@pytest.mark.parametrize("divide", [16, 20, 23, 24])
def test_search_band_lands_nearest(divide):
    band = loop.search_band(linear_bands, divide)
    target = divide * 50e6
    best = min(range(32), key=lambda code: abs(linear_bands(code) - target))
    assert abs(band - best) <= 1
    assert abs(linear_bands(band) - target) < 42e6


def test_search_band_picks_nearer_neighbour_both_ways():
    below = {code: 1.0e9 + 40e6 * (code - 10) for code in range(32)}
    assert loop.search_band(lambda code: below[code] - 5e6, 23) == 14
    assert loop.search_band(lambda code: below[code] - 35e6, 23) == 15


def test_search_band_ends():
    assert loop.search_band(lambda code: 2e9 + code, 16) == 0
    assert loop.search_band(lambda code: 0.3e9 + code, 24) == 31


@pytest.mark.parametrize("gain, divide, trim", [
    (200e6, 23, 17),
    (150e6, 20, 21),
    (258e6, 16, 7),
    (400e6, 24, 7),
    (1e9, 16, 0),
    (20e6, 24, 31),
])
def test_trim_code_follows_divide_over_gain(gain, divide, trim):
    assert loop.trim_code(1.0e9, 1.0e9 + 0.6 * gain, divide) == trim


def test_trim_target_is_the_register_default():
    text = (Path(__file__).resolve().parent.parent / "rtl" / "ctrl_registers.sv").read_text()
    reset = re.search(r"TRIM_TARGET_RESET\s*=\s*16'd(\d+)", text)
    assert reset and int(reset[1]) / 16 == loop.TRIM_TARGET


def test_trim_code_rejects_reversed_counts():
    with pytest.raises(LoopError):
        loop.trim_code(1.1e9, 1.0e9, 23)


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------
def test_fit_curve_recovers_quadratic():
    currents = np.array([110, 115, 120, 125, 130]) * 1e-6
    frequencies = 1.1e9 + 8e12 * (currents - 120e-6) - 7e14 * (currents - 120e-6) ** 2
    centre, offset, slope, curve = loop.fit_curve(currents, frequencies)
    assert centre == pytest.approx(120e-6)
    assert offset == pytest.approx(1.1e9, rel=1e-9)
    assert slope == pytest.approx(8e12, rel=1e-6)
    assert curve == pytest.approx(-7e14, rel=1e-6)


@pytest.mark.parametrize("currents, frequencies", [
    ([1e-4, 1.1e-4], [1e9, 1.1e9]),
    ([1e-4, 1e-4, 1e-4], [1e9, 1.1e9, 1.2e9]),
    ([1e-4, 1.1e-4, 1.2e-4], [1.2e9, 1.1e9, 1e9]),
    ([1e-4, 1.1e-4, np.nan], [1e9, 1.1e9, 1.2e9]),
    ([1e-4, 1.1e-4, 1.2e-4], [1e9, 1.1e9]),
])
def test_fit_curve_reject(currents, frequencies):
    with pytest.raises(LoopError):
        loop.fit_curve(currents, frequencies)


def test_control_for_inverts_curve():
    controls = np.array([0.55, 0.85, 1.15, 0.9, 1.0])
    frequencies = 1.0e9 + 200e6 * (controls - 0.55) - 30e6 * (controls - 0.55) ** 2
    target = 1.0e9 + 200e6 * 0.4 - 30e6 * 0.16
    assert loop.control_for(target, controls, frequencies) == pytest.approx(0.95, abs=1e-4)


@pytest.mark.parametrize("target, controls, frequencies", [
    (1.3e9, [0.55, 0.85, 1.15], [1.0e9, 1.06e9, 1.12e9]),
    (1.05e9, [0.55, 0.85, 1.15], [1.12e9, 1.06e9, 1.0e9]),
    (1.05e9, [0.55, 0.85], [1.0e9, 1.06e9]),
])
def test_control_for_reject(target, controls, frequencies):
    with pytest.raises(LoopError):
        loop.control_for(target, controls, frequencies)


# ---------------------------------------------------------------------------
# Summing-node copy
# ---------------------------------------------------------------------------
CCO = (Path(__file__).resolve().parent / "cases" / "cco_summing.spice").read_text()


def test_cco_copy_keeps_input_side_and_cuts_ring():
    text = loop.cco_copy(CCO)
    lines = text.splitlines()
    assert lines[0] == ".subckt cco_copy VDD VSS en charge band4 band3 band2 band1 band0 ib_cco ifine mirrored"
    assert lines[-1] == ".ends cco_copy"
    body = {line.split()[0]: line.split() for line in lines[1:-1]}
    kept = {"XMp_sum", "XMp_sumc", "XMn_ref", "XR_deg_ref", "XR_filt", "XMn_charge", "XC_filt", "XMn_sw_b0",
            "XMn_dump_b0", "XMn_unit_b0", "XR_deg_b0", "XMp_inv_b0", "XMn_inv_b0", "Cw4"}
    assert set(body) == kept | {"XMp_src1", "XMp_buf1", "XMp_dec"}
    assert body["XMp_sum"][1:5] == ["sumd", "ifine", "VDD", "VDD"]
    assert "mult=12" in body["XMp_sum"]
    assert body["XMp_src1"][1:5] == ["mirrored", "ifine", "VDD", "VDD"]
    assert body["XMp_buf1"][1] == "mirrored"
    assert body["XMp_dec"][1:5] == ["VDD", "ifine", "VDD", "VDD"]


def test_cco_copy_of_an_extraction():
    # Magic names a mirror's source first, and couples the ring to ifine
    extracted = CCO.replace("XMp_src1 vs1 ifine VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 mult=6 m=6",
                            "XMp_src1 VDD ifine vs1 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 "
                            "w=4 l=2 mult=6 m=6\nCw9 ifine vs1 2f\nCw10 n1 ifine 1f\nCw11 ifine VDD 3f\nCw12 out ifine 1f")
    text = loop.cco_copy(extracted)
    body = {line.split()[0]: line.split() for line in text.splitlines()[1:-1]}
    assert body["XMp_src1"][1:5] == ["mirrored", "ifine", "VDD", "VDD"]
    assert "as=1.16" in body["XMp_src1"] and "ad=0.58" in body["XMp_src1"]
    assert "Cw11" in body and not {"Cw9", "Cw10", "Cw12"} & set(body)
    assert not {"XMp_inv1", "XMn_inv1", "XMn_vs1", "Cw1"} & set(body)


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".subckt cco ", ".subckt osc "),
    lambda text: text.replace("XMp_sum sumd ifine", "XMp_sum sumd r_ref"),
    lambda text: text.replace("XMp_src1 vs1 ifine VDD", "XMp_src1 vs1 ifine net9"),
    lambda text: text.replace("XMp_src1 vs1 ifine", "XMp_src1 vs1 r_ref").replace("XMp_buf1 ob ifine", "XMp_buf1 ob r_ref"),
    lambda text: text.replace("XMn_charge ib_cco", "XMn_charge net8").replace("XMn_ref ib_cco ib_cco", "XMn_ref net7 ib_cco")
    .replace("XR_filt ngate ib_cco", "XR_filt ngate net6"),
    lambda text: text.replace("XMn_ref ib_cco", "Q1 ib_cco"),
    lambda text: text.replace(".ends", ""),
])
def test_cco_copy_reject(change):
    with pytest.raises(LoopError):
        loop.cco_copy(change(CCO))


# ---------------------------------------------------------------------------
# Reference edges
# ---------------------------------------------------------------------------
def test_reference_edges_shift_and_step():
    edges = loop.reference_edges(200e-9, first=5e-9, shifted=(30e-9, 46e-9))
    assert edges[:3] == pytest.approx([5e-9, 25e-9, 46e-9], abs=1e-18)
    assert np.diff(edges[2:]) == pytest.approx(np.full(edges.size - 3, REFERENCE), abs=1e-18)

    edges = loop.reference_edges(200e-9, first=2e-9, step_at=100e-9, step=1e-9)
    assert edges[4:7] == pytest.approx([82e-9, 103e-9, 123e-9], abs=1e-18)

    edges = loop.reference_edges(300e-9, first=2e-9, step_at=100e-9, stepped_period=1 / 50.5e6)
    assert np.diff(edges[5:]) == pytest.approx(np.full(edges.size - 6, 1 / 50.5e6), rel=1e-12)


def test_frequency_step_edges_shorten_the_first_period():
    edges = 2e-9 + REFERENCE * np.arange(20)
    stepped, first = loop.frequency_step_edges(edges, 101e-9, 300e-9, 19.8e-9)
    assert first == pytest.approx(82e-9 + 19.8e-9, abs=1e-18)
    assert stepped[:5] == pytest.approx(edges[:5], abs=1e-18)
    assert np.diff(stepped[4:]) == pytest.approx(np.full(stepped.size - 5, 19.8e-9), abs=1e-18)
    assert stepped[-1] < 300e-9 <= stepped[-1] + 19.8e-9


def test_frequency_step_edges_reject_no_room():
    edges = 2e-9 + REFERENCE * np.arange(20)
    with pytest.raises(LoopError):
        loop.frequency_step_edges(edges, 1e-9, 300e-9)
    with pytest.raises(LoopError):
        loop.frequency_step_edges(edges, 101e-9, 100e-9)


def test_reference_edges_reject_landing_before_release():
    with pytest.raises(LoopError):
        loop.reference_edges(200e-9, shifted=(30e-9, 29e-9))


# ---------------------------------------------------------------------------
# Core decks
# ---------------------------------------------------------------------------
ROOT = Path(__file__).resolve().parent.parent


class DeckCorner:
    vdd = 1.8

    def includes(self, *more):
        return "\n".join(f'.include "{path}"' for path in more)


def core_decks():
    import loop_full
    import standby
    import wake
    fit = loop.Fit(divide=23, band=16, trim=16, gain=2e8, control=0.85, current0=1e-4, f0=1.1e9, slope=1e13,
                   curve=0.0, local_gain=2e8, latency=1e-9, first_edge=25e-9)
    edges = np.array([2e-9, 22e-9])
    return {"core": loop.core_deck(DeckCorner(), fit, "core", edges, 20e-9, 40e-9, "run.txt"),
            "wake": wake.wake_deck(DeckCorner(), fit, edges, 40e-9, 1e-11, "run.txt"),
            "full": loop_full.full_deck(DeckCorner(), fit, edges, 20e-9, 40e-9, 1e-11, "run.txt"),
            "standby": standby.deck(DeckCorner(), "run.txt")}


def core_ports():
    text = (ROOT / "spice/pll_core.spice").read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith(".subckt pll_core "))
    return line.split()[2:]


@pytest.mark.parametrize("name", ["core", "wake", "full", "standby"])
def test_core_decks_load_both_outputs(name):
    deck = core_decks()[name]
    nodes = " ".join(line.lstrip("+") for line in deck.splitlines() if line.startswith(("xpll ", "+ "))).split()
    assert nodes[0] == "xpll" and nodes[-1] == "pll_core"
    ports = dict(zip(core_ports(), nodes[1:-1]))
    assert len(nodes) - 2 == len(core_ports())
    loads = {line.split()[1]: line.split()[3] for line in deck.splitlines() if line.startswith("cload")}
    assert loads == {ports["fout_p"]: "100f", ports["fout_n"]: "100f"}
    includes = [line for line in deck.splitlines() if line.startswith(".include")]
    assert any(line.endswith('spice/outputs.spice"') for line in includes)


@pytest.mark.parametrize("name", ["core", "wake", "full"])
def test_core_decks_start_corrector_at_preset(name):
    lines = [line for line in core_decks()[name].splitlines() if line.startswith(".ic")]
    assert any("v(xpll.xout.xdcc.hold)={0.5500 * vdd}" in line for line in lines)


def test_core_ports_replace_fout():
    ports = core_ports()
    assert "fout" not in ports
    assert ports[ports.index("fout_p"):] == ["fout_p", "fout_n", "divclk", "vctrl", "ready"]
