# ---------------------------------------------------------------------------
# test_budget.py   phase noise budget: sensitivities, shaping, noise files
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from budget import assembly, decks, netlist, output, phase, rawfile  # noqa: E402
import loopgain  # noqa: E402

CASES = ROOT / "tests" / "cases"
BudgetError = phase.BudgetError

# plan values of the loop: Icp, R, C1, C2, Kv, N, gm pole, T, delay
LOOP = (70e-6, 26.5e3, 14.5e-12, 0.29e-12, 150e6, 20, 80e6, 20e-9, 1.5e-9)


# ---------------------------------------------------------------------------
# Integration
# ---------------------------------------------------------------------------
def test_flat_spectrum_integrates_to_level_times_span():
    frequency = np.logspace(3, 8, 301)
    density = np.full(frequency.size, 4e-12)
    assert phase.integrate(frequency, density, 10e3, 25e6) == pytest.approx(4e-12 * (25e6 - 10e3), rel=1e-9)
    expected = np.sqrt(4e-12 * (25e6 - 10e3)) / (2 * np.pi * 1e9)
    assert phase.jitter(frequency, density, 1e9, 10e3, 25e6) == pytest.approx(expected, rel=1e-9)


def test_one_over_f_squared_integrates_exactly_enough():
    frequency = np.logspace(3, 8, 501)
    density = 1e3 / frequency ** 2
    assert phase.integrate(frequency, density, 1e4, 1e6) == pytest.approx(1e3 * (1 / 1e4 - 1 / 1e6), rel=1e-3)


def test_floor_in_dbc_is_half_the_phase_density():
    assert phase.reference_density(-150) == pytest.approx(2e-15, rel=1e-12)


def test_edge_jitter_density():
    # 1 ps rms at 50 MHz: (2 pi 50e6 1e-12)^2 rad^2 a sample over 25 MHz of one-sided band
    assert phase.edge_density(1e-12, 50e6) == pytest.approx((2 * np.pi * 50e6 * 1e-12) ** 2 / 25e6, rel=1e-12)


def test_integration_outside_the_grid_fails():
    frequency = np.logspace(4, 7, 50)
    with pytest.raises(BudgetError):
        phase.integrate(frequency, np.ones(50), 1e3, 1e6)
    with pytest.raises(BudgetError):
        phase.integrate(frequency, -np.ones(50), 1e5, 1e6)


# ---------------------------------------------------------------------------
# Sensitivities
# ---------------------------------------------------------------------------
def test_white_current_noise_gives_minus_20_db_per_decade_at_its_level():
    frequency = np.array([1e5, 1e6])
    density = phase.current_density(frequency, 1e13, np.full(2, 1e-24))
    level = 10 * np.log10(density / 2)
    assert level[1] == pytest.approx(-103.0103, abs=1e-3)
    assert level[0] - level[1] == pytest.approx(20.0, abs=1e-9)


def test_relative_gain_is_one_for_a_proportional_oscillator():
    current, slope = 60e-6, 1e9 / 60e-6
    assert phase.relative_gain(slope, current, slope * current) == pytest.approx(1.0)
    assert phase.relative_gain(slope, current, 2 * slope * current) == pytest.approx(0.5)


def test_sensitivity_sign_and_scale():
    # An edge 1 ps early in a 1 ns period after 1 fC is +2 pi 1e-3 rad per fC.
    gain = phase.sensitivity([-1e-12, 2e-12], 1e-9, 1e-15)
    assert gain[0] == pytest.approx(2 * np.pi * 1e-3 / 1e-15, rel=1e-12)
    assert gain[1] == pytest.approx(-2 * gain[0], rel=1e-12)


def ring_case(gain, level, frequency=np.array([1e6])):
    kick_phases = (np.arange(40) + 0.5) / 40
    noise_phases = (np.arange(8) + 0.5) / 8
    white = {"device": np.outer(level(noise_phases), np.ones(frequency.size))}
    return frequency, kick_phases, gain(kick_phases), noise_phases, white


def test_ring_white_noise_with_constant_sensitivity():
    frequency, kicks, gain, phases, white = ring_case(lambda x: np.full(x.size, 1e13), lambda x: np.full(x.size, 1e-23))
    density = phase.ring_density(frequency, kicks, gain, phases, white, {})
    assert density[0] == pytest.approx(1e26 * 1e-23 / (2 * np.pi * 1e6) ** 2, rel=1e-9)


def test_ring_flicker_cancels_with_a_sensitivity_of_zero_mean():
    frequency, kicks, gain, phases, white = ring_case(lambda x: np.where(x < 0.5, 1e13, -1e13),
                                                      lambda x: np.full(x.size, 1e-23))
    zeros = {"device": np.zeros_like(white["device"])}
    slow = phase.ring_density(frequency, kicks, gain, phases, zeros, white)
    fast = phase.ring_density(frequency, kicks, gain, phases, white, {})
    assert slow[0] < 1e-3 * fast[0]
    # the sign changes over one kick spacing, which the interpolation smooths
    assert fast[0] == pytest.approx(1e3 / (2 * np.pi * 1e6) ** 2, rel=0.05)


def test_ring_noise_on_for_half_the_cycle():
    # Noise only while the sensitivity is high: white adds half the power,
    # flicker a quarter, because its mean amplitude is half.
    step = np.array([1e6])
    kicks = (np.arange(400) + 0.5) / 400
    phases = (np.arange(400) + 0.5) / 400
    gain = np.where(kicks < 0.5, 2e13, 0.0)
    level = {"device": np.where(phases < 0.5, 1e-23, 0.0)[:, None]}
    zeros = {"device": np.zeros((400, 1))}
    white = phase.ring_density(step, kicks, gain, phases, level, {})[0]
    slow = phase.ring_density(step, kicks, gain, phases, zeros, level)[0]
    scale = 4e26 * 1e-23 / (2 * np.pi * 1e6) ** 2
    assert white == pytest.approx(scale / 2, rel=0.01)
    assert slow == pytest.approx(scale / 4, rel=0.01)


def test_supply_node_charge_is_taken_off_the_ring_node_gain():
    # A device that moves charge from its supply node into the ring node
    # sees the difference of the two gains, for white and flicker alike.
    frequency, kicks, gain, phases, white = ring_case(lambda x: np.full(x.size, 3e13), lambda x: np.full(x.size, 1e-23))
    alone = phase.ring_density(frequency, kicks, gain, phases, white, white)[0]
    supplied = phase.ring_density(frequency, kicks, gain, phases, white, white, {"device": 2e13})[0]
    cancelled = phase.ring_density(frequency, kicks, gain, phases, white, white, {"device": 3e13})[0]
    other = phase.ring_density(frequency, kicks, gain, phases, white, white, {"another": 2e13})[0]
    assert supplied == pytest.approx(alone / 9, rel=1e-9)
    assert cancelled == pytest.approx(0.0, abs=1e-12 * alone)
    assert other == pytest.approx(alone, rel=1e-12)


def test_grid_interpolates_around_the_cycle():
    grid, values = phase.on_grid([0.75, 0.25], [[1.0, 10.0], [3.0, 30.0]], points=4)
    assert grid.tolist() == [0.125, 0.375, 0.625, 0.875]
    # 3 at 0.25 and 1 at 0.75, linear between them both ways round
    assert values[:, 0].tolist() == pytest.approx([2.5, 2.5, 1.5, 1.5])
    assert values[:, 1].tolist() == pytest.approx([25.0, 25.0, 15.0, 15.0])


def test_grid_needs_distinct_phases_in_the_cycle():
    with pytest.raises(BudgetError):
        phase.on_grid([0.1, 0.1, 0.5], [1, 2, 3])
    with pytest.raises(BudgetError):
        phase.on_grid([0.1, 1.2], [1, 2])


# ---------------------------------------------------------------------------
# Kicks
# ---------------------------------------------------------------------------
def kicked_edges(shift, period=1e-9, count=200, drift=2e-15, spacing=7.618, tail=0.3, start=0.0):
    """Rising edges with a slow drift, and a kick every spacing periods that moves later edges by shift(phase).

    Each kick's shift is reached through a tail that decays by tail every
    period, as the ring's supply nodes recover. start is the share by which
    the first period is short, as when the ring starts, settling over some
    ten periods.
    """
    number = np.arange(count)
    edges = number * period + drift * number ** 2 - start * period * 10 * (1 - np.exp(-number / 10))
    kicks = (10 + np.arange(int((count - 20) / spacing)) * spacing) * period + 0.37e-12
    for kick in kicks:
        place = np.interp(kick, edges, number)
        size = shift(place % 1)
        after = number > place
        edges = edges + np.where(after, size * (1 - 0.2 * tail ** (number - place)), 0.0)
    return edges, kicks


def test_kick_shifts_recover_a_known_sensitivity():
    def shift(x):
        return -10e-12 * np.sin(np.pi * x) ** 2 + 1e-12

    edges, kicks = kicked_edges(shift)
    phases, shifts, period, residual = phase.kick_shifts(edges, kicks, settle=4)
    assert period == pytest.approx(1e-9, rel=1e-3)
    assert residual < 0.05e-12
    assert np.max(np.abs(shifts - shift(phases))) < 0.1e-12
    assert np.ptp(phases) > 0.8


def test_kick_shifts_follow_a_ring_still_settling_from_its_start():
    def shift(x):
        return -10e-12 * np.sin(np.pi * x) ** 2 + 1e-12

    edges, kicks = kicked_edges(shift, start=0.01)
    phases, shifts, _, residual = phase.kick_shifts(edges, kicks)
    assert residual < 0.05e-12
    assert np.max(np.abs(shifts - shift(phases))) < 0.1e-12


def test_kick_shifts_keep_the_sign():
    edges, kicks = kicked_edges(lambda x: 5e-12 + 0 * x)
    _, shifts, _, _ = phase.kick_shifts(edges, kicks)
    assert np.all(shifts == pytest.approx(5e-12, abs=0.1e-12))


def test_kicks_too_close_fail():
    edges, kicks = kicked_edges(lambda x: 5e-12 + 0 * x, spacing=3.3)
    with pytest.raises(BudgetError):
        phase.kick_shifts(edges, kicks, settle=4)


def test_current_step_gives_the_frequency_change_per_current():
    # 1.000 GHz before a 0.5 uA step at 30.2 ns, 1.005 GHz from 5 ns after it
    before = np.arange(31) * 1e-9
    after = before[-1] + np.arange(1, 40) / 1.005e9
    edges = np.concatenate((before, after))
    tuning = phase.step_tuning(edges, 20e-9, 30.2e-9, 5e-9, 0.5e-6)
    assert tuning == pytest.approx(5e6 / 0.5e-6, rel=1e-6)
    assert phase.step_tuning(edges, 20e-9, 30.2e-9, 5e-9, -0.5e-6) == pytest.approx(-tuning)
    with pytest.raises(BudgetError):
        phase.step_tuning(edges, 29.5e-9, 30.2e-9, 5e-9, 0.5e-6)


def test_kicks_outside_the_edges_fail():
    edges = np.arange(50) * 1e-9
    with pytest.raises(BudgetError):
        phase.kick_shifts(edges, [0.5e-9, 20.3e-9])


# ---------------------------------------------------------------------------
# Loop shaping
# ---------------------------------------------------------------------------
def test_oscillator_noise_is_high_passed_with_the_loop_corner():
    crossover, margin = loopgain.margin(*LOOP)
    at = phase.transfers(np.array([crossover]), *LOOP)["oscillator"][0]
    assert abs(at) == pytest.approx(1 / (2 * np.sin(np.radians(margin) / 2)), rel=2e-3)
    low = phase.transfers(np.array([1e3, 1e4]), *LOOP)["oscillator"]
    assert 20 * np.log10(abs(low[1]) / abs(low[0])) == pytest.approx(40, abs=1.0)
    high = phase.transfers(np.array([1e9]), *LOOP)["oscillator"][0]
    assert abs(high) == pytest.approx(1.0, abs=0.01)


def test_reference_gain_is_n_in_band_and_falls_outside():
    shaping = phase.transfers(np.array([1e3, 1e8]), *LOOP)["reference"]
    assert abs(shaping[0]) == pytest.approx(LOOP[5], rel=1e-3)
    assert abs(shaping[1]) < 0.05 * LOOP[5]


def test_pump_noise_in_band_is_referred_by_2_pi_n_over_icp():
    shaping = phase.transfers(np.array([1e3]), *LOOP)["pump"][0]
    assert abs(shaping) == pytest.approx(2 * np.pi * LOOP[5] / LOOP[0], rel=1e-3)


def test_resistor_transfer_matches_its_norton_current_through_the_pump_transfer():
    frequency = np.logspace(3, 8, 11)
    shaping = phase.transfers(frequency, *LOOP)
    pump, resistance, c1 = LOOP[0], LOOP[1], LOOP[2]
    series = resistance + 1 / (2j * np.pi * frequency * c1)
    assert np.allclose(shaping["resistor"], shaping["pump"] / series, rtol=1e-9)


def test_resistor_noise_is_4ktr():
    assert phase.resistor_noise(1e3, 26.85) == pytest.approx(4 * 1.380649e-23 * 300 * 1e3, rel=1e-12)


# ---------------------------------------------------------------------------
# Largest source
# ---------------------------------------------------------------------------
def test_dominant_source_in_both_orders():
    assert phase.dominant({"ring": 2.0, "gm": 3.0}) == "gm"
    assert phase.dominant({"gm": 3.0, "ring": 2.0}) == "gm"
    assert phase.dominant({"ring": 3.0, "gm": 2.0}) == "ring"
    with pytest.raises(BudgetError):
        phase.dominant({})


# ---------------------------------------------------------------------------
# Noise files
# ---------------------------------------------------------------------------
def test_noise_file_gives_each_device_and_its_flicker():
    spectra = rawfile.read_noise(CASES / "budget_noise_device.raw")
    assert spectra.frequency.tolist() == [1e3, 1e4, 1e5]
    assert set(spectra.devices) == {"xcco.xmn_inv1", "xlpf.xr1"}
    assert spectra.devices["xcco.xmn_inv1"][0] == pytest.approx(5e-12, rel=1e-12)
    assert spectra.flicker["xcco.xmn_inv1"][0] == pytest.approx(3e-12, rel=1e-12)
    assert spectra.devices["xlpf.xr1"][0] == pytest.approx(13e-12, rel=1e-12)
    assert spectra.flicker["xlpf.xr1"][2] == pytest.approx(5e-12 / 10, rel=1e-9)
    assert spectra.group(("xlpf.",))[0] == pytest.approx(169e-24, rel=1e-12)


@pytest.mark.parametrize("name", ["budget_noise_truncated.raw", "budget_noise_unbalanced.raw",
                                  "budget_noise_no_total.raw", "budget_noise_garbled.raw", "budget_noise_absent.raw"])
def test_bad_noise_files_fail(name):
    with pytest.raises(rawfile.NoiseFileError):
        rawfile.read_noise(CASES / name)


def with_column(path, column, text):
    """The raw file's text with every value of one column replaced."""
    lines = path.read_text().splitlines()
    values = lines.index("Values:")
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    body = [line for line in lines[values + 1:] if line.strip()]
    for point in range(len(body) // count):
        index = point * count + column
        body[index] = body[index].rsplit(None, 1)[0] + "\t" + text if column == 0 else "\t" + text
    return "\n".join(lines[:values + 1] + body) + "\n"


def test_channel_noise_that_is_not_a_number_is_named(tmp_path):
    path = tmp_path / "nan_id.raw"
    path.write_text(with_column(CASES / "budget_noise_device.raw", 4, "nan"))
    spectra = rawfile.read_noise(path)
    assert spectra.unnumbered == ("xcco.xmn_inv1",)
    assert spectra.devices["xcco.xmn_inv1"][0] == pytest.approx(5e-12, rel=1e-12)
    assert rawfile.read_noise(CASES / "budget_noise_device.raw").unnumbered == ()


@pytest.mark.parametrize("column", [2, 3, 6, 8])
def test_other_noise_that_is_not_a_number_fails(tmp_path, column):
    path = tmp_path / "nan.raw"
    path.write_text(with_column(CASES / "budget_noise_device.raw", column, "nan"))
    with pytest.raises(rawfile.NoiseFileError):
        rawfile.read_noise(path)


def test_noise_names():
    assert rawfile.instance("m.xcco.xmp_src1.msky130_fd_pr__pfet_01v8_lvt") == ("xcco.xmp_src1", "")
    assert rawfile.instance("m.xcco.xmp_src1.msky130_fd_pr__pfet_01v8_lvt.1overf") == ("xcco.xmp_src1", "1overf")
    assert rawfile.instance("r.xcco.xr_filt.rbody_thermal") == ("xcco.xr_filt", "thermal")
    with pytest.raises(rawfile.NoiseFileError):
        rawfile.instance("m..x")


def test_cco_devices_are_found_by_their_nodes():
    found = netlist.classify(netlist.read_cell(CASES / "budget_cco.spice", "cco"))
    assert [path for path, _ in found.sources[1]] == ["xcco.xm389", "xcco.xm403"]
    assert [path for path, _ in found.sources[2]] == ["xcco.xm430"]
    assert [path for path, _ in found.sources[3]] == ["xcco.xmp_src3"]
    assert found.supplied == ["xcco.xm415", "xcco.xm404"]
    assert found.mirror == ["xcco.xm398", "xcco.xm414"]
    assert found.diodes == [("xcco.xm398", "sky130_fd_pr__pfet_01v8_lvt")]
    assert found.dac == ["xcco.xm399", "xcco.xm402"]
    assert netlist.current_names(found.diodes) == ["@m.xcco.xm398.msky130_fd_pr__pfet_01v8_lvt[id]"]


def test_extracted_cell_is_told_from_its_comment(tmp_path):
    assert not netlist.drawn(CASES / "budget_cco.spice", "cco")
    text = (CASES / "budget_cco.spice").read_text().replace(".subckt cco", "* cco, extracted\n* cco\n.subckt cco")
    (tmp_path / "cco.spice").write_text(text)
    assert netlist.drawn(tmp_path / "cco.spice", "cco")
    with pytest.raises(BudgetError):
        netlist.drawn(tmp_path / "cco.spice", "ring")


def test_cco_without_a_ring_source_fails(tmp_path):
    text = (CASES / "budget_cco.spice").read_text().replace("Xm430 VDD ifine vs2", "Xm430 VDD ifine vs9")
    (tmp_path / "cco.spice").write_text(text)
    with pytest.raises(BudgetError):
        netlist.classify(netlist.read_cell(tmp_path / "cco.spice", "cco"))
    with pytest.raises(BudgetError):
        netlist.read_cell(tmp_path / "cco.spice", "ring")


def test_summing_groups_hold_every_device_once():
    found = netlist.classify(netlist.read_cell(CASES / "budget_cco.spice", "cco"))
    spectra = rawfile.Spectra(frequency=assembly.FREQUENCY.copy(), total=np.zeros(assembly.FREQUENCY.size),
                              devices={name: np.full(assembly.FREQUENCY.size, value) for name, value in
                                       (("xcco.xm399", 1.0), ("xgm.xm24", 2.0), ("xcco.xm414", 3.0),
                                        ("xbias.xmp_b1", 4.0), ("xcco.xm420", 5.0))},
                              flicker={})
    groups = assembly.summing_groups(spectra, found)
    assert groups["dac"][0] == pytest.approx(1.0)
    assert groups["gm"][0] == pytest.approx(4.0)
    assert groups["mirror"][0] == pytest.approx(9.0)
    assert groups["bias"][0] == pytest.approx(16.0 + 25.0)


def test_stage_sensitivities_add_up_to_the_summing_node():
    first, second, third = assembly.stage_sensitivities(12e12, 0.5, 10e12)
    assert (first, second, third) == pytest.approx((10e12, 7e12, 7e12))
    assert (first + second + third) * 0.5 == pytest.approx(12e12)
    with pytest.raises(BudgetError):
        assembly.stage_sensitivities(12e12, 0.5, 25e12)


def test_printed_value_must_be_there_once():
    assert decks.printed("i(vhold_sum) = 1.5e-09\n", "i(vhold_sum)") == pytest.approx(1.5e-9)
    with pytest.raises(BudgetError):
        decks.printed("nothing here\n", "i(vhold_sum)")
    with pytest.raises(BudgetError):
        decks.printed("i(vhold_sum) = nan-ish\n", "i(vhold_sum)")


def test_frozen_states_sample_the_last_cycle():
    time = np.linspace(0.0, 4e-9, 4001)
    edges = np.array([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9])
    waves = {node: np.full_like(time, 0.9) for node in decks.RING_NODES}
    waves["n1"] = 0.5 + 0.8 * np.sin(2 * np.pi * (time - 1.5e-9) / 1e-9)
    phases, states = decks.frozen_states(time, waves, edges, 2.6e-9, count=4)
    assert phases == pytest.approx([0.125, 0.375, 0.625, 0.875])
    assert states["n1"][0] == pytest.approx(0.5 + 0.8 * np.sin(2 * np.pi * 0.125), abs=1e-3)
    assert states["n1"][1] == pytest.approx(0.5 + 0.8 * np.sin(2 * np.pi * 0.375), abs=1e-3)
    assert states["n1"][2] == pytest.approx(0.5 + 0.8 * np.sin(2 * np.pi * 0.625), abs=1e-3)
    assert states["vs1"] == pytest.approx([0.9] * 4)
    with pytest.raises(phase.BudgetError):
        decks.frozen_states(time, waves, edges, 1.0e-9, count=4)


# ---------------------------------------------------------------------------
# Channel noise stand-ins
# ---------------------------------------------------------------------------
def test_channel_noise_from_the_operating_point():
    # 3 mS and 1 mS at 27 C: 4 k (300.15 K) (2/3) (4 mS)
    expected = 4 * 1.380649e-23 * 300.15 * (2 / 3) * 4e-3
    assert phase.channel_noise(3e-3, 1e-3, 27.0) == pytest.approx(expected, rel=1e-12)
    assert phase.channel_noise(3e-3, 1e-3, -40.0) == pytest.approx(expected * 233.15 / 300.15, rel=1e-12)
    with pytest.raises(BudgetError):
        phase.channel_noise(float("nan"), 1e-3, 27.0)


def test_stand_in_gain_gives_the_level_through_its_resistor():
    level = phase.channel_noise(2e-3, 0.0, 125.0)
    gain = phase.stand_in_gain(level, 125.0)
    assert gain ** 2 * phase.resistor_noise(phase.STAND_IN, 125.0) == pytest.approx(level, rel=1e-12)
    assert gain == pytest.approx(np.sqrt(2 / 3 * 2e-3), rel=1e-12)
    with pytest.raises(BudgetError):
        phase.stand_in_gain(-1e-24, 27.0)


def test_stand_in_is_added_to_its_device():
    path = CASES / "budget_noise_stand_in.raw"
    stand_in = decks.Substitutes(names={"rchannel_0": "xcco.xmn_inv1"},
                                 levels={path.name: {"xcco.xmn_inv1": 1e-23}})
    spectra = stand_in.read(path)
    assert set(spectra.devices) == {"xcco.xmn_inv1", "xlpf.xr1"}
    # flicker 3 pA and the stand-in's 4 pA at 1 kHz
    assert spectra.devices["xcco.xmn_inv1"][0] == pytest.approx(5e-12, rel=1e-12)
    assert spectra.flicker["xcco.xmn_inv1"][0] == pytest.approx(3e-12, rel=1e-12)
    assert spectra.devices["xcco.xmn_inv1"][2] == pytest.approx(np.sqrt(0.09 + 16) * 1e-12, rel=1e-12)
    assert stand_in.devices == ["xcco.xmn_inv1"]


def test_not_a_number_without_a_stand_in_fails():
    path = CASES / "budget_noise_stand_in.raw"
    with pytest.raises(BudgetError):
        decks.Substitutes(names={"rchannel_0": "xcco.xmn_inv1"}, levels={path.name: {"xcco.xmn_inv1": 0.0}}).read(path)
    with pytest.raises(BudgetError):
        decks.Substitutes().read(path)
    stray = decks.Substitutes(names={"rchannel_1": "xcco.xmn_inv1"}, levels={path.name: {"xcco.xmn_inv1": 1e-23}})
    with pytest.raises(BudgetError):
        stray.read(path)


@pytest.mark.parametrize("name", ["budget_noise_truncated.raw", "budget_noise_garbled.raw", "budget_noise_absent.raw"])
def test_stand_in_reader_fails_on_bad_files(name):
    with pytest.raises(rawfile.NoiseFileError):
        decks.Substitutes().read(CASES / name)


def test_top_level_noise_names():
    assert rawfile.instance("rchannel_0") == ("rchannel_0", "")
    assert rawfile.instance("rchannel_0_thermal") == ("rchannel_0", "thermal")
    assert rawfile.instance("rchannel_0_1overf") == ("rchannel_0", "1overf")


def test_printed_values_in_order_and_count():
    text = "@m.x1.msky130_fd_pr__nfet_01v8[gm] = 1e-3\n@m.x1.msky130_fd_pr__nfet_01v8[gm] = 2e-3\n"
    assert decks.printed_all(text, "@m.x1.msky130_fd_pr__nfet_01v8[gm]", 2) == [1e-3, 2e-3]
    with pytest.raises(BudgetError):
        decks.printed_all(text, "@m.x1.msky130_fd_pr__nfet_01v8[gm]", 3)
    with pytest.raises(BudgetError):
        decks.printed_all(text.replace("2e-3", "nan"), "@m.x1.msky130_fd_pr__nfet_01v8[gm]", 2)


# ---------------------------------------------------------------------------
# Output path
# ---------------------------------------------------------------------------
def pole_noise(level, corner, frequency):
    return level / (1 + (frequency / corner) ** 2)


def test_edge_jitter_of_a_known_density_and_slope():
    # 1e-16 V^2/Hz to a 10 GHz pole, 20 V/ns, one edge a ns: the band takes
    # the density itself plus the folded power above 0.5 GHz, 2/rate of it.
    grid = np.logspace(3, 11, 161)
    level, corner, slope, rate = 1e-16, 1e10, 2e10, 1e9
    density = output.edge_phase_noise(grid, pole_noise(level, corner, grid), slope, rate, assembly.FREQUENCY)
    folded = 2 * level * corner * (np.pi / 2 - np.arctan(rate / 2 / corner)) / rate
    expected = np.sqrt((level + folded) * (25e6 - 10e3)) / slope
    assert phase.jitter(assembly.FREQUENCY, density, rate, 10e3, 25e6) == pytest.approx(expected, rel=0.01)
    steeper = output.edge_phase_noise(grid, pole_noise(level, corner, grid), 2 * slope, rate, assembly.FREQUENCY)
    assert phase.jitter(assembly.FREQUENCY, steeper, rate, 10e3, 25e6) == pytest.approx(expected / 2, rel=0.01)


def test_edge_jitter_over_half_the_rate_is_the_noise_voltage_over_the_slope():
    # all of the node's noise, 1e-16 x 1 GHz x pi / 2, over 20 V/ns
    grid = np.logspace(3, 11, 161)
    band = np.logspace(3, np.log10(0.5e9), 400)
    level, corner, slope, rate = 1e-16, 1e9, 2e10, 1e9
    density = output.edge_phase_noise(grid, pole_noise(level, corner, grid), slope, rate, band)
    timing = np.sqrt(phase.integrate(band, density, band[0], band[-1])) / (2 * np.pi * rate)
    assert timing == pytest.approx(np.sqrt(level * corner * np.pi / 2) / slope, rel=0.01)


def test_edge_jitter_needs_a_sweep_past_the_rate_and_a_clean_density():
    grid = np.logspace(3, 9, 61)
    with pytest.raises(BudgetError):
        output.edge_phase_noise(grid, np.full(61, 1e-16), 2e10, 1e9, assembly.FREQUENCY)
    grid = np.logspace(3, 11, 81)
    noisy = np.full(81, 1e-16)
    noisy[40] = np.nan
    with pytest.raises(BudgetError):
        output.edge_phase_noise(grid, noisy, 2e10, 1e9, assembly.FREQUENCY)
    with pytest.raises(BudgetError):
        output.edge_phase_noise(grid, -np.full(81, 1e-16), 2e10, 1e9, assembly.FREQUENCY)
    with pytest.raises(BudgetError):
        output.edge_phase_noise(grid, np.full(81, 1e-16), 0.0, 1e9, assembly.FREQUENCY)


def test_referred_noise_must_be_in_the_file():
    spectra = rawfile.read_noise(CASES / "budget_noise_device.raw")
    assert output.referred_power(spectra).tolist() == [1.0, 1.0, 1.0]
    spectra.referred = None
    with pytest.raises(BudgetError):
        output.referred_power(spectra)
    spectra.referred = np.array([1.0, np.inf, 1.0])
    with pytest.raises(BudgetError):
        output.referred_power(spectra)


def test_stages_add_and_take_the_mean_of_their_edges():
    noise = {("a", "rise"): np.array([1.0]), ("a", "fall"): np.array([3.0]),
             ("b", "rise"): np.array([10.0]), ("b", "fall"): np.array([10.0])}
    assert output.stage_sum(noise, ["a", "b"])[0] == pytest.approx(12.0)
    assert output.stage_sum(noise, ["a"])[0] == pytest.approx(2.0)
    with pytest.raises(BudgetError):
        output.stage_sum(noise, ["a", "c"])


def test_worst_output_in_both_orders():
    flat = np.full(assembly.FREQUENCY.size, 1e-14)
    assert output.worst_output(assembly.FREQUENCY, {"fout_p": flat, "fout_n": 2 * flat}, 1e9, 10e3, 25e6)[0] == "fout_n"
    assert output.worst_output(assembly.FREQUENCY, {"fout_n": 2 * flat, "fout_p": flat}, 1e9, 10e3, 25e6)[0] == "fout_n"
    assert output.worst_output(assembly.FREQUENCY, {"fout_p": 2 * flat, "fout_n": flat}, 1e9, 10e3, 25e6)[0] == "fout_p"
    with pytest.raises(BudgetError):
        output.worst_output(assembly.FREQUENCY, {}, 1e9, 10e3, 25e6)


def test_node_edges_find_each_crossing_and_its_slope():
    time = np.linspace(0.0, 1e-9, 1001)
    wave = np.clip(0.9 + 2.7 * np.sin(2 * np.pi * (time - 0.25e-9) / 1e-9), 0.0, 1.8)
    found = {edge: (moment, slope) for edge, moment, slope in output.node_edges(time, wave, 0.0, 1e-9 - 1e-15)}
    assert found["rise"][0] == pytest.approx(0.25e-9, abs=1e-15)
    assert found["fall"][0] == pytest.approx(0.75e-9, abs=1e-15)
    assert found["rise"][1] == pytest.approx(2 * np.pi * 2.7 / 1e-9, rel=1e-3)
    assert found["fall"][1] == pytest.approx(2 * np.pi * 2.7 / 1e-9, rel=1e-3)
    twice = np.clip(0.9 + 2.7 * np.sin(4 * np.pi * time / 1e-9), 0.0, 1.8)
    with pytest.raises(BudgetError):
        output.node_edges(time, twice, 0.0, 1e-9 - 1e-15)


def outputs_case():
    cells = netlist.library(CASES / "budget_outputs.spice")
    top = "xout VDD 0 en VDD osc ib_dcc fout fout_n fdiv outputs\n"
    return netlist.flatten(top, cells)


def test_output_path_is_found_by_its_cells():
    found = output.output_path(outputs_case())
    assert (found.buffer, found.corrector, found.input) == ("xout.xbuf", "xout.xdcc", "osc")
    assert found.outputs == {"fout_p": "fout", "fout_n": "fout_n"}
    assert found.held == ["xout.xdcc.fn", "xout.xdcc.fp", "xout.xdcc.hold"]
    assert "xout.xbuf.a" in found.nodes and "xout.xdcc.sp" in found.nodes and "xout.xdcc.hold" in found.nodes
    assert not {"vdd", "0", "en", "ib_dcc", "xout.xdcc.ip"} & set(found.nodes)
    with pytest.raises(BudgetError):
        output.output_path(netlist.flatten("xbuf VDD 0 en osc corr fout fout_n fdiv outbuf\n",
                                           netlist.library(CASES / "budget_outputs.spice")))


def test_stages_of_each_output_leave_out_the_other_phase_and_the_keepers():
    found = output.output_path(outputs_case())
    live = ["osc", "xout.xbuf.a", "xout.xbuf.b", "xout.xbuf.x", "fdiv", "xout.xbuf.p1", "xout.xbuf.p2",
            "xout.xbuf.n1", "xout.xbuf.n2", "fout", "fout_n", "xout.xdcc.sp", "xout.xdcc.sn"]
    links, passive = output.drives(found.devices, live, "osc")
    shared = ["osc", "xout.xbuf.a", "xout.xbuf.b", "xout.xbuf.x"]
    assert output.stages(links, "fout") == sorted(shared + ["fout", "xout.xbuf.p1", "xout.xbuf.p2"])
    assert output.stages(links, "fout_n") == sorted(shared + ["fout_n", "xout.xbuf.n1", "xout.xbuf.n2"])
    assert output.followers(passive, "xout.xbuf.n1") == ["xout.xbuf.n2"]
    assert output.followers(passive, "fout") == ["xout.xdcc.sp"]
    assert output.followers(passive, "osc") == ["xout.xbuf.a"]
    assert output.followers(passive, "xout.xbuf.p2") == []


def test_switching_nodes_swing_half_the_supply():
    waves = {"a": np.array([0.0, 1.8]), "b": np.array([0.8, 1.0]), "c": np.array([0.2, 1.2])}
    assert output.switching(waves, ["a", "b", "c"], 1.8) == ["a", "c"]
    with pytest.raises(BudgetError):
        output.switching(waves, ["a", "d"], 1.8)


def test_flattening_resolves_ports_and_checks_them():
    flat = outputs_case()
    assert flat.devices["xout.xbuf.xmp_drv_p"].nodes == ("fout", "xout.xbuf.p2", "vdd", "vdd")
    assert flat.devices["xout.xdcc.xmn_sw_p"].nodes == ("xout.xdcc.sp", "en", "fout", "0")
    assert flat.port("outbuf", "corr") == "xout.corr"
    cells = netlist.library(CASES / "budget_outputs.spice")
    with pytest.raises(BudgetError):
        netlist.flatten("xout VDD 0 en VDD osc ib_dcc fout fout_n outputs\n", cells)
    with pytest.raises(BudgetError):
        netlist.flatten("xout VDD 0 en VDD osc ib_dcc fout fout_n fdiv nosuchcell\n", cells)
