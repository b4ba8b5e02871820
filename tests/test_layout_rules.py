import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
LUB = ROOT / "scripts" / "check_lub.py"
WIDE = ROOT / "scripts" / "check_wide_metal.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def draw(path, boxes):
    """Write a one-cell GDS with boxes given as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for spec, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(script, gds):
    result = subprocess.run([sys.executable, str(script), str(gds)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line)
        if match:
            figures[match.group(1)] = int(match.group(2))
    return result.returncode, figures


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


# LU.b: an N+ area from x = 0 to 1, a tie whose near edge is `gap` um from the N+ area's far edge

@pytest.mark.parametrize("gap, violations", [(19.9, 0), (20.1, 1)])
def test_lub_near_the_limit(tmp_path, gap, violations):
    gds = draw(tmp_path / "lub.gds", [(ACTIV, 0, 0, 1, 1)] + tie(gap, 0))
    code, figures = run(LUB, gds)
    assert figures["lu_b_violations"] == violations
    assert code == (1 if violations else 0)


def test_lub_counts_only_the_far_part_of_a_long_n_plus_area(tmp_path):
    gds = draw(tmp_path / "long.gds", [(ACTIV, 0, 0, 30, 1)] + tie(-2, 0))
    code, figures = run(LUB, gds)
    assert figures["lu_b_violations"] == 1
    assert code == 1


def test_lub_ignores_n_plus_in_a_well_and_needs_a_contacted_tie(tmp_path):
    in_well = [(ACTIV, 0, 0, 1, 1), (NWELL, -0.5, -0.5, 1.5, 1.5)]
    assert run(LUB, draw(tmp_path / "well.gds", in_well))[1]["lu_b_violations"] == 0
    uncontacted = [(ACTIV, 0, 0, 1, 1), (ACTIV, 3, 0, 4, 1), (PSD, 2.9, -0.1, 4.1, 1.1)]
    assert run(LUB, draw(tmp_path / "bare.gds", uncontacted))[1]["lu_b_violations"] == 1


# wide-metal space: a wide line from y = 0 down, a narrow one `space` um above it

def pair(spec, width, space, run_length, narrow=0.3):
    return [(spec, 0, -width, run_length, 0), (spec, 0, space, run_length, space + narrow)]


@pytest.mark.parametrize("boxes, violations", [
    (pair(METAL1, 0.5, 0.22, 5), 0),
    (pair(METAL1, 0.5, 0.21, 5), 1),
    (pair(METAL1, 0.3, 0.19, 5), 0),
    (pair(METAL1, 0.5, 0.20, 0.9), 0),
    (pair(METAL1, 0.5, 0.20, 1.1), 1),
    (pair(METAL3, 0.4, 0.24, 5), 0),
    (pair(METAL3, 0.4, 0.23, 5), 1),
    (pair(METAL3, 0.38, 0.23, 5), 0),
    (pair(METAL3, 10.5, 0.60, 12), 0),
    (pair(METAL3, 10.5, 0.59, 12), 1),
    (pair(METAL3, 9.9, 0.50, 12), 0),
    (pair(METAL3, 10.5, 0.50, 9.5), 0),
    (pair(TOPMETAL2, 5.5, 5.0, 55, narrow=2.0), 0),
    (pair(TOPMETAL2, 5.5, 4.9, 55, narrow=2.0), 1),
    (pair(TOPMETAL2, 5.5, 4.9, 45, narrow=2.0), 0),
])
def test_wide_metal_near_the_limits(tmp_path, boxes, violations):
    code, figures = run(WIDE, draw(tmp_path / "wide.gds", boxes))
    assert figures["wide_metal_violations"] == violations
    assert code == (1 if violations else 0)


def test_wide_metal_ignores_the_narrow_fingers_of_its_own_rail(tmp_path):
    comb = [(METAL1, 0, 0, 10, 0.6)] + [(METAL1, x, -3, x + 0.16, 0) for x in (1.0, 1.4, 1.8)]
    code, figures = run(WIDE, draw(tmp_path / "comb.gds", comb))
    assert figures["wide_metal_violations"] == 0
    assert code == 0


# inputs that can't be judged

@pytest.mark.parametrize("script", [LUB, WIDE])
def test_missing_gds_fails(tmp_path, script):
    code, figures = run(script, tmp_path / "absent.gds")
    assert code == 2
    assert not figures


@pytest.mark.parametrize("script", [LUB, WIDE])
def test_garbled_gds_fails(tmp_path, script):
    garbled = tmp_path / "garbled.gds"
    good = draw(tmp_path / "good.gds", [(METAL1, 0, 0, 1, 1)]).read_bytes()
    garbled.write_bytes(good[:40] + bytes(range(256)) * 4)
    code, figures = run(script, garbled)
    assert code == 2
    assert not figures


# wiring capacitance per net of an extracted netlist

WIRING = ROOT / "scripts" / "net_wiring.py"


def test_wiring_adds_each_capacitor_to_both_of_its_nets(tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text(
        ".subckt ota a b vss\n"
        "X0 a b vss vss sg13_lv_nmos w=1u l=0.13u\n"
        "XC1 a vss cap_cmim w=5u l=5u\n"
        "C0 a b 1e-15\n"
        "C1 a vss 2.5f $ **FLOATING\n"
        "C2 vss b 0.5p\n"
        ".ends\n")
    result = subprocess.run([sys.executable, str(WIRING), str(netlist), "a", "b", "vss"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.split("\n")[:3] == ["a_fF = 3.5", "b_fF = 501.0", "vss_fF = 502.5"]


@pytest.mark.parametrize("text", ["C0 a b 1x\n", "C0 a 1f\n"])
def test_wiring_fails_on_a_garbled_capacitor(tmp_path, text):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(text)
    result = subprocess.run([sys.executable, str(WIRING), str(netlist)], capture_output=True, text=True)
    assert result.returncode == 2


def test_wiring_fails_on_a_missing_netlist_or_net(tmp_path):
    absent = subprocess.run([sys.executable, str(WIRING), str(tmp_path / "absent.spice")],
                            capture_output=True, text=True)
    assert absent.returncode == 2
    netlist = tmp_path / "one.spice"
    netlist.write_text("C0 a b 1f\n")
    unknown = subprocess.run([sys.executable, str(WIRING), str(netlist), "c"], capture_output=True, text=True)
    assert unknown.returncode == 2
