# ==============================================================================
# test_divider_plan.py: divider bench sequences and run length
# ==============================================================================

import pytest

from benches import divider


def switches(moduli):
    """(from, to, length of the run of `from` ending there) for each change of modulus."""
    found = set()
    run = 1
    for before, after in zip(moduli, moduli[1:]):
        if before == after:
            run += 1
            continue
        found.add((before, after, run))
        run = 1
    return found


# ==============================================================================
# Sequences
# ==============================================================================

@pytest.mark.parametrize("mode", ["divtrans", "divider"])
def test_every_review_transition_is_played(mode):
    played = switches(divider.plan(mode))
    assert any(f == 31 and t == 32 for f, t, _ in played)
    assert any(f == 31 and t == 33 for f, t, _ in played)
    assert any(f == 17 and t == 33 for f, t, _ in played)
    assert (33, 17, 1) in played
    assert (33, 17, 2) in played


def test_switches_tells_runs_apart():
    assert switches([17, 33, 17]) == {(17, 33, 1), (33, 17, 1)}
    assert switches([17, 33, 33, 17]) == {(17, 33, 1), (33, 17, 2)}


def test_divider_plays_every_modulus_after_a_different_one():
    moduli = divider.plan("divider")
    assert set(moduli) == set(divider.MODULI)
    entered = {after for before, after in zip(moduli, moduli[1:]) if before != after}
    assert entered | {moduli[0]} == set(divider.MODULI)


def test_divider_ends_with_the_transitions():
    moduli = divider.plan("divider")
    assert moduli[-len(divider.TRANSITIONS):] == divider.TRANSITIONS


# ==============================================================================
# Run length
# ==============================================================================

def test_tail_counts_reset_cycle_at_the_first_entry_nint():
    # N_int 24 for 31, 25 for 33: a swapped nint and y would give 7 or 8 here
    assert divider.tail_cycles([31, 32]) == 24 + 31 + 32 + divider.TAIL
    assert divider.tail_cycles([33, 17]) == 25 + 33 + 17 + divider.TAIL


def test_tail_refuses_a_modulus_the_encoder_cannot_send():
    with pytest.raises(Exception):
        divider.tail_cycles([40, 17])
