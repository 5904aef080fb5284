import shutil

import pytest

from fillband import logic

NAMES = ("failures", "unknown_outputs")


# READING THE COUNTS

def test_counts_read_from_testbench_output():
    text = "FAIL at 10 ns: chop\nfailures = 3\nunknown_outputs = 0\nsar_cal_tb.sv:1: $finish called at 5 (1ps)\n"
    assert logic.counts(text, NAMES) == {"failures": 3, "unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    "unknown_outputs = 0\n",
    "failures = \nunknown_outputs = 0\n",
    "failures = x\nunknown_outputs = 0\n",
    "failures = -1\nunknown_outputs = 0\n",
    "failures = 2 of 3\nunknown_outputs = 0\n",
    "failures = 0\nfailures = 0\nunknown_outputs = 0\n",
    "",
])
def test_garbled_or_missing_count_raises(text):
    with pytest.raises(logic.LogicError):
        logic.counts(text, NAMES)


# COMPILING AND RUNNING

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


@needs_icarus
def test_compile_error_raises(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin $display(\"failures = 0\") end endmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog"):
        logic.simulate(tmp_path, "broken", [source])


@needs_icarus
def test_run_without_finish_raises(tmp_path):
    source = tmp_path / "silent.sv"
    source.write_text("module silent; initial $display(\"failures = 0\"); endmodule\n")
    with pytest.raises(logic.LogicError, match="finish"):
        logic.simulate(tmp_path, "silent", [source])


@needs_icarus
def test_testbenches_pass_on_the_rtl(tmp_path):
    assert logic.measure(tmp_path) == {"failures": 0, "unknown_outputs": 0}
