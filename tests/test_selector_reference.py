import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.selector_reference import Outputs, SelectorChecker, SelectorReference, corrected_level  # noqa: E402


def thermometer(count):
    return (1 << count) - 1


def run(codes):
    model = SelectorReference()
    model.step(0, rst=1)
    return [model.step(thermometer(code)) for code in codes]


def test_steps_of_four_wrap_once():
    steps = run([12, 12, 12, 12])
    assert [step.accumulator for step in steps] == [4, 8, 12, 0]
    assert [step.carry for step in steps] == [0, 0, 0, 1]
    assert [step.outputs.sel for step in steps] == [0x000F, 0x0FF0, 0xF0FF, 0x0000]
    assert [step.outputs.wlev for step in steps] == [0, 1, 1, 0]
    assert [step.outputs.wcar for step in steps] == [0, 0, 0, 1]


def test_full_scale_carries_both_ways():
    steps = run([0, 16, 15, 0])
    assert [step.accumulator for step in steps] == [8, 0, 7, 15]
    assert [step.carry for step in steps] == [-1, 1, 0, -1]
    assert steps[0].outputs.sel == 0x00FF


def test_odd_level_puts_extra_unit_in_even_half():
    steps = run([9, 9])
    assert steps[0].outputs.sel == 0x0001
    assert steps[1].outputs.sel == 0x0006


@pytest.mark.parametrize(
    "t, level",
    [
        (0b11011, 0b11111),
        (0b1000011111, 0b11111),
        (0b101111, 0b11111),
        (0b0, 0b0),
        (0b10, 0b1),
        (0xFFFF ^ (1 << 14), 0x7FFF),
    ],
)
def test_single_bubbles_are_corrected(t, level):
    assert corrected_level(t) == level


def test_checker_passes_model_outputs():
    checker = SelectorChecker()
    for step in run([16, 16, 0, 0, 3, 13, 8, 11]):
        assert checker.check(step.outputs) == []


def test_checker_catches_wrong_carry_sign():
    # waiting level inverted, so the carry from a = 8 comes out negative
    checker = SelectorChecker()
    assert checker.check(Outputs(0x00FF, 0, 0, 16)) == ["wlev"]
    assert checker.check(Outputs(0x0000, 1, 1, 16)) == ["charge", "wlev"]

    # and the carry from a = 7 comes out positive
    checker = SelectorChecker()
    assert checker.check(Outputs(0x007F, 1, 0, 15)) == ["wlev"]
    assert checker.check(Outputs(0xFFDF, 0, 1, 0)) == ["charge", "wlev"]


def test_checker_passes_right_carry_signs():
    checker = SelectorChecker()
    assert checker.check(Outputs(0x007F, 0, 0, 15)) == []
    assert checker.check(Outputs(0xFFDF, 1, 1, 0)) == []


def test_checker_catches_unit_out_of_rotation():
    checker = SelectorChecker()
    assert checker.check(Outputs(0x000F, 0, 0, 12)) == []
    assert checker.check(Outputs(0x00FF, 1, 0, 12)) == ["rotation even", "rotation odd"]


@pytest.mark.parametrize("t", [-1, 1 << 16, 1.5, "0xff", None, True])
def test_garbled_code_raises(t):
    with pytest.raises(ValueError):
        SelectorReference().step(t)


def test_garbled_outputs_raise():
    with pytest.raises(ValueError):
        SelectorChecker().check(Outputs(1 << 16, 0, 0, 8))
    with pytest.raises(ValueError):
        SelectorChecker().check(Outputs(0, 0, 0, 17))


def test_chop_sequence_is_maximal():
    model = SelectorReference()
    signs = []
    for _ in range(2 * 32767):
        signs.append(model.chop)
        model.step(0xFFFF * model.chop)
    assert signs[:32767] == signs[32767:]
    assert all(signs[:32767] != signs[32767 // factor:32767 // factor + 32767] for factor in (7, 31, 151))
    assert sum(signs[:32767]) == 16384
    assert signs[:15] == [0] * 14 + [1]


def test_chopped_decision_is_inverted():
    plain, chopped = SelectorReference(), SelectorReference()
    for _ in range(14):
        plain.step(thermometer(8))
        chopped.step(thermometer(8))
    assert chopped.chop == plain.chop == 1
    assert chopped.step(thermometer(12) ^ 0xFFFF).outputs.code == 12
    assert plain.step(thermometer(12)).outputs.code == 4


def test_checker_catches_wrong_chop_sequence():
    model, checker = SelectorReference(), SelectorChecker()
    found = []
    for n in range(40):
        outputs = model.step(0xFFFF * model.chop if n % 2 else 0xFF ^ 0xFFFF * model.chop).outputs
        if n == 30:
            outputs = Outputs(outputs.sel, outputs.wlev, outputs.wcar, outputs.code, 1 - outputs.chop)
        found += checker.check(outputs)
        if n == 30:
            checker = SelectorChecker()
    assert "chop sequence" in found


def test_next_chop_is_the_following_chop():
    model = SelectorReference()
    model.step(0, rst=1)
    steps = [model.step(0xFFFF * model.chop) for _ in range(60)]
    assert all(now.outputs.chop_next == after.outputs.chop for now, after in zip(steps, steps[1:]))
    assert [step.outputs.chop_next for step in steps[:14]] == [0] * 12 + [1, 0]


def test_reset_clears_both_signs():
    model = SelectorReference()
    while not model.chop:
        model.step(0xFFFF * model.chop)
    assert model.step(0x00FF, rst=1).outputs == Outputs(0, 0, 0, 0, 0, 0)
    assert model.chop == 0


def test_first_decisions_after_reset_are_not_inverted():
    model = SelectorReference()
    while not model.chop:
        model.step(0)
    model.step(0xFFFF, rst=1)
    assert [model.step(thermometer(12)).outputs.code for _ in range(3)] == [12, 12, 12]


def test_checker_catches_wrong_next_chop():
    model, checker = SelectorReference(), SelectorChecker()
    model.step(0, rst=1)
    found = []
    for n in range(30):
        outputs = model.step(0xFFFF * model.chop).outputs
        if n == 20:
            outputs = Outputs(outputs.sel, outputs.wlev, outputs.wcar, outputs.code, outputs.chop, 1 - outputs.chop_next)
        found.append(checker.check(outputs))
    assert found[21] == ["chop next"]
    assert all(not failed for n, failed in enumerate(found) if n != 21)
