import numpy as np
import pytest

from cacmatch import pattern


@pytest.mark.parametrize("bits", [4, 6, 8, 10])
@pytest.mark.parametrize("centroid", ["2d", "1d"])
def test_counts_and_symmetry(bits, centroid):
    grid = pattern.make(bits, centroid)
    side = grid.shape[0]
    for code in range(bits + 1):
        count = int((grid == code).sum())
        assert count == (1 if code in (0, bits) else 2 ** code)
    for i in range(side):
        for j in range(side):
            assert grid[side - 1 - i, side - 1 - j] == pattern.mirror_code(grid[i, j], bits)


@pytest.mark.parametrize("bits", [4, 6, 8, 10])
def test_columns_fit_the_trunk_tracks(bits):
    for centroid in ("2d", "1d"):
        grid = pattern.make(bits, centroid)
        colours = pattern.track_colours(grid, bits, 6)
        for column in grid:
            used = [colours[int(code)] for code in set(column)]
            assert len(used) == len(set(used))


def test_two_dimensional_pattern_is_more_dispersed():
    two = pattern.make(10, "2d")
    one = pattern.make(10, "1d")
    assert pattern.dispersion(two, 10) > 2 * pattern.dispersion(one, 10)


def test_dispersion_prefers_spread_units():
    clustered = np.zeros((4, 4), dtype=int)
    clustered[:2, :2] = 1
    spread = np.zeros((4, 4), dtype=int)
    spread[0, 0] = spread[0, 2] = spread[2, 0] = spread[2, 2] = 1
    assert pattern.dispersion(spread, 1) > pattern.dispersion(clustered, 1)
    assert pattern.dispersion(clustered, 1) < pattern.dispersion(spread, 1)


def test_too_few_tracks_fail():
    grid = pattern.make(10, "2d")
    with pytest.raises(pattern.PatternError, match="more than 5 trunk tracks"):
        pattern.track_colours(grid, 10, 5)


def test_unknown_pattern_fails():
    with pytest.raises(pattern.PatternError, match="unknown centroid pattern"):
        pattern.make(10, "3d")
