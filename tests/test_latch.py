import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from zurin import latch
from zurin.characterise import (LATCHES, SLEWS, CharacterisationError, Corner, Latch, check_results, header,
                                ports, run_ngspice, supplies)
from zurin.liberty import check_limits, parse, read, table, write_library
from zurin.verilog import VerilogError, delays, entry, path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "zr_idff_1.spice"
RESULTS = ROOT / "build" / "characterise" / "typ_1p20V_25C.json"
TYPICAL = ROOT / "lib" / "zurin_typ_1p20V_25C.lib"
SLOW = ROOT / "lib" / "zurin_slow_1p08V_125C.lib"
MARGINS = ROOT / "benches" / "margins.txt"
CORNER = Corner("typ_1p20V_25C", "tt", 1.2, 25)
VDD = CORNER.vdd
IDFF = LATCHES["zr_idff_1"]


def needs(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make first")


# BISECTION FROM THE PRINTED STEPS
def steps_for(limit, target=1, before=True):
    """The runs that constraint_deck prints for a check whose limit lies at `limit` ns."""
    def run(moment):
        passes = moment >= limit
        level = target if passes else 1 - target
        return {"moment": moment * 1e-9, "q_end": level * VDD, "q_high": level * VDD, "q_low": level * VDD,
                "q_at": level * VDD}

    found = [("late", run(latch.LATEST)), ("early", run(latch.EARLIEST))]
    early, late = latch.EARLIEST, latch.LATEST
    for _ in range(latch.STEPS):
        moment = (early + late) / 2
        found.append(("step", run(moment)))
        if moment >= limit:
            late = moment
        else:
            early = moment
    return found


@pytest.mark.parametrize("limit, target, before", [(0.0913, 1, True), (-0.0688, 0, True), (0.0757, 0, False),
                                                   (-0.2481, 1, False)])
def test_bisection_finds_the_limit_within_its_resolution(limit, target, before):
    found = latch.bisection(steps_for(limit, target, before), target, before, VDD, "case")
    assert limit <= found < limit + (latch.LATEST - latch.EARLIEST) / 2 ** latch.STEPS


def test_limit_past_the_late_end_fails():
    with pytest.raises(CharacterisationError, match="fails at the late end"):
        latch.bisection(steps_for(latch.LATEST + 0.001), 1, True, VDD, "case")


def test_limit_before_the_early_end_fails():
    with pytest.raises(CharacterisationError, match="still passes at the early end"):
        latch.bisection(steps_for(latch.EARLIEST - 0.001), 1, True, VDD, "case")


def test_step_out_of_place_fails():
    steps = steps_for(0.1)
    steps[5][1]["moment"] += 0.2e-12
    with pytest.raises(CharacterisationError, match="where the bisection asks"):
        latch.bisection(steps, 1, True, VDD, "case")


def test_missing_step_fails():
    with pytest.raises(CharacterisationError, match="runs expected"):
        latch.bisection(steps_for(0.1)[:-1], 1, True, VDD, "case")


def test_garbled_step_fails():
    with pytest.raises(CharacterisationError, match="cannot read"):
        latch.read_steps("zurin step late moment=1e-09 q_end=0.1 q_high=0.2 q_low\n", "case")
    with pytest.raises(CharacterisationError, match="lacks q_low"):
        latch.read_steps("zurin step late moment=1e-09 q_end=0.1 q_high=0.2\n", "case")
    with pytest.raises(CharacterisationError, match="not a number"):
        latch.read_steps("zurin step late moment=1e-09 q_end=0.1 q_high=0.2 q_low=nope\n", "case")


@pytest.mark.parametrize("end, at, passes", [(1.081, 0.601, True), (1.079, 0.601, False), (1.081, 0.599, False)])
def test_taken_level_needs_the_rail_and_the_deadline(end, at, passes):
    step = {"q_end": end, "q_at": at, "q_high": end, "q_low": 0.0}
    assert latch.judge_step(step, 1, True, VDD) == passes


@pytest.mark.parametrize("high, passes", [(0.119, True), (0.121, False)])
def test_kept_level_must_stay_near_its_rail(high, passes):
    step = {"q_end": 0.01, "q_high": high, "q_low": 0.0}
    assert latch.judge_step(step, 0, False, VDD) == passes


# SLOWEST RUN
@pytest.mark.parametrize("order", [0, 1])
def test_slowest_run_wins_each_point_in_either_order(order):
    first = [[{"delay": 0.31, "transition": 0.2}, {"delay": 0.52, "transition": 0.4}]]
    second = [[{"delay": 0.30, "transition": 0.3}, {"delay": 0.55, "transition": 0.1}]]
    tables, whens = [first, second], ["!CLK", "CLK"]
    if order:
        tables, whens = tables[::-1], whens[::-1]
    table = latch.slowest(tables, whens)
    assert table[0][0] == {"delay": 0.31, "transition": 0.2, "when": "!CLK"}
    assert table[0][1] == {"delay": 0.55, "transition": 0.1, "when": "CLK"}


def test_slowest_needs_a_run():
    with pytest.raises(CharacterisationError):
        latch.slowest([], [])


# WAVES AND SETTLING
def test_edges_must_not_overlap():
    assert latch.wave(CORNER, 0, [(0.2, 1, 0.03), (0.3, 0, 0.03)]).startswith("[ 0.000000e+00 0 2.000000e-10 0")
    with pytest.raises(CharacterisationError, match="starts before"):
        latch.wave(CORNER, 0, [(0.2, 1, 0.03), (0.2, 0, 0.03)])


@pytest.mark.parametrize("end, settled", [(-0.99e-8, True), (-1.01e-8, False)])
def test_run_must_end_settled(end, settled):
    # a mean of 1 uA over 10 ns, so the limit is 10 nA
    point = {"supply": -1e-14, "stop": 10.0, "end": end}
    if settled:
        latch.check_settled(point, "case")
    else:
        with pytest.raises(CharacterisationError, match="case: the cell still draws"):
            latch.check_settled(point, "case")


# LEAKAGE
def test_leakage_states_keep_the_window_closed_and_name_the_stored_level():
    states = latch.leakage_states(IDFF)
    assert len(states) == 10
    assert all(levels["CTL"] == 1 for levels, _ in states)
    whens = [latch.leakage_when(IDFF, levels, stored) for levels, stored in states]
    assert "!D&!CLK&CTL&RESET_B&Q" in whens and "!D&!CLK&CTL&RESET_B&!Q" in whens
    assert "D&CLK&CTL&RESET_B" in whens and len(set(whens)) == 10


def test_leakage_with_q_at_the_wrong_level_fails():
    state = ({"D": 0, "CLK": 0, "CTL": 1, "RESET_B": 1}, 1)
    assert latch.read_leakage("zurin state 0 power=4.5e-10 q=1.19\n", [state], VDD, "case") == [4.5e-10]
    with pytest.raises(CharacterisationError, match="not at the stored level 1"):
        latch.read_leakage("zurin state 0 power=4.5e-10 q=0.02\n", [state], VDD, "case")


@pytest.mark.parametrize("text", ["", "zurin state 0 power=4.5e-10\n", "zurin state 0 power=abc q=1.2\n"])
def test_missing_or_garbled_leakage_fails(text):
    state = ({"D": 0, "CLK": 0, "CTL": 1, "RESET_B": 1}, 1)
    with pytest.raises(CharacterisationError):
        latch.read_leakage(text, [state], VDD, "case")


# RESULTS AND VIEWS
def results():
    needs(RESULTS)
    return json.loads(RESULTS.read_text())


def test_garbled_constraint_is_refused():
    data = results()
    table_ = data["cells"]["zr_idff_1"]["constraints"]["D"]["CLK"]["setup_falling"]["rise"]
    table_[0][1] = float("nan")
    with pytest.raises(CharacterisationError, match="setup_falling of D rise to CLK, slew 0.008 ns related 0.1 ns"):
        check_results(data, "case")
    table_[0].pop()
    with pytest.raises(CharacterisationError, match="the table is not 3 by 3"):
        check_results(data, "case")


def test_arc_without_a_table_is_refused():
    data = results()
    del data["cells"]["zr_idff_1"]["outputs"]["Q"]["arcs"]["RESET_B"]["fall"]
    with pytest.raises(CharacterisationError, match="arc RESET_B to Q has no table"):
        check_results(data, "case")


def test_q_grid_reaches_the_largest_q_load_of_the_sweep():
    needs(MARGINS)
    match = re.search(r"^q_load_max slow_1p08V_125C .*?load=([\d.]+)fF", MARGINS.read_text(), re.M)
    assert match, "no q_load_max line at ss in benches/margins.txt"
    for path_ in (TYPICAL, SLOW):
        pin = read(path_).child("cell", "zr_idff_1").child("pin", "Q")
        assert float(pin.get("max_capacitance")) == pytest.approx(float(match.group(1)) / 1000)


def test_q_limit_past_its_table_edge_is_refused(tmp_path):
    data = results()
    data["cells"]["zr_idff_1"]["outputs"]["Q"]["loads"][-1] = 0.15
    text = write_library(data, ROOT / "build" / "lef", "case")
    text = text.replace("max_capacitance : 0.15;", "max_capacitance : 0.1501;")
    assert any("zr_idff_1/Q max_capacitance 0.1501" in error for error in check_limits(parse(text)))


def test_latch_cell_reads_back_within_its_limits():
    data = results()
    library = parse(write_library(data, ROOT / "build" / "lef", "case"))
    assert check_limits(library) == []
    cell = library.child("cell", "zr_idff_1")
    latch_group = cell.children("latch")[0]
    assert (latch_group.get("enable"), latch_group.get("data_in"), latch_group.get("clear")) == \
        ("CLK&CTL", "D", "!RESET_B")
    err = cell.child("pin", "ERR")
    assert err.get("function") is None
    kinds = {timing.get("related_pin"): [group.kind for group in timing.groups] for timing in err.children("timing")}
    assert kinds == {"D": ["cell_rise", "rise_transition"], "CTL": ["cell_fall", "fall_transition"]}


def test_one_edge_arc_gives_one_specify_delay():
    assert path("RESET_B", "Q", None, 0.3014) == "    (RESET_B => Q) = 0.301;"
    assert path("D", "Q", 0.1424, 0.1581) == "    (D => Q) = (0.142, 0.158);"


def specify_table(loads):
    text = ('library (case) { cell (c) { pin (Y) { timing () { cell_rise (t) { index_1 ("0.008, 0.03, 0.1"); '
            f'index_2 ("{", ".join(f"{load:g}" for load in loads)}"); '
            'values ("1, 2, 3", "4, 5, 6", "7, 8, 9"); } } } } }')
    return parse(text).child("cell", "c").child("pin", "Y").children("timing")[0].children("cell_rise")[0]


@pytest.mark.parametrize("loads, delay", [((0.002, 0.008, 0.02), 5.0), ((0.001, 0.003, 0.006), 6.0)])
def test_specify_entry_takes_the_last_load_of_a_short_grid(loads, delay):
    assert entry(specify_table(loads), "case") == delay


def test_specify_entry_without_its_load_fails():
    with pytest.raises(VerilogError, match="no entry at slew 0.03 ns and load 0.008 pF"):
        entry(specify_table((0.002, 0.005, 0.01)), "case")


def test_specify_skips_the_constraints():
    needs(TYPICAL)
    found = delays(read(TYPICAL).child("cell", "zr_idff_1"))
    assert sorted((pin, output) for pin, output, _, _ in found) == \
        [("CLK", "Q"), ("CTL", "ERR"), ("D", "ERR"), ("D", "Q"), ("RESET_B", "Q")]


# CONSTRAINTS AGAINST A SECOND SIMULATION
# Each published constraint at one table point is checked by a deck written here, with the constrained edge
# MARGIN ns on the safe side of the limit and MARGIN ns on the other.
MARGIN = 0.006
POINT = (1, 1)  # constrained and related slew 0.1 ns


def published(library, pin, kind, edge):
    cell = library.child("cell", "zr_idff_1")
    for timing in cell.child("pin", pin).children("timing"):
        if timing.get("timing_type") == kind:
            index_1, index_2, rows = table(timing.children(f"{edge}_constraint")[0], kind)
            return rows[POINT[0]][POINT[1]], index_1[POINT[0]], index_2[POINT[1]]
    raise AssertionError(f"no {kind} on {pin}")


def second_deck(pin, edge, moment, slew, related, initial):
    """CLK falls at 3 ns with `related`, and `pin` moves `moment` ns after it (before it when negative)."""
    names = ports(NETLIST, "zr_idff_1")
    lines = header(CORNER, NETLIST, f"zr_idff_1 {pin} {edge} at {moment:g} ns")
    lines.append(f"xdut {' '.join(name.lower() for name in names)} zr_idff_1")
    lines += supplies(CORNER, names)
    clock_fall = 3.0

    def ramp(middle, full, first, last):
        return (f"pwl(0 {first * VDD:g} {middle - full / 2:.6f}n {first * VDD:g} {middle + full / 2:.6f}n "
                f"{last * VDD:g} 20n {last * VDD:g})")

    lines.append(f"vclk clk 0 {ramp(clock_fall, related / 0.6, 1, 0)}")
    new = 1 if edge == "rise" else 0
    for other, level in initial.items():
        if other == pin:
            lines.append(f"v{other.lower()} {other.lower()} 0 {ramp(clock_fall + moment, slew / 0.6, level, new)}")
        else:
            lines.append(f"v{other.lower()} {other.lower()} 0 {level * VDD:g}")
    lines += ["cq q 0 8f", "cerr err 0 1f", ".control", "set num_threads=1",
              "tran 0.001n 7n 0 0.002n", "wrdata q.txt v(q)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def q_wave(folder):
    rows = [line.split() for line in (folder / "q.txt").read_text().splitlines() if line.strip()]
    return [(float(time) * 1e9, float(volts)) for time, volts in rows]


CASES = [
    # pin, kind, edge, initial levels, passing side
    ("D", "setup_falling", "rise", {"D": 0, "CTL": 1, "RESET_B": 1}, "taken"),
    ("D", "setup_falling", "fall", {"D": 1, "CTL": 1, "RESET_B": 1}, "taken"),
    ("D", "hold_falling", "rise", {"D": 0, "CTL": 1, "RESET_B": 1}, "kept"),
    ("D", "hold_falling", "fall", {"D": 1, "CTL": 1, "RESET_B": 1}, "kept"),
    ("RESET_B", "recovery_falling", "rise", {"D": 1, "CTL": 1, "RESET_B": 0}, "taken"),
    ("RESET_B", "removal_falling", "rise", {"D": 1, "CTL": 1, "RESET_B": 0}, "kept"),
]


def test_published_constraints_hold_in_a_second_simulation(tmp_path):
    """Taken: Q reaches the new rail, and half VDD within 1.1 times its delay with the edge 1 ns early.
    Kept: Q stays within 10% of VDD of its old rail."""
    needs(NETLIST)
    needs(TYPICAL)
    library = read(TYPICAL)
    runs = []
    for pin, kind, edge, initial, side in CASES:
        figure, slew, related = published(library, pin, kind, edge)
        sign = -1 if side == "taken" else 1
        for name, moment in (("safe", sign * (figure + MARGIN)), ("short", sign * (figure - MARGIN)),
                             ("early", -1.0)):
            if name == "early" and side == "kept":
                continue
            folder = tmp_path / f"{kind}_{edge}_{name}"
            runs.append(((kind, edge, name), folder, second_deck(pin, edge, moment, slew, related, initial), moment))
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        list(pool.map(lambda run: run_ngspice(run[2], run[1]), runs))

    waves = {key: (q_wave(folder), moment) for key, folder, _, moment in runs}

    def crossing(wave, after):
        return next(time for time, volts in wave if time > after and (volts - VDD / 2) * (wave[0][1] - VDD / 2) < 0)

    for pin, kind, edge, initial, side in CASES:
        old = 0 if pin == "RESET_B" else initial["D"]
        if side == "kept":
            for name, expected in (("safe", True), ("short", False)):
                wave, _ = waves[kind, edge, name]
                kept = all(abs(volts - old * VDD) < 0.1 * VDD for time, volts in wave if time > 2.5)
                assert kept == expected, f"{kind} {edge} {name}"
            continue
        wave, moment = waves[kind, edge, "early"]
        reference = crossing(wave, 0.1) - (3.0 + moment)
        for name, expected in (("safe", True), ("short", False)):
            wave, moment = waves[kind, edge, name]
            new_rail = (1 - old) * VDD
            deadline = 3.0 + moment + 1.1 * reference
            at_deadline = min(wave, key=lambda sample: abs(sample[0] - deadline))[1]
            taken = abs(wave[-1][1] - new_rail) < 0.1 * VDD and abs(at_deadline - new_rail) < VDD / 2
            assert taken == expected, f"{kind} {edge} {name}"


# PIN CAPACITANCE AND RUN OUTPUT
@pytest.mark.parametrize("order", [0, 1])
def test_capacitance_takes_the_larger_state_of_each_edge_in_either_order(order):
    states = [(3.21, 2.70), (2.95, 3.12)]
    found = latch.largest_charges(states[::-1] if order else states, "fall")
    assert found == {"fall": 3.21, "rise": 3.12}


def test_capacitance_needs_a_state():
    with pytest.raises(CharacterisationError):
        latch.largest_charges([], "rise")


@pytest.mark.parametrize("text, words", [
    ("zurin point 0 0 stop=3 delay=1e-10 transition=5e-11 supply=-2e-14 input=-3e-15 start=-3e-10\n", "lacks end"),
    ("zurin point 0 0 stop=3 delay=1e-10 transition=5e-11 supply=-2e-14 input=-3e-15 start=-3e-10 end\n",
     "cannot read"),
    ("zurin point 0 0 stop=3 delay=failed transition=5e-11 supply=-2e-14 input=-3e-15 start=-3e-10 end=-3e-10\n",
     "not a number"),
    ("", "no measures for points"),
])
def test_missing_or_garbled_point_fails(text, words):
    fields = list(latch.EVENT_FIELDS) + ["end"]
    with pytest.raises(CharacterisationError, match=words):
        latch.read_event_points(text, 1, 1, fields, "case")


def test_latch_model_must_name_the_cell_pins(monkeypatch):
    monkeypatch.setitem(LATCHES, "zr_idff_1", Latch("Q", "D", "CLK", "CTL", "RESET", "ERR"))
    with pytest.raises(CharacterisationError, match="the latch model names"):
        latch.latch_of("zr_idff_1")


# ENERGY OF THE FLAG AGAINST A SECOND SIMULATION
def test_flag_energy_holds_in_a_second_simulation(tmp_path):
    """One flagged event per D edge at 0.1 ns and 8 fF: the supply charge from the D edge to the CTL rise, and
    from there to the end, less the current before each edge and C VDD^2 on the rising ERR, against the
    rise_power of D and the fall_power of CTL taken from the run that the table kept."""
    needs(NETLIST)
    entry = results()["cells"]["zr_idff_1"]["outputs"]["ERR"]["arcs"]
    slew, load = 0.1, 0.006
    row, column = SLEWS.index(slew), IDFF.loads["ERR"].index(load)
    ramp = slew / 0.6
    data = 0.2 + ramp + 0.5
    closing = data + ramp + 2.5 + 40 * load
    stop = closing + ramp + 2.5 + 40 * load
    names = ports(NETLIST, "zr_idff_1")
    decks = []
    for edge in ("rise", "fall"):
        old = 0 if edge == "rise" else 1
        lines = header(CORNER, NETLIST, f"zr_idff_1 flag energy, D {edge}")
        lines.append(f"xdut {' '.join(name.lower() for name in names)} zr_idff_1")
        lines += supplies(CORNER, names)
        lines += [f"vclk clk 0 {VDD:g}", f"vreset_b reset_b 0 {VDD:g}",
                  f"vd d 0 pwl(0 {old * VDD:g} {data:.6f}n {old * VDD:g} {data + ramp:.6f}n {(1 - old) * VDD:g})",
                  f"vctl ctl 0 pwl(0 {VDD:g} 0.2n {VDD:g} {0.2 + ramp:.6f}n 0 {closing:.6f}n 0 "
                  f"{closing + ramp:.6f}n {VDD:g})",
                  f"cerr err 0 {load * 1e-12:g}", "cq q 0 2f", ".control", "set num_threads=1",
                  f"tran 0.001n {stop:.6f}n 0 0.002n",
                  f"meas tran first integ i(vvdd) from={data - 0.01:.6f}n to={closing - 0.01:.6f}n",
                  f"meas tran second integ i(vvdd) from={closing - 0.01:.6f}n to={stop:.6f}n",
                  f"meas tran before find i(vvdd) at={data - 0.01:.6f}n",
                  f"meas tran after find i(vvdd) at={closing - 0.01:.6f}n",
                  'echo "energy $&first $&second $&before $&after"', "quit", ".endc", ".end"]
        decks.append((edge, "\n".join(lines) + "\n"))
    with ThreadPoolExecutor(max_workers=2) as pool:
        outputs = list(pool.map(lambda deck: run_ngspice(deck[1], tmp_path / deck[0]), decks))

    found = {}
    for (edge, _), output in zip(decks, outputs):
        first, second, before, after = map(float, re.search(r"^energy (\S+) (\S+) (\S+) (\S+)", output, re.M).groups())
        rising = -VDD * first + VDD * before * (closing - data) * 1e-9 - load * 1e-12 * VDD ** 2
        falling = -VDD * second + VDD * after * (stop - closing + 0.01) * 1e-9
        found[edge] = (rising * 1e12, falling * 1e12)

    rise = entry["D"]["rise"][row][column]
    fall = entry["CTL"]["fall"][row][column]
    rise_edge = "rise" if rise["when"] == "D rising" else "fall"
    fall_edge = "rise" if fall["when"] == "after D rising" else "fall"
    assert rise["energy"] == pytest.approx(found[rise_edge][0], rel=0.02)
    assert fall["energy"] == pytest.approx(found[fall_edge][1], rel=0.02)


# ARCS OF THE COMMITTED VIEWS
# signoff reads no state from a view whose ERR has no function, so it leaves the senses and the completeness
# of these arcs unchecked. This list stands in for that part of its liberty check.
EXPECTED_ARCS = {
    ("D", "CLK", "setup_falling", None, None): ["fall_constraint", "rise_constraint"],
    ("D", "CLK", "hold_falling", None, None): ["fall_constraint", "rise_constraint"],
    ("RESET_B", "CLK", "recovery_falling", None, None): ["rise_constraint"],
    ("RESET_B", "CLK", "removal_falling", None, None): ["rise_constraint"],
    ("Q", "CLK", "rising_edge", "non_unate", None): ["cell_fall", "cell_rise", "fall_transition", "rise_transition"],
    ("Q", "D", "combinational", "positive_unate", "CLK&CTL&RESET_B"):
        ["cell_fall", "cell_rise", "fall_transition", "rise_transition"],
    ("Q", "RESET_B", "clear", "positive_unate", "!CLK"): ["cell_fall", "fall_transition"],
    ("ERR", "D", "combinational", "non_unate", "CLK&!CTL&RESET_B"): ["cell_rise", "rise_transition"],
    ("ERR", "CTL", "combinational", "negative_unate", None): ["cell_fall", "fall_transition"],
}


def view_arcs(path):
    cell = read(path).child("cell", "zr_idff_1")
    found = {}
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            key = (pin.args[0], timing.get("related_pin"), timing.get("timing_type"), timing.get("timing_sense"),
                   timing.get("when"))
            assert key not in found, f"{path}: {key} twice"
            found[key] = sorted(group.kind for group in timing.groups)
    latches = [(group.args, dict(group.attributes)) for group in cell.children("latch")]
    return found, latches


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_committed_view_has_every_arc_with_its_sense(corner):
    found, latches = view_arcs(ROOT / "lib" / f"zurin_{corner}.lib")
    assert found == EXPECTED_ARCS
    assert latches == [(["IQ", "IQN"], {"enable": "CLK&CTL", "data_in": "D", "clear": "!RESET_B"})]
