import re
import shutil
from pathlib import Path

import pytest

from benches import margins
from benches.margins import MarginError, bisect, read_points, read_result, require
from zurin.characterise import CharacterisationError, Corner, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "margins"
SCHEMATICS = ROOT / "schematics"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
LINE = re.compile(r"^(\w+) (\S+) (margin|peak)=(-?\d+\.\d)(mV|ps) limit(>=|>|<)(-?\d+\.\d)(mV|ps) (met|missed)"
                  r"( \w+=-?\d+\.\d(mV|ps))*$")


def case(name):
    return (CASES / name).read_text()


def orders(first, second):
    return [{"rise": first, "fall": second}, {"rise": second, "fall": first}]


# RESULT LINES
def test_clock_result_is_read():
    result = require(read_result(case("clock.txt"), "case"), margins.CLOCK_FIGURES, "case")
    assert result["ctl_fall2"] * 1e9 == pytest.approx(10.835)
    assert result["quiet3"] == pytest.approx(0.03)


@pytest.mark.parametrize("name", ["clock_garbled.txt", "clock_not_number.txt", "clock_twice.txt"])
def test_bad_result_line_fails(name):
    with pytest.raises(MarginError):
        read_result(case(name), name)


@pytest.mark.parametrize("text", [case("clock_missing.txt"), ""])
def test_missing_result_fails(text):
    with pytest.raises(MarginError, match="front2"):
        require(read_result(text, "case"), margins.CLOCK_FIGURES, "case")


def test_search_points_keep_their_order_and_figures():
    points = read_points(case("search_rise.txt"), "case")
    assert [point["point"] * 1e9 for point in points] == pytest.approx([1.7, 2.2, 2.45])
    assert points[1]["err_flag"] * 1e9 == pytest.approx(2.95)
    assert "err_flag" not in points[2] and points[2]["q_cross"] * 1e9 == pytest.approx(2.91)


@pytest.mark.parametrize("name", ["search_orphan.txt", "search_twice.txt", "search_garbled.txt"])
def test_bad_search_output_fails(name):
    with pytest.raises(MarginError):
        read_points(case(name), name)


def test_failed_measure_stops_the_script(monkeypatch, tmp_path, capsys):
    def failing(deck, folder):
        raise CharacterisationError(f"{folder}: meas tran ctl_fall1 when v(ctl)=0.6 fall=2 failed!")

    monkeypatch.setattr(margins, "run_ngspice", failing)
    assert margins.main([str(SCHEMATICS), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "failed!" in error and len(error.strip().splitlines()) == 1
    assert not (tmp_path / "margins.txt").exists()


def test_garbled_ngspice_output_stops_the_script(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(margins, "run_ngspice", lambda deck, folder: "zurin margins threshold=0.45 ctl_fall1\n")
    assert margins.main([str(SCHEMATICS), "--out", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


# NETLISTS
def netlist_folder(tmp_path, idff=None, eclk=None):
    for name, replacement in (("zr_idff_1", idff), ("zr_eclk_1", eclk)):
        source = CASES / replacement if replacement else SCHEMATICS / f"{name}.spice"
        shutil.copy(source, tmp_path / f"{name}.spice")
    return tmp_path


def test_schematics_are_accepted():
    cells = margins.netlists(SCHEMATICS)
    assert cells.idff.name == "zr_idff_1.spice" and cells.eclk.name == "zr_eclk_1.spice"


@pytest.mark.parametrize("idff, eclk, message", [
    ("idff_no_vvss.spice", None, "no net vvss"),
    ("idff_ports_swapped.spice", None, "expected D CLK CTL RESET_B Q ERR VDD VSS"),
    (None, "eclk_other_name.spice", "no subcircuit zr_eclk_1"),
])
def test_bad_netlist_fails(tmp_path, idff, eclk, message):
    with pytest.raises(MarginError, match=message):
        margins.netlists(netlist_folder(tmp_path, idff, eclk))


def test_missing_netlist_stops_the_script(tmp_path, capsys):
    (tmp_path / "zr_idff_1.spice").write_text((SCHEMATICS / "zr_idff_1.spice").read_text())
    assert margins.main([str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith("margins:") and "zr_eclk_1.spice is missing" in error


# WIRE CAPACITANCE
def test_kit_metal2_against_hand_calculation():
    """sg13g2_tech.lef Metal2: WIDTH 0.20, CPERSQDIST 1.81E-05 pF/um2, EDGECAPACITANCE 4.47E-05 pF/um."""
    lef = margins.tech_lef()
    if not lef.is_file():
        pytest.fail(f"{lef} is missing: set PDK_ROOT")
    hand = 50 * (0.20 * 1.81e-5 + 2 * 4.47e-5) * 1e3  # fF
    assert hand == pytest.approx(4.651)
    assert margins.wire_capacitance(lef, 50) * 1e15 == pytest.approx(hand, rel=1e-9)


def test_case_metal2_against_hand_calculation():
    """Only the Metal2 block counts, and the spacing table's WIDTH rows are not its width."""
    assert margins.wire_capacitance(CASES / "metal2.lef", 50) * 1e15 == pytest.approx(5.30, rel=1e-9)


@pytest.mark.parametrize("name", ["metal2_garbled.lef", "metal2_no_edge.lef", "metal1_only.lef", "absent.lef"])
def test_bad_lef_fails(name):
    with pytest.raises(MarginError):
        margins.wire_capacitance(CASES / name, 50)


# SEARCH
class Counted:
    """A test for bisect that holds up to `limit` and counts its runs."""

    def __init__(self, limit):
        self.limit = limit
        self.runs = []

    def __call__(self, moment):
        self.runs.append(moment)
        return moment <= self.limit, {"moment": moment}


def test_bisection_finds_the_last_holding_point_in_its_steps():
    test = Counted(1.2345)
    point, figures = bisect(test, 1.0, 2.0, 6, "case", (True, {"moment": 1.0}))
    assert 1.2345 - 1 / 64 < point <= 1.2345
    assert figures["moment"] == point
    assert len(test.runs) == 6


def test_bisection_keeps_the_early_end_when_every_step_fails():
    test = Counted(1.001)
    point, figures = bisect(test, 1.0, 2.0, 6, "case", (True, {"moment": 1.0}))
    assert point == 1.0 and figures["moment"] == 1.0
    assert len(test.runs) == 6


def test_bisection_runs_the_early_end_only_when_no_step_held():
    test = Counted(1.01)
    point, _ = bisect(test, 1.0, 2.0, 6, "case")
    assert point == 1.0 and test.runs[-1] == 1.0 and len(test.runs) == 7


@pytest.mark.parametrize("limit, early_result, runs", [
    (5.0, (True, {}), 7),  # holds at the late end
    (0.5, None, 7),  # fails at the early end
    (1.5, (False, {}), 0),  # given early end fails
])
def test_bisection_without_a_limit_in_range_fails(limit, early_result, runs):
    test = Counted(limit)
    with pytest.raises(MarginError):
        bisect(test, 1.0, 2.0, 6, "case", early_result)
    assert len(test.runs) == runs


def test_step_placed_elsewhere_by_ngspice_fails():
    bench = margins.Bench(None, 0.0, "unused")
    placed = (margins.rise_time() + 1.5 + 0.001) * 1e-9
    test = bench.replay([{"point": placed, "err_peak": 1.2}], None, lambda point: True, "case")
    with pytest.raises(MarginError, match="ngspice ran"):
        test(1.5)


# LIMITS  each just inside and just past, worst value in either position
@pytest.mark.parametrize("peaks", orders(0.5521, 0.70))
def test_detection_just_inside(peaks):
    margin = margins.detection("c", 0.452, peaks)
    assert margin.met and margin.value == pytest.approx(100.1)


@pytest.mark.parametrize("peaks", orders(0.5519, 0.70))
def test_detection_just_past(peaks):
    margin = margins.detection("c", 0.452, peaks)
    assert not margin.met and margin.value == pytest.approx(99.9)


@pytest.mark.parametrize("peaks, met", [(peaks, True) for peaks in orders(1.0801, 1.2)]
                         + [(peaks, False) for peaks in orders(1.0799, 1.2)])
def test_full_flag_at_ninety_percent(peaks, met):
    assert margins.flagged("c", 1.2, peaks).met == met


@pytest.mark.parametrize("position", ["after_rise", "after_fall", "constant"])
@pytest.mark.parametrize("highest, met", [(0.3519, True), (0.3521, False)])
def test_quiet_edge_takes_the_highest_peak(position, highest, met):
    peaks = {name: 0.01 for name in ("after_rise", "after_fall", "constant")}
    peaks[position] = highest
    margin = margins.quiet("c", 0.452, peaks)
    assert margin.met == met and margin.value == pytest.approx(100.1 if met else 99.9)


@pytest.mark.parametrize("late, met", [(0.5999, True), (0.6001, False)])
@pytest.mark.parametrize("recoveries_order", [0, 1])
def test_front_takes_the_later_recovery(late, met, recoveries_order):
    recoveries = orders(late, 0.3)[recoveries_order]
    margin = margins.front("c", recoveries, {"rise": 0.6, "fall": 0.6}, {"rise": 0.16, "fall": 0.21})
    assert margin.met == met and margin.value == pytest.approx(0.1 if met else -0.1)


@pytest.mark.parametrize("late_cycle", [0, 1])
@pytest.mark.parametrize("closing, fails", [(-0.0001, False), (0.0001, True)])
def test_on_time_data_comes_after_the_latch_closes(late_cycle, closing, fails):
    """Data changes 0.5 ns before each CLK rise, at 4.725 and 9.725 ns."""
    clock = {"ckl_fall0": 3.2e-9, "ckl_fall1": 8.2e-9}
    clock[f"ckl_fall{late_cycle}"] = (4.725 + 5 * late_cycle + closing) * 1e-9
    if fails:
        with pytest.raises(MarginError, match="after the on-time data change"):
            margins.on_time(clock, TYPICAL)
    else:
        margins.on_time(clock, TYPICAL)


def test_zero_timing_margin_is_missed():
    front = margins.front("c", {"rise": 0.5, "fall": 0.3}, {"rise": 0.5, "fall": 0.5}, {"rise": 0.1, "fall": 0.1})
    assert front.value == 0.0 and not front.met


def late_figures(sn_cross, q_cross=0.0, err_flag=0.0):
    return {"ckl_fall": 3.0, "ctl_rise": 2.6, "pck_fall": 3.2, "sn_cross": sn_cross, "q_cross": q_cross,
            "err_flag": err_flag}


@pytest.mark.parametrize("sn_cross, met", [(2.9999, True), (3.0001, False)])
@pytest.mark.parametrize("order", [0, 1])
def test_back_takes_the_later_edge(sn_cross, met, order):
    late = orders(late_figures(sn_cross), late_figures(2.7))[order]
    setups = {"rise": {"sn": 0.0, "q": -1.0}, "fall": {"sn": 0.0, "q": -1.0}}
    margin = margins.back("c", late, setups, 0.5)
    assert margin.met == met and margin.value == pytest.approx(0.1 if met else -0.1)


@pytest.mark.parametrize("q_cross, met", [(3.0999, True), (3.1001, False)])
@pytest.mark.parametrize("order", [0, 1])
def test_back_takes_the_later_of_sn_and_q(q_cross, met, order):
    """The sn crossing is early and clear here, so the Q crossing with its own setup sets the margin."""
    late = orders(late_figures(2.5, q_cross), late_figures(2.5, 2.8))[order]
    setups = {"rise": {"sn": 0.05, "q": -0.1}, "fall": {"sn": 0.05, "q": -0.1}}
    margin = margins.back("c", late, setups, 0.5)
    assert margin.met == met and margin.value == pytest.approx(0.1 if met else -0.1)


@pytest.mark.parametrize("err_flag, met", [(3.0899, True), (3.0901, False)])
@pytest.mark.parametrize("order", [0, 1])
def test_tree_takes_the_later_flag(err_flag, met, order):
    late = orders(late_figures(2.5, 2.5, err_flag), late_figures(2.5, 2.5, 2.9))[order]
    margin = margins.tree("c", late, 0.110, 0.7, {"rise": 0.3, "fall": 0.4})
    assert margin.met == met and margin.value == pytest.approx(0.1 if met else -0.1)


@pytest.mark.parametrize("highest, met", [(0.1199, True), (0.1201, False)])
@pytest.mark.parametrize("order", [0, 1])
def test_long_high_phase_below_ten_percent(highest, met, order):
    peaks = dict(zip(("d_low", "d_high"), (highest, 0.002) if order == 0 else (0.002, highest)))
    assert margins.long_high("c", 1.2, peaks).met == met


# REPORT FROM CASE OUTPUTS
def test_judged_figures_against_hand_values():
    clock = read_result(case("clock.txt"), "clock")
    chains = {}
    for edge in ("rise", "fall"):
        points = read_points(case(f"search_{edge}.txt"), edge)
        chains[edge] = (points[0], points[1])
    setups = {"rise": {"sn": -0.1, "q": -0.15}, "fall": {"sn": 0.0, "q": -0.05}}
    lines = margins.judge(TYPICAL, 0.45, clock, chains, setups, {"d_low": 0.002, "d_high": 0.001})
    found = {margin.name: margin for margin in lines}
    expected = {"detection": 200.0, "flag": 1180.0, "quiet": 420.0, "front": 260.0, "back": 425.0,
                "tree": 315.0, "long_high": 2.0}
    assert {name: found[name].value for name in expected} == pytest.approx(expected)
    figures = {name: value for margin in lines for name, value, _ in margin.figures
               if margin.name in ("front", "back", "tree")}
    assert figures["t_fr"] == pytest.approx(600.0)
    assert figures["clock_to_q_rise"] == pytest.approx(160.0)
    assert figures["clock_to_q_fall"] == pytest.approx(210.0)
    assert figures["t_bk"] == pytest.approx(500.0)
    assert figures["t_pc"] == pytest.approx(700.0)
    assert figures["t_det_rise"] == pytest.approx(300.0)
    assert figures["t_det_fall"] == pytest.approx(400.0)
    assert figures["q_after_ctl_rise"] == pytest.approx(100.0)
    for margin in lines:
        assert LINE.match(margin.line()), margin.line()
        assert margin.met


def test_corner_without_tree_budget_fails():
    clock = read_result(case("clock.txt"), "clock")
    points = read_points(case("search_rise.txt"), "rise")
    chains = {edge: (points[0], points[1]) for edge in ("rise", "fall")}
    setups = {edge: {"sn": 0.0, "q": 0.0} for edge in ("rise", "fall")}
    with pytest.raises(MarginError, match="tree budget"):
        margins.judge(Corner("fast", "tt", 1.32, -40), 0.45, clock, chains, setups, {"d_low": 0.0})


# THRESHOLD AGAINST OPERATING POINTS
def test_threshold_sweep_against_operating_points(tmp_path):
    """The DC sweep's errn crossing against a grid of separate operating points, 2 mV apart."""
    cells = margins.netlists(SCHEMATICS)
    deck = margins.threshold_deck(TYPICAL, cells)
    grid = [round(0.300 + 0.002 * index, 3) for index in range(151)]
    points = []
    for index, level in enumerate(grid):
        points += [f"alter vforce dc = {level}", "op", f"let errn{index} = v(xdut.errn)",
                   f'echo "grid {level} $&errn{index}"']
    deck = deck.replace("quit\n", "\n".join(points) + "\nquit\n")
    output = run_ngspice(deck, tmp_path)
    threshold = read_result(output, "threshold")["threshold"]
    errn = dict((float(level), float(value)) for level, value in re.findall(r"^grid (\S+) (\S+)$", output, re.M))
    assert len(errn) == len(grid)

    half = TYPICAL.vdd / 2
    below = [level for level in grid if errn[level] > half]
    above = [level for level in grid if errn[level] < half]
    assert below and above and max(below) < min(above)
    low, high = max(below), min(above)
    crossing = low + (errn[low] - half) / (errn[low] - errn[high]) * (high - low)
    assert threshold == pytest.approx(crossing, abs=0.0005)


# COMMITTED REPORT
def report_margins(text):
    """Margin lines of a report as (name, corner, met)."""
    found = []
    for line in text.splitlines():
        if line.startswith(("#", "netlists ", "summary ")):
            continue
        match = LINE.match(line)
        assert match, line
        found.append((match.group(1), match.group(2), match.group(9) == "met"))
    return found


def missing_rows(text, pending):
    rows = {line.split()[0] for line in pending.splitlines() if line.strip()}
    return sorted(f"plan:margin:{name}" for name, _, met in report_margins(text)
                  if not met and f"plan:margin:{name}" not in rows)


def test_committed_report_covers_both_corners_after_extraction():
    text = (ROOT / "benches" / "margins.txt").read_text()
    assert "netlists build/extracted " in text
    names = {(name, corner) for name, corner, _ in report_margins(text)}
    corners = {corner for _, corner in names}
    assert corners == {"typ_1p20V_25C", "slow_1p08V_125C"}
    assert {name for name, _ in names} == {"detection", "flag", "quiet", "front", "back", "tree", "long_high"}
    assert len(names) == 14


def test_every_missed_margin_has_a_pending_row():
    text = (ROOT / "benches" / "margins.txt").read_text()
    assert missing_rows(text, (ROOT / "signoff" / "pending").read_text()) == []


@pytest.mark.parametrize("pending, missing", [("", ["plan:margin:front"]),
                                               ("plan:margin:front   T_FR short at ss\n", []),
                                               ("plan:margin:back   other\n", ["plan:margin:front"])])
def test_missed_margin_without_row_is_found(pending, missing):
    text = ("front slow_1p08V_125C margin=-5.0ps limit>0.0ps missed\n"
            "back slow_1p08V_125C margin=5.0ps limit>0.0ps met\n")
    assert missing_rows(text, pending) == missing
