# Harmonic-cancelling weights
import dataclasses
import itertools
import math

import numpy as np
import sympy

HIGHEST_HARMONIC = 9
SMALLEST_GRID = 6
LARGEST_GRID = 24
SEARCH_RADIUS = 2
CANCELLED_FLOOR = 1e-12
TIE_DIGITS = 12

CENTRED_FORM_SOURCE = ("On-chip generation of high-frequency sinusoidal signals using harmonic cancellation "
                       "technique, section 3.1")
REFERENCE_TITLE = "Digital Harmonic-Cancelling Sinusoidal Signal Synthesis, chapter 7, section 7.3"
REFERENCE_GRID = 10
REFERENCE_SPLIT = (21, 34, 34, 21)


class WeightsError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Weights:
    grid: int
    requested: tuple
    cancelled: tuple
    exact: tuple
    values: tuple

    @property
    def phases(self):
        return tuple(range(1, len(self.values) + 1))

    @property
    def added(self):
        return tuple(n for n in self.cancelled if n not in self.requested)


@dataclasses.dataclass(frozen=True)
class Allocation:
    grid: int
    groups: tuple
    residuals: dict
    candidates: int

    @property
    def units(self):
        return sum(self.groups)


def label(groups):
    return "/".join(str(count) for count in groups)


def harmonic_class(harmonic, grid):
    # Real weights null harmonic n and grid - n together
    remainder = harmonic % grid
    return min(remainder, grid - remainder)


def check_grid(grid):
    if isinstance(grid, bool) or not isinstance(grid, int):
        raise WeightsError(f"the grid {grid!r} is not an integer")
    if grid % 2:
        raise WeightsError(f"the grid T/{grid} is odd; a Johnson counter with N/2 stages gives an even grid")
    if grid < SMALLEST_GRID:
        raise WeightsError(f"the grid T/{grid} is too coarse to cancel any harmonic "
                           f"(the smallest grid is T/{SMALLEST_GRID})")
    if grid > LARGEST_GRID:
        raise WeightsError(f"the grid T/{grid} is finer than the largest handled grid, T/{LARGEST_GRID}")


def check_harmonics(harmonics):
    if not harmonics:
        raise WeightsError("no harmonic to cancel was given")
    for harmonic in harmonics:
        if isinstance(harmonic, bool) or not isinstance(harmonic, int):
            raise WeightsError(f"harmonic {harmonic!r} is not an integer")
        if harmonic % 2 == 0:
            raise WeightsError(f"harmonic {harmonic} is even; a 50% square wave has no even harmonics to cancel")
        if harmonic < 3 or harmonic > HIGHEST_HARMONIC:
            raise WeightsError(f"harmonic {harmonic} is out of range; cancelled harmonics run from 3 to "
                               f"{HIGHEST_HARMONIC}, odd")
    return tuple(sorted(set(harmonics)))


def check_request(grid, harmonics):
    check_grid(grid)
    requested = check_harmonics(harmonics)

    # Refuse images of the fundamental
    images = [n for n in requested if harmonic_class(n, grid) == 1]
    if images:
        names = ", ".join(str(n) for n in images)
        raise WeightsError(f"harmonic {names} is an image of the fundamental on the T/{grid} grid; "
                           f"cancelling it forces the fundamental to zero, so no weights can meet this request "
                           f"(the output filter must attenuate it)")

    # Each non-image class costs one zero, or two away from N/2, and all of them together cost N/2 - 2,
    # which is exactly what the N/2 - 1 phases leave free, so no accepted request runs out of weights.
    classes = sorted({harmonic_class(n, grid) for n in requested})
    return requested, classes


def solve(grid, harmonics):
    requested, classes = check_request(grid, harmonics)
    half = grid // 2

    # Fill spare zeros in order
    # A request that leaves zeros free has many answers. Filling them in order always ends at the full set
    # of non-image classes, whose only weights are sin(2 pi k / N), so every accepted request gets those.
    chosen = list(classes)
    spare = half - 2 - sum(1 if r == half else 2 for r in chosen)
    for r in range(3, half + 1, 2):
        cost = 1 if r == half else 2
        if r not in chosen and cost <= spare:
            chosen.append(r)
            spare -= cost
    chosen.sort()

    # Expand the zero polynomial
    z = sympy.Symbol("z")
    factors = [z + 1 if r == half else z**2 - 2 * sympy.cos(2 * sympy.pi * r / grid) * z + 1 for r in chosen]
    polynomial = sympy.expand(sympy.Mul(*factors))
    coefficients = [polynomial.coeff(z, power) for power in range(half - 1)]
    floats = [float(c) for c in coefficients]
    largest = max(range(len(floats)), key=lambda index: floats[index])
    prove_sine_form(grid, chosen, largest)

    # Keep the shortest exact form
    exact = []
    for index, coefficient in enumerate(coefficients):
        closed = sympy.sin(2 * sympy.pi * (index + 1) / grid) / sympy.sin(2 * sympy.pi * (largest + 1) / grid)
        forms = [closed, sympy.simplify(closed), sympy.radsimp(coefficient / coefficients[largest])]
        exact.append(min(forms, key=sympy.count_ops))
    values = tuple(float(weight) for weight in exact)

    # Confirm the zeros numerically
    cancelled = tuple(n for n in range(3, grid - 1, 2) if harmonic_class(n, grid) in chosen)
    ratios = harmonic_ratios(values, grid, cancelled)
    left = [n for n in cancelled if ratios[n] > 1e-9]
    if left:
        raise WeightsError(f"the derived weights leave harmonic {left[0]} on the T/{grid} grid")
    return Weights(grid=grid, requested=requested, cancelled=cancelled, exact=tuple(exact), values=values)


def prove_sine_form(grid, chosen, largest):
    # Zero tests in the cyclotomic field are exact, where trigonometric simplification is slow and unsure
    half = grid // 2
    z, zeta = sympy.symbols("z zeta")
    modulus = sympy.cyclotomic_poly(grid, zeta)
    factors = [z + 1 if r == half else z**2 - (zeta**r + zeta**(grid - r)) * z + 1 for r in chosen]
    polynomial = sympy.Poly(sympy.expand(sympy.Mul(*factors)), z)
    coefficients = [sympy.rem(sympy.expand(polynomial.coeff_monomial(z**power)), modulus, zeta)
                    for power in range(half - 1)]

    # Cross-multiply with the sine weights
    def sine(phase):
        return zeta**phase - zeta**(grid - phase)

    for index in range(half - 1):
        difference = coefficients[index] * sine(largest + 1) - coefficients[largest] * sine(index + 1)
        if sympy.rem(sympy.expand(difference), modulus, zeta) != 0:
            raise WeightsError(f"the weights for harmonics {', '.join(map(str, chosen))} on the T/{grid} grid "
                               f"are not proportional to sin(2 pi k / {grid})")


def centred_form(weights):
    # Write as equation 3.2: a centre phase plus pairs at +/- 2 pi i / N
    count = len(weights.exact)
    if count % 2 == 0:
        raise WeightsError(f"the T/{weights.grid} grid has {count} phases and no centre phase, "
                           f"so it has no form x(t) + pairs at +/- shifts")
    centre = count // 2
    alpha = [sympy.simplify(weights.exact[centre] / weights.exact[centre])]
    shifts = []
    for i in range(1, centre + 1):
        early, late = weights.exact[centre - i], weights.exact[centre + i]
        if sympy.simplify(early - late) != 0:
            raise WeightsError(f"the weights of phases {centre - i + 1} and {centre + i + 1} differ")
        alpha.append(sympy.radsimp(sympy.simplify(late / weights.exact[centre])))
        shifts.append(2 * sympy.pi * i / weights.grid)
    return tuple(alpha), tuple(shifts)


def harmonic_ratios(groups, grid, harmonics):
    # Sum the delayed square waves
    phases = np.arange(1, len(groups) + 1)
    weights = np.asarray(groups, dtype=float)

    def amplitude(n):
        return abs(np.sum(weights * np.exp(-2j * np.pi * n * phases / grid))) / n

    fundamental = amplitude(1)
    if fundamental <= CANCELLED_FLOOR * max(abs(weights).max(), 1.0):
        raise WeightsError(f"the allocation {label(groups)} has no fundamental on the T/{grid} grid")
    return {n: amplitude(n) / fundamental for n in harmonics}


def to_dbc(ratio):
    if ratio < CANCELLED_FLOOR:
        return -math.inf
    return 20 * math.log10(ratio)


def residuals(groups, grid, harmonics=(3, 5, 7, 9, 11)):
    check_grid(grid)
    if len(groups) != grid // 2 - 1:
        raise WeightsError(f"the T/{grid} grid has {grid // 2 - 1} phases, the allocation has {len(groups)} groups")
    return {n: to_dbc(ratio) for n, ratio in harmonic_ratios(groups, grid, harmonics).items()}


def check_units(units):
    if isinstance(units, bool) or not isinstance(units, int):
        raise WeightsError(f"the unit total {units!r} is not an integer")
    if units <= 0:
        raise WeightsError(f"the unit total {units} is not positive")


def candidates(weights, units, radius=SEARCH_RADIUS):
    check_units(units)
    count = len(weights.values)
    if units < count:
        raise WeightsError(f"{units} units cannot fill {count} groups of at least one unit each")
    pairs = count // 2
    has_centre = count % 2 == 1
    if not has_centre and units % 2:
        raise WeightsError(f"a symmetric allocation of {count} groups needs an even unit total, not {units}")

    # Scale the ideal ratio to the total
    total = sum(weights.values)
    ideal = [units * value / total for value in weights.values]

    def span(value):
        return range(max(1, math.floor(value) - radius), math.ceil(value) + radius + 1)

    # Enumerate all but the last group
    found = []
    free = pairs if has_centre else pairs - 1
    for chosen in itertools.product(*[span(ideal[i]) for i in range(free)]):
        remainder = units - 2 * sum(chosen)
        if has_centre:
            centre = remainder
            if centre not in span(ideal[pairs]):
                continue
            found.append(tuple(chosen) + (centre,) + tuple(reversed(chosen)))
        else:
            last = remainder // 2
            if remainder % 2 or last not in span(ideal[pairs - 1]):
                continue
            side = tuple(chosen) + (last,)
            found.append(side + tuple(reversed(side)))
    if not found:
        raise WeightsError(f"no allocation of {units} units lies within {radius} units of the ideal ratio")
    return found


def pick(choices, grid, harmonics):
    # Rank by worst residual
    # Rounding to 12 digits lets equal residuals tie despite float noise; the sum of squares then decides.
    if not choices:
        raise WeightsError("there is no candidate allocation to pick from")

    def score(groups):
        ratios = list(harmonic_ratios(groups, grid, harmonics).values())
        return (round(max(ratios), TIE_DIGITS), round(sum(r * r for r in ratios), TIE_DIGITS), tuple(groups))

    return tuple(min(choices, key=score))


def shown_harmonics(weights):
    return tuple(sorted(set(range(3, HIGHEST_HARMONIC + 1, 2)) | set(weights.requested)
                        | {weights.grid - 1, weights.grid + 1}))


def allocate(weights, units):
    # Rank on every harmonic the ideal weights cancel, so spare freedom is not thrown away
    choices = candidates(weights, units)
    groups = pick(choices, weights.grid, weights.cancelled)
    return Allocation(grid=weights.grid, groups=groups, residuals=residuals(groups, weights.grid,
                      shown_harmonics(weights)), candidates=len(choices))


def compare_with_reference(units, harmonics=(3, 5, 7)):
    # List the reference for comparison
    weights = solve(REFERENCE_GRID, harmonics)
    own = allocate(weights, units)
    shown = shown_harmonics(weights)
    reference = Allocation(grid=REFERENCE_GRID, groups=REFERENCE_SPLIT,
                           residuals=residuals(REFERENCE_SPLIT, REFERENCE_GRID, shown), candidates=1)
    return [("cinch-tone", own), (REFERENCE_TITLE, reference)]
