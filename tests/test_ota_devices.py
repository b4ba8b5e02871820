import pytest

from benches.macro import BenchError, ota_devices

SCHEMATIC = """* two transistors, a resistor and a subcircuit of our own
.subckt ota inp outp tail vbn vdd vss
XM1 outp inp tail vdd sg13_lv_pmos w=20u l=0.2u ng=2
XM3 outp vbn vss vss sg13_lv_nmos w=10u l=2.5u
XR1 outp tail vss rppd w=1u l=3.7u
XB1 outp inp vss stage
.ends ota
.subckt stage out in vss
XMA out in mid vss sg13_lv_nmos w=5u l=0.15u
XMB mid in vss vss sg13_lv_nmos w=5u l=0.15u
.ends stage
"""

EXTRACTED = """* ota, extracted
.subckt ota inp outp tail vbn vdd vss
X0 outp inp tail vdd sg13_lv_pmos w=10u l=0.2u
X1 tail inp outp vdd sg13_lv_pmos w=10u l=0.2u
X2 outp vbn vss vss sg13_lv_nmos w=10u l=2.5u
X3 vss vss vss vss sg13_lv_nmos w=10u l=2.5u
X4 tail outp vss rppd l=3.7u w=1u b=0
X5 outp inp xb1_mid vss sg13_lv_nmos w=5u l=0.15u
X6 xb1_mid inp
+ vss vss sg13_lv_nmos w=5u l=0.15u
.ends
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_fingers_of_a_drawn_device_map_to_its_schematic_name(tmp_path):
    schematic = write(tmp_path, "schematic.spice", SCHEMATIC)
    found = ota_devices(write(tmp_path, "extracted.spice", EXTRACTED), schematic)
    # X1 has drain and source the other way round, X3 is a dummy
    assert found == {"xm1": ["x0", "x1"], "xm3": ["x2"], "xr1": ["x4"], "xb1.xma": ["x5"], "xb1.xmb": ["x6"]}


def test_a_schematic_netlist_maps_to_itself(tmp_path):
    schematic = write(tmp_path, "schematic.spice", SCHEMATIC)
    found = ota_devices(schematic, schematic)
    assert found == {name: [name] for name in ["xm1", "xm3", "xr1", "xb1.xma", "xb1.xmb"]}


def test_a_missing_device_fails(tmp_path):
    schematic = write(tmp_path, "schematic.spice", SCHEMATIC)
    extracted = write(tmp_path, "extracted.spice", EXTRACTED.replace("X2 outp vbn vss vss", "X2 outp vss vss vss"))
    with pytest.raises(BenchError, match="matches no schematic device"):
        ota_devices(extracted, schematic)
    extracted = write(tmp_path, "extracted.spice", EXTRACTED.replace("X2 outp vbn vss vss", "* X2"))
    with pytest.raises(BenchError, match="lacks xm3"):
        ota_devices(extracted, schematic)


def test_a_longer_finger_is_another_device(tmp_path):
    schematic = write(tmp_path, "schematic.spice", SCHEMATIC)
    extracted = write(tmp_path, "extracted.spice", EXTRACTED.replace("X0 outp inp tail vdd sg13_lv_pmos w=10u l=0.2u",
                                                                     "X0 outp inp tail vdd sg13_lv_pmos w=10u l=0.4u"))
    with pytest.raises(BenchError, match="x0 of the simulated OTA"):
        ota_devices(extracted, schematic)


def test_twin_schematic_devices_and_a_missing_cell_fail(tmp_path):
    twins = write(tmp_path, "twins.spice", SCHEMATIC.replace("XM3 outp vbn", "XM4 outp inp tail vdd sg13_lv_pmos w=20u l=0.2u\nXM3 outp vbn"))
    with pytest.raises(BenchError, match="cannot be told apart"):
        ota_devices(twins, twins)
    with pytest.raises(BenchError, match="no subcircuit ota"):
        ota_devices(write(tmp_path, "empty.spice", "* nothing\n"), write(tmp_path, "schematic.spice", SCHEMATIC))
