"""Cycle sequences of the whole-macro benches, and the read data that each cycle must leave on dout."""

import dataclasses

WORDS = 16
BITS = 8
PERIOD_NS = 20.0
FIRST_EDGE_NS = 10.0
INPUT_DELAY_NS = 1.0


@dataclasses.dataclass(frozen=True)
class Cycle:
    ce: int
    we: int
    address: int
    data: int = 0

    @property
    def is_read(self):
        return bool(self.ce and not self.we)

    @property
    def is_write(self):
        return bool(self.ce and self.we)


def read(address):
    return Cycle(1, 0, address)


def write(address, data):
    return Cycle(1, 1, address, data)


def idle(we=0, address=0, data=0):
    return Cycle(0, we, address, data)


def checkerboard(address):
    return 0x55 if address % 2 == 0 else 0xAA


def checkerboard_words():
    return {address: checkerboard(address) for address in range(WORDS)}


def pattern_cycles():
    """Checkerboard into every word and back, then its inverse in the first and last words."""
    cycles = [write(address, checkerboard(address)) for address in range(WORDS)]
    # a disabled write must change nothing
    cycles.append(idle(we=1, address=5, data=checkerboard(5) ^ 0xFF))
    cycles += [read(address) for address in range(8)]
    cycles.append(idle(we=0, address=9))
    cycles += [read(address) for address in range(8, WORDS)]
    cycles += [write(0, checkerboard(0) ^ 0xFF), write(WORDS - 1, checkerboard(WORDS - 1) ^ 0xFF)]
    cycles += [read(0), read(WORDS - 1)]
    return cycles


# Each measured read follows a write of the opposite data to its columns, and changes every bit of dout.
READ_START = {0: 0x55, WORDS - 1: 0xAA}


def read_cycles():
    return [read(WORDS - 1), write(WORDS - 1, 0xAA), read(0), write(0, 0x55), read(WORDS - 1),
            write(WORDS - 1, 0x55), write(0, 0xAA), read(WORDS - 1)]


def monte_carlo_cycles():
    """Two reads of words that differ in every bit, with no write, for mismatch samples of the whole macro."""
    return [read(0), read(WORDS - 1)]


# dout starts as the complement of the first word read, so that every bit of both reads must change
MONTE_CARLO_DOUT = checkerboard(0) ^ 0xFF


def standby_cycles():
    """Writes and a read, after which the clock stops low."""
    return [write(0, 0x55), write(WORDS - 1, 0xAA), read(0)]


def restore_cycles():
    """Unlike data into word 0 and a read of word 15, then unlike data into word 15 and a read of word 2, so
    that every column is read right after a write in each direction, and both reads change every bit of dout."""
    return [write(0, checkerboard(0) ^ 0xFF), read(WORDS - 1), write(WORDS - 1, checkerboard(WORDS - 1) ^ 0xFF), read(2)]


# dout starts as the complement of the first read's word
RESTORE_DOUT = checkerboard(WORDS - 1) ^ 0xFF


def restore_timing(cycles, high_ns, low_ns):
    """(rising edge, high time) in ns of each cycle: a write is held high for high_ns and followed by low_ns
    low, a read keeps the 50 MHz phases."""
    timing, edge = [], FIRST_EDGE_NS
    for cycle in cycles:
        high, low = (high_ns, low_ns) if cycle.is_write else (PERIOD_NS / 2, PERIOD_NS / 2)
        timing.append((edge, high))
        edge += high + low
    return timing


def measured_reads(cycles):
    """Indices of the reads that the read bench measures: every read after the first."""
    reads = [index for index, cycle in enumerate(cycles) if cycle.is_read]
    return reads[1:]


def expected(cycles, start=None):
    """dout after each cycle (None until the first read); start holds words set before the first cycle."""
    memory = dict(start or {})
    dout, found = None, []
    for cycle in cycles:
        if cycle.is_write:
            memory[cycle.address] = cycle.data
        elif cycle.is_read:
            if cycle.address not in memory:
                raise ValueError(f"word {cycle.address} is read before it is written or set")
            dout = memory[cycle.address]
        found.append(dout)
    return found


def edge_ns(index):
    """The rising clock edge that starts cycle index."""
    return FIRST_EDGE_NS + index * PERIOD_NS


def end_ns(cycles):
    return edge_ns(len(cycles))
