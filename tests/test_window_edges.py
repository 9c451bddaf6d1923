import re
from pathlib import Path

import pytest

from benches import margins, window_edges
from benches.margins import MarginError
from benches.window_edges import CAPTURE_FIGURES, Capture, Search, bisect, common, guards, read_points
from zurin.characterise import CharacterisationError, Corner, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "window_edges"
SCHEMATICS = ROOT / "schematics"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
LIMITS = {"front": 200.0, "back": 200.0}
LINE = re.compile(r"^(clock|edges|guard_front|guard_back|width|common|capture|hold) \S+( (rise|fall))?"
                  r"( \w+=-?\d+\.\d(ps|%)| limit<=\d+\.\dps| met| missed)+$")


def case(name):
    return (CASES / name).read_text()


def times(front_10, front_90, back_90, back_10):
    return {("front", "10"): front_10, ("front", "90"): front_90, ("back", "90"): back_90, ("back", "10"): back_10}


# RESULT LINES
def test_points_keep_their_order():
    points = read_points(case("points.txt"), "case")
    assert [point["point"] * 1e9 for point in points] == pytest.approx([2.7, 2.95, 2.825])
    assert points[1]["err_peak"] == pytest.approx(0.0105306)


@pytest.mark.parametrize("name, message", [("points_garbled.txt", "cannot read"),
                                           ("points_missing.txt", "without exactly"),
                                           ("points_twice.txt", "printed twice"),
                                           ("points_not_number.txt", "not a finite number")])
def test_bad_point_line_fails(name, message):
    with pytest.raises(MarginError, match=message):
        read_points(case(name), name)


def bench_with_output(monkeypatch, tmp_path, output):
    monkeypatch.setattr(window_edges, "run_ngspice", lambda deck, folder: output)
    return window_edges.Bench(margins.netlists(SCHEMATICS), 4.651e-15, tmp_path)


def test_missing_point_fails(monkeypatch, tmp_path):
    bench = bench_with_output(monkeypatch, tmp_path, case("points.txt"))
    with pytest.raises(MarginError, match="4 points expected, 3 printed"):
        bench.run(Search(TYPICAL, "rise", "back", "90", 2.0, 2.6), "case", 2.0, 2.6, 4)


def test_edge_placed_elsewhere_fails(monkeypatch, tmp_path):
    bench = bench_with_output(monkeypatch, tmp_path, case("points_moved_edge.txt"))
    with pytest.raises(MarginError, match="D crosses at 2.7100 ns"):
        bench.run(Search(TYPICAL, "rise", "back", "90", 2.0, 2.6), "case", 2.0, 2.6, 1)


def test_clock_without_ctl_rise_fails(monkeypatch, tmp_path):
    bench = bench_with_output(monkeypatch, tmp_path, case("clock_missing.txt"))
    with pytest.raises(MarginError, match="no result for ctl_rise"):
        bench.clock(TYPICAL)


def test_clock_without_clk_fall_fails(monkeypatch, tmp_path):
    bench = bench_with_output(monkeypatch, tmp_path, case("clock_no_fall.txt"))
    with pytest.raises(MarginError, match="no result for clk_fall$"):
        bench.clock(TYPICAL)


def test_clock_times_from_the_clk_rise(monkeypatch, tmp_path):
    clock = bench_with_output(monkeypatch, tmp_path, case("clock.txt")).clock(TYPICAL)
    assert clock == pytest.approx({"clk_fall": 2.5, "ctl_fall": 0.534, "ctl_rise": 2.553})
    assert window_edges.capture_end(clock) == pytest.approx(4.0)
    spans = window_edges.ranges(clock)
    assert spans["front"] == pytest.approx((-0.066, 0.934)) and spans["back"] == pytest.approx((0.934, 2.553))


# FLAG LEVELS  1.2 V, so 120 mV and 1080 mV
@pytest.mark.parametrize("level, peak, expected", [("10", 0.1199, False), ("10", 0.1201, True),
                                                   ("90", 1.0799, False), ("90", 1.0801, True)])
def test_peak_against_level(level, peak, expected):
    search = Search(TYPICAL, "fall", "front", level, 0.0, 1.0)
    assert window_edges.reached({"err_peak": peak}, search) == expected


@pytest.mark.parametrize("level, threshold", [("10", "0.12"), ("90", "1.08")])
def test_deck_bisects_on_the_same_level(level, threshold):
    search = Search(TYPICAL, "rise", "back", level, 1.0, 2.5)
    deck = window_edges.search_deck(search, margins.netlists(SCHEMATICS), 4.651e-15, 1.0, 2.5, 3)
    assert f"if err_peak >= {threshold}\n" in deck


# CAPTURE TEST  Q at the end of the cycle against 600 mV
@pytest.mark.parametrize("edge, q_end, expected", [("rise", 0.5999, False), ("rise", 0.6001, True),
                                                   ("fall", 0.6001, False), ("fall", 0.5999, True)])
def test_q_against_half_supply(edge, q_end, expected):
    capture = Capture(TYPICAL, edge, 2.3, 4.0)
    assert window_edges.captured({"q_end": q_end}, capture) == expected
    assert capture.holds({"q_end": q_end}) == expected


@pytest.mark.parametrize("edge, condition", [("rise", "q_end > 0.6"), ("fall", "q_end < 0.6")])
def test_capture_deck_tests_q_at_the_cycle_end(edge, condition):
    capture = Capture(TYPICAL, edge, 2.3, 4.0)
    deck = capture.deck(margins.netlists(SCHEMATICS), 4.651e-15, 2.3, 4.0, 3)
    assert f"if {condition}\n" in deck and "err_peak" not in deck
    assert f"meas tran q_end find v(q) at={window_edges.stop_time():.6g}n\n" in deck
    search = Search(TYPICAL, edge, "back", "10", 2.3, 4.0)
    ic = re.compile(r"^\.ic .*$", re.M)
    assert ic.findall(deck) == ic.findall(search.deck(margins.netlists(SCHEMATICS), 4.651e-15, 2.3, 4.0, 3))


def test_capture_points_keep_their_order():
    points = read_points(case("capture.txt"), "case", CAPTURE_FIGURES)
    assert [point["point"] * 1e9 for point in points] == pytest.approx([3.15, 3.8])
    assert points[0]["q_end"] == pytest.approx(1.2)


@pytest.mark.parametrize("name, message", [("capture_garbled.txt", "cannot read"),
                                           ("capture_missing.txt", "without exactly d_edge, point, q_end"),
                                           ("capture_err_peak.txt", "without exactly d_edge, point, q_end")])
def test_bad_capture_line_fails(name, message):
    with pytest.raises(MarginError, match=message):
        read_points(case(name), name, CAPTURE_FIGURES)


def test_missing_capture_point_fails(monkeypatch, tmp_path):
    bench = bench_with_output(monkeypatch, tmp_path, case("capture.txt"))
    capture = Capture(TYPICAL, "rise", 2.3, 4.0)
    with pytest.raises(MarginError, match="capture point of D rise at typ_1p20V_25C: 3 points expected, 2 printed"):
        bench.run(capture, "case", 2.3, 4.0, 3)


# BISECTION
class Flag:
    """A test for bisect that reaches the level from `edge` on (opening) or up to it (end), counting runs."""

    def __init__(self, edge, opening):
        self.edge = edge
        self.opening = opening
        self.runs = []

    def __call__(self, moment):
        self.runs.append(moment)
        return moment >= self.edge if self.opening else moment <= self.edge


@pytest.mark.parametrize("opening", [True, False])
def test_bisection_reports_the_reaching_side(opening):
    test = Flag(1.2345, opening)
    found = bisect(test, 1.0, 2.0, 8, opening, "case")
    if opening:
        assert 1.2345 <= found < 1.2345 + 1 / 256
    else:
        assert 1.2345 - 1 / 256 < found <= 1.2345
    assert len(test.runs) == 8


@pytest.mark.parametrize("opening, edge, end", [(True, 1.0001, 1.0), (False, 1.9999, 2.0)])
def test_bisection_runs_the_outer_end_when_no_step_missed(opening, edge, end):
    test = Flag(edge, opening)
    assert bisect(test, 1.0, 2.0, 6, opening, "case") == pytest.approx(edge, abs=1 / 64)
    assert test.runs[-1] == end and len(test.runs) == 7


@pytest.mark.parametrize("opening, edge, message", [
    (True, 0.5, "reaches the threshold at 1000.0 ps, the start"),
    (True, 2.5, "stays below the threshold at 2000.0 ps, the end"),
    (False, 2.5, "reaches the threshold at 2000.0 ps, the end"),
    (False, 0.5, "stays below the threshold at 1000.0 ps, the start"),
])
def test_range_that_does_not_bracket_fails(opening, edge, message):
    with pytest.raises(MarginError, match=message):
        bisect(Flag(edge, opening), 1.0, 2.0, 6, opening, "case")


@pytest.mark.parametrize("edge, message", [
    (4.5, "Q takes the new level at 4000.0 ps, the end of the range"),
    (2.0, "Q keeps the old level at 2300.0 ps, the start of the range"),
])
def test_capture_range_that_does_not_bracket_fails(edge, message):
    capture = Capture(TYPICAL, "rise", 2.3, 4.0)
    with pytest.raises(MarginError, match=message):
        bisect(Flag(edge, False), capture.early, capture.late, 6, capture.opening, str(capture), capture.sense)


# LIMITS AND PICKS  ns in, ps out
@pytest.mark.parametrize("side, band, met", [("front", 0.2, True), ("front", 0.2001, False),
                                             ("back", 0.2, True), ("back", 0.2001, False)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_guard_band_limit(side, band, met, edge):
    edges = {"rise": times(0.5, 0.51, 2.0, 2.01), "fall": times(0.5, 0.51, 2.0, 2.01)}
    if side == "front":
        edges[edge] = times(0.5, 0.5 + band, 2.0, 2.01)
    else:
        edges[edge] = times(0.5, 0.51, 2.0, 2.0 + band)
    found = {(guard.side, guard.edge): guard for guard in guards("c", edges, LIMITS)}
    assert found[side, edge].band == pytest.approx(band * 1e3)
    assert found[side, edge].met == met
    assert sum(not guard.met for guard in found.values()) == (not met)


@pytest.mark.parametrize("late_front", ["rise", "fall"])
@pytest.mark.parametrize("early_back", ["rise", "fall"])
def test_common_window_takes_latest_front_and_earliest_back(late_front, early_back):
    edges = {edge: times(0.40, 0.45, 2.20, 2.30) for edge in ("rise", "fall")}
    edges[late_front][("front", "90")] = 0.50
    edges[early_back][("back", "90")] = 2.00
    opening, closing, width, share = common(edges)
    assert (opening, closing) == pytest.approx((500.0, 2000.0))
    assert width == pytest.approx(1500.0) and share == pytest.approx(0.6)


@pytest.mark.parametrize("latest", [{"rise": 3.0, "fall": 2.9}, {"rise": 2.9, "fall": 3.0}])
def test_hold_takes_the_later_capture_point(latest):
    assert window_edges.hold(latest) == pytest.approx(3.0)
    clock = {"clk_fall": 2.5, "ctl_fall": 0.534, "ctl_rise": 2.553}
    edges = {edge: times(0.40, 0.45, 2.20, 2.30) for edge in ("rise", "fall")}
    lines = window_edges.capture_lines(TYPICAL, clock, edges, latest)
    assert lines[-1] == "hold typ_1p20V_25C after_clk_rise=3000.0ps after_clk_fall=500.0ps"
    assert lines[0] == f"capture typ_1p20V_25C rise latest={latest['rise'] * 1e3:.1f}ps " \
                       f"after_clk_fall={(latest['rise'] - 2.5) * 1e3:.1f}ps resolution=3.3ps"


def test_widths_between_the_full_flag_edges():
    widths = window_edges.widths({"rise": times(0.40, 0.45, 2.20, 2.30), "fall": times(0.30, 0.32, 2.05, 2.10)})
    assert widths == pytest.approx({"rise": 1750.0, "fall": 1730.0})


def test_guard_limits_from_the_specification():
    assert window_edges.guard_limits(window_edges.LIMITS) == {"front": 200.0, "back": 200.0}
    with pytest.raises(MarginError, match="0 specs window_guard_back"):
        window_edges.guard_limits(CASES / "limits_no_back.toml")


# WHOLE SCRIPT ON A STAND-IN FOR NGSPICE
RAMPS = {"rise": (0.41, 0.49, 2.30, 2.14), "fall": (0.37, 0.45, 2.05, 1.95)}  # 10 %, 90 %, 10 %, 90 % in ns
CAPTURES = {"rise": 3.0, "fall": 2.9}  # latest captured edge in ns
TESTS = {">=": lambda value, level: value >= level, ">": lambda value, level: value > level,
         "<": lambda value, level: value < level}


def stand_in(deck, folder):
    """Runs the bisection of a search deck on a trapezoid of ERR peaks over the edge time, and of a capture
    deck on Q that takes D up to a fixed edge time, as ngspice would."""
    if "window clock run" in deck:
        return case("clock.txt")
    edge = re.search(r"^\* .*edge of D (rise|fall)|^\* capture point of D (rise|fall)", deck, re.M)
    capture = edge.group(2) is not None
    edge = edge.group(2) or edge.group(1)
    vdd = float(re.search(r"^vvdd vdd 0 (\S+)$", deck, re.M).group(1))
    front_10, front_90, back_10, back_90 = RAMPS[edge]

    def peak(seconds):
        moment = seconds * 1e9 - margins.rise_time()
        if capture:
            return vdd * ((moment <= CAPTURES[edge]) == (edge == "rise"))
        rising = 0.1 + 0.8 * (moment - front_10) / (front_90 - front_10)
        falling = 0.1 + 0.8 * (back_10 - moment) / (back_10 - back_90)
        return vdd * max(0.0, min(1.0, rising, falling))

    figure = "q_end" if capture else "err_peak"

    def point(seconds):
        return f"zurin margins point={seconds:.6g} d_edge={seconds:.6g} {figure}={peak(seconds):.6g}"

    settings = dict(re.findall(r"^set (inner|outer) = (\S+)$", deck, re.M))
    inner, outer = float(settings["inner"]), float(settings["outer"])
    lines = [point(float(moment)) for moment in re.findall(r"^set moment = (\d\S*)$", deck, re.M)]
    repeat = re.search(r"^repeat (\d+)$", deck, re.M)
    if repeat:
        sign, level = re.search(rf"^if {figure} (>=|>|<) (\S+)$", deck, re.M).groups()
        for _ in range(int(repeat.group(1))):
            moment = float(f"{(inner + outer) / 2:.6g}")
            lines.append(point(moment))
            if TESTS[sign](peak(moment), float(level)):
                inner = moment
            else:
                outer = moment
    return "\n".join(lines) + "\n"


def test_report_against_the_trapezoid(monkeypatch, tmp_path):
    monkeypatch.setattr(window_edges, "run_ngspice", stand_in)
    assert window_edges.main([str(SCHEMATICS), "--out", str(tmp_path)]) == 0
    text = (tmp_path / "window.txt").read_text()
    lines = text.splitlines()
    assert lines[0] == f"# Written by benches/window_edges.py from {SCHEMATICS}; do not edit."
    for line in lines[2:-1]:
        assert LINE.match(line), line
    assert lines[-1] == "summary guard_bands=8 missed=0"

    front, back = 1000 / 2 ** 8, 1619 / 2 ** 9
    for edge, (front_10, front_90, back_10, back_90) in RAMPS.items():
        found = dict(re.findall(r"(\w+)=(-?\d+\.\d)ps", re.search(rf"^edges typ\S+ {edge} .*$", text, re.M).group(0)))
        assert front_10 * 1e3 - 0.1 <= float(found["front_10"]) <= front_10 * 1e3 + front + 0.1
        assert front_90 * 1e3 - 0.1 <= float(found["front_90"]) <= front_90 * 1e3 + front + 0.1
        assert back_90 * 1e3 - back - 0.1 <= float(found["back_90"]) <= back_90 * 1e3 + 0.1
        assert back_10 * 1e3 - back - 0.1 <= float(found["back_10"]) <= back_10 * 1e3 + 0.1
    common_line = re.search(r"^common typ\S+ width=(\S+)ps share=(\S+)%", text, re.M)
    assert float(common_line.group(1)) == pytest.approx(1950 - 490, abs=front + back + 0.2)
    assert float(common_line.group(2)) == pytest.approx(float(common_line.group(1)) / 25, abs=0.06)

    kinds = [line.split()[0] for line in lines[2:-1]]
    assert kinds[-6:] == ["capture", "capture", "hold"] * 2 and "capture" not in kinds[:-6]
    for edge, latest in CAPTURES.items():
        found = re.search(rf"^capture typ\S+ {edge} latest=(\S+)ps after_clk_fall=(\S+)ps resolution=(\S+)ps$",
                          text, re.M)
        step = (4.0 - RAMPS[edge][2]) / 2 ** window_edges.CAPTURE_STEPS * 1e3
        assert latest * 1e3 - step - 0.1 <= float(found.group(1)) <= latest * 1e3 + 0.1
        assert float(found.group(2)) == pytest.approx(float(found.group(1)) - 2500, abs=0.11)
        assert float(found.group(3)) == pytest.approx(step, abs=0.05)
    hold = re.search(r"^hold typ\S+ after_clk_rise=(\S+)ps after_clk_fall=(\S+)ps$", text, re.M)
    rise = re.search(r"^capture typ\S+ rise latest=(\S+)ps after_clk_fall=(\S+)ps", text, re.M)
    assert hold.groups() == rise.groups()


def test_range_without_crossing_stops_the_script(monkeypatch, tmp_path, capsys):
    monkeypatch.setitem(RAMPS, "fall", (-0.2, -0.1, 2.05, 1.95))
    monkeypatch.setattr(window_edges, "run_ngspice", stand_in)
    assert window_edges.main([str(SCHEMATICS), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1
    assert error.startswith("window_edges: front 10 % edge of D fall") and "does not bracket" in error
    assert not (tmp_path / "window.txt").exists()


@pytest.mark.parametrize("latest, message", [(4.5, r"Q takes the new level at 4000\.0 ps, the end"),
                                             (1.0, r"Q keeps the old level at 204\d\.\d ps, the start")])
def test_capture_range_without_crossing_stops_the_script(monkeypatch, tmp_path, capsys, latest, message):
    monkeypatch.setitem(CAPTURES, "fall", latest)
    monkeypatch.setattr(window_edges, "run_ngspice", stand_in)
    assert window_edges.main([str(SCHEMATICS), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1
    assert error.startswith("window_edges: capture point of D fall") and re.search(message, error)
    assert "does not bracket" in error and not (tmp_path / "window.txt").exists()


def test_garbled_output_stops_the_script(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(window_edges, "run_ngspice", lambda deck, folder: case("points_garbled.txt"))
    assert window_edges.main([str(SCHEMATICS), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1 and "cannot read" in error


def test_failed_ngspice_stops_the_script(monkeypatch, tmp_path, capsys):
    def failing(deck, folder):
        raise CharacterisationError(f"{folder}: ngspice exited 1")

    monkeypatch.setattr(window_edges, "run_ngspice", failing)
    assert window_edges.main([str(SCHEMATICS), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1 and "ngspice exited 1" in error


def test_missing_netlist_stops_the_script(tmp_path, capsys):
    (tmp_path / "zr_idff_1.spice").write_text((SCHEMATICS / "zr_idff_1.spice").read_text())
    assert window_edges.main([str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1 and "zr_eclk_1.spice is missing" in error


# SECOND SIMULATION
def test_back_edge_against_single_runs(monkeypatch, tmp_path):
    """The full flag end of a rising D at tt, found by a 4-step search, against two runs of a deck written
    here: half a step inside it ERR must reach 90 % of VDD, one and a half steps outside it must not."""
    monkeypatch.setitem(window_edges.STEPS, "back", 4)
    cells = margins.netlists(SCHEMATICS)
    wire = margins.wire_capacitance(margins.tech_lef(), margins.WIRE)
    search = Search(TYPICAL, "rise", "back", "90", 1.9, 2.4)
    found = window_edges.Bench(cells, wire, tmp_path).search(search)
    step = 0.5 / 2 ** 4

    peaks = {}
    stop = margins.rise_time(1) - margins.RAMP / 2
    for name, moment in (("inside", found - step / 2), ("outside", found + 1.5 * step)):
        edge = margins.rise_time() + moment
        lines = margins.cluster(TYPICAL, cells, wire, f"D rise at {moment:.4f} ns",
                                margins.step_wave(TYPICAL, 0, [edge]), margins.clock_wave(TYPICAL))
        lines += [".control", "set num_threads=1", margins.transient(stop),
                  f"meas tran err_peak max v(err) from={edge:.6g}n to={stop:.6g}n",
                  margins.echo(["err_peak"]), "quit", ".endc", ".end"]
        output = run_ngspice("\n".join(lines) + "\n", tmp_path / name)
        peaks[name] = margins.read_result(output, name)["err_peak"]
    assert peaks["inside"] >= 0.9 * TYPICAL.vdd > peaks["outside"]


def test_capture_point_against_single_runs(monkeypatch, tmp_path):
    """The capture point of a falling D at tt, found by a 3-step search, against two runs of a deck written
    here: half a step before it Q must end the cycle low, one and a half steps after it high."""
    monkeypatch.setattr(Capture, "steps", 3)
    cells = margins.netlists(SCHEMATICS)
    wire = margins.wire_capacitance(margins.tech_lef(), margins.WIRE)
    capture = Capture(TYPICAL, "fall", 2.3, 4.0)
    found = window_edges.Bench(cells, wire, tmp_path).search(capture)
    step = 1.7 / 2 ** 3

    levels = {}
    stop = window_edges.stop_time()
    for name, moment in (("inside", found - step / 2), ("outside", found + 1.5 * step)):
        edge = margins.rise_time() + moment
        lines = margins.cluster(TYPICAL, cells, wire, f"D fall at {moment:.4f} ns",
                                margins.step_wave(TYPICAL, 1, [edge]), margins.clock_wave(TYPICAL))
        lines += [".ic v(xdut.sn)=0", ".control", "set num_threads=1", margins.transient(stop),
                  f"meas tran q_end find v(q) at={stop:.6g}n", margins.echo(["q_end"]), "quit", ".endc", ".end"]
        output = run_ngspice("\n".join(lines) + "\n", tmp_path / name)
        levels[name] = margins.read_result(output, name)["q_end"]
    assert levels["inside"] < TYPICAL.vdd / 2 < levels["outside"]


def test_unwritable_output_folder_stops_the_script_in_one_line(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(window_edges, "run_ngspice", lambda deck, folder: pytest.fail("ngspice was started"))
    blocker = tmp_path / "file"
    blocker.write_text("")
    assert window_edges.main([str(SCHEMATICS), "--out", str(blocker / "out")]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"window_edges: cannot write in {blocker / 'out' / 'runs'}: ")
    assert len(error.splitlines()) == 1
