"""Cycle plans of the macro benches, shared by the deck writer and the measurements."""

from dataclasses import dataclass

PERIOD = 10e-9
FIRST_EDGE = 10e-9
SETUP = 3e-9
EDGE = 50e-12
BITS = 8
WORDS = 32


@dataclass(frozen=True)
class Cycle:
    """Bench inputs for one rising clock edge."""
    cen: int = 0
    we: int = 0
    addr: int = 0
    din: int = 0
    rst_n: int = 1


def edge_time(k):
    return FIRST_EDGE + k * PERIOD


def row(addr):
    return addr >> 1


def checkerboard(addr, inverse=False):
    """Word that puts the physical checkerboard (row + column) mod 2 into the array."""
    value = (row(addr) + (addr & 1)) % 2 ^ int(inverse)
    return 0xFF if value else 0x00


# Access bench
#
# The far cell (row 15, bit 7, column 14) is set to 0, then written to 1 and later back to 0;
# both writes are timed. Row 15 is written just before row 0 is read. Reads at edges 4 to 7
# alternate rows 0 and 15 so that every bit toggles both ways.
ACCESS = [
    Cycle(cen=1, we=1, addr=0, din=0x00),
    Cycle(cen=1, we=1, addr=30, din=0x00),
    Cycle(cen=1, we=1, addr=30, din=0xFF),
    Cycle(cen=1, we=0, addr=0),
    Cycle(cen=1, we=0, addr=30),
    Cycle(cen=1, we=0, addr=0),
    Cycle(cen=1, we=0, addr=30),
    Cycle(cen=1, we=0, addr=0),
    Cycle(cen=1, we=1, addr=30, din=0x00),
    Cycle(cen=1, we=0, addr=30),
]
ACCESS_WRITES = [(2, "q", "q_b"), (8, "q_b", "q")]
ACCESS_FAR_CELL = "xmacro.xarray.xcell_r15_c14"
ACCESS_FAR_WORDLINE = "xmacro.wl15"
ACCESS_TIMED_READS = [4, 5, 6, 7]

# A 4-sigma-weak cell in row 0 of column 14 (bit 7): both pass gates sit 106 mV high, which gives
# the mean read current less four sigma at sf_cold (39.5 uA mean and 2.63 uA sigma over 400
# mismatch samples of one cell, a design run outside CI). Its split
# on bit 7's data lines when fire rises is checked on the reads of row 0.
ACCESS_WEAK_CELL = "xmacro.xarray.xcell_r0_c14"
ACCESS_WEAK_SHIFT = 0.106
ACCESS_WEAK_READS = [5, 7]
ACCESS_WEAK_SLICE = "xmacro.xslice7"
ACCESS_WEAK_MIN_SPLIT = 0.040
ACCESS_CHECKED_READS = {3: 0x00, 4: 0xFF, 5: 0x00, 6: 0xFF, 7: 0x00, 9: 0x00}


# March bench
#
# Two edges in reset, then the engine calibrates (its edge 0 is bench edge 2, done after its
# edge 10). The checkerboard is written and read in all 32 words, then its inverse is written
# and read in rows 0 and 15.
RESET_EDGES = 2
CALIBRATION_EDGES = 11
MARCH_START = RESET_EDGES + CALIBRATION_EDGES
INVERSE_WORDS = [0, 1, 30, 31]


def march():
    cycles = [Cycle(rst_n=0) for _ in range(RESET_EDGES)]
    cycles += [Cycle() for _ in range(CALIBRATION_EDGES)]
    cycles += [Cycle(cen=1, we=1, addr=a, din=checkerboard(a)) for a in range(WORDS)]
    cycles += [Cycle(cen=1, we=0, addr=a) for a in range(WORDS)]
    cycles += [Cycle(cen=1, we=1, addr=a, din=checkerboard(a, True)) for a in INVERSE_WORDS]
    cycles += [Cycle(cen=1, we=0, addr=a) for a in INVERSE_WORDS]
    return cycles


def march_reads():
    """(edge, expected word) for every read of the march."""
    reads = []
    start = MARCH_START + WORDS
    reads += [(start + a, checkerboard(a)) for a in range(WORDS)]
    start = MARCH_START + 2 * WORDS + len(INVERSE_WORDS)
    reads += [(start + n, checkerboard(a, True)) for n, a in enumerate(INVERSE_WORDS)]
    return reads


# Slice write bench
#
# The column slice on two 16-cell columns, column 0 selected. The cell farthest from the write
# driver (row 15, column 0) starts at 1 and is written 0, 1 and 0; the last two writes are timed.
# Each write releases the precharge at its edge, turns on the column select and the write driver
# a little later, and the row driver's enable later still, as the control block does.
SLICE_FIRST_EDGE = 3e-9
SLICE_WRITES = [0, 1, 0]
SLICE_TIMED_WRITES = [1, 2]
SLICE_ROWS = 16
SLICE_ROW_CELLS = 16
SLICE_FAR_ROW = 15
SLICE_FAR_CELL = "xcell_r15_c0"
SLICE_WORDLINE = "wl15"
SLICE_SELECT_DELAY = 0.1e-9
SLICE_WORDLINE_DELAY = 0.2e-9
SLICE_RELEASE_DELAY = 0.2e-9


def slice_edge(k):
    return SLICE_FIRST_EDGE + k * PERIOD
