"""Clocks, reset and small helpers shared by the module testbenches."""

import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, First, RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

CLK2G_PS = 500
# The slice changes its inputs a short time after clk2g rises.
INPUT_DELAY_PS = 50
# powcmp's StrongARM evaluates while strobe and az are both low, and its benches give it 1 ns.
# We ask for 0.9 ns so that az rising exactly 1 ns after the strobe still leaves a decision.
DECIDE_PS = 900


async def tick_driver(dut):
    """tick high on every second clk2g cycle, as lepsa_logic derives it."""
    level = 0
    while True:
        await RisingEdge(dut.clk2g)
        level ^= 1
        dut.tick.value = level


async def start(dut, ticks=True, resets=True, **inputs):
    """Starts clk2g (and tick), sets inputs, pulses reset and releases it after a rising edge.
    A module without a reset gets 4 cycles with its inputs held and tick running instead."""
    Clock(dut.clk2g, CLK2G_PS, unit="ps").start()
    for name, value in inputs.items():
        getattr(dut, name).value = value
    if ticks:
        dut.tick.value = 0
    if resets:
        dut.rst_n.value = 1
    await Timer(10, unit="ps")
    if resets:
        await reset(dut)
        if ticks:
            cocotb.start_soon(tick_driver(dut))
    else:
        if ticks:
            cocotb.start_soon(tick_driver(dut))
        await ClockCycles(dut.clk2g, 4)
        await Timer(INPUT_DELAY_PS, unit="ps")


async def reset(dut):
    """Asserts rst_n for 4 clk2g cycles and releases it just after a rising edge."""
    dut.rst_n.value = 0
    await ClockCycles(dut.clk2g, 4)
    await Timer(INPUT_DELAY_PS, unit="ps")
    dut.rst_n.value = 1


async def comparator_decides(strobe, az):
    """Called as strobe falls; True once both stayed low for DECIDE_PS, False if either rose first."""
    await Timer(1, unit="ps")
    if int(az.value) or int(strobe.value):
        return False
    timer = Timer(DECIDE_PS - 1, unit="ps")
    fired = await First(timer, RisingEdge(az), RisingEdge(strobe))
    return fired is timer and not int(az.value) and not int(strobe.value)


async def next_tick(dut):
    """Waits for the next clk2g rising edge on which tick is high."""
    while True:
        await RisingEdge(dut.clk2g)
        if int(dut.tick.value) == 1:
            return


def changed_wires(before, after):
    """Number of wires that differ between two words."""
    return bin(before ^ after).count("1")


def word_of_bits(bits):
    """Integer of a bit list, bit 0 first."""
    return sum(int(bit) << index for index, bit in enumerate(bits))


def run_lengths(levels):
    """Lengths of the runs of ones that end inside the trace; a run still open at the end is left out."""
    lengths, count = [], 0
    for level in levels:
        if level:
            count += 1
        elif count:
            lengths.append(count)
            count = 0
    return lengths
