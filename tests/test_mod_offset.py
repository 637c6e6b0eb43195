import numpy as np
import pytest

from benches import mod_offset, transient

CYCLES = mod_offset.START + mod_offset.COUNTED


def alternating():
    return np.arange(CYCLES) % 2


def test_chop_states_that_toggle_every_cycle_pass():
    mod_offset.check_chop_states(alternating(), chopped=True)
    mod_offset.check_chop_states(np.zeros(CYCLES, dtype=int), chopped=False)


def test_a_missed_toggle_before_the_first_counted_cycle_fails():
    # y1 of cycle START - 1 opens the estimate, so its chop state counts too
    states = alternating()
    states[: mod_offset.START] = states[mod_offset.START]
    assert np.count_nonzero(np.diff(states[mod_offset.START:])) == mod_offset.COUNTED - 1
    with pytest.raises(transient.BenchError, match="changed 63 times"):
        mod_offset.check_chop_states(states, chopped=True)


def test_a_missed_toggle_late_in_the_run_fails():
    states = alternating()
    states[-1] = states[-2]
    with pytest.raises(transient.BenchError, match="changed"):
        mod_offset.check_chop_states(states, chopped=True)


def test_a_crossed_state_in_the_unchopped_run_fails():
    states = np.zeros(CYCLES, dtype=int)
    states[mod_offset.START - 1] = 1
    with pytest.raises(transient.BenchError, match="not zero"):
        mod_offset.check_chop_states(states, chopped=False)


def test_too_few_states_fail():
    with pytest.raises(transient.BenchError, match="chop states"):
        mod_offset.check_chop_states(alternating()[:-1], chopped=True)
