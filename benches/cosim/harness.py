# ----------------------------------------------------------------------------
# harness.py    dll_control driven by the loop model under cocotb
# ----------------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import Loop

CFG_PERIOD_NS = 5           # 200 MHz host clock, 41 heartbeat counts at 5 GHz
RESET_NS      = 40

OUTPUTS = ("band", "autozero", "trim", "coarse", "pump_enable", "vctrl_reset", "locked", "no_lock", "az_fail")


class CaseFailure(AssertionError):
    pass


class Harness:
    """One model step for each det_clk cycle, with the decision driven as the comparator gives it."""

    made = []

    def __init__(self, dut, params, period_ps, seed=1):
        Harness.made.append(self)
        self.dut = dut
        self.params = params
        self.loop = Loop(params, period_ps, seed)
        self.record = []
        self.reset_time_ns = 0.0

    # ------------------------------------------------------------ set-up
    @staticmethod
    async def start_host_clock(dut):
        dut.cfg_clk.value = 0
        Clock(dut.cfg_clk, CFG_PERIOD_NS, unit="ns").start()
        await Timer(CFG_PERIOD_NS, unit="ns")

    async def start(self):
        """Reset with det_clk idle, then release on the host clock."""
        dut = self.dut
        for name in ("det_clk", "decision", "vctrl_high", "vctrl_low", "cfg_write"):
            getattr(dut, name).value = 0
        dut.cfg_address.value = 0
        dut.cfg_write_data.value = 0
        dut.rst_n.value = 0
        await Timer(RESET_NS, unit="ns")
        await self.release()

    async def release(self):
        await FallingEdge(self.dut.cfg_clk)
        self.dut.rst_n.value = 1
        self.reset_time_ns = self.now_ns()

    def now_ns(self):
        return cocotb.utils.get_sim_time(unit="ns")

    # ------------------------------------------------------------ det_clk cycles
    def outputs(self):
        """The logic's outputs, which fail the case when any bit is unknown."""
        values = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise CaseFailure(f"{name} reads {value} at {self.now_ns():.1f} ns")
            values[name] = int(value)
        return values

    async def cycle(self):
        loop, dut = self.loop, self.dut
        whole = round(loop.detector_ps)
        half = whole // 2
        delay = round(self.params["detector"]["decision_delay_ps"])

        decision, high, low = loop.sample()
        dut.det_clk.value = 1
        await Timer(delay, unit="ps")
        dut.decision.value = decision
        dut.vctrl_high.value = high
        dut.vctrl_low.value = low
        controls = self.outputs()
        loop.first_half(controls["band"], controls["autozero"], controls["trim"])

        await Timer(half - delay, unit="ps")
        dut.det_clk.value = 0
        loop.second_half(decision, controls["pump_enable"], controls["coarse"], controls["vctrl_reset"])
        self.record.append(dict(controls, time_ns=self.now_ns() - self.reset_time_ns, decision=decision,
                                vctrl_high=high, vctrl_low=low, vctrl=loop.vctrl, period_ps=loop.period_ps,
                                error_ps=loop.error_ps()))
        await Timer(whole - half, unit="ps")

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def run_until(self, condition, limit_ns, what):
        """Cycles until condition(last record) holds, failing the case past limit_ns from now."""
        stop = self.now_ns() + limit_ns
        while self.now_ns() < stop:
            await self.cycle()
            if condition(self.record[-1]):
                return self.record[-1]
        raise CaseFailure(f"{what} not reached within {limit_ns / 1000:.1f} us")

    async def stop_clock(self, gap_ns):
        """The input clock stops with det_clk low and returns after gap_ns."""
        self.loop.stop(gap_ns * 1000)
        await Timer(round(gap_ns * 1000), unit="ps")

    def set_period(self, period_ps):
        self.loop.period_ps = float(period_ps)

    # ------------------------------------------------------------ registers
    async def write_register(self, address, value):
        dut = self.dut
        await FallingEdge(dut.cfg_clk)
        dut.cfg_address.value = address
        dut.cfg_write_data.value = value
        dut.cfg_write.value = 1
        await FallingEdge(dut.cfg_clk)
        dut.cfg_write.value = 0

    async def read_register(self, address):
        dut = self.dut
        await FallingEdge(dut.cfg_clk)
        dut.cfg_address.value = address
        await RisingEdge(dut.cfg_clk)
        await Timer(1, unit="ns")
        value = dut.cfg_read_data.value
        if not value.is_resolvable:
            raise CaseFailure(f"register {address} reads {value}")
        return int(value)

    # ------------------------------------------------------------ records
    def column(self, name, start=0):
        return [row[name] for row in self.record[start:]]
