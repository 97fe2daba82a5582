import os
import tomllib

import pytest

from rufsdm import decim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

GOOD = """words checked = 136 (dc 48 at 0.200 V, tone 64 at 0.250 V 300 Hz, ones 8, zeros 8, alternating 8)
settled words = 15 (ones 5 at 2097152, zeros 5 at 0, alternating 5 at 1048576)
words across segment boundaries = 12, words while the filter fills = 3, both checked against the convolution
words by the segment of their last bit: dc 48, tone 64, ones 8, zeros 8, alternating 8
dc reading = 0.2000 V
failures = 0
decim_tb finished
bench/decim_tb.sv:233: $finish called at 68015625000 (1ps)
"""

RESET_GOOD = """samples = 4822, words after the second reset = 8
words checked = 18 (10 after the first release, 8 after the second reset)
unknown_outputs = 0
reset_failures = 0
decim_reset_tb finished
bench/decim_reset_tb.sv:159: $finish called at 9418828126 (1ps)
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


def test_reset_bench_figures_are_read():
    assert decim.figure(RESET_GOOD, "decim_reset_tb", "unknown_outputs") == 0
    assert decim.figure(RESET_GOOD, "decim_reset_tb", "reset_failures") == 0
    log = RESET_GOOD.replace("reset_failures = 0", "reset_failures = 3")
    assert decim.figure(log, "decim_reset_tb", "reset_failures") == 3
    assert decim.figure(log, "decim_reset_tb", "unknown_outputs") == 0


def test_reset_failures_line_is_required():
    with pytest.raises(decim.RunError):
        decim.figure(RESET_GOOD.replace("reset_failures = 0\n", ""), "decim_reset_tb", "reset_failures")


def test_figure_names_are_unique_and_cover_the_signoff_rows():
    names = [name for _, bench_names in decim.BENCHES for name in bench_names]
    assert len(names) == len(set(names))
    assert ("decim_tb", ["failures"]) in decim.BENCHES
    read = set()
    for path in ("signoff/rufsdm.toml", "signoff/rufsdm.limits.toml"):
        with open(os.path.join(ROOT, path), "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if row["figure"].startswith("decim."):
                    read.add(row["figure"].removeprefix("decim."))
    assert read == {"failures", "unknown_outputs", "reset_failures"}
    assert read == set(names)
