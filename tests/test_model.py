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


# split arrays and other schemes

SPLIT = model.split(12, 6)
IDEAL = np.array(SPLIT.digital, dtype=float)


def test_split_scheme():
    assert SPLIT.digital == (1, 2, 4, 8, 16, 32, 64, 64, 128, 256, 512, 1024, 2048)
    assert sum(SPLIT.digital) == 4159
    assert (SPLIT.held, SPLIT.release, SPLIT.codes) == ((5,), 6, 4096)
    assert model.redundancy(SPLIT.digital) == [0] * 7 + [64] * 6


def test_ideal_split_gives_every_code_once():
    inputs = np.arange(4096 * 8) / 8
    codes = model.convert(IDEAL, inputs, SPLIT)
    assert np.array_equal(codes, np.floor(inputs).astype(int))
    assert np.array_equal(np.unique(codes), np.arange(4096))
    assert np.array_equal(model.transitions(IDEAL, SPLIT), np.arange(1, 4096))
    dnl, inl = model.linearity(IDEAL, SPLIT)
    assert (dnl.size, inl.size) == (4094, 4095)
    assert np.abs(dnl).max() == 0 and np.abs(inl).max() == 0


@pytest.mark.parametrize("index", [12, 7])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_decision_error_of_32_lsb_is_corrected_and_33_not(index, sign):
    inputs = np.concatenate([np.arange(4096), np.arange(1, 4097) - 1e-6, np.arange(4096) + 0.5])
    right = np.floor(inputs).astype(int)
    for error, corrected in ((32.0, True), (33.0, False)):
        errors = [None] * 13
        errors[index] = sign * error
        codes = model.convert(IDEAL, inputs, SPLIT, errors)
        assert np.array_equal(codes, right) == corrected, (index, sign * error)


def test_decision_errors_broadcast_over_magnitudes():
    errors = [None] * 13
    errors[12] = np.array([[0.0], [32.0], [33.0]])
    codes = model.convert(IDEAL, np.arange(4096) + 0.25, SPLIT, errors)
    assert codes.shape == (3, 4096)
    assert [bool(np.array_equal(row, np.arange(4096))) for row in codes] == [True, True, False]


def test_redundancy_rule_just_at_and_just_past():
    model.check_scheme(model.Scheme(digital=(1, 2, 4, 8), codes=16), 4)
    model.check_scheme(model.Scheme(digital=(1, 2, 4, 8, 16), codes=32), 5)
    at = model.Scheme(digital=(1, 2, 4, 8), codes=8)
    assert model.redundancy(at.digital) == [0, 0, 0, 0]
    with pytest.raises(model.ModelError, match="digital weight 9 of decision 3 .* is more than the sum of the later "
                                               "weights plus one, 8"):
        model.check_scheme(model.Scheme(digital=(1, 2, 4, 9), codes=16), 4)


@pytest.mark.parametrize("scheme, size, message", [
    (model.Scheme(digital=(1, 2, 4), codes=8), 4, "4 analog weights but 3 digital weights"),
    (model.Scheme(digital=(1, 2.0, 4, 8), codes=16), 4, "positive whole number"),
    (model.Scheme(digital=(1, 2, 4, 8), codes=17), 4, "reachable"),
    (model.Scheme(digital=(1, 2, 4, 8), codes=16, held=(3,), release=2), 4, "decided after its release"),
    ("binary", 4, "a scheme of decisions is needed"),
])
def test_garbled_schemes_raise(scheme, size, message):
    with pytest.raises(model.ModelError, match=message):
        model.check_scheme(scheme, size)


def test_a_code_that_comes_back_counts_every_input_that_gives_it():
    # decisions of 2 (analog 3.5), 2 and 1: inputs 3 to 3.5 give code 3, inputs 3.5 to 4.5 give 2 again,
    # so code 2 spans 2 to 3 and 3.5 to 4.5. Widths 1, 1, 2 put the transitions at 1, 2 and 4, and the
    # endpoint LSB of 1.5 gives DNL -1/3 and +1/3
    scheme = model.Scheme(digital=(1, 2, 2), codes=4)
    weights = [1.0, 2.0, 3.5]
    assert model.convert(weights, [2.9, 3.2, 3.6, 4.4, 4.6], scheme).tolist() == [2, 3, 2, 2, 3]
    assert np.allclose(model.transitions(weights, scheme), [1, 2, 4])
    dnl, inl = model.linearity(weights, scheme)
    assert np.allclose(dnl, [-1 / 3, 1 / 3])
    assert np.allclose(inl, [0, -1 / 3, 0])


def test_thresholds_of_the_split_are_every_level_a_decision_meets():
    levels = model.thresholds(IDEAL[None, :], SPLIT)[0]
    assert levels.size == 2 ** 13 - 1
    # bit 11 first, with bit 5 held up, then bit 10 below and above it
    assert levels[:3].tolist() == [2048 + 32, 1024 + 32, 3072 + 32]
    assert 64 in levels and 64 + 32 not in levels[:1]


def test_split_weights_by_hand():
    # one unit on each plate and a bridge of one: the determinant is 1 * 1 + 1 * (1 + 1) = 3,
    # the lower plate's weight 1 * 1 / 3 and the upper one's 1 * (1 + 1) / 3
    assert np.allclose(model.split_weights([1.0], [1.0], 1.0, 0.0), [1 / 3, 2 / 3])
    # a parasitic of one on the lower plate: determinant 1 * 2 + 1 * 3 = 5
    assert np.allclose(model.split_weights([1.0], [1.0], 1.0, 1.0), [1 / 5, 3 / 5])


def test_the_bridge_makes_a_lower_unit_one_lsb():
    upper, lower, parasitic = 1167.9e-15, 36.5e-15, 20e-15
    bridge = model.bridge_for(upper, lower, 63, parasitic)
    weights = model.split_weights(upper * np.append(1.0, 2.0 ** np.arange(6)), lower * 2.0 ** np.arange(6),
                                  bridge, parasitic)
    assert weights[0] == pytest.approx(weights[6] / 64, rel=1e-12)
    assert weights[:6].sum() == pytest.approx(63 * weights[6] / 64, rel=1e-12)
    assert model.bridge_for(1.0, 1 / 32, 63, 0.0) == pytest.approx(63 / 32)


def test_a_lower_unit_at_the_upper_over_64_has_no_bridge():
    with pytest.raises(model.ModelError, match="at most the upper unit 1 over 64"):
        model.bridge_for(1.0, 1 / 64, 63, 0.0)
    assert model.bridge_for(1.0, 1 / 64 * (1 + 1e-9), 63, 0.0) > 0


@pytest.mark.parametrize("arguments, message", [
    (([1.0], [0.0], 1.0, 0.0), "every lower capacitance"),
    (([1.0], [1.0], float("nan"), 0.0), "every bridge capacitance"),
    (([1.0], [1.0], 1.0, -1e-15), "parasitic"),
])
def test_garbled_split_networks_raise(arguments, message):
    with pytest.raises(model.ModelError, match=message):
        model.split_weights(*arguments)


def test_network_energy_of_one_step_by_hand():
    # the upper plate goes from 0 to VREF: [[2, -1], [-1, 2]] [top, inner] = [1, 0] puts the upper
    # top plate at 2/3, so the plate takes 1 * (1 - 2/3) = 1/3 from VREFP
    states = np.array([[[False, True]]])
    assert model.network_energy([1.0], [1.0], 1.0, 0.0, states, [0.0]) == pytest.approx([1 / 3])


def test_network_energy_with_a_large_bridge_against_one_top_plate():
    states = model.trial_states(4)
    termination = np.zeros(states.shape[:-1] + (1,), dtype=bool)
    one_plate = model.switching_energy(np.append(2.0 ** np.arange(4), 1.0),
                                       np.concatenate([states, termination], axis=-1))
    network = model.network_energy(2.0 ** np.arange(4), [1.0], 1e9, 0.0,
                                   np.concatenate([termination, states], axis=-1), np.full(16, 0.3))
    assert np.allclose(network, one_plate, rtol=1e-6)


def test_split_states_hold_bit_5_through_the_upper_decisions():
    states = model.split_states(IDEAL, SPLIT, [100.5])[0]
    # step 0 tries bit 11 with bit 5 held; step 6 tries R with bit 5 released
    assert np.flatnonzero(states[0]).tolist() == [5, 12]
    assert not states[6, 5] and states[6, 6]
    assert [bool(states[step, 5]) for step in range(6)] == [True] * 6
