import numpy as np


class PatternError(Exception):
    pass


def trailing_zeros(value):
    count = 0
    while value % 2 == 0:
        value //= 2
        count += 1
    return count


def bit_names(bits):
    """Codes 0 .. bits-1 are the binary bits, code `bits` is the termination unit."""
    return [str(k) for k in range(bits)] + ["T"]


def mirror_code(code, bits):
    # the point image of bit 0 is the termination unit, of every other bit itself
    if code == 0:
        return bits
    if code == bits:
        return 0
    return code


def complete_by_symmetry(grid, bits):
    side = grid.shape[0]
    half = side // 2
    for i in range(half):
        for j in range(side):
            grid[side - 1 - i, side - 1 - j] = mirror_code(grid[i, j], bits)
    return grid


def column_of_2d(bits, shift, small_code, role):
    """One left-half column of the 2d pattern, by row.

    Rows follow a ruler sequence shifted by `shift`: positions with t trailing
    zeros take bit bits-1-t, the position 2^(bits/2) takes the column's small
    unit. `role` is "small", "double" (a second unit of bit bits/2 in place of
    the small one) or "centre".
    """
    side = 2 ** (bits // 2)
    levels = bits // 2
    column = np.empty(side, dtype=int)
    for position in range(1, side + 1):
        row = (position - 1 + shift) % side
        zeros = trailing_zeros(position)
        if position == side:
            column[row] = small_code if role == "small" else bits // 2
        else:
            column[row] = bits - 1 - zeros
    if role == "centre":
        if shift != side // 2:
            raise PatternError("the centre column needs a shift of half the side")
        column[side // 2 - 1] = 1
        column[side // 2] = 0
        column[side - 1] = bits - 1
        if levels < 2:
            raise PatternError("too few bits for a centre column")
    return column


def small_plan(bits):
    """Role and small unit of each left-half column, and the half its small slot must take."""
    side = 2 ** (bits // 2)
    half = side // 2
    levels = bits // 2
    roles = []
    upper_next = {}
    for index in range(half):
        zeros = trailing_zeros(index + 1)
        if zeros == levels - 1:
            roles.append(("centre", None, None))
        elif zeros == levels - 2:
            roles.append(("double", None, None))
        else:
            code = levels - 1 - zeros
            upper = upper_next.get(code, True)
            upper_next[code] = not upper
            roles.append(("small", code, upper))
    return roles


def pattern_2d(bits, first_gain=None, offset=None):
    side = 2 ** (bits // 2)
    half = side // 2
    roles = small_plan(bits)
    grid = np.full((side, side), -1, dtype=int)
    for i, (role, code, upper) in enumerate(roles):
        if role == "centre":
            shift = half
        else:
            shift = ((first_gain or 1) * i + (offset or 0)) % side
            if role == "small":
                small_row = (side - 1 + shift) % side
                if (small_row >= half) != upper:
                    shift = (shift + half) % side
        grid[i] = column_of_2d(bits, shift, code, role)
    return complete_by_symmetry(grid, bits)


def pattern_1d(bits):
    side = 2 ** (bits // 2)
    half = side // 2
    levels = bits // 2
    grid = np.full((side, side), -1, dtype=int)
    for i in range(half):
        zeros = trailing_zeros(i + 1)
        if zeros < levels - 1:
            grid[i] = bits - 1 - zeros
            continue
        for position in range(1, side + 1):
            if position == side:
                grid[i, position - 1] = 0
            else:
                grid[i, position - 1] = levels - trailing_zeros(position)
    return complete_by_symmetry(grid, bits)


def dispersion(grid, bits, distances=None):
    """Mean nearest-neighbour distance of each bit of four or more units, over the
    spacing an even spread would give, averaged over those bits."""
    side = grid.shape[0]
    if distances is None:
        distances = position_distances(side)
    flat = grid.reshape(-1)
    scores = []
    for code in range(bits + 1):
        members = np.flatnonzero(flat == code)
        if len(members) < 4:
            continue
        block = distances[np.ix_(members, members)].copy()
        np.fill_diagonal(block, np.inf)
        scores.append(block.min(axis=1).mean() / np.sqrt(side * side / len(members)))
    return float(np.mean(scores))


def position_distances(side):
    columns, rows = np.meshgrid(np.arange(side), np.arange(side), indexing="ij")
    points = np.stack([columns.reshape(-1), rows.reshape(-1)], axis=1).astype(float)
    return np.sqrt(((points[:, None, :] - points[None, :, :]) ** 2).sum(axis=2))


def best_2d(bits):
    """The 2d pattern of highest dispersion over the family of column shifts."""
    side = 2 ** (bits // 2)
    distances = position_distances(side)
    best = None
    for gain in range(1, side, 2):
        for offset in range(side):
            grid = pattern_2d(bits, gain, offset)
            score = dispersion(grid, bits, distances)
            if best is None or score > best[0] + 1e-12:
                best = (score, grid)
    return best[1]


def make(bits, centroid):
    if centroid == "2d":
        grid = best_2d(bits)
    elif centroid == "1d":
        grid = pattern_1d(bits)
    else:
        raise PatternError(f"unknown centroid pattern '{centroid}'")
    check_counts(grid, bits)
    return grid


def check_counts(grid, bits):
    for code in range(bits + 1):
        want = 1 if code in (0, bits) else 2 ** code
        have = int((grid == code).sum())
        if have != want:
            raise PatternError(f"bit {bit_names(bits)[code]} has {have} units, not {want}")


def track_colours(grid, bits, tracks):
    """A track index for every bit, so that no column holds two bits on one track."""
    neighbours = {code: set() for code in range(bits + 1)}
    for column in grid:
        present = set(int(code) for code in column)
        for code in present:
            neighbours[code] |= present - {code}
    colour = {}
    for code in sorted(neighbours, key=lambda c: (-(2 ** c if c < bits else 1), c)):
        used = {colour[other] for other in neighbours[code] if other in colour}
        free = [t for t in range(tracks) if t not in used]
        if not free:
            raise PatternError(f"the pattern needs more than {tracks} trunk tracks in a column")
        colour[code] = free[0]
    return colour
