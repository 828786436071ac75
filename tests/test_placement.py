import pytest

from irilay.blocks.placement import SUPPLY_WEIGHT, PlacementError, arrange, cost, positions

MOVES = 2000

# two rows, unequal widths; nets a and c cross between rows
HAND_ROWS = [
    ([4, 2, 6], 1, [[("a", 1), ("b", 3)], [("a", 0)], [("b", 5), ("c", 2)]]),
    ([3, 5], 2, [[("c", 0)], [("a", 4)]]),
]


def unit_row(nets_by_group):
    """Groups one unit wide, no gap, each net's terminal in the middle of its group."""
    return ([1] * len(nets_by_group), 0, [[(net, 0.5) for net in nets] for nets in nets_by_group])


def span(rows, orders, net):
    xs = [left + dx
          for (widths, gap, terminals), order in zip(rows, orders)
          for index, left in enumerate(positions(widths, order, gap))
          for name, dx in terminals[index] if name == net]
    return max(xs) - min(xs)


# ring of four groups: y, z and w link neighbours, x closes the ring from the last to the first
RING = [unit_row([["x", "y"], ["y", "z"], ["z", "w"], ["w", "x"]])]


# POSITIONS AND COST

def test_positions_follow_the_order():
    assert positions([4, 2, 6], [2, 0, 1], 1) == [7, 12, 0]
    assert positions([3, 5], [1, 0], 2) == [7, 0]


def test_cost_by_hand():
    # a: 8, 12 and 4 -> 8; b: 10 and 5 -> 5; c: 2 and 7 -> 5
    assert cost(HAND_ROWS, [[2, 0, 1], [1, 0]], {"a": 2.0}) == pytest.approx(2 * 8 + 5 + 5)
    # a: 1, 5 and 9 -> 8; b: 3 and 13 -> 10; c: 10 and 0 -> 10
    assert cost(HAND_ROWS, [[0, 1, 2], [0, 1]], {}) == pytest.approx(8 + 10 + 10)


# ARRANGE

def test_arrange_is_deterministic():
    first = arrange(HAND_ROWS, weights={"a": 2.0}, moves=MOVES, seed=7)
    assert arrange(HAND_ROWS, weights={"a": 2.0}, moves=MOVES, seed=7) == first


@pytest.mark.parametrize("seed", [1, 2, 3])
@pytest.mark.parametrize("moves", [1, 10, MOVES])
def test_arrange_is_never_worse_than_the_start(seed, moves):
    start = cost(HAND_ROWS, [[0, 1, 2], [0, 1]], {})
    assert cost(HAND_ROWS, arrange(HAND_ROWS, moves=moves, seed=seed), {}) <= start


def test_no_moves_keeps_the_start():
    assert arrange(HAND_ROWS, moves=0) == [[0, 1, 2], [0, 1]]


def test_chain_given_shuffled_comes_out_in_line():
    names = ["C", "A", "D", "B"]
    row = unit_row([["bc", "cd"], ["ab"], ["cd"], ["ab", "bc"]])
    order = arrange([row], moves=MOVES)[0]
    assert [names[index] for index in order] in (list("ABCD"), list("DCBA"))


def test_heavier_weight_shortens_its_net():
    plain = arrange(RING, moves=MOVES)
    heavy = arrange(RING, weights={"x": 5.0}, moves=MOVES)
    assert span(RING, plain, "x") == 3
    assert span(RING, heavy, "x") == 1


@pytest.mark.parametrize("ratio, x_span", [(1.1, 3), (0.9, 1)])
def test_supply_weighs_supply_weight(ratio, x_span):
    # the ring's best order keeps x long while the other nets weigh more than x, and short once they weigh less
    weights = {net: ratio * SUPPLY_WEIGHT for net in "yzw"}
    orders = arrange(RING, supplies=("x",), weights=weights, moves=MOVES)
    assert span(RING, orders, "x") == x_span


def test_supply_overrides_a_given_weight():
    orders = arrange(RING, supplies=("x",), weights={"x": 5.0}, moves=MOVES)
    assert span(RING, orders, "x") == 3


# REFUSALS

@pytest.mark.parametrize("moves", [-1, 1.5, True, "100"])
def test_moves_must_be_a_whole_number(moves):
    with pytest.raises(PlacementError, match="moves"):
        arrange(HAND_ROWS, moves=moves)


@pytest.mark.parametrize("weight", [0, -1.0, "2", None, True, float("nan")])
def test_weight_must_be_a_positive_number(weight):
    with pytest.raises(PlacementError, match="weight of a"):
        arrange(HAND_ROWS, weights={"a": weight}, moves=1)


@pytest.mark.parametrize("width", [0, -2])
def test_width_must_be_positive(width):
    rows = [([4, width, 6], 1, HAND_ROWS[0][2])]
    with pytest.raises(PlacementError, match="width"):
        arrange(rows, moves=1)


def test_gap_must_not_be_negative():
    with pytest.raises(PlacementError, match="gap"):
        arrange([([4, 2, 6], -1, HAND_ROWS[0][2])], moves=1)
    assert arrange([([4, 2, 6], 0, HAND_ROWS[0][2])], moves=0) == [[0, 1, 2]]


@pytest.mark.parametrize("widths", [[4, 2], [4, 2, 6, 1]], ids=["fewer", "more"])
def test_widths_and_terminals_must_pair(widths):
    with pytest.raises(PlacementError, match="width and its terminals"):
        arrange([(widths, 1, HAND_ROWS[0][2])], moves=1)

