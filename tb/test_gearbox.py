"""gearbox: 8:16 for data and edge words."""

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
    await start(dut, word_d=0, word_e=0xFF)
    words = list(range(1, 41))
    cocotb.start_soon(drive_words(dut, words))

    seen = []
    for _ in range(40):
        await FallingEdge(dut.clk2g)
        data, edges = int(dut.data.value), int(dut.edges.value)
        if (data, edges) not in seen and data != 0:
            seen.append((data, edges))
    assert len(seen) >= 15
    for data, edges in seen:
        low, high = data & 0xFF, data >> 8
        assert high == low + 1, f"data {data:#06x} is not two consecutive words, oldest low"
        assert edges == data ^ 0xFFFF


@cocotb.test()
async def test_pair_out_on_the_edge_after_its_newest_word(dut):
    # Words change 50 ps after a rising edge and are captured on the falling edge, so a pair is
    # out 450 ps after its newest word appeared; a rising-edge capture would take 950 ps.
    await start(dut, word_d=0, word_e=0)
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
    assert set(latencies) == {450}, f"latencies {sorted(set(latencies))} ps"


@cocotb.test()
async def test_reset_clears_words(dut):
    await start(dut, word_d=0xA5, word_e=0x5A)
    dut.rst_n.value = 0
    await Timer(100, unit="ps")
    assert int(dut.data.value) == 0 and int(dut.edges.value) == 0
