"""calib: successive approximation of the termination and filter trims."""

import cocotb
from cocotb.triggers import RisingEdge, Timer

from common import next_tick, run_lengths, start


async def begin(dut, settle=32):
    await start(dut, start_term=0, start_lpf=0, abort=0, settle=settle, rcal_up=0, taucal_up=0)


async def calibrate(dut, which, decide, cycles=400):
    """Runs one calibration with up = decide(code, strobe_cycle) and returns the trace per clk2g cycle."""
    await next_tick(dut)
    getattr(dut, f"start_{which}").value = 1
    trace, strobe_cycle = [], 0
    code_signal = dut.term_code if which == "term" else dut.lpf_code
    up_signal = dut.rcal_up if which == "term" else dut.taucal_up
    for cycle in range(cycles):
        if cycle == 0:
            await next_tick(dut)
            await Timer(1, unit="ps")
            getattr(dut, f"start_{which}").value = 0
        else:
            await RisingEdge(dut.clk2g)
            await Timer(1, unit="ps")
        strobe = int(dut.cal_strobe.value)
        strobe_cycle = strobe_cycle + 1 if strobe else 0
        up_signal.value = decide(int(code_signal.value), strobe_cycle)
        trace.append((int(dut.cal_az.value), int(dut.tau_charge.value), strobe, int(code_signal.value),
                      int(dut.busy.value)))
        if not trace[-1][4] and len(trace) > 4:
            break
    return trace


@cocotb.test()
async def test_term_trim_converges_msb_first(dut):
    await begin(dut, settle=8)
    trace = await calibrate(dut, "term", lambda code, cycle: int(code < 11.4))
    trials = [code for code, previous in zip([entry[3] for entry in trace], [None] + [entry[3] for entry in trace])
              if code != previous]
    assert trials == [8, 12, 10, 11], f"trials {trials}"
    assert int(dut.term_code.value) == 11 and int(dut.term_range.value) == 0


@cocotb.test()
async def test_lpf_trim_converges(dut):
    await begin(dut, settle=8)
    await calibrate(dut, "lpf", lambda code, cycle: int(code < 4.6))
    assert int(dut.lpf_code.value) == 4 and int(dut.lpf_range.value) == 0


@cocotb.test()
async def test_taucal_protocol_timing(dut):
    await begin(dut, settle=32)
    trace = await calibrate(dut, "lpf", lambda code, cycle: 1, cycles=800)
    az, charge, strobe = ([entry[i] for entry in trace] for i in range(3))
    assert run_lengths(az) == [64] * 4, "auto-zero of 32 clk1g cycles for each trial"
    assert run_lengths(charge) == [2] * 4, "one clk1g period of charge"
    assert run_lengths(strobe) == [8] * 4, "strobe of 4 clk1g cycles"
    for index in range(1, len(trace)):
        if charge[index] and not charge[index - 1]:
            assert az[index - 1] == 1 and az[index] == 0, "charge starts as auto-zero ends"
            assert strobe[index + 2] == 1 and charge[index + 2] == 0, "strobe follows the charge"


@cocotb.test()
async def test_rcal_gives_no_charge_pulse(dut):
    await begin(dut, settle=8)
    trace = await calibrate(dut, "term", lambda code, cycle: 1)
    assert not any(entry[1] for entry in trace)


@cocotb.test()
async def test_decision_read_on_last_strobe_cycle(dut):
    # Wrong answers in the first three of the 8 strobe cycles (clk2g) must not count.
    await begin(dut, settle=8)
    await calibrate(dut, "term", lambda code, cycle: int(code < 5.5) if cycle >= 6 else int(code >= 5.5))
    assert int(dut.term_code.value) == 5


@cocotb.test()
async def test_codes_at_range_ends_raise_flags(dut):
    await begin(dut, settle=8)
    await calibrate(dut, "term", lambda code, cycle: 1)
    assert int(dut.term_code.value) == 15 and int(dut.term_range.value) == 1
    await calibrate(dut, "lpf", lambda code, cycle: 0)
    assert int(dut.lpf_code.value) == 0 and int(dut.lpf_range.value) == 1


@cocotb.test()
async def test_abort_ends_a_calibration_and_takes_the_next_start(dut):
    await begin(dut, settle=8)
    dut.rcal_up.value = 1
    await next_tick(dut)
    dut.start_term.value = 1
    await next_tick(dut)
    dut.start_term.value = 0
    for _ in range(30):
        await next_tick(dut)
    await Timer(1, unit="ps")
    assert int(dut.busy.value) == 1
    trial = int(dut.term_code.value)
    assert trial in (12, 14), f"term_code {trial} after two trials"

    # abort and the filter calibration's start on one tick, as the sequencer gives them
    dut.abort.value = 1
    dut.start_lpf.value = 1
    await next_tick(dut)
    dut.abort.value = 0
    dut.start_lpf.value = 0
    await Timer(1, unit="ps")
    assert int(dut.busy.value) == 1 and int(dut.cal_az.value) == 1 and int(dut.cal_strobe.value) == 0
    assert int(dut.term_code.value) == trial and int(dut.term_range.value) == 0

    # the filter calibration runs to its end
    charges = 0
    while int(dut.busy.value):
        await RisingEdge(dut.clk2g)
        await Timer(1, unit="ps")
        charges += int(dut.tau_charge.value)
    assert charges == 2 * 4, "four trials of one clk1g period of charge"

    # an abort alone leaves calib idle with every control low
    await next_tick(dut)
    dut.start_lpf.value = 1
    await next_tick(dut)
    dut.start_lpf.value = 0
    for _ in range(12):
        await next_tick(dut)
    dut.abort.value = 1
    await next_tick(dut)
    dut.abort.value = 0
    await Timer(1, unit="ps")
    assert (int(dut.busy.value), int(dut.cal_az.value), int(dut.cal_strobe.value), int(dut.tau_charge.value)) == \
        (0, 0, 0, 0)
