"""Tests of the DC model and its trim search."""

import numpy as np
import pytest

from model import bench, dc, sim, trim

LOADS = np.array([0, 0.01, 0.05])


def nominal(**changes):
    values = dict(loads=LOADS, systematic=np.array([-1e-3, -2e-3, -3e-3]), lsb=np.array([0.3e-3, 0.35e-3, 0.35e-3]),
                  offset=0.0, lsb_at=0.35e-3, ref=0.6)
    values.update(changes)
    return dc.Nominal(**values)


def test_output_of_a_part_with_known_terms():
    print("checking VOUT against a hand calculation")
    terms = dc.part_terms(nominal(), offset=1e-3, lsb=0.7e-3, beta=0.5)
    # The part's step is twice the nominal one at every load.
    assert terms.lsb == pytest.approx([0.6e-3, 0.7e-3, 0.7e-3])
    # Code 20: FB - REF = systematic + 1 mV - 4 steps.
    expected = (0.6 + np.array([-1e-3, -2e-3, -3e-3]) + 1e-3 - 4 * np.array([0.6e-3, 0.7e-3, 0.7e-3])) / 0.5
    assert dc.output(terms, 20) == pytest.approx(expected, abs=1e-12)
    assert dc.error(terms, 20) == pytest.approx(expected - 1.2, abs=1e-12)


def test_higher_code_lowers_the_output():
    terms = dc.part_terms(nominal(), offset=0.0, lsb=0.35e-3, beta=0.5)
    low, high = dc.output(terms, 10), dc.output(terms, 22)
    assert np.all(high < low)
    # Twelve steps of 0.35 mV at the input are 8.4 mV at VOUT through a half divider.
    assert low[1] - high[1] == pytest.approx(8.4e-3, rel=1e-9)


def test_offset_is_taken_against_the_nominal_part():
    terms = dc.part_terms(nominal(offset=0.5e-3), offset=2e-3, lsb=0.35e-3, beta=0.5)
    assert terms.offset == pytest.approx(1.5e-3)
    assert dc.input_error(terms, 16)[0] == pytest.approx(-1e-3 + 1.5e-3)


def test_gain_term():
    assert dc.gain_term(drive=1.1, diode=0.8, gain=300) == pytest.approx(1e-3)
    assert dc.gain_term(drive=0.8, diode=1.1, gain=300) == pytest.approx(-1e-3)


def test_trial_offset_sign():
    offset = dc.trial_offset(crossing=13.4, lsb=0.35e-3)
    assert offset(13) > 0 > offset(14)
    assert offset(10) == pytest.approx(3.4 * 0.35e-3)


@pytest.mark.parametrize("crossing", [0.3, 5.5, 12.9, 13.4, 16.0, 16.6, 27.2, 30.8])
def test_search_ends_below_the_crossing(crossing):
    print(f"searching against a crossing at code {crossing}")
    offset = dc.trial_offset(crossing, 0.35e-3)
    code = trim.search(offset)
    # A positive answer keeps the bit, so the search ends on the last code whose offset is positive.
    assert code == int(np.ceil(crossing)) - 1
    assert abs(code - trim.best_code(offset)) <= 1


def test_search_at_the_ends_of_the_range():
    assert trim.search(dc.trial_offset(40, 0.35e-3)) == 31
    assert trim.search(dc.trial_offset(-5, 0.35e-3)) == 0


def test_summary_of_known_errors():
    worst = np.array([0.010, 0.030, 0.020, 0.001])
    found = trim.summary(worst, limit=0.024)
    assert found["worst"] == pytest.approx(0.030)
    assert found["mean"] == pytest.approx(0.01525)
    assert found["inside"] == pytest.approx(0.75)
    assert trim.summary(worst[::-1], limit=0.024)["worst"] == pytest.approx(0.030)


def test_worst_difference_in_both_orders():
    measured = {(0, 16): 1.2000, (0.01, 16): 1.1990, (0.05, 31): 1.1850}
    model = {(0, 16): 1.2010, (0.01, 16): 1.1990, (0.05, 31): 1.1880}
    assert dc.worst_difference(model, measured) == pytest.approx(3.0e-3)
    assert dc.worst_difference(measured, model) == pytest.approx(3.0e-3)
    reordered = dict(reversed(list(model.items())))
    assert dc.worst_difference(reordered, measured) == pytest.approx(3.0e-3)


def test_worst_difference_of_unlike_points_fails():
    with pytest.raises(ValueError):
        dc.worst_difference({(0, 16): 1.2}, {(0, 16): 1.2, (0, 31): 1.19})
    with pytest.raises(ValueError):
        dc.worst_difference({}, {})


def test_drawn_parts_with_no_spread():
    print("drawing parts that are all the nominal part")
    spread = {"mean": np.array([0.0, 0.35e-3, 0.5, 16.0, 0.0, 0.35e-3, 0.5]), "covariance": np.zeros((7, 7))}
    own, other = trim.drawn_parts(nominal(), nominal(systematic=np.array([1e-3, 2e-3, 4e-3])), spread, 5, seed=1)
    # Every part ends on code 15: one step above the mid code, -3 mV of systematic offset at 50 mA.
    expected_own = abs((0.6 - 3e-3 + 1 * 0.35e-3) / 0.5 - 1.2)
    expected_other = abs((0.6 + 4e-3 + 1 * 0.35e-3) / 0.5 - 1.2)
    assert own == pytest.approx(np.full(5, expected_own))
    assert other == pytest.approx(np.full(5, expected_other))


def test_crossing_between_codes():
    rows = [[0, 0.6], [2, 0.3], [4, -0.1], [6, -0.5]]
    assert bench.crossing(rows, "case") == pytest.approx(2 + 0.3 / 0.4)
    assert bench.crossing(rows[::-1], "case") == pytest.approx(2 + 0.3 / 0.4)


def test_crossing_missing_fails():
    with pytest.raises(sim.SimulationError):
        bench.crossing([[0, 0.5], [2, 0.3]], "case")


def test_next_window_follows_the_sign():
    print("a window that stays positive moves up, one that stays negative moves down")
    assert bench.next_window([[code, 0.2] for code in range(13, 20)]) == list(range(20, 27))
    assert bench.next_window([[code, -0.2] for code in range(13, 20)]) == list(range(6, 13))
    assert bench.next_window([[code, 0.2] for code in range(27, 32)]) == list(range(27))
    assert bench.next_window([[code, -0.2] for code in range(0, 7)]) == list(range(7, 32))


def test_next_window_ends_after_every_code():
    assert bench.next_window([[code, 0.2] for code in range(32)]) == []


def test_other_temperature():
    assert bench.other_temperature(27) == 125
    assert bench.other_temperature(-40) == 125
    assert bench.other_temperature(125) == -40


def test_rows_of_a_log():
    text = "Circuit: x\nbalance 0.01 16 -0.0011 291.2 0.79 0.499 0.6\nclosed 0 16 1.198\nnoise here\n"
    found = sim.rows(text)
    assert found == [("balance", [0.01, 16, -0.0011, 291.2, 0.79, 0.499, 0.6]), ("closed", [0, 16, 1.198])]
    assert len(sim.table(found, "balance", 7)) == 1


def test_garbled_row_fails():
    with pytest.raises(sim.SimulationError):
        sim.rows("balance 0.01 16 not-a-number\n")


def test_short_row_fails():
    with pytest.raises(sim.SimulationError):
        sim.table(sim.rows("closed 0 16\n"), "closed", 3)


def test_template_token_left_fails(tmp_path, monkeypatch):
    (tmp_path / "case.sp").write_text("title\n.include @HEADER@\n.include @NETLIST@\n.end\n")
    monkeypatch.setattr(sim, "DECKS", tmp_path)
    assert ".include h.spice" in sim.fill("case.sp", {"HEADER": "h.spice", "NETLIST": "n.spice"})
    with pytest.raises(sim.SimulationError):
        sim.fill("case.sp", {"HEADER": "h.spice"})


def simple_place(tmp_path, body):
    (tmp_path / "header.spice").write_text("* header\n.temp 27\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "decks").mkdir()
    (tmp_path / "decks" / "case.sp").write_text("case\n.include @HEADER@\n.include @NETLIST@\n" + body)
    return sim.Place(tmp_path / "work", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_deck_that_runs(tmp_path, monkeypatch):
    print("running a divider through ngspice")
    place = simple_place(tmp_path, "v1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho \"closed 0 16 $&v(b)\"\n.endc\n.end\n")
    monkeypatch.setattr(sim, "DECKS", tmp_path / "decks")
    found = sim.run(place, "case.sp", "case", {}, [27])
    assert sim.table(found, "closed", 3)[0][2] == pytest.approx(0.75)


def test_deck_at_the_wrong_temperature_fails(tmp_path, monkeypatch):
    place = simple_place(tmp_path, "v1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(sim, "DECKS", tmp_path / "decks")
    with pytest.raises(sim.SimulationError):
        sim.run(place, "case.sp", "case", {}, [125])


def test_deck_with_an_error_fails(tmp_path, monkeypatch):
    place = simple_place(tmp_path, "v1 a 0 1\nx1 a 0 missing_cell\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(sim, "DECKS", tmp_path / "decks")
    with pytest.raises(sim.SimulationError):
        sim.run(place, "case.sp", "case", {}, [27])


def header_place(tmp_path, switch):
    (tmp_path / "header.spice").write_text(
        f"* tt\n.param MC_MM_SWITCH={switch}\n.param MC_PR_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 27\n")
    return sim.Place(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


@pytest.mark.parametrize("switch", [0, 1])
def test_reseeded_header_has_mismatch_on(tmp_path, switch):
    print(f"reseeding a header with MC_MM_SWITCH={switch}")
    seeded = bench.reseeded(header_place(tmp_path, switch), 1003)
    text = seeded.header.read_text()
    assert ".option seed=1003 reltol=1e-4" in text
    assert ".param MC_MM_SWITCH=1\n" in text and "MC_MM_SWITCH=0" not in text
    assert ".param MC_PR_SWITCH=0" in text


def test_reseeded_header_without_switch_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.option seed=1\n.temp 27\n")
    place = sim.Place(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(sim.SimulationError):
        bench.reseeded(place, 1001)


def test_unknown_mode_fails():
    print("asking the model bench for a mode it lacks")
    with pytest.raises(sim.SimulationError):
        bench.main(["everything"])
    with pytest.raises(sim.SimulationError):
        bench.main(["agreement", "spread"])
