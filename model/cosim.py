import ctypes
import json
import math
import os
import pathlib
import random
import re
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, Timer

from model import blocks as blocks_module
from model import event

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
SOURCES = ["sync2.sv", "freq_count.sv", "band_search.sv", "pump_trim.sv", "lock_detect.sv", "reset_seq.sv",
           "regs.sv", "sparrow_ctrl.sv"]
TOP = "sparrow_ctrl"

ADDRESS = {"ID": 0x00, "CTRL": 0x04, "STATUS": 0x08, "BAND": 0x0C, "TRIM_LOW": 0x10, "TRIM_HIGH": 0x14,
           "PUMP_WAIT": 0x18, "BIAS_WAIT": 0x1C, "COUNT": 0x20, "LOCK_TIME": 0x24, "DUTY": 0x28,
           "DUTY_COUNT": 0x2C}
STATES = ["OFF", "BIAS_WAIT", "SEARCH", "ACQUIRE", "LOCKED", "RELOCK", "FAIL"]
CAUSES = ["none", "no oscillation", "out of range", "no lock"]
IDENTITY = 0x5350_4C01

PUMP_WAIT_S = 1.28e-6      # reset value of PUMP_WAIT (128 cycles) at 100 MHz
SETTLED = 0.02             # phase error within 2% of Tref counts as settled
COLD_CYCLES = 1500
AFTER_LOCK_CYCLES = 100
SEEDS = tuple(range(1, 9))  # div16 phases of the seeded cold starts

SW = ROOT / "sw"
LIBRARY_FLAGS = ["-std=c99", "-pedantic", "-O2", "-Wall", "-Wextra", "-Werror"]


class CosimError(RuntimeError):
    pass


def step_factor(fref_hz, n_div=8):
    """Period factor of the 2% reference step: shorter unless that takes the output above 800 MHz."""
    return 0.98 if n_div * fref_hz / 0.98 <= 800e6 * (1 + 1e-9) else 1.02


def pump_wait_cycles(fref_hz):
    return math.ceil(PUMP_WAIT_S * fref_hz - 1e-9)


# BUILD AND RUN (outside the simulator)
def build(folder):
    from cocotb_tools.runner import get_runner

    folder = pathlib.Path(folder).resolve()
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        raise CosimError(f"{folder}: build under build/ or outside the work tree, never in the sources")
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL / name for name in SOURCES], includes=[RTL], hdl_toplevel=TOP,
                     build_dir=folder / "sim_build", timescale=("1ns", "1ps"), log_file=folder / "build.log",
                     always=True)
    except (SystemExit, Exception) as error:
        raise CosimError(f"Icarus build failed, see {folder / 'build.log'}: {error}") from error
    return runner


def run(runner, folder, module, testcases=None, env=None):
    """Runs cocotb tests in one simulation; returns (name, passed, message) for each test."""
    folder = pathlib.Path(folder)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, testcase=testcases, build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(results), extra_env=env or {}, log_file=folder / "sim.log")
    except (SystemExit, Exception) as error:
        if not results.is_file():
            raise CosimError(f"simulation did not finish, see {folder / 'sim.log'}: {error}") from error
    if not results.is_file():
        raise CosimError(f"no results from the simulation in {folder}")
    outcome = []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        message = "" if problem is None else (problem.get("message") or problem.text or "failed")
        outcome.append((case.get("name"), problem is None, message))
    if not outcome:
        raise CosimError(f"no test ran in {folder}")
    return outcome


def _job(kind, blocks, fref_hz, folder, **extra):
    # The simulation runs in the folder, so every path in the job is absolute.
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    blocks_module.save(blocks, folder / "blocks.json")
    job = folder / f"{kind}.json"
    job.write_text(json.dumps({"blocks": str(folder / "blocks.json"), "fref_hz": fref_hz,
                               "result": str(folder / f"{kind}_result.json"), **extra}))
    (folder / f"{kind}_result.json").unlink(missing_ok=True)
    outcome = run(build(folder), folder, "model.cosim", f"cosim_{kind}", {"SPARROW_COSIM_JOB": str(job)})
    name, passed, message = outcome[0]
    if not passed:
        raise CosimError(f"{name}: {message}")
    return json.loads((folder / f"{kind}_result.json").read_text())


def cold_start(blocks, fref_hz, folder, **loop_options):
    """One cold start; loop_options go to event.Loop (duty, div16_phase, ring_phase)."""
    return _job("cold_start", blocks, fref_hz, folder, loop=loop_options)


def seeded_phases(seed):
    """div16's phase at the divider's first release and the ring's phase at the start, each a share of its
    period, drawn from one seed."""
    draw = random.Random(seed)
    return {"div16_phase": draw.random(), "ring_phase": draw.random()}


def cold_starts(blocks, fref_hz, folder, seeds=SEEDS):
    """One cold start for each seed, each result in a folder of its own and carrying its seed and phases.

    The seeds run one after the other in one simulation, each from a fresh reset, because starting Icarus and
    cocotb costs five times as much as a cold start itself."""
    folder = pathlib.Path(folder).resolve()
    starts = []
    for seed in seeds:
        (folder / f"seed_{seed}").mkdir(parents=True, exist_ok=True)
        result = folder / f"seed_{seed}" / "cold_start_result.json"
        result.unlink(missing_ok=True)
        starts.append({"seed": seed, "loop": seeded_phases(seed), "result": str(result)})
    _job("cold_starts", blocks, fref_hz, folder, starts=starts)
    results = []
    for start in starts:
        result = json.loads(pathlib.Path(start["result"]).read_text())
        result.update(seed=start["seed"], **start["loop"])
        results.append(result)
    return results


def relock(blocks, fref_hz, folder):
    return _job("relock", blocks, fref_hz, folder)


def bringup(blocks, fref_hz, folder, library):
    return _job("bringup", blocks, fref_hz, folder, library=str(library))


# C LIBRARY (outside the simulator)
def build_library(folder):
    """Compiles sw/sparrow.c into folder/libsparrow.so; a missing compiler or a warning fails."""
    compiler = shutil.which("cc")
    if compiler is None:
        raise CosimError("no C compiler (cc) to build the bring-up library")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "libsparrow.so"
    output.unlink(missing_ok=True)
    built = subprocess.run([compiler, *LIBRARY_FLAGS, "-fPIC", "-shared", "-o", str(output), str(SW / "sparrow.c")],
                           capture_output=True, text=True)
    if built.returncode or not output.is_file():
        raise CosimError(f"the bring-up library does not build:\n{built.stderr}")
    return output


def library_codes(header=SW / "sparrow.h"):
    """Names of the library's return codes by value, read from its header."""
    found = re.findall(r"^\s*(SPARROW_(?:OK|ERR_\w+))\s*=\s*(-?\d+)", pathlib.Path(header).read_text(), re.MULTILINE)
    codes = {int(value): name for name, value in found}
    if len(codes) != len(found) or codes.get(0) != "SPARROW_OK" or len(codes) < 2:
        raise CosimError(f"no usable return codes in {header}")
    return codes


# FIGURES FROM THE RECORD
def _checked(records, since_s):
    if not records:
        raise CosimError("empty record")
    for item in records:
        error = item.get("error_s", "missing")
        if (not isinstance(item.get("time_s"), (int, float)) or not isinstance(item.get("period_s"), (int, float))
                or item["period_s"] <= 0 or item.get("state") not in range(len(STATES))
                or not (error is None or isinstance(error, (int, float)) and math.isfinite(error))):
            raise CosimError(f"garbled record: {item!r}")
    if any(b["time_s"] <= a["time_s"] for a, b in zip(records, records[1:])):
        raise CosimError("record times must rise")
    tail = [item for item in records if item["time_s"] >= since_s]
    if not tail:
        raise CosimError(f"no record after {since_s * 1e6:.3f} us")
    return tail


def settled_at(records, since_s):
    """Start of the period after the last comparison outside 2% of Tref, or None when the last is outside."""
    tail = _checked(records, since_s)
    for index in range(len(tail) - 1, -1, -1):
        item = tail[index]
        if item["error_s"] is None or abs(item["error_s"]) > SETTLED * item["period_s"]:
            return tail[index + 1]["time_s"] if index + 1 < len(tail) else None
    return tail[0]["time_s"]


def flag_at(records, since_s):
    """Start of the last run of LOCKED, which must reach the end of the record, else None."""
    tail = _checked(records, since_s)
    locked = STATES.index("LOCKED")
    if tail[-1]["state"] != locked:
        return None
    index = len(tail) - 1
    while index > 0 and tail[index - 1]["state"] == locked:
        index -= 1
    return tail[index]["time_s"]


def lock_time_s(records, since_s):
    """From since_s to the later of phase settled and the lock flag; None when either is missing at the end."""
    settled, flag = settled_at(records, since_s), flag_at(records, since_s)
    if settled is None or flag is None:
        return None
    return max(settled, flag) - since_s


def first_state_at(records, name, since_s):
    return next((item["time_s"] for item in _checked(records, since_s) if item["state"] == STATES.index(name)), None)


# BUS DRIVER (inside the simulator)
class Bus:
    def __init__(self, dut, trace=None, cycle=None):
        self.dut = dut
        self.trace = trace if trace is not None else []
        self.cycle = cycle
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    def _log(self, kind, address, value):
        name = next((key for key, item in ADDRESS.items() if item == address), f"0x{address:02x}")
        now = cocotb.utils.get_sim_time("ns") / 1e3
        self.trace.append({"time_us": round(now, 4), "cycle": None if self.cycle is None else self.cycle(),
                           "op": kind, "address": address, "register": name, "value": value})

    async def write(self, register, value):
        address = ADDRESS[register] if isinstance(register, str) else register
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = value
        await FallingEdge(dut.clk)
        dut.penable.value = 1
        await FallingEdge(dut.clk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        self._log("write", address, value)

    async def read(self, register):
        address = ADDRESS[register] if isinstance(register, str) else register
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await FallingEdge(dut.clk)
        dut.penable.value = 1
        await ReadOnly()
        if not dut.pready.value.is_resolvable or int(dut.pready.value) != 1:
            raise CosimError("pready is not high in the access phase")
        data = dut.prdata.value
        if not data.is_resolvable:
            raise CosimError(f"unknown bits in prdata from 0x{address:02x}: {data}")
        value = data.to_unsigned()
        await FallingEdge(dut.clk)
        dut.psel.value = 0
        dut.penable.value = 0
        self._log("read", address, value)
        return value


# ANALOG SIDE (inside the simulator)
def _bit(handle):
    value = handle.value
    if not value.is_resolvable:
        raise CosimError(f"{getattr(handle, '_name', 'a control')} is unknown: {value}")
    return int(value.to_unsigned()) if hasattr(value, "to_unsigned") else int(value)


class Analog:
    """Drives the reference, div16 and lock_ok, stepping the event model once a reference period."""

    def __init__(self, dut, loop, fref_hz, monitor=None):
        self.dut = dut
        self.loop = loop
        self.monitor = monitor or event.DutyMonitor()
        self.period_ps = round(1e12 / fref_hz)
        self.records = []
        self.lock_ok_at = 0.6       # share of the period at which lock_ok takes its new level
        self.duty_at = 0.1          # and the monitor's comparators
        self.phase_step_ps = 0      # added to the next period only

    async def run(self):
        dut = self.dut
        while True:
            period_ps = self.period_ps + self.phase_step_ps
            self.phase_step_ps = 0
            dut.clk.value = 1
            await ReadOnly()
            start_s = cocotb.utils.get_sim_time("ps") * 1e-12
            controls = {name: _bit(getattr(dut, signal)) for name, signal in
                        (("bias_en", "bias_en"), ("band", "band"), ("pump_code", "pump_en"), ("hold", "hold"),
                         ("loop_en", "loop_en"), ("div_rstb", "div_rstb"))}
            state = _bit(dut.state)
            duty_en = _bit(dut.duty_en)
            cycle = self.loop.step(controls, period_ps * 1e-12)
            high0, high90 = self.monitor.step(duty_en, cycle.fvco_hz > 0, period_ps * 1e-12)
            self.records.append({"time_s": start_s, "period_s": period_ps * 1e-12, "state": state,
                                 "error_s": cycle.error_s, "lock_ok": cycle.lock_ok, "vctrl_v": cycle.vctrl_v,
                                 "fvco_hz": cycle.fvco_hz, "duty_en": duty_en, "duty_high": (high0, high90),
                                 **controls})

            events = [(period_ps // 2, dut.clk, 0), (round(self.lock_ok_at * period_ps), dut.lock_ok, int(cycle.lock_ok)),
                      (round(self.duty_at * period_ps), dut.duty_high, high0 | high90 << 1)]
            for time_s, level in cycle.div16_edges:
                events.append((min(max(round(time_s * 1e12), 1), period_ps - 1), dut.div16, level))
            events.sort(key=lambda item: item[0])
            now_ps = 0
            for at_ps, handle, level in events:
                if at_ps > now_ps:
                    await Timer(at_ps - now_ps, unit="ps")
                    now_ps = at_ps
                handle.value = level
            await Timer(period_ps - now_ps, unit="ps")


# C LIBRARY (inside the simulator)
READ = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.POINTER(ctypes.c_uint32))
WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)
WAIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32)


class BusCallbacks(ctypes.Structure):
    _fields_ = [("context", ctypes.c_void_p), ("read", READ), ("write", WRITE), ("wait", WAIT)]


class Handle(ctypes.Structure):
    _fields_ = [("bus", BusCallbacks), ("fref_hz", ctypes.c_uint32)]


class Status(ctypes.Structure):
    _fields_ = [(name, ctypes.c_uint32) for name in ("state", "locked", "lol", "cal_done", "fail", "cause", "band",
                                                     "pump_code", "count", "lock_time_cycles", "lock_time_ns")]


class Duty(ctypes.Structure):
    _fields_ = [("count0", ctypes.c_uint32), ("count90", ctypes.c_uint32)]


class Library:
    """The bring-up library through ctypes.

    Each call runs in a bridge thread, and its callbacks resume the simulation for their bus cycles
    and waits. A callback that raises returns -1 to the library, and the call then raises here.
    """

    def __init__(self, path, bus, cycles):
        self.dll = ctypes.CDLL(str(path))
        self.codes = library_codes()
        self.problem = None
        self._read_cycle = cocotb.task.resume(bus.read)
        self._write_cycle = cocotb.task.resume(bus.write)
        self._wait_cycles = cocotb.task.resume(cycles)
        self.callbacks = BusCallbacks(None, READ(self._read), WRITE(self._write), WAIT(self._wait))
        self.handle = Handle()

        pointer = ctypes.POINTER(Handle)
        for name, arguments in (("sparrow_init", [pointer, ctypes.POINTER(BusCallbacks)]),
                                ("sparrow_enable", [pointer, ctypes.c_uint32]),
                                ("sparrow_status", [pointer, ctypes.POINTER(Status)]),
                                ("sparrow_wait_lock", [pointer, ctypes.c_uint32, ctypes.POINTER(Status)]),
                                ("sparrow_relock", [pointer, ctypes.c_int]),
                                ("sparrow_duty", [pointer, ctypes.POINTER(Duty)]),
                                ("sparrow_disable", [pointer])):
            function = getattr(self.dll, name)
            function.argtypes = arguments
            function.restype = ctypes.c_int
        self.dll.sparrow_error_string.argtypes = [ctypes.c_int]
        self.dll.sparrow_error_string.restype = ctypes.c_char_p

        code = self.dll.sparrow_init(ctypes.byref(self.handle), ctypes.byref(self.callbacks))
        if code != 0:
            raise CosimError(f"sparrow_init returned {self.codes.get(code, code)}")

    # CALLBACKS (bridge thread)
    def _read(self, context, address, value):
        try:
            value[0] = self._read_cycle(address)
        except BaseException as error:
            self.problem = self.problem or error
            return -1
        return 0

    def _write(self, context, address, value):
        try:
            self._write_cycle(address, value)
        except BaseException as error:
            self.problem = self.problem or error
            return -1
        return 0

    def _wait(self, context, cycles):
        try:
            self._wait_cycles(cycles)
        except BaseException as error:
            self.problem = self.problem or error
            return -1
        return 0

    # CALLS
    async def call(self, name, *arguments):
        """Runs one library call; returns the name of its code."""
        function = getattr(self.dll, name)
        code = await cocotb.task.bridge(lambda: function(*arguments))()
        if self.problem is not None:
            problem, self.problem = self.problem, None
            raise CosimError(f"{name}: a bus callback failed: {problem}") from problem
        if code not in self.codes:
            raise CosimError(f"{name} returned {code}, which sparrow.h does not define")
        return self.codes[code]

    def describe(self, name):
        value = next(value for value, item in self.codes.items() if item == name)
        return self.dll.sparrow_error_string(value).decode()

    @staticmethod
    def _status(status):
        return {"state": STATES[status.state] if status.state < len(STATES) else f"code {status.state}",
                "locked": bool(status.locked), "lol": bool(status.lol), "cal_done": bool(status.cal_done),
                "fail": bool(status.fail), "cause": CAUSES[status.cause & 3], "band": status.band,
                "pump_code": status.pump_code, "count": status.count, "lock_time_cycles": status.lock_time_cycles,
                "lock_time_ns": status.lock_time_ns}

    async def enable(self, fref_hz):
        return await self.call("sparrow_enable", ctypes.byref(self.handle), round(fref_hz))

    async def status(self):
        status = Status()
        code = await self.call("sparrow_status", ctypes.byref(self.handle), ctypes.byref(status))
        return code, self._status(status)

    async def wait_lock(self, timeout_us):
        status = Status()
        code = await self.call("sparrow_wait_lock", ctypes.byref(self.handle), timeout_us, ctypes.byref(status))
        return code, self._status(status)

    async def relock(self, full_search):
        return await self.call("sparrow_relock", ctypes.byref(self.handle), int(full_search))

    async def duty(self):
        duty = Duty()
        code = await self.call("sparrow_duty", ctypes.byref(self.handle), ctypes.byref(duty))
        return code, (duty.count0, duty.count90)

    async def disable(self):
        return await self.call("sparrow_disable", ctypes.byref(self.handle))


class Bench:
    """One DUT with its analog side, bus and record; the pieces that the cases and the entry points share.

    With a library the bring-up, status, relock and monitor calls go through the C library.
    """

    def __init__(self, dut, blocks, fref_hz, library=None, monitor=None, **options):
        self.dut = dut
        self.blocks = blocks
        self.fref_hz = fref_hz
        self.trace = []
        self.bus = Bus(dut, self.trace, cycle=lambda: len(self.analog.records) - self.release_cycle)
        self.analog = Analog(dut, event.Loop(blocks, fref_hz, **options), fref_hz, monitor)
        self.sparrow = None if library is None else Library(library, self.bus, self.cycles)
        self.release_s = None
        self.release_cycle = 0
        self.step_s = None
        dut.rst_n.value = 0
        dut.div16.value = 0
        dut.lock_ok.value = 0
        dut.duty_high.value = 0
        dut.clk.value = 0
        self.task = None

    async def start(self, reset_cycles=3):
        await Timer(1, unit="ns")
        self.task = cocotb.start_soon(self.analog.run())
        for _ in range(reset_cycles):
            await FallingEdge(self.dut.clk)
        self.dut.rst_n.value = 1
        self.release_s = cocotb.utils.get_sim_time("ps") * 1e-12
        self.release_cycle = len(self.records)

    @property
    def records(self):
        return self.analog.records

    @property
    def statuses(self):
        return [item["value"] for item in self.trace if item["op"] == "read" and item["register"] == "STATUS"]

    @property
    def library(self):
        if self.sparrow is None:
            raise CosimError("this bench has no C library")
        return self.sparrow

    @property
    def state(self):
        return STATES[_bit(self.dut.state)]

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk)

    async def enable(self, fref_hz=None):
        """Returns the library's code, or None without the library."""
        if self.sparrow is not None:
            return await self.sparrow.enable(fref_hz or self.fref_hz)
        await self.bus.write("PUMP_WAIT", pump_wait_cycles(fref_hz or self.fref_hz))
        await self.bus.write("CTRL", 1)
        return None

    async def status(self):
        if self.sparrow is not None:
            code, status = await self.sparrow.status()
            if code != "SPARROW_OK":
                raise CosimError(f"sparrow_status: {code}")
            return status
        value = await self.bus.read("STATUS")
        return {"state": STATES[value & 7] if (value & 7) < len(STATES) else f"code {value & 7}",
                "locked": bool(value >> 3 & 1), "lol": bool(value >> 4 & 1), "cal_done": bool(value >> 5 & 1),
                "fail": bool(value >> 6 & 1), "cause": CAUSES[value >> 8 & 3]}

    def timeout_us(self, cycles):
        return math.ceil(cycles / self.fref_hz * 1e6 - 1e-9)

    async def wait_lock(self, max_cycles):
        """Waits for lock or FAIL through the library; returns its code and the status."""
        return await self.library.wait_lock(self.timeout_us(max_cycles))

    async def relock(self, full_search=False):
        return await self.library.relock(full_search)

    async def wait_for(self, done, max_cycles, every=8):
        """Polls STATUS until done(status) or max_cycles reference cycles; returns the last status."""
        first = len(self.records)
        while True:
            status = await self.status()
            if done(status) or len(self.records) - first >= max_cycles:
                return status
            await self.cycles(every)

    async def run_until(self, done, max_cycles):
        """Runs without bus traffic until done(self) or max_cycles; returns True when done."""
        for _ in range(max_cycles):
            if done(self):
                return True
            await FallingEdge(self.dut.clk)
        return done(self)

    def lock_time_s(self, since_s):
        return lock_time_s(self.records, since_s)

    async def reference_step(self, factor):
        """From lock, clears lol, scales the reference period; returns the relock time and the last status."""
        await self.bus.write("STATUS", 1 << 4)
        await FallingEdge(self.dut.clk)
        step_s = (cocotb.utils.get_sim_time("ps") + self.analog.period_ps // 2) * 1e-12
        self.analog.period_ps = round(self.analog.period_ps * factor)
        await self.run_until(lambda item: item.state != "LOCKED", 200)
        await self.run_until(lambda item: item.state == "LOCKED", COLD_CYCLES)
        await self.cycles(AFTER_LOCK_CYCLES)
        self.step_s = step_s
        return lock_time_s(self.records, step_s), await self.status()

    async def bring_up(self, max_cycles=COLD_CYCLES):
        """Enable, wait for lock or FAIL, then hold lock a while; returns the figures of a cold start.

        Through the library the result holds the code of each call, and the status comes from
        sparrow_status, whose code must be SPARROW_OK.
        """
        codes = {}
        if self.sparrow is not None:
            codes["sparrow_enable"] = await self.sparrow.enable(self.fref_hz)
            codes["sparrow_wait_lock"], status = await self.wait_lock(max_cycles)
            if status["locked"]:
                await self.cycles(AFTER_LOCK_CYCLES)
            codes["sparrow_status"], status = await self.sparrow.status()
            band, count, lock_cycles = status["band"] | status["pump_code"] << 4, status["count"], status["lock_time_cycles"]
        else:
            await self.bus.write("BIAS_WAIT", 16)
            await self.enable()
            status = await self.wait_for(lambda item: item["locked"] or item["fail"], max_cycles)
            if status["locked"]:
                await self.cycles(AFTER_LOCK_CYCLES)
            band = await self.bus.read("BAND")
            count = await self.bus.read("COUNT")
            lock_cycles = await self.bus.read("LOCK_TIME")
            status = await self.status()
        lock_s = self.lock_time_s(self.release_s)
        search_end = first_state_at(self.records, "ACQUIRE", self.release_s)
        return {"fref_mhz": self.fref_hz / 1e6, "lock_us": None if lock_s is None else lock_s * 1e6,
                "locked": status["locked"], "state": status["state"], "cause": status["cause"],
                "band": band & 15, "pump_code": band >> 4 & 7, "count": count, "lock_time_cycles": lock_cycles,
                "search_us": None if search_end is None else (search_end - self.release_s) * 1e6,
                "cycles": len(self.records), "codes": codes, "trace": self.trace}


def _load_job():
    job = json.loads(pathlib.Path(os.environ["SPARROW_COSIM_JOB"]).read_text())
    return job, blocks_module.load(job["blocks"])


# ENTRY POINTS AS COCOTB TESTS
@cocotb.test()
async def cosim_cold_start(dut):
    job, blocks = _load_job()
    bench = Bench(dut, blocks, job["fref_hz"], **job.get("loop", {}))
    await bench.start()
    result = await bench.bring_up()
    pathlib.Path(job["result"]).write_text(json.dumps(result, indent=1))


@cocotb.test()
async def cosim_cold_starts(dut):
    job, blocks = _load_job()
    for start in job["starts"]:
        bench = Bench(dut, blocks, job["fref_hz"], **start["loop"])
        await bench.start()
        result = await bench.bring_up()
        bench.task.cancel()
        pathlib.Path(start["result"]).write_text(json.dumps(result, indent=1))
    pathlib.Path(job["result"]).write_text(json.dumps({"starts": len(job["starts"])}))


@cocotb.test()
async def cosim_bringup(dut):
    job, blocks = _load_job()
    bench = Bench(dut, blocks, job["fref_hz"], library=job["library"])
    await bench.start()
    result = await bench.bring_up()
    result["lock_time_us"] = result["lock_time_cycles"] / job["fref_hz"] * 1e6
    result["strings"] = {code: bench.sparrow.describe(code) for code in result["codes"].values()}
    pathlib.Path(job["result"]).write_text(json.dumps(result, indent=1))


@cocotb.test()
async def cosim_relock(dut):
    job, blocks = _load_job()
    bench = Bench(dut, blocks, job["fref_hz"])
    await bench.start()
    result = await bench.bring_up()
    if not result["locked"]:
        # Without lock there is no step to take; the caller reads "locked" and has no relock time.
        pathlib.Path(job["result"]).write_text(json.dumps(result, indent=1))
        return

    factor = step_factor(job["fref_hz"], blocks.n_div)
    relock_s, status = await bench.reference_step(factor)
    result.update({"relock_us": None if relock_s is None else relock_s * 1e6, "lol_flagged": status["lol"],
                   "relocked": status["locked"], "state_after_step": status["state"], "period_factor": factor,
                   "fvco_after_step_hz": bench.records[-1]["fvco_hz"], "trace": bench.trace})
    pathlib.Path(job["result"]).write_text(json.dumps(result, indent=1))
