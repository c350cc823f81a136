import pytest

from cosira_meas.header import nominal_header


def read(cases, name):
    return (cases / name).read_text()


def test_sections_renamed(cases):
    nominal = nominal_header(read(cases, "header_seed7.sp"))
    assert nominal == read(cases, "header_nominal.sp")
    assert "mismatch" not in nominal


def test_seeds_differ_only_in_seed_line(cases):
    first, second = read(cases, "header_seed7.sp"), read(cases, "header_seed8.sp")
    assert first != second
    pairs = zip(nominal_header(first).splitlines(), nominal_header(second).splitlines())
    differing = [pair for pair in pairs if pair[0] != pair[1]]
    assert differing == [(".option seed=7 reltol=1e-4 method=gear", ".option seed=8 reltol=1e-4 method=gear")]


@pytest.mark.parametrize("name", ["header_nominal.sp", "header_stuck.sp", "empty.txt"])
def test_bad_headers_raise(cases, name):
    with pytest.raises(ValueError):
        nominal_header(read(cases, name))


def test_comment_and_case_kept():
    text = ".LIB '/models/cornerMOSlv.lib' MOS_TT_MISMATCH ; sample\n.temp 27\n"
    assert nominal_header(text) == ".LIB '/models/cornerMOSlv.lib' MOS_TT ; sample\n.temp 27\n"
