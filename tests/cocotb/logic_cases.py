"""Cases of the logic bench: the logic top under cocotb, with the loop model as its plant."""

import json
import math
import os
import traceback
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from lysynth import logic_bench as bench
from lysynth.logic_bench import BAND, CONTROL, FRACTION, IRQ_ALL, SPREAD_BOTTOM, SPREAD_STEP, SPREAD_TOP, STATUS

RESULTS = Path(os.environ.get("LOGIC_BENCH_RESULTS", "results"))
PLANT = Path(os.environ.get("LOGIC_BENCH_PLANT", bench.TEST_PLANT))
START_PHASE = 3.3e-9
DIV_HIGH = 4e-9


def control_word(mode, pd, relock=True):
    return IRQ_ALL | (int(relock) << 3) | (int(mode, 2) << 1) | int(pd)


class Bench:
    def __init__(self, dut, case, plant):
        self.dut = dut
        self.case = case
        self.analog = bench.Analog(plant, START_PHASE)
        self.period = 1 / bench.REFERENCE_HZ[case.mode]
        self.trace = {name: [] for name in bench.SIGNALS}
        self.accesses = []
        self.marks = {}
        self.info = {"mode": case.mode, "plant": str(PLANT)}
        self.ratios = []
        self.pending = []

    # time
    def now(self):
        return get_sim_time("ps") * 1e-12

    async def until(self, moment):
        steps = round((moment - self.now()) * 1e12)
        await Timer(max(steps, 1), "ps")

    # clocks and plant
    async def reference_clock(self):
        moment = self.now() + 1e-9
        while True:
            await self.until(moment)
            self.dut.ref_clk.value = 1
            following = moment + self.period
            await self.until(moment + self.period / 2)
            self.dut.ref_clk.value = 0
            moment = following

    async def divider_clock(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            if dut.pd.value != 0:
                continue
            edge = self.analog.start(self.now(), 1 / self.period, int(dut.band.value), int(dut.hold.value),
                                     int(dut.cp_enable.value))
            while True:
                await self.until(edge)
                dut.div_clk.value = 1
                dut.word_clk.value = 1
                await ReadOnly()
                if dut.pd.value != 0:
                    self.analog.stop()
                    await Timer(1, "ps")
                    dut.div_clk.value = 0
                    dut.word_clk.value = 0
                    break
                self.analog.apply(int(dut.band.value), int(dut.hold.value), int(dut.cp_enable.value))
                ratio = self.ratios.pop(0) if self.ratios else 16 + int(dut.p.value)
                following = self.analog.step(ratio)
                for change in self.pending:
                    change()
                self.pending = []
                await self.until(edge + min(DIV_HIGH, 0.45 * (following - edge)))
                dut.div_clk.value = 0
                dut.word_clk.value = 0
                edge = following

    async def recorder(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            values = (self.now(), dut.lock.value, dut.out_enable.value, dut.control.state.value, dut.band.value,
                      dut.hold.value, dut.cp_enable.value, dut.pd.value, dut.irq.value)
            for name, value in zip(bench.SIGNALS, values):
                self.trace[name].append(value if name == "time" else (int(value) if value.is_resolvable else math.nan))
            self.trace["output_hz"].append(self.analog.output_hz)
            self.trace["vctrl"].append(self.analog.vctrl)

    def start(self):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.div_clk.value = 0
        dut.word_clk.value = 0
        dut.rst_n.value = 1
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        cocotb.start_soon(self.reference_clock())
        cocotb.start_soon(self.divider_clock())
        cocotb.start_soon(self.recorder())

    def mark(self, name):
        self.marks[name] = self.now()

    def at_next_edge(self, change):
        """Apply a plant change just after the next div edge, when the model's ref edges are settled."""
        if self.analog.running:
            self.pending.append(change)
        else:
            change()

    # register access
    async def access(self, address, data=None):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = address
        dut.pwdata.value = 0 if data is None else data
        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1
        await ReadOnly()
        error = int(dut.pslverr.value)
        value = int(dut.prdata.value)
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 0
        dut.penable.value = 0
        self.accesses.append({"time": self.now(), "write": data is not None, "address": address,
                              "data": value if data is None else data, "error": error})
        return value if data is None else error

    async def write(self, address, data):
        return await self.access(address, data)

    async def read(self, address):
        return await self.access(address)

    # waits
    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    async def wait_for(self, read, limit):
        for _ in range(limit):
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            if read():
                return True
        return False

    async def reset(self):
        self.dut.rst_n.value = 0
        await self.cycles(10)
        self.dut.rst_n.value = 1
        await self.cycles(5)

    async def power_up(self, mode=None, relock=True):
        mode = mode or self.case.mode
        await self.reset()
        await self.write(CONTROL, control_word(mode, 1, relock))
        self.mark("start")
        await self.write(CONTROL, control_word(mode, 0, relock))

    async def until_locked(self, limit=4500):
        if not await self.wait_for(lambda: self.dut.lock.value == 1, limit):
            raise AssertionError(f"no lock within {limit} cycles")
        self.mark("locked")

    def save(self, error=None):
        RESULTS.mkdir(parents=True, exist_ok=True)
        plant = self.analog.plant
        self.info["band_hz"] = [plant.frequency(code, plant.vhold) for code in range(32)]
        self.info["search_target_hz"] = bench.search_target(self.info["mode"])
        data = {"case": self.case.name, "trace": self.trace, "accesses": self.accesses, "marks": self.marks,
                "info": self.info, "error": error}
        (RESULTS / f"{self.case.name}.json").write_text(json.dumps(data))


# scripts

async def lock_script(run, extra_cycles=1000):
    await run.power_up()
    await run.until_locked()
    await run.cycles(extra_cycles)
    await run.read(STATUS)
    await run.read(BAND)


async def lock_spread(run):
    await lock_script(run, 3300)


async def cal_unreachable(run):
    run.analog.replace(lambda plant: plant.shifted_bands(500e6))
    await run.power_up()
    await run.wait_for(lambda: run.dut.control.state.value == bench.CAL_FAIL, 5000)
    await run.cycles(100)
    await run.read(STATUS)


async def dead_pump(run):
    run.analog.replace(lambda plant: bench.dead_pump(plant, run.case.mode, 5e6))
    await run.power_up()
    await run.wait_for(lambda: run.dut.control.state.value == bench.CAL_FAIL, 12000)
    await run.cycles(100)
    await run.read(STATUS)


def railed_script(fraction=None, slip_hz=None):
    async def script(run):
        await run.power_up()
        await run.until_locked()
        await run.cycles(500)
        band = int(run.dut.band.value)
        hz = bench.TARGET_HZ * (1 + fraction) if slip_hz is None else 24 * (bench.REFERENCE_HZ["10"] + slip_hz)
        run.info["railed_hz"] = hz
        run.mark("event")
        run.at_next_edge(lambda: run.analog.replace(lambda plant: bench.railed(plant, band, hz)))
        await run.wait_for(lambda: run.dut.lock.value == 0, 1000)
        await run.read(STATUS)
        await run.cycles(100)
    return script


async def mode_write_locked(run):
    await run.power_up()
    await run.until_locked()
    await run.cycles(300)
    run.info["fractional_control"] = control_word("01", 0)
    run.info["fraction_word"] = (26 << 24) | 87382
    run.info["integer_control"] = control_word("10", 0)
    run.info["spread_control"] = control_word("00", 0)
    await run.write(CONTROL, run.info["fractional_control"])
    await run.read(STATUS)
    await run.read(CONTROL)
    await run.write(FRACTION, run.info["fraction_word"])
    await run.cycles(200)
    await run.write(CONTROL, run.info["integer_control"])
    await run.cycles(1000)
    await run.read(CONTROL)
    await run.write(CONTROL, run.info["spread_control"])
    await run.cycles(1500)
    await run.read(CONTROL)
    await run.read(STATUS)


def reference_script(hz, refused_mode, bank=1.0):
    async def script(run):
        if bank != 1.0:
            run.analog.replace(lambda plant: bench.scaled_bank(plant, bank))
        await run.power_up()
        await run.until_locked()
        await run.cycles(300)
        run.info["refused_control"] = control_word(refused_mode, 0)
        await run.write(CONTROL, run.info["refused_control"])
        await run.cycles(200)
        run.mark("event")

        def change():
            run.analog.set_reference(hz)
            run.period = 1 / hz

        run.at_next_edge(change)
        await run.wait_for(lambda: run.dut.lock.value == 0, 1000)
        await run.read(STATUS)
        await run.wait_for(lambda: run.dut.control.state.value == bench.CAL_FAIL, 9000)
        await run.cycles(300)
        await run.read(STATUS)
    return script


async def loss_recovery(run):
    await run.power_up()
    await run.until_locked()
    await run.cycles(bench.PROBATION_CYCLES + 500)
    await run.read(BAND)
    run.mark("event")
    original = []

    def disturb():
        original.append(run.analog.plant)
        run.analog.replace(lambda plant: plant.shifted_bands(0.05 * bench.TARGET_HZ))

    def restore():
        run.analog.replace(lambda plant: original[0])

    run.at_next_edge(disturb)
    await run.cycles(100)
    run.at_next_edge(restore)
    await run.wait_for(lambda: run.dut.lock.value == 0, 1000)
    await run.read(STATUS)
    await run.write(STATUS, bench.STATUS_LOCK_LOST)
    run.mark("cleared")
    await run.read(STATUS)
    await run.until_locked()
    await run.cycles(500)
    await run.read(BAND)
    await run.read(STATUS)


def single_slip(ratios, change):
    async def script(run):
        run.info["slip"] = change
        await run.power_up()
        await run.until_locked()
        await run.cycles(500)
        await run.read(BAND)
        await run.cycles(20)
        run.mark("event")
        run.ratios = list(ratios)
        await run.wait_for(lambda: run.dut.lock.value == 0, 500)
        await run.read(BAND)
        await run.read(STATUS)
        await run.cycles(50)
    return script


async def registers(run):
    await run.reset()
    resets = {CONTROL: 0x0D, STATUS: 0x00, FRACTION: (26 << 24) | 87381, SPREAD_TOP: (23 << 24) | 131072,
              SPREAD_BOTTOM: 116916, SPREAD_STEP: 571}
    run.info["reset_values"] = {str(address): value for address, value in resets.items()}
    for address in resets:
        await run.read(address)

    writes = [(FRACTION, (27 << 24) | 100000, False), (SPREAD_TOP, (22 << 24) | 140000, False),
              (SPREAD_BOTTOM, 120000, False), (SPREAD_STEP, 600, False), (CONTROL, control_word("01", 1), False),
              (FRACTION, (26 << 24) | 40000, True), (FRACTION, (30 << 24) | 87381, True),
              (SPREAD_BOTTOM, 150000, True), (SPREAD_STEP, 0, True), (BAND, 1, True), (0x3C, 1, True)]
    run.info["writes"] = writes
    await run.write(CONTROL, 0x0D | 0x80)
    for address, data, _ in writes:
        await run.write(address, data)
    run.mark("written")
    run.info["read_back"] = [(FRACTION, (27 << 24) | 100000), (SPREAD_TOP, (22 << 24) | 140000),
                             (SPREAD_BOTTOM, 120000), (SPREAD_STEP, 600), (CONTROL, control_word("01", 1))]
    for address, _ in run.info["read_back"]:
        await run.read(address)
    await run.write(STATUS, bench.STATUS_WRITE_REFUSED)
    await run.cycles(3)


SCRIPTS = {
    "lock_integer": lock_script,
    "lock_fractional": lock_script,
    "lock_spread": lock_spread,
    "cal_unreachable": cal_unreachable,
    "dead_pump": dead_pump,
    "railed_0p3": railed_script(fraction=0.003),
    "railed_0p5": railed_script(fraction=-0.005),
    "slip_427k": railed_script(slip_hz=427e3),
    "mode_write_locked": mode_write_locked,
    "reference_change": reference_script(90e6, "01"),
    "reference_change_fractional": reference_script(100e6, "00", bank=1.05),
    "loss_recovery": loss_recovery,
    "slip_late": single_slip([48], -1),
    "slip_early": single_slip([10, 14], +1),
    "registers": registers,
}


def make_test(case):
    async def test(dut):
        run = Bench(dut, case, bench.load_plant(PLANT))
        run.start()
        try:
            await SCRIPTS[case.name](run)
        except Exception:
            run.save(traceback.format_exc(limit=4))
            raise
        run.save()

    test.__name__ = test.__qualname__ = f"case_{case.name}"
    return cocotb.test()(test)


for _case in bench.CASES:
    globals()[f"case_{_case.name}"] = make_test(_case)
