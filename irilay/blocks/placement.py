import math
import random

# Orders the groups of each row so that nets stay short: the sum over nets of the span of their
# terminals' x, as the channel's tracks and risers follow it. Supply nets run the whole row anyway,
# so they weigh little. The search swaps or moves groups at random from a fixed seed, for a fixed
# count of moves, with a falling temperature.

SUPPLY_WEIGHT = 0.05
MOVES = 40000
SEED = 1
START_TEMPERATURE = 0.05    # of the first cost
END_TEMPERATURE = 1e-4


class PlacementError(ValueError):
    pass


def positions(widths, order, gap):
    """Left edge of each group along a row, in the given order."""
    found = [0] * len(widths)
    x = 0
    for index in order:
        found[index] = x
        x += widths[index] + gap
    return found


def cost(rows, orders, weights):
    """Weighted span of every net. rows: [(widths, gap, terminals)] where terminals[i] is [(net, dx)] of group i."""
    low, high = {}, {}
    for (widths, gap, terminals), order in zip(rows, orders):
        for index, left in enumerate(positions(widths, order, gap)):
            for net, dx in terminals[index]:
                x = left + dx
                if net not in low or x < low[net]:
                    low[net] = x
                if net not in high or x > high[net]:
                    high[net] = x
    return sum(weights.get(net, 1.0) * (high[net] - low[net]) for net in low)


def arrange(rows, supplies=(), weights=None, moves=MOVES, seed=SEED):
    """An order of the groups of every row; rows as for `cost`, `weights` by net (default 1, supplies less).

    Deterministic for a given seed and count.
    """
    if isinstance(moves, bool) or not isinstance(moves, int) or moves < 0:
        raise PlacementError(f"moves must be a whole number of at least 0, not {moves!r}")
    for widths, gap, terminals in rows:
        if len(widths) != len(terminals):
            raise PlacementError("every group needs its width and its terminals")
        if any(width <= 0 for width in widths) or gap < 0:
            raise PlacementError("a group width must be positive and the gap not negative")
    weights = dict(weights or {})
    for net, weight in weights.items():
        if isinstance(weight, bool) or not isinstance(weight, (int, float)) or not weight > 0:
            raise PlacementError(f"weight of {net} must be a positive number, not {weight!r}")
    weights.update({net: SUPPLY_WEIGHT for net in supplies})
    orders = [list(range(len(widths))) for widths, _, _ in rows]
    current = cost(rows, orders, weights)
    best, best_orders = current, [list(order) for order in orders]
    movable = [index for index, order in enumerate(orders) if len(order) > 1]
    if not movable or moves == 0 or current == 0:
        return best_orders
    generator = random.Random(seed)
    start, end = START_TEMPERATURE * current, END_TEMPERATURE * current
    for step in range(moves):
        temperature = start * (end / start) ** (step / moves)
        row = generator.choice(movable)
        order = orders[row]
        i, j = generator.sample(range(len(order)), 2)
        trial = list(order)
        if generator.random() < 0.5:
            trial[i], trial[j] = trial[j], trial[i]
        else:
            trial.insert(j, trial.pop(i))
        candidate = list(orders)
        candidate[row] = trial
        value = cost(rows, candidate, weights)
        if value <= current or generator.random() < math.exp((current - value) / temperature):
            orders, current = candidate, value
            if value < best:
                best, best_orders = value, [list(order) for order in orders]
    return best_orders
