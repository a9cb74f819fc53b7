"""gearbox: 8:16 for data words and the phase detector's marks of each bit pair."""

import random

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from common import INPUT_DELAY_PS, start


async def drive_words(dut, words):
    """Puts word n on word_d and its complement on word_e after rising edge n."""
    for word in words:
        await RisingEdge(dut.clk2g)
        await Timer(INPUT_DELAY_PS, unit="ps")
        dut.word_d.value = word
        dut.word_e.value = word ^ 0xFF


@cocotb.test()
async def test_pairs_consecutive_words_oldest_low(dut):
    await start(dut, resets=False, word_d=0, word_e=0xFF)
    words = list(range(1, 41))
    cocotb.start_soon(drive_words(dut, words))

    seen = []
    for _ in range(40):
        await FallingEdge(dut.clk2g)
        data = int(dut.data.value)
        if data not in seen and data != 0:
            seen.append(data)
    assert len(seen) >= 15
    for data in seen:
        low, high = data & 0xFF, data >> 8
        assert high == low + 1, f"data {data:#06x} is not two consecutive words, oldest low"


@cocotb.test()
async def test_pair_out_a_cycle_after_the_falling_edge_capture(dut):
    # Words change 50 ps after a rising edge, are captured on the falling edge and taken again on
    # the next rising edge, so a pair is out 950 ps after its newest word appeared.
    await start(dut, resets=False, word_d=0, word_e=0)
    driven = {}

    async def drive():
        for word in range(1, 21):
            await RisingEdge(dut.clk2g)
            await Timer(INPUT_DELAY_PS, unit="ps")
            dut.word_d.value = word
            driven[word] = get_sim_time("ps")

    cocotb.start_soon(drive())
    latencies = []
    last = 0
    for _ in range(20):
        await RisingEdge(dut.clk2g)
        await Timer(1, unit="ps")
        data = int(dut.data.value)
        if data != last and data >> 8 in driven:
            latencies.append(get_sim_time("ps") - 1 - driven[data >> 8])
        last = data
    assert len(latencies) >= 8
    assert set(latencies) == {950}, f"latencies {sorted(set(latencies))} ps"


@cocotb.test()
async def test_words_flush_the_gearbox(dut):
    # No reset: held words fill every register within the 4 cycles of start.
    await start(dut, resets=False, word_d=0xA5, word_e=0x5A)
    for _ in range(4):
        await FallingEdge(dut.clk2g)
        assert dut.data.value.is_resolvable and int(dut.data.value) == 0xA5A5
        assert dut.early_pairs.value.is_resolvable and dut.late_pairs.value.is_resolvable


def expected_marks(data_bits, edge_bits, pair_start):
    """Early and late marks of the 16 bit pairs of the pair whose oldest bit is pair_start."""
    early = late = 0
    for k in range(16):
        position = pair_start + k
        before, after, edge = data_bits[position - 1], data_bits[position], edge_bits[position - 1]
        if before != after:
            if edge == before:
                early |= 1 << k
            else:
                late |= 1 << k
    return early, late


@cocotb.test()
async def test_marks_early_and_late_pairs(dut):
    # Random data and edge words; every pair's marks must follow the Alexander rule, the first
    # pair of bits taking the last data and edge bits of the pair before.
    generator = random.Random(5)
    words = [(generator.getrandbits(8), generator.getrandbits(8)) for _ in range(40)]
    await start(dut, resets=False, word_d=0, word_e=0)

    async def drive():
        for data_word, edge_word in words:
            await RisingEdge(dut.clk2g)
            await Timer(INPUT_DELAY_PS, unit="ps")
            dut.word_d.value = data_word
            dut.word_e.value = edge_word

    cocotb.start_soon(drive())
    data_bits = [bit for data_word, _ in words for bit in ((data_word >> n) & 1 for n in range(8))]
    edge_bits = [bit for _, edge_word in words for bit in ((edge_word >> n) & 1 for n in range(8))]
    index = {}
    for position in range(8, len(data_bits) - 15, 8):
        pair = sum(data_bits[position + n] << n for n in range(16))
        index.setdefault(pair, position)
    checked = 0
    for _ in range(60):
        await FallingEdge(dut.clk2g)
        data = int(dut.data.value)
        if data in index:
            early, late = expected_marks(data_bits, edge_bits, index[data])
            assert int(dut.early_pairs.value) == early, f"early marks of pair {data:#06x}"
            assert int(dut.late_pairs.value) == late, f"late marks of pair {data:#06x}"
            checked += 1
    assert checked >= 10, f"only {checked} pairs checked"
