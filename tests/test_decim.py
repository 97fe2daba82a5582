import pytest

from rufsdm import decim

GOOD = """words checked = 112 (dc 48 at 0.200 V, tone 64 at 0.250 V 300 Hz)
dc reading = 0.2000 V
failures = 0
decim_tb finished
bench/decim_tb.sv:124: $finish called at 56015625000 (1ps)
"""


def test_known_good_log():
    assert decim.figure(GOOD, "decim_tb", "failures") == 0


def test_failures_are_read():
    assert decim.figure(GOOD.replace("failures = 0", "failures = 17"), "decim_tb", "failures") == 17


def test_missing_line_fails():
    with pytest.raises(decim.RunError):
        decim.figure(GOOD.replace("failures = 0\n", ""), "decim_tb", "failures")


def test_duplicated_line_fails():
    with pytest.raises(decim.RunError):
        decim.figure(GOOD.replace("failures = 0\n", "failures = 0\nfailures = 0\n"), "decim_tb", "failures")


@pytest.mark.parametrize("value", ["x", "-1", "0.5", "", "0 0"])
def test_garbled_value_fails(value):
    with pytest.raises(decim.RunError):
        decim.figure(GOOD.replace("failures = 0", f"failures = {value}"), "decim_tb", "failures")


def test_missing_end_marker_fails():
    with pytest.raises(decim.RunError):
        decim.figure(GOOD.replace("decim_tb finished\n", ""), "decim_tb", "failures")


def test_other_bench_marker_does_not_count():
    log = GOOD.replace("decim_tb finished", "decim_reset_tb finished")
    with pytest.raises(decim.RunError):
        decim.figure(log, "decim_tb", "failures")
