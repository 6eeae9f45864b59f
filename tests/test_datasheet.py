import hashlib
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import datasheet as ds  # noqa: E402

HEAD = "row,where,value,unit,netlist\n"
RON_ABOUT = ("Switch on-resistance, X to OP and X to ON, gate at VDD, nodes at 0.6 V, worse switch "
             "and direction")


# WORST AND TYPICAL

@pytest.mark.parametrize("values", [[("a", 1.0), ("b", 3.0)], [("b", 3.0), ("a", 1.0)]])
def test_worst_of_a_max_row_is_the_largest(values):
    assert ds.worst(values, None, 5.0) == ("b", 3.0)


@pytest.mark.parametrize("values", [[("a", 60.0), ("b", 50.0)], [("b", 50.0), ("a", 60.0)]])
def test_worst_of_a_min_row_is_the_smallest(values):
    assert ds.worst(values, 45.0, None) == ("b", 50.0)


@pytest.mark.parametrize("values", [[("a", 2.5), ("b", -2.9)], [("b", -2.9), ("a", 2.5)]])
def test_worst_of_a_window_is_nearest_a_bound(values):
    assert ds.worst(values, -3.0, 3.0) == ("b", -2.9)


def test_worst_outside_the_limit_beats_inside():
    assert ds.worst([("a", 4.0), ("b", 7.0)], None, 6.0) == ("b", 7.0)


def test_worst_of_nothing_fails():
    with pytest.raises(ds.DatasheetError):
        ds.worst([], None, 1.0)
    with pytest.raises(ds.DatasheetError):
        ds.worst([("a", 1.0)], None, None)


def test_typical_names_each_temperature():
    vals = [("tt temp=-40", 1.5), ("tt temp=85", 2.5), ("ss_cold temp=-40", 9.0)]
    assert ds.typical(vals) == "1.5 (temp=-40), 2.5 (temp=85)"
    assert ds.typical([("tt", 0.4989), ("ff_hot", 0.51)]) == "0.4989"


def test_run_folders_read_as_the_values_file_writes_them():
    assert ds.run_where("ss_cold_temp_-40") == "ss_cold temp=-40"
    assert ds.run_where("ff_hot_sample_7") == "ff_hot sample 7"
    assert ds.run_where("tt") == "tt"


# INPUT FILES

def test_values_known_answer(tmp_path):
    f = tmp_path / "values.csv"
    f.write_text(HEAD + "ron,tt,23.5,ohm,layout\nron,ss_cold,34.25,ohm,layout\n"
                 'opamp_offset,"tt, sigma of 8 samples",0.101,mV,schematic\n')
    v = ds.read_values(str(f))
    assert v["ron"] == [("tt", 23.5, "ohm"), ("ss_cold", 34.25, "ohm")]
    assert v["opamp_offset"][0][0] == "tt, sigma of 8 samples"


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\nron,tt,1\n",
    HEAD + "ron,tt,abc,ohm,layout\n",
    HEAD + "ron,tt,nan,ohm,layout\n",
    HEAD + "ron,tt,1.0,ohm\n",
])
def test_garbled_values_fail(tmp_path, text):
    f = tmp_path / "values.csv"
    f.write_text(text)
    with pytest.raises(ds.DatasheetError):
        ds.read_values(str(f))


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(ds.DatasheetError):
        ds.read_values(str(tmp_path / "values.csv"))
    with pytest.raises(ds.DatasheetError):
        ds.read_table(str(tmp_path / "table.md"))
    with pytest.raises(ds.DatasheetError):
        ds.read_report(str(tmp_path / "report.json"))
    (tmp_path / "table.md").write_text("| Row | Limit |\n|---|---|\n| x | y |\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_table(str(tmp_path / "table.md"))


# A RUN FOLDER

def fake_run(tmp_path, values, listed_worst):
    spec = tmp_path / "mixsw" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(HEAD + "".join(f"ron,{w},{v},ohm,layout\n" for w, v in values))
    (spec / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n"
        f"| {RON_ABOUT} | at most 40 | {listed_worst} | ohm | x | 1 | 2 | met |\n")
    (tmp_path / "mixsw" / "report.json").write_text(json.dumps(
        {"verdict": "PASS", "version": "1.6c", "inputs": {}, "checks": {"spec": {"items": []}}}))


def test_rows_of_a_run(tmp_path):
    fake_run(tmp_path, [("tt", 23.7), ("ss_cold", 34.2), ("ff_hot", 21.0)], "34.2")
    rows, report = ds.figure_rows("mixsw", str(tmp_path), {})
    assert report["verdict"] == "PASS"
    (row,) = rows
    assert (row["worst"], row["where"], row["typical"]) == (34.2, "ss_cold", "23.7")
    assert row["source"] == "extracted" and row["status"] == "met" and not row["pending"]


def test_a_worst_that_the_table_does_not_give_fails(tmp_path):
    fake_run(tmp_path, [("tt", 23.7), ("ss_cold", 34.2)], "23.7")
    with pytest.raises(ds.DatasheetError):
        ds.figure_rows("mixsw", str(tmp_path), {})


def test_a_row_the_configuration_lacks_fails(tmp_path):
    fake_run(tmp_path, [("tt", 23.7)], "23.7")
    with open(tmp_path / "mixsw" / "spec" / "values.csv", "a") as fh:
        fh.write("gain,tt,3,dB,layout\n")
    with pytest.raises(ds.DatasheetError):
        ds.figure_rows("mixsw", str(tmp_path), {})


def test_pending_rows_are_marked(tmp_path):
    fake_run(tmp_path, [("tt", 23.7)], "23.7")
    rows, _ = ds.figure_rows("mixsw", str(tmp_path), {"mixsw:spec:ron": "why"})
    assert rows[0]["pending"]


# PINS AND COMMIT

def test_pin_table_follows_the_top_cell(tmp_path):
    assert ds.ports(os.path.join(ROOT, "cells", "deveddy.spice"))[:3] == ["VDD", "VSS", "IBIAS"]
    f = tmp_path / "top.spice"
    f.write_text(".subckt deveddy " + " ".join(ds.PINS) + " TEST\n.ends\n")
    with pytest.raises(ds.DatasheetError):
        ds.ports(str(f))


def test_commit_check(tmp_path):
    git = subprocess.run(["git", "-C", ROOT, "show", "HEAD:cells/mixsw.spice"], capture_output=True)
    if git.returncode != 0:
        pytest.fail("no git history to check a commit against")
    good = {"inputs": {"benches/../cells/mixsw.spice": hashlib.sha256(git.stdout).hexdigest(),
                       "build/gds/mixsw.gds": "0" * 64}}
    assert ds.verify_commit(good, "HEAD") == (1, 1)
    bad = {"inputs": {"cells/mixsw.spice": "0" * 64}}
    with pytest.raises(ds.DatasheetError):
        ds.verify_commit(bad, "HEAD")


# SEEDED RUNS

def test_seeded_residual_reads_each_run(tmp_path):
    base = tmp_path / "deveddy" / "spec" / "residual"
    for folder, text in (("tt_sample_1", "residual_c0_signed_pct = -0.68\nresidual_c8_signed_pct = "
                                         "-0.185\n"),
                         ("tt_sample_4", "meas.post residual: ratio not settled: halves differ\n"),
                         ("ff_hot_sample_7", "residual_c0_signed_pct = -23.7487\n"
                                             "residual_c8_signed_pct = -3.979\n")):
        (base / folder).mkdir(parents=True)
        (base / folder / "post.log").write_text(text)
    seeds = ds.residual_seeds(str(tmp_path))
    assert seeds["tt"][0] == {1: "-0.68", 4: "not settled"}
    assert seeds["tt"][8] == {1: "-0.185", 4: ""}
    assert seeds["ff_hot"][0][7] == "-23.75"
