"""cocotb cases of the logic, closed around the acquisition model, and the reset test."""

import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer
from cocotb.types import LogicArray

from cases import CASES, PRESCALER_START
from waira.acquisition import Controls, Plant, Ports, load_curves
from waira.prbs import prbs7, prbs31

# register map
CONTROL, STATUS, ERRORS_LOW, ERRORS_HIGH = 0x0, 0x1, 0x2, 0x3
COARSE_UP, COARSE_DOWN, FINE_UP, FINE_DOWN, ACQUISITION = 0x4, 0x5, 0x6, 0x7, 0x8
PRESET, SEARCH, FREQUENCY, PHASE, LOCKED, FAILED = range(6)
NO_DATA, NO_FREQUENCY, NO_PHASE = 1, 2, 3
CAUSES = {NO_DATA: "no data", NO_FREQUENCY: "no frequency lock", NO_PHASE: "no phase lock"}
PRBS31_MODE = 2

# run lengths in clk_logic cycles; the slowest failure path (every time-out) takes 5864
RESET_CYCLES = 4
MAX_CYCLES = 6400
HOLD_CYCLES = 384
FREQUENCY_TIMEOUT = 1568
PHASE_WINDOW = 776
ACQUISITION_LIMIT_US = 25.0
RAMP_K = 165.0
RAMP_K_PER_US = -0.5
RAMP_CYCLES = 48000

ROOT = Path(__file__).resolve().parents[2]
OUTPUTS = ("read_data", "word", "band", "fd_en", "pd_en", "vf_preset", "fd_trim_up", "fd_trim_dn", "lock", "failure")
SEED = 7


def record(entry):
    with open(os.environ["LOGIC_RESULTS"], "a") as results:
        results.write(json.dumps(entry) + "\n")


def events(plant):
    state = plant.state()
    return state["events_up"] + state["events_dn"]


class Bench:
    """One clk_logic cycle at a time: the plant steps on the controls that the last edge set."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.address = STATUS
        self.write_data = 0
        self.write_enable = 0
        self.pending_word = 0
        self.cycles = 0
        self.ports = None

    def start(self):
        dut = self.dut
        dut.clk_logic.value = 0
        dut.clk_word.value = 0
        dut.rst_n.value = 0
        dut.data.value = 0
        for name in ("fd_up_c", "fd_dn_c", "fd_up_f", "fd_dn_f"):
            getattr(dut, name).value = 0
        dut.vi_low.value = 0
        dut.vi_high.value = 0
        dut.address.value = STATUS
        dut.write_data.value = 0
        dut.write_enable.value = 0

    def controls(self):
        dut = self.dut
        return Controls(band=int(dut.band.value), fd_en=int(dut.fd_en.value), pd_en=int(dut.pd_en.value),
                        vf_preset=int(dut.vf_preset.value), fd_trim_up=int(dut.fd_trim_up.value),
                        fd_trim_dn=int(dut.fd_trim_dn.value))

    async def step(self):
        dut = self.dut
        dut.clk_logic.value = 1
        dut.clk_word.value = 1
        period = self.ports.clk_logic_ns if self.ports else 8.0
        total = max(8, round(1000 * period))
        quarter = total // 4
        await Timer(quarter, unit="ps")

        dut.clk_word.value = 0
        self.ports = ports = self.plant.cycle(self.controls())
        dut.fd_up_c.value = ports.fd_up_c
        dut.fd_dn_c.value = ports.fd_dn_c
        dut.fd_up_f.value = ports.fd_up_f
        dut.fd_dn_f.value = ports.fd_dn_f
        dut.vi_low.value = ports.vi_low
        dut.vi_high.value = ports.vi_high
        dut.data.value = self.pending_word
        dut.address.value = self.address
        dut.write_data.value = self.write_data
        dut.write_enable.value = self.write_enable
        await Timer(quarter, unit="ps")

        # words[0] is captured on the clk_word edge that meets the next clk_logic edge
        dut.clk_word.value = 1
        dut.clk_logic.value = 0
        await Timer(quarter, unit="ps")
        dut.clk_word.value = 0
        dut.data.value = ports.words[0]
        self.pending_word = ports.words[1]
        await Timer(total - 3 * quarter, unit="ps")
        self.cycles += 1

    async def write(self, address, value):
        self.address, self.write_data, self.write_enable = address, value, 1
        await self.step()
        self.address, self.write_data, self.write_enable = STATUS, 0, 0

    async def read(self, address):
        # the bus is registered at the port, so read_data follows the address by two edges
        self.address = address
        await self.step()
        await self.step()
        await self.step()
        value = int(self.dut.read_data.value)
        self.address = STATUS
        return value

    def status(self, value=None):
        value = int(self.dut.read_data.value) if value is None else value
        return {"state": value & 7, "lock": value >> 3 & 1, "failure": value >> 4 & 1, "cause": value >> 5 & 3,
                "band": value >> 7 & 7, "synced": value >> 10 & 1, "slip": value >> 11 & 1}


class WordSource:
    """Stands in for the model in the checker case: no events, a known word stream, 8 ns cycles."""

    def __init__(self):
        self.words = []
        self.position = 0

    def feed(self, bits):
        self.words = [sum(bit << index for index, bit in enumerate(bits[start:start + 64]))
                      for start in range(0, len(bits) - 63, 64)]
        self.position = 0

    def cycle(self, controls):
        pair = tuple(self.words[self.position + index] if self.position + index < len(self.words) else 0
                     for index in range(2))
        self.position += 2
        return Ports(fd_up_c=0, fd_dn_c=0, fd_up_f=0, fd_dn_f=0, vi_low=0, vi_high=0, words=pair,
                     clk_logic_ns=8.0)

    def state(self):
        return {"time_us": 0.008 * self.position / 2}


async def checker(bench, name, expected, finding):
    """Known streams with a known number of flipped bits, in both modes, the wrong mode and with the checker off."""
    dut, source = bench.dut, bench.plant
    bench.start()
    for _ in range(RESET_CYCLES):
        await bench.step()
    dut.rst_n.value = 1
    for _ in range(RESET_CYCLES):
        await bench.step()
    findings = []

    async def errors():
        return await bench.read(ERRORS_LOW) | await bench.read(ERRORS_HIGH) << 16

    for mode, generate, flips in ((1, prbs7, (0b1011, 1 << 63)), (2, prbs31, (0b11, 0b111 << 40))):
        source.feed(generate(64 * 600, 0x5A if mode == 1 else 0x2468ACE1))
        await bench.write(CONTROL, mode << 2)
        for _ in range(24):
            await bench.step()
        synced = bench.status(await bench.read(STATUS))["synced"]
        await bench.write(CONTROL, mode << 2 | 2)
        await bench.step()
        clean = await errors()
        source.words[source.position + 20] ^= flips[0]
        source.words[source.position + 61] ^= flips[1]
        for _ in range(48):
            await bench.step()
        counted = await errors()
        wanted = sum(bin(flip).count("1") for flip in flips)
        findings.append((f"PRBS{7 if mode == 1 else 31}", synced, clean, counted, wanted))

    # PRBS31 data with the PRBS7 mode never synchronises, and an idle checker counts nothing
    source.feed(prbs31(64 * 600, 0x1357))
    await bench.write(CONTROL, 1 << 2)
    for _ in range(48):
        await bench.step()
    wrong_mode = bench.status(await bench.read(STATUS))["synced"]
    before = await errors()
    await bench.write(CONTROL, 0)
    for _ in range(48):
        await bench.step()
    idle = await errors() - before

    passed = all(synced and clean == 0 and counted == wanted for _, synced, clean, counted, wanted in findings)
    passed = passed and not wrong_mode and idle == 0
    detail = ", ".join(f"{label} {'synced' if synced else 'not synced'} with {clean} errors, then {counted} "
                       f"for {wanted} flipped bits" for label, synced, clean, counted, wanted in findings)
    detail += f", PRBS31 in PRBS7 mode {'synced' if wrong_mode else 'not synced'}, {idle} counted while off"
    record({"case": name, "corner": "none", "finding": finding, "expected": expected,
            "outcome": "errors counted" if passed else "errors miscounted", "passed": bool(passed),
            "lock_cycles": None, "lock_us": None, "rtl_cycles": None, "cycles": bench.cycles,
            "us": source.state()["time_us"], "detail": detail})


def plant_options(curves, options):
    options = dict(options)
    vf = options.get("vf")
    if vf == "low":
        options["vf"] = curves.vf_low_v
    elif vf == "high":
        options["vf"] = curves.vf_high_v
    elif isinstance(vf, tuple):
        options["vf"] = curves.vf_for(*vf)
    return options


async def acquire(bench, name, corner, settings, expected, finding):
    dut = bench.dut
    bench.start()
    for _ in range(RESET_CYCLES):
        await bench.step()
    dut.rst_n.value = 1
    released = bench.plant.state()
    await bench.step()
    control = PRBS31_MODE << 2
    if "band" in settings:
        control |= 1 << 4 | settings["band"] << 5
        await bench.write(CONTROL, control | 1)
    start_us = bench.plant.state()["time_us"]
    start_cycle = bench.cycles

    # acquisition, bounded by a cycle count
    phase_events = None
    lock_cycle = lock_us = None
    frequency_entry = frequency_exit = None
    while bench.cycles - start_cycle < MAX_CYCLES:
        await bench.step()
        status = bench.status()
        if status["state"] == FREQUENCY and frequency_entry is None:
            frequency_entry = bench.cycles
        if status["state"] == PHASE and frequency_exit is None:
            frequency_exit = bench.cycles
            phase_events = events(bench.plant)
        if int(dut.lock.value) and lock_cycle is None:
            lock_cycle = bench.cycles - start_cycle
            lock_us = bench.plant.state()["time_us"] - start_us
            break
        if int(dut.failure.value):
            break
    failed = bool(int(dut.failure.value))
    phase_rate = None
    if phase_events is not None:
        phase_cycles = bench.cycles - frequency_exit
        phase_rate = (events(bench.plant) - phase_events) * PHASE_WINDOW / max(phase_cycles, 1)

    # after lock: checker, and the ramp case's drift
    slips_at_lock = bench.plant.state()["slips"]
    lost = False
    extra = ""
    if lock_cycle is not None:
        await bench.write(CONTROL, control | 2)
        if settings.get("ramp"):
            for attribute in ("temperature_ramp_k_per_us", "ramp_limit_k"):
                if not hasattr(bench.plant, attribute):
                    raise AttributeError(f"the plant has no {attribute}")
            bench.plant.temperature_ramp_k_per_us = RAMP_K_PER_US
            bench.plant.ramp_limit_k = RAMP_K
            for _ in range(RAMP_CYCLES):
                await bench.step()
                if not int(dut.lock.value):
                    lost = True
                state = bench.plant.state()
                if state["slips"] != slips_at_lock or abs(state["temperature_k"]) >= RAMP_K:
                    break
            extra = (f", ramp stopped at {bench.plant.state()['temperature_k']:.1f} K with vf "
                     f"{bench.plant.state()['vf']:.3f} V (travel {bench.plant.curves.vf_low_v:.2f} to "
                     f"{bench.plant.curves.vf_high_v:.2f} V)")
        else:
            for _ in range(HOLD_CYCLES):
                await bench.step()
                if not int(dut.lock.value):
                    lost = True

    errors = await bench.read(ERRORS_LOW) | await bench.read(ERRORS_HIGH) << 16
    rtl_cycles = await bench.read(ACQUISITION)
    coarse = (await bench.read(COARSE_UP), await bench.read(COARSE_DOWN))
    status = bench.status(await bench.read(STATUS))
    state = bench.plant.state()
    slips = state["slips"] - slips_at_lock

    # judge against the case's own expected outcome
    locked = lock_cycle is not None
    if expected == "lock":
        passed = locked and lock_us <= ACQUISITION_LIMIT_US and not lost and status["synced"] and errors == 0
    elif expected == "no lock":
        passed = not locked
    elif expected == "failure":
        passed = failed and not locked and status["cause"] == NO_DATA
    elif expected == "failure with status":
        passed = (failed and not locked and status["failure"] and status["cause"] == NO_FREQUENCY
                  and status["band"] == settings["band"])
    elif expected == "frequency lock":
        passed = (frequency_entry is not None and frequency_exit is not None
                  and frequency_exit - frequency_entry <= FREQUENCY_TIMEOUT)
    elif expected == "counts":
        # a stray start code counts nothing until the counter is back on its cycle, hence the tolerance
        ticks = [(phase + state[key]) // 32 - (phase + released[key]) // 32
                 for phase, key in zip(PRESCALER_START, ("events_up", "events_dn"))]
        passed = locked and not lost and all(abs(seen - want) <= 4 for seen, want in zip(coarse, ticks))
        extra = f", coarse totals {coarse[0]} and {coarse[1]} against {ticks[0]} and {ticks[1]} ticks"
    elif expected == "no slip":
        passed = locked and slips == 0 and not lost and not status["slip"]
    else:
        raise ValueError(f"unknown outcome {expected}")

    if locked:
        outcome = "lock"
    elif failed:
        outcome = "failure, " + CAUSES.get(status["cause"], f"cause {status['cause']}")
    else:
        outcome = "no lock, no failure"
    detail = f"band {status['band']}, vco {state['vco_ghz']:.4f} GHz"
    if phase_rate is not None:
        detail += f", {phase_rate:.0f} events a phase window"
    if locked:
        detail += f", slips after lock {slips}, checker {'synced' if status['synced'] else 'not synced'}"
        detail += f" with {errors} errors"
    detail += extra
    cycles = lock_cycle if locked else bench.cycles - start_cycle
    record({"case": name, "corner": corner, "finding": finding, "expected": expected, "outcome": outcome,
            "passed": bool(passed), "lock_cycles": lock_cycle, "lock_us": lock_us, "rtl_cycles": rtl_cycles,
            "cycles": cycles, "us": state["time_us"] - start_us, "detail": detail})


def make_case(name, corner, options, settings, expected, finding):
    async def case(dut):
        if settings.get("checker"):
            await checker(Bench(dut, WordSource()), name, expected, finding)
            return
        curves = load_curves(ROOT / settings["curves"] if "curves" in settings else corner)
        if curves.corner != corner:
            raise ValueError(f"{name}: curve file of corner {curves.corner}, case at {corner}")
        plant = Plant(curves, seed=SEED, pattern="prbs31", **plant_options(curves, options))
        await acquire(Bench(dut, plant), name, corner, settings, expected, finding)
    case.__name__ = case.__qualname__ = name
    return cocotb.test()(case)


for case_name, *case_rest in CASES:
    globals()[case_name] = make_case(case_name, *case_rest)


@cocotb.test()
async def reset_unknowns(dut):
    """Unknown inputs wherever the design must tolerate them, and every output bit checked each clk_logic cycle."""
    unknown = {name: set() for name in OUTPUTS}
    samples = 0

    def unknown_inputs(everything):
        names = ["fd_up_c", "fd_dn_c", "fd_up_f", "fd_dn_f", "vi_low", "vi_high", "write_data"]
        if everything:
            names += ["data", "address", "write_enable"]
        for name in names:
            handle = getattr(dut, name)
            handle.value = LogicArray("X" * len(handle))

    async def cycle(check, data=0, address=STATUS):
        nonlocal samples
        dut.clk_logic.value = 1
        dut.clk_word.value = 1
        await Timer(2, unit="ns")
        if check:
            samples += 1
            for name in OUTPUTS:
                text = str(getattr(dut, name).value)
                unknown[name].update(index for index, bit in enumerate(reversed(text)) if bit not in "01")
        dut.clk_word.value = 0
        await Timer(2, unit="ns")
        dut.clk_word.value = 1
        dut.clk_logic.value = 0
        await Timer(2, unit="ns")
        dut.clk_word.value = 0
        if dut.rst_n.value == 1 and str(dut.address.value).count("X") == 0:
            dut.data.value = data
            dut.address.value = address
        await Timer(2, unit="ns")

    async def random_reads(count):
        for index in range(count):
            await cycle(check=True, data=int(generator.integers(0, 1 << 63)), address=index % 16)

    # reset asserted at time zero, every other input unknown
    dut.clk_logic.value = 0
    dut.clk_word.value = 0
    dut.rst_n.value = 0
    unknown_inputs(True)
    await Timer(1, unit="ns")
    await cycle(check=False)
    for _ in range(15):
        await cycle(check=True)

    # released with the bus and data known, the counts and vi flags still unknown
    dut.data.value = 0
    dut.address.value = STATUS
    dut.write_enable.value = 0
    dut.rst_n.value = 1
    generator = np.random.default_rng(SEED)
    await random_reads(64)

    # valid Johnson codes and flags, then reset asserted between edges
    for name in ("fd_up_c", "fd_dn_c", "fd_up_f", "fd_dn_f"):
        getattr(dut, name).value = 0b0011
    dut.vi_low.value = 0
    dut.vi_high.value = 0
    dut.write_data.value = 0
    await random_reads(64)
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    unknown_inputs(False)
    await Timer(3, unit="ns")
    await cycle(check=False)
    for _ in range(8):
        await cycle(check=True)
    dut.rst_n.value = 1
    await random_reads(64)

    bits = sum(len(getattr(dut, name)) for name in OUTPUTS)
    count = sum(len(indices) for indices in unknown.values())
    record({"reset_unknowns": count, "bits": bits, "samples": samples,
            "unknown": {name: sorted(indices) for name, indices in unknown.items() if indices}})
