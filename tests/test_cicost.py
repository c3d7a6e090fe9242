import pathlib
import shutil

import pytest

from hydex import cicost
from hydex.cicost import CostError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "cicost"
CORNERS = ("tt_1v20_27C", "ss_1v14_105C", "ff_1v26_m40C")
MAIN_S = 2224 + 2180 + 400 + 380.5 + 50
FAULT_S = 390 + 370
UNIT_S = 27 / 12


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "hydex"
    shutil.copytree(CASES / "run", folder)
    return folder


def total_line(lines):
    assert lines[-2].startswith("total") and lines[-1].startswith("budget")
    return [float(field) for field in lines[-2].split()[1:]]


def test_total_counts_every_bench_and_the_fault_reruns(run):
    runs = cicost.config_runs(run)
    unit = cicost.deck_ns(run)
    assert unit[0] == pytest.approx(UNIT_S)
    assert sum(each.cpu_s for each in runs if each.fault is None) == pytest.approx(MAIN_S)
    assert sum(each.cpu_s for each in runs if each.fault == "lf_preset_swapped") == pytest.approx(FAULT_S)

    # a log under a bench's own sub-folder is not a run
    assert len(runs) == 7
    lines = cicost.table(runs, unit, CORNERS)
    cpu_s, deck = total_line(lines)
    assert cpu_s == pytest.approx(MAIN_S + FAULT_S, abs=0.05)
    assert deck == pytest.approx((MAIN_S + FAULT_S) / UNIT_S, abs=0.05)
    assert lines[-1].split()[1:] == [f"{2000 * UNIT_S:.1f}", "2000.0"]


def test_order_of_benches_does_not_change_the_table(run):
    runs = cicost.config_runs(run)
    unit = cicost.deck_ns(run)
    forward = cicost.table(runs, unit, CORNERS)
    backward = cicost.table(list(reversed(runs)), unit, CORNERS)
    assert sorted(forward) == sorted(backward)
    assert total_line(forward) == total_line(backward)


def test_rows_put_each_corner_in_its_column(run):
    lines = cicost.table(cicost.config_runs(run), cicost.deck_ns(run), CORNERS)
    header = lines[0].split()
    assert header[1:3] == ["tt_1v20_27C", "ss_1v14_105C"]
    rows = {line.split("  ")[0].strip(): line.split() for line in lines[1:-3]}
    assert rows["model"][1:4] == ["400.0", "380.5", "780.5"]
    assert rows["fault lf_preset_swapped: noise"][-4:-1] == ["390.0", "370.0", "760.0"]
    assert rows["logic"][1:3] == ["50.0", "-"]


@pytest.mark.parametrize("where", ["spec/model/ss_1v14_105C", "faults/lf_preset_swapped/run/spec/noise/ss_1v14_105C"])
def test_a_bench_without_cpu_fails(run, where):
    shutil.copy(CASES / "no_cpu.log", run / where / "command.log")
    with pytest.raises(CostError, match="printed no cpu_s"):
        cicost.config_runs(run)


def test_a_value_printed_twice_fails(run):
    shutil.copy(CASES / "twice.log", run / "spec/model/tt_1v20_27C/command.log")
    with pytest.raises(CostError, match="2 times"):
        cicost.config_runs(run)


def test_a_run_without_the_loop_slice_fails(run):
    shutil.copy(CASES / "no_slice.log", run / "spec/loop/tt_1v20_27C/command.log")
    with pytest.raises(CostError, match="slice_cpu_s"):
        cicost.deck_ns(run)
    shutil.rmtree(run / "spec/loop/tt_1v20_27C")
    with pytest.raises(CostError, match="no loop slice"):
        cicost.deck_ns(run)


@pytest.mark.parametrize("case, message", [("garbled_report.json", "can't be read"),
                                           ("partial_report.json", "faults check did not run")])
def test_a_garbled_or_partial_report_fails(run, case, message):
    shutil.copy(CASES / case, run / "report.json")
    with pytest.raises(CostError, match=message):
        cicost.config_runs(run)


def test_a_missing_report_or_log_fails(run):
    (run / "spec/logic/tt_1v20_27C/command.log").unlink()
    with pytest.raises(CostError, match="can't be read"):
        cicost.config_runs(run)
    (run / "report.json").unlink()
    with pytest.raises(CostError, match="no report"):
        cicost.config_runs(run)


def test_a_fault_without_its_rerun_fails(run):
    shutil.rmtree(run / "faults")
    with pytest.raises(CostError, match="lf_preset_swapped left no bench run"):
        cicost.config_runs(run)


def test_the_configuration_gives_its_corners_in_order():
    name, corners = cicost.read_configuration("signoff/hydex.toml", CASES.parents[2])
    assert name == "hydex"
    assert corners == list(CORNERS)
