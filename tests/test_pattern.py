import functools
import hashlib

import numpy as np
import pytest

from cacmatch import pattern

BITS = range(4, 13)


@functools.cache
def grid_of(bits, centroid):
    return pattern.make(bits, centroid)


def digest(grid):
    return hashlib.sha256(np.ascontiguousarray(grid, dtype="<i8").tobytes()).hexdigest()


@pytest.mark.parametrize("bits", BITS)
@pytest.mark.parametrize("centroid", ["2d", "1d"])
def test_counts_and_symmetry(bits, centroid):
    grid = grid_of(bits, centroid)
    columns, rows = grid.shape
    assert (columns, rows) == pattern.shape(bits)
    for code in range(bits + 1):
        count = int((grid == code).sum())
        assert count == (1 if code in (0, bits) else 2 ** code)
    for i in range(columns):
        for j in range(rows):
            assert grid[columns - 1 - i, rows - 1 - j] == pattern.mirror_code(grid[i, j], bits)


@pytest.mark.parametrize("bits", BITS)
@pytest.mark.parametrize("centroid", ["2d", "1d"])
def test_quadrants_are_balanced(bits, centroid):
    grid = grid_of(bits, centroid)
    columns, rows = grid.shape
    for code in range(2, bits):
        counts = [int((grid[a:a + columns // 2, b:b + rows // 2] == code).sum())
                  for a in (0, columns // 2) for b in (0, rows // 2)]
        assert counts == [2 ** code // 4] * 4
    pattern.check_rules(grid, bits, centroid)


@pytest.mark.parametrize("bits", BITS)
def test_centre_holds_the_smallest_units(bits):
    grid = grid_of(bits, "2d")
    columns, rows = grid.shape
    centre = grid[columns // 2 - 1:columns // 2 + 1, rows // 2 - 1:rows // 2 + 1]
    assert sorted(centre.reshape(-1)) == [0, 1, 1, bits]


def test_shapes():
    assert pattern.shape(4) == (4, 4)
    assert pattern.shape(5) == (8, 4)
    assert pattern.shape(10) == (32, 32)
    assert pattern.shape(11) == (64, 32)
    assert pattern.shape(12) == (64, 64)


@pytest.mark.parametrize("bits", [3, 13])
def test_bits_outside_the_range_fail(bits):
    for centroid in ("2d", "1d"):
        with pytest.raises(pattern.PatternError, match="4 to 12"):
            pattern.make(bits, centroid)
    with pytest.raises(pattern.PatternError, match="4 to 12"):
        pattern.shape(bits)


def test_range_ends_are_accepted():
    assert pattern.make(4, "2d").shape == (4, 4)
    assert pattern.make(4, "1d").shape == (4, 4)
    assert grid_of(12, "2d").shape == (64, 64)
    assert grid_of(12, "1d").shape == (64, 64)


def test_ten_bit_patterns_are_pinned():
    grid = grid_of(10, "2d")
    assert digest(grid) == "03ae52fa67b9a18b022d0bd0b4a6381703f42b76aa7ea9d63face5fd6cd8c876"
    assert grid[15, 15] == 1 and grid[15, 16] == 0 and grid[16, 15] == 10 and grid[16, 16] == 1
    assert list(grid[0, :8]) == [7, 9, 8, 9, 6, 9, 8, 9]
    assert list(grid[31, :8]) == [9, 8, 9, 4, 9, 8, 9, 7]
    assert digest(grid_of(10, "1d")) == "61c0a5c065443e39b74940e991edbd6a44c646a5d11f03dbed5025e96e8ea173"


def test_five_bit_centroids():
    # rows from the top (row 3) down, columns 0 to 7, 5 is T
    expected = np.array([[2, 4, 3, 4, 4, 4, 3, 4],
                         [4, 3, 4, 0, 1, 2, 4, 3],
                         [3, 4, 2, 1, 5, 4, 3, 4],
                         [4, 3, 4, 4, 4, 3, 4, 2]])[::-1].T
    grid = pattern.make(5, "2d")
    assert np.array_equal(grid, expected)

    # centroids by hand, as (column, row), the centre being (3.5, 1.5)
    # bit 4: row 3 columns 1 3 4 5 7, row 2 columns 0 2 6, row 1 columns 1 5 7,
    #   row 0 columns 0 2 3 4 6, so columns 20 + 8 + 13 + 15 = 56, 56 / 16 = 3.5,
    #   rows 3 * 5 + 2 * 3 + 1 * 3 + 0 * 5 = 24, 24 / 16 = 1.5
    # bit 3: row 3 columns 2 6, row 2 columns 1 7, row 1 columns 0 6, row 0 columns 1 5,
    #   so columns 28 / 8 = 3.5, rows (3 + 2 + 1 + 0) * 2 / 8 = 1.5
    # bit 2: (0, 3) (5, 2) (2, 1) (7, 0), so columns 14 / 4 = 3.5, rows 6 / 4 = 1.5
    # bit 1: (4, 2) (3, 1), so columns 7 / 2 = 3.5, rows 3 / 2 = 1.5
    # bit 0: (3, 2), half a pitch left of and above the centre
    # T: (4, 1), half a pitch right of and below the centre
    columns, rows = np.meshgrid(np.arange(8), np.arange(4), indexing="ij")
    centroids = {code: (columns[grid == code].mean(), rows[grid == code].mean()) for code in range(6)}
    for code in (1, 2, 3, 4):
        assert centroids[code] == (3.5, 1.5)
    assert centroids[0] == (3.0, 2.0)
    assert centroids[5] == (4.0, 1.0)


@pytest.mark.parametrize("bits", [4, 6, 8, 10])
def test_columns_fit_the_trunk_tracks(bits):
    for centroid in ("2d", "1d"):
        grid = grid_of(bits, centroid)
        colours = pattern.track_colours(grid, bits, 6)
        for column in grid:
            used = [colours[int(code)] for code in set(column)]
            assert len(used) == len(set(used))


def test_tracks_needed_by_every_pattern():
    want = {4: 4, 5: 4, 6: 4, 7: 4, 8: 6, 9: 6, 10: 6, 11: 6, 12: 8}
    for bits in BITS:
        for centroid in ("2d", "1d"):
            assert pattern.tracks_needed(grid_of(bits, centroid), bits) == want[bits]


def test_tracks_needed_by_hand_grids():
    # five codes in a column take five tracks, rounded up to six; three take four
    busy = [0, 1, 2, 3, 4, 3, 3, 3]
    quiet = [1, 1, 2, 2, 3, 3, 3, 3]
    assert pattern.tracks_needed(np.array([busy, quiet]), 4) == 6
    assert pattern.tracks_needed(np.array([quiet, busy]), 4) == 6
    assert pattern.tracks_needed(np.array([quiet, quiet]), 4) == 4
    assert pattern.tracks_needed(np.array([[3] * 8, [2] * 8]), 4) == 2

    # three codes on two columns, never together in one
    apart = np.array([[1, 1, 2, 2], [3, 3, 3, 3]])
    together = np.array([[1, 2, 3, 3], [3, 3, 3, 3]])
    assert pattern.tracks_needed(apart, 4) == 2
    assert pattern.tracks_needed(together, 4) == 4
    assert pattern.tracks_needed(np.concatenate([apart, together]), 4) == 4
    assert pattern.tracks_needed(np.concatenate([together, apart]), 4) == 4


def test_two_dimensional_pattern_is_more_dispersed():
    two = grid_of(10, "2d")
    one = grid_of(10, "1d")
    assert pattern.dispersion(two, 10) > 2 * pattern.dispersion(one, 10)


@pytest.mark.parametrize("bits", BITS)
def test_two_dimensional_pattern_wins_at_every_size(bits):
    assert pattern.dispersion(grid_of(bits, "2d"), bits) > pattern.dispersion(grid_of(bits, "1d"), bits)


def test_dispersion_prefers_spread_units():
    clustered = np.zeros((4, 4), dtype=int)
    clustered[:2, :2] = 1
    spread = np.zeros((4, 4), dtype=int)
    spread[0, 0] = spread[0, 2] = spread[2, 0] = spread[2, 2] = 1
    assert pattern.dispersion(spread, 1) > pattern.dispersion(clustered, 1)
    assert pattern.dispersion(clustered, 1) < pattern.dispersion(spread, 1)


def test_dispersion_on_a_rectangle():
    # eight units of bit 1 in an 8 by 4 array, code 2 as filler outside the scored bits,
    # so an even spread is sqrt(32 / 8) = 2 apart
    spread = np.full((8, 4), 2)
    spread[0::2, 0::2] = 1
    clustered = np.full((8, 4), 2)
    clustered[:4, :2] = 1
    assert list(pattern.nearest_distances(spread, [1])[spread == 1]) == [2.0] * 8
    assert list(pattern.nearest_distances(clustered, [1])[clustered == 1]) == [1.0] * 8
    assert np.isinf(pattern.nearest_distances(spread, [1])[spread == 2]).all()
    assert pattern.dispersion(spread, 1) == 1.0
    assert pattern.dispersion(clustered, 1) == 0.5


def test_too_few_tracks_fail():
    grid = grid_of(10, "2d")
    with pytest.raises(pattern.PatternError, match="more than 5 trunk tracks"):
        pattern.track_colours(grid, 10, 5)


@pytest.mark.parametrize("code", [-1, 6])
def test_codes_out_of_range_fail(code):
    grid = pattern.make(5, "2d").copy()
    grid[0, 0] = code
    with pytest.raises(pattern.PatternError, match="codes outside 0 to 5"):
        pattern.track_colours(grid, 5, 6)
    with pytest.raises(pattern.PatternError, match="codes outside 0 to 5"):
        pattern.tracks_needed(grid, 5)


def test_missing_units_fail():
    grid = pattern.make(6, "2d").copy()
    grid[grid == 3] = 5
    with pytest.raises(pattern.PatternError, match="bit 3 has 0 units, not 8"):
        pattern.check_counts(grid, 6)


def test_broken_rules_fail():
    grid = pattern.make(6, "2d").copy()
    grid[0, 0], grid[0, 1] = grid[0, 1], grid[0, 0]
    with pytest.raises(pattern.PatternError, match="point-symmetric"):
        pattern.check_symmetry(grid, 6)

    lopsided = np.full((4, 4), 3)
    lopsided[:2, :2] = 2
    with pytest.raises(pattern.PatternError, match="bit 2 is not spread evenly"):
        pattern.check_quadrants(lopsided, 4)
    with pytest.raises(pattern.PatternError, match="four central units"):
        pattern.check_centre(pattern.make(4, "1d"), 4)
    assert not pattern.keeps_rules(pattern.make(4, "1d"), 4, "2d")
    assert pattern.keeps_rules(pattern.make(4, "1d"), 4, "1d")


def test_unknown_pattern_fails():
    with pytest.raises(pattern.PatternError, match="unknown centroid pattern"):
        pattern.make(10, "3d")
