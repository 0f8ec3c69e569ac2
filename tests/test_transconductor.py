# ---------------------------------------------------------------------------
# test_transconductor.py   known-answer tests of the gm bench measurements
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import transconductor  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES     = Path(__file__).resolve().parent / "cases"
CROSSOVER = 2.5e6
UA        = 1e-6


# ---------------------------------------------------------------------------
# Responses
# ---------------------------------------------------------------------------
def sweep(start=2.5e3, stop=25e6, per_decade=20):
    decades = np.log10(stop / start)
    return start * 10 ** (np.arange(int(round(decades * per_decade)) + 1) / per_decade)


def single_pole(frequency, lag, gain=1.0):
    """gain / (1 + j f / fp), with fp placed for the given lag at the crossover."""
    pole = CROSSOVER / np.tan(np.radians(lag))
    response = gain / (1 + 1j * frequency / pole)
    return response.real, response.imag


# ---------------------------------------------------------------------------
# lag_degrees
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("lag", [1.5, 4.0, 13.0])
def test_lag_of_single_pole(lag):
    frequency = sweep()
    real, imaginary = single_pole(frequency, lag)
    assert transconductor.lag_degrees(frequency, real, imaginary, CROSSOVER) == pytest.approx(lag, abs=0.02)


def test_lag_of_sinking_current_is_taken_from_dc():
    frequency = sweep()
    real, imaginary = single_pole(frequency, 4.0, gain=-25e-6)
    assert transconductor.lag_degrees(frequency, real, imaginary, CROSSOVER) == pytest.approx(4.0, abs=0.02)


def test_lag_across_the_phase_wrap():
    frequency = sweep()
    real, imaginary = single_pole(frequency, 6.0, gain=np.exp(-1j * np.radians(178)))
    assert transconductor.lag_degrees(frequency, real, imaginary, CROSSOVER) == pytest.approx(6.0, abs=0.02)


def test_lead_is_a_negative_lag():
    frequency = sweep()
    zero = CROSSOVER / np.tan(np.radians(3.0))
    response = 1 + 1j * frequency / zero
    assert transconductor.lag_degrees(frequency, response.real, response.imag, CROSSOVER) == pytest.approx(-3.0, abs=0.02)


def test_lag_between_grid_points():
    frequency = sweep(start=1e3, stop=1e8, per_decade=7)
    assert not np.any(np.isclose(frequency, CROSSOVER, rtol=1e-3))
    real, imaginary = single_pole(frequency, 4.0)
    assert transconductor.lag_degrees(frequency, real, imaginary, CROSSOVER) == pytest.approx(4.0, abs=0.1)


@pytest.mark.parametrize("start, stop", [(1e5, 25e6), (2.5e3, 2e6)])
def test_lag_needs_dc_and_the_crossover(start, stop):
    frequency = sweep(start, stop)
    real, imaginary = single_pole(frequency, 4.0)
    with pytest.raises(MeasureError):
        transconductor.lag_degrees(frequency, real, imaginary, CROSSOVER)


def test_lag_refuses_bad_input():
    frequency = sweep()
    real, imaginary = single_pole(frequency, 4.0)
    broken = real.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        transconductor.lag_degrees(frequency, broken, imaginary, CROSSOVER)
    with pytest.raises(MeasureError):
        transconductor.lag_degrees(frequency, real[:-1], imaginary, CROSSOVER)
    with pytest.raises(MeasureError):
        transconductor.lag_degrees(frequency[::-1], real, imaginary, CROSSOVER)
    with pytest.raises(MeasureError):
        transconductor.lag_degrees(frequency, np.zeros_like(real), np.zeros_like(imaginary), CROSSOVER)


# ---------------------------------------------------------------------------
# Currents and margins
# ---------------------------------------------------------------------------
def test_dac_unit_and_span():
    unit = transconductor.dac_unit(10 * UA, 165 * UA, 31)
    assert unit == pytest.approx(5 * UA)
    assert transconductor.span_units(12.5 * UA, 30 * UA, unit) == pytest.approx(3.5)
    assert transconductor.span_units(30 * UA, 12.5 * UA, unit) == pytest.approx(-3.5)


def test_dac_unit_refuses_swapped_codes():
    with pytest.raises(MeasureError):
        transconductor.dac_unit(165 * UA, 10 * UA, 31)
    with pytest.raises(MeasureError):
        transconductor.dac_unit(10 * UA, 165 * UA, 0)
    with pytest.raises(MeasureError):
        transconductor.span_units(12.5 * UA, 30 * UA, 0.0)


@pytest.mark.parametrize("vds, vdsat, margin", [(0.9, 0.2, 700.0), (-0.5, -0.3, 200.0), (0.15, 0.25, -100.0)])
def test_saturation_margin(vds, vdsat, margin):
    assert transconductor.saturation_margin(vds, vdsat) == pytest.approx(margin)


# ---------------------------------------------------------------------------
# ngspice log
# ---------------------------------------------------------------------------
def test_read_figures_from_a_log():
    text = (CASES / "transconductor_ff_hot.log").read_text()
    values = transconductor.read_figures(text, ["sunk_b0_v050", "supplied_b31_v120", "vdsat_m24"])
    assert values == {"sunk_b0_v050": pytest.approx(1.2967771822e-05, rel=1e-9),
                      "supplied_b31_v120": pytest.approx(-5.310376631e-05, rel=1e-9),
                      "vdsat_m24": pytest.approx(5.1478832739e-01, rel=1e-9)}


@pytest.mark.parametrize("text", [
    "sunk_b0_v050 = 1.2e-05\n",
    "sunk_b0_v050 = 1.2e-05\nvds_m24 = 8.7e-01\nvds_m24 = 8.8e-01\n",
    "sunk_b0_v050 = 1.2e-05\nvds_m24 = nan\n",
    "sunk_b0_v050 = 1.2e-05\nvds_m24 = 8.7e-0x\n",
    "",
])
def test_read_figures_refuses_missing_or_garbled(text):
    with pytest.raises(MeasureError):
        transconductor.read_figures(text, ["sunk_b0_v050", "vds_m24"])


def test_truncated_log_is_refused():
    text = (CASES / "transconductor_ff_hot.log").read_text()
    with pytest.raises(MeasureError):
        transconductor.read_figures(text[:text.index("vds_m20")], ["sunk_b0_v050", "vds_m20"])


def test_every_printed_name_is_in_the_log():
    text = (CASES / "transconductor_ff_hot.log").read_text()
    values = transconductor.read_figures(text, transconductor.printed_names())
    unit = transconductor.dac_unit(values["supplied_b0_v050"], values["supplied_b31_v050"], 31)
    assert unit == pytest.approx(5.6104 * UA, rel=1e-4)
    span = transconductor.span_units(values["sunk_b16_v050"], values["sunk_b16_v120"], unit)
    assert span == pytest.approx(3.2929, rel=1e-3)
    assert transconductor.saturation_margin(values["vds_m20"], values["vdsat_m20"]) == pytest.approx(215.09, abs=0.05)
