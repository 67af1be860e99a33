import copy
import json
from pathlib import Path

import numpy as np
import pytest

from model.link import LinkModel, LinkParameters, ParameterError

CASE = Path(__file__).resolve().parents[1] / "cases" / "link_typ.json"


def simple():
    # a rectangular pulse of 100 mV over one UI starting 100 ps after launch, no noise
    data = json.loads(CASE.read_text())
    data.update(pulse_step_ps=10.0, pulse_mv=[0.0] * 10 + [100.0] * 50 + [0.0] * 10,
                neighbour_mv=[0.0] * 70, zero_mv=-50.0, idle_mv=7.0, noise_mv_rms=0.0, jitter_ps_rms=0.0,
                delay_ps=[300.0 + 5.0 * code for code in range(256)], fine_ps=[5.0 * code for code in range(16)],
                decision_ps={"even": 0.0, "odd": 0.0}, duty_ps=0.0, skew_ps=[0.0] * 16,
                word_latency_bits={"base": 0, "by_fine": [0] * 16})
    return data


def model(data, **options):
    return LinkModel(LinkParameters(data), offsets_mv=np.zeros((16, 2)), **options)


def decisions(link, stream, driven=None, word=4):
    bits = np.tile(np.asarray(stream, dtype=np.uint8), (16, 1))
    driven = np.ones(bits.shape, dtype=bool) if driven is None else np.tile(driven, (16, 1))
    return link.word(word, bits, driven)


def test_even_and_odd_take_their_own_bits():
    # code 0 samples 300 ps after each clock edge, inside the pulse of the bit launched 0 ps before
    stream = np.zeros(200, dtype=np.uint8)
    stream[32::2] = 1
    result = decisions(model(simple()), stream)
    assert result[0, 0].tolist() == [1, 1, 1, 1]
    assert result[0, 1].tolist() == [0, 0, 0, 0]


def test_one_ui_of_delay_swaps_the_slicers():
    data = simple()
    data["delay_ps"] = [800.0 + 5.0 * code for code in range(256)]
    stream = np.zeros(200, dtype=np.uint8)
    stream[32::2] = 1
    result = decisions(model(data), stream)
    assert result[0, 0].tolist() == [0, 0, 0, 0]
    assert result[0, 1].tolist() == [1, 1, 1, 1]


def test_word_latency_by_fine_code():
    data = simple()
    data["word_latency_bits"] = {"base": 0, "by_fine": [0] * 8 + [1] * 8}
    stream = np.zeros(200, dtype=np.uint8)
    stream[34] = 1
    link = model(data)
    assert decisions(link, stream)[0, 0].tolist() == [0, 1, 0, 0]
    link.set_codes(np.zeros((16, 2), dtype=int), 0, np.full(16, 9))
    assert decisions(link, stream)[0, 0].tolist() == [0, 0, 1, 0]


def test_trim_sign_and_idle_line():
    link = model(simple())
    stream = np.zeros(200, dtype=np.uint8)
    # a long run of zeros is -50 mV; code -63 raises the trip point, +63 lowers it below -50
    trims = np.zeros((16, 2), dtype=int)
    trims[0, 0] = 63
    link.set_codes(trims, 0, np.zeros(16, dtype=int))
    result = decisions(link, stream)
    assert result[0, 0].tolist() == [1, 1, 1, 1] and result[1, 0].tolist() == [0, 0, 0, 0]
    # with the driver off the line sits at idle_mv, above a trip point of 0
    result = decisions(link, stream, driven=np.zeros(200, dtype=bool))
    assert result[1, 0].tolist() == [1, 1, 1, 1]


def test_neighbours_add_crosstalk():
    data = simple()
    data["neighbour_mv"] = [0.0] * 10 + [60.0] * 50 + [0.0] * 10
    link = model(data)
    bits = np.zeros((16, 200), dtype=np.uint8)
    bits[1, 32::2] = 1
    result = link.word(4, bits, np.ones(bits.shape, dtype=bool))
    # 60 mV from bit 1 lifts bits 0 and 2 above 0 mV, bit 3 has no such neighbour
    assert result[0, 0].tolist() == [1] * 4 and result[2, 0].tolist() == [1] * 4
    assert result[3, 0].tolist() == [0] * 4


def test_missing_unknown_and_garbled_fields_fail():
    data = simple()
    for change in ({"trim_mv": data["trim_mv"][:-1]}, {"ui_ps": "500"}, {"noise_mv_rms": float("nan")},
                   {"decision_ps": {"even": 1.0}}, {"word_latency_bits": {"base": 1.5, "by_fine": [0] * 16}},
                   {"trim_mv": data["trim_mv"][::-1]}, {"extra": 1}):
        broken = copy.deepcopy(data)
        broken.update(change)
        with pytest.raises(ParameterError):
            LinkParameters(broken)
    broken = copy.deepcopy(data)
    del broken["delay_ps"]
    with pytest.raises(ParameterError, match="delay_ps"):
        LinkParameters(broken)


def test_cases_read(tmp_path):
    for corner in ("typ", "slow", "fast"):
        parameters = LinkParameters.from_file(CASE.with_name(f"link_{corner}.json"))
        assert parameters.corner == corner and "model bench" in parameters.source
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(ParameterError):
        LinkParameters.from_file(garbled)
    with pytest.raises(FileNotFoundError):
        LinkParameters.from_file(tmp_path / "missing.json")
