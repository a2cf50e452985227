import numpy as np
import pytest

from cacmatch import model


def test_ideal_weights_give_zero():
    for bits in (3, 6, 10):
        dnl, inl = model.linearity(2.0 ** np.arange(bits))
        assert dnl.size == 2 ** bits - 2
        assert inl.size == 2 ** bits - 1
        assert np.abs(dnl).max() < 1e-12
        assert np.abs(inl).max() < 1e-12


def test_scale_does_not_matter():
    weights = [1.0, 2.1, 3.9, 8.05]
    first = model.linearity(weights)
    second = model.linearity(np.array(weights) * 6.32e-15)
    assert np.allclose(first[0], second[0]) and np.allclose(first[1], second[1])


def test_three_bits_msb_high_by_half():
    # weights 1, 2, 4.5: no code is skipped, so the transitions are the levels
    # 1, 2, 3, 4.5, 5.5, 6.5, 7.5 and the endpoint LSB is (7.5 - 1) / 6 = 13/12.
    # widths 1, 1, 1.5, 1, 1, 1 give DNL 12/13 - 1 = -1/13 and, at code 3,
    # 1.5 * 12/13 - 1 = 5/13.
    # INL(c) = (T(c) - 1) * 12/13 - (c - 1) = 0, -1/13, -2/13, 3/13, 2/13, 1/13, 0
    dnl, inl = model.linearity([1, 2, 4.5])
    assert np.allclose(model.transitions([1, 2, 4.5]), [1, 2, 3, 4.5, 5.5, 6.5, 7.5])
    assert np.allclose(dnl, np.array([-1, -1, 5, -1, -1, -1]) / 13)
    assert np.allclose(inl, np.array([0, -1, -2, 3, 2, 1, 0]) / 13)
    assert model.worst(dnl) == pytest.approx(5 / 13)
    assert model.worst(inl) == pytest.approx(3 / 13)


def test_three_bits_msb_low_by_half():
    # weights 1, 2, 3.5: transitions 1, 2, 3, 3.5, 4.5, 5.5, 6.5, LSB 5.5/6 = 11/12.
    # widths 1, 1, 0.5, 1, 1, 1 give DNL 1/11 and, at code 3, 0.5 * 12/11 - 1 = -5/11.
    # INL = 0, 1/11, 2/11, -3/11, -2/11, -1/11, 0, so the worst of both is negative
    dnl, inl = model.linearity([1, 2, 3.5])
    assert np.allclose(dnl, np.array([1, 1, -5, 1, 1, 1]) / 11)
    assert np.allclose(inl, np.array([0, 1, 2, -3, -2, -1, 0]) / 11)
    assert model.worst(dnl) == pytest.approx(-5 / 11)
    assert model.worst(inl) == pytest.approx(-3 / 11)


def test_missing_code_from_a_small_msb():
    # weights 1, 2, 2.5: below 2.5 the MSB is 0 and bit 0 would need 3, so code 3
    # never occurs. transitions 1, 2, 2.5, 2.5, 3.5, 4.5, 5.5 and LSB 4.5/6 = 3/4,
    # so code 3 has DNL -1 and code 2 has 0.5 * 4/3 - 1 = -1/3
    edges = model.transitions([1, 2, 2.5])
    assert np.allclose(edges, [1, 2, 2.5, 2.5, 3.5, 4.5, 5.5])
    dnl, _ = model.linearity([1, 2, 2.5])
    assert np.allclose(dnl, [1 / 3, -1 / 3, -1, 1 / 3, 1 / 3, 1 / 3])
    assert model.convert([1, 2, 2.5], [2.49, 2.5, 3.49, 3.5]).tolist() == [2, 4, 4, 5]


def test_levels_and_conversion_agree():
    weights = [1.02, 1.97, 4.1, 7.9]
    assert model.levels(weights)[5] == pytest.approx(1.02 + 4.1)
    assert model.convert(weights, [0, 1.01, 1.02, 100]).tolist() == [0, 0, 1, 15]


def test_worst_in_both_orders():
    assert model.worst([0.1, -0.3, 0.2]) == -0.3
    assert model.worst([-0.1, 0.3, -0.2]) == 0.3
    with pytest.raises(model.ModelError):
        model.worst([])


@pytest.mark.parametrize("weights", [[], [1, -2, 4], [1, 0, 4], [1, float("nan"), 4],
                                     [[1, 2], [4, 8]], ["one", 2], [1]])
def test_garbled_weights_raise(weights):
    with pytest.raises(model.ModelError):
        model.linearity(weights)


def test_ideal_ten_bits_sfdr():
    weights = 2.0 ** np.arange(10) / 1024
    record = model.convert(weights, model.sine(1021, 4096))
    assert model.sfdr(record, 1021) == pytest.approx(79.25, abs=0.05)


@pytest.mark.parametrize("cycles", [101, 1021])
def test_sfdr_of_a_third_harmonic(cycles):
    # a third harmonic of amplitude a3 beside a unit sine gives -20 log10(a3),
    # 40 dB for a3 = 0.01. 3 * 101 = 303 lies below 2048, while 3 * 1021 = 3063
    # folds to 4096 - 3063 = 1033
    phase = 2 * np.pi * cycles * np.arange(4096) / 4096
    record = np.sin(phase) + 0.01 * np.sin(3 * phase + 0.3)
    assert model.sfdr(record, cycles) == pytest.approx(40.0, abs=0.1)


def test_batch_conversion_agrees_row_by_row():
    rows = np.array([[1.0, 2.1, 3.9, 8.05], [1.1, 1.9, 4.2, 7.7]]) / 16
    inputs = model.sine(7, 64)
    codes = model.batch_convert(rows, inputs)
    for row, expected in zip(rows, codes):
        assert model.convert(row, inputs).tolist() == expected.tolist()
    assert np.allclose(model.batch_sfdr(codes, 7), [model.sfdr(record, 7) for record in codes])


@pytest.mark.parametrize("cycles, points", [(1024, 4096), (3, 9), (0, 4096), (2048, 4096), (3001, 4096), (-1, 4096),
                                            (1021.0, 4096), (True, 4096)])
def test_incoherent_record_refused(cycles, points):
    with pytest.raises(model.ModelError):
        model.sine(cycles, points)
    with pytest.raises(model.ModelError):
        model.sfdr(np.sin(np.arange(points)), cycles)


@pytest.mark.parametrize("record, reason", [([], "finite row"), (["one"] * 64, "real numbers"),
                                            ([0.1] * 63 + [float("nan")], "finite row"), (np.ones((2, 64)), "one row"),
                                            ([[]], "one row"), (np.ones(64), "no power")])
def test_garbled_record_refused(record, reason):
    with pytest.raises(model.ModelError, match=reason):
        model.sfdr(record, 7)


@pytest.mark.parametrize("second, third", [(0.01, 0.003), (0.003, 0.01)])
def test_sfdr_takes_the_larger_spur_in_both_orders(second, third):
    phase = 2 * np.pi * 101 * np.arange(4096) / 4096
    record = np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase)
    assert model.sfdr(record, 101) == pytest.approx(40.0, abs=0.1)
