"""Setup, hold, clock high and low times and input capacitance of the macro's pins, judged from short
whole-macro runs by what the macro does."""

import dataclasses
import math
from pathlib import Path

from . import decks, sequence
from .readout import CYCLE_END_NS, DOUT, MIDRAIL
from .waveform import read_table, value_at

NS = 1e-9
RAMP_NS = decks.EDGE_NS
ADDRESS = [f"a{bit}" for bit in range(4)]
DATA = [f"din{bit}" for bit in range(sequence.BITS)]
PINS = ["ce", "we", *ADDRESS, *DATA]

# Runs for setup and hold clock at 12 ns, 6 ns high and 6 ns low. The search checks both against the
# minimum high and low times that it finds at the same corner, so every access settles inside its cycle.
HALF_PERIOD_NS = 6.0
FIRST_EDGE_NS = 5.0
# inputs that a cycle does not test move this long after its edge
SAFE_NS = 3.0
# the clock searches hold the other phase at these lengths
LOW_FOR_HIGH_NS = 6.0
HIGH_FOR_LOW_NS = 8.0


class SearchError(RuntimeError):
    """A search that never brackets its figure, or a run that cannot be judged."""


def dout_bits(table, at, vdd):
    """dout's bits at a time: 0, 1, or None for a bit between the rails."""
    bits = []
    for name in DOUT:
        level = value_at(table.scale, table[name], at) / vdd
        bits.append(None if MIDRAIL[0] < level < MIDRAIL[1] else int(level >= 0.5))
    return bits


def word(bits):
    if any(bit is None for bit in bits):
        return None
    return sum(bit << index for index, bit in enumerate(bits))


def bit_of(value, index):
    return value >> index & 1


@dataclasses.dataclass
class Cycle:
    """One clock cycle: the inputs at its rising edge, and the pins that it moves near that edge.
    setup maps a pin to (offset, level before): the pin reaches its level `offset` ns before the edge.
    hold maps a pin to (offset, level after): the pin leaves its level `offset` ns after the edge."""

    levels: dict
    setup: dict = dataclasses.field(default_factory=dict)
    hold: dict = dataclasses.field(default_factory=dict)
    high_ns: float = HALF_PERIOD_NS
    low_ns: float = HALF_PERIOD_NS


def steady(ce, we, address, data):
    levels = {"ce": ce, "we": we} | {pin: bit_of(address, index) for index, pin in enumerate(ADDRESS)}
    return levels | {pin: bit_of(data, index) for index, pin in enumerate(DATA)}


@dataclasses.dataclass
class Run:
    kind: str
    cycles: list
    words: dict
    dout: int

    def edges(self):
        found, at = [], FIRST_EDGE_NS
        for cycle in self.cycles:
            found.append(at)
            at += cycle.high_ns + cycle.low_ns
        return found

    def ends(self):
        """The time at which each cycle is judged, 0.2 ns before the next rising edge."""
        return [edge + cycle.high_ns + cycle.low_ns - CYCLE_END_NS for edge, cycle in zip(self.edges(), self.cycles)]

    def stop_ns(self):
        return self.ends()[-1] + CYCLE_END_NS

    def clock(self):
        points = [(0.0, 0)]
        for edge, cycle in zip(self.edges(), self.cycles):
            if min(cycle.high_ns, cycle.low_ns) < 1.5 * RAMP_NS:
                raise SearchError(f"a clock phase of {min(cycle.high_ns, cycle.low_ns):.3f} ns is too short for its edges")
            fall = edge + cycle.high_ns
            points += [(edge - RAMP_NS / 2, 0), (edge + RAMP_NS / 2, 1), (fall - RAMP_NS / 2, 1), (fall + RAMP_NS / 2, 0)]
        return points

    def wave(self, pin):
        """A pin's source: the steady level of each cycle from SAFE_NS after the edge before, and the
        setup and hold moves around each edge. Every move is a ramp centred on its time."""
        edges = self.edges()
        first = self.cycles[0]
        level = first.setup[pin][1] if pin in first.setup else first.levels[pin]
        moves = []
        for index, (edge, cycle) in enumerate(zip(edges, self.cycles)):
            if index:
                moves.append((edges[index - 1] + SAFE_NS, cycle.setup[pin][1] if pin in cycle.setup else cycle.levels[pin]))
            if pin in cycle.setup:
                moves.append((edge - cycle.setup[pin][0], cycle.levels[pin]))
            if pin in cycle.hold:
                moves.append((edge + cycle.hold[pin][0], cycle.hold[pin][1]))
        points, last = [(0.0, level)], 0.0
        for at, new in moves:
            if at < last + RAMP_NS:
                raise SearchError(f"{pin}: a move at {at:.3f} ns comes within one edge of the one before, at {last:.3f} ns")
            if new != level:
                points += [(at - RAMP_NS / 2, level), (at + RAMP_NS / 2, new)]
                level = new
            last = at
        return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4f}n {'{vdd}' if level else 0}" for time, level in points) + ")"


def deck(run, macro, step_ns):
    """A whole-macro deck for a run; the table run.dat holds clk, vdd and dout."""
    lines = [f"mekta user timing, {run.kind}", "* written by timing/search.py through mekta/usertiming.py", "",
             ".options klu", f".include {macro}", "", "* supply", "vsupply vdd 0 {vdd}", "vground vss 0 0", "",
             "* clock and inputs through 1 kohm", f"vclk clk_drive 0 {pwl(run.clock())}", "rclk clk_drive clk 1k"]
    for pin in PINS:
        lines += [f"v{pin} {pin}_drive 0 {pwl(run.wave(pin))}", f"r{pin} {pin}_drive {pin} 1k"]
    lines += ["", "xmacro " + " ".join(decks.PORTS) + " mekta", "", "* output loads"]
    lines += [f"cload{bit} dout{bit} 0 10f" for bit in range(sequence.BITS)]
    lines += ["", "* cells and output latches set before the first cycle", *decks.initial_conditions(run.words),
              *decks.output_conditions(run.dout), "", ".save clk vdd " + " ".join(f"v({name})" for name in DOUT), "",
              ".control", "set wr_singlescale", "set wr_vecnames", f"tran 1n {run.stop_ns():.4f}n 0 {step_ns:g}n",
              "wrdata run.dat clk vdd " + " ".join(DOUT), ".endc", ".end", ""]
    return "\n".join(lines)


def cycle_words(table, run, vdd):
    """dout's bits at the end of each cycle of a run."""
    return [dout_bits(table, at * NS, vdd) for at in run.ends()]


# runs and their verdicts

def codes():
    """Every word holds its address in both nibbles, so dout names the word that was read."""
    return {address: address * 0x11 for address in range(sequence.WORDS)}


def address_run(setup, hold):
    """Reads of words 15 and 0 with every address pin moving near the edge, both ways."""
    ones, zeros = 0xF, 0x0
    cycles = [Cycle(steady(1, 0, ones, 0), setup={pin: (setup[pin], 0) for pin in ADDRESS}),
              Cycle(steady(1, 0, ones, 0), hold={pin: (hold[pin], 0) for pin in ADDRESS}),
              Cycle(steady(1, 0, zeros, 0), setup={pin: (setup[pin], 1) for pin in ADDRESS}),
              Cycle(steady(1, 0, zeros, 0), hold={pin: (hold[pin], 1) for pin in ADDRESS})]
    return Run("address", cycles, codes(), 0x66)


def address_verdict(found):
    """{pin: (setup passed, hold passed)} from the words at the ends of an address run."""
    def latched(bits):
        value = word(bits)
        return None if value is None or value >> 4 != value & 0xF else value & 0xF

    read = [latched(bits) for bits in found]

    def matches(cycle, index, wanted):
        return read[cycle] is not None and bit_of(read[cycle], index) == wanted

    return {pin: (matches(0, index, 1) and matches(2, index, 0), matches(1, index, 1) and matches(3, index, 0))
            for index, pin in enumerate(ADDRESS)}


def enable_run(setup, hold):
    """ce rising and falling near the edges of reads; dout shows whether each read took place."""
    cycles = [Cycle(steady(1, 0, 5, 0), setup={"ce": (setup, 0)}),
              Cycle(steady(1, 0, 10, 0), hold={"ce": (hold, 0)}),
              Cycle(steady(0, 0, 6, 0), setup={"ce": (setup, 1)}),
              Cycle(steady(0, 0, 9, 0), hold={"ce": (hold, 1)})]
    return Run("ce", cycles, codes(), 0x33)


def enable_verdict(found):
    words = [word(bits) for bits in found]
    setup = words[0] == 0x55 and words[1] is not None and words[2] == words[1] and words[2] != 0x66
    hold = words[1] == 0xAA and words[2] is not None and words[3] == words[2] and words[3] != 0x99
    return {"ce": (setup, hold)}


def write_enable_run(setup, hold):
    """we moving near the edges: a write that must not read, a read that must not write, and read backs."""
    cycles = [Cycle(steady(1, 1, 2, 0xDD), setup={"we": (setup, 0)}),
              Cycle(steady(1, 0, 2, 0xDD)),
              Cycle(steady(1, 0, 4, 0xBB), setup={"we": (setup, 1)}),
              Cycle(steady(1, 1, 7, 0x88), hold={"we": (hold, 0)}),
              Cycle(steady(1, 0, 7, 0x88)),
              Cycle(steady(1, 0, 12, 0x33), hold={"we": (hold, 1)})]
    return Run("we", cycles, codes(), 0x11)


def write_enable_verdict(found):
    words = [word(bits) for bits in found]
    setup = words[0] == 0x11 and words[1] == 0xDD and words[2] == 0x44
    hold = words[2] is not None and words[3] == words[2] and words[4] == 0x88 and words[5] == 0xCC
    return {"we": (setup, hold)}


DATA_WORDS = {4: 0x55, 11: 0xAA, 7: 0x55, 8: 0xAA}


def data_run(setup, hold):
    """Writes of 0x55 and 0xAA with each data pin at its own offset, every bit moving both ways, then
    the four words read back. setup and hold are lists, one offset a data pin."""
    def moves(offsets, other):
        return {pin: (offsets[index], bit_of(other, index)) for index, pin in enumerate(DATA)}

    cycles = [Cycle(steady(1, 1, 4, 0x55), setup=moves(setup, 0xAA)),
              Cycle(steady(1, 1, 11, 0xAA), setup=moves(setup, 0x55)),
              Cycle(steady(1, 1, 7, 0x55), hold=moves(hold, 0xAA)),
              Cycle(steady(1, 1, 8, 0xAA), hold=moves(hold, 0x55))]
    cycles += [Cycle(steady(1, 0, address, 0x55)) for address in DATA_WORDS]
    words = codes() | {address: value ^ 0xFF for address, value in DATA_WORDS.items()}
    return Run("din", cycles, words, 0x00)


def data_verdict(found):
    """[(setup passed, hold passed)] for each data pin, from the read backs."""
    back = found[4:8]
    wanted = list(DATA_WORDS.values())

    def right(reads, index):
        return all(back[read][index] == bit_of(wanted[read], index) for read in reads)

    return [(right((0, 1), index), right((2, 3), index)) for index in range(sequence.BITS)]


def clock_run(high_ns, low_ns):
    """A write, a read of it and a read of another word, with the clock phases given."""
    cycles = [Cycle(steady(1, 1, 3, 0xCC), high_ns=high_ns, low_ns=low_ns),
              Cycle(steady(1, 0, 3, 0xCC), high_ns=high_ns, low_ns=low_ns),
              Cycle(steady(1, 0, 5, 0xCC), high_ns=high_ns, low_ns=low_ns)]
    return Run("clock", cycles, codes(), 0x33)


def clock_verdict(found):
    return [word(bits) for bits in found] == [0x33, 0xCC, 0x55]


# searches

class Search:
    def result(self):
        if not self.done():
            raise SearchError(f"{self.name}: the bracket {self.failing:.4f} to {self.passing:.4f} is still wider than {self.resolution}")
        if not (self.passed and self.failed):
            side = "failed" if self.failed else "passed"
            raise SearchError(f"{self.name}: every run {side}, so the search never bracketed its figure")
        return self.passing


class Bisection(Search):
    """Halves [failing, passing] until it is no wider than the resolution; the figure is the passing end.
    Either end may be the larger. A search that never saw a pass or never saw a fail has not bracketed
    its figure and fails."""

    def __init__(self, name, failing, passing, resolution):
        if resolution <= 0 or failing == passing:
            raise ValueError(f"{name}: empty search")
        self.name, self.failing, self.passing, self.resolution = name, failing, passing, resolution
        self.passed = self.failed = False

    def runs(self):
        return max(1, math.ceil(math.log2(abs(self.passing - self.failing) / self.resolution)))

    def done(self):
        return abs(self.passing - self.failing) <= self.resolution * (1 + 1e-9)

    def probe(self):
        return (self.failing + self.passing) / 2

    def record(self, at, passed):
        if passed:
            self.passing, self.passed = at, True
        else:
            self.failing, self.failed = at, True


class Sweep(Search):
    """A search over alike channels that try several offsets in one run: each round spreads them evenly
    inside (failing, passing), in an order rotated from round to round, and keeps the lowest offset above
    which every offset passed. It assumes, like the bisection, that larger offsets pass."""

    def __init__(self, name, failing, passing, channels, resolution):
        if not failing < passing or channels < 1 or resolution <= 0:
            raise ValueError(f"{name}: empty search")
        self.name, self.failing, self.passing = name, failing, passing
        self.channels, self.resolution = channels, resolution
        self.passed = self.failed = False
        self.round = 0

    def runs(self):
        return max(1, math.ceil(math.log((self.passing - self.failing) / self.resolution) / math.log(self.channels + 1)))

    def done(self):
        return self.passing - self.failing <= self.resolution * (1 + 1e-9)

    def probe(self):
        width = self.passing - self.failing
        points = [self.failing + width * (index + 1) / (self.channels + 1) for index in range(self.channels)]
        shift = self.round % self.channels
        return points[shift:] + points[:shift]

    def record(self, offsets, passed):
        self.round += 1
        self.passed |= any(passed)
        self.failed |= not all(passed)
        tried = sorted(zip(offsets, passed))
        passing = self.passing
        for at, good in reversed(tried):
            if not good:
                break
            passing = at
        failing = max([at for at, good in tried if not good and at < passing], default=self.failing)
        self.passing, self.failing = passing, failing


# input capacitance

CAPACITANCE_HZ = 1e8


def capacitance_deck(macro, vdd, pins=PINS):
    """An AC deck that meters each pin, with the macro idle (clk low, every input driven through
    1 kohm), once with the pin low and once high. The drive's resistance is real, so the imaginary part
    of the pin's admittance is its capacitance alone."""
    lines = ["mekta input capacitance", "* written by timing/search.py through mekta/usertiming.py", "",
             f".include {macro}", "", "vsupply vdd 0 {vdd}", "vground vss 0 0", "vclk clk_drive 0 dc 0", "rclk clk_drive clk 1k"]
    for pin in PINS:
        lines += [f"v{pin} {pin}_drive 0 dc 0", f"r{pin} {pin}_drive {pin} 1k", f"i{pin} 0 {pin} dc 0 ac 0"]
    lines += ["", "xmacro " + " ".join(decks.PORTS) + " mekta"]
    lines += [f"cload{bit} dout{bit} 0 10f" for bit in range(sequence.BITS)]
    lines += ["", ".control"]
    for pin in pins:
        for name, level in (("low", 0), ("high", vdd)):
            lines += [f"alter v{pin} dc = {level}", f"alter @i{pin}[acmag] = 1", f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
                      f"let c_{pin}_{name} = imag(1 / v({pin})) / (2 * pi * {CAPACITANCE_HZ:g})", f"print c_{pin}_{name}",
                      f"alter @i{pin}[acmag] = 0", f"alter v{pin} dc = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pin_capacitance(found, pin):
    """The larger of a pin's two printed capacitances, in fF."""
    values = []
    for name in ("low", "high"):
        key = f"c_{pin}_{name}"
        if not found.get(key):
            raise SearchError(f"the capacitance run printed no {key}")
        value = found[key][-1] * 1e15
        if not 0.1 < value < 1000:
            raise SearchError(f"{key} reads {value:.4g} fF")
        values.append(value)
    return max(values)


def read_run(folder, run):
    """The table of a run, which must reach the run's end."""
    return read_table(Path(folder) / "run.dat", ["clk", "vdd", *DOUT], until=run.stop_ns() * NS)
