# ----------------------------------------------------------------------------
# test_pending.py: open-item list and its pytest marks
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from swegm import pending

CASES = Path(__file__).parent / "cases"
CONFTEST = Path(__file__).parent / "conftest.py"


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_good_file():
    rows = pending.read(CASES / "pending_good")

    assert [row.key for row in rows][:3] == [
        "v0.1:tables", "v0.2:fault/tail_quarter", "sample_hold:drc"]
    assert rows[2].reason == "the sample-and-hold is not laid out yet"
    assert pending.expected_failures(rows) == {
        "tests/test_sizing.py::test_worked_case": "the gain term is not coded yet",
        "tests/test_fft.py::test_sfdr[0.49-tt]": "coherent window is off by one bin",
    }


def test_wildcard_marks_nothing():
    rows = pending.parse("tests:*    own failing tests\n")
    assert pending.expected_failures(rows) == {}


def test_row_without_reason():
    with pytest.raises(pending.PendingError, match=r"pending_no_reason:7: .*no reason"):
        pending.read(CASES / "pending_no_reason")


def test_garbled_key():
    with pytest.raises(pending.PendingError, match=r"pending_bad_key:6: key sample_hold::drc"):
        pending.read(CASES / "pending_bad_key")


def test_tests_row_without_node_id():
    with pytest.raises(pending.PendingError, match="pytest node id"):
        pending.parse("tests:tests/test_x.py    a file, not a test\n")


def test_missing_file():
    with pytest.raises(pending.PendingError, match="not found"):
        pending.read(CASES / "pending_absent")


# ----------------------------------------------------------------------------
# Marks, in a pytest run of their own
# ----------------------------------------------------------------------------

def run_sample(pytester, case, sample="marking_sample.py"):
    pytester.makepyprojecttoml("[tool.pytest.ini_options]\n")
    pytester.makeconftest(CONFTEST.read_text())
    pytester.makepyfile(test_sample=(CASES / sample).read_text())
    (pytester.path / "signoff").mkdir()
    (pytester.path / "signoff" / "pending").write_text((CASES / case).read_text())
    return pytester.runpytest()


def test_listed_failure_is_expected(pytester):
    result = run_sample(pytester, "pending_lists_failure")
    result.assert_outcomes(passed=1, xfailed=1)


def test_listed_pass_fails(pytester):
    result = run_sample(pytester, "pending_lists_pass")
    result.assert_outcomes(failed=1, xfailed=1)
    result.stdout.fnmatch_lines(["*test_passes*XPASS(strict)*"])


def test_listed_crash_fails(pytester):
    result = run_sample(pytester, "pending_lists_crash", "marking_crash.py")
    result.assert_outcomes(failed=1, xfailed=1)
    result.stdout.fnmatch_lines(["*RuntimeError: ngspice is not on PATH*"])


def test_listed_missing_test_stops_run(pytester):
    result = run_sample(pytester, "pending_lists_missing")
    assert result.ret == pytest.ExitCode.USAGE_ERROR
    result.stderr.fnmatch_lines(["*tests:test_sample.py::test_removed names no test*"])


def test_garbled_list_stops_run(pytester):
    result = run_sample(pytester, "pending_bad_key")
    assert result.ret == pytest.ExitCode.USAGE_ERROR
    result.stderr.fnmatch_lines(["*key sample_hold::drc*"])
