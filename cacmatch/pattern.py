import functools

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


def mirror_codes(codes, bits):
    return np.where(codes == 0, bits, np.where(codes == bits, 0, codes))


def check_bits(bits):
    if not isinstance(bits, (int, np.integer)) or not 4 <= bits <= 12:
        raise PatternError(f"{bits} bits are outside the range of 4 to 12 bits")


def shape(bits):
    """Columns and rows of the active array: square for even bits, twice as wide as tall for odd."""
    check_bits(bits)
    return 2 ** ((bits + 1) // 2), 2 ** (bits // 2)


def complete_by_symmetry(grid, bits):
    half = grid.shape[0] // 2
    grid[half:] = mirror_codes(grid[half - 1::-1, ::-1], bits)
    return grid


@functools.cache
def ruler(bits):
    """Codes of the column positions 1 .. rows before any shift, with -1 in the small slot."""
    rows = shape(bits)[1]
    codes = np.array([bits - 1 - trailing_zeros(position) for position in range(1, rows)] + [-1])
    codes.flags.writeable = False
    return codes


@functools.cache
def small_plan(bits):
    """Role and small unit of each left-half column, and the half its small slot must take."""
    half = shape(bits)[0] // 2
    depth = trailing_zeros(half)
    roles = []
    upper_next = {}
    for index in range(half):
        zeros = trailing_zeros(index + 1)
        if zeros == depth:
            roles.append(("centre", None, None))
        elif zeros == depth - 1:
            roles.append(("double", None, None))
        else:
            code = depth - zeros
            upper = upper_next.get(code, True)
            upper_next[code] = not upper
            roles.append(("small", code, upper))
    return tuple(roles)


def pattern_2d(bits, first_gain=None, offset=None):
    """The 2d pattern for one choice of column shifts.

    Each left-half column follows a ruler sequence shifted by its own shift:
    positions with t trailing zeros take bit bits-1-t, the last position takes
    the column's small unit. A "double" column takes a second unit of the
    lowest ruler bit there instead, and the centre column gives up its unit of
    that bit and its small slot for bit 1 and bit 0 beside the centre.
    """
    columns, rows = shape(bits)
    lowest = bits - trailing_zeros(rows)
    roles = small_plan(bits)
    shifts = []
    for i, (role, code, upper) in enumerate(roles):
        if role == "centre":
            shift = rows // 2
        else:
            shift = ((first_gain or 1) * i + (offset or 0)) % rows
            if role == "small":
                small_row = (rows - 1 + shift) % rows
                if (small_row >= rows // 2) != upper:
                    shift = (shift + rows // 2) % rows
        shifts.append(shift)
    shifts = np.array(shifts)

    # shifted rulers, then the small slots
    grid = np.full((columns, rows), -1, dtype=int)
    left = grid[:len(roles)]
    left[:] = ruler(bits)[(np.arange(rows) - shifts[:, None]) % rows]
    smalls = [code if role == "small" else lowest for role, code, upper in roles]
    left[np.arange(len(roles)), (rows - 1 + shifts) % rows] = smalls

    # centre column
    centre = len(roles) - 1
    left[centre, rows // 2 - 1] = 1
    left[centre, rows // 2] = 0
    left[centre, rows - 1] = bits - 1
    return complete_by_symmetry(grid, bits)


def pattern_1d(bits):
    columns, rows = shape(bits)
    half = columns // 2
    depth = trailing_zeros(half)
    levels = trailing_zeros(rows)
    grid = np.full((columns, rows), -1, dtype=int)
    for i in range(half):
        zeros = trailing_zeros(i + 1)
        if zeros < depth:
            grid[i] = bits - 1 - zeros
            continue
        for position in range(1, rows + 1):
            if position == rows:
                grid[i, position - 1] = 0
            else:
                grid[i, position - 1] = levels - trailing_zeros(position)
    return complete_by_symmetry(grid, bits)


@functools.cache
def offsets(columns, rows):
    """Every step between two positions of a columns by rows array, nearest first."""
    across, up = np.meshgrid(np.arange(1 - columns, columns), np.arange(1 - rows, rows), indexing="ij")
    across, up = across.reshape(-1), up.reshape(-1)
    squares = across * across + up * up
    order = np.argsort(squares, kind="stable")[1:]
    steps = across[order], up[order], squares[order]
    for step in steps:
        step.flags.writeable = False
    return steps


def nearest_distances(grid, codes):
    """Distance from each position holding one of `codes` to the nearest other position
    of the same code, shaped like the grid, with inf elsewhere and for lone units."""
    columns, rows = grid.shape
    across, up, squares = offsets(columns, rows)

    # a margin of a whole array on each side keeps every step inside
    width = 3 * rows
    padded = np.full((3 * columns, width), grid.min() - 1)
    padded[columns:2 * columns, rows:2 * rows] = grid
    padded = padded.reshape(-1)
    steps = across * width + up
    flat = grid.reshape(-1)
    a, b = np.divmod(np.arange(flat.size), rows)
    base = (a + columns) * width + b + rows

    # rings of steps, nearest first and doubled each round, until every unit has a neighbour
    nearest = np.full(flat.size, np.inf)
    waiting = np.flatnonzero(np.isin(flat, list(codes)))
    start, size = 0, 8
    while len(waiting) and start < len(steps):
        stop = start + size
        hits = padded[base[waiting, None] + steps[None, start:stop]] == flat[waiting, None]
        found = hits.any(axis=1)
        first = hits.argmax(axis=1)[found]
        nearest[waiting[found]] = np.sqrt(squares[start:stop][first])
        waiting = waiting[~found]
        start, size = stop, 2 * size
    return nearest.reshape(grid.shape)


def dispersion(grid, bits):
    """Mean nearest-neighbour distance of each bit of four or more units, over the
    spacing an even spread would give, averaged over those bits."""
    counts = {code: int((grid == code).sum()) for code in range(bits + 1)}
    scored = [code for code in counts if counts[code] >= 4]
    nearest = nearest_distances(grid, scored)
    scores = [nearest[grid == code].mean() / np.sqrt(grid.size / counts[code]) for code in scored]
    return float(np.mean(scores))


def best_2d(bits):
    """The 2d pattern of highest dispersion over the family of column shifts."""
    rows = shape(bits)[1]
    best = None
    for gain in range(1, rows, 2):
        for offset in range(rows):
            grid = pattern_2d(bits, gain, offset)
            if not keeps_rules(grid, bits, "2d"):
                continue
            score = dispersion(grid, bits)
            if best is None or score > best[0] + 1e-12:
                best = (score, grid)
    if best is None:
        raise PatternError(f"no {bits}-bit 2d pattern keeps the placement rules")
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


def check_rules(grid, bits, centroid):
    check_counts(grid, bits)
    check_symmetry(grid, bits)
    check_quadrants(grid, bits)
    if centroid == "2d":
        check_centre(grid, bits)


def keeps_rules(grid, bits, centroid):
    try:
        check_rules(grid, bits, centroid)
    except PatternError:
        return False
    return True


def check_codes(grid, bits):
    if grid.min() < 0 or grid.max() > bits:
        raise PatternError(f"the pattern holds codes outside 0 to {bits}")


def check_counts(grid, bits):
    check_codes(grid, bits)
    have = np.bincount(grid.reshape(-1), minlength=bits + 1)
    for code in range(bits + 1):
        want = 1 if code in (0, bits) else 2 ** code
        if have[code] != want:
            raise PatternError(f"bit {bit_names(bits)[code]} has {have[code]} units, not {want}")


def check_symmetry(grid, bits):
    if not np.array_equal(grid[::-1, ::-1], mirror_codes(grid, bits)):
        raise PatternError("the pattern is not point-symmetric about the array centre")


def check_quadrants(grid, bits):
    check_codes(grid, bits)
    columns, rows = grid.shape
    quadrants = [grid[:columns // 2, :rows // 2], grid[:columns // 2, rows // 2:],
                 grid[columns // 2:, :rows // 2], grid[columns // 2:, rows // 2:]]
    counts = np.array([np.bincount(quadrant.reshape(-1), minlength=bits + 1) for quadrant in quadrants])
    uneven = np.flatnonzero((counts[:, 2:bits] != counts[0, 2:bits]).any(axis=0))
    if len(uneven):
        raise PatternError(f"bit {uneven[0] + 2} is not spread evenly over the four quadrants")


def check_centre(grid, bits):
    columns, rows = grid.shape
    centre = grid[columns // 2 - 1:columns // 2 + 1, rows // 2 - 1:rows // 2 + 1]
    if sorted(centre.reshape(-1)) != [0, 1, 1, bits]:
        raise PatternError("the four central units must be bit 0, bit 1 twice and T")


def track_colours(grid, bits, tracks):
    """A track index for every bit, so that no column holds two bits on one track."""
    check_codes(grid, bits)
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


def tracks_needed(grid, bits):
    """The least even number of trunk tracks that track_colours can colour the pattern with."""
    check_codes(grid, bits)

    # bits+1 colours always suffice, so the loop ends by then
    tracks = 2
    while True:
        try:
            track_colours(grid, bits, tracks)
            return tracks
        except PatternError:
            tracks += 2
