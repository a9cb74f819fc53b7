"""Register port driver on cfg_clk."""

from cocotb.triggers import FallingEdge

# Addresses
CONTROL = 0x00
RATIO = 0x01
WINDOW = 0x02
AUTOZERO = 0x03
CAL_SETTLE = 0x04
FORCE_BOOST = 0x05
FORCE_PI = 0x06
FORCE_TRIM = 0x07
GAINS = 0x08
BIAS_WAIT = 0x09
TIMEOUT_CAL = 0x0A
TIMEOUT_ADAPT = 0x0B
TIMEOUT_LOCK = 0x0C
TIMEOUT_CHECK = 0x0D
STATUS = 0x10
TIMEOUTS = 0x11
LOOP_CODES = 0x12
TRIM_CODES = 0x13
ERRORS_LOW = 0x14
ERRORS_HIGH = 0x15
WORDS_LOW = 0x16
WORDS_HIGH = 0x17
FREQUENCY = 0x18

# CONTROL bits
CONTROL_FORCE_BOOST = 1 << 0
CONTROL_FORCE_PI = 1 << 1
CONTROL_FORCE_TERM = 1 << 2
CONTROL_FORCE_LPF = 1 << 3
CONTROL_PRBS_TEST = 1 << 4

DEFAULTS = {CONTROL: 0, RATIO: 68, WINDOW: 127, AUTOZERO: 16, CAL_SETTLE: 32, FORCE_BOOST: 8, FORCE_PI: 0,
            FORCE_TRIM: 0x88, GAINS: 0x4A, BIAS_WAIT: 16, TIMEOUT_CAL: 32, TIMEOUT_ADAPT: 500,
            TIMEOUT_LOCK: 250, TIMEOUT_CHECK: 250}

BUSY_LIMIT = 64


class CfgError(Exception):
    """The register port stayed busy."""


class CfgPort:
    """Writes and reads through cfg_addr, cfg_wdata, cfg_write, cfg_read, cfg_rdata and cfg_busy."""

    def __init__(self, dut):
        self.dut = dut
        dut.cfg_write.value = 0
        dut.cfg_read.value = 0
        dut.cfg_addr.value = 0
        dut.cfg_wdata.value = 0

    async def _wait_idle(self, addr):
        dut = self.dut
        for _ in range(BUSY_LIMIT):
            await FallingEdge(dut.cfg_clk)
            if not int(dut.cfg_busy.value):
                return
        raise CfgError(f"cfg_busy stayed high {BUSY_LIMIT} cfg_clk cycles around an access to {addr:#x}")

    async def _access(self, addr, write, value=0):
        dut = self.dut
        await self._wait_idle(addr)
        dut.cfg_addr.value = addr
        dut.cfg_wdata.value = value
        dut.cfg_write.value = int(write)
        dut.cfg_read.value = int(not write)
        await FallingEdge(dut.cfg_clk)
        dut.cfg_write.value = 0
        dut.cfg_read.value = 0
        if int(dut.cfg_busy.value):
            await self._wait_idle(addr)

    async def write(self, addr, value):
        await self._access(addr, True, value)

    async def read(self, addr):
        await self._access(addr, False)
        return int(self.dut.cfg_rdata.value)

    async def read_counter(self, low):
        """A 32-bit counter: the low half takes the snapshot, the high half reads the same one."""
        value = await self.read(low)
        return value | await self.read(low + 1) << 16
