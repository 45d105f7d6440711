import math
import random

import pytest

from havic.rules import latchup
from test_latchup import CELL, write

SEEDS = list(range(1, 81))
GRID_UM = 0.25
STEP_UM = 0.1
REACH_UM = STEP_UM * math.sqrt(2) / 2
SLACK_UM = 2 * latchup.TOLERANCE_UM


# RANDOM LAYOUTS

def random_box(generator, field, widths, heights):
    """A box on the 0.25 um grid with its lower left corner in the field."""
    left = generator.randrange(0, field) * GRID_UM
    bottom = generator.randrange(0, field) * GRID_UM
    width = generator.randint(*widths) * GRID_UM
    height = generator.randint(*heights) * GRID_UM
    return [left, bottom, left + width, bottom + height]


def arm(generator, box):
    """A box over one end of `box` that sticks out across it, making an L."""
    left, bottom, right, top = box
    width = generator.randint(2, 8) * GRID_UM
    reach = generator.randint(4, 24) * GRID_UM
    if generator.random() < 0.5:
        right = min(left + width, right)
    else:
        left = max(right - width, left)
    if generator.random() < 0.5:
        return [left, bottom, right, top + reach]
    return [left, bottom - reach, right, top]


def astride(generator, box):
    """A tie over the top or bottom edge of `box`, partly on its N+ Activ."""
    left, bottom, right, top = box
    x = ((left + right) / 2 // GRID_UM + generator.randint(-4, 4)) * GRID_UM
    size = generator.randint(2, 8) * GRID_UM
    if generator.random() < 0.5:
        return [x - size, top - GRID_UM, x + size, top + size]
    return [x - size, bottom - size, x + size, bottom + GRID_UM]


def within_box(generator, box):
    """A 0.5 um tie inside `box`, clear of its edges, leaving a hole in its N+."""
    left, bottom, right, top = (round(value / GRID_UM) for value in box)
    x = generator.randint(left + 1, right - 3) * GRID_UM
    y = generator.randint(bottom + 1, top - 3) * GRID_UM
    return [x, y, x + 2 * GRID_UM, y + 2 * GRID_UM]


def random_layout(seed):
    """N+ boxes and tie boxes in um, some N+ boxes with an arm and some ties on or in N+."""
    generator = random.Random(seed)
    field = generator.choice([80, 120, 160, 200])
    nplus = []
    for _ in range(generator.randint(2, 5)):
        box = random_box(generator, field, (2, 120), (2, 60))
        nplus.append(box)
        if generator.random() < 0.4:
            nplus.append(arm(generator, box))
    ties = [random_box(generator, field, (2, 12), (2, 12)) for _ in range(generator.randint(1, 6))]
    for box in nplus:
        if generator.random() < 0.3:
            ties.append(astride(generator, box))
        if generator.random() < 0.2 and min(box[2] - box[0], box[3] - box[1]) >= 1:
            ties.append(within_box(generator, box))
    return nplus, ties


# BRUTE FORCE

def box_distance(x, y, box):
    left, bottom, right, top = box
    return math.hypot(max(left - x, 0, x - right), max(bottom - y, 0, y - top))


def brute_force(nplus, ties):
    # Each sample lies on the N+ area or in a tie, where it counts zero, so the
    # largest sample is a lower bound. Every N+ point lies within REACH_UM of a
    # sample of its box, and the distance to the ties changes no faster than
    # the point moves, so the true figure is at most the largest sample plus REACH_UM.
    largest = 0.0
    for left, bottom, right, top in nplus:
        columns = math.ceil((right - left) / STEP_UM)
        rows = math.ceil((top - bottom) / STEP_UM)
        for i in range(columns + 1):
            x = left + (right - left) * i / columns
            for j in range(rows + 1):
                y = bottom + (top - bottom) * j / rows
                largest = max(largest, min(box_distance(x, y, tie) for tie in ties))
    return largest


def within(exact, lower):
    return lower - SLACK_UM <= exact <= lower + REACH_UM + SLACK_UM


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """The exact result and the brute-force figure of each seed, worked out once."""
    found = {}

    def figure(seed):
        if seed not in found:
            nplus, ties = random_layout(seed)
            gds = write({"activ": nplus + ties, "psd": ties},
                        tmp_path_factory.mktemp(f"seed_{seed}") / "latchup.gds")
            found[seed] = latchup.measure(gds, CELL), brute_force(nplus, ties)
        return found[seed]

    return figure


# COMPARISON

@pytest.mark.parametrize("seed", SEEDS, ids=[f"seed_{seed}" for seed in SEEDS])
def test_exact_within_brute_force_bound(seed, figures):
    result, lower = figures(seed)
    assert within(result.largest_um, lower), (result.largest_um, lower)
    if lower > latchup.LIMIT_UM + SLACK_UM:
        assert len(result.failures) == 1, result.failures
    if lower + REACH_UM < latchup.LIMIT_UM - SLACK_UM:
        assert result.failures == []


def test_layouts_fall_on_both_sides_of_the_limit(figures):
    lowers = [figures(seed)[1] for seed in SEEDS]
    assert any(lower > latchup.LIMIT_UM + SLACK_UM for lower in lowers)
    assert any(lower + REACH_UM < latchup.LIMIT_UM - SLACK_UM for lower in lowers)


def test_doubled_reference_is_caught(figures):
    result, lower = figures(SEEDS[0])
    assert not within(result.largest_um, 2 * lower)
