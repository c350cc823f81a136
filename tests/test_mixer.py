import numpy as np
import pytest

from cosira_meas import mixer

VRF = 4.472e-3
PROBE = 10e-6
TONES = {"frf": 900e6, "flo": 1e9, "fz_low": 50e6, "fz_high": 150e6}


def record(cm_offset=0.02, if_amplitude=0.03, lo_leak=1e-3, supply_ma=5.0, quad=(0.6e-3, 0.5e-3)):
    time = np.arange(0, 150e-9, 2.5e-12)
    cos = lambda frequency, phase=0.0: np.cos(2 * np.pi * frequency * time + phase)
    differential = if_amplitude * cos(100e6) + lo_leak * cos(1e9) + PROBE * 500 * (cos(50e6) + cos(150e6))
    data = {"time": time, "vdd": np.full_like(time, 1.2), "vcm_ref": np.full_like(time, 0.6)}
    data["if_p"] = 0.6 + cm_offset + differential / 2
    data["if_n"] = 0.6 + cm_offset - differential / 2
    data["x_p"] = 0.5 + 0.02 * cos(2e9)
    data["x_n"] = 0.5 - 0.03 * cos(2e9)
    data["lo_p"] = 0.6 + 0.6 * np.clip(3 * cos(1e9), -1, 1)
    data["lo_n"] = 0.6 - 0.6 * np.clip(3 * cos(1e9), -1, 1)
    data["i_vdd"] = np.full_like(time, -supply_ma * 1e-3)
    data["iq_p"] = quad[0] + 50e-6 * cos(900e6)
    data["iq_n"] = quad[1] + 20e-6 * cos(900e6)
    data["lobuf"] = np.full_like(time, 1.0e-3)
    return data


def test_figures_of_known_tones():
    found = mixer.figures(record(), VRF, PROBE, TONES)
    assert found["gain_db"] == pytest.approx(20 * np.log10(0.03 / VRF), abs=1e-3)
    assert found["power_mw"] == pytest.approx(6.0, rel=1e-6)
    assert found["cm_error_mv"] == pytest.approx(20, rel=1e-4)
    assert found["lo_if_dbm"] == pytest.approx(10 * np.log10(1e-6 / 2e3 / 1e-3), abs=1e-3)
    assert found["zif_ohm"] == pytest.approx(500, rel=1e-4)
    assert found["iq_p_ma"] == pytest.approx(0.6, rel=1e-6)
    assert found["iq_n_ma"] == pytest.approx(0.5, rel=1e-6)
    # the worst half sets the headroom: least quiescent current over twice the largest tone
    assert found["iq_headroom"] == pytest.approx(0.5e-3 / 100e-6, rel=1e-4)
    assert found["lobuf_ma"] == pytest.approx(1.0, rel=1e-6)
    assert found["x_min_v"] == pytest.approx(0.47, abs=1e-4)
    assert found["lo_swing_pct"] == pytest.approx(100, abs=0.1)
    assert found["lo_cross_v"] == pytest.approx(0.6, abs=1e-3)


def test_common_mode_error_of_either_sign_counts():
    above = mixer.figures(record(cm_offset=0.055), VRF, PROBE, TONES)["cm_error_mv"]
    below = mixer.figures(record(cm_offset=-0.055), VRF, PROBE, TONES)["cm_error_mv"]
    assert above == pytest.approx(55, rel=1e-4)
    assert below == pytest.approx(55, rel=1e-4)


def test_headroom_takes_the_weaker_half_in_either_order():
    first = mixer.figures(record(quad=(0.6e-3, 0.4e-3)), VRF, PROBE, TONES)["iq_headroom"]
    second = mixer.figures(record(quad=(0.4e-3, 0.6e-3)), VRF, PROBE, TONES)["iq_headroom"]
    assert first == pytest.approx(4.0, rel=1e-4)
    assert second == pytest.approx(4.0, rel=1e-4)


def test_deck_parameter_scales():
    deck = ".param vrf_pk=4.472m vlo_pk=0.4472 iz_pk=10u big=2meg\n"
    assert mixer.deck_parameter(deck, "vrf_pk") == pytest.approx(4.472e-3)
    assert mixer.deck_parameter(deck, "iz_pk") == pytest.approx(10e-6)
    assert mixer.deck_parameter(deck, "big") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        mixer.deck_parameter(deck, "missing")


def test_missing_vector_and_short_record_fail():
    data = record()
    del data["iq_n"]
    with pytest.raises(KeyError):
        mixer.figures(data, VRF, PROBE, TONES)
    short = {name: values[:1000] for name, values in record().items()}
    with pytest.raises(ValueError):
        mixer.figures(short, VRF, PROBE, TONES)


def test_tones_come_from_the_deck():
    deck = ".param vrf_pk=4.472m\n.param frf=900e6 flo=1e9 fz_low=50e6 fz_high=150e6\n"
    assert mixer.deck_tones(deck) == pytest.approx(TONES)
    with pytest.raises(ValueError):
        mixer.deck_tones(".param frf=900e6 flo=1e9 fz_low=50e6\n")


def test_common_period_of_the_tones():
    assert mixer.common_period([900e6, 1e9, 100e6, 50e6, 150e6]) == pytest.approx(20e-9)
    assert mixer.common_period([905e6, 1e9]) == pytest.approx(200e-9)
    with pytest.raises(ValueError):
        mixer.common_period([900.5, 1e9])


def test_a_moved_tone_fails_rather_than_reading_another_bin():
    # the record holds 900 MHz and 1 GHz; a bench that says 905 MHz needs a window of 5 x 200 ns
    with pytest.raises(ValueError):
        mixer.figures(record(), VRF, PROBE, dict(TONES, frf=905e6))
    with pytest.raises(ValueError):
        mixer.figures(record(), VRF, PROBE, dict(TONES, flo=850e6))


def test_phases_that_never_cross_fail():
    with pytest.raises(ValueError):
        mixer.crossings([1.0, 1.1, 1.2], [0.0, 0.1, 0.2])
