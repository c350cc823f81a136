import pytest

from cosira_meas import spice

DIVIDER = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
echo "vb = $&v(b)"
.endc
.end
"""


def test_a_deck_runs_and_logs(tmp_path):
    log = spice.simulate(tmp_path, "divider", DIVIDER)
    assert "vb = 0.75" in log
    assert (tmp_path / "divider.log").exists()


def test_a_failing_deck_raises(tmp_path):
    with pytest.raises(RuntimeError):
        spice.simulate(tmp_path, "broken", DIVIDER.replace("r2 b 0 3k", "x2 b 0 nosuchcell"))
