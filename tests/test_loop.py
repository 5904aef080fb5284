import pytest

from fillband import loop, spice

NETLIST = """* bias_ref
.subckt bias_ref idac rext vdd vss
XMIA oa d t vss sky130_fd_pr__nfet_01v8 L=0.5 W=8
XMXG pin_gate ota_out ceiling vss sky130_fd_pr__nfet_01v8 L=4 W=22
XMPR d ob vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10
.ends
"""


def test_opened_gate_moves_to_a_new_port():
    text = loop.opened_reference(NETLIST, "xmxg", "ota_out", "bias_ref_sink_open",
                                 extra=["cgate_replica ota_out vss {cgate}"])
    lines = text.splitlines()
    assert lines[0] == ".subckt bias_ref_sink_open idac rext vdd vss ota_out ota_out_open"
    assert "XMXG pin_gate ota_out_open ceiling vss sky130_fd_pr__nfet_01v8 L=4 W=22" in lines
    # the other devices keep their gates, and the replica sits inside the subcircuit
    assert "XMIA oa d t vss sky130_fd_pr__nfet_01v8 L=0.5 W=8" in lines
    assert lines[-2:] == ["cgate_replica ota_out vss {cgate}", ".ends bias_ref_sink_open"]


def test_gate_on_another_net_fails():
    with pytest.raises(spice.SimulationError, match="not on d"):
        loop.opened_reference(NETLIST, "xmpr", "d", "bias_ref_open")


def test_missing_device_or_cell_fails():
    with pytest.raises(spice.SimulationError, match="found 0 devices"):
        loop.opened_reference(NETLIST, "xmxb", "tap", "bias_ref_open")
    with pytest.raises(spice.SimulationError, match="no subcircuit"):
        loop.opened_reference(NETLIST.replace("bias_ref", "bias_dac"), "xmia", "d", "bias_ref_open")
