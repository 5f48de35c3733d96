"""Crossing list, limit choice, judging and page sections."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

ROWS = [
    {"name": "duty_2g", "figure": "loop.duty_pct", "min": 49.0, "max": 51.0, "at": {"fin": 2e9, "din": [0.40, 0.60]}},
    {"name": "duty_0g8", "figure": "loop.duty_pct", "min": 49.0, "max": 51.0, "at": {"fin": 0.8e9, "din": [0.40, 0.60]}},
    {"name": "lock_2g", "figure": "loop.lock_ns", "max": 200, "at": {"fin": 2e9, "din": 0.40}},
    {"name": "lock_100", "figure": "loop.lock_ns", "max": 100, "at": {"fin": 2e9, "din": 0.40}, "stretch": True},
    {"name": "main_corners", "figure": "loop.locked", "min": 1, "at": {"fin": 2e9, "din": 0.40}},
    {"name": "power", "figure": "loop.power_mw", "max": 2.4, "at": {"fin": 2e9, "din": 0.40}, "corners": ["tt"]},
    {"name": "residual", "figure": "trim.residual_pct", "min": -0.75, "max": 0.75, "samples": 30, "corners": ["tt"]},
    {"name": "dacstep", "figure": "dacstep.step_pct", "min": 0.06, "max": 0.14},
]
AT_40 = {"fin": 2e9, "din": 0.40}
AT_60 = {"fin": 2e9, "din": 0.60}


def names(rows):
    return [row["name"] for row in rows]


def loop_result(values, params=AT_40, error=None):
    run = crossings.Run(crossings.CROSSINGS[0], "loop", dict(params), Path())
    return crossings.Result(run, values, error)


def test_six_crossings_with_their_conditions():
    found = {
        (c.process, c.vdd, c.temp, c.res, c.cap)
        for c in (crossing.corner() for crossing in crossings.CROSSINGS)
    }
    print(f"crossings: {sorted(found)}")
    assert found == {
        ("ss", 1.08, 105.0, "wcs", "wcs"),
        ("ff", 1.08, 105.0, "wcs", "wcs"),
        ("ss", 1.32, -40.0, "bcs", "bcs"),
        ("ff", 1.32, -40.0, "bcs", "bcs"),
        ("tt", 1.20, 27.0, "wcs", "wcs"),
        ("tt", 1.20, 27.0, "bcs", "bcs"),
    }
    assert len({crossing.name for crossing in crossings.CROSSINGS}) == 6
    assert crossings.CROSSINGS[0].corner().name == crossings.CROSSINGS[0].name


def test_limits_picked_by_figure_and_at():
    assert names(crossings.limits(ROWS, "loop.duty_pct", AT_60)) == ["duty_2g"]
    assert names(crossings.limits(ROWS, "loop.duty_pct", {"fin": 0.8e9, "din": 0.40})) == ["duty_0g8"]
    assert names(crossings.limits(ROWS, "loop.lock_ns", AT_40)) == ["lock_2g", "lock_100"]
    assert crossings.limits(ROWS, "loop.lock_ns", AT_60) == []
    assert crossings.limits(ROWS, "loop.duty_pct", {}) == []
    assert crossings.limits(ROWS, "loop.power_mw", AT_40) == []
    assert names(crossings.limits(ROWS, "dacstep.step_pct", {})) == ["dacstep"]


def test_configuration_rows_read_with_includes():
    benches, rows = crossings.load_config()
    assert {"loop", "pm", "dacstep"} <= set(benches)
    assert "dacstep" in names(crossings.limits(rows, "dacstep.step_pct", {}))
    assert "duty_2g" in names(crossings.limits(rows, "loop.duty_pct", AT_60))


def test_error_is_a_failure_not_a_pass():
    lines = crossings.judge(loop_result([], error="ngspice failed: timestep too small"), ROWS)
    assert crossings.verdict(lines) == "error"
    assert lines[0].note.startswith("ngspice failed")
    assert crossings.verdict(crossings.judge(loop_result([]), ROWS)) == "error"


def test_unlocked_loop_misses_the_rows_it_does_not_print():
    lines = crossings.judge(loop_result([("locked", 0.0), ("vc_lock", 0.9)]), ROWS)
    assert crossings.verdict(lines) == "missed"
    assert {line.row["name"] for line in lines if line.note == "not printed"} == {"duty_2g", "lock_2g", "lock_100"}


def test_each_output_judged_in_both_orders():
    good = [("locked", 1.0), ("lock_ns", 80.0)]
    for pair in ((49.5, 51.2), (51.2, 49.5), (48.9, 50.0), (50.0, 48.9)):
        values = good + [("duty_pct", pair[0]), ("duty_pct", pair[1])]
        assert crossings.verdict(crossings.judge(loop_result(values), ROWS)) == "missed", pair
    values = good + [("duty_pct", 49.5), ("duty_pct", 50.4)]
    assert crossings.verdict(crossings.judge(loop_result(values), ROWS)) == "met"


def test_stretch_miss_gates_nothing():
    values = [("locked", 1.0), ("lock_ns", 150.0), ("duty_pct", 50.0), ("duty_pct", 50.1)]
    lines = crossings.judge(loop_result(values), ROWS)
    assert "missed (stretch)" in {line.status for line in lines}
    assert crossings.verdict(lines) == "met"


def test_section_writer_replaces_only_its_own(tmp_path):
    page = tmp_path / "crossings.md"
    crossings.write_section(page, "crossings", "first crossings text")
    crossings.write_section(page, "trim-sweep", "trim text")
    crossings.write_section(page, "crossings", "second crossings text")
    text = page.read_text()
    print(text)
    assert text.startswith(crossings.PAGE_HEAD.splitlines()[0])
    assert "second crossings text" in text and "first crossings text" not in text
    assert "trim text" in text
    assert text.count("<!-- crossings begin -->") == 1 and text.count("<!-- trim-sweep end -->") == 1
    assert text.index("crossings begin") < text.index("trim-sweep begin")


def test_frozen_code_section_lists_misses_and_errors():
    spec = importlib.util.spec_from_file_location("trimsweep", ROOT / "benches" / "trimsweep.py")
    trimsweep = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(trimsweep)
    hot, cold = trimsweep.CONDITIONS
    good = trimsweep.Sample(1, Path(), {"code": 2, "residual_pct": 0.01})
    good.loops = {
        hot.name: trimsweep.LoopRun(hot, [("duty_pct", 50.2), ("duty_pct", 50.1), ("locked", 1.0), ("lock_ns", 90.0)]),
        cold.name: trimsweep.LoopRun(cold, [("locked", 0.0)], "not locked: limit cycle"),
    }
    failed = trimsweep.Sample(2, Path(), error="code 0: DC sweep record unusable")
    text = trimsweep.section([good, failed], ROWS, 1, "", list(trimsweep.CONDITIONS))
    print(text)
    assert "1 of 2 loop runs met every row" in text
    assert f"seed 1 (code +2) at {cold.title()}: not locked: limit cycle" in text
    assert "seed 2, trim at typical: code 0: DC sweep record unusable" in text
    assert trimsweep.seeds("1-3,7") == [1, 2, 3, 7]
