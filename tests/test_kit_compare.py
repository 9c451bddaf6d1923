import re
import shutil
from bisect import bisect_right
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from benches import kit_compare
from benches.kit_compare import (ECLK, IDFF, KIT, Capture, ClockPin, CompareError, Energy, Leakage, Point, capture,
                                 clock_pin, energies, energy_check, leakage, leakage_states, point, report, settled,
                                 simulate, worst)
from zurin.characterise import CharacterisationError, corners, kit_path
from zurin.netlist import read_subcircuit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "kit_compare"
SCHEMATICS = ROOT / "schematics"
KIT_SCHEMATIC = kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
KIT_LIBERTY = kit_path("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
TYPICAL_LIMITS = CASES / "typical.limits.toml"
WINDOW = CASES / "window.txt"
CLUSTER_NAMES = kit_compare.TIMING_FIGURES + kit_compare.SPLIT_FIGURES
LINE = re.compile(r"^clock_to_q (\S+) load=(\d+\.\d)fF edge=(rise|fall) ratio=(\d+\.\d{3}) goal<=1\.500 (met|missed)"
                  r"((?: \w+=-?\d+\.\dps){6}) pin_ratio=\d+\.\d{3}$")

# Oxide thickness (toxo) of the kit's lv MOS model cards, for the gate capacitance per area
OXIDE = {"n": 2.2404e-9, "p": 1.9704e-9}
EPSILON_OXIDE = 3.9 * 8.854e-12


def case(name):
    return (CASES / name).read_text()


def canned(monkeypatch, text):
    monkeypatch.setattr(kit_compare, "run_ngspice", lambda deck, folder: text)


def figures(line):
    match = LINE.match(line)
    assert match, line
    return {name: float(value) for name, value in re.findall(r"(\w+)=(-?\d+\.\d)ps", match.group(6))}


def compare(out, netlists=SCHEMATICS, kit=KIT_SCHEMATIC, window=WINDOW, *options):
    return kit_compare.main([str(netlists), "--kit", str(kit), "--window", str(window), "--out", str(out), *options])


def require_kit():
    for path in (KIT_SCHEMATIC, KIT_LIBERTY):
        if not path.is_file():
            pytest.fail(f"{path} is missing: set PDK_ROOT")


def typical():
    return corners(TYPICAL_LIMITS)[0]


# RESULT LINES
def test_case_runs_split_as_by_hand(monkeypatch, tmp_path):
    canned(monkeypatch, case("cluster.txt"))
    cluster = simulate("", tmp_path, CLUSTER_NAMES, "cluster")
    canned(monkeypatch, case("kit.txt"))
    kit = simulate("", tmp_path, kit_compare.TIMING_FIGURES, "kit")
    canned(monkeypatch, case("idff.txt"))
    alone = simulate("", tmp_path, kit_compare.TIMING_FIGURES, "idff")
    rise = point("typ_1p20V_25C", 0.004, "rise", cluster, kit, alone)
    fall = point("typ_1p20V_25C", 0.004, "fall", cluster, kit, alone)

    # 5.2483 ns CLK rise, CKL 5.3508, ckp 5.5156, Q 5.6490; the kit's Q 5.4361; zr_idff_1 alone 5.47658
    assert (rise.idff, rise.eclk, rise.stage, rise.data, rise.kit, rise.pin) == \
        pytest.approx((400.7, 102.5, 164.8, 133.4, 187.8, 228.3))
    assert (rise.ratio, rise.pin_ratio) == (2.134, 1.216)

    # 10.2483 ns CLK rise, CKL 10.3508, ckn 10.4283, Q 10.6261; the kit's Q 10.4342; alone 10.4919
    assert (fall.idff, fall.eclk, fall.stage, fall.data, fall.kit, fall.pin) == \
        pytest.approx((377.8, 102.5, 77.5, 197.8, 185.9, 243.6))
    assert (fall.ratio, fall.pin_ratio) == (2.032, 1.310)


@pytest.mark.parametrize("name, message", [("cluster_garbled.txt", "cannot read"),
                                           ("cluster_not_number.txt", "not a number"),
                                           ("cluster_twice.txt", "printed twice"),
                                           ("cluster_missing.txt", "t_local2"),
                                           ("kit.txt", "t_ckl1")])
def test_bad_cluster_output_fails(monkeypatch, tmp_path, name, message):
    canned(monkeypatch, case(name))
    with pytest.raises(CompareError, match=message):
        simulate("", tmp_path, CLUSTER_NAMES, "cluster")


def test_empty_output_fails(monkeypatch, tmp_path):
    canned(monkeypatch, "")
    with pytest.raises(CompareError, match="no result"):
        simulate("", tmp_path, kit_compare.TIMING_FIGURES, "kit")


@pytest.mark.parametrize("name, message", [("kit_glitch.txt", "not fall cleanly"),
                                           ("kit_not_at_rail.txt", "not rise cleanly")])
def test_q_off_its_rails_fails(monkeypatch, tmp_path, name, message):
    canned(monkeypatch, case(name))
    result = simulate("", tmp_path, kit_compare.TIMING_FIGURES, "kit")
    with pytest.raises(CompareError, match=message):
        settled(result, 1.2, "kit")


@pytest.mark.parametrize("after, fails", [(0.6, True), (0.418, False)])
def test_q_short_of_the_far_rail_passes_the_middle(monkeypatch, tmp_path, after, fails):
    canned(monkeypatch, case("kit.txt"))
    result = simulate("", tmp_path, kit_compare.TIMING_FIGURES, "kit") | {"v_after2": after}
    if fails:
        with pytest.raises(CompareError, match="not fall cleanly"):
            settled(result, 1.2, "kit")
    else:
        assert settled(result, 1.2, "kit") is result


@pytest.mark.parametrize("offset, fails", [(-0.0967e-9, True), (-0.0965e-9, False), (0.0965e-9, False),
                                           (0.0967e-9, True)])
def test_clock_rise_placed_within_a_ramp(monkeypatch, tmp_path, offset, fails):
    canned(monkeypatch, case("kit.txt"))
    result = simulate("", tmp_path, kit_compare.TIMING_FIGURES, "kit")
    result |= {"t_clk2": kit_compare.rise_time(2) * 1e-9 + offset, "t_q2": kit_compare.rise_time(2) * 1e-9 + 0.2e-9}
    if fails:
        with pytest.raises(CompareError, match="t_clk2 at"):
            kit_compare.placed(result, "kit")
    else:
        assert kit_compare.placed(result, "kit") is result


# GOAL AND WORST
def make_point(idff, kit, corner="typ_1p20V_25C", edge="rise", pin=250.0):
    return Point(corner, 0.004, edge, idff, 100.0, 100.0, idff - 200.0, kit, pin)


@pytest.mark.parametrize("idff, kit, met", [(300.0, 200.0, True), (300.2, 200.0, False),
                                            (150.0, 100.0, True), (150.1, 100.0, False),
                                            (450.2, 300.1, True)])
def test_goal_at_one_and_a_half_as_printed(idff, kit, met):
    assert make_point(idff, kit).met == met
    assert ("ratio=1.500 goal<=1.500 met" in make_point(idff, kit).line()) == met


def test_goal_is_judged_on_the_cluster_not_the_pin():
    assert not make_point(400.0, 200.0, pin=250.0).met
    assert make_point(290.0, 200.0, pin=450.0).met


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_largest_ratio(order):
    candidates = [make_point(240.0, 200.0, edge="rise"), make_point(310.0, 200.0, "slow_1p08V_125C", "fall")]
    chosen = [candidates[index] for index in order]
    assert worst(chosen) is candidates[1]
    summary = sample_report(chosen).splitlines()[-1]
    assert summary == ("summary points=2 missed=1 worst_ratio=1.550 at=slow_1p08V_125C/4.0fF/fall "
                       "goal<=1.500 missed")


# CAPTURE
def capture_points(bench, edge, boundary, vdd=1.2, steps=kit_compare.STEPS, shift=None):
    """The points that ngspice would print for a register that takes every D edge up to `boundary` ns."""
    reference = kit_compare.reference_time(bench)
    early, late = kit_compare.SPANS[bench]
    new, old = (vdd, 0.0) if edge == "rise" else (0.0, vdd)

    def run(moment):
        return {"point": (reference + moment) * 1e-9, "t_ref": reference * 1e-9,
                "d_edge": (reference + moment) * 1e-9, "q_end": new if moment <= boundary else old}

    points = [run(early), run(late)]
    low, high = early, late
    for index in range(steps):
        middle = (low + high) / 2
        points.append(run(middle))
        if index == shift:
            points[-1] = dict(points[-1], point=points[-1]["point"] + 2e-12, d_edge=points[-1]["d_edge"] + 2e-12)
        if middle <= boundary:
            low = middle
        else:
            high = middle
    return points


@pytest.mark.parametrize("bench, edge, boundary", [("kit", "rise", -0.1164), ("idff", "fall", -0.0898),
                                                   ("cluster", "rise", 0.6)])
def test_capture_is_the_last_step_taken(bench, edge, boundary):
    corner = typical()
    found = capture(corner, bench, edge, capture_points(bench, edge, boundary), "search")
    early, late = kit_compare.SPANS[bench]
    resolution = (late - early) / 2 ** kit_compare.STEPS
    assert boundary - resolution - 0.05e-3 <= found / 1e3 <= boundary + 0.05e-3


@pytest.mark.parametrize("boundary, message", [(-0.5, "keeps the old level with D at -400.0 ps, the start"),
                                               (0.5, "takes the new level with D at 400.0 ps, the end")])
def test_capture_outside_the_span_fails(boundary, message):
    with pytest.raises(CompareError, match=message):
        capture(typical(), "kit", "rise", capture_points("kit", "rise", boundary), "search")


def test_capture_step_where_the_bisection_does_not_ask_fails():
    points = capture_points("kit", "fall", -0.1, shift=3)
    with pytest.raises(CompareError, match="where the bisection asks"):
        capture(typical(), "kit", "fall", points, "search")


@pytest.mark.parametrize("offset, fails", [(0.999e-12, False), (1.001e-12, True)])
def test_capture_with_d_off_its_step_fails(offset, fails):
    points = capture_points("idff", "rise", 0.05)
    points[4] = dict(points[4], d_edge=points[4]["d_edge"] + offset)
    if fails:
        with pytest.raises(CompareError, match="D crosses at"):
            capture(typical(), "idff", "rise", points, "search")
    else:
        capture(typical(), "idff", "rise", points, "search")


@pytest.mark.parametrize("offset, fails", [(0.0965e-9, False), (0.0967e-9, True)])
def test_capture_reference_edge_within_a_ramp(offset, fails):
    points = capture_points("cluster", "fall", 0.45)
    points[2] = dict(points[2], t_ref=points[2]["t_ref"] + offset)
    if fails:
        with pytest.raises(CompareError, match="t_ref at"):
            capture(typical(), "cluster", "fall", points, "search")
    else:
        capture(typical(), "cluster", "fall", points, "search")


def test_capture_with_a_point_short_or_a_figure_missing_fails():
    points = capture_points("kit", "rise", -0.1)
    with pytest.raises(CompareError, match="12 points expected, 11 printed"):
        capture(typical(), "kit", "rise", points[:-1], "search")
    points[5] = {name: value for name, value in points[5].items() if name != "q_end"}
    with pytest.raises(CompareError, match="no result for q_end"):
        capture(typical(), "kit", "rise", points, "search")


def test_garbled_capture_output_stops_the_script(monkeypatch, tmp_path, capsys):
    canned(monkeypatch, "zurin margins point=5e-09 t_ref=5.2e-09 d_edge=\n")
    assert compare(tmp_path) == 1
    error = capsys.readouterr().err
    assert error.startswith("kit_compare: zr_idff_1 cluster run at typ_1p20V_25C, 4 fF: cannot read 'zurin margins")
    assert len(error.strip().splitlines()) == 1
    assert not (tmp_path / "kit_compare.txt").exists()


@pytest.mark.parametrize("latest", [{"rise": -116.4, "fall": -119.5}, {"rise": -119.5, "fall": -116.4}])
def test_setup_is_the_earliest_and_hold_the_latest_capture(latest):
    found = Capture("typ_1p20V_25C", "kit", latest, 0.8)
    assert (found.setup, found.hold) == (119.5, -116.4)


def test_hold_against_the_cluster_clock_takes_the_later_polarity():
    """The rising D of the window report is taken 152.6 ps after the falling one, so a falling D between the
    two would overwrite a captured zero: the hold is the rising one."""
    found = Capture("typ_1p20V_25C", "cluster", {"rise": 608.1, "fall": 455.5}, 1.6)
    assert (found.setup, found.hold) == (-455.5, 608.1)
    assert found.line().endswith("after_clk_rise_rise=3108.1ps after_clk_rise_fall=2955.5ps")


# AGAINST THE WINDOW EDGE REPORT
def test_window_report_capture_lines():
    found = kit_compare.window_captures(WINDOW)
    assert found == {("typ_1p20V_25C", "rise"): (608.1, 3.4), ("typ_1p20V_25C", "fall"): (455.5, 3.6),
                     ("slow_1p08V_125C", "rise"): (990.1, 3.9), ("slow_1p08V_125C", "fall"): (740.6, 4.0)}


@pytest.mark.parametrize("text, message", [
    ("capture typ_1p20V_25C rise latest=3108.1ps after_clk_fall=608.1ps\n", "cannot read 'capture typ"),
    ("capture typ_1p20V_25C rise latest=3108.1ps after_clk_fall=608.1ps resolution=3.4ps\n" * 2, "printed twice"),
])
def test_bad_window_report_fails(tmp_path, text, message):
    path = tmp_path / "window.txt"
    path.write_text(text)
    with pytest.raises(CompareError, match=message):
        kit_compare.window_captures(path)


def test_missing_window_report_stops_the_script(tmp_path, capsys):
    assert compare(tmp_path / "out", window=tmp_path / "window.txt") == 1
    error = capsys.readouterr().err
    assert error.startswith("kit_compare: cannot read ") and len(error.splitlines()) == 1


def test_window_report_without_the_corner_fails():
    with pytest.raises(CompareError, match="no capture line for D fall at slow_1p08V_125C"):
        kit_compare.agreement("slow_1p08V_125C", "fall", 740.6, {("slow_1p08V_125C", "rise"): (990.1, 3.9)})


@pytest.mark.parametrize("latest, agrees", [(611.6, True), (611.7, False), (606.4, True), (606.3, False)])
def test_capture_agrees_with_the_window_report_within_both_resolutions(latest, agrees):
    """608.1 ps with 3.4 ps in the window report and 1.6 ps here: the spans meet from 606.4 to 611.6 ps,
    within the 0.1 ps of print rounding."""
    window = {("typ_1p20V_25C", "rise"): (608.1, 3.4)}
    if agrees:
        assert kit_compare.agreement("typ_1p20V_25C", "rise", latest, window).agrees
    else:
        with pytest.raises(CompareError, match="and the window report until 608.1 ps"):
            kit_compare.agreement("typ_1p20V_25C", "rise", latest, window)


# CLOCK PIN, ENERGY AND LEAKAGE FIGURES
def pin_result(rises, falls):
    return {"pin_rise1": -rises[0], "pin_rise2": -rises[1], "pin_fall1": falls[0], "pin_fall2": falls[1]}


@pytest.mark.parametrize("rises, falls", [((3.0e-15, 3.6e-15), (3.1e-15, 2.4e-15)),
                                          ((3.6e-15, 3.0e-15), (2.4e-15, 3.1e-15))])
def test_clock_pin_takes_the_larger_cycle_and_edge(rises, falls):
    found = clock_pin("typ_1p20V_25C", KIT, 1.2, pin_result(rises, falls))
    assert (found.rise, found.fall, found.larger) == (3.0, 2.583, 3.0)
    swapped = clock_pin("typ_1p20V_25C", KIT, 1.2, pin_result(falls, rises))
    assert (swapped.rise, swapped.fall, swapped.larger) == (2.583, 3.0, 3.0)


def test_clock_pin_of_the_wrong_sign_fails():
    with pytest.raises(CompareError, match="takes -2.500 fF on its rise"):
        clock_pin("typ_1p20V_25C", IDFF, 1.2, pin_result((-3.0e-15, -3.1e-15), (3.0e-15, 3.0e-15)))


def test_shared_clock_pin_per_register():
    assert ClockPin("typ_1p20V_25C", ECLK, 15.0, 16.0).line().endswith("larger=16.000fF per_register=2.000fF")


def test_energy_per_cycle_from_the_supply_charge():
    found = energies(1.2, {"supply_toggle": -9.3e-14, "supply_constant": -1.8e-14}, "kit")
    assert found == pytest.approx({"toggle": 55.8, "constant": 21.6})
    with pytest.raises(CompareError, match="gives -21.600 fJ per cycle with D held low"):
        energies(1.2, {"supply_toggle": -9.3e-14, "supply_constant": 1.8e-14}, "kit")


def test_energy_with_an_eighth_of_the_clock_generator():
    line = Energy("typ_1p20V_25C", 0.004, "toggle", 50.0, 40.0, 160.0).line()
    assert line == ("energy typ_1p20V_25C load=4.0fF activity=toggle kit=50.00fJ idff=40.00fJ ratio=0.800 "
                    "eclk_share=20.00fJ with_share=60.00fJ ratio_with_share=1.200")


@pytest.mark.parametrize("deviation, fails", [(0.099, False), (0.101, True), (-0.099, False), (-0.101, True)])
def test_energy_step_against_c_vdd_squared(deviation, fails):
    expected = 0.0194e-12 * 1.2 ** 2 / 2 * 1e15  # 13.97 fJ per cycle between 4 and 23.4 fF
    toggles = {0.004: 50.0, 0.0234: 50.0 + expected * (1 + deviation)}
    if fails:
        with pytest.raises(CompareError, match="against 13.97 fJ"):
            energy_check("typ_1p20V_25C", 1.2, KIT, toggles)
    else:
        assert "expected=13.97fJ" in energy_check("typ_1p20V_25C", 1.2, KIT, toggles)


def test_leakage_states_are_named_by_clock_data_and_q():
    assert [name for name, *_ in leakage_states(KIT)] == [
        "!CLK&!D&!Q", "!CLK&!D&Q", "!CLK&D&!Q", "!CLK&D&Q", "CLK&!D&!Q", "CLK&!D&Q", "CLK&D&!Q", "CLK&D&Q"]
    assert [name for name, *_ in leakage_states(IDFF)] == [
        "!CLK&!D&!Q", "!CLK&!D&Q", "!CLK&D&!Q", "!CLK&D&Q", "CLK&!D&!Q", "CLK&D&Q"]
    assert [name for name, *_ in leakage_states(ECLK)] == ["!CLK", "CLK"]


def test_leakage_mean_and_bad_states():
    result = {"power0": 400e-12, "power1": 800e-12}
    found = leakage("typ_1p20V_25C", ECLK, 1.2, result)
    assert found.mean == 600.0
    assert found.line() == "leakage typ_1p20V_25C cell=zr_eclk_1 mean=600.0pW !CLK=400.0pW CLK=800.0pW"
    with pytest.raises(CompareError, match="state CLK draws -800.000 pW"):
        leakage("typ_1p20V_25C", ECLK, 1.2, {"power0": 400e-12, "power1": -800e-12})
    states = {f"power{index}": 500e-12 for index in range(6)} | {f"q{index}": 1.2 * state[3]
                                                                 for index, state in enumerate(leakage_states(IDFF))}
    assert leakage("typ_1p20V_25C", IDFF, 1.2, states).mean == 500.0
    with pytest.raises(CompareError, match=r"state !CLK&!D&Q has Q at 1.079 V"):
        leakage("typ_1p20V_25C", IDFF, 1.2, states | {"q1": 1.079})
    assert leakage("typ_1p20V_25C", IDFF, 1.2, states | {"q1": 1.081}).mean == 500.0


# REPORT
def sample_report(points):
    captures = [Capture("typ_1p20V_25C", bench, {"rise": 10.0, "fall": -20.0}, 0.8) for bench in kit_compare.BENCHES]
    pins = [ClockPin("typ_1p20V_25C", KIT, 3.0, 3.0), ClockPin("typ_1p20V_25C", ECLK, 16.0, 16.0)]
    energy = [Energy("typ_1p20V_25C", 0.004, "constant", 20.0, 22.0, 180.0)]
    leaks = [Leakage("typ_1p20V_25C", KIT, {"!CLK": 600.0}), Leakage("typ_1p20V_25C", IDFF, {"!CLK": 500.0}),
             Leakage("typ_1p20V_25C", ECLK, {"!CLK": 800.0})]
    area = {IDFF: 82.2528, ECLK: 79.8336, KIT: 52.6176}
    agreements = [kit_compare.Agreement("typ_1p20V_25C", "rise", 607.8, 1.6, 608.1, 3.4)]
    return report("build/extracted", "build/compare/kit/sg13g2_dfrbp_1.spice", ("extracted", "extracted"),
                  4.651e-15, area, points, captures, agreements, pins, energy, ["energy_check line"], leaks)


def test_report_lines_are_fixed_text():
    lines = sample_report([make_point(250.0, 187.8), make_point(280.0, 200.0, edge="fall")]).splitlines()
    assert lines[0] == ("# Written by benches/kit_compare.py from build/extracted and "
                        "build/compare/kit/sg13g2_dfrbp_1.spice; do not edit.")
    assert lines[1] == ("netlists build/extracted view=extracted kit=build/compare/kit/sg13g2_dfrbp_1.spice "
                        "kit_view=extracted wire=4.651fF ramp=96.6ps on_time=500.0ps period=5000.0ps registers=8")
    assert lines[2] == ("area idff=82.2528um2 kit=52.6176um2 ratio=1.563 eclk=79.8336um2 with_share=92.2320um2 "
                        "ratio_with_share=1.753")
    assert lines[3] == ("clock_to_q typ_1p20V_25C load=4.0fF edge=rise ratio=1.331 goal<=1.500 met idff=250.0ps "
                        "kit=187.8ps eclk=100.0ps stage=100.0ps data=50.0ps pin=250.0ps pin_ratio=1.331")
    assert figures(lines[4])["idff"] == 280.0
    assert lines[5:8] == [
        "capture typ_1p20V_25C reference=sg13g2_dfrbp_1/CLK/rise latest_rise=10.0ps latest_fall=-20.0ps "
        "setup=20.0ps hold=10.0ps resolution=0.8ps",
        "capture typ_1p20V_25C reference=zr_idff_1/CLK/fall latest_rise=10.0ps latest_fall=-20.0ps "
        "setup=20.0ps hold=10.0ps resolution=0.8ps",
        "capture typ_1p20V_25C reference=zr_eclk_1/CLK/fall latest_rise=10.0ps latest_fall=-20.0ps "
        "setup=20.0ps hold=10.0ps resolution=0.8ps after_clk_rise_rise=2510.0ps after_clk_rise_fall=2480.0ps"]
    assert lines[8] == ("window_check typ_1p20V_25C edge=rise latest=607.8ps resolution=1.6ps window=608.1ps "
                        "window_resolution=3.4ps agreed")
    assert lines[9] == "clock_pin typ_1p20V_25C cell=sg13g2_dfrbp_1 rise=3.000fF fall=3.000fF larger=3.000fF"
    assert lines[11].startswith("energy typ_1p20V_25C load=4.0fF activity=constant kit=20.00fJ idff=22.00fJ ")
    assert lines[12] == "energy_check line"
    assert lines[16] == ("leakage_mean typ_1p20V_25C kit=600.0pW idff=500.0pW ratio=0.833 eclk_share=100.0pW "
                         "with_share=600.0pW ratio_with_share=1.000")
    assert lines[17] == "summary points=2 missed=0 worst_ratio=1.400 at=typ_1p20V_25C/4.0fF/fall goal<=1.500 met"


# AREA
def test_areas_from_the_lef_views_as_in_the_datasheet():
    require_kit()
    area = kit_compare.areas(ROOT / "lef", kit_compare.kit_lef())
    assert area == pytest.approx({IDFF: 89.5104, ECLK: 79.8336, KIT: 52.6176})
    assert area[IDFF] + area[ECLK] / 8 == pytest.approx(99.4896, abs=5e-4)


@pytest.mark.parametrize("text, message", [
    ("MACRO zr_idff_1\n  SIZE 16.32 BY 5.04 ;\n  SIZE 16.32 BY 5.04 ;\nEND zr_idff_1\n", "has 2 SIZE lines"),
    ("MACRO zr_idff_1\n  SIZE 16.32 BY high ;\nEND zr_idff_1\n", "SIZE 16.32 BY high, not two numbers"),
    ("MACRO zr_idff_1\n  SIZE 16.32 BY 5.04 ;\n", "has no MACRO zr_idff_1"),
    ("MACRO zr_idff_1\n  SIZE 0 BY 5.04 ;\nEND zr_idff_1\n", "has SIZE 0 BY 5.04"),
])
def test_bad_lef_fails(tmp_path, text, message):
    path = tmp_path / "zr_idff_1.lef"
    path.write_text(text)
    with pytest.raises(CompareError, match=message):
        kit_compare.lef_area(path, IDFF)


def test_missing_lef_stops_the_script(tmp_path, capsys):
    assert compare(tmp_path / "out", SCHEMATICS, KIT_SCHEMATIC, WINDOW, "--lef", str(tmp_path)) == 1
    error = capsys.readouterr().err
    assert error.startswith("kit_compare: cannot read ") and "zr_idff_1.lef" in error
    assert len(error.splitlines()) == 1


# NETLISTS
def netlist_folder(tmp_path, idff=None):
    folder = tmp_path / "netlists"
    folder.mkdir()
    shutil.copy(CASES / idff if idff else SCHEMATICS / "zr_idff_1.spice", folder / "zr_idff_1.spice")
    shutil.copy(SCHEMATICS / "zr_eclk_1.spice", folder / "zr_eclk_1.spice")
    return folder


def test_schematic_netlists_are_accepted(tmp_path):
    cells, kit = kit_compare.netlists(netlist_folder(tmp_path), KIT_SCHEMATIC)
    assert cells.idff.name == "zr_idff_1.spice" and kit == KIT_SCHEMATIC
    assert kit_compare.view(cells.idff, "zr_idff_1") == "schematic"


@pytest.mark.parametrize("idff, kit, message", [
    ("idff_no_ckp.spice", None, "has no net ckp"),
    ("idff_storage_q.spice", None, "has no net qi"),
    (None, "kit_ports_swapped.spice", "expected Q Q_N CLK D RESET_B VDD VSS"),
    (None, "kit_other_name.spice", "no subcircuit sg13g2_dfrbp_1"),
    (None, "absent.spice", "absent.spice is missing"),
])
def test_bad_netlist_stops_the_script(tmp_path, capsys, idff, kit, message):
    folder = netlist_folder(tmp_path, idff)
    kit_netlist = CASES / kit if kit else KIT_SCHEMATIC
    assert compare(tmp_path / "out", folder, kit_netlist) == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith("kit_compare:") and message in error and len(error.splitlines()) == 1
    assert not (tmp_path / "out" / "kit_compare.txt").exists()


def test_missing_register_netlist_stops_the_script(tmp_path, capsys):
    (tmp_path / "zr_eclk_1.spice").write_text((SCHEMATICS / "zr_eclk_1.spice").read_text())
    assert compare(tmp_path / "out", tmp_path) == 1
    assert "zr_idff_1.spice is missing" in capsys.readouterr().err


def test_extracted_title_line_names_the_view(tmp_path):
    extracted = tmp_path / "sg13g2_dfrbp_1.spice"
    extracted.write_text("* sg13g2_dfrbp_1, extracted by Magic\n.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n"
                         ".ends sg13g2_dfrbp_1\n")
    assert kit_compare.view(extracted, "sg13g2_dfrbp_1") == "extracted"
    assert kit_compare.view(KIT_SCHEMATIC, "sg13g2_dfrbp_1") == "schematic"


# FAILED RUNS
def test_failed_ngspice_stops_the_script(monkeypatch, tmp_path, capsys):
    def failing(deck, folder):
        raise CharacterisationError(f"{folder}: meas tran t_local1 when v(xdut.ckp)=0.6 rise=1 failed!")

    monkeypatch.setattr(kit_compare, "run_ngspice", failing)
    assert compare(tmp_path) == 1
    error = capsys.readouterr().err
    assert "failed!" in error and len(error.strip().splitlines()) == 1
    assert not (tmp_path / "kit_compare.txt").exists()


def test_kit_run_without_cluster_figures_stops_the_script(monkeypatch, tmp_path, capsys):
    real = kit_compare.run_ngspice

    def timing_only(deck, folder):
        return case("kit.txt") if "clock to Q and energy" in deck.split("\n", 1)[0] else real(deck, folder)

    monkeypatch.setattr(kit_compare, "run_ngspice", timing_only)
    monkeypatch.setattr(kit_compare, "measure", lambda *arguments: kit_compare.run_timing(
        "cluster", typical(), 0.004, *arguments[1:4], arguments[5]))
    assert compare(tmp_path, SCHEMATICS, KIT_SCHEMATIC, WINDOW, "--limits", str(TYPICAL_LIMITS)) == 1
    assert "no result for t_ckl1" in capsys.readouterr().err


def test_unwritable_output_folder_stops_the_script_in_one_line(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(kit_compare, "run_ngspice", lambda deck, folder: pytest.fail("ngspice was started"))
    blocker = tmp_path / "file"
    blocker.write_text("")
    assert compare(blocker / "out") == 1
    error = capsys.readouterr().err
    assert error.startswith(f"kit_compare: cannot write in {blocker / 'out' / 'runs'}: ")
    assert len(error.splitlines()) == 1


# AGAINST THE KIT LIBERTY AND HAND FIGURES
# These run the schematic netlists, because an extraction is a build product, with a 20 ps maximum step
# and fewer bisection steps so that the runs stay short.
@pytest.fixture(scope="module")
def schematic_runs(tmp_path_factory):
    require_kit()
    out = tmp_path_factory.mktemp("runs")
    corner = typical()
    cells, kit = kit_compare.netlists(SCHEMATICS, KIT_SCHEMATIC)
    patch = pytest.MonkeyPatch()
    patch.setattr(kit_compare, "MAX_STEP", 0.02)
    patch.setattr(kit_compare, "STEPS", 7)
    try:
        with ThreadPoolExecutor(max_workers=8) as pool:
            timings = {(bench, load): pool.submit(kit_compare.run_timing, bench, corner, load, cells, kit, 0.0, out)
                       for bench in ("kit", "idff") for load in kit_compare.LOADS}
            captures = {(bench, edge): pool.submit(kit_compare.run_capture, bench, edge, corner, cells, kit, 0.0, out)
                        for bench in ("kit", "idff") for edge in kit_compare.CYCLES}
            leaks = {cell: pool.submit(kit_compare.run_leakage, cell, corner, netlist, out)
                     for cell, netlist in ((KIT, kit), (IDFF, cells.idff), (ECLK, cells.eclk))}
            yield {"corner": corner, "timings": {key: future.result() for key, future in timings.items()},
                   "captures": {key: future.result() for key, future in captures.items()},
                   "leaks": {key: future.result() for key, future in leaks.items()}}
    finally:
        patch.undo()


def liberty_cell():
    text = KIT_LIBERTY.read_text()
    cell = text[text.index("cell (sg13g2_dfrbp_1)"):]
    return text, cell[:cell.index("\n  cell (")]


def liberty_table(block, table):
    """index_1, index_2 and values of one table in a Liberty block."""
    match = re.search(rf"{table} \(\w+\) \{{\s*index_1 \(\"([^\"]+)\"\);\s*index_2 \(\"([^\"]+)\"\);"
                      rf"\s*values \((.*?)\);", block, re.S)
    assert match, table
    first, second = ([float(value) for value in match.group(index).split(",")] for index in (1, 2))
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', match.group(3))]
    assert len(rows) == len(first) and all(len(row) == len(second) for row in rows), table
    return first, second, rows


def timing_block(pin, related, kind=None):
    _, cell = liberty_cell()
    text = cell[cell.index(f"pin ({pin})"):]
    for part in text.split("timing ()")[1:]:
        head = part.split("}")[0]
        if f'related_pin : "{related}"' in head and (kind is None or f"timing_type : {kind};" in head):
            return part
    pytest.fail(f"no timing of {pin} to {related} {kind or ''}")


def interpolated(table, first, second):
    firsts, seconds, rows = table
    assert firsts[0] <= first <= firsts[-1] and seconds[0] <= second <= seconds[-1]
    row = min(bisect_right(firsts, first), len(firsts) - 1) - 1
    column = min(bisect_right(seconds, second), len(seconds) - 1) - 1
    across = (second - seconds[column]) / (seconds[column + 1] - seconds[column])
    down = (first - firsts[row]) / (firsts[row + 1] - firsts[row])
    near = [rows[index][column] + across * (rows[index][column + 1] - rows[index][column]) for index in (row, row + 1)]
    return near[0] + down * (near[1] - near[0])


def liberty_slew():
    text, _ = liberty_cell()
    lower = float(re.search(r"slew_lower_threshold_pct_rise : (\S+);", text).group(1)) / 100
    upper = float(re.search(r"slew_upper_threshold_pct_rise : (\S+);", text).group(1)) / 100
    return kit_compare.RAMP * (upper - lower)


def test_interpolation_against_table_corners():
    table = ([1.0, 2.0], [10.0, 20.0], [[100.0, 200.0], [300.0, 600.0]])
    assert interpolated(table, 1.0, 20.0) == 200.0
    assert interpolated(table, 2.0, 10.0) == 300.0
    assert interpolated(table, 1.5, 15.0) == pytest.approx((150.0 + 450.0) / 2)
    with pytest.raises(AssertionError):
        interpolated(table, 2.5, 15.0)


def test_kit_clock_to_q_against_kit_liberty(schematic_runs):
    """The kit register at 4 fF against the CLK to Q tables of the kit's typical Liberty.

    On the schematic the bench sits 4 % (rise) and 6 % (fall) below the tables, which the kit characterised
    from its own netlist and input waveform. The tolerance of 8 % still catches a swapped edge, which puts the
    rise 14 % low, and the rise must exceed the fall by the tables' 18.6 ps within 10 ps. The extracted netlist
    is 13 % faster on the rise than the tables and can't be held this tightly.
    """
    text, _ = liberty_cell()
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall"):
        assert float(re.search(rf"{key} : (\S+);", text).group(1)) == 50
    result = schematic_runs["timings"]["kit", 0.004]
    found = {edge: kit_compare.after_clock(result, "t_q", edge) for edge in kit_compare.CYCLES}
    block = timing_block("Q", "CLK")
    liberty = {edge: interpolated(liberty_table(block, f"cell_{edge}"), liberty_slew(), 0.004) * 1e3
               for edge in ("rise", "fall")}
    assert liberty["rise"] == pytest.approx(216.9, abs=0.1) and liberty["fall"] == pytest.approx(198.3, abs=0.1)
    for edge in ("rise", "fall"):
        assert found[edge] == pytest.approx(liberty[edge], rel=0.08)
    assert found["rise"] - found["fall"] == pytest.approx(liberty["rise"] - liberty["fall"], abs=10.0)


def test_kit_capture_inside_the_kit_liberty_constraints(schematic_runs):
    """The latest D edge that the kit register takes, against its setup_rising and hold_rising tables at the
    bench's slew.

    The tables give a setup of 119.3 ps (rising D) and 119.1 ps (falling D) and a hold of -62.5 and -36.3 ps.
    Their criterion allows for a push-out of clock-to-Q, so the edge that Q only just takes lies between
    minus the setup and the hold: 96 and 97 ps before the CLK rise on this netlist. The setup must lie within
    30 ps of the table, which catches a factor of two, a turned sense and a search from the CLK fall.
    """
    slew = liberty_slew()
    limits = {kind: {edge: interpolated(liberty_table(timing_block("D", "CLK", f"{kind}_rising"),
                                                      f"{edge}_constraint"), slew, slew) * 1e3
                     for edge in kit_compare.CYCLES} for kind in ("setup", "hold")}
    assert limits["setup"] == pytest.approx({"rise": 119.3, "fall": 119.1}, abs=0.1)
    assert limits["hold"] == pytest.approx({"rise": -62.5, "fall": -36.3}, abs=0.1)
    for edge in kit_compare.CYCLES:
        latest = schematic_runs["captures"]["kit", edge]
        assert limits["setup"][edge] - 30.0 <= -latest <= limits["setup"][edge], edge
        assert latest <= limits["hold"][edge], edge


def test_register_capture_against_its_local_clock(schematic_runs):
    """zr_idff_1 alone takes D until its local clock closes the tristate after the CLK fall. From the schematic
    sizes the NAND and inverter take 40 to 150 ps at tt, and a falling D needs longer through the two series
    PMOS of the tristate than a rising one through the NMOS, so the latest falling D comes first."""
    rise, fall = (schematic_runs["captures"]["idff", edge] for edge in ("rise", "fall"))
    assert -200.0 < fall < rise < 150.0


def gate_capacitance(netlist, cell, pin):
    """fF of the gates on a pin, W L times the oxide capacitance of the model card, and of the wiring on it."""
    subcircuit = read_subcircuit(netlist, cell)
    devices = [device for device in subcircuit.devices if device.nodes[1] == pin.lower()]
    assert devices, pin
    gates = sum(device.sizes["w"] * device.sizes["l"] * EPSILON_OXIDE / OXIDE[device.kind] for device in devices)
    wiring = sum(value for first, second, value, _ in subcircuit.capacitors if pin.lower() in (first, second))
    return (gates + wiring) * 1e15


def test_clock_pin_against_gate_area(schematic_runs):
    """The charge through CLK over the swing, against W L Cox of the gates on CLK (4.034 fF for the kit
    register, 2.086 fF for zr_idff_1, no wiring in the schematics).

    The bench reads 0.93 and 1.02 of it: overlap and the Miller charge of the first stage add to the channel,
    which is in inversion over part of the swing only. The kit's Liberty gives 2.970 fF as rise capacitance,
    characterised another way, 21 % under the bench.
    """
    corner = schematic_runs["corner"]
    for bench, netlist, cell in (("kit", KIT_SCHEMATIC, KIT), ("idff", SCHEMATICS / "zr_idff_1.spice", IDFF)):
        found = clock_pin(corner.name, cell, corner.vdd, schematic_runs["timings"][bench, 0.004])
        assert 0.8 < found.larger / gate_capacitance(netlist, cell, "CLK") < 1.2, cell


def test_energy_step_of_both_cells_is_c_vdd_squared(schematic_runs):
    corner = schematic_runs["corner"]
    for bench, cell in (("kit", KIT), ("idff", IDFF)):
        toggles = {load: energies(corner.vdd, schematic_runs["timings"][bench, load], bench)["toggle"]
                   for load in kit_compare.LOADS}
        assert "deviation=" in energy_check(corner.name, corner.vdd, cell, toggles)


def test_kit_leakage_against_kit_liberty(schematic_runs):
    """Every state with RESET_B high against the leakage_power entries of the kit's typical Liberty.

    The operating points sit 9 to 11 % below the Liberty in every state, so the kit's tables were made
    with other model or option settings. A state read with Q turned would be 20 % off in the most
    unequal pair, and a factor of two or a missing source far more.
    """
    _, block = liberty_cell()
    entries = re.findall(r'leakage_power \(\) \{\s*value : (\S+);\s*when : "([^"]+)";', block)
    liberty = {}
    for value, when in entries:
        terms = set(re.split(r"[&*]", when))
        if "RESET_B" in terms:
            name = "&".join(term for term in ("!CLK" if "!CLK" in terms else "CLK",
                                              "!D" if "!D" in terms else "D", "!Q" if "!Q" in terms else "Q"))
            liberty[name] = float(value)
    found = schematic_runs["leaks"][KIT]
    assert set(liberty) == set(found.states)
    for name, value in found.states.items():
        assert 0.86 < value / liberty[name] < 0.94, name
    assert max(found.states, key=found.states.get) == max(liberty, key=liberty.get)
    assert min(found.states, key=found.states.get) == min(liberty, key=liberty.get)


def test_register_leakage_states_hold(schematic_runs):
    register = schematic_runs["leaks"][IDFF]
    assert len(register.states) == 6 and all(value > 0 for value in register.states.values())
    assert len(schematic_runs["leaks"][ECLK].states) == 2
