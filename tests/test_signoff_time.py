import os
from pathlib import Path

import pytest

from report import signoff_time

CASES = Path(__file__).resolve().parent / "cases"
CELLS = ["CP3L_X1", "CSP3L_X1", "CSP3L_PG_X1"]


def tool_run(folder, relative, start, end):
    log = folder / relative
    log.parent.mkdir(parents=True, exist_ok=True)
    command = log.with_name(log.name + ".cmd")
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def library(folder):
    tool_run(folder, "cells/CP3L_X1/netgen.log", 1000, 1004)
    tool_run(folder, "models/CP3L_X1/tt/arcs1-0.log", 1000, 1100)
    tool_run(folder, "spec/versus_dfrbp_cp3l_x1/tt/run.log", 1000, 1030)
    tool_run(folder, "spec/keeper_hold_csp3l_x1/ss/run.log", 1000, 1020)
    tool_run(folder, "spec/shared_fanout_csp3l_pg_x1/tt/run.log", 1000, 1050)
    tool_run(folder, "faults/open_keeper/run/cells/CP3L_X1/extract.log", 1000, 1007)
    tool_run(folder, "drc/front.log", 1000, 1009)


def test_each_run_counts_once_under_its_cell(tmp_path):
    library(tmp_path)
    totals = signoff_time.tally(tmp_path, CELLS)
    assert totals["CP3L_X1"] == [134.0, 3]
    assert totals["CSP3L_X1"] == [20.0, 1]
    assert totals["CSP3L_PG_X1"] == [50.0, 1]
    assert totals[None] == [16.0, 2]


@pytest.mark.parametrize("cells", [["PG_X1", "CSP3L_PG_X1"], ["CSP3L_PG_X1", "PG_X1"]])
def test_a_bench_goes_to_the_longest_cell_name_it_ends_in(cells):
    assert signoff_time.owner("spec/shared_fanout_csp3l_pg_x1/tt/run.log", cells) == "CSP3L_PG_X1"
    assert signoff_time.owner("spec/window_hold_pg_x1/tt/run.log", cells) == "PG_X1"


def test_a_run_that_ends_as_it_starts_counts_zero_and_one_that_ends_before_fails(tmp_path):
    library(tmp_path)
    tool_run(tmp_path, "models/CSP3L_X1/tt/logic.log", 2000, 2000)
    assert signoff_time.tally(tmp_path, CELLS)["CSP3L_X1"] == [20.0, 2]
    tool_run(tmp_path, "models/CSP3L_X1/ss/logic.log", 2000, 1999)
    with pytest.raises(signoff_time.TimeError, match="before its command"):
        signoff_time.tally(tmp_path, CELLS)


def test_a_command_without_its_log_fails(tmp_path):
    library(tmp_path)
    (tmp_path / "models/CP3L_X1/tt/arcs1-0.log").unlink()
    with pytest.raises(signoff_time.TimeError, match="no log"):
        signoff_time.tally(tmp_path, CELLS)


def test_a_cell_without_runs_or_a_missing_folder_fails(tmp_path):
    library(tmp_path)
    with pytest.raises(signoff_time.TimeError, match="CSP3L_B4_X1"):
        signoff_time.tally(tmp_path, CELLS + ["CSP3L_B4_X1"])
    with pytest.raises(signoff_time.TimeError, match="no sign-off folder"):
        signoff_time.tally(tmp_path / "absent", CELLS)
    (tmp_path / "empty").mkdir()
    with pytest.raises(signoff_time.TimeError, match="no tool runs"):
        signoff_time.tally(tmp_path / "empty", CELLS)


def test_a_garbled_or_missing_configuration_fails(tmp_path, capsys):
    library(tmp_path)
    for name in ("signoff_time_garbled.toml", "signoff_time_no_cells.toml", "absent.toml"):
        assert signoff_time.main([str(tmp_path), str(CASES / name)]) == 1
    assert signoff_time.main([str(tmp_path), str(CASES / "signoff_time_cells.toml")]) == 0
    assert "signoff CP3L_X1: 134 s summed over 3 tool runs" in capsys.readouterr().out
