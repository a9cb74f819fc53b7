"""lepsa_logic on the link: adaptation, lock, jitter, time-outs and register reads."""

import cmath
import math

import cocotb
from cocotb.triggers import ClockCycles, RisingEdge

from cfg_port import CAL_SETTLE, CONTROL, CONTROL_PRBS_TEST, ERRORS_LOW, FREQUENCY, LOOP_CODES, RATIO
from loop import CYCLES_PER_US, MEAN_WINDOW_US, make_link, run_loops, start_logic

SEED = 11
RUN_US = 14.0
SETTLE_LIMIT_US = 20.0
# 200 ppm of 16 UI a tick, at 32 codes a UI, in units of 1/1024 code a tick
PPM_200_FREQUENCY = 200e-6 * 16 * 32 * 1024

results = {}


def summary(result):
    return {key: value for key, value in result.items() if key not in ("trace", "loops")}


async def locked_run(dut, name, channel, ppm=0.0, sj_uipp=0.0):
    """Runs one case in mission mode on PRBS7 and checks what every locking case must show."""
    link = make_link(channel, SEED, ppm=ppm, sj_uipp=sj_uipp)

    async def frequency_at_end(dut, port, loops):
        await ClockCycles(dut.clk2g, int((RUN_US - 0.5) * CYCLES_PER_US))
        value = await port.read(FREQUENCY)
        loops.frequency = value - (1 << 16) if value & 0x8000 else value

    result = await run_loops(dut, link, RUN_US, seed=SEED, during=frequency_at_end)
    result["frequency"] = result["loops"].frequency
    result["link"] = link
    results[name] = result
    dut._log.info("%s: %s", name, summary(result))
    flags = result["flags"]
    assert flags["state"] == "ready", f"sequencer ended in {flags['state']}"
    assert result["settle_us"] is not None and result["settle_us"] < SETTLE_LIMIT_US
    assert result["settle_us"] == result["ready_us"]
    assert not any(value for key, value in flags.items() if key.startswith("timeout"))
    assert not flags["boost_pinned_low"] and not flags["boost_pinned_high"]
    assert result["prbs_errors"] == 0 and result["prbs_bits"] >= 50000
    assert_every_window_decided(result["loops"])
    return result


def assert_every_window_decided(loops):
    # The last window may still be in its decision gap when the run ends.
    assert loops.windows > 0 and loops.votes >= loops.windows - 1, \
        f"the comparator decided {loops.votes} of {loops.windows} windows"


@cocotb.test()
async def test_short_channel_adapts_and_locks(dut):
    await locked_run(dut, "short", "short")


@cocotb.test()
async def test_long_channel_adapts_and_locks(dut):
    await locked_run(dut, "long", "long")


@cocotb.test()
async def test_beyond_reach_pins_boost_and_times_out(dut):
    link = make_link("beyond", SEED)
    result = await run_loops(dut, link, RUN_US, seed=SEED)
    dut._log.info("beyond: %s", summary(result))
    flags = result["flags"]
    assert result["boost_code"] == 15 and flags["boost_pinned_high"]
    assert flags["timeout_adapt"] and not flags["boost_settled"]
    assert_every_window_decided(result["loops"])
    # mission mode: ready needs a settled boost, so the sequencer ends in FAIL with no settle time
    assert flags["state"] == "fail" and result["settle_us"] is None


@cocotb.test()
async def test_termination_out_of_reach_flags_range(dut):
    # A termination comparator that always asks for more, as with rext far too large
    link = make_link("short", SEED)
    link.rcal_up = lambda term_trim: 1
    result = await run_loops(dut, link, 2.0, seed=SEED)
    dut._log.info("rcal out of reach: %s", summary(result))
    assert result["term_trim"] == 15 and result["flags"]["term_range"]
    assert not result["flags"]["lpf_range"]
    assert result["flags"]["state"] in ("adapt", "lock")


@cocotb.test()
async def test_calibration_timeouts_still_run_and_flag_the_filter_calibration(dut):
    # A settle time of 200 clk1g cycles makes each calibration (4 x 205 ticks) outlast TIMEOUT_CAL
    # (512 ticks), so the termination calibration is cut short and the filter one must still start.
    charges = []

    async def slow_calibration(dut, port, loops):
        await port.write(CAL_SETTLE, 200)
        while True:
            await RisingEdge(dut.tau_charge)
            charges.append(loops.cycle)

    link = make_link("short", SEED)
    result = await run_loops(dut, link, 2.0, seed=SEED, during=slow_calibration)
    dut._log.info("calibration time-outs: %s, %d charge pulses", summary(result), len(charges))
    flags = result["flags"]
    assert flags["timeout_cal_term"] and flags["timeout_cal_lpf"]
    assert len(charges) >= 1, "the filter calibration never ran"
    assert flags["state"] == "adapt"
    assert int(dut.cal_az.value) == 0 and int(dut.cal_strobe.value) == 0 and int(dut.tau_charge.value) == 0


@cocotb.test()
async def test_plus_200_ppm_locks(dut):
    result = await locked_run(dut, "plus_200_ppm", "long", ppm=200.0)
    # A faster transmitter needs an earlier sampling phase, so the integral word runs negative.
    assert -1.5 * PPM_200_FREQUENCY < result["frequency"] < -0.5 * PPM_200_FREQUENCY


@cocotb.test()
async def test_minus_200_ppm_locks(dut):
    result = await locked_run(dut, "minus_200_ppm", "long", ppm=-200.0)
    assert 0.5 * PPM_200_FREQUENCY < result["frequency"] < 1.5 * PPM_200_FREQUENCY


@cocotb.test()
async def test_sinusoidal_jitter_0p3_uipp_10mhz(dut):
    await locked_run(dut, "jitter", "long", sj_uipp=0.3)


@cocotb.test()
async def test_register_reads_equal_held_values(dut):
    # The error counter is driven across carries by flipped data bits while cfg_clk, asynchronous
    # to clk2g, reads it and the interpolator code; every read must be a value held during it.
    reads = {"pi": [], "errors": []}
    held_errors = []

    def inject(cycle):
        ready = loops_ref[0].ready_cycle if loops_ref else None
        return 0x08 if ready is not None and ready + 400 < cycle < ready + 4400 and cycle % 4 == 0 else 0

    loops_ref = []

    async def reader(dut, port, loops):
        loops_ref.append(loops)
        await port.write(CONTROL, CONTROL_PRBS_TEST)
        while loops.ready_cycle is None:
            await RisingEdge(dut.clk2g)
        counter = dut.u_prbs.error_count
        while loops.cycle < loops.ready_cycle + 5000:
            first = loops.cycle
            value = await port.read(LOOP_CODES)
            reads["pi"].append((value >> 8 & 0x3F, set(loops.pi[first:loops.cycle + 1])))
            first = len(held_errors)
            watcher = cocotb.start_soon(watch(counter))
            value = await port.read_counter(ERRORS_LOW)
            watcher.cancel()
            reads["errors"].append((value, set(held_errors[first:])))

    async def watch(counter):
        while True:
            held_errors.append(int(counter.value))
            await RisingEdge(dut.clk2g)

    link = make_link("long", SEED)
    result = await run_loops(dut, link, 9.0, seed=SEED, inject=inject, during=reader)
    dut._log.info("reads: %d of codes, %d of the error counter, counter at %d", len(reads["pi"]),
                  len(reads["errors"]), result["prbs_errors"])
    assert len(reads["pi"]) >= 20 and len(reads["errors"]) >= 20
    for value, held in reads["pi"]:
        assert value in held, f"PI code read {value}, held {sorted(held)}"
    for value, held in reads["errors"]:
        assert value in held, f"error count read {value}, held {min(held)} to {max(held)}"
    assert any(len({held_value >> 8 for held_value in held}) > 1 for _, held in reads["errors"]), \
        "no read spanned a carry of the counter's low byte"


@cocotb.test()
async def test_pi_code_is_mean_of_last_2us(dut):
    result = results.get("long") or await locked_run(dut, "long", "long")
    loops = result["loops"]
    end = int(RUN_US * CYCLES_PER_US)
    codes = loops.pi[end - int(MEAN_WINDOW_US * CYCLES_PER_US):end]

    # circular mean, independent of the harness's unwrapping
    phasor = sum(cmath.exp(2j * math.pi * code / 64) for code in codes) / len(codes)
    mean = cmath.phase(phasor) * 64 / (2 * math.pi) % 64
    assert round(mean) % 64 == result["pi_code"], f"mean {mean:.2f}, harness {result['pi_code']}"
    spread = max(abs((code - mean + 32) % 64 - 32) for code in codes)
    dut._log.info("PI code %d, mean %.2f, dither within %.2f codes, last sample %d", result["pi_code"], mean, spread,
                  result["pi_code_last"])

    # The mean of the 2 us before agrees within a code, so the code handed on does not hang on the run's length.
    before = loops.pi[end - 2 * int(MEAN_WINDOW_US * CYCLES_PER_US):end - int(MEAN_WINDOW_US * CYCLES_PER_US)]
    earlier = cmath.phase(sum(cmath.exp(2j * math.pi * code / 64) for code in before)) * 64 / (2 * math.pi)
    assert abs((earlier - mean + 32) % 64 - 32) <= 1.0, f"means {earlier % 64:.2f} and {mean:.2f}"
    eye = result["link"].eye(result["pi_code"], result["boost_code"])
    assert eye["height_mv"] > 0


@cocotb.test()
async def test_ratio_reads_6p8_after_reset(dut):
    port = await start_logic(dut, SEED)
    code = await port.read(RATIO)
    assert code == 68 and code / 10 == 6.8
    assert int(dut.pcmp_ratio.value) == 68


@cocotb.test()
async def test_mission_mode_on_prbs9_data_reaches_ready_with_no_flag(dut):
    # The module's traffic is scrambled, not PRBS7; ready must follow the boost and the CDR alone.
    link = make_link("long", SEED, pattern="prbs9")
    result = await run_loops(dut, link, RUN_US, seed=SEED)
    dut._log.info("PRBS9 in mission mode: %s", summary(result))
    flags = result["flags"]
    assert flags["state"] == "ready", f"sequencer ended in {flags['state']}"
    assert flags["boost_settled"] and flags["cdr_locked"] and not flags["prbs_pass"]
    assert not any(value for key, value in flags.items() if key.startswith("timeout"))
    assert not flags["boost_pinned_low"] and not flags["boost_pinned_high"]
    assert result["settle_us"] is not None and result["settle_us"] < SETTLE_LIMIT_US
    assert link.eye(result["pi_code"], result["boost_code"])["height_mv"] > 0
    assert_every_window_decided(result["loops"])


@cocotb.test()
async def test_prbs7_test_mode_passes_with_its_flag(dut):
    link = make_link("short", SEED)
    result = await run_loops(dut, link, RUN_US, seed=SEED, test_mode=True)
    dut._log.info("PRBS7 test mode: %s", summary(result))
    flags = result["flags"]
    assert flags["state"] == "ready" and flags["prbs_pass"]
    assert not any(value for key, value in flags.items() if key.startswith("timeout"))
    assert result["settle_us"] is not None and result["settle_us"] < SETTLE_LIMIT_US
    assert result["prbs_errors"] == 0 and result["prbs_bits"] >= 50000


@cocotb.test()
async def test_ratio_error_pins_the_boost_and_gives_no_settling_time(dut):
    # A comparator that sees the ratio 0.45 times its true value asks for less boost at every
    # code on the 8 dB channel, so the boost pins at 0.
    link = make_link("short", SEED)
    link.params.ratio_errors[68] = -0.55
    result = await run_loops(dut, link, RUN_US, seed=SEED)
    dut._log.info("ratio error -0.55: %s", summary(result))
    flags = result["flags"]
    assert result["boost_code"] == 0 and flags["boost_pinned_low"] and not flags["boost_settled"]
    assert flags["timeout_adapt"]
    assert result["settle_us"] is None
