"""Placement of the array's unit current sources and the order of its cells along the row."""

import random

from nahanni import stimulus

UNARY = [f"T{k}" for k in range(1, 16)]
BINARY = {"B3": 8, "B2": 4, "B1": 2, "B0": 1}
WEIGHTS = {**{name: 16 for name in UNARY}, **BINARY}
GRID = 16
SEED = 1

# binary units in the central 4 by 4 block, as (u, v) from the grid centre
CENTRE = {
    "B3": [(-1.5, -1.5), (1.5, -1.5), (-1.5, 1.5), (1.5, 1.5),
           (-0.5, -0.5), (0.5, -0.5), (-0.5, 0.5), (0.5, 0.5)],
    "B2": [(1.5, 0.5), (-1.5, -0.5), (0.5, -1.5), (-0.5, 1.5)],
    "B1": [(1.5, -0.5), (-1.5, 0.5)],
    "B0": [(0.5, 1.5)],
    None: [(-0.5, -1.5)],
}


def cell_state(code):
    """+1 for every cell steered to OUTP at this code, -1 for the others."""
    state = {name: 1 if k < code >> 4 else -1 for k, name in enumerate(UNARY)}
    for name, weight in BINARY.items():
        state[name] = 1 if code & weight else -1
    return state


def codes_of_interest():
    """Code 128 and every code the two-tone visits."""
    return sorted(set(stimulus.two_tone_codes()) | {128})


def _moments(points):
    return (sum(u * u for u, _ in points), sum(v * v for _, v in points),
            sum(u * u * v * v for u, v in points) / 16.0)


def grid_assignment(seed=SEED, sweeps=20000):
    """Map every grid place (column, row) to its cell, or None for the spare dummy.

    Each unary cell takes four mirror quadruples (u, v), (-u, v), (u, -v), (-u, -v),
    so every odd-order gradient and the u*v term cancel inside the cell. The
    quadruples are then swapped between cells until their second moments agree.
    """
    quadrant = [(a + 0.5, b + 0.5) for a in range(8) for b in range(8) if not (a < 2 and b < 2)]
    rng = random.Random(seed)
    rng.shuffle(quadrant)
    groups = [quadrant[4 * k:4 * k + 4] for k in range(len(UNARY))]
    target = [sum(m) / len(groups) for m in zip(*(_moments(g) for g in groups))]

    def cost(group):
        return sum((m - t) ** 2 for m, t in zip(_moments(group), target))

    for _ in range(sweeps):
        first, second = rng.sample(range(len(groups)), 2)
        i, j = rng.randrange(4), rng.randrange(4)
        before = cost(groups[first]) + cost(groups[second])
        groups[first][i], groups[second][j] = groups[second][j], groups[first][i]
        if cost(groups[first]) + cost(groups[second]) > before:
            groups[first][i], groups[second][j] = groups[second][j], groups[first][i]

    places = {}
    for name, group in zip(UNARY, groups):
        for a, b in group:
            for u, v in ((a, b), (-a, b), (a, -b), (-a, -b)):
                places[_index(u, v)] = name
    for name, points in CENTRE.items():
        for u, v in points:
            places[_index(u, v)] = name
    return places


def _index(u, v):
    return int(u + (GRID - 1) / 2), int(v + (GRID - 1) / 2)


def grid_error(places, profile, codes):
    """Worst current error in LSB over the codes for a gradient profile(u, v) in units of one unit's current."""
    units = {}
    for (column, row), name in places.items():
        if name is not None:
            u, v = column - (GRID - 1) / 2, row - (GRID - 1) / 2
            units[name] = units.get(name, 0.0) + profile(u, v)

    # the mean only scales full scale, so it is taken off
    mean = sum(units.values()) / sum(WEIGHTS.values())
    units = {name: value - mean * WEIGHTS[name] for name, value in units.items()}
    worst = 0.0
    for code in codes:
        state = cell_state(code)
        error = sum(state[name] * value for name, value in units.items())
        worst = max(worst, abs(error))
    return worst


def row_profiles(count):
    """Arrival profiles along the row: a linear gradient and a centre-fed line, 1 at the far end."""
    centre = (count - 1) / 2

    def linear(position):
        return (position - centre) / centre

    def centre_fed(position):
        distance = abs(position - centre) / centre
        return distance * (2.0 - distance)

    return {"linear": linear, "centre_fed": centre_fed}


def timing_error(order, profile, code):
    """Sum of weight times arrival over the cells, signed by their state, in LSB per unit delay.

    The weighted mean arrival only turns the whole carrier, so it is taken off.
    """
    state = cell_state(code)
    mean = sum(WEIGHTS[name] * profile(position) for position, name in enumerate(order)) / sum(WEIGHTS.values())
    return sum(state[name] * WEIGHTS[name] * (profile(position) - mean) for position, name in enumerate(order))


def row_cost(order, codes):
    cost = 0.0
    for profile in row_profiles(len(order)).values():
        errors = [abs(timing_error(order, profile, code)) for code in codes]
        cost += 4.0 * abs(timing_error(order, profile, 128)) + max(errors)
    return cost


def row_order(seed=SEED, restarts=12):
    """Order of the nineteen cells along the row, against both arrival profiles."""
    codes = codes_of_interest()
    rng = random.Random(seed)
    names = UNARY + list(BINARY)
    best, best_cost = None, float("inf")
    for _ in range(restarts):
        order = names[:]
        rng.shuffle(order)
        cost = row_cost(order, codes)
        improved = True
        while improved:
            improved = False
            for i in range(len(order)):
                for j in range(i + 1, len(order)):
                    order[i], order[j] = order[j], order[i]
                    trial = row_cost(order, codes)
                    if trial < cost - 1e-12:
                        cost, improved = trial, True
                    else:
                        order[i], order[j] = order[j], order[i]
        if cost < best_cost:
            best, best_cost = order[:], cost
    return best


def report():
    codes = codes_of_interest()
    order = row_order()
    lines = ["row order: " + " ".join(order)]
    for name, profile in row_profiles(len(order)).items():
        at_128 = timing_error(order, profile, 128)
        worst = max(abs(timing_error(order, profile, code)) for code in codes)
        lines.append(f"{name}: code 128 {at_128:+.2f}, worst two-tone code {worst:.2f} (LSB per unit delay)")
    places = grid_assignment()
    gradients = {
        "u": lambda u, v: u / 7.5, "v": lambda u, v: v / 7.5,
        "u^2": lambda u, v: (u / 7.5) ** 2, "v^2": lambda u, v: (v / 7.5) ** 2,
        "u*v": lambda u, v: u * v / 56.25, "r^2": lambda u, v: (u * u + v * v) / 112.5,
    }
    for name, profile in gradients.items():
        lines.append(f"grid {name}: worst {grid_error(places, profile, range(256)):.3f} LSB per unit of edge error")
    return "\n".join(lines)


if __name__ == "__main__":
    print(report())
