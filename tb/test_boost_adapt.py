"""boost_adapt: comparator protocol, majority steps, pins and the thermometer wires."""

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from common import changed_wires, comparator_decides, run_lengths, start, word_of_bits
from lepsa.codes import boost_bits

AUTOZERO = 16
WINDOW = 20
# auto-zero, strobe window and the 2-cycle decision gap, in clk2g cycles
VOTE = AUTOZERO + WINDOW + 2


async def begin(dut, **overrides):
    inputs = dict(run=1, adapt=1, force_code=0, forced_code=0, ratio=68, window=WINDOW, autozero=AUTOZERO, pcmp_up=0)
    inputs.update(overrides)
    await start(dut, **inputs)


async def comparator(dut, decide, decisions=None):
    """Answers each window with decide(code), but only if strobe and az then stay low long enough.

    The latch is given the wrong answer as the strobe falls, so an early read or a missing gap shows.
    """
    while True:
        await FallingEdge(dut.pcmp_strobe)
        answer = decide(int(dut.code.value))
        dut.pcmp_up.value = 1 - answer
        if await comparator_decides(dut.pcmp_strobe, dut.pcmp_az):
            dut.pcmp_up.value = answer
            if decisions is not None:
                decisions.append(answer)


async def watch(dut, cycles):
    """Samples (az, strobe, ratio, code, therm) after each rising edge."""
    trace = []
    for _ in range(cycles):
        await RisingEdge(dut.clk2g)
        await Timer(1, unit="ps")
        trace.append((int(dut.pcmp_az.value), int(dut.pcmp_strobe.value), int(dut.pcmp_ratio.value),
                      int(dut.code.value), int(dut.boost_therm.value)))
    return trace


def runs(levels):
    """Run lengths with the first left out, since the trace may start inside it."""
    return run_lengths(levels)[1:]


@cocotb.test()
async def test_therm_matches_boost_bits_one_wire_per_step(dut):
    await begin(dut, run=0, adapt=0, force_code=1, forced_code=15)
    trace = await watch(dut, 40)
    dut.forced_code.value = 0
    trace += await watch(dut, 40)
    codes = [entry[3] for entry in trace]
    assert set(codes) == set(range(16))
    # the wires follow the code one clk2g cycle later
    for before, after in zip(trace, trace[1:]):
        assert after[4] == word_of_bits(boost_bits(before[3]))
        if before[3] != after[3]:
            assert abs(before[3] - after[3]) == 1
        if before[4] != after[4]:
            assert changed_wires(before[4], after[4]) == 1


@cocotb.test()
async def test_comparator_protocol_default_window(dut):
    await begin(dut, window=127)
    trace = await watch(dut, 700)
    az, strobe = [entry[0] for entry in trace], [entry[1] for entry in trace]
    assert not any(a and s for a, s in zip(az, strobe))
    assert set(runs(az)) == {16} and set(runs(strobe)) == {127}
    assert {entry[2] for entry in trace} == {68}


@cocotb.test()
async def test_comparator_gets_1ns_with_strobe_and_az_low(dut):
    await begin(dut)
    decisions = []
    cocotb.start_soon(comparator(dut, lambda code: 1, decisions))
    trace = await watch(dut, VOTE * 8 * 2 + 40)
    az, strobe = [entry[0] for entry in trace], [entry[1] for entry in trace]
    falls = [index for index in range(1, len(trace)) if strobe[index - 1] and not strobe[index]]
    assert len(falls) >= 16
    for index in falls[:-1]:
        assert (az[index], az[index + 1], az[index + 2]) == (0, 0, 1), f"gap after the window ending at {index}"
    assert len(decisions) >= len(falls) - 1, f"{len(decisions)} decisions in {len(falls)} windows"
    assert trace[-1][3] >= 9, "a comparator that always asks for more must step the code up"


@cocotb.test()
async def test_short_autozero_is_held_to_16_cycles(dut):
    await begin(dut, window=30, autozero=4)
    trace = await watch(dut, 300)
    assert set(runs([entry[0] for entry in trace])) == {16}
    assert set(runs([entry[1] for entry in trace])) == {30}


@cocotb.test()
async def test_majority_up_steps_one_code_per_eight_decisions(dut):
    await begin(dut)
    cocotb.start_soon(comparator(dut, lambda code: 1))
    trace = await watch(dut, VOTE * 8 * 3 + 60)
    changes = [index for index, (before, after) in enumerate(zip(trace, trace[1:])) if before[3] != after[3]]
    assert [trace[index + 1][3] for index in changes] == [9, 10, 11]
    assert all(VOTE * 8 - 2 <= later - earlier <= VOTE * 8 + 2 for earlier, later in zip(changes, changes[1:]))


@cocotb.test()
async def test_tie_holds_code(dut):
    await begin(dut)
    votes = iter(int(bit) for bit in "10" * 100)
    cocotb.start_soon(comparator(dut, lambda code: next(votes)))
    trace = await watch(dut, VOTE * 8 * 4)
    assert {entry[3] for entry in trace} == {8}
    assert int(dut.settled.value) == 0, "a tie before any step does not count as settled"


@cocotb.test()
async def test_tie_after_a_step_counts_as_settled(dut):
    await begin(dut)
    windows_at_10 = []

    def decide(code):
        if code != 10:
            return int(code < 10)
        windows_at_10.append(code)
        return len(windows_at_10) % 2

    cocotb.start_soon(comparator(dut, decide))
    await watch(dut, VOTE * 8 * 2)
    assert int(dut.settled.value) == 0
    await watch(dut, VOTE * 8 * 2)
    assert int(dut.code.value) == 10 and int(dut.settled.value) == 1
    assert int(dut.pinned_low.value) == 0 and int(dut.pinned_high.value) == 0


@cocotb.test()
async def test_pins_at_15_with_flag(dut):
    await begin(dut)
    cocotb.start_soon(comparator(dut, lambda code: 1))
    await watch(dut, VOTE * 8 * 9)
    assert int(dut.code.value) == 15
    assert int(dut.pinned_high.value) == 1 and int(dut.pinned_low.value) == 0
    assert int(dut.boost_therm.value) == 0x7FFF
    assert int(dut.settled.value) == 0, "a pinned loop never counts as settled"


@cocotb.test()
async def test_pins_at_0_with_flag(dut):
    await begin(dut)
    cocotb.start_soon(comparator(dut, lambda code: 0))
    await watch(dut, VOTE * 8 * 10)
    assert int(dut.code.value) == 0
    assert int(dut.pinned_low.value) == 1 and int(dut.pinned_high.value) == 0
    assert int(dut.boost_therm.value) == 0


@cocotb.test()
async def test_settles_after_two_reversals(dut):
    await begin(dut)
    cocotb.start_soon(comparator(dut, lambda code: int(code < 11)))
    await watch(dut, VOTE * 8 * 4)
    assert int(dut.settled.value) == 0
    await watch(dut, VOTE * 8 * 3)
    assert int(dut.settled.value) == 1
    assert int(dut.code.value) in (10, 11)


@cocotb.test()
async def test_ratio_changes_only_after_a_decision(dut):
    await begin(dut, window=40)
    trace = await watch(dut, 30)
    dut.ratio.value = 75
    trace += await watch(dut, 200)
    changed = [index for index, (before, after) in enumerate(zip(trace, trace[1:])) if before[2] != after[2]]
    assert len(changed) == 1 and trace[changed[0] + 1][2] == 75
    # three cycles after the strobe fell, one into auto-zero
    index = changed[0] + 1
    assert [entry[1] for entry in trace[index - 4:index]] == [1, 0, 0, 0]
    assert [entry[0] for entry in trace[index - 3:index + 1]] == [0, 0, 1, 1]
