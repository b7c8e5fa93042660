# ==============================================================================
# test_decoder_bench.py    Tests of the decoder bench's log parser
# ==============================================================================

from pathlib import Path

import pytest

from benches.decoder_bench import BenchError, Counts, parse_log

CASES = Path(__file__).resolve().parent / "cases"

# Netlist logs of the clean RTL and of the planted compare fault, and the RTL
# log of a copy whose line 0 ignores en, so that it is unknown in reset.
CLEAN = (CASES / "decoder_bench_clean.log").read_text()
FAULT = (CASES / "decoder_bench_fault.log").read_text()
RESET = (CASES / "decoder_bench_reset.log").read_text()


def summary_reversed(text):
    lines = text.splitlines()
    mismatches = [line for line in lines if line.startswith("mismatch: ")]
    summary = [line for line in lines[:-1] if not line.startswith("mismatch: ")]
    return "\n".join(summary[::-1] + mismatches + lines[-1:]) + "\n"


# ------------------------------------------------------------------------------
# Known logs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, counts", [
    (CLEAN, Counts(failures=0, unknown_outputs=0)),
    (FAULT, Counts(failures=1860, unknown_outputs=0)),
    (RESET, Counts(failures=1860, unknown_outputs=2)),
])
def test_known_logs(text, counts):
    assert parse_log(text) == counts


@pytest.mark.parametrize("text", [FAULT, RESET])
def test_summary_order_does_not_matter(text):
    assert parse_log(summary_reversed(text)) == parse_log(text)


# ------------------------------------------------------------------------------
# Missing lines
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line", ["reset_checks = 1", "function_checks = 1984",
                                  "failures = 0", "unknown_outputs = 0", "end of bench"])
def test_missing_line_raises(line):
    assert line + "\n" in CLEAN
    with pytest.raises(BenchError):
        parse_log(CLEAN.replace(line + "\n", ""))


def test_empty_log_raises():
    with pytest.raises(BenchError):
        parse_log("")


# ------------------------------------------------------------------------------
# Garbled lines
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    ("failures = 0",         "failures = 0x"),
    ("failures = 0",         "failures = -1"),
    ("failures = 0",         "failures = 0.5"),
    ("unknown_outputs = 0",  "unknown_outputs ="),
    ("unknown_outputs = 0",  "unknown outputs = 0"),
    ("failures = 0",         "failures = 0\nfailures = 0"),
    ("failures = 0",         "failures = 0\nVCD info: dumpfile decoder.vcd opened for output."),
    ("function_checks = 1984", "function_checks = 1983"),
    ("reset_checks = 1",     "reset_checks = 0"),
    ("end of bench",         "end of bench\nfailures = 0"),
])
def test_garbled_log_raises(old, new):
    with pytest.raises(BenchError):
        parse_log(CLEAN.replace(old, new, 1))


def test_counts_without_mismatch_lines_raise():
    with pytest.raises(BenchError):
        parse_log(CLEAN.replace("failures = 0", "failures = 3"))


def test_mismatch_lines_without_counts_raise():
    shown = FAULT.splitlines()[0]
    with pytest.raises(BenchError):
        parse_log(shown + "\n" + CLEAN)
