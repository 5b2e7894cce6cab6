"""One case of the logic bench: lane_logic as the controller of the model lane."""
import json
import os
import pathlib
import time

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from benches import logic
from model.link import Link, Stimulus

CLOCK_PS = 500
RESET_CYCLES = 8
FIRST_ACCESS = 4
CODE_OUTPUTS = ("tap0", "tap1", "tap2", "tap3", "pid_therm", "pid_quad", "pie_therm", "pie_quad", "mod",
                "trim1", "trim2", "trim3", "locked", "failed", "cause", "reg_rdata")


def read(dut, names):
    """Integer values of the outputs, or None for one that holds X or Z."""
    values = {}
    for name in names:
        value = getattr(dut, name).value
        values[name] = int(value) if value.is_resolvable else None
    return values


def accumulator(dut):
    """The CDR's phase accumulator, None while it holds X or Z."""
    value = dut.cdr.phase.value
    return int(value) if value.is_resolvable else None


def byte(bits, index):
    return int(np.packbits(bits[8 * index:8 * index + 8], bitorder="little")[0])


class Port:
    """Register accesses, one a word: the address and data stay for four clk2g cycles, so
    exactly one clk500 edge takes a write, and a read is taken when its word ends. Between
    accesses the port reads STATUS."""

    IDLE = ("idle", logic.REGISTERS["STATUS"], 0, None)

    def __init__(self, dut):
        self.dut = dut
        self.queue = []
        self.current = self.IDLE
        self.read_back = {}

    def add(self, kind, address, data=0, key=None):
        self.queue.append((kind, address, data, key))

    def start_word(self, rdata):
        """Take what the last word read and set up this word's access; returns STATUS when
        the last word read it."""
        kind, _, _, key = self.current
        status = rdata if kind == "idle" else None
        if kind == "read":
            self.read_back[key] = rdata
        self.current = self.queue.pop(0) if self.queue else self.IDLE
        kind, address, data, _ = self.current
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_we.value = int(kind == "write")
        return status

    @property
    def busy(self):
        return self.current is not self.IDLE or bool(self.queue)


@cocotb.test()
async def lane_case(dut):
    case = json.loads(pathlib.Path(os.environ["LOGIC_CASE"]).read_text())
    folder = pathlib.Path(os.environ["LOGIC_CASE"]).parent
    pulses, weights, phases, trims = logic.load_blocks(case["blocks"])
    stimulus = Stimulus(**case["stimulus"])
    bound = int(case["words"])
    lane = Link(pulses, weights, phases, stimulus, bound + 1, **logic.load_lags(case["blocks"]))
    for line in lane.describe():
        dut._log.info(line)

    latency = int(dut.LATENCY.value)
    dut._log.info(f"LATENCY = {latency} words")

    for name in ("d", "e", "cma_valid", "cma_hi", "cma_lo", "cma_sx", "cma_d", "reg_wdata", "reg_we"):
        getattr(dut, name).value = 0
    dut.reg_addr.value = logic.REGISTERS["STATUS"]
    dut.rst_n.value = 0
    Clock(dut.clk2g, CLOCK_PS, unit="ps").start(start_high=True)
    falling = FallingEdge(dut.clk2g)
    for _ in range(RESET_CYCLES):
        await falling
    dut.rst_n.value = 1

    port = Port(dut)
    for _ in range(FIRST_ACCESS):
        port.add(*Port.IDLE)
    for name in ("CDR_TIMEOUT", "CMA_TIMEOUT", "PRBS_CTRL"):
        port.add("read", logic.REGISTERS[name], key=name)
    port.add("write", logic.REGISTERS["TRIM"], logic.trim_register(trims))
    if case["modulus"] is not None:
        port.add("write", logic.REGISTERS["MOD"], case["modulus"])
    port.add("write", logic.REGISTERS["CTRL"], logic.RESTART)

    trace = logic.Trace(bound, trims)
    trace.trims_from = None
    model_seconds = 0.0
    started = time.perf_counter()
    ending = None
    final_read = False
    for index in range(bound):
        values = read(dut, CODE_OUTPUTS)
        status = port.start_word(values["reg_rdata"])
        if trace.trims_from is None and not port.busy:
            trace.trims_from = index + logic.TRIM_SETTLE
        state = trace.record(index, values, status, accumulator(dut))
        if state is None:
            break
        if ending is None and trace.terminal(index):
            ending = index + (logic.LOCK_TAIL if trace.lock_word is not None else logic.FAIL_TAIL)
        if ending is not None and index >= ending:
            if not final_read:
                port.add("read", logic.REGISTERS["PRBS_ERRORS"], key="PRBS_ERRORS")
                final_read = True
            elif not port.busy:
                break

        clock = time.perf_counter()
        word = lane.word(state["taps"], state["data_code"], state["mod"])
        model_seconds += time.perf_counter() - clock
        trace.place(index, word.positions)
        for part in range(4):
            if part:
                await falling
            dut.d.value = byte(word.data, part)
            dut.e.value = byte(word.edges, part)
            sampled = part // 2 if part % 2 == 0 else None
            dut.cma_valid.value = int(sampled is not None)
            if sampled is not None:
                dut.cma_hi.value = int(word.hi[sampled])
                dut.cma_lo.value = int(word.lo[sampled])
                dut.cma_d.value = int(word.cma_d[sampled])
                dut.cma_sx.value = int(np.packbits(word.sx[sampled], bitorder="little")[0])
        await falling

    elapsed = time.perf_counter() - started
    facts = trace.facts(port.read_back)
    facts.update({"name": case["name"], "latency": latency, "word_bound": bound,
                  "model_word_ms": 1e3 * model_seconds / max(trace.count, 1),
                  "seconds": elapsed, "measured_trims": trims, "assumptions": lane.describe()})
    np.savez_compressed(folder / "trace.npz", **trace.arrays())
    (folder / "result.json").write_text(json.dumps(facts, indent=1))
    dut._log.info(f"{case['name']}: {trace.count} words in {elapsed:.1f} s, "
                  f"model {facts['model_word_ms']:.3f} ms a word")
