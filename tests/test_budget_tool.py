"""tools/budget.py: device groups, mm_ok and draw keepers on the mixer's own netlists, and the summary."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import budget  # noqa: E402

TOP = "xmix vdd 0 lo_p lo_n ib_mix bp_a bp_b bn_a bn_b g_pos g_neg g_off out_p out_n mixer"
SIZES = {"mirror": 6, "pairs": 32, "switches": 6, "dump": 2, "lo": 8}


def mixer_lines(drop=None):
    lines = budget.logical_lines((ROOT / "circuit/mixer_core.sp").read_text())
    lines += budget.flatten(ROOT / "circuit/mixer.sp", title=False) + [TOP]
    return [line for line in lines if not drop or line.split()[0] != drop]


def test_groups_and_the_rest():
    found = budget.devices(mixer_lines())
    sizes = {g: sum(1 for _, _, gg in found if gg == g) for g in (*SIZES, budget.REST)}
    # the rest: the loads' rppd and cmim, the neutralisation cmim and the six dummies
    assert sizes == {**SIZES, budget.REST: 12}
    assert ("xmix.xcore.xmn", "sg13_lv_nmos", "mirror") in found
    assert ("xmix.xccn", "cap_cmim", "lo") in found
    assert ("xmix.xcore.xqnb8", "npn13g2", "pairs") in found
    assert budget.probe("xmix.xcore.xqpa1", "npn13g2") == "@q.xmix.xcore.xqpa1.qnpn13g2[area]"


@pytest.mark.parametrize("group", list(SIZES))
def test_one_group_on(group):
    lines = mixer_lines()
    out = budget.configure(lines, {group})
    found = budget.devices(lines)
    off = [p.split(".")[-1] for p, _, g in found if g != group]
    on = [p.split(".")[-1] for p, _, g in found if g == group]
    assert len(out) == len(lines) + len(off)
    for i, line in enumerate(out):
        name = line.split()[0]
        if name in off:
            assert line.endswith(" mm_ok=0")
            keeper = out[i + 1].split()
            assert keeper[0] == f"{name}_draw"
            nodes = len(budget.instance(line)[1])
            assert keeper[1:1 + nodes] == ["0"] * nodes and keeper[1 + nodes] == budget.instance(line)[2]
            assert "mm_ok=0" not in keeper
            if keeper[1 + nodes].lower() == "npn13g2":
                assert [w for w in keeper if w.startswith("selft")] == ["selft=0"]
        elif name in on:
            assert "mm_ok" not in line and not out[i + 1].startswith(f"{name}_draw")


def test_all_on_leaves_the_netlist_alone():
    lines = mixer_lines()
    assert budget.configure(lines, budget.CONFIGS["all"]) == lines
    none = budget.configure(lines, set())
    assert sum(line.endswith("mm_ok=0") for line in none) == sum(SIZES.values()) + 12


@pytest.mark.parametrize("name", ["xmn", "xqnb8"])
def test_a_missing_group_member_fails(name):
    with pytest.raises(budget.BudgetError, match=name):
        budget.devices(mixer_lines(drop=name))


def test_an_unknown_kit_device_or_subcircuit_fails():
    with pytest.raises(budget.BudgetError, match="no probe"):
        budget.devices(mixer_lines() + ["xr9 a b 0 rsil w=1u l=1u"])
    with pytest.raises(budget.BudgetError, match="no subcircuit"):
        budget.devices(mixer_lines() + ["xu1 a b nothing_here"])


def test_mm_ok_already_set_fails():
    lines = [line + " mm_ok=1" if line.startswith("xrtp1 ") else line for line in mixer_lines()]
    with pytest.raises(budget.BudgetError, match="mm_ok"):
        budget.configure(lines, {"pairs"})


def sample_file(folder, seed, amp, configs=None):
    place = folder / f"tt_sample_{seed}"
    place.mkdir()
    configs = configs or budget.CONFIGS
    one = {"bench": "core", "corner": "tt", "seed": seed, "draws_compared": 8, "seconds": {c: 1.0 for c in configs},
           "configs": {c: {"window_centre": {"amp": amp.get(c, 0.5)}} for c in configs}}
    (place / "budget.json").write_text(json.dumps(one))


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_summary_of_known_samples(tmp_path, order):
    for seed, amp in zip(order, ({"all": 1.0, "mirror": 1.0, "lo": 0.0}, {"all": -1.0, "mirror": 0.0, "lo": 1.0})):
        sample_file(tmp_path, seed, amp)
    text = budget.summarise([tmp_path], "core")
    # all: +1 and -1, sigma sqrt(2); mirror and lo: 1 and 0, sigma sqrt(1/2), a quarter of the variance each
    assert "| all | 1.414 | 1.000 | 1.00 |" in text
    assert "| mirror | 0.707 | 1.000 | 0.25 |" in text
    assert "| lo | 0.707 | 1.000 | 0.25 |" in text
    assert "| pairs | 0.000 | 0.500 | 0.00 |" in text


def test_summary_with_a_configuration_missing_fails(tmp_path):
    sample_file(tmp_path, 1, {"all": 1.0})
    sample_file(tmp_path, 2, {"all": 2.0}, configs=[c for c in budget.CONFIGS if c != "lo"])
    with pytest.raises(budget.BudgetError, match="lo"):
        budget.summarise([tmp_path], "core")
    with pytest.raises(budget.BudgetError, match="no sample"):
        budget.summarise([tmp_path], "match")
