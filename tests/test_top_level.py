import numpy as np
import pytest

from harvester import top_level, top_level_bench
from harvester.waveform import MeasurementError

VDD = 1.8
START = 1e-6


def levels(points, time):
    moments = np.array([moment for moment, _ in points])
    values = np.array([level for _, level in points], dtype=float)
    return np.interp(time, moments, values)


def sdo_for(word, time):
    # the reply's bits leave on the falling edges from the eighth on, most significant first
    sdo = np.zeros_like(time)
    for index in range(16):
        fall = START + (top_level.COMMAND_BITS + index) * top_level.PERIOD
        bit = (word >> (15 - index)) & 1
        sdo[time >= fall] = VDD * bit
    return sdo


def test_frame_pins_carry_the_word():
    word = top_level.frame_word(True, top_level.CONTROL, 0x01a5)
    assert word == 0x8001a5
    pins = top_level.pins([(START, word)], 5e-6)
    time = np.arange(0, 5e-6, 1e-9)
    sclk, sdi = levels(pins["sclk"], time), levels(pins["sdi"], time)
    cs_n = levels(pins["cs_n"], time)
    rises = top_level.sclk_rises(START)
    assert np.allclose(np.interp(rises + 3e-9, time, sclk), 1)
    assert np.allclose(np.interp(rises - 3e-9, time, sclk), 0)
    bits = np.interp(rises, time, sdi) > 0.5
    assert int("".join("1" if bit else "0" for bit in bits), 2) == word
    assert np.all(np.interp(rises, time, cs_n) == 0)
    assert np.interp(top_level.frame_end(START) + 1e-9, time, cs_n) == 1


def test_reply_reads_the_data_bits():
    time = np.arange(0, 5e-6, 1e-9)
    assert top_level.reply(time, sdo_for(0x8003, time), START, VDD) == 0x8003
    assert top_level.reply(time, sdo_for(0x0007, time), START, VDD) == 7


def test_reply_between_the_rails_fails():
    time = np.arange(0, 5e-6, 1e-9)
    with pytest.raises(MeasurementError):
        top_level.reply(time, np.full_like(time, VDD / 2), START, VDD)


def test_reply_after_the_run_fails():
    time = np.arange(0, 2e-6, 1e-9)
    with pytest.raises(MeasurementError):
        top_level.reply(time, np.zeros_like(time), START, VDD)


def test_overlapping_frames_fail():
    with pytest.raises(MeasurementError):
        top_level.pins([(START, 0), (START + 1e-6, 0)], 10e-6)
    with pytest.raises(MeasurementError):
        top_level.pins([(START, 0)], 2e-6)


def test_packets_counts_rising_edges_in_the_window():
    time = np.arange(0, 10e-6, 1e-9)
    mn_on = np.where((time % 2e-6) < 0.6e-6, VDD, 0.0)
    mn_on[:10] = 0
    assert top_level.packets(time, mn_on, VDD, 0.5e-6, 9e-6) == 4


def made_up_run():
    """A run in which the port answers as designed: the inverted codes, then the codes of record."""
    time = np.arange(0, top_level_bench.STOP + 1e-9, 1e-9)
    mn_on = np.where((time > 15e-6) & (time < 85e-6) & ((time % 15e-6) < 0.6e-6), VDD, 0.0)
    sdo = np.zeros_like(time)
    for start, word in ((top_level_bench.PROBE_READ, 0x0079), (top_level_bench.READ_CONTROL, 0x0186),
                        (top_level_bench.READ_COUNT, 5)):
        for index in range(16):
            fall = start + (top_level.COMMAND_BITS + index) * top_level.PERIOD
            sdo[time >= fall] = VDD * ((word >> (15 - index)) & 1)
    columns = {"time": time, "mn_on": mn_on, "sdo": sdo}
    written = time > top_level.frame_end(top_level_bench.WRITE)
    probed = time > top_level.frame_end(top_level_bench.PROBE_WRITE)
    for name, bit in zip(("ton3", "ton2", "ton1", "ton0", "zcd3", "zcd2", "zcd1", "zcd0"),
                         (0, 1, 1, 0, 1, 0, 0, 0)):
        columns[name] = VDD * np.where(written, bit, np.where(probed, 1 - bit, bit))
    return columns


def test_bench_figures_from_a_made_up_run():
    columns = made_up_run()
    figures = top_level_bench.figures(columns, VDD)
    assert figures["packets"] == 5
    assert figures["count_error"] == 0
    assert figures["control_error"] == 0
    assert figures["packets_before_enable"] == 0
    columns["zcd3"] = np.zeros_like(columns["time"])
    assert top_level_bench.figures(columns, VDD)["control_error"] == 1


def test_a_trim_bit_stuck_at_its_reset_level_fails():
    columns = made_up_run()
    columns["ton0"] = np.zeros_like(columns["time"])
    assert top_level_bench.figures(columns, VDD)["control_error"] == 1
