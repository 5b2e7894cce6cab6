"""One case of the logic bench: lane_logic as the controller of the model lane."""
import json
import os
import pathlib
import time

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge

from benches import logic
from model.link import UI, Comparators, Link, Stimulus

RESET_CYCLES = 8
FIRST_ACCESS = 4
# fields of logic_feed's outputs, lowest bits first
FIELDS = (("tap0", 5), ("tap1", 5), ("tap2", 5), ("tap3", 5), ("pid_therm", 16), ("pid_quad", 4),
          ("pie_therm", 16), ("pie_quad", 4), ("mod", 5), ("trim1", 3), ("trim2", 3), ("trim3", 3),
          ("gain1", 5), ("gain2", 5), ("gain3", 5), ("locked", 1), ("failed", 1), ("cause", 3),
          ("reg_rdata", 16), ("phase", 16))
WIDTH = sum(width for _, width in FIELDS)


class Outputs:
    """The outputs of lane_logic and the CDR's phase accumulator, read in one go. A field that
    holds X or Z reads as None."""

    def __init__(self, handle):
        if len(handle) != WIDTH:
            raise RuntimeError(f"logic_feed's outputs are {len(handle)} bits wide, not {WIDTH}")
        self.handle = handle
        self.fields = []
        low = 0
        for name, width in FIELDS:
            self.fields.append((name, low, (1 << width) - 1, slice(WIDTH - low - width, WIDTH - low)))
            low += width

    def read(self):
        return self.decode(str(self.handle.value))

    def decode(self, bits):
        try:
            value = int(bits, 2)
        except ValueError:
            return {name: int(bits[span], 2) if set(bits[span]) <= {"0", "1"} else None
                    for name, _, _, span in self.fields}
        return {name: value >> low & mask for name, low, mask, _ in self.fields}


def pack(word):
    """logic_feed's feed: the data and edge decisions, bit 0 earliest, then the two comparator
    samples a byte each as cma_chop, cma_d, cma_hi, cma_lo and cma_sx. The sign bits go in as
    the comparators gave them."""
    decisions = np.packbits(np.concatenate([word.data, word.edges]), bitorder="little")
    feed = int.from_bytes(decisions.tobytes(), "little")
    signs = np.packbits(word.sx, axis=1, bitorder="little")[:, 0]
    chop = np.asarray(word.chop)
    if chop.shape != (2,) or not np.isin(chop, (0, 1)).all():
        raise ValueError(f"chop bits {chop!r} are not two bits, one a sample")
    for sampled in range(2):
        sample = (int(chop[sampled]) << 7 | int(word.cma_d[sampled]) << 6 | int(word.hi[sampled]) << 5
                  | int(word.lo[sampled]) << 4 | int(signs[sampled]))
        feed |= sample << (64 + 8 * sampled)
    return feed


class Port:
    """Register accesses, one a word: the address and data stay for four clk2g cycles, so
    exactly one clk500 edge takes a write, and a read is taken when its word ends. Between
    accesses the port reads STATUS. A line is written only when its value changes."""

    IDLE = ("idle", logic.REGISTERS["STATUS"], 0, None)

    def __init__(self, dut):
        self.lines = (dut.reg_addr, dut.reg_wdata, dut.reg_we)
        self.driven = (None, None, None)
        self.queue = []
        self.current = self.IDLE
        self.read_back = {}
        self.drive(self.IDLE)

    def drive(self, access):
        kind, address, data, _ = access
        values = (address, data, int(kind == "write"))
        for line, value, driven in zip(self.lines, values, self.driven):
            if value != driven:
                line.value = value
        self.driven = values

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
        self.drive(self.current)
        return status

    @property
    def busy(self):
        return self.current is not self.IDLE or bool(self.queue)


@cocotb.test()
async def lane_case(dut):
    case = json.loads(pathlib.Path(os.environ["LOGIC_CASE"]).read_text())
    folder = pathlib.Path(os.environ["LOGIC_CASE"]).parent
    pulses, weights, phases, trims, gains = logic.load_blocks(case["blocks"])
    if case.get("echo") is not None:
        delay, ratio = case["echo"]
        pulses = pulses.with_echo(delay, ratio)
        dut._log.info(f"an echo {delay / UI:.0f} UI after each pulse at {ratio:g} of it")
    stimulus = Stimulus(**case["stimulus"])
    bound = int(case["words"])
    offsets = case.get("comparators")
    lane = Link(pulses, weights, phases, stimulus, bound + 1, **logic.load_lags(case["blocks"]),
                comparators=None if offsets is None else Comparators(**offsets))
    for line in lane.describe():
        dut._log.info(line)

    latency = int(dut.lane.LATENCY.value)
    dut._log.info(f"LATENCY = {latency} words")

    outputs = Outputs(dut.outputs)
    dut.feed.value = 0
    port = Port(dut)
    dut.rst_n.value = 0
    # The last reset cycle ends on word_start, which logic_feed raises after the falling edge
    # has counted. Waiting for it from that edge's own callback would end the first word at once.
    word_start = RisingEdge(dut.word_start)
    falling = FallingEdge(dut.clk2g)
    for _ in range(RESET_CYCLES - 1):
        await falling
    await word_start
    dut.rst_n.value = 1

    for _ in range(FIRST_ACCESS):
        port.add(*Port.IDLE)
    for name in ("CDR_TIMEOUT", "CMA_TIMEOUT", "PRBS_CTRL"):
        port.add("read", logic.REGISTERS[name], key=name)
    port.add("write", logic.REGISTERS["TRIM"], logic.trim_register(trims))
    port.add("write", logic.REGISTERS["GAIN"], logic.gain_register(gains))
    if case["modulus"] is not None:
        port.add("write", logic.REGISTERS["MOD"], case["modulus"])
    port.add("write", logic.REGISTERS["CTRL"], logic.RESTART)

    trace = logic.Trace(bound, trims, gains)
    trace.trims_from = None
    model_seconds = 0.0
    started = time.perf_counter()
    ending = None
    final_read = False
    for index in range(bound):
        values = outputs.read()
        phase = values.pop("phase")
        status = port.start_word(values["reg_rdata"])
        if trace.trims_from is None and not port.busy:
            trace.trims_from = index + logic.TRIM_SETTLE
        state = trace.record(index, values, status, phase)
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
        dut.feed.value = pack(word)
        await word_start

    elapsed = time.perf_counter() - started
    facts = trace.facts(port.read_back)
    facts.update({"name": case["name"], "latency": latency, "word_bound": bound,
                  "model_word_ms": 1e3 * model_seconds / max(trace.count, 1),
                  "seconds": elapsed, "measured_trims": trims,
                  "measured_gains": gains, "assumptions": lane.describe()})
    np.savez_compressed(folder / "trace.npz", **trace.arrays())
    (folder / "result.json").write_text(json.dumps(facts, indent=1))
    dut._log.info(f"{case['name']}: {trace.count} words in {elapsed:.1f} s, "
                  f"model {facts['model_word_ms']:.3f} ms a word")
