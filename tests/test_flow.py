# Logic flow report tests
import os
import pathlib

import pytest

from benches import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_corner_report_gives_slack_in_ns():
    setup, hold = flow.corner_slacks(case("timing_slow.rpt"))
    print(f"slow: setup {setup} ns, hold {hold} ns")
    assert setup == pytest.approx(0.455184)
    assert hold == pytest.approx(0.032472)


def test_report_in_ns_is_not_scaled():
    setup, hold = flow.corner_slacks(case("timing_ns.rpt"))
    assert setup == pytest.approx(0.455)
    assert hold == pytest.approx(-0.012)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_corners_in_either_order(order):
    texts = {"slow": case("timing_slow.rpt"), "fast": case("timing_fast.rpt")}
    setup, hold = flow.worst_slacks({corner: texts[corner] for corner in order})
    print(f"{order}: setup {setup} ns, hold {hold} ns")
    assert setup == pytest.approx(0.455184)
    assert hold == pytest.approx(0.01825)


def test_worst_of_corners_with_the_corners_swapped():
    texts = {"slow": case("timing_fast.rpt"), "fast": case("timing_slow.rpt")}
    setup, hold = flow.worst_slacks(texts)
    assert setup == pytest.approx(0.455184)
    assert hold == pytest.approx(0.01825)


def test_a_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="corners"):
        flow.worst_slacks({"slow": case("timing_slow.rpt")})


@pytest.mark.parametrize("name, message", [
    ("timing_garbled.rpt", "not a number"),
    ("timing_no_hold.rpt", "no worst slack min"),
    ("timing_infinite.rpt", "not a finite number"),
    ("timing_no_unit.rpt", "time unit"),
    ("timing_unclocked.rpt", "unclocked register"),
    ("timing_error.rpt", "the timing run reports"),
])
def test_bad_corner_reports_fail(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.corner_slacks(case(name))


def test_a_repeated_slack_line_fails():
    text = case("timing_slow.rpt") + "worst slack max 12.0\n"
    with pytest.raises(flow.FlowError, match="twice"):
        flow.corner_slacks(text)


def test_route_violations():
    assert flow.route_violations(case("route.json")) == 0
    assert flow.route_violations(case("route_dirty.json")) == 3


@pytest.mark.parametrize("name, message", [
    ("route_missing.json", "no detailedroute__route__drc_errors"),
    ("route_truncated.json", "garbled"),
])
def test_bad_route_metrics_fail(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.route_violations(case(name))


def test_areas_and_cell_count():
    text = case("final.json")
    core, cells = flow.areas(text)
    print(f"core {core} um2, cells {cells} um2")
    assert core == pytest.approx(480.659)
    assert cells == pytest.approx(243.792)
    assert flow.metric(text, "finish__design__instance__count__stdcell", "final") == 2127


@pytest.mark.parametrize("name, message", [
    ("final_missing.json", "no finish__design__core__area"),
    ("final_swapped.json", "implausible"),
    ("final_text.json", "not a number"),
])
def test_bad_final_metrics_fail(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.areas(case(name))


def placement_results(folder):
    results = folder / "results"
    logs = folder / "logs"
    results.mkdir()
    logs.mkdir()
    for index, name in enumerate(["2_1_floorplan.sdc", "2_4_floorplan_pdn.odb", "3_5_place_dp.odb",
                                  "3_6_place_repair_timing.odb"]):
        path = results / name
        path.write_text(name)
        os.utime(path, (1000 + 10 * index, 1000 + 10 * index))
    return results, logs


def test_placement_is_handed_over_with_its_times(tmp_path):
    results, logs = placement_results(tmp_path)
    flow.hand_over_placement(results)
    for copy, source in [("2_floorplan.odb", "2_4_floorplan_pdn.odb"), ("2_floorplan.sdc", "2_1_floorplan.sdc"),
                         ("3_place.odb", "3_6_place_repair_timing.odb"), ("3_place.sdc", "2_1_floorplan.sdc")]:
        print(f"{copy} from {source}")
        assert (results / copy).read_text() == source
        assert (results / copy).stat().st_mtime == (results / source).stat().st_mtime

    # The placement must look newer than its floorplan to make
    assert (results / "3_place.odb").stat().st_mtime > (results / "3_5_place_dp.odb").stat().st_mtime
    assert (results / "2_floorplan.odb").stat().st_mtime < (results / "3_5_place_dp.odb").stat().st_mtime


def test_a_missing_placement_result_fails(tmp_path):
    results, logs = placement_results(tmp_path)
    (results / "3_6_place_repair_timing.odb").unlink()
    with pytest.raises(flow.FlowError, match="left no 3_6_place_repair_timing.odb"):
        flow.hand_over_placement(results)


def test_placement_run_step_by_step_fails(tmp_path):
    results, logs = placement_results(tmp_path)
    flow.hand_over_placement(results)
    flow.check_single_placement(logs)
    (logs / "3_3_place_gp.log").write_text("")
    with pytest.raises(flow.FlowError, match="step by step"):
        flow.check_single_placement(logs)
