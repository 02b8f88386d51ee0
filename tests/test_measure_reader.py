"""read_wrdata and the commands on missing, garbled, truncated and short input."""

import json
import os
import subprocess
import sys

import numpy as np
import pytest

import synth
from helpers import case, case_file, case_path, run, write
from measure import MeasureError
from measure.wrdata import read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MANIFEST = json.load(open(case_path("wrdata_files.json")))["files"]


def test_well_formed_file_reads_every_column_and_row():
    data = read_wrdata(case_path("well_formed.wrdata"))
    want = MANIFEST["well_formed.wrdata"]
    assert list(data) == want["columns"]
    assert all(v.size == want["rows"] for v in data.values())
    assert data["time"][1] == pytest.approx(0.5e-9)
    assert data["prf_clk"][2] == pytest.approx(1.2)
    assert data["rf_out"][3] == pytest.approx(0.1 * np.sin(1.5))


@pytest.mark.parametrize("name", ["garbled.wrdata", "truncated.wrdata"])
def test_garbled_and_truncated_files_raise(name):
    with pytest.raises(MeasureError, match=MANIFEST[name]["error"]):
        read_wrdata(case_path(name))


def test_missing_file_raises():
    with pytest.raises(OSError):
        read_wrdata(case_path("no_such_file.wrdata"))


@pytest.mark.parametrize("text, why", [
    ("", "empty"),
    (" time rf_out\n 0 1\n 1e-12 nan\n", "non-finite"),
    (" time rf_out\n 0 1\n 1e-12 inf\n", "non-finite"),
    (" time rf_out\n 2e-12 1\n 1e-12 1\n", "backwards"),
    (" rf_out time\n 0 1\n 1 2\n", "header"),
    (" time rf_out rf_out\n 0 1 1\n 1 2 2\n", "repeated"),
    (" time rf_out\n 0 1\n", "fewer than two"),
    (" time rf_out\n 0 1\n 1e-12 1 2\n", "fields"),
])
def test_bad_content_raises(tmp_path, text, why):
    p = tmp_path / "bad.wrdata"
    p.write_text(text)
    with pytest.raises(MeasureError, match=why):
        read_wrdata(str(p))


PULSE = ["--pattern", "x,w,+,-"]


@pytest.mark.parametrize("module, argv, why", [
    ("pulse", PULSE + [case_path("no_such_file.wrdata")], "No such file"),
    ("pulse", PULSE + [case_path("garbled.wrdata")], "garbled"),
    ("pulse", PULSE + [case_path("truncated.wrdata")], "truncated"),
    ("pulse", PULSE + [case_path("missing_column.wrdata")], "missing column 'prf_clk'"),
    ("match", ["--pattern", "x,x,w,+,-,+,-"] + [case_path("missing_column.wrdata")], "missing column 'prf_clk'"),
    ("stress", PULSE + [case_path("garbled.wrdata")], "garbled"),
    ("lo_off", [case_path("garbled.wrdata")], "garbled"),
    ("lo_off", [case_path("no_such_file.wrdata")], "No such file"),
])
def test_commands_fail_on_bad_input(module, argv, why):
    code, figures, err = run(module, argv)
    assert code != 0 and figures == {} and why in err


def test_v_rf_out_column_is_not_taken_for_rf_out(tmp_path):
    cols = synth.signal(case("gaussian")["signal"])
    cols["v(rf_out)"] = cols.pop("rf_out")
    code, figures, err = run("pulse", PULSE + [write(cols, "v_rf_out.wrdata")])
    assert code == 1 and figures == {} and "write the vector as 'rf_out'" in err


def test_too_few_edges_fails():
    # the gaussian case's file has 5 rising edges; 6 tokens need 6
    code, figures, err = run("pulse", ["--pattern", "x,w,+,-,+,-", case_file("gaussian")])
    assert code == 1 and figures == {} and "5 rising edges for 6 pattern tokens" in err


def test_last_slot_must_fit_inside_the_data():
    # cut the file 3 ns into its fourth slot: 4 edges, the last slot does not fit
    cols = synth.signal(case("gaussian")["signal"])
    keep = cols["time"] < 28e-9
    code, figures, err = run("pulse", PULSE + [write({k: v[keep] for k, v in cols.items()}, "cut.wrdata")])
    assert code == 1 and figures == {} and "slot 3" in err and "does not fit" in err


def test_flat_clock_fails():
    cols = synth.signal(case("gaussian")["signal"])
    cols["prf_clk"] = np.full_like(cols["time"], 1.2)
    code, figures, err = run("pulse", PULSE + [write(cols, "flat_clock.wrdata")])
    assert code == 1 and figures == {} and "no edges" in err


@pytest.mark.parametrize("pattern, why", [("x,+,-,+", "warm-up"), ("x,w,w,+", "warm-up"),
                                          ("x,w,+,y", "unknown token"), ("x,w,0,0", "no judged")])
def test_bad_pattern_fails(pattern, why):
    code, figures, err = run("pulse", ["--pattern", pattern, case_file("gaussian")])
    assert code == 1 and figures == {} and why in err


def test_exit_status_of_a_real_process():
    """The module entry points return their status to the shell."""
    bad = subprocess.run([sys.executable, "-m", "measure.pulse", "--pattern", "x,w,+",
                          case_path("garbled.wrdata")], cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1 and bad.stdout == "" and "garbled" in bad.stderr
    good = subprocess.run([sys.executable, "-m", "measure.pulse", "--pattern", "x,w,+,-",
                           case_file("gaussian")], cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0 and "symbol_errors = 0" in good.stdout.splitlines()
