import re
import shutil
from pathlib import Path

import pytest

from benches import margins
from benches.margins import MarginError, bisect, read_points, read_result, require
from zurin.characterise import LATCHES, CharacterisationError, Corner, run_ngspice
from zurin.liberty import read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "margins"
SCHEMATICS = ROOT / "schematics"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125)
LINE = re.compile(r"^(\w+) (\S+) (margin|peak|load|at_least)=(-?\d+\.\d)(mV|ps|fF) limit(>=|>|<)(-?\d+\.\d)(mV|ps|fF) "
                  r"(met|missed)( \w+=-?\d+\.\d(mV|ps|fF))*$")
RECORD = re.compile(r"^(window_rise|output_stage) (\S+)( \w+=\S+)+$")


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


def test_register_line_cut_short_stops_the_script_before_any_run(monkeypatch, tmp_path, capsys):
    runs = []
    monkeypatch.setattr(margins, "run_ngspice", lambda deck, folder: runs.append(folder))
    folder = netlist_folder(tmp_path)
    idff = folder / "zr_idff_1.spice"
    idff.write_text(idff.read_text().replace("XMNS qi sn vvss VSS sg13_lv_nmos w=1.00u l=0.13u ng=1",
                                             "XMNS qi sn vvss VSS sg13_lv_nmos"))
    assert margins.main([str(folder), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert error == f"margins: {idff}: zr_idff_1: XMNS has no w: 'XMNS qi sn vvss VSS sg13_lv_nmos'\n"
    assert runs == []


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


def test_unwritable_output_folder_stops_the_script_in_one_line(monkeypatch, tmp_path, capsys):
    runs = []
    monkeypatch.setattr(margins, "run_ngspice", lambda deck, folder: runs.append(folder))
    blocker = tmp_path / "file"
    blocker.write_text("")
    assert margins.main([str(SCHEMATICS), "--out", str(blocker / "out")]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"margins: cannot write in {blocker / 'out' / 'runs'}: ") and len(error.splitlines()) == 1
    assert runs == []


# WIRE CAPACITANCE
def test_kit_metal2_against_hand_calculation():
    """sg13g2_tech.lef Metal2: WIDTH 0.20, CPERSQDIST 1.81E-05 pF/um2, EDGECAPACITANCE 4.47E-05 pF/um."""
    lef = margins.tech_lef()
    if not lef.is_file():
        pytest.fail(f"{lef} is missing: set PDK_ROOT")
    # 50 um (0.20 um 1.81e-5 pF/um2 + 2 4.47e-5 pF/um) = 4.651 fF
    assert margins.wire_capacitance(lef, 50) * 1e15 == pytest.approx(4.651, abs=5e-4)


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
    placed = (margins.rise_time() + 1.5 + 0.001) * 1e-9
    test = margins.replay([{"point": placed, "err_peak": 1.2}], None, lambda point: True, "case")
    with pytest.raises(MarginError, match="ngspice ran"):
        test(1.5)


# EVENT TIMES
CLOCK_STOP = margins.rise_time(3) + margins.HALF + margins.CLOCK_TAIL


def search_stop():
    return margins.rise_time() + margins.HALF + margins.tail(read_result(case("clock.txt"), "clock"))


@pytest.mark.parametrize("value, fails", [(2e-9, True), (2.0001e-9, False), (3e-9, False), (3.0001e-9, True)])
def test_event_just_inside_and_past_its_range(value, fails):
    if fails:
        with pytest.raises(MarginError, match="edge at .* lies outside 2.0000 to 3.0000 ns"):
            margins.within({"edge": value}, "edge", 2e-9, 3e-9, "case")
    else:
        assert margins.within({"edge": value}, "edge", 2e-9, 3e-9, "case") == value


def test_clock_run_events_lie_after_their_edges():
    margins.clock_events(read_result(case("clock.txt"), "clock"), CLOCK_STOP, "case")


@pytest.mark.parametrize("name, value", [
    ("ckl_fall1", 5.3e-9),  # the CKL rise of the same cycle
    ("ctl_fall1", 7.8e-9),  # the CTL rise
    ("q_rise", 5.2e-9),  # before the CKL rise that lets it through
    ("front2", 1.3001e-8),  # past the CTL rise and its search tail
    ("clk_fall1", 5.225e-9),
])
def test_clock_run_event_on_the_wrong_edge_fails(name, value, monkeypatch, tmp_path):
    output = re.sub(rf"\b{name}=\S+", f"{name}={value:.6g}", case("clock.txt"))
    monkeypatch.setattr(margins, "run_ngspice", lambda deck, folder: output)
    with pytest.raises(MarginError, match=f"clock run at typ_1p20V_25C: {name} at"):
        margins.Bench(margins.netlists(SCHEMATICS), 0.0, tmp_path).clock(TYPICAL)


def test_search_events_lie_after_their_edges():
    for name in ("search_rise.txt", "search_fall.txt"):
        for point in read_points(case(name), name):
            margins.search_events(point, search_stop(), name)


@pytest.mark.parametrize("name, value", [
    ("ckl_fall", 0.3e-9),  # the CKL rise
    ("ctl_rise", 0.825e-9),  # the CTL fall
    ("pck_fall", 6.0e-9),  # after the end of the run
    ("sn_cross", 1.6e-9),  # before the D edge
    ("d_edge", 1.73e-9),  # away from the point asked for
])
def test_search_event_on_the_wrong_edge_fails(name, value):
    point = read_points(case("search_rise.txt"), "case")[0]
    point[name] = value
    with pytest.raises(MarginError, match=f"case: {name} at"):
        margins.search_events(point, search_stop(), "case")


def test_search_deck_reads_vvss_before_the_rising_ctl_couples_into_it():
    deck = margins.search_deck(TYPICAL, margins.netlists(SCHEMATICS), 1e-15, "rise", 0.3, True, 0.5, 1.5, 2)
    assert "meas tran vvss_peak max v(xdut.vvss) from=$&ctl_fall to=$&clk_fall" in deck
    assert deck.index("meas tran clk_fall") < deck.index("meas tran vvss_peak")


def test_setup_run_with_ckl_fall_measured_on_the_rise_fails(monkeypatch, tmp_path):
    """The review's fault: the setup figure moves by a whole phase while the back margin hardly does."""
    deck = margins.search_deck

    def rising(*args, **kwargs):
        text = deck(*args, **kwargs)
        assert text.count("meas tran ckl_fall when v(ckl)=0.6 fall=1") == 1
        return text.replace("meas tran ckl_fall when v(ckl)=0.6 fall=1", "meas tran ckl_fall when v(ckl)=0.6 rise=1")

    monkeypatch.setattr(margins, "search_deck", rising)
    clock = read_result(case("clock.txt"), "clock")
    bench = margins.Bench(margins.netlists(SCHEMATICS), 4.651e-15, tmp_path)
    moment = (clock["ckl_fall1"] - clock["clk_rise1"]) * 1e9 - 0.3
    with pytest.raises(MarginError, match="ckl_fall at 0.* lies outside 2.7"):
        bench.search(TYPICAL, clock, "rise", False, "setup_end", moment, moment, 0, moment)


def test_negative_q_transition_fails(monkeypatch, tmp_path):
    output = case("load_slow.txt")
    value = re.search(r"\bq_fall3=(\S+)", output).group(1)
    monkeypatch.setattr(margins, "run_ngspice", lambda deck, folder: output.replace(f"q_fall3={value}",
                                                                                    f"q_fall3=-{value}", 1))
    with pytest.raises(MarginError, match="Q load sweep at slow_1p08V_125C, 0.000 fF: q_fall3 at -"):
        margins.Bench(margins.netlists(SCHEMATICS), 0.0, tmp_path).loads(SLOW, True)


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


def late_figures(sn_cross, q_cross=0.0, err_flag=0.0, qi_cross=0.0):
    return {"ckl_fall": 3.0, "ctl_rise": 2.6, "pck_fall": 3.2, "sn_cross": sn_cross, "q_cross": q_cross,
            "qi_cross": qi_cross,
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


@pytest.mark.parametrize("qi_cross, met", [(2.9999, True), (3.0001, False)])
@pytest.mark.parametrize("order", [0, 1])
def test_back_takes_qi_when_it_settles_last(qi_cross, met, order):
    """After a late falling D, sn and Q are early and qi, which empties into vvss once CTL rises, sets the margin."""
    late = orders(late_figures(2.5, 2.6, qi_cross=qi_cross), late_figures(2.5, 2.6, qi_cross=2.7))[order]
    setups = {"rise": {"sn": 0.05, "q": -0.1}, "fall": {"sn": 0.05, "q": -0.1}}
    margin = margins.back("c", late, setups, 0.5)
    assert margin.met == met and margin.value == pytest.approx(0.1 if met else -0.1)
    figures = {name: value for name, value, _ in margin.figures}
    assert figures["qi_after_ctl_rise" if order == 0 else "qi_after_ctl_fall"] == pytest.approx((qi_cross - 2.6) * 1e3)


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


# Q LOAD
GRID = margins.Q_LOADS + (margins.Q_LOAD_TOP,)


def load_point(load, err=0.001, rise=0.3, fall=0.3):
    """Figures of one load in pF, the same at every register; ERR in V, transitions in ns."""
    point = {"load": load * 1e-12}
    for index in range(margins.REGISTERS):
        point.update({f"err{index}": err, f"q_rise{index}": rise * 1e-9, f"q_fall{index}": fall * 1e-9})
    return point


def swept(transition, edge="fall", loads=GRID, steps=margins.Q_LOAD_STEPS):
    """The points that the slow corner's deck prints for a Q transition (ns) of the load (pF): every load, then
    the bisection after the first load that is too slow."""
    def run(load):
        return load_point(load, **{edge: transition(load)})

    points = [run(load) for load in loads]
    holds = [transition(load) <= 0.8 for load in loads]
    if all(holds) or not holds[0]:
        return points
    early, late = loads[holds.index(False) - 1], loads[holds.index(False)]
    for _ in range(steps):
        middle = (early + late) / 2
        points.append(run(middle))
        early, late = (middle, late) if transition(middle) <= 0.8 else (early, middle)
    return points


def test_limits_come_from_the_liberty_tables():
    # a latch's outputs have load grids of their own (tests/test_latch.py)
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        text = (ROOT / "lib" / f"zurin_{corner}.lib").read_text()
        assert float(re.search(r"default_max_transition : (\S+);", text).group(1)) == margins.MAX_TRANSITION
        library = read(ROOT / "lib" / f"zurin_{corner}.lib")
        found = {float(pin.get("max_capacitance")) for cell in library.children("cell") if cell.args[0] not in LATCHES
                 for pin in cell.children("pin") if pin.get("max_capacitance") is not None}
        assert found == {margins.MAX_CAPACITANCE}


def test_load_points_are_read_in_the_order_ngspice_ran_them():
    points = read_points(case("load_slow.txt"), "case", "load")
    assert [round(point["load"] * 1e15, 3) for point in points] == [0, 5, 10, 20, 50, 80, 120, 200, 160, 140, 150,
                                                                    145, 147.5]
    assert points[6]["q_fall7"] * 1e12 == pytest.approx(653.23)


def test_garbled_load_output_fails():
    with pytest.raises(MarginError, match="err5"):
        read_points(case("load_garbled.txt"), "case", "load")


def test_load_sweep_missing_a_figure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(margins, "run_ngspice", lambda deck, folder: case("load_missing.txt"))
    with pytest.raises(MarginError, match="no result for q_fall7"):
        margins.Bench(margins.netlists(SCHEMATICS), 0.0, tmp_path).loads(TYPICAL, False)


@pytest.mark.parametrize("register", [0, 7])
@pytest.mark.parametrize("peak, met", [(0.1199, True), (0.1201, False)])
def test_q_load_takes_the_highest_err_of_every_register(register, peak, met):
    point = load_point(0.05)
    point[f"err{register}"] = peak
    margin = margins.q_load("c", 1.2, point)
    assert margin.met == met and margin.value == pytest.approx(peak * 1e3)


@pytest.mark.parametrize("register", [0, 7])
def test_q_load_reports_the_slowest_register(register):
    point = load_point(0.05, rise=0.2, fall=0.25)
    point[f"q_rise{register}"] = 0.21e-9
    point[f"q_fall{register}"] = 0.27e-9
    margin = margins.q_load("c", 1.2, point)
    assert margin.line() == "q_load c peak=1.0mV limit<120.0mV met load=50.0fF q_rise=210.0ps q_fall=270.0ps"


@pytest.mark.parametrize("rise, fall, fits", [(0.7999, 0.5, True), (0.5, 0.7999, True),
                                              (0.8001, 0.5, False), (0.5, 0.8001, False)])
def test_slower_of_rise_and_fall_against_max_transition(rise, fall, fits):
    point = load_point(0.1, rise=rise, fall=fall)
    assert margins.slower(point) == pytest.approx(max(rise, fall) * 1e-9)
    assert margins.fits(point) == fits


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_largest_load_bisects_after_the_first_slow_load(edge):
    """5.2 ns/pF passes 0.8 ns at 153.8 fF: steps at 160 (slow), 140, 150, 155 (slow) and 152.5 fF."""
    margin = margins.largest_load("s", swept(lambda load: 5.2 * load, edge), GRID, margins.Q_LOAD_STEPS)
    assert margin.line() == ("q_load_max s load=152.5fF limit>=120.0fF met transition=793.0ps above=155.0fF "
                             "transition_above=806.0ps max_transition=800.0ps")


@pytest.mark.parametrize("crossing", [0.1212, 0.1337, 0.1476, 0.1524, 0.1663, 0.1987])
def test_largest_load_is_the_last_passing_step_whatever_the_order(crossing):
    margin = margins.largest_load("s", swept(lambda load: 0.8 * load / crossing), GRID, margins.Q_LOAD_STEPS)
    figures = {name: value for name, value, _ in margin.figures}
    assert margin.value <= crossing * 1e3 < figures["above"]
    assert figures["above"] - margin.value == pytest.approx(80 / 2 ** margins.Q_LOAD_STEPS)


@pytest.mark.parametrize("crossing, label, value, met", [
    (0.1201, "load", 120.0, True),  # 0.12 pF is just fast enough, every step above is not
    (0.1199, "load", 118.75, False),  # 0.12 pF is just too slow, bisected down from it
    (0.2001, "at_least", 200.0, True),  # even the top load passes
    (0.1999, "load", 197.5, True),  # the top load is just too slow
])
def test_largest_load_just_inside_and_past(crossing, label, value, met):
    margin = margins.largest_load("s", swept(lambda load: 0.8 * load / crossing), GRID, margins.Q_LOAD_STEPS)
    assert (margin.label, margin.met) == (label, met) and margin.value == pytest.approx(value)


def test_top_load_that_passes_says_at_least():
    margin = margins.largest_load("s", swept(lambda load: 3.9 * load), GRID, margins.Q_LOAD_STEPS)
    assert margin.line() == ("q_load_max s at_least=200.0fF limit>=120.0fF met transition=780.0ps "
                             "max_transition=800.0ps")


def test_largest_load_from_a_recorded_slow_sweep():
    points = read_points(case("load_slow.txt"), "case", "load")
    points = [require(point, margins.LOAD_FIGURES, "case") for point in points]
    found = margins.load_margins("slow_1p08V_125C", 1.08, points, True)
    assert [margin.name for margin in found] == ["q_load"] * 13 + ["q_load_max"]
    assert [margin.figures[0][1] for margin in found[:-1]] == pytest.approx(
        [0, 5, 10, 20, 50, 80, 120, 140, 145, 147.5, 150, 160, 200])
    assert found[-1].line() == ("q_load_max slow_1p08V_125C load=147.5fF limit>=120.0fF met transition=796.4ps "
                                "above=150.0fF transition_above=809.4ps max_transition=800.0ps")
    assert all(margin.met for margin in found)


@pytest.mark.parametrize("change, message", [
    (lambda points: points[:-1], "5 bisection steps expected, 4 printed"),
    (lambda points: points + points[-1:], "5 bisection steps expected, 6 printed"),
    (lambda points: points[:8] + [load_point(0.161, fall=0.9)] + points[9:], "where the bisection asks"),
    (lambda points: points[:3] + [load_point(0.021)] + points[4:], "ran 21.000 fF where 20 fF was asked"),
    (lambda points: points[:5], "8 loads expected, 5 printed"),
])
def test_broken_load_search_fails(change, message):
    with pytest.raises(MarginError, match=message):
        margins.largest_load("s", change(swept(lambda load: 5.2 * load)), GRID, margins.Q_LOAD_STEPS)


def test_load_search_without_a_fast_enough_load_fails():
    with pytest.raises(MarginError, match="already at 0 fF"):
        margins.largest_load("s", swept(lambda load: 0.81 + load), GRID, margins.Q_LOAD_STEPS)


def test_bisection_steps_after_a_passing_top_load_fail():
    points = swept(lambda load: 3.9 * load) + [load_point(0.16)]
    with pytest.raises(MarginError, match="although the top load passes"):
        margins.largest_load("s", points, GRID, margins.Q_LOAD_STEPS)


def test_typical_sweep_takes_exactly_the_grid():
    points = [load_point(load) for load in reversed(margins.Q_LOADS)]
    with pytest.raises(MarginError, match="ngspice ran 120.000 fF where 0 fF was asked"):
        margins.load_margins("t", 1.2, points, False)
    points = [load_point(load) for load in margins.Q_LOADS]
    assert len(margins.load_margins("t", 1.2, points, False)) == len(margins.Q_LOADS)
    with pytest.raises(MarginError, match="8 loads printed"):
        margins.load_margins("t", 1.2, points + [load_point(0.2)], False)


@pytest.mark.parametrize("processes", [("tt",), ("tt", "ss", "ss")])
def test_slow_corner_must_be_single(processes):
    with pytest.raises(MarginError, match="exactly one"):
        margins.slow_corner([Corner(f"c{index}", process, 1.0, 25) for index, process in enumerate(processes)])


def test_load_deck_loads_every_register_and_bisects_at_the_slow_corner():
    cells = margins.netlists(SCHEMATICS)
    deck = margins.load_deck(SLOW, cells, 1e-15, GRID, margins.Q_LOAD_STEPS)
    for index in range(1, margins.REGISTERS):
        assert f"xload{index} d ckl ctl vdd q{index} err{index} vdd 0 zr_idff_1" in deck
        assert f"\ncq{index} q{index} 0 0\n" in deck
    assert "\nvd1 " not in deck and deck.count("alter cq7 = ") == len(GRID) + 1
    assert "repeat 5" in deck and "if slowest > 8e-10" in deck
    assert "repeat" not in margins.load_deck(TYPICAL, cells, 1e-15, margins.Q_LOADS)


# D RISE IN THE WINDOW
def test_window_record_against_the_run():
    result = require(read_result(case("window.txt"), "case"), margins.WINDOW_FIGURES, "case")
    assert margins.window_rise("typ_1p20V_25C", result).line() == (
        "window_rise typ_1p20V_25C d_after_ctl=200.4ps sn_middle=767.3mV q_middle=7.9mV q_late=11.4mV supply=5.3uA")


def test_window_deck_gives_the_register_under_test_its_own_supply():
    deck = margins.window_deck(TYPICAL, margins.netlists(SCHEMATICS), 1e-15, 0.85, 0.7)
    assert "\nvvdd_dut vdd_dut 0 1.2\n" in deck
    assert "\nxdut d ckl ctl vdd q err vdd_dut 0 zr_idff_1\n" in deck
    assert "xload7 d7 ckl ctl vdd q7 err7 vdd 0 zr_idff_1" in deck
    assert "avg i(vvdd_dut) from=$&ctl_fall to=$&ctl_rise" in deck


@pytest.mark.parametrize("output, message", [(case("window_missing.txt"), "no result for q_late"),
                                             (None, "failed!")])
def test_window_figure_not_measured_fails(monkeypatch, tmp_path, output, message):
    def run(deck, folder):
        if output is None:
            raise CharacterisationError(f"{folder}: meas tran q_late find v(q) at=$&ctl_start failed!")
        return output

    monkeypatch.setattr(margins, "run_ngspice", run)
    clock = read_result(case("clock.txt"), "clock")
    with pytest.raises(MarginError, match=message):
        margins.Bench(margins.netlists(SCHEMATICS), 0.0, tmp_path).window(TYPICAL, clock)


# OUTPUT STAGE
def test_output_stage_of_the_schematic():
    stage = margins.output_stage(SCHEMATICS / "zr_idff_1.spice")
    assert stage.names == ["XMNO", "XMPO0", "XMPO1"] and stage.charge_names == ["XMCQ"]
    assert stage.wiring == {"sn": 0, "qi": 0, "q": 0} and stage.capacitors == 0


def test_wiring_capacitance_against_hand_sums():
    """sn: Cw1, Cw2, Cw3 and Cw7 (continued); qi: Cw3 and Cw5; Q: Cw1 and Cw6; Cw4 touches none."""
    stage = margins.output_stage(CASES / "idff_stage_extracted.spice")
    assert stage.names == ["X6", "X17", "X22"] and stage.charge_names == ["X25"] and stage.capacitors == 7
    assert {net: value * 1e15 for net, value in stage.wiring.items()} == pytest.approx(
        {"sn": 0.1 + 0.2 + 0.3 + 0.6, "qi": 0.3 + 0.4, "q": 0.1 + 0.5})


@pytest.mark.parametrize("name, message", [
    ("idff_old_extracted.spice", "has no net qi, so Q has no output stage of its own"),
    ("idff_q_on_vvss.spice", "XMNO drives Q from vvss"),
    ("idff_bad_capacitor.spice", "Cw5: '4e-1.6' is not a value"),
    ("idff_no_charge_gate.spice", "no device of zr_idff_1 is a gate capacitor on qi"),
])
def test_netlist_without_an_output_stage_fails(name, message):
    with pytest.raises(MarginError, match=message):
        margins.output_stage(CASES / name)


def test_old_netlist_stops_the_script_before_any_run(monkeypatch, tmp_path, capsys):
    runs = []
    monkeypatch.setattr(margins, "run_ngspice", lambda deck, folder: runs.append(folder))
    folder = netlist_folder(tmp_path, "idff_old_extracted.spice")
    assert margins.main([str(folder), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1 and "no net qi" in error
    assert runs == []


@pytest.mark.parametrize("charge, charge_qi, q_end, message", [
    (-4.8e-15, -6e-15, 0.1081, "still at 108.1 mV"),
    (1e-16, -6e-15, 0.001, "sn took a charge of 1.000e-16 C"),
    (-4.8e-15, 2e-16, 0.001, "qi took a charge of 2.000e-16 C"),
])
def test_stage_run_that_makes_no_sense_fails(charge, charge_qi, q_end, message):
    stage = margins.output_stage(SCHEMATICS / "zr_idff_1.spice")
    with pytest.raises(MarginError, match=message):
        margins.stage_record("s", 1.08, {"charge": charge, "charge_qi": charge_qi, "q_end": q_end}, stage)


def test_stage_record_line():
    stage = margins.output_stage(CASES / "idff_stage_extracted.spice")
    record = margins.stage_record("c", 1.2, {"charge": -4.8e-15, "charge_qi": -6e-15, "q_end": 0.0001}, stage)
    assert record.line() == ("output_stage c gate=4.000fF charge_gate=5.000fF wire_sn=1.200fF wire_qi=0.700fF "
                             "wire_q=0.600fF capacitors=7 devices=X6,X17,X22,X25")


def test_gate_charge_against_oxide_capacitance(tmp_path):
    """sg13g2_moslv_parm.lib: toxo 2.2404 nm (NMOS) and 1.9704 nm (PMOS), epsroxo 3.9. The output stage is one
    0.70/0.13 NMOS and two 0.70/0.13 PMOS. Over a full sn swing the channel charge comes to less than Cox W L
    (it starts at the threshold), and the overlaps and the Miller charge of the Q swing add to it."""
    epsilon = 3.9 * 8.854e-12
    hand = (epsilon / 2.2404e-9 * 0.70 + epsilon / 1.9704e-9 * 1.40) * 0.13e-12 * 1e15  # fF
    assert hand == pytest.approx(4.592, abs=0.001)
    cells = margins.netlists(SCHEMATICS)
    stage = margins.output_stage(cells.idff)
    output = run_ngspice(margins.stage_deck(TYPICAL, cells, stage), tmp_path)
    result = require(read_result(output, "stage"), ["charge", "charge_qi", "q_end"], "stage")
    gate = -result["charge"] / TYPICAL.vdd * 1e15
    assert 0.7 * hand < gate < 1.4 * hand

    # The gate capacitor on qi is one 1.00/0.35 NMOS. Its channel forms only above the threshold, so the charge
    # over a full swing stays below Cox W L but well above half of it.
    hand_qi = epsilon / 2.2404e-9 * 1.00 * 0.35e-12 * 1e15
    assert hand_qi == pytest.approx(5.394, abs=0.001)
    charge_gate = -result["charge_qi"] / TYPICAL.vdd * 1e15
    assert 0.5 * hand_qi < charge_gate < hand_qi


# COMMITTED REPORT
def report_margins(text):
    """Margin lines of a report as (name, corner, met)."""
    found = []
    for line in text.splitlines():
        if line.startswith(("#", "netlists ", "summary ")) or RECORD.match(line):
            continue
        match = LINE.match(line)
        assert match, line
        found.append((match.group(1), match.group(2), match.group(9) == "met"))
    return found


def missing_rows(text, pending):
    rows = {line.split()[0] for line in pending.splitlines() if line.strip()}
    return sorted(f"plan:margin:{name}" for name, _, met in report_margins(text)
                  if not met and f"plan:margin:{name}" not in rows)


CLUSTER_MARGINS = {"detection", "flag", "quiet", "front", "back", "tree", "long_high"}
BOTH = {"typ_1p20V_25C", "slow_1p08V_125C"}


def test_committed_report_covers_both_corners_after_extraction():
    text = (ROOT / "benches" / "margins.txt").read_text()
    assert "netlists build/extracted " in text
    names = {(name, corner) for name, corner, _ in report_margins(text) if name in CLUSTER_MARGINS}
    assert {corner for _, corner in names} == BOTH
    assert {name for name, _ in names} == CLUSTER_MARGINS
    assert len(names) == 14


def test_committed_report_has_the_q_load_and_output_stage_lines():
    text = (ROOT / "benches" / "margins.txt").read_text()
    found = report_margins(text)
    loads = [corner for name, corner, _ in found if name == "q_load"]
    assert all(loads.count(corner) >= len(margins.Q_LOADS) for corner in BOTH)
    assert [corner for name, corner, _ in found if name == "q_load_max"] == ["slow_1p08V_125C"]
    records = [RECORD.match(line).group(1, 2) for line in text.splitlines() if RECORD.match(line)]
    assert sorted(records) == sorted((name, corner) for name in ("window_rise", "output_stage") for corner in BOTH)
    assert "left out" not in text


def test_every_missed_margin_has_a_pending_row():
    text = (ROOT / "benches" / "margins.txt").read_text()
    assert missing_rows(text, (ROOT / "signoff" / "pending").read_text()) == []


def test_committed_miss_without_its_row_is_found():
    text = (ROOT / "benches" / "margins.txt").read_text()
    pending = (ROOT / "signoff" / "pending").read_text()
    rows = [line for line in pending.splitlines() if line.split()[:1] == ["plan:margin:front"]]
    assert len(rows) == 1
    assert missing_rows(text, pending.replace(rows[0] + "\n", "")) == ["plan:margin:front"]
