"""Finger merging of an extracted netlist"""

import pytest

from rawtide import fingers

NETLIST = [
    "* integrator_d, extracted by Magic",
    ".subckt cell d g s b",
    "X0 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0",
    "X1 s g d b sg13_lv_nmos ad=3p pd=8u as=0.5p ps=2u w=2u l=0.5u pre_layout=0",
    "X2 d g s b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0",
    "X3 d s cap_cmim l=4u w=4u",
    "Cw0 d s 1.5e-15",
    ".ends cell",
]


def test_fingers_of_one_device_are_summed_with_their_junctions_turned():
    text, devices, count = fingers.merge(NETLIST)
    print("\n".join(text))
    assert (devices, count) == (2, 3)
    merged = next(line for line in text if line.startswith("X0 "))
    fields = dict(field.split("=") for field in merged.split()[6:])
    assert fields["ng"] == "2"
    assert float(fields["w"]) == pytest.approx(4e-6)
    # X1 has drain and source swapped, so its as and ps join X0's ad and pd
    assert float(fields["ad"]) == pytest.approx(1.5e-12)
    assert float(fields["as"]) == pytest.approx(5e-12)
    assert float(fields["pd"]) == pytest.approx(6e-6)
    assert float(fields["ps"]) == pytest.approx(14e-6)
    assert any(line.startswith("X2 ") and "ng=1" in line for line in text)
    assert "X3 d s cap_cmim l=4u w=4u" in text and "Cw0 d s 1.5e-15" in text


def test_garbled_or_already_merged_devices_fail():
    with pytest.raises(ValueError):
        fingers.merge(["X0 d g s b sg13_lv_nmos ad=1q pd=4u as=2p ps=6u w=2u l=0.5u"])
    with pytest.raises(ValueError):
        fingers.merge(["X0 d g s b sg13_lv_nmos ad=1p pd=4u ps=6u w=2u l=0.5u"])
    with pytest.raises(ValueError):
        fingers.merge(["X0 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.5u ng=2"])
