import pytest

from plover.cards import find_card
from plover.deck import constraint_deck
from plover.kit import Kit
from plover.runner import parse_output


@pytest.fixture(scope="module")
def deck():
    card = find_card("sg13g2_dfrbp_1")
    setup = [c for c in card.constraints if c.timing_type == "setup_rising"][0]
    return constraint_deck(card, setup, "rise", [(0.0186, 0.0186, -0.5), (0.0186, 0.0186, 0.2)],
                           Kit())


def probe_lines(index, switched):
    lines = [f"point = {index}", f"tc[{index}] = 2e-09", f"out_end[{index}] = "
             f"{1.2 if switched else 0.0}", f"out_max[{index}] = 1.2", f"out_min[{index}] = 0",
             f"node_end[{index}] = 1.2"]
    if switched:
        lines.append(f"tout[{index}] = 2.18e-09")
    return lines


def test_negative_offsets_are_bracketed_for_compose(deck):
    assert "compose offsets values (-5e-10) 2e-10 2e-10" in deck.text


def test_expected_failing_probe_is_an_outcome(deck):
    text = "\n".join(probe_lines(0, False)
                     + ["Error: measure  tout  when(WHEN) : out of interval"]
                     + probe_lines(1, True)) + "\n"
    values, failures = parse_output(deck, text, "key")
    assert not failures
    assert "tout" not in values[0] and values[1]["tout"] == pytest.approx(2.18e-9)


def test_unexpected_error_still_fails_its_point(deck):
    text = "\n".join(probe_lines(0, False) + ["Error: no such vector out_max"]
                     + probe_lines(1, True)) + "\n"
    values, failures = parse_output(deck, text, "key")
    assert values[0] is None and values[1] is not None
    assert "no such vector" in failures[0].message


def test_each_probe_places_its_edges_after_the_init_steps(deck):
    assert "Vd d 0 PWL(0 0 {tc-off-0.5*sd/0.6} 0 {tc-off+0.5*sd/0.6} 1.2)" in deck.text
    assert "Vclk clk 0 PWL(0 0 {tc-0.5*sc/0.6} 0 {tc+0.5*sc/0.6} 1.2)" in deck.text


# The reference probe must give the delay of an edge far from the clock. At the slowest data
# slew and the fastest clock, moving the data edge two and four windows further away changes
# the reference delay by at most 0.1 ps, and so does the fastest data edge with its clock edge
# at the same time, so the points of one clock slew can share one reference. (The delay drifts
# by about 0.03 ps for each ns by which the clock edge comes later, whatever the data slew.)
def test_reference_delay_does_not_move_with_a_farther_or_faster_data_edge(tmp_path):
    from plover.constraints import far_offset, start_bracket
    from plover.criteria import judge
    from plover.deck import kit_levels
    from plover.runner import Runner

    kit = Kit()
    card = find_card("sg13g2_dfrbp_1")
    setup = [c for c in card.constraints if c.timing_type == "setup_rising"][0]
    _, high = start_bracket(card, setup, "rise", kit)
    base = far_offset(card, high, 2.5074, kit_levels(kit.header()).swing)
    window = card.probing["window_ns"]
    probes = [(2.5074, 0.0186, round(base + k * window, 6)) for k in (0, 2, 4)]
    swing = kit_levels(kit.header()).swing
    probes.append((0.0186, 0.0186, round(base + 0.5 * (2.5074 - 0.0186) / swing, 6)))
    far = constraint_deck(card, setup, "rise", probes, kit)
    (result,) = Runner(kit, tmp_path, jobs=1).run([far])
    assert result.ok
    delays = [judge("edge", values, card.probes["setup_one"], 1.2).delay
              for values in result.values]
    assert min(delays) > 150e-12
    assert max(delays) - min(delays) <= 0.1e-12


# TIME STEP
def test_step_rule_on_a_fast_and_a_slow_pair_of_slews():
    from plover.deck import PROBE_STEP, probe_step

    assert probe_step(0.0186, 0.0186) == pytest.approx(PROBE_STEP)
    assert probe_step(0.5, 0.2) == pytest.approx(PROBE_STEP)
    assert probe_step(0.505, 0.2) == pytest.approx(PROBE_STEP * 0.5 / 0.505)
    assert probe_step(2.5074, 0.0186) == pytest.approx(PROBE_STEP * 0.5 / 2.5074)
    assert probe_step(0.0186, 2.5074) == probe_step(2.5074, 0.0186)
    assert probe_step(2.5074, 2.5074, 0.25) == pytest.approx(PROBE_STEP * 0.5 / 2.5074 / 4)


def test_each_probe_runs_with_its_own_step():
    from plover.deck import number, probe_step

    card = find_card("sg13g2_dfrbp_1")
    setup = [c for c in card.constraints if c.timing_type == "setup_rising"][0]
    probes = [(0.0186, 0.0186, 0.1), (2.5074, 0.0186, 0.3)]
    deck = constraint_deck(card, setup, "rise", probes, Kit(), step_share=0.5)
    fast, slow = (number(probe_step(sd, sc, 0.5)) for sd, sc, _ in probes)
    assert fast == "5e-12"
    assert f"compose steps values {fast} {slow} {slow}" in deck.text
    assert "tran $&tmax $&tstop 0 $&tmax" in deck.text
    assert deck.meta["step_share"] == 0.5


# The latch criterion prints the middle of the data ramp and the pulse criterion the least
# gated-clock level after it rises; decks of the other criteria print neither, so their text,
# and so their cache entries, are as before.
def deck_of(cell, pin, timing_type, edge):
    kit = Kit()
    card = find_card(cell, kit=kit)
    (constraint,) = [c for c in card.constraints if c.pin == pin and c.timing_type == timing_type]
    return constraint_deck(card, constraint, edge, [(0.0186, 0.0186, 0.1)], kit)


def test_latch_and_pulse_decks_print_their_own_figures_and_no_other_deck_does():
    latch = deck_of("sg13g2_dlhq_1", "D", "setup_falling", "rise")
    assert "let tdmid = tc - 1*off" in latch.text and "tdmid" in latch.fields
    assert "pulse_low" not in latch.text
    pulse = deck_of("sg13g2_slgcp_1", "GATE", "hold_rising", "fall")
    assert "meas tran tup when v(gclk)=1.08 rise=1" in pulse.text
    assert "let after = v(gclk)*(time gt tup) + 1.2*(time le tup)" in pulse.text
    assert 'echo "pulse_low[$&n] = $&pulse_low"' in pulse.text
    assert "from=$&tup" not in pulse.text
    assert "tdmid" not in pulse.text and "tdmid" not in pulse.fields
    for cell, pin, timing_type, edge in [("sg13g2_dfrbp_1", "D", "setup_rising", "rise"),
                                         ("sg13g2_slgcp_1", "GATE", "hold_rising", "rise"),
                                         ("sg13g2_dlhq_1", "D", "hold_falling", "fall")]:
        other = deck_of(cell, pin, timing_type, edge)
        assert "tdmid" not in other.text and "pulse_low" not in other.text
        assert "@" not in other.text
        assert other.fields == ("tc", "out_end", "out_max", "out_min", "node_end")


def test_latch_data_edge_follows_the_sign_of_the_lead():
    hold = deck_of("sg13g2_dlhq_1", "D", "hold_falling", "fall")
    assert "{tc+off-0.5*sd/" in hold.text
    setup = deck_of("sg13g2_dlhq_1", "D", "setup_falling", "fall")
    assert "{tc-off-0.5*sd/" in setup.text


# The pulse lines in ngspice on a source of known shape, sampled every 40 ps so that the first
# crossing of 1.08 V falls between samples: a rise to the rail with no dent, and dents that stop
# 5 mV above and 5 mV below 1.08 V.
PULSE_SOURCE = "0 0 1.01n 1.2 2n 1.2 2.2n {dent} 2.4n 1.2 4n 1.2"


def pulse_low(tmp_path, dent):
    import re
    import subprocess

    from plover.deck import pulse_lines

    loop = pulse_lines("a", 1.2).replace("$&n", "0")
    deck = (f"* pulse lines\nV1 a 0 PWL({PULSE_SOURCE.format(dent=dent)})\nR1 a 0 1k\n"
            f".control\nset num_threads=1\ntran 40p 4n 0 40p{loop}\nquit\n.endc\n.end\n")
    (tmp_path / "pulse.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return float(dict(re.findall(r"^(\S+) = (\S+)$", result.stdout, re.MULTILINE))["pulse_low[0]"])


@pytest.mark.parametrize("dent, passes", [(1.2, True), (1.085, True), (1.075, False)])
def test_pulse_lines_find_a_fall_back_through_ninety_percent(tmp_path, dent, passes):
    low = pulse_low(tmp_path, dent)
    assert (low >= 1.08) == passes
    if dent < 1.2:
        assert low == pytest.approx(dent, abs=1e-6)
    else:
        assert 1.08 < low < 1.2
