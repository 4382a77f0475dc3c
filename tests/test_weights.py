# Weights and rounding tests
import itertools
import math
import pathlib
import tomllib

import pytest
import sympy

from cinch_tone.model import weights

CASES = pathlib.Path(__file__).parent / "cases" / "weights_refused.toml"


def refused_cases():
    with CASES.open("rb") as handle:
        return tomllib.load(handle)["refused"]


def exactly_equal(left, right):
    return sympy.simplify(sympy.sympify(left) - sympy.sympify(right)) == 0


def test_classic_ten_slot_weights_are_sines():
    result = weights.solve(10, [3, 5, 7])
    print(f"T/10 weights for 3, 5, 7: {result.exact}")
    assert result.phases == (1, 2, 3, 4)
    assert max(result.values) == 1.0
    for phase, exact, value in zip(result.phases, result.exact, result.values):
        sine = sympy.sin(phase * sympy.pi / 5) / sympy.sin(2 * sympy.pi / 5)
        assert exactly_equal(exact, sine)
        assert value == pytest.approx(math.sin(phase * math.pi / 5) / math.sin(2 * math.pi / 5), abs=1e-12)


def test_ten_slot_weights_cancel_only_three_five_seven():
    result = weights.solve(10, [3, 5, 7])
    levels = weights.residuals(result.values, 10, (3, 5, 7, 9, 11))
    print(f"T/10 ideal weights: {levels}")
    assert result.cancelled == (3, 5, 7)
    assert all(levels[n] == -math.inf for n in (3, 5, 7))
    assert levels[9] == pytest.approx(-20 * math.log10(9), abs=0.01)


# Section 3.1.2 table of "On-chip generation of high-frequency sinusoidal signals using harmonic
# cancellation technique": p pairs, grid T/(4 (p + 1)), shifts phi_i, weights alpha_0 .. alpha_p
THESIS_TABLE = [
    (1, [sympy.pi / 4], [1, 1 / sympy.sqrt(2)], 7),
    (2, [sympy.pi / 6, sympy.pi / 3], [1, sympy.sqrt(3) / 2, sympy.Rational(1, 2)], 11),
    (3, [sympy.pi / 8, sympy.pi / 4, 3 * sympy.pi / 8],
     [1, sympy.sqrt((2 + sympy.sqrt(2)) / 4), 1 / sympy.sqrt(2), sympy.sqrt((2 - sympy.sqrt(2)) / 4)], 15),
    (4, [sympy.pi / 10, sympy.pi / 5, 3 * sympy.pi / 10, 2 * sympy.pi / 5],
     [1, sympy.sqrt((5 + sympy.sqrt(5)) / 8), (sympy.sqrt(5) + 1) / 4, sympy.sqrt((5 - sympy.sqrt(5)) / 8),
      (sympy.sqrt(5) - 1) / 4], 19),
]


@pytest.mark.parametrize("pairs, shifts, alphas, first_left", THESIS_TABLE)
def test_thesis_table(pairs, shifts, alphas, first_left):
    grid = 4 * (pairs + 1)
    requested = [n for n in (3, 5, 7, 9) if n < first_left]
    result = weights.solve(grid, requested)
    alpha, phi = weights.centred_form(result)
    print(f"p = {pairs}, T/{grid}: alpha {alpha}, phi {phi}")
    assert len(alpha) == len(alphas)
    for ours, table in zip(alpha, alphas):
        assert exactly_equal(ours, table)
    for ours, table in zip(phi, shifts):
        assert exactly_equal(ours, table)
    assert result.cancelled == tuple(range(3, first_left, 2))


def test_twelve_slot_case_matches_thesis_row():
    # The running text of section 3.1.2 prints alpha_1 as sqrt(3/2); the table and equation 3.4 give sqrt(3)/2
    result = weights.solve(12, [3, 5, 7, 9])
    print(f"T/12 weights for 3, 5, 7, 9: {result.exact}")
    expected = [sympy.Rational(1, 2), sympy.sqrt(3) / 2, 1, sympy.sqrt(3) / 2, sympy.Rational(1, 2)]
    for ours, table in zip(result.exact, expected):
        assert exactly_equal(ours, table)
    levels = weights.residuals(result.values, 12, (3, 5, 7, 9, 11, 13))
    assert all(levels[n] == -math.inf for n in (3, 5, 7, 9))
    assert levels[11] == pytest.approx(-20 * math.log10(11), abs=0.01)


def test_centred_form_needs_a_centre_phase():
    with pytest.raises(weights.WeightsError, match="no centre phase"):
        weights.centred_form(weights.solve(10, [3, 5, 7]))


@pytest.mark.parametrize("grid", [6, 8, 10, 12, 14, 16, 18, 20, 22, 24])
def test_every_grid_gives_sines_and_cancels_its_request(grid):
    result = weights.solve(grid, [3])
    levels = weights.residuals(result.values, grid, result.cancelled)
    print(f"T/{grid}: cancels {result.cancelled}")
    assert all(level == -math.inf for level in levels.values())
    for phase, value in zip(result.phases, result.values):
        expected = math.sin(2 * math.pi * phase / grid) / math.sin(2 * math.pi * (grid // 4) / grid)
        assert value == pytest.approx(expected, abs=1e-12)


ARCHITECTURE_TABLE = [
    ((5, 8, 8, 5), -55.5, -62.9),
    ((8, 13, 13, 8), -63.9, -71.2),
    ((13, 21, 21, 13), -72.2, -79.6),
    ((21, 34, 34, 21), -80.6, -88.0),
]


@pytest.mark.parametrize("groups, third, seventh", ARCHITECTURE_TABLE)
def test_rounding_harmonics_match_architecture(groups, third, seventh):
    levels = weights.residuals(groups, 10, (3, 5, 7, 9, 11))
    print(f"{weights.label(groups)}: " + ", ".join(f"HD{n} {level:.2f} dBc" for n, level in levels.items()))
    assert levels[3] == pytest.approx(third, abs=0.1)
    assert levels[7] == pytest.approx(seventh, abs=0.1)
    assert levels[5] == -math.inf


@pytest.mark.parametrize("groups", [(5, 8, 8, 5), (8, 13, 13, 8), (21, 34, 34, 21), (1, 7, 7, 1), (9, 12, 12, 9)])
def test_ninth_and_eleventh_of_a_symmetric_staircase(groups):
    levels = weights.residuals(groups, 10, (9, 11))
    print(f"{weights.label(groups)}: HD9 {levels[9]:.3f} dBc, HD11 {levels[11]:.3f} dBc")
    assert levels[9] == pytest.approx(-20 * math.log10(9), abs=0.01)
    assert levels[11] == pytest.approx(-20 * math.log10(11), abs=0.01)
    assert levels[9] == pytest.approx(-19.1, abs=0.05)
    assert levels[11] == pytest.approx(-20.8, abs=0.05)


@pytest.mark.parametrize("units, groups", [(26, (5, 8, 8, 5)), (42, (8, 13, 13, 8)), (68, (13, 21, 21, 13)),
                                           (110, (21, 34, 34, 21))])
def test_allocation_picks_fibonacci_splits(units, groups):
    allocation = weights.allocate(weights.solve(10, [3, 5, 7]), units)
    print(f"{units} units: {weights.label(allocation.groups)} from {allocation.candidates} candidates")
    assert allocation.groups == groups
    assert allocation.units == units


def test_candidates_are_symmetric_and_sum_to_total():
    result = weights.solve(12, [3, 5, 7, 9])
    found = weights.candidates(result, 61)
    print(f"T/12, 61 units: {len(found)} candidates")
    assert found
    for groups in found:
        assert sum(groups) == 61
        assert groups == tuple(reversed(groups))
        assert min(groups) >= 1


def pick_both_orders(first, second, grid, harmonics):
    forward = weights.pick([first, second], grid, harmonics)
    backward = weights.pick([second, first], grid, harmonics)
    print(f"pick from {weights.label(first)} and {weights.label(second)}: "
          f"{weights.label(forward)} forward, {weights.label(backward)} backward")
    assert forward == backward
    return forward


def test_pick_takes_lowest_worst_residual_in_both_orders():
    harmonics = (3, 5, 7)
    better, worse = (8, 13, 13, 8), (9, 12, 12, 9)
    better_levels = weights.residuals(better, 10, harmonics)
    worse_levels = weights.residuals(worse, 10, harmonics)
    assert max(better_levels.values()) < max(worse_levels.values())
    assert pick_both_orders(better, worse, 10, harmonics) == better


def test_pick_uses_worst_harmonic_not_first():
    # Each candidate leads on one harmonic, so the residuals come in both orders
    harmonics = (3, 5, 7, 9)
    lower_third, lower_worst = (8, 15, 14, 15, 8), (9, 13, 16, 13, 9)
    first = weights.residuals(lower_third, 12, harmonics)
    second = weights.residuals(lower_worst, 12, harmonics)
    print(f"{weights.label(lower_third)}: {first}")
    print(f"{weights.label(lower_worst)}: {second}")
    assert first[3] < second[3]
    assert first[5] > second[5]
    assert max(first.values()) > max(second.values())
    assert pick_both_orders(lower_third, lower_worst, 12, harmonics) == lower_worst


def test_pick_breaks_ties_by_sum_of_squares():
    # HD9 is an image of the fundamental, so every allocation ties on it as the worst harmonic
    harmonics = (3, 9)
    lower, higher = (8, 13, 13, 8), (9, 12, 12, 9)
    lower_levels = weights.residuals(lower, 10, harmonics)
    higher_levels = weights.residuals(higher, 10, harmonics)
    assert lower_levels[9] == pytest.approx(higher_levels[9], abs=1e-9)
    assert lower_levels[3] < higher_levels[3]
    assert pick_both_orders(lower, higher, 10, harmonics) == lower


def test_pick_refuses_an_empty_list():
    with pytest.raises(weights.WeightsError, match="no candidate"):
        weights.pick([], 10, (3, 5, 7))


def test_residuals_refuse_a_wrong_group_count():
    with pytest.raises(weights.WeightsError, match="4 phases"):
        weights.residuals((8, 13, 8), 10)


def test_comparison_lists_reference_beside_own_choice():
    rows = weights.compare_with_reference(42)
    for source, allocation in rows:
        print(f"{source}: {weights.label(allocation.groups)} of {allocation.units}, "
              + ", ".join(f"HD{n} {level:.1f}" for n, level in allocation.residuals.items()))
    assert [source for source, _ in rows] == ["cinch-tone", weights.REFERENCE_TITLE]
    own, reference = rows[0][1], rows[1][1]
    assert own.groups == (8, 13, 13, 8)
    assert reference.groups == (21, 34, 34, 21)
    assert reference.residuals[3] == pytest.approx(-80.6, abs=0.1)
    assert reference.residuals[7] == pytest.approx(-88.0, abs=0.1)
    assert own.residuals[3] == pytest.approx(-63.9, abs=0.1)


@pytest.mark.parametrize("case", refused_cases(), ids=lambda case: case["name"])
def test_refused_requests(case):
    print(f"{case['name']}: T/{case['grid']}, cancel {case['cancel']}, {case['units']} units")
    with pytest.raises(weights.WeightsError) as caught:
        weights.allocate(weights.solve(case["grid"], case["cancel"]), case["units"])
    print(f"{case['name']}: refused with: {caught.value}")
    assert case["message"] in str(caught.value)


def test_case_file_holds_the_ninth_on_ten_request():
    names = {case["name"]: case for case in refused_cases()}
    assert names["ninth_on_ten"]["grid"] == 10
    assert 9 in names["ninth_on_ten"]["cancel"]


def test_allocation_keeps_harmonics_cancelled_beyond_the_request():
    # T/12 with only the 3rd asked for still cancels 5, 7 and 9 ideally
    result = weights.solve(12, [3])
    allocation = weights.allocate(result, 60)
    print(f"T/12 cancelling 3 with 60 units: {weights.label(allocation.groups)}, residuals {allocation.residuals}")
    for harmonic in (5, 7, 9):
        assert allocation.residuals[harmonic] < -50


def test_every_accepted_request_fits_its_grid():
    # Count zeros of every odd set from 3 to 9 on every even grid, then solve the largest
    for grid in range(weights.SMALLEST_GRID, weights.LARGEST_GRID + 1, 2):
        accepted = []
        for size in range(1, 5):
            for request in itertools.combinations((3, 5, 7, 9), size):
                try:
                    requested, classes = weights.check_request(grid, list(request))
                except weights.WeightsError as error:
                    assert "image of the fundamental" in str(error)
                    continue
                assert sum(1 if r == grid // 2 else 2 for r in classes) <= grid // 2 - 2
                accepted.append(requested)
        largest = max(accepted, key=len)
        result = weights.solve(grid, list(largest))
        ratios = weights.harmonic_ratios(result.values, grid, largest)
        print(f"T/{grid}: {len(accepted)} accepted requests fit; {largest} solved, residuals "
              + ", ".join(f"{ratio:.1e}" for ratio in ratios.values()))
        assert all(ratio < 1e-9 for ratio in ratios.values())
