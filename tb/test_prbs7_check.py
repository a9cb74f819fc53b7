"""prbs7_check: self-seeding PRBS7 checker."""

import random

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from common import INPUT_DELAY_PS, reset, start
from lepsa.prbs import prbs7


def prbs_words(count, seed=0x7F, offset=0):
    bits = prbs7(16 * count + offset, seed)[offset:]
    return [int(sum(int(bit) << index for index, bit in enumerate(bits[16 * n:16 * n + 16]))) for n in range(count)]


async def feed(dut, words):
    """Puts one word on data for each tick and returns (locked, word_errors) seen after each."""
    seen = []
    for word in words:
        while True:
            await RisingEdge(dut.clk2g)
            if int(dut.tick.value) == 1:
                break
        await Timer(INPUT_DELAY_PS, unit="ps")
        dut.data.value = word
        seen.append((int(dut.locked.value), int(dut.word_errors.value)))
    return seen


async def lock(dut, words=20, offset=0):
    """Locks on clean PRBS7 with the counters cleared, as before ready, then lets them count."""
    dut.clear.value = 1
    seen = await feed(dut, prbs_words(words, offset=offset))
    assert seen[-1][0] == 1, "no lock on clean PRBS7"
    dut.clear.value = 0
    return 16 * words + offset


@cocotb.test()
async def test_locks_on_prbs7_at_any_offset(dut):
    await start(dut, data=0, clear=1)
    for offset in (0, 5, 11):
        await reset(dut)
        dut.clear.value = 1
        seen = await feed(dut, prbs_words(10, offset=offset))
        first_lock = next(index for index, (locked, _) in enumerate(seen) if locked)
        assert first_lock <= 8, f"offset {offset}: locked after {first_lock} words"
        dut.clear.value = 0
        seen = await feed(dut, prbs_words(30, offset=offset + 160))
        assert all(locked for locked, _ in seen)
        assert int(dut.error_count.value) == 0
        assert int(dut.word_count.value) > 25


@cocotb.test()
async def test_counts_each_wrong_bit_once(dut):
    await start(dut, data=0, clear=1)
    offset = await lock(dut)
    words = prbs_words(60, offset=offset)
    words[20] ^= 1 << 3
    words[30] ^= (1 << 0) | (1 << 15)
    words[45] ^= 1 << 9
    await feed(dut, words + prbs_words(3, offset=offset + 16 * 60))
    assert int(dut.error_count.value) == 4
    assert int(dut.locked.value) == 1


@cocotb.test()
async def test_outage_after_lock_counts_every_wrong_bit(dut):
    await start(dut, data=0, clear=1)
    offset = await lock(dut)

    # every bit of 100 words inverted; a word's errors are added a tick after it
    words = [word ^ 0xFFFF for word in prbs_words(100, offset=offset)]
    await feed(dut, words + prbs_words(2, offset=offset + 1600))
    assert int(dut.error_count.value) == 1600
    assert int(dut.locked.value) == 0

    # the clean stream comes back in step with the generator, so the count stops and the lock returns
    seen = await feed(dut, prbs_words(10, offset=offset + 1632))
    assert int(dut.error_count.value) == 1600 and seen[-1][0] == 1

    # a link stuck at zero reads about half its bits as errors
    await feed(dut, [0] * 100)
    errors = int(dut.error_count.value) - 1600
    assert 600 <= errors <= 1000, f"{errors} errors in 1600 bits stuck at zero"
    assert int(dut.word_count.value) >= 210


@cocotb.test()
async def test_error_count_saturates_at_all_ones(dut):
    await start(dut, data=0, clear=1)
    offset = await lock(dut)
    words = prbs_words(40, offset=offset)
    await feed(dut, words[:2])
    await FallingEdge(dut.clk2g)
    dut.u_errors.low.value = 0xFFEF
    dut.u_errors.high.value = 0xFFFF
    dut.u_errors.high_plus_one.value = 0

    # one wrong bit a word keeps the lock
    await feed(dut, [word ^ 1 for word in words[2:]])
    assert int(dut.locked.value) == 1
    assert int(dut.error_count.value) == 0xFFFF_FFFF

    # and a word with every bit wrong does not wrap
    await feed(dut, [word ^ 0xFFFF for word in prbs_words(3, offset=offset + 640)])
    assert int(dut.error_count.value) == 0xFFFF_FFFF


@cocotb.test()
async def test_clear_holds_counters_at_zero(dut):
    await start(dut, data=0, clear=1)
    words = prbs_words(30)
    words[20] ^= 1 << 7
    await feed(dut, words)
    assert int(dut.locked.value) == 1
    assert int(dut.error_count.value) == 0 and int(dut.word_count.value) == 0


@cocotb.test()
async def test_never_locks_on_zeros(dut):
    await start(dut, data=0, clear=1)
    seen = await feed(dut, [0] * 30)
    assert not any(locked for locked, _ in seen)


@cocotb.test()
async def test_drops_lock_on_random_data(dut):
    await start(dut, data=0, clear=1)
    generator = random.Random(3)
    seen = await feed(dut, prbs_words(20) + [generator.getrandbits(16) for _ in range(10)])
    assert seen[19][0] == 1
    assert int(dut.locked.value) == 0


@cocotb.test()
async def test_error_count_carries_into_its_high_half_on_the_same_tick(dut):
    # The counter's halves step together, so it never reads less than before across a carry.
    await start(dut, data=0, clear=1)
    offset = await lock(dut)
    words = prbs_words(60, offset=offset)
    await feed(dut, words[:2])
    await FallingEdge(dut.clk2g)
    dut.u_errors.low.value = 0xFFF0
    dut.u_errors.high.value = 0x0001
    dut.u_errors.high_plus_one.value = 0x0002
    counts = []
    for word in words[2:40]:
        await feed(dut, [word ^ 0x0101])
        counts.append(int(dut.error_count.value))
    assert counts[-1] > 0x0002_0000, f"count {counts[-1]:#x} never carried"
    assert all(later >= earlier for earlier, later in zip(counts, counts[1:])), "the count went down"
    # a word is counted two ticks after it is put on data
    assert counts[-1] == 0x0001_FFF0 + 2 * (len(counts) - 2)
