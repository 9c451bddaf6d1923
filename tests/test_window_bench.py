import re
from pathlib import Path

import pytest

from benches import window_bench
from benches.window_bench import Window, WindowError, declared, fixed_edges, guard_figures, judge, records
from zurin import liberty
from zurin.characterise import Corner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "window_bench"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125)
NAMES = [TYPICAL.name, SLOW.name]
WINDOW = Window(0.265, 0.445, 2.14, 2.345)  # the declared typical window of the case log
NUDGE = 1e-4  # V


def log():
    return (CASES / "run.txt").read_text()


def figures(text, window=WINDOW):
    return judge(text, TYPICAL, window, "case")[0]


def set_value(text, record, labels, name, value):
    """The log with one figure of one record line replaced."""
    pattern = re.compile(rf"^(zurin window {record}\b(?=.*\b{labels}\b).*\b{name}=)\S+", re.M)
    changed, count = pattern.subn(lambda match: match.group(1) + value, text)
    assert count == 1
    return changed


def drop_line(text, record, labels):
    lines = [line for line in text.splitlines(keepends=True)
             if not (line.startswith(f"zurin window {record} ") and labels in line)]
    assert len(lines) == len(text.splitlines()) - 1
    return "".join(lines)


# THE CASE RUN
def test_typical_run_gives_its_figures():
    result = figures(log())
    assert (result["captured"], result["missed"], result["false_flags"], result["false_flags_long"]) == (1, 0, 0, 0)
    assert result["guard_front_ps"] == pytest.approx(97.7, abs=0.1)
    assert result["guard_back_ps"] == pytest.approx(114.6, abs=0.1)
    assert result["width_ps"] == pytest.approx(1782.8, abs=0.1)
    assert result["d_to_err_rise_ps"] == pytest.approx(428.9, abs=0.1)
    assert result["ctl_to_err_rise_ps"] == pytest.approx(564.5, abs=0.1)


def test_delays_are_named_by_the_d_edge_of_their_cycle():
    # The register in the middle of the window starts high, so its first edge falls.
    inside = next(edge for edge in fixed_edges(WINDOW) if edge.name == "inside")
    assert (inside.direction(1), inside.direction(2)) == ("fall", "rise")
    text = set_value(log(), "delay", "cycle=1", "err_rise", "7.0e-09")
    d_edge = float(re.search(r"zurin window delay cycle=1 d_edge=(\S+)", text).group(1))
    assert figures(text)["d_to_err_fall_ps"] == pytest.approx((7.0e-9 - d_edge) * 1e12)


def test_err_rising_just_after_ctl_is_timed_from_both_edges():
    text = set_value(log(), "delay", "cycle=1", "err_rise", "7.8e-09")
    values = dict(re.findall(r"(\w+)=(\S+)", re.search(r"zurin window delay cycle=1 (.*)", text).group(1)))
    assert float(values["ctl_rise"]) < 7.8e-9 < float(values["err_fall"])
    result = figures(text)
    assert result["d_to_err_fall_ps"] == pytest.approx((7.8e-9 - float(values["d_edge"])) * 1e12)
    assert result["ctl_to_err_fall_ps"] == pytest.approx(
        (float(values["err_fall"]) - float(values["ctl_rise"])) * 1e12)


@pytest.mark.parametrize("changes", [
    {"err_rise": "6.0e-09"},  # ERR rising before D
    {"err_fall": "7.7e-09"},  # falling before CTL rises
    {"err_rise": "8.1e-09", "err_fall": "8.0e-09"},  # falling before it rose
])
def test_err_edges_out_of_order_fail(changes):
    text = log()
    for name, value in changes.items():
        text = set_value(text, "delay", "cycle=1", name, value)
    with pytest.raises(WindowError, match="out of order"):
        figures(text)


def test_guard_band_is_the_band_of_both_edges_from_its_outer_bracket_ends():
    result = figures(log())
    front_90_rise = result["front_90_rise_ps"] + 1.953125 / 2
    front_10_fall = result["front_10_fall_ps"] - 1.953125 / 2
    assert result["guard_front_ps"] == pytest.approx(front_90_rise - front_10_fall, abs=0.01)


# THRESHOLDS  a flag counts above 90 % of VDD, a false flag above 10 %
@pytest.mark.parametrize("offset, missed", [(-NUDGE, 1), (NUDGE, 0)])
def test_window_edge_just_below_and_above_the_flag_level(offset, missed):
    text = set_value(log(), "edge", "register=4 cycle=1", "err_peak", f"{0.9 * 1.2 + offset:.6f}")
    assert figures(text)["missed"] == missed


@pytest.mark.parametrize("offset, false_flags", [(-NUDGE, 0), (NUDGE, 1)])
def test_outside_edge_just_below_and_above_the_false_flag_level(offset, false_flags):
    text = set_value(log(), "edge", "register=7 cycle=2", "err_peak", f"{0.1 * 1.2 + offset:.6f}")
    assert figures(text)["false_flags"] == false_flags


@pytest.mark.parametrize("offset, false_flags", [(-NUDGE, 0), (NUDGE, 1)])
def test_quiet_cycle_just_below_and_above_the_false_flag_level(offset, false_flags):
    text = set_value(log(), "edge", "register=3 cycle=3", "err_peak", f"{0.1 * 1.2 + offset:.6f}")
    assert figures(text)["false_flags"] == false_flags


@pytest.mark.parametrize("offset, flags", [(-NUDGE, 0), (NUDGE, 1)])
def test_long_high_phase_just_below_and_above_the_false_flag_level(offset, flags):
    text = set_value(log(), "long", "register=5", "err_peak", f"{0.1 * 1.2 + offset:.6f}")
    assert figures(text)["false_flags_long"] == flags


def test_q_just_off_its_rail_is_not_captured():
    assert figures(set_value(log(), "edge", "register=5 cycle=1", "q_end", "0.1199"))["captured"] == 1
    assert figures(set_value(log(), "edge", "register=5 cycle=1", "q_end", "0.1201"))["captured"] == 0


# LIMITS  an edge exactly on a limit counts with the window or with the outside, never with the guard band
def test_edge_exactly_on_each_limit():
    assert [WINDOW.kind(moment) for moment in (0.265, 0.445, 2.14, 2.345)] == ["quiet", "flag", "flag", "quiet"]
    assert [WINDOW.kind(moment) for moment in (0.2651, 0.4449, 2.1401, 2.3449)] == ["guard"] * 4


def test_edge_on_the_opening_that_stays_low_is_missed():
    edge = next(edge for edge in fixed_edges(WINDOW) if edge.name == "opening")
    assert edge.moment == WINDOW.opening
    text = set_value(log(), "edge", f"register={edge.register} cycle=2", "err_peak", "0.5")
    assert figures(text)["missed"] == 1


def test_edge_on_the_front_limit_that_flags_is_false():
    edge = next(edge for edge in fixed_edges(WINDOW) if edge.name == "front_limit")
    assert edge.moment == WINDOW.front_limit
    text = set_value(log(), "edge", f"register={edge.register} cycle=1", "err_peak", "0.5")
    assert figures(text)["false_flags"] == 1


def test_table_that_differs_from_the_deck_fails():
    text = set_value(log(), "edge", "register=2 cycle=1", "err_peak", "0.5")
    moved = Window(0.28, 0.455, 1.99, 2.3)
    with pytest.raises(WindowError, match="placed at"):
        figures(text, moved)


# GUARD BANDS  edges there must be captured and may flag or not
@pytest.mark.parametrize("register", [2, 6])
def test_guard_band_edge_is_judged_for_capture_only(register):
    edge = fixed_edges(WINDOW)[register]
    assert WINDOW.kind(edge.guard) == "guard"
    for peak in ("0.05", "0.6", "1.2"):
        result = figures(set_value(log(), "edge", f"register={register} cycle=3", "err_peak", peak))
        assert (result["missed"], result["false_flags"]) == (0, 0)
    level = edge.level_after(3) * 1.2
    assert figures(set_value(log(), "edge", f"register={register} cycle=3", "q_end", f"{1.2 - level:g}"))["captured"] == 0


def test_guard_band_edge_placed_elsewhere_fails():
    text = set_value(log(), "edge", "register=6 cycle=3", "d_edge", "1.7e-08")
    with pytest.raises(WindowError, match="placed at"):
        figures(text)


# WORST OF BOTH EDGES
def limits(rise, fall):
    """Search brackets, ns, from (front_10, front_90, back_90, back_10) of each edge with a 2 ps bracket."""
    found = {}
    for edge, values in (("rise", rise), ("fall", fall)):
        for (side, level), value in zip((("front", "10"), ("front", "90"), ("back", "90"), ("back", "10")), values):
            found[(edge, side, level)] = (value - 0.001, value + 0.001)
    return found


@pytest.mark.parametrize("first, second", [((0.40, 0.42, 2.15, 2.24), (0.32, 0.33, 2.10, 2.17)),
                                           ((0.32, 0.33, 2.10, 2.17), (0.40, 0.42, 2.15, 2.24))])
def test_guard_bands_take_the_outer_edge_of_either_polarity(first, second):
    front, back, width = guard_figures(limits(first, second))
    assert front == pytest.approx(0.421 - 0.319)
    assert back == pytest.approx(2.241 - 2.099)
    assert width == pytest.approx(2.099 - 0.421)


# MISSING OR GARBLED MEASURES
@pytest.mark.parametrize("record, labels, name, value, message", [
    ("edge", "register=2 cycle=2", "err_peak", "failed", "not a number"),
    ("edge", "register=2 cycle=2", "q_end", "nan", "not a finite number"),
    ("search", "step=bisect register=3", "err_peak", "--", "not a number"),
    ("clock", "cycle=2", "ctl_rise", "1.0e-09", "out of order"),
    ("long_clock", "clk_fall", "clk_fall", "5e-07", "CLK fall of the long run"),
])
def test_bad_measure_fails(record, labels, name, value, message):
    text = log()
    if record == "search":
        lines = text.splitlines(keepends=True)
        index = next(index for index, line in enumerate(lines) if "step=bisect register=3 " in line)
        lines[index] = re.sub(r"err_peak=\S+", f"err_peak={value}", lines[index])
        text = "".join(lines)
    else:
        text = set_value(text, record, labels if record != "long_clock" else "clk_rise", name, value)
    with pytest.raises(WindowError, match=message):
        figures(text)


@pytest.mark.parametrize("record, labels, message", [
    ("edge", "register=6 cycle=3", "0 edge register=6 cycle=3 lines"),
    ("long", "register=0", "0 long register=0 lines"),
    ("clock", "cycle=3", "0 clock cycle=3 lines"),
    ("corner", "name=typ", "the deck ran the corners none"),
])
def test_missing_line_fails(record, labels, message):
    with pytest.raises(WindowError, match=message):
        figures(drop_line(log(), record, labels))


def test_missing_search_step_fails():
    lines = log().splitlines(keepends=True)
    index = max(index for index, line in enumerate(lines) if "step=bisect register=0 " in line)
    del lines[index]
    with pytest.raises(WindowError, match="ran the steps"):
        figures("".join(lines))


def test_search_step_placed_elsewhere_fails():
    lines = log().splitlines(keepends=True)
    index = next(index for index, line in enumerate(lines) if "step=bisect register=1 " in line)
    lines[index] = re.sub(r"err_peak=\S+", "err_peak=0.0", lines[index])
    with pytest.raises(WindowError, match="placed at"):
        figures("".join(lines))


def test_range_that_does_not_hold_the_limit_fails():
    lines = log().splitlines(keepends=True)
    index = next(index for index, line in enumerate(lines) if "step=low register=2 " in line)
    lines[index] = re.sub(r"err_peak=\S+", "err_peak=0.0", lines[index])
    with pytest.raises(WindowError, match="does not hold the limit"):
        figures("".join(lines))


def test_garbled_record_line_fails():
    with pytest.raises(WindowError, match="cannot read"):
        records(log() + "zurin window edge register=0 cycle\n", "case")


def test_value_printed_twice_on_a_line_fails():
    with pytest.raises(WindowError, match="printed twice"):
        records("zurin window long register=0 err_peak=0.1 err_peak=0.2\n", "case")


def test_other_corner_fails():
    text = log().replace("corner name=typ_1p20V_25C", "corner name=slow_1p08V_125C")
    with pytest.raises(WindowError, match="expected typ_1p20V_25C"):
        figures(text)


def test_post_without_its_folder_fails(monkeypatch, tmp_path):
    with pytest.raises(WindowError, match="SIGNOFF_DIR is not set"):
        window_bench.post({"SIGNOFF_CORNER": TYPICAL.name})
    with pytest.raises(WindowError, match="cannot read"):
        window_bench.post({"SIGNOFF_CORNER": TYPICAL.name, "SIGNOFF_DIR": str(tmp_path)})
    with pytest.raises(WindowError, match="corner nokit_corner is not in the specification"):
        window_bench.post({"SIGNOFF_CORNER": "nokit_corner", "SIGNOFF_DIR": str(tmp_path)})


def test_post_prints_the_figures(monkeypatch, tmp_path, capsys):
    (tmp_path / "run.log").write_text(log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", TYPICAL.name)
    assert window_bench.main([]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^captured = 1$", printed, re.M)
    assert re.search(r"^guard_back_ps = 114\.55$", printed, re.M)


# DECLARED TIMES
TABLE = """
[typ_1p20V_25C]
front_limit = 285.0
opening = 455.0
end = 2030.0
back_limit = 2315.0

[slow_1p08V_125C]
front_limit = 460.0
opening = 725.0
end = 1625.0
back_limit = 2125.0
"""


def write_table(tmp_path, text):
    path = tmp_path / "window.toml"
    path.write_text(text)
    return path


def test_committed_table_is_read():
    windows = declared(names=NAMES)
    assert windows[TYPICAL.name] == WINDOW


@pytest.mark.parametrize("change, message", [
    (("end = 1625.0", "end = 700.0"), "must rise in the order"),
    (("back_limit = 2125.0", "back_limit = 2400.1"), "must rise in the order"),
    (("opening = 725.0", 'opening = "725"'), "not a number"),
    (("opening = 725.0", "opening = nan"), "not a number"),
    (("opening = 725.0\n", ""), "needs exactly"),
    (("[slow_1p08V_125C]", "[nokit_corner]"), "declares"),
])
def test_bad_table_fails(tmp_path, change, message):
    path = write_table(tmp_path, TABLE.replace(*change))
    with pytest.raises(WindowError, match=message):
        declared(path, NAMES)


def test_last_edge_just_inside_the_high_phase_is_accepted(tmp_path):
    path = write_table(tmp_path, TABLE.replace("back_limit = 2125.0", "back_limit = 2399.9"))
    assert declared(path, NAMES)[SLOW.name].back_limit == pytest.approx(2.3999)


def test_missing_table_fails(tmp_path):
    with pytest.raises(WindowError, match="cannot read"):
        declared(tmp_path / "none.toml", NAMES)


# DECK
def test_deck_places_the_declared_edges_of_each_corner():
    deck = window_bench.deck_text([TYPICAL, SLOW], declared(names=NAMES), 4.651e-15)
    assert deck.startswith("* zr_idff_1 detection window")
    for corner, window in ((TYPICAL, declared(names=NAMES)[TYPICAL.name]), (SLOW, declared(names=NAMES)[SLOW.name])):
        assert f"if abs(supply - {corner.vdd:g}) < 1e-6" in deck
        # the opening edge of cycle 1, 50 % point at CLK rise plus opening
        moment = window_bench.rise_time(1) + window.opening
        assert f"{window_bench.seconds(moment - 0.025)}" in deck


# AGAINST THE LIBERTY VIEW  the ERR arcs at one point, with the loads and ramps of the bench (DR6)
def liberty_cell(name):
    library = liberty.read(ROOT / "lib" / "zurin_typ_1p20V_25C.lib")
    cell = library.child("cell", name)
    assert cell is not None
    return cell


def arc_table(cell, output, related, kind):
    pin = cell.child("pin", output)
    arcs = [group for group in pin.children("timing") if group.get("related_pin") == related]
    tables = [group.children(kind)[0] for group in arcs if group.children(kind)]
    assert len(tables) == 1, f"{output} from {related} has {len(tables)} {kind} tables"
    return liberty.table(tables[0], f"{output} {kind}")


def interpolate(table, slew, load):
    index_1, index_2, rows = table
    assert index_1[0] <= slew <= index_1[-1] and index_2[0] <= load <= index_2[-1]

    def between(axis, value):
        upper = next(position for position in range(1, len(axis)) if value <= axis[position])
        return upper - 1, (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])

    row, row_share = between(index_1, slew)
    column, column_share = between(index_2, load)
    low = rows[row][column] * (1 - column_share) + rows[row][column + 1] * column_share
    high = rows[row + 1][column] * (1 - column_share) + rows[row + 1][column + 1] * column_share
    return low * (1 - row_share) + high * row_share


def test_err_delays_agree_with_the_liberty_tables():
    bench = figures(log())
    idff = liberty_cell("zr_idff_1")
    eclk = liberty_cell("zr_eclk_1")

    # A 50 ps ramp from 0 to 100 % is a 30 ps slew from 20 to 80 %. ERR carries ERR_LOAD, the last load of its
    # tables, and one domino input beside it, and CTL carries eight registers and its wire.
    ramp_slew = 0.03
    err_load = window_bench.ERR_LOAD
    ctl_load = 8 * liberty.value(idff.child("pin", "CTL"), "capacitance", "CTL") + 4.651e-3
    ctl_slew = interpolate(arc_table(eclk, "CTL", "CLK", "rise_transition"), ramp_slew, ctl_load)
    assert 0.03 < ctl_slew < 0.3

    d_to_err = interpolate(arc_table(idff, "ERR", "D", "cell_rise"), ramp_slew, err_load) * 1000
    ctl_to_err = interpolate(arc_table(idff, "ERR", "CTL", "cell_fall"), ctl_slew, err_load) * 1000
    slower = max(bench["d_to_err_rise_ps"], bench["d_to_err_fall_ps"])
    assert slower == pytest.approx(d_to_err, rel=0.10)
    for edge in ("rise", "fall"):
        assert bench[f"ctl_to_err_{edge}_ps"] == pytest.approx(ctl_to_err, rel=0.10)


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_err_load_is_the_max_capacitance_of_err(corner):
    library = liberty.read(ROOT / "lib" / f"zurin_{corner}.lib")
    pin = library.child("cell", "zr_idff_1").child("pin", "ERR")
    assert liberty.value(pin, "max_capacitance", "ERR") == window_bench.ERR_LOAD
    deck = (ROOT / "benches" / "window.sp").read_text()
    assert len(re.findall(rf"^cerr\d err\d 0 {window_bench.ERR_LOAD * 1e-12:.6e}$", deck, re.M)) == 8
