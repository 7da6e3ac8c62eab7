# ------------------------------------------------------------------------------
# test_ddc_model.py  integer model of the mixer on known streams
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from masbpres.model import ddc, loop, parameters

LENGTH = 4096


def settled(words, first=8):
    return words[first:]


def test_stuck_stream_gives_zero_after_start_up():
    # d is DC, which the rotation moves to -fs/4, a null of the CIC
    for level in (0, 1):
        _, i_words, q_words = ddc.mix(np.full(LENGTH, level))
        assert np.all(settled(i_words) == 0) and np.all(settled(q_words) == 0)
        assert np.any(i_words[:8] != 0)


def test_alternating_stream_gives_zero():
    _, i_words, q_words = ddc.mix(np.tile([1, 0], LENGTH // 2))
    assert np.all(settled(i_words) == 0) and np.all(settled(q_words) == 0)


@pytest.mark.parametrize("pattern, i_value, q_value", [
    ([1, 1, 0, 0], 16384, -16384),
    ([1, 0, 0, 1], 16384, 16384),
    ([0, 0, 1, 1], -16384, 16384),
])
def test_square_wave_at_fs4_lands_at_dc_with_the_sign_of_q(pattern, i_value, q_value):
    # d = sqrt(2) cos(pi n / 2 + phi) gives (I, Q) = 2^15 (cos phi, sin phi) / sqrt(2)
    _, i_words, q_words = ddc.mix(np.tile(pattern, LENGTH // 4))
    assert np.all(settled(i_words) == i_value)
    assert np.all(settled(q_words) == q_value)


def test_tone_above_fs4_turns_forward():
    # the ideal loop's bits of a -6 dBFS tone 1.5 kHz above fs/4
    offset = 1500.0
    params = parameters.ideal()
    inputs = 0.5 * params.vref * np.sin(2 * math.pi * (0.25 + offset / ddc.ddc_response.FS)
                                        * np.arange(1, LENGTH + 1))
    bits = (loop.run(params, inputs)[0] > 0).astype(int)
    _, i_words, q_words = ddc.mix(bits)
    words = settled(i_words + 1j * q_words)
    step = np.angle(words[1:] * np.conj(words[:-1]))
    expected = 2 * math.pi * offset * ddc.DECIMATION / ddc.ddc_response.FS
    assert np.median(step) == pytest.approx(expected, abs=0.02)


def test_impulse_through_the_cic():
    # the 94-sample kernel folded into words of 32: C(30, 2), then the rest of 32^2
    impulse = np.zeros(320, dtype=np.int64)
    impulse[0] = 1
    words = ddc.cic(impulse)
    assert list(words[:4]) == [435, 586, 3, 0]
    assert words.sum() == 32 ** 2
    late = np.zeros(320, dtype=np.int64)
    late[32] = 1
    assert list(ddc.cic(late)[:3]) == [0, 435, 586]


def test_cic_wraps_like_17_bit_registers():
    assert list(ddc.wrap([65535, 65536, 131071, -65536, -65537, 12], 17)) == [
        65535, -65536, -1, -65536, 65535, 12]
    # a long stuck rail overflows the integrators many times, and the combs still give 2^15
    words = ddc.cic(np.ones(32 * 400, dtype=np.int64))
    assert np.all(words[3:] == 32 ** 3)


def test_words_are_delivered_every_64_clocks():
    edges, i_words, _ = ddc.mix(np.zeros(LENGTH, dtype=int))
    taps, _ = ddc.committed_taps()
    assert edges[0] == ddc.DECIMATION + 2 * len(taps)
    assert np.all(np.diff(edges) == ddc.DECIMATION)
    assert edges[-1] < LENGTH and len(i_words) == len(edges)


def test_newest_sample_reaches_its_word_and_the_next_does_not():
    taps, _ = ddc.committed_taps()
    word = 12

    def weight(sample):
        impulse = np.zeros(2048, dtype=np.int64)
        impulse[sample] = 1
        history = np.concatenate((np.zeros(len(taps) - 1, dtype=np.int64), ddc.cic(impulse)))
        return sum(value * history[2 * word + len(taps) - index] for index, value in enumerate(taps))

    newest = int(ddc.newest_sample(word))
    assert weight(newest) != 0 and weight(newest + 1) == 0


@pytest.mark.parametrize("stream", [[0, 1, 2, 1], [1, -1, 0], [0.5, 1, 0], ["1", "0"], [], [[0, 1]]])
def test_a_stream_other_than_bits_is_refused(stream):
    with pytest.raises(ddc.StreamError):
        ddc.mix(np.array(stream))
