"""Short tests of the logic bench's log reader."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "scripts" / "logic_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CHANNEL_LOG = """full +10 nA: period 1146 clocks, WRAPS 0 (first after release)
full +10 nA: period 1151 clocks, WRAPS 0
logic.checks = 1041
logic.failures = 2
tb/litint_channel_tb.sv:426: $finish called at 17513547875 (1ps)
"""


def test_known_answer():
    assert bench.figure(CHANNEL_LOG, "checks") == 1041
    assert bench.figure(CHANNEL_LOG, "failures") == 2


def test_missing_line_raises():
    with pytest.raises(bench.BenchError, match="no 'logic.x_outputs ='"):
        bench.figure(CHANNEL_LOG, "x_outputs")


def test_duplicated_line_raises():
    with pytest.raises(bench.BenchError, match="2 times"):
        bench.figure(CHANNEL_LOG + "logic.checks = 1041\n", "checks")


@pytest.mark.parametrize("line", ["logic.checks = 10x", "logic.checks = ", "logic.checks 1041",
                                  "logic.checks = -3", "logic.checks = 1.5"])
def test_garbled_value_raises(line):
    with pytest.raises(bench.BenchError, match="unparsed"):
        bench.figure(line + "\n", "checks")


def test_fatal_line_raises():
    with pytest.raises(bench.BenchError, match="FATAL"):
        bench.run_errors("logic.checks = 3\nFATAL: tb.sv:12: watchdog\n")
    bench.run_errors(CHANNEL_LOG)
