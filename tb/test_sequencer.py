"""sequencer: order of the bring-up, time-outs and flags."""

import cocotb
from cocotb.triggers import Timer

from common import next_tick, start

RESET, BIAS, CAL_TERM, CAL_LPF, ADAPT, LOCK, CHECK, READY, FAIL = range(9)


async def begin(dut, **overrides):
    inputs = dict(test_mode=1, bias_wait=2, timeout_cal=8, timeout_adapt=10, timeout_lock=10,
                  timeout_check=50, cal_busy=0, boost_settled=0, cdr_locked=0, prbs_locked=0,
                  prbs_word_errors=0)
    inputs.update(overrides)
    await start(dut, **inputs)


async def blocks(dut, settle_after=20, lock_after=30, prbs=True, check_errors=(), cal_ticks=(20, 20),
                 started=None):
    """Stand-ins for calib, boost_adapt, cdr_filter and prbs7_check, stepped on ticks.

    Like calib, the stand-in ignores a start while busy unless an abort comes with it, and like
    boost_adapt, a boost loop that has settled stays settled while it runs.
    """
    busy_left, in_state = 0, 0
    last_state = None
    settled = False
    while True:
        await next_tick(dut)
        await Timer(1, unit="ps")
        state = int(dut.state.value)
        in_state = in_state + 1 if state == last_state else 0
        last_state = state
        if int(dut.cal_abort.value):
            busy_left = 0
        for name, ticks in zip(("term", "lpf"), cal_ticks):
            if int(getattr(dut, f"start_{name}").value) and busy_left == 0:
                busy_left = ticks
                if started is not None:
                    started.append(name)
        busy_left = max(busy_left - 1, 0)
        dut.cal_busy.value = int(busy_left > 0)
        settled = state >= ADAPT and (settled or (settle_after is not None and state == ADAPT
                                                  and in_state >= settle_after))
        dut.boost_settled.value = int(settled)
        dut.cdr_locked.value = int(lock_after is not None and state >= LOCK and in_state >= lock_after)
        dut.prbs_locked.value = int(prbs and state >= CHECK)
        dut.prbs_word_errors.value = int(state == CHECK and in_state in check_errors)


async def states(dut, ticks):
    """(state, ticks spent) in order of visit, and the outputs seen in each state."""
    visits, outputs = [], {}
    for _ in range(ticks):
        await next_tick(dut)
        await Timer(2, unit="ps")
        state = int(dut.state.value)
        if visits and visits[-1][0] == state:
            visits[-1][1] += 1
        else:
            visits.append([state, 1])
        outputs.setdefault(state, set()).add((int(dut.boost_run.value), int(dut.boost_adapt.value),
                                              int(dut.cdr_enable.value), int(dut.ready.value)))
    return visits, outputs


@cocotb.test()
async def test_states_in_order_to_ready(dut):
    await begin(dut)
    cocotb.start_soon(blocks(dut))
    visits, outputs = await states(dut, 1000)
    assert [state for state, _ in visits] == [BIAS, CAL_TERM, CAL_LPF, ADAPT, LOCK, CHECK, READY]
    assert int(dut.timeouts.value) == 0
    assert outputs[ADAPT] == {(1, 1, 0, 0)}, "boost adapts with the interpolator code held"
    assert outputs[LOCK] == {(1, 1, 1, 0)}, "boost keeps running while the CDR locks"
    assert outputs[READY] == {(1, 1, 1, 1)}


@cocotb.test()
async def test_bias_wait_counts_units_of_16_ticks(dut):
    await begin(dut, bias_wait=3)
    cocotb.start_soon(blocks(dut))
    visits, _ = await states(dut, 200)
    # 48 ticks, and 1 more because the comparison with the limit is registered
    assert dict((state, ticks) for state, ticks in visits)[BIAS] in (49, 50)


@cocotb.test()
async def test_adapt_timeout_sets_flag_and_moves_on(dut):
    await begin(dut, timeout_adapt=10)
    cocotb.start_soon(blocks(dut, settle_after=None))
    visits, _ = await states(dut, 1200)
    spent = dict((state, ticks) for state, ticks in visits)
    assert 161 <= spent[ADAPT] <= 162
    assert int(dut.timeouts.value) == 0b00100
    assert int(dut.state.value) == READY


@cocotb.test()
async def test_lock_timeout_sets_flag(dut):
    await begin(dut)
    cocotb.start_soon(blocks(dut, lock_after=None))
    await states(dut, 1200)
    assert int(dut.timeouts.value) == 0b01000


@cocotb.test()
async def test_cal_timeout_sets_flags(dut):
    await begin(dut, timeout_cal=1)
    cocotb.start_soon(blocks(dut))
    await states(dut, 800)
    assert int(dut.timeouts.value) & 0b00011 == 0b00011


@cocotb.test()
async def test_cal_timeout_aborts_so_the_filter_calibration_starts(dut):
    # A termination calibration of 40 ticks outlasts the 32-tick time-out, the filter one does not.
    await begin(dut, timeout_cal=2)
    started, aborts = [], []
    cocotb.start_soon(blocks(dut, cal_ticks=(40, 20), started=started))

    async def count_aborts():
        while True:
            await next_tick(dut)
            await Timer(1, unit="ps")
            if int(dut.cal_abort.value):
                aborts.append(int(dut.state.value))

    cocotb.start_soon(count_aborts())
    visits, _ = await states(dut, 300)
    assert started == ["term", "lpf"]
    assert aborts == [CAL_LPF], "one abort, as the termination calibration timed out"
    assert int(dut.timeouts.value) == 0b00001 and ADAPT in [state for state, _ in visits]


@cocotb.test()
async def test_check_timeout_ends_in_fail(dut):
    await begin(dut, timeout_check=20)
    cocotb.start_soon(blocks(dut, prbs=False))
    visits, outputs = await states(dut, 1500)
    assert visits[-1][0] == FAIL
    assert int(dut.timeouts.value) == 0b10000 and int(dut.ready.value) == 0
    assert outputs[FAIL] == {(1, 1, 1, 0)}, "loops keep running after a failed check"


@cocotb.test()
async def test_error_counters_run_after_a_failed_check(dut):
    await begin(dut, timeout_check=20)
    cocotb.start_soon(blocks(dut, prbs=False))
    visits, _ = await states(dut, 1500)
    assert visits[-1][0] == FAIL
    assert int(dut.prbs_clear.value) == 0, "the counters show how bad the link is"


@cocotb.test()
async def test_check_restarts_after_an_error(dut):
    await begin(dut)
    cocotb.start_soon(blocks(dut, check_errors=(100,)))
    visits, _ = await states(dut, 1500)
    spent = dict((state, ticks) for state, ticks in visits)
    assert visits[-1][0] == READY
    assert 100 + 512 <= spent[CHECK] <= 100 + 512 + 4, f"{spent[CHECK]} ticks in the check"


@cocotb.test()
async def test_mission_mode_ready_on_settled_boost_and_cdr_lock(dut):
    await begin(dut, test_mode=0)
    cocotb.start_soon(blocks(dut, prbs=False))
    visits, outputs = await states(dut, 1000)
    assert [state for state, _ in visits] == [BIAS, CAL_TERM, CAL_LPF, ADAPT, LOCK, READY]
    assert int(dut.timeouts.value) == 0 and int(dut.prbs_pass.value) == 0
    assert outputs[READY] == {(1, 1, 1, 1)}


@cocotb.test()
async def test_mission_mode_waits_for_the_boost_to_settle(dut):
    # The boost never settles, so ADAPT times out; the CDR locks, but ready needs both.
    await begin(dut, test_mode=0, timeout_adapt=4, timeout_lock=10)
    cocotb.start_soon(blocks(dut, settle_after=None, prbs=False))
    visits, _ = await states(dut, 800)
    assert [state for state, _ in visits] == [BIAS, CAL_TERM, CAL_LPF, ADAPT, LOCK, FAIL]
    assert int(dut.timeouts.value) == 0b01100 and int(dut.ready.value) == 0


@cocotb.test()
async def test_mission_mode_lock_timeout_ends_in_fail(dut):
    await begin(dut, test_mode=0)
    cocotb.start_soon(blocks(dut, lock_after=None, prbs=False))
    visits, outputs = await states(dut, 1000)
    assert visits[-1][0] == FAIL and CHECK not in [state for state, _ in visits]
    assert int(dut.timeouts.value) == 0b01000 and int(dut.ready.value) == 0
    assert outputs[FAIL] == {(1, 1, 1, 0)}, "loops keep running after a failed lock"


@cocotb.test()
async def test_test_mode_pass_raises_its_flag(dut):
    await begin(dut, test_mode=1)
    cocotb.start_soon(blocks(dut))
    visits, _ = await states(dut, 1000)
    assert visits[-1][0] == READY and CHECK in [state for state, _ in visits]
    assert int(dut.prbs_pass.value) == 1
