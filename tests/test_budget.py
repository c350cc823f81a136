import math

import pytest

from cosira_meas import budget, noise

SOURCE = ("rrf_p", "rrf_n")
SKIP = ("rif", "rdc")


@pytest.fixture
def text(cases):
    return (cases / "budget_netlist.spice").read_text()


def test_load_alone_mismatched(text, cases):
    assert budget.isolate(text, "load") == (cases / "budget_load_mismatched.spice").read_text()


def test_inner_subcircuit_kept_with_its_block(text):
    isolated = budget.isolate(text, "gm")
    assert "xmi a a b b sg13_lv_nmos w=1u l=0.2u\n" in isolated
    assert "mm_ok=1" in isolated
    assert "ng=60 mm_ok=0 ; long for ro" in isolated


def test_nothing_mismatched(text):
    isolated = budget.isolate(text)
    assert isolated.count("mm_ok=0") == 6 and "mm_ok=1" not in isolated


@pytest.mark.parametrize("block", ["quad", "coil", "GM", None])
def test_block_missing(text, block):
    if block is None:
        with pytest.raises(ValueError):
            budget.isolate(text.replace("sg13_lv_pmos", "other").replace("rsil", "other"), "load")
    else:
        with pytest.raises(ValueError):
            budget.isolate(text, block)


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt"])
def test_garbled_netlist(cases, name):
    with pytest.raises(ValueError):
        budget.isolate((cases / name).read_text(), "gm")


def state():
    return {
        "900": {"rrf_p": 4.0, "n.xdut.xgm.xmn_p.nsg13_lv_nmos": 8.0, "r.xdut.xlg_p.rloss": 4.0, "rif": 1e3},
        "1100": {"rrf_n": 1.0, "n.xdut.xgm.xmn_p.nsg13_lv_nmos": 1e3},
        "100": {"n.xdut.xload.xmp1.nsg13_lv_pmos": 100.0, "n.xdut.xquad.x0.nsg13_lv_nmos": 50.0,
                "n.xdut.xgm.xmn_p.nsg13_lv_nmos": 1e3},
        "h_900": 2.0, "h_1100": 1.0, "z_if": 10.0,
    }


def test_noise_shares_known():
    shares = budget.noise_shares(state(), {"n.xquad.x0.nsg13_lv_nmos": 100.0, "n.xload.xmp1.nsg13_lv_pmos": 1e3},
                                 0.5, SOURCE, SKIP)
    expected = {"gm": math.pi ** 2 / 4, "coil": math.pi ** 2 / 8, "load": math.pi ** 2 / 8, "quad": math.pi ** 2 / 8}
    for block, value in shares.items():
        assert value == pytest.approx(expected.get(block, 0.0))
    factor = noise.noise_factor(s_rf=3.0, s_src_900=1.0, s_src_1100=1.0, s_if=150.0, z_if=10.0, s_sw=50.0)
    assert sum(shares.values()) == pytest.approx(factor - 1)


def test_noise_device_outside_blocks():
    broken = state()
    broken["900"]["n.xdut.xnew.xm1.nsg13_lv_nmos"] = 1.0
    with pytest.raises(ValueError):
        budget.noise_shares(broken, {}, 0.5, SOURCE, SKIP)


@pytest.mark.parametrize("key, value", [("h_900", 0.0), ("z_if", float("nan")), ("h_1100", "2")])
def test_noise_garbled(key, value):
    broken = state()
    broken[key] = value
    with pytest.raises(ValueError):
        budget.noise_shares(broken, {}, 0.5, SOURCE, SKIP)


def test_noise_missing_transfer():
    broken = state()
    del broken["z_if"]
    with pytest.raises(ValueError):
        budget.noise_shares(broken, {}, 0.5, SOURCE, SKIP)


def test_worst_state_both_orders():
    low, high = {"gm": 1.0, "quad": 0.5}, {"gm": 0.8, "quad": 0.9}
    assert budget.worst_state([low, high]) is high
    assert budget.worst_state([high, low]) is high
    with pytest.raises(ValueError):
        budget.worst_state([])


def test_worst_run_both_orders():
    runs = {"slow sample 1": {"lo_if_dbm_quad": -50.0}, "slow sample 2": {"lo_if_dbm_quad": -44.0}}
    assert budget.worst(runs, "lo_if_dbm_quad") == (-44.0, "slow sample 2")
    assert budget.worst(dict(reversed(list(runs.items()))), "lo_if_dbm_quad") == (-44.0, "slow sample 2")
    assert budget.worst(runs, "lo_if_dbm_quad", largest=False) == (-50.0, "slow sample 1")
    runs["slow sample 3"] = {}
    with pytest.raises(ValueError):
        budget.worst(runs, "lo_if_dbm_quad")


def test_gain_shares_known():
    shares = budget.gain_shares(16.0, 10e-3, 1e3)
    assert shares == pytest.approx({"gm": 20.0, "quad": -4.0, "load": 0.0})
    assert sum(shares.values()) == pytest.approx(16.0)
    with pytest.raises(ValueError):
        budget.gain_shares(16.0, 0.0, 1e3)


def test_plan_totals():
    assert sum(budget.GAIN_PLAN.values()) == pytest.approx(20 * math.log10(6.73), abs=0.01)
    assert sum(budget.NOISE_PLAN.values()) == pytest.approx(3.2)
    assert budget.power_sum_dbm(budget.LO_PLAN.values()) == pytest.approx(-36.0, abs=0.05)
    assert sum(budget.CM_PLAN.values()) + budget.CM_STATIC_PLAN == pytest.approx(22.0)
    assert sum(budget.SHIFT_PLAN.values()) == pytest.approx(0.3)


def test_runs_read(tmp_path, cases):
    for where, value in (("slow_sample_1", -50.0), ("slow_sample_2", -47.0)):
        (tmp_path / "spec/budget_mc" / where).mkdir(parents=True)
        (tmp_path / "spec/budget_mc" / where / "command.log").write_text(f"note\nlo_if_dbm_gm = {value}\n")
    runs = budget.read_runs(tmp_path, "budget_mc")
    assert runs == {"slow sample 1": {"lo_if_dbm_gm": -50.0}, "slow sample 2": {"lo_if_dbm_gm": -47.0}}
    with pytest.raises(ValueError):
        budget.read_runs(tmp_path, "budget")

    (tmp_path / "spec/budget_mc/slow_sample_1/command.log").write_text((cases / "budget_garbled.log").read_text())
    with pytest.raises(ValueError):
        budget.read_runs(tmp_path, "budget_mc")


def test_table_missing_figure():
    with pytest.raises(ValueError):
        budget.table({"typical": {"gain_db": 16.0}}, {"slow sample 1": {}})
    with pytest.raises(ValueError):
        budget.table({}, {"slow sample 1": {}})
