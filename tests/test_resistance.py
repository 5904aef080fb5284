import pytest

from fillband import resistance

SIZES = resistance.read_sizes(resistance.SCRIPT.read_text())

# Poly alone: every other sheet and contact next to nothing
POLY_ONLY = {name: 1e-9 for name in ("li", "m1", "m2", "m3", "m4", "ndc", "pc", "mcon", "via1", "via2", "via3")}
POLY_ONLY["poly"] = 48.2


def test_line_rules():
    assert resistance.finger(12.0, 0.0, 0.0) == pytest.approx(1.0)
    assert resistance.finger(3.0, 0.0, 1e9) == pytest.approx(1.0, rel=1e-6)
    assert resistance.finger(0.0, 4.0, 4.0) == pytest.approx(2.0)
    assert resistance.drawn_off(12.0, 1.0, 0.4999, 0.5001) == pytest.approx(1.0, rel=1e-3)
    assert resistance.drawn_off(3.0, 1.0, 0.9999, 1.0) == pytest.approx(1.0, rel=1e-3)


def test_m1_gate_known_answer():
    # 60 fingers of 4 um at L = 0.15: each end has a 0.075 um neck and 0.2 um of bar at
    # the 0.48 um pitch, so 48.2 * (0.5 + 0.4167) = 44.18 ohm, and the finger 1285.3 ohm.
    sizes = dict(SIZES, rf_finger="4.0", unit_nf="3", m1_units="20", finger_pitch="0.48")
    gates = resistance.gate_ohms(sizes, POLY_ONLY)
    assert gates["M1"] == pytest.approx((44.183 / 2 + 1285.33 / 12) / 60, rel=1e-3)


def test_keys_are_the_core_names():
    assert set(resistance.gate_ohms()) == {"M1", "M2", "M3", "M4", "MRA", "MRB", "MCA", "MCB"}
    assert {"g1", "s1", "x1", "d1", "g3", "s3", "x2", "d3", "sa", "sb", "xa", "xb"} <= set(resistance.wiring_ohms())


def test_replica_source_to_scale():
    wiring = resistance.wiring_ohms()
    scale = float(SIZES["m1_units"]) / float(SIZES["replica_units"])
    assert wiring["sa"] == pytest.approx(wiring["s1"] * scale, rel=0.02)
    assert wiring["sb"] == wiring["sa"]


def test_garbled_size_fails():
    text = resistance.SCRIPT.read_text().replace("set rf_finger 4.0", "set rf_finger four", 1)
    with pytest.raises(ValueError, match="rf_finger"):
        resistance.gate_ohms(resistance.read_sizes(text))


def test_missing_size_fails():
    sizes = dict(SIZES)
    del sizes["channel"]
    with pytest.raises(ValueError, match="channel"):
        resistance.wiring_ohms(sizes)


def test_garbled_technology_fails():
    with pytest.raises(ValueError):
        resistance.read_kit("extract\n style ngspice\n resist (allm1)/metal1 125\nend\n")
