import importlib.util
import re
from pathlib import Path

import pytest

from scripts import loop_model, pattern

SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).parent.parent / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def figures(capsys):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M)}


def quiet_run(schedule):
    """Every segment held, with cal_done dropping once in each hold beyond the watch."""
    segments = {s.id: dict(slips=0, drops=0, cal_done=1, worst_ui=0.01) for s in schedule}
    _, groups = bench.figure_schedule()
    for first_id, _ in groups["late"]["kick"]:
        segments[first_id + 1]["drops"] = 1
    kicks = {first_id + 1: dict(ppm=ppm) for cases in groups["late"].values() for first_id, ppm in cases}
    kicks[groups["late"]["leak"][0][0] + 1]["ppm"] = -801.7
    return segments, kicks, groups


def test_schedule_ids_are_unique_and_every_group_is_in_it():
    schedule, groups = bench.figure_schedule()
    ids = [s.id for s in schedule]
    assert len(ids) == len(set(ids))
    by_id = {s.id: s for s in schedule}
    lines = [n for name in ("service", "acquire") for _, case in groups[name] for n in case]
    assert all(by_id[n].data == loop_model.LINES for n in lines)
    assert all(by_id[n].duration == pytest.approx(44000 / 1.485e9) for n in lines + groups["full"])
    assert sorted((by_id[n].offset_ppm, by_id[n].enable_decision) for n in groups["full"]) == [
        (-100, 0), (-100, 20), (100, 0), (100, 20)]
    assert [by_id[case[0]].offset_ppm for _, case in groups["service"]] == [60, -60]
    assert [by_id[case[0] - 1].offset_ppm for _, case in groups["acquire"]] == [480, -480]
    assert all(by_id[case[0] - 1].data == loop_model.NONE for _, case in groups["acquire"])
    assert all(len(case) == loop_model.CHECK_FIELD_LINES >= 4 for _, case in groups["service"])
    kicks = [by_id[first_id + 1].offset_ppm for first_id, _ in groups["late"]["kick"]]
    assert kicks == [600, -600]


def test_late_data_locks_when_every_case_holds(capsys):
    segments, kicks, groups = quiet_run(bench.figure_schedule()[0])
    bench.late_figures(segments, kicks, groups["late"])
    out = figures(capsys)
    assert out["late_locked"] == 1 and out["late_cal_drops"] == 1 and out["late_drift_ppm"] == -801.7


@pytest.mark.parametrize("case, step, key, value", [
    ("kick", 1, "drops", 0),        # the watch never fired
    ("kick", 3, "drops", 1),        # dropped again once locked
    ("kick", 2, "cal_done", 0),     # data came before the pull ended
    ("arrival", 1, "drops", 1),     # 450 ppm is inside the watch
    ("arrival", 3, "slips", 2),
    ("leak", 3, "cal_done", 0),
])
def test_late_data_fails_on_any_case(capsys, case, step, key, value):
    segments, kicks, groups = quiet_run(bench.figure_schedule()[0])
    for first_id, _ in groups["late"][case][-1:]:
        segments[first_id + step][key] = value
    bench.late_figures(segments, kicks, groups["late"])
    assert figures(capsys)["late_locked"] == 0


def test_late_drops_are_the_fewer_of_the_two_kicks(capsys):
    segments, kicks, groups = quiet_run(bench.figure_schedule()[0])
    (plus, _), (minus, _) = groups["late"]["kick"]
    for first, second in ((plus, minus), (minus, plus)):
        segments[first + 1]["drops"], segments[second + 1]["drops"] = 3, 0
        bench.late_figures(segments, kicks, groups["late"])
        assert figures(capsys)["late_cal_drops"] == 0


def test_pathological_figures_count_slips_and_unlocked_lines(capsys):
    segments, _, groups = quiet_run(bench.figure_schedule()[0])
    (_, first_case), (_, second_case) = groups["acquire"]
    segments[first_case[0]]["slips"] = 18
    segments[first_case[1]]["slips"] = 4
    segments[second_case[2]]["cal_done"] = 0
    segments[groups["service"][1][1][3]]["worst_ui"] = 0.21
    segments[groups["service"][0][1][0]]["worst_ui"] = 0.12
    segments[groups["full"][2]]["slips"] = 1
    bench.pathological_figures(segments, groups)
    out = figures(capsys)
    assert out["path_slips"] == 1
    assert out["service_slips"] == 0 and out["service_worst_ui"] == 0.21
    assert out["acquire_first_slips"] == 18 and out["acquire_later_slips"] == 4
    assert out["acquire_unlocked_lines"] == 2


def test_missing_segment_fails():
    segments, kicks, groups = quiet_run(bench.figure_schedule()[0])
    del segments[groups["service"][0][1][2]]
    with pytest.raises(KeyError):
        bench.pathological_figures(segments, groups)


def test_model_plays_whole_check_field_lines():
    assert len(pattern.check_field_lines(loop_model.CHECK_FIELD_FIRST, loop_model.CHECK_FIELD_LINES)) == \
        loop_model.CHECK_FIELD_LINES * pattern.LINE_BITS
