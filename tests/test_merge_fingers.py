"""tools/merge_fingers.py: fingers summed side by side, npns split back into the schematic's devices with their names and selft, bad input refused."""

import os
import subprocess
import sys

import pytest

from helpers import case_path

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import merge_fingers  # noqa: E402


def merged(extracted=None, schematic=None):
    x = extracted if extracted is not None else open(case_path("fingers_extracted.spice")).read()
    s = schematic if schematic is not None else open(case_path("fingers_schematic.sp")).read()
    text, devices, fingers = merge_fingers.merged_netlist(x, s, "blk")
    rows = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, *nets_model, = [w for w in line.split() if "=" not in w]
            params = dict(w.split("=", 1) for w in line.split() if "=" in w)
            rows[name] = (nets_model, params)
    return text, rows, devices, fingers


def test_fingers_summed_on_their_own_sides():
    _text, rows, devices, fingers = merged()
    assert (devices, fingers) == (2, 5)
    nets, p = rows["X0"]
    assert nets == ["d", "g", "s", "vss", "sg13_lv_nmos"]
    assert float(p["w"]) == pytest.approx(6e-6)
    assert p["ng"] == "3"
    # X1 is drawn s-to-d: its ad (3p) lies on s, its as (0) on d
    assert float(p["ad"]) == pytest.approx(1e-12 + 0 + 0)
    assert float(p["as"]) == pytest.approx(2e-12 + 3e-12 + 0.5e-12)
    assert float(p["pd"]) == pytest.approx(4e-6)
    assert float(p["ps"]) == pytest.approx(8e-6 + 12e-6)


def test_dummy_merged_and_other_lines_kept():
    text, rows, _d, _f = merged()
    assert float(rows["X3"][1]["w"]) == pytest.approx(2e-6)
    assert rows["X3"][1]["ng"] == "2"
    assert "Cw0 d g 1.5e-15" in text
    assert text.splitlines()[0].startswith(".subckt blk")
    assert text.splitlines()[-1].startswith(".ends")


def test_selft_carried_from_the_schematic():
    _text, rows, _d, _f = merged()
    assert rows["Xq"][1]["selft"] == "0"
    assert rows["Xd1"][1]["selft"] == "1"


def test_numbered_npns_named_by_their_nets():
    text, rows, _d, _f = merged()
    assert rows["Xd1"][0] == ["c", "b", "dmp", "vss", "npn13g2"]
    assert rows["Xd2"][0] == ["c", "b", "dmp", "vss", "npn13g2"]
    assert "X5" not in rows and "X6" not in rows
    assert text.index("Xd1 ") < text.index("Xd2 ") < text.index("Cw0")


def test_npns_on_other_nets_keep_their_own_selft():
    s = open(case_path("fingers_schematic.sp")).read().replace(
        "xq c b e vss npn13G2 Nx=8 selft=0", "xq c b e vss npn13G2 Nx=8 selft=1").replace(
        "xd1 c b dmp vss npn13G2 Nx=8 selft=1", "xd1 c b dmp vss npn13G2 Nx=8 selft=0").replace(
        "xd2 c b dmp vss npn13G2 Nx=8 selft=1", "xd2 c b dmp vss npn13G2 Nx=8 selft=0")
    _text, rows, _d, _f = merged(schematic=s)
    assert (rows["Xq"][1]["selft"], rows["Xd1"][1]["selft"], rows["Xd2"][1]["selft"]) == ("1", "0", "0")


def test_units_extracted_as_one_device_split_back():
    text, rows, _d, _f = merged()
    units = [f"Xu{i}" for i in range(1, 5)]
    for name in units:
        assert rows[name][0] == ["c", "bu", "e", "vss", "npn13g2"]
        assert rows[name][1] == {"nx": "1", "selft": "1"}
    assert "X7" not in rows
    assert [text.index(f"{u} ") for u in units] == sorted(text.index(f"{u} ") for u in units)
    assert text.index("Xu4 ") < text.index("Cw0")


@pytest.mark.parametrize("split", [["nx=2", "nx=2"], ["nx=1", "nx=3"], ["nx=1"] * 4])
def test_units_extracted_in_any_split_give_the_same_devices(split):
    lines = "".join(f"X{70 + i} c bu e vss npn13g2 {n}\n" for i, n in enumerate(split))
    x = open(case_path("fingers_extracted.spice")).read().replace("X7 c bu e vss npn13g2 nx=4\n", lines)
    _text, rows, _d, _f = merged(extracted=x)
    assert sorted(n for n in rows if n.startswith("Xu")) == [f"Xu{i}" for i in range(1, 5)]
    assert all(rows[f"Xu{i}"][1]["nx"] == "1" for i in range(1, 5))
    assert not any(n.startswith("X7") for n in rows)


def test_one_unit_short_fails():
    x = open(case_path("fingers_extracted.spice")).read().replace("bu e vss npn13g2 nx=4", "bu e vss npn13g2 nx=3")
    with pytest.raises(merge_fingers.NetlistError, match="3 emitters"):
        merged(extracted=x)


def test_named_npn_of_another_size_fails():
    x = open(case_path("fingers_extracted.spice")).read().replace("Xq c b e vss npn13g2 nx=8", "Xq c b e vss npn13g2 nx=4")
    with pytest.raises(merge_fingers.NetlistError, match="nx=4"):
        merged(extracted=x)


def test_split_members_that_disagree_fail():
    x = open(case_path("fingers_extracted.spice")).read().replace(
        "X7 c bu e vss npn13g2 nx=4\n", "X7 c bu e vss npn13g2 nx=2\nX8 c bu e vss npn13g2 nx=2 selft=0\n")
    with pytest.raises(merge_fingers.NetlistError, match="not their parameters"):
        merged(extracted=x)


@pytest.mark.parametrize("bad", ["nx=0", "nx=1.5", "nx=four"])
def test_garbled_emitter_count_fails(bad):
    x = open(case_path("fingers_extracted.spice")).read().replace("bu e vss npn13g2 nx=4", f"bu e vss npn13g2 {bad}")
    with pytest.raises(merge_fingers.NetlistError):
        merged(extracted=x)


def test_twins_that_disagree_fail():
    s = open(case_path("fingers_schematic.sp")).read().replace(
        "xd2 c b dmp vss npn13G2 Nx=8 selft=1", "xd2 c b dmp vss npn13G2 Nx=8 selft=0")
    with pytest.raises(merge_fingers.NetlistError, match="cannot be told apart"):
        merged(schematic=s)


def test_schematic_npn_without_selft_fails():
    s = open(case_path("fingers_schematic.sp")).read().replace(
        "xq c b e vss npn13G2 Nx=8 selft=0", "xq c b e vss npn13G2 Nx=8")
    with pytest.raises(merge_fingers.NetlistError, match="without selft"):
        merged(schematic=s)


@pytest.mark.parametrize("old, new", [
    ("X6 c b dmp vss npn13g2 nx=8", "X6 c b e vss npn13g2 nx=8"),     # no device left there
    ("X6 c b dmp vss npn13g2 nx=8\n", ""),                             # xd2 not extracted
    ("Xq c b e vss npn13g2 nx=8", "Xq c e b vss npn13g2 nx=8"),       # named, on other nets
    ("X5 c b dmp vss npn13g2 nx=8", "X5 c b dmp vss npn13g2 nx=8 selft=0"),  # its own selft
])
def test_npns_that_do_not_match_the_schematic_fail(old, new):
    x = open(case_path("fingers_extracted.spice")).read()
    assert old in x
    with pytest.raises(merge_fingers.NetlistError):
        merged(extracted=x.replace(old, new))


def test_new_name_already_taken_fails():
    x = open(case_path("fingers_extracted.spice")).read().replace(
        "Cw0 d g 1.5e-15", "Xd2 vss vss vss vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=3u l=0.13u\nCw0 d g 1.5e-15")
    with pytest.raises(merge_fingers.NetlistError, match="taken"):
        merged(extracted=x)


def test_fingers_of_another_length_stay_apart():
    x = open(case_path("fingers_extracted.spice")).read().replace(
        "X1 s g d vss sg13_lv_nmos ad=3p pd=12u as=0 ps=0 w=2u l=0.13u",
        "X1 s g d vss sg13_lv_nmos ad=3p pd=12u as=0 ps=0 w=2u l=0.15u")
    _text, rows, devices, fingers = merged(extracted=x)
    assert (devices, fingers) == (3, 5)
    assert rows["X0"][1]["ng"] == "2"
    assert rows["X1"][1]["l"] == "0.15u"


@pytest.mark.parametrize("bad", ["ad=1q", "w=", "ad=1p pd=4u junk"])
def test_garbled_parameter_fails(bad):
    x = open(case_path("fingers_extracted.spice")).read().replace("ad=1p pd=4u", bad, 1)
    with pytest.raises(merge_fingers.NetlistError):
        merged(extracted=x)


def test_missing_subckt_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merged(extracted="* nothing here\n")


def test_command_fails_on_a_missing_file(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "merge_fingers.py"),
                        str(tmp_path / "none.spice"), case_path("fingers_schematic.sp"),
                        str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert r.returncode == 1
    assert not (tmp_path / "out.spice").exists()
