from pathlib import Path

import pytest

from cosira_meas import antenna

CASES = Path(__file__).parent / "cases"


def test_items_counted_by_rule():
    assert antenna.violations(CASES / "antenna_three.lyrdb", "cosira_gm") == {"Ant.b_Metal5": 1, "Ant.b_TopMetal1": 2}


def test_clean_report_counts_nothing():
    assert antenna.violations(CASES / "antenna_clean.lyrdb", "cosira_quad") == {}


def test_report_of_another_cell_fails():
    with pytest.raises(ValueError):
        antenna.violations(CASES / "antenna_three.lyrdb", "cosira_quad")


def test_missing_garbled_or_sectionless_reports_fail():
    with pytest.raises(OSError):
        antenna.violations(CASES / "no_such_report.lyrdb", "cosira_gm")
    with pytest.raises(ValueError):
        antenna.violations(CASES / "garbled.txt", "cosira_gm")
    with pytest.raises(ValueError):
        antenna.violations(CASES / "antenna_no_items.lyrdb", "cosira_quad")
