"""regs: defaults, write handshake and snapshot reads across cfg_clk and clk2g."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from cfg_port import (CONTROL, CONTROL_FORCE_BOOST, CONTROL_PRBS_TEST, DEFAULTS, ERRORS_LOW, FORCE_TRIM, GAINS,
                      LOOP_CODES, RATIO, STATUS, TIMEOUT_ADAPT, CfgPort)
from common import start

LANE = dict(status=0, timeouts=0, boost_code=0, pi_code=0, term_code=0, lpf_code=0, error_count=0,
            word_count=0, frequency=0)


async def begin(dut, cfg_period_ps=9700):
    Clock(dut.cfg_clk, cfg_period_ps, unit="ps").start()
    dut.cfg_rst_n.value = 0
    await start(dut, **LANE)
    await RisingEdge(dut.cfg_clk)
    dut.cfg_rst_n.value = 1
    return CfgPort(dut)


@cocotb.test()
async def test_defaults_read_back(dut):
    port = await begin(dut)
    for addr, value in DEFAULTS.items():
        assert await port.read(addr) == value, f"register {addr:#x}"
    assert int(dut.ratio.value) == 68 and int(dut.window.value) == 127


@cocotb.test()
async def test_write_lands_whole_on_a_cycle_between_ticks(dut):
    port = await begin(dut)
    seen = []

    async def monitor():
        while True:
            tick = int(dut.tick.value)
            await RisingEdge(dut.clk2g)
            await Timer(1, unit="ps")
            seen.append((tick, int(dut.ratio.value), int(dut.timeout_adapt.value)))

    cocotb.start_soon(monitor())
    await port.write(RATIO, 0x55)
    await port.write(TIMEOUT_ADAPT, 0x0FF0)
    for _ in range(8):
        await RisingEdge(dut.cfg_clk)
    changes = [(before, after) for before, after in zip(seen, seen[1:]) if before[1:] != after[1:]]
    assert [after[1:] for _, after in changes] == [(0x55, 500), (0x55, 0x0FF0)]
    assert all(after[0] == 0 for _, after in changes), "a load on a tick edge"
    assert await port.read(RATIO) == 0x55 and await port.read(TIMEOUT_ADAPT) == 0x0FF0


@cocotb.test()
async def test_fields_of_shared_registers(dut):
    port = await begin(dut)
    await port.write(FORCE_TRIM, 0x3C)
    await port.write(GAINS, 0x27)
    assert (int(dut.forced_term.value), int(dut.forced_lpf.value)) == (0xC, 0x3)
    assert (int(dut.kp.value), int(dut.ki.value)) == (0x7, 0x2)


@cocotb.test()
async def test_write_while_busy_is_ignored(dut):
    port = await begin(dut)
    await RisingEdge(dut.cfg_clk)
    await Timer(100, unit="ps")
    dut.cfg_addr.value = RATIO
    dut.cfg_wdata.value = 70
    dut.cfg_write.value = 1
    await RisingEdge(dut.cfg_clk)
    await Timer(100, unit="ps")
    dut.cfg_wdata.value = 90
    await RisingEdge(dut.cfg_clk)
    await Timer(100, unit="ps")
    dut.cfg_write.value = 0
    while int(dut.cfg_busy.value):
        await RisingEdge(dut.cfg_clk)
    assert await port.read(RATIO) == 70


@cocotb.test()
async def test_counter_reads_are_held_values(dut):
    # The counter runs on clk2g across carries of both halves while cfg_clk reads it.
    port = await begin(dut, cfg_period_ps=7300)
    held = []

    async def count():
        value = 0xFFF0
        while True:
            await RisingEdge(dut.clk2g)
            value = (value + 3) & 0xFFFFFFFF
            dut.error_count.value = value
            held.append(value)

    cocotb.start_soon(count())
    for _ in range(30):
        start_index = len(held)
        value = await port.read_counter(ERRORS_LOW)
        assert value in held[max(start_index - 2, 0):], f"read {value:#x} was never held during the read"


@cocotb.test()
async def test_codes_and_status_snapshots(dut):
    port = await begin(dut)
    dut.status.value = 0x0123
    dut.boost_code.value = 11
    dut.pi_code.value = 45
    await Timer(2, unit="ns")
    assert await port.read(STATUS) == 0x0123
    assert await port.read(LOOP_CODES) == 11 | 45 << 8


@cocotb.test()
async def test_control_holds_the_prbs7_test_mode_bit(dut):
    port = await begin(dut)
    assert int(dut.control.value) & CONTROL_PRBS_TEST == 0, "mission mode after reset"
    await port.write(CONTROL, CONTROL_PRBS_TEST | CONTROL_FORCE_BOOST)
    assert await port.read(CONTROL) == CONTROL_PRBS_TEST | CONTROL_FORCE_BOOST
    assert int(dut.control.value) == CONTROL_PRBS_TEST | CONTROL_FORCE_BOOST
    # bits above the five of the register read as zero
    await port.write(CONTROL, 0xFFE0)
    assert await port.read(CONTROL) == 0 and int(dut.control.value) == 0
