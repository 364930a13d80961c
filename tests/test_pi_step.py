"""Interpolator edges outside a step's span, on synthetic clock-tree runs"""

import numpy as np
import pytest

from benches import measure, pi_step, pi_sweep
from test_pi_turn import CODE, PERIOD, VDD, line, pieces_of

PS = 1e-12


def reads(phase, firsts, reads_at):
    return pi_sweep.Reads(np.zeros(len(phase)), np.asarray(phase, dtype=float), PERIOD,
                          np.asarray(firsts), np.asarray(reads_at) - 1, np.asarray(reads_at))


def table():
    return [line(code) for code in range(64)]


def test_outside_known_answers():
    print("an edge before, within and past the span of a rising step, and of one across the wrap")
    old, new = 200 * PS, 215 * PS
    assert pi_step.outside(190 * PS, old, new, PERIOD) == pytest.approx(-10 * PS)
    assert pi_step.outside(207 * PS, old, new, PERIOD) == 0.0
    assert pi_step.outside(235 * PS, old, new, PERIOD) == pytest.approx(20 * PS)
    assert pi_step.outside(5 * PS, 990 * PS, 6 * PS, PERIOD) == 0.0
    assert pi_step.outside(20 * PS, 990 * PS, 6 * PS, PERIOD) == pytest.approx(14 * PS)
    assert pi_step.outside(970 * PS, 990 * PS, 6 * PS, PERIOD) == pytest.approx(-20 * PS)


def test_output_steps_known_answer():
    print("a piece of two steps whose first edge of the second step comes 31 ps early")
    phases = table()
    phase = [phases[4]] * 3 + [phases[5]] * 3 + [phases[5] - 31 * PS, phases[6], phases[6]]
    steps = pi_step.output_steps("clkd", reads(phase, [1, 4], [2, 5, 7]), phases, [4, 5, 6])
    assert [(step.old, step.new) for step in steps] == [(4, 5), (5, 6)]
    assert steps[0].excess == 0.0
    assert steps[1].excess == pytest.approx(-31 * PS)
    assert steps[1].edge == 0


def test_early_edge_before_first_show_counts():
    print("an edge 20 ps early between the piece's first launch and the edge that shows it")
    phases = table()
    phase = [phases[0], phases[0], phases[0] - 20 * PS, phases[0], phases[1], phases[1],
             phases[2], phases[2]]
    steps = pi_step.output_steps("clkd", reads(phase, [1, 5], [3, 5, 7]), phases, [0, 1, 2])
    assert steps[0] == pi_step.Step("clkd", 0, 1, 1, steps[0].excess)
    assert steps[0].excess == pytest.approx(-20 * PS)
    assert steps[1].excess == 0.0


def test_partial_edge_not_charged_to_next_step():
    print("a step that shows half way on the next step's launch edge is charged to its own step")
    phases = table()
    half = (phases[4] + phases[5]) / 2
    phase = [phases[4], phases[4], phases[4], half, phases[5], phases[5], phases[6], phases[6]]
    steps = pi_step.output_steps("clkd", reads(phase, [1, 3], [0, 4, 7]), phases, [4, 5, 6])
    assert [step.excess for step in steps] == [0.0, 0.0]


def test_late_edge_counts_up_to_its_read():
    print("an overshoot on the edge before the read counts; one after the read does not")
    phases = table()
    phase = [phases[4], phases[4], phases[5] + 12 * PS, phases[5], phases[5] + 40 * PS]
    steps = pi_step.output_steps("clkd", reads(phase, [1], [0, 3]), phases, [4, 5])
    assert steps[0].excess == pytest.approx(12 * PS)
    assert steps[0].edge == 1


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    print("the step farthest outside its span is picked whatever the order")
    steps = [pi_step.Step("clkd", 3, 4, 1, -20 * PS), pi_step.Step("clke", 7, 8, 0, 9 * PS),
             pi_step.Step("clkd", 8, 9, 2, 25 * PS)][::order]
    assert pi_step.worst(steps) == pi_step.Step("clkd", 8, 9, 2, 25 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_each_pair(order):
    print("rising figure from clkd and clke, falling figure from clkdb and clkeb")
    rising = [pi_step.Step("clkd", 1, 2, 0, -30 * PS), pi_step.Step("clke", 5, 6, 1, 10 * PS)]
    falling = [pi_step.Step("clkdb", 1, 2, 0, 4 * PS), pi_step.Step("clkeb", 5, 6, 1, -7 * PS)]
    steps = {step.output: [step] for step in (rising + falling)[::order]}
    worst = pi_step.excess_figures(steps)
    assert worst["rising"].excess == pytest.approx(-30 * PS)
    assert worst["falling"].excess == pytest.approx(-7 * PS)


def test_clean_turn_has_no_excess():
    print("whole steps on every edge give no excess on any output")
    found = pi_step.excess_figures(pi_step.turn_steps(pieces_of({}), VDD))
    assert abs(found["rising"].excess) < 0.5 * PS
    assert abs(found["falling"].excess) < 0.5 * PS


def test_backward_first_edge_known_answer():
    print("a first edge that moves back by half a step lands half a code before the span")
    found = pi_step.excess_figures(pi_step.turn_steps(pieces_of({}, share=-0.5), VDD))
    assert found["rising"].excess == pytest.approx(-0.5 * CODE, abs=0.5 * PS)
    assert found["falling"].excess == pytest.approx(-0.5 * CODE, abs=0.5 * PS)


def test_overshoot_on_one_falling_output():
    print("an overshoot of 12 ps on clkeb at one code shows in the falling figure alone")
    steps = pi_step.turn_steps(pieces_of({}, late={40: 12 * PS}), VDD)
    found = pi_step.excess_figures(steps)
    # code 40 shows one edge late, on the third edge after the read of code 39
    assert found["falling"][:4] == ("clkeb", 39, 40, 2)
    assert found["falling"].excess == pytest.approx(12 * PS, abs=0.5 * PS)
    assert abs(found["rising"].excess) < 0.5 * PS
    assert len(steps["clkd"]) == 64


def test_describe_names_the_side():
    print("an excess of -31.4 ps reads before the span, one of 12 ps past it")
    early = pi_step.Step("clkd", 0, 1, 1, -31.4 * PS)
    late = pi_step.Step("clkeb", 39, 40, 2, 12 * PS)
    assert pi_step.describe(early) == ("clkd code 0 to 1, edge 1 of its window, "
                                       "31.4 ps before the span")
    assert pi_step.describe(late) == ("clkeb code 39 to 40, edge 2 of its window, "
                                      "12.0 ps past the span")


def test_missing_and_garbled_input_raise():
    print("no pieces, a short or broken phase table, a step of two codes and missing outputs fail")
    with pytest.raises(measure.MeasureError):
        pi_step.turn_steps([], VDD)
    found = reads([line(4)] * 4, [1], [0, 2])
    with pytest.raises(measure.MeasureError):
        pi_step.output_steps("clkd", found, table()[:63], [4, 5])
    broken = table()
    broken[5] = float("nan")
    with pytest.raises(measure.MeasureError):
        pi_step.output_steps("clkd", found, broken, [4, 5])
    with pytest.raises(measure.MeasureError):
        pi_step.output_steps("clkd", found, table(), [4, 6])
    with pytest.raises(measure.MeasureError):
        pi_step.output_steps("clkd", reads([line(4)] * 2, [1], [0, 3]), table(), [4, 5])
    with pytest.raises(measure.MeasureError):
        pi_step.excess_figures({"clkd": [pi_step.Step("clkd", 1, 2, 0, 0.0)]})
    with pytest.raises(measure.MeasureError):
        pi_step.worst([])
    with pytest.raises(measure.MeasureError):
        pi_step.outside(float("nan"), 0.0, CODE, PERIOD)


def test_lost_piece_edges_raise():
    print("a piece whose clkd run stops short of its last read fails")
    pieces = pieces_of({})
    part = pieces[0]
    cut = {key: value[: len(value) // 2] for key, value in part.table.items()}
    short = part._replace(table=cut)
    with pytest.raises(measure.MeasureError):
        pi_step.turn_steps([short, pieces[1]], VDD)
