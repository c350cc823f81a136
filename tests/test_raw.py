import pytest

from cosira_meas import raw


def test_real_plot_and_device_totals(cases):
    vectors = raw.read_raw(cases / "noise_by_device.raw")
    assert vectors["frequency"].tolist() == [1e8, 9e8]
    devices = raw.device_noise(vectors)
    # generator vectors (_idid, _body thermal noise) extend a device's name and are left out
    assert sorted(devices) == ["n.xn.nsg13_lv_nmos", "n.xr.nr1", "rs"]
    assert devices["n.xr.nr1"][1] == pytest.approx(1e-9)


def test_complex_plot(cases):
    vectors = raw.read_raw(cases / "match.raw")
    assert vectors["v(rf_p)"][0] == pytest.approx(0.25 + 0.1j)
    assert vectors["i(vrf)"][0] == pytest.approx(-5e-3)


def test_broken_files_fail(cases, tmp_path):
    with pytest.raises(ValueError):
        raw.read_raw(tmp_path / "missing.raw")
    text = (cases / "match.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text.rsplit("\n", 2)[0])
    with pytest.raises(ValueError):
        raw.read_raw(cut)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("2.500000000000000e-01", "2.5x"))
    with pytest.raises(ValueError):
        raw.read_raw(garbled)
    headless = tmp_path / "headless.raw"
    headless.write_text(text.split("Variables:")[1])
    with pytest.raises(ValueError):
        raw.read_raw(headless)


def test_a_plot_without_devices_fails(cases):
    vectors = raw.read_raw(cases / "match.raw")
    with pytest.raises(ValueError):
        raw.device_noise(vectors)
