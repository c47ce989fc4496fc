import pytest

from nansteer import simlog

TWO_RUNS = """Total iterations = 900
Transient iterations = 880
Transient timepoints = 400
cpu_seconds = 3.2
Total iterations = 1800
Transient iterations = 1760
Transient timepoints = 800
"""


def test_counts_take_the_last_lines():
    assert simlog.counts(TWO_RUNS) == {"iterations": 1800, "time_points": 800}


@pytest.mark.parametrize("text", ["", "Total iterations = 1800\n", "Transient timepoints = 800\n",
                                  "Total iterations = many\nTransient timepoints = 800\n"])
def test_counts_fail_without_both_lines(text):
    with pytest.raises(ValueError):
        simlog.counts(text)


@pytest.mark.parametrize("line", ["Warning: TRANSIENT OP started", "doAnalyses: TRAN:  Timestep too small",
                                  "Error: singular matrix", "Fatal error: out of memory",
                                  "Note: source stepping failed",
                                  "Message: Warning: mismatched XSPICE/co-simulator input counts: 10/0.",
                                  "Instance: adec   Message: d_cosim failed to load simulation binary ivlng.",
                                  "Error: Could not find include file /opt/pdk/missing.spice"])
def test_failures_are_found(line):
    assert simlog.failure(f"Circuit: deck\n{line}\nTotal iterations = 5\n") == line.lower()


def test_harmless_warnings_pass():
    assert simlog.failure("Warning: no error checking of device w\nNo. of Data Rows : 256\n") is None
