# =============================================================================
# tests/test_bitstream.py           wrdata reader and bit sampler
# =============================================================================

import numpy as np
import pytest

from sdm import bitstream
from sdm.bitstream import WaveformError

PERIOD = 31.25e-9
VDD = 1.2


# ----------------------------------------------------------------- reading

@pytest.mark.parametrize("name", ["bits_1011.txt", "bits_1011_names.txt", "bits_1011_single.txt"])
def test_layouts_read_alike(cases, name):
    time, (d, db) = bitstream.read_wrdata(cases / name, 2)
    assert time.size == 21
    assert time[0] == 0 and time[-1] == pytest.approx(4 * PERIOD)
    assert np.allclose(d + db, VDD)


@pytest.mark.parametrize("name", [
    "missing.txt",
    "bits_empty.txt",
    "bits_garbled.txt",
    "bits_truncated.txt",
    "bits_time_back.txt",
])
def test_bad_files_fail(cases, name):
    with pytest.raises(WaveformError):
        bitstream.read_wrdata(cases / name, 2)


def test_wrong_vector_count_fails(cases):
    with pytest.raises(WaveformError):
        bitstream.read_wrdata(cases / "bits_1011.txt", 3)


def test_unequal_time_columns_fail(tmp_path):
    path = tmp_path / "skew.txt"
    path.write_text("0 0 0 1.2\n1e-9 0 1.1e-9 1.2\n2e-9 0 2e-9 1.2\n")
    with pytest.raises(WaveformError):
        bitstream.read_wrdata(path, 2)


# ----------------------------------------------------------------- sampling

def test_bits_after_falling_edge(cases):
    bits = bitstream.bits_from_file(cases / "bits_1011.txt", 0, 4, VDD)
    assert bits.tolist() == [1, 0, 1, 1]


def test_edges_are_not_swapped():
    assert bitstream.clock_falling_edges(2, 1, PERIOD)[0] == pytest.approx(2.5 * PERIOD)
    assert bitstream.clock_rising_edges(2, 1, PERIOD)[0] == pytest.approx(2 * PERIOD)


def test_sampling_before_the_change_sees_old_bit(cases):
    time, (d, db) = bitstream.read_wrdata(cases / "bits_1011.txt", 2)
    early = bitstream.clock_rising_edges(1, 3, PERIOD, 2e-9)
    assert bitstream.bits(time, d, db, early, VDD / 2).tolist() == [1, 0, 1]


def test_complement_clash_fails(cases):
    with pytest.raises(WaveformError, match="both high"):
        bitstream.bits_from_file(cases / "bits_clash.txt", 0, 4, VDD)


def test_complement_both_low_fails():
    time = np.array([0.0, 1e-8])
    low = np.zeros(2)
    with pytest.raises(WaveformError, match="both low"):
        bitstream.bits(time, low, low, [5e-9], 0.6)


def test_sampling_past_the_record_fails(cases):
    with pytest.raises(WaveformError):
        bitstream.bits_from_file(cases / "bits_1011.txt", 0, 5, VDD)


def test_threshold_is_half_supply():
    time = np.array([0.0, 1.0])
    values = np.array([0.0, 1.2])
    assert bitstream.logic(time, values, [0.45, 0.55], 0.6).tolist() == [0, 1]
