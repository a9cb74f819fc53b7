"""cdr_filter: vote, loop filter, code steps and interpolator wires."""

import cocotb
from cocotb.triggers import RisingEdge, Timer

from common import changed_wires, next_tick, start, word_of_bits
from lepsa.codes import pi_bits

EARLY = (0xFFFF, 0x0000)    # every bit pair marked early by the gearbox
LATE = (0x0000, 0xFFFF)     # every bit pair marked late


async def begin(dut, enable=1, kp=10, ki=0, pattern=EARLY):
    await start(dut, early_pairs=pattern[0], late_pairs=pattern[1], enable=enable, force_code=0,
                forced_code=0, kp=kp, ki=ki)


async def codes_after_ticks(dut, ticks):
    codes = []
    for _ in range(ticks):
        await next_tick(dut)
        await Timer(1, unit="ps")
        codes.append(int(dut.code.value))
    return codes


def signed_step(before, after):
    return (after - before + 32) % 64 - 32


@cocotb.test()
async def test_wires_match_pi_bits_for_every_code_and_step(dut):
    await begin(dut, enable=0)
    dut.force_code.value = 1
    await next_tick(dut)
    previous = None
    visited = set()
    for direction, steps in ((1, 140), (-1, 140)):
        for _ in range(steps):
            await Timer(1, unit="ps")
            code = int(dut.code.value)
            wires_i, wires_q = int(dut.pi_i_cell.value), int(dut.pi_q_cell.value)
            assert wires_i == word_of_bits(pi_bits(code)), f"I wires of code {code}"
            assert wires_q == word_of_bits(pi_bits((code + 16) % 64)), f"Q wires of code {code}"
            if previous is not None and previous[0] != code:
                assert changed_wires(previous[1], wires_i) == 1, f"I step {previous[0]} to {code}"
                assert changed_wires(previous[2], wires_q) == 1, f"Q step {previous[0]} to {code}"
            previous = (code, wires_i, wires_q)
            visited.add((code, direction))
            dut.forced_code.value = (code + direction) % 64
            await next_tick(dut)
    assert len({code for code, _ in visited}) == 64
    assert {(63, 1), (0, -1)} <= visited


@cocotb.test()
async def test_early_votes_raise_code_five_eighths_per_tick(dut):
    await begin(dut, kp=10, ki=0, pattern=EARLY)
    codes = await codes_after_ticks(dut, 64)
    steps = [signed_step(a, b) for a, b in zip(codes, codes[1:])]
    assert set(steps) <= {0, 1}
    # 61 ticks of votes after the pipeline, at 10/16 code each
    assert 36 <= sum(steps) <= 40, f"code moved {sum(steps)} in 63 ticks"


@cocotb.test()
async def test_late_votes_lower_code(dut):
    await begin(dut, kp=10, ki=0, pattern=LATE)
    codes = await codes_after_ticks(dut, 64)
    steps = [signed_step(a, b) for a, b in zip(codes, codes[1:])]
    assert set(steps) <= {0, -1}
    assert -40 <= sum(steps) <= -36


@cocotb.test()
async def test_integral_path_ramps_by_ki_and_saturates(dut):
    await begin(dut, kp=0, ki=4, pattern=EARLY)
    await codes_after_ticks(dut, 23)
    frequency = dut.frequency.value.to_signed()
    assert 76 <= frequency <= 88, f"frequency word {frequency} after 20 votes of 4"
    codes = await codes_after_ticks(dut, 200)
    assert dut.frequency.value.to_signed() == 511
    steps = [signed_step(a, b) for a, b in zip(codes[-64:], codes[-63:])]
    assert set(steps) <= {0, 1} and 30 <= sum(steps) <= 33, "0.5 code a tick at full frequency word"


@cocotb.test()
async def test_largest_gains_still_step_once_a_tick(dut):
    await begin(dut, kp=15, ki=15, pattern=LATE)
    codes = await codes_after_ticks(dut, 200)
    steps = [signed_step(a, b) for a, b in zip(codes, codes[1:])]
    assert set(steps) <= {0, -1}
    assert sum(steps[-50:]) == -50


@cocotb.test()
async def test_disabled_loop_holds_code(dut):
    await begin(dut, enable=0, pattern=EARLY)
    codes = await codes_after_ticks(dut, 40)
    assert set(codes) == {0}
    assert dut.frequency.value.to_signed() == 0


@cocotb.test()
async def test_lock_on_balanced_votes_only(dut):
    await begin(dut, kp=10, ki=0, pattern=EARLY)
    await codes_after_ticks(dut, 600)
    assert int(dut.locked.value) == 0, "steady early votes must not read as lock"

    for tick in range(800):
        pattern = EARLY if tick % 2 else LATE
        dut.early_pairs.value, dut.late_pairs.value = pattern
        await next_tick(dut)
    assert int(dut.locked.value) == 1


@cocotb.test()
async def test_code_and_wires_step_half_a_tick_after_the_vote(dut):
    # The vote is registered on the tick that takes the marks, and the code and the wires step
    # together on the clk2g edge after a vote. With Kp = 15/16 from a zero accumulator the second
    # early vote steps the code: 1.5 ns after the tick that takes the first marks.
    await begin(dut, kp=15, ki=0, pattern=(0, 0))
    for _ in range(8):
        await next_tick(dut)
    await Timer(50, unit="ps")
    dut.early_pairs.value = 0xFFFF
    marks_taken = None
    code_change = wires_change = None
    code, wires = int(dut.code.value), int(dut.pi_i_cell.value)
    for edge in range(12):
        await RisingEdge(dut.clk2g)
        if marks_taken is None and int(dut.tick.value) == 1:
            marks_taken = edge
        await Timer(1, unit="ps")
        if code_change is None and int(dut.code.value) != code:
            code_change = edge
        if wires_change is None and int(dut.pi_i_cell.value) != wires:
            wires_change = edge
    assert marks_taken is not None and code_change is not None and wires_change is not None
    assert code_change - marks_taken == 3, f"code {code_change - marks_taken} clk2g cycles after the marks"
    assert wires_change == code_change
