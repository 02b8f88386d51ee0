"""measure.match: pairing by predecessor and history, worst pair in every order, signs,
the sign-independent part, the least peak and bandwidth, and every symbol."""

import numpy as np
import pytest

import synth
from helpers import case, case_file, run, write
from measure.envelope import parse_pattern
from measure.match import amp_mismatch_pct, main_lobe, pairs

PATTERN = "x,x,w,+,-,+,-,0,+,-,0,-"
OLD_PATTERN = "x,x,w,+,-,+,-,0,+,0,-"
BENCH_PATTERN = "h,h,w,+,-,+,-,0,+,-,0,-"


def test_pairs_have_mirrored_predecessors_and_like_history():
    assert pairs(parse_pattern(PATTERN)) == [("after_minus", 5, 6), ("after_zero", 8, 11)]
    # the old pattern: the - of slot 4 follows x, w, + (off, on, on) against
    # w, +, - before the + of slot 5, and the after_zero pair differs in slot 7
    assert pairs(parse_pattern(OLD_PATTERN)) == [("after_minus", 5, 6)]
    assert pairs(parse_pattern("x,w,+,-,+,-,0,+,0,-")) == [("after_minus", 4, 5)]
    # the + of slot 2 has no history before the first edge
    assert pairs(parse_pattern("x,w,+,-,-")) == []
    # the + of slot 5 follows x; the - of slot 6 has x among its three slots
    # before it where the + of slot 7 has a +, and the - of slot 3 has not
    assert pairs(parse_pattern("x,w,+,-,x,+,-,+")) == [("after_minus", 7, 3)]
    # history counts x and 0 alike as off
    assert pairs(parse_pattern("x,x,w,0,0,+,-,x,0,-")) == [("after_zero", 5, 9)]


def test_pattern_without_like_history_fails():
    # + after 0 and - after 0, but with on, off before the + against on, on before the -
    pattern = "x,x,w,0,+,+,0,-"
    assert pairs(parse_pattern(pattern)) == []
    code, f, err = run("match", ["--pattern", pattern, case_file("gaussian")])
    assert code == 1 and f == {} and "history" in err


@pytest.mark.parametrize("a, b", [(126.0, 120.0), (120.0, 126.0), (100.0, 110.0), (110.0, 100.0)])
def test_amp_mismatch_is_symmetric_and_relative_to_the_mean(a, b):
    assert amp_mismatch_pct(a, b) == pytest.approx(abs(a - b) / ((a + b) / 2) * 100)
    assert amp_mismatch_pct(a, b) == amp_mismatch_pct(b, a)


def match(name, *keys):
    return run("match", ["--pattern", case(name)["pattern"]] + [case_file(name, k) for k in keys])


@pytest.mark.parametrize("figure, name, tol", [("amp_mismatch_pct", "match_amp_orders", "amp_pct"),
                                               ("centroid_skew_ps", "match_skew_orders", "skew_ps")])
def test_worst_pair_in_every_order(figure, name, tol):
    c = case(name)
    assert c["pattern"] == PATTERN
    want, tol = c["expect"], c["tolerance"][tol]
    suffix = "_amp_pct" if figure == "amp_mismatch_pct" else "_skew_ps"
    for key in c["files"]:
        code, f, err = match(name, key)
        assert code == 0, err
        assert f["symbol_errors"] == 0
        assert f[figure] == pytest.approx(want[key], abs=tol), key
        pair_figures = {n: v for n, v in f.items() if n.startswith("f") and n.endswith(suffix)}
        assert len(pair_figures) == 2 and f[figure] == max(pair_figures.values())
        if key.startswith("worst_"):
            assert f[f"f0_{want[key + '_pair']}{suffix}"] == f[figure]
    # several files: the worst of all, whichever file holds it
    for keys in (("worst_first", list(c["files"])[0]), (list(c["files"])[0], "worst_first")):
        code, f, err = match(name, *keys)
        assert code == 0, err
        assert f[figure] == pytest.approx(max(want[k] for k in keys), abs=tol)
        assert len([n for n in f if n.startswith("f") and n.endswith(suffix)]) == 4


# ---- the sign-independent part ----

@pytest.mark.parametrize("key", ["phase_30", "phase_200"])
def test_common_part_at_two_lo_phases(key):
    c = case("match_common")
    want, tol = c["expect"], c["tolerance"]
    code, f, err = match("match_common", key)
    assert code == 0, err
    assert f["sign_common_pct"] == pytest.approx(want["common_pct"], rel=tol["pct_rel"])
    assert f["sign_common_ns"] == pytest.approx(want["common_ns"], abs=tol["ns"])
    for pair in ("after_minus_p5_m6", "after_zero_p8_m11"):
        assert f[f"f0_{pair}_common_pct"] == pytest.approx(want["common_pct"], rel=tol["pct_rel"])
    # the pulses themselves match: the common part is all there is
    assert f["amp_mismatch_pct"] < 0.1


@pytest.mark.parametrize("key", ["worst_first", "worst_last"])
def test_common_part_worst_pair_in_both_orders(key):
    c = case("match_common")
    want, tol = c["expect"], c["tolerance"]
    code, f, err = match("match_common", key)
    assert code == 0, err
    worst = f"f0_{want[key + '_pair']}_common_pct"
    other = next(n for n in f if n.endswith("_common_pct") and n.startswith("f0_") and n != worst)
    assert f["sign_common_pct"] == f[worst] == pytest.approx(want["common_pct"], rel=tol["pct_rel"])
    assert f[other] == pytest.approx(want["small_pct"], rel=tol["pct_rel"])
    assert f["sign_common_ns"] == pytest.approx(want["common_ns"], abs=tol["ns"])


def test_common_part_worst_over_files_in_both_orders():
    c = case("match_common")
    want, tol = c["expect"], c["tolerance"]
    for keys, worst_file in ((("worst_first", "none"), 0), (("none", "worst_last"), 1)):
        code, f, err = match("match_common", *keys)
        assert code == 0, err
        assert f["sign_common_pct"] == pytest.approx(want["common_pct"], rel=tol["pct_rel"])
        assert max((v, n) for n, v in f.items() if n.endswith("_common_pct") and n.startswith("f"))[1] \
            .startswith(f"f{worst_file}_")


def test_common_part_outside_the_main_lobe_does_not_count():
    c = case("match_common")
    want, tol = c["expect"], c["tolerance"]
    code, f, err = match("match_common", "outside_lobe")
    assert code == 0, err
    # the 15 mV burst at 0.7 ns would read 11 % if it counted
    assert f["sign_common_pct"] == pytest.approx(want["common_pct"], rel=tol["pct_rel"])
    assert f["sign_common_ns"] == pytest.approx(want["common_ns"], abs=tol["ns"])
    code, f, err = match("match_common", "none")
    assert code == 0, err
    assert f["sign_common_pct"] < want["none_max_pct"]


def test_amplitude_mismatch_alone_is_half_common():
    # e+ = 1.05 g, e- = -g: c = 0.025 g, against a mean peak of 1.025 g
    c = case("match_amp_orders")
    for key in c["files"]:
        code, f, err = match("match_amp_orders", key)
        assert code == 0, err
        for pair in ("after_minus_p5_m6", "after_zero_p8_m11"):
            assert f[f"f0_{pair}_common_pct"] == pytest.approx(f[f"f0_{pair}_amp_pct"] / 2, abs=0.01)


@pytest.mark.parametrize("flip", [False, True])
def test_main_lobe_is_contiguous_around_the_peak(flip):
    level = np.array([0.0, 0.5, 0.2, 0.05, 0.3, 1.0, 0.4, 0.1, 0.09, 0.6])
    if flip:
        level = level[::-1]
    lobe = main_lobe(level)
    assert list(level[lobe]) == ([0.3, 1.0, 0.4, 0.1] if not flip else [0.1, 0.4, 1.0, 0.3])
    # a lobe that runs to either end of the span stops there
    assert main_lobe(np.array([1.0, 0.5, 0.01])) == slice(0, 2)
    assert main_lobe(np.array([0.01, 0.5, 1.0])) == slice(1, 3)


def test_case_main_lobe_holds_the_common_part_and_not_the_burst():
    want = case("match_common")["expect"]
    start, stop = want["lobe_ns"]
    assert start < want["common_ns"] < stop and 0.7 + 4 * 0.12 < start


# ---- the least peak ----

@pytest.mark.parametrize("key", ["worst_first", "worst_last"])
def test_least_peak_in_a_pair_in_both_orders(key):
    c = case("match_amp_orders")
    code, f, err = match("match_amp_orders", key)
    assert code == 0, err
    assert f["peak_min_mv"] == pytest.approx(c["expect"]["peak_min_mv"][key], rel=c["tolerance"]["peak_rel"])


def test_least_peak_over_unpaired_slots_and_files_in_both_orders():
    c = case("match_peak_orders")
    want, tol = c["expect"]["peak_min_mv"], c["tolerance"]["peak_rel"]
    for keys in (("low_early",), ("low_late",), ("low_early", "low_late"), ("low_late", "low_early")):
        code, f, err = match("match_peak_orders", *keys)
        assert code == 0, err
        assert f["peak_min_mv"] == pytest.approx(want, rel=tol), keys
    code, f, err = match("match_amp_orders", "plus_low")
    assert f["peak_min_mv"] == pytest.approx(c["expect"]["peak_min_mv"] * 114 / 96, rel=tol)


# ---- errors ----

def test_paired_pulse_read_with_the_wrong_sign_fails():
    c = case("match_amp_orders")
    sig = dict(c["files"]["plus_high"])
    sig["pulses"] = [dict(p, sign=1) if p["slot"] == 11 else p for p in sig["pulses"]]
    code, f, err = run("match", ["--pattern", PATTERN, case_file("match_amp_orders", "plus_high"),
                                 write(synth.signal(sig), "match_wrong_sign.wrdata")])
    assert code == 1 and f == {"symbol_errors": 1} and "file 1 slot 11" in err


def test_missing_paired_pulse_fails():
    c = case("match_amp_orders")
    sig = dict(c["files"]["plus_low"])
    sig["pulses"] = [p for p in sig["pulses"] if p["slot"] != 5]
    code, f, err = run("match", ["--pattern", PATTERN, write(synth.signal(sig), "match_missing.wrdata")])
    assert code == 1 and f == {"symbol_errors": 1} and "slot 5" in err and "under half" in err


def test_unpaired_error_is_counted_and_figures_still_printed():
    c = case("match_amp_orders")
    sig = dict(c["files"]["plus_low"])
    sig["pulses"] = [dict(p, sign=-1) if p["slot"] == 3 else p for p in sig["pulses"]]   # slot 3 is unpaired
    code, f, err = run("match", ["--pattern", PATTERN, write(synth.signal(sig), "match_unpaired.wrdata")])
    assert code == 0, err
    assert f["symbol_errors"] == 1
    assert f["amp_mismatch_pct"] == pytest.approx(c["expect"]["plus_low"], abs=c["tolerance"]["amp_pct"])


@pytest.mark.parametrize("bad", ["garbled.wrdata", "truncated.wrdata", "no_such_file.wrdata"])
def test_garbled_or_truncated_file_fails_with_no_figure(bad):
    from helpers import case_path
    good = case_file("match_common", "phase_30")
    for files in ([case_path(bad)], [good, case_path(bad)]):
        code, f, err = run("match", ["--pattern", PATTERN] + files)
        assert code == 1 and f == {}, (bad, err)


def test_file_cut_inside_a_pair_fails_with_no_figure():
    c = case("match_common")
    sig = dict(c["files"]["phase_30"], slots=10, tail_ns=2.0)     # ends 2 ns into slot 10
    sig["pulses"] = [p for p in sig["pulses"] if p["slot"] < 10]
    code, f, err = run("match", ["--pattern", PATTERN, write(synth.signal(sig), "match_short.wrdata")])
    assert code == 1 and f == {}, err


def test_pattern_without_pairs_fails():
    code, f, err = run("match", ["--pattern", "x,w,+,-", case_file("gaussian")])
    assert code == 1 and f == {} and "no + and -" in err


def test_heating_slots_count_as_pulses_sent_and_are_not_read():
    # the benches' pattern: the two h slots are on, so the - of slot 4 has the
    # history of the + of slot 5, as the - of slot 6 has
    assert pairs(parse_pattern("h,h,w,+,-,+,-,0,+,-,0,-")) == [
        ("after_minus", 5, 4), ("after_minus", 5, 6), ("after_zero", 8, 11)]
    # an h before a + is a + predecessor
    assert pairs(parse_pattern("w,+,-,-,h,+")) == [("after_plus", 5, 3)]


# ---- every symbol, paired or not ----

def test_bench_pattern_leaves_slots_3_and_9_unpaired():
    c = case("match_symbols")
    assert c["pattern"] == BENCH_PATTERN
    tokens = parse_pattern(BENCH_PATTERN)
    paired = {k for _, kp, km in pairs(tokens) for k in (kp, km)}
    judged = {k for k, tok in enumerate(tokens) if tok in "+-"}
    assert sorted(judged - paired) == c["expect"]["unpaired"]


@pytest.mark.parametrize("key", ["flip_3", "miss_3", "flip_9", "miss_9"])
def test_unpaired_slot_flipped_or_missing_is_one_error_with_every_figure(key):
    c = case("match_symbols")
    want, tol = c["expect"], c["tolerance"]
    code, sound, err = match("match_symbols", "sound")
    assert code == 0 and sound["symbol_errors"] == 0, err
    code, f, err = match("match_symbols", key)
    assert code == want["exit"][key] == 0, err
    assert f["symbol_errors"] == want["symbol_errors"][key] == 1
    assert f"file 0 slot {want['bad_slot'][key]} " in err
    assert set(f) == set(sound)
    assert f["amp_mismatch_pct"] == pytest.approx(want["amp_mismatch_pct"], abs=tol["amp_pct"])
    # the pairs are the sound file's; a missing pulse takes the least peak
    # down to its empty slot, and its bandwidth is a tail's, far wider
    for name in sound:
        if name == "symbol_errors" or (key.startswith("miss") and name == "peak_min_mv"):
            continue
        assert f[name] == pytest.approx(sound[name], rel=tol["same_rel"]), name
    if key.startswith("miss"):
        assert f["peak_min_mv"] < 0.01 * sound["peak_min_mv"]


def test_symbol_errors_add_up_over_files_in_both_orders():
    for keys in (("flip_9", "miss_3", "sound"), ("sound", "miss_3", "flip_9")):
        code, f, err = match("match_symbols", *keys)
        assert code == 0, err
        assert f["symbol_errors"] == 2
        assert len([n for n in f if n.endswith("_bw10_min_mhz")]) == 3


def test_paired_slot_of_the_bench_pattern_flipped_fails():
    # the - of slot 4 is paired only because the h slots count as on
    c = case("match_symbols")
    for keys, index in ((("flip_4",), 0), (("flip_9", "flip_4"), 1)):
        code, f, err = match("match_symbols", *keys)
        assert code == c["expect"]["exit"]["flip_4"] == 1
        assert f == {"symbol_errors": len(keys)} and f"file {index} slot 4 " in err


# ---- the least bandwidth ----

def test_bw10_of_gaussians_of_known_sigma():
    c = case("match_bw10")
    want, tol = c["expect"]["bw10_min_mhz"]["sigma_066"], c["tolerance"]["bw10_rel"]
    code, f, err = match("match_bw10", "sigma_066")
    assert code == 0, err
    assert f["bw10_min_mhz"] == f["f0_bw10_min_mhz"] == pytest.approx(want, rel=tol)
    # the boxcar's 0.6 % is resolved: the bare Gaussian's width is not met
    assert f["bw10_min_mhz"] != pytest.approx(c["expect"]["gauss_066_mhz"], rel=tol)


@pytest.mark.parametrize("keys", [("wide_early",), ("wide_late",), ("wide_early", "wide_late"),
                                  ("wide_late", "wide_early"), ("sigma_066", "wide_late"),
                                  ("wide_late", "sigma_066")])
def test_least_bw10_over_slots_and_files_in_both_orders(keys):
    c = case("match_bw10")
    want, tol = c["expect"]["bw10_min_mhz"], c["tolerance"]["bw10_rel"]
    code, f, err = match("match_bw10", *keys)
    assert code == 0, err
    assert f["bw10_min_mhz"] == pytest.approx(min(want[k] for k in keys), rel=tol)
    for i, key in enumerate(keys):
        assert f[f"f{i}_bw10_min_mhz"] == pytest.approx(want[key], rel=tol)
    assert f"f{len(keys)}_bw10_min_mhz" not in f
    # wide_late's warm-up pulse is wider still and is not judged
    if "wide_late" in keys:
        assert f[f"f{keys.index('wide_late')}_bw10_min_mhz"] > 1.1 * c["expect"]["warm_up_mhz"]


@pytest.mark.parametrize("key", ["sigma_066", "wide_early", "wide_late"])
def test_bw10_is_read_as_measure_pulse_reads_it(key):
    code, f, err = match("match_bw10", key)
    assert code == 0, err
    code, p, err = run("pulse", ["--pattern", BENCH_PATTERN, case_file("match_bw10", key)])
    assert code == 0, err
    assert f["bw10_min_mhz"] == p["bw10_mhz"] == min(v for n, v in p.items() if n.endswith("_bw10_mhz")
                                                     and n.startswith("p"))
