import re
from pathlib import Path

import pytest

from fillband import rf_resistance, spice

CASE = (Path(__file__).parent / "cases/core_resistance.spice").read_text()
GATE = {"M1": 1.5, "M2": 4.0, "M3": 5.0, "M4": 6.0, "MRA": 3.0, "MRB": 3.0, "MCA": 2.0, "MCB": 2.0}
WIRING = {"g1": 0.25, "s1": 0.125, "x1": 0.5, "d1": 0.75, "g3": 1.0, "s3": 0.2, "x2": 0.3, "d3": 0.4,
          "sa": 0.5, "sb": 0.5, "xa": 2.0, "xb": 2.0, "g2": 0.5, "g4": 0.0}


def resistors(text):
    return {name: (a, b, float(value)) for name, a, b, value in
            re.findall(r"^(rwire_\S+) (\S+) (\S+) (\S+)$", text, re.M)}


def devices(text):
    return {fields[0]: fields[1:5] for fields in (line.split() for line in text.splitlines())
            if fields and fields[0].startswith("X")}


def test_gate_and_wiring_add_in_series_at_each_device():
    text = rf_resistance.with_resistance(CASE, GATE, WIRING)
    found = resistors(text)
    assert found["rwire_g1_m1"] == ("g1_m1", "g1", pytest.approx(1.75))
    assert found["rwire_s1_m1"] == ("s1_m1", "s1", pytest.approx(0.125))
    assert found["rwire_g2_m2"] == ("g2_m2", "g2", pytest.approx(4.5))
    assert found["rwire_g4_m4"] == ("g4_m4", "g4", pytest.approx(6.0))
    assert found["rwire_sb_mrb"] == ("sb_mrb", "sb", pytest.approx(0.5))
    assert found["rwire_vc_mca"] == ("vc_mca", "vc", pytest.approx(2.0))
    # Swapped drain and source both land on the split nodes
    assert devices(text)["X1"] == ["x1_m1", "g1_m1", "s1_m1", "vss"]
    assert devices(text)["X2"] == ["s1_m1", "g1_m1", "x1_m1", "vss"]
    # The cascode stays on xa, so the replica's drain wiring sits between the two
    assert devices(text)["X7"] == ["ra", "vc_mca", "xa", "vss"]
    assert devices(text)["X5"] == ["xa_mra", "vbp_mra", "sa_mra", "vss"]


def test_other_devices_and_cells_are_untouched():
    text = rf_resistance.with_resistance(CASE, GATE, WIRING)
    assert devices(text)["X9"] == ["vc", "vc", "vcm", "vss"]
    assert devices(text)["X10"] == ["x2", "vdd", "x2", "vss"]
    assert "XM5 vdd in out out" in text
    assert len(resistors(text)) == 18


def test_a_missing_device_fails():
    with pytest.raises(spice.SimulationError, match="MRB"):
        rf_resistance.with_resistance(CASE.replace("X6 sb vbm xb", "X6 sb vbp xb"), GATE, WIRING)


def test_a_missing_negative_or_unused_figure_fails():
    with pytest.raises(KeyError):
        rf_resistance.with_resistance(CASE, {k: v for k, v in GATE.items() if k != "M3"}, WIRING)
    with pytest.raises(spice.SimulationError, match="s1"):
        rf_resistance.with_resistance(CASE, GATE, {**WIRING, "s1": -0.1})
    with pytest.raises(spice.SimulationError, match="s1"):
        rf_resistance.with_resistance(CASE, GATE, {**WIRING, "s1": float("nan")})
    with pytest.raises(spice.SimulationError, match="g5"):
        rf_resistance.with_resistance(CASE, GATE, {**WIRING, "g5": 1.0})


def test_a_zero_figure_adds_no_resistor():
    text = rf_resistance.with_resistance(CASE, GATE, {**WIRING, "s1": 0.0})
    assert "rwire_s1_m1" not in text
    assert devices(text)["X1"] == ["x1_m1", "g1_m1", "s1", "vss"]


def test_a_netlist_without_the_core_fails():
    with pytest.raises(spice.SimulationError, match="lna_core"):
        rf_resistance.with_resistance(CASE.replace(".subckt lna_core", ".subckt other"), GATE, WIRING)
