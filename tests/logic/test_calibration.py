import math

import pytest

from tramline.calibration import accepted_code, accepted_codes, pack_word, share_table, slicer_codes

import numpy as np


def stepped(offset_mv, step_mv=2.0):
    # trip point offset - step * code, high when the idle input (0 mV) is above it
    return lambda code: 1.0 if offset_mv - step_mv * code < 0 else 0.0


def test_known_trip_point_both_signs():
    # a noiseless slicer between two codes takes the lower one
    codes, statuses = accepted_codes([stepped(11.0), stepped(-11.0), stepped(11.0, 1.0)])
    assert codes == [5, -6, 11]
    assert statuses == ["ok", "ok", "ok"]


def test_nearer_code_by_ones_count():
    margins = [lambda code: 2.0 * code - 10.6, lambda code: 2.0 * code + 10.6]
    codes, statuses = accepted_codes(margins, noise_mv_rms=1.0, seed=2)
    assert codes == [5, -5]
    assert statuses == ["ok", "ok"]


def test_search_ending_at_either_end_fails():
    codes, statuses = accepted_codes([stepped(200.0), stepped(-200.0)])
    assert codes == [63, -63]
    assert statuses == ["range_end", "range_end"]


def test_live_data_is_rejected():
    assert accepted_code(lambda code: 0.5)[1] == "rejected"


def test_noise_in_mv_margin():
    # 0.2 mV from code 0 on 0.9 mV steps, 1 mV rms: the acceptance span must hold
    code, status = accepted_code(lambda code: -(0.2 - 0.9 * code), noise_mv_rms=1.0, seed=3)
    assert (code, status) == (0, "ok")


@pytest.mark.parametrize("answer", [float("nan"), 1.5, -0.1, "high", None, True])
def test_garbled_answer_fails(answer):
    with pytest.raises(ValueError):
        share_table(lambda code: answer)


def test_slicer_count_and_noise_checked():
    with pytest.raises(ValueError):
        accepted_codes([])
    with pytest.raises(ValueError):
        accepted_codes([stepped(0.0)] * 33)
    with pytest.raises(ValueError):
        share_table(stepped(0.0), noise_mv_rms=-1.0)


def test_word_packing_order():
    decisions = np.zeros((32, 8), dtype=np.uint8)
    decisions[0, 0] = 1
    decisions[1, 0] = 1
    decisions[3, 7] = 1
    assert pack_word(decisions) == (1 << 0) | (1 << 1) | (1 << (16 + 15))
    # trim 0x45 is +5 on the even slicer of bit 0, 0x05 is -5 on the odd one
    assert slicer_codes(0x45, 0x05)[:2] == [5, -5]
