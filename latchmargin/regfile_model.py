"""Python model of the twin register file, and the pattern test's vectors (one source for the
transistor-level pattern bench and the behavioural Verilog test).

Timing convention (views/twin_rf16x8_pins.md): one cycle = two phases.
  P1 (precharge): read bitlines precharged; a transfer requested for this cycle (TA2B or TB2A) copies the
     whole source file into the other file, all rows at once.
  P2 (access): one read word line per file (read data valid at the end of P2), one write word line per
     file with write enable and data in.
So a read sees the transfer of its own cycle and every write of earlier cycles. A read of the row written
in the same cycle, or TA2B and TB2A together, is not allowed (the model refuses it).
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Cycle:
    """What the block's pins do in one cycle (row None: that port idle)."""
    ta2b: bool = False
    tb2a: bool = False
    read_a: int | None = None
    read_b: int | None = None
    write_a: int | None = None
    write_b: int | None = None
    din_a: int = 0
    din_b: int = 0
    note: str = ""


class TwinRegFile:
    def __init__(self, rows: int, cols: int):
        self.rows, self.cols = rows, cols
        self.a: list[int | None] = [None] * rows    # None: never written (unknown)
        self.b: list[int | None] = [None] * rows

    def cycle(self, c: Cycle) -> tuple[int | None, int | None]:
        """Apply one cycle; return (read data of file A, of file B), None for an idle port."""
        if c.ta2b and c.tb2a:
            raise ValueError("TA2B and TB2A in the same cycle")
        if c.ta2b:
            self.b = list(self.a)
        if c.tb2a:
            self.a = list(self.b)
        out = []
        for f, rd, wr in (("a", c.read_a, c.write_a), ("b", c.read_b, c.write_b)):
            if rd is not None and rd == wr:
                raise ValueError(f"file {f}: read and write of row {rd} in one cycle")
            word = getattr(self, f)[rd] if rd is not None else None
            if rd is not None and word is None:
                raise ValueError(f"file {f}: read of row {rd} before it was written")
            out.append(word)
        mask = (1 << self.cols) - 1
        if c.write_a is not None:
            self.a[c.write_a] = c.din_a & mask
        if c.write_b is not None:
            self.b[c.write_b] = c.din_b & mask
        return out[0], out[1]


def checkerboard(row: int, cols: int) -> int:
    """0101... on even rows, 1010... on odd rows: neighbours differ along rows and columns."""
    word = sum(1 << c for c in range(0, cols, 2))
    return word if row % 2 == 0 else word ^ ((1 << cols) - 1)


def inverse_checkerboard(row: int, cols: int) -> int:
    return checkerboard(row, cols) ^ ((1 << cols) - 1)


def walking_one(row: int, cols: int) -> int:
    return 1 << (row % cols)


def pattern_vectors(rows: int, cols: int) -> list[Cycle]:
    """The pattern test, 4 * (rows + 1) cycles. Reads trail writes by one cycle.
      1. write A = checkerboard, B = inverse checkerboard; read both back.
      2. transfer A->B (every bit of B flips); read B back; meanwhile write A = walking one, read it back.
      3. write A = inverse checkerboard, B = walking one (shifted by a row); read both back.
      4. transfer B->A; read A back, and B (the source must be unchanged)."""
    v: list[Cycle] = []
    for r in range(rows + 1):
        w = r if r < rows else None
        p = r - 1 if r > 0 else None
        v.append(Cycle(write_a=w, din_a=checkerboard(r, cols) if w is not None else 0,
                       write_b=w, din_b=inverse_checkerboard(r, cols) if w is not None else 0,
                       read_a=p, read_b=p, note="write A cb, B icb"))
    for r in range(rows + 1):
        w = r if r < rows else None
        v.append(Cycle(ta2b=r == 0, read_b=w, write_a=w,
                       din_a=walking_one(r, cols) if w is not None else 0,
                       read_a=r - 1 if r > 0 else None, note="A->B; write A walking 1"))
    for r in range(rows + 1):
        w = r if r < rows else None
        p = r - 1 if r > 0 else None
        v.append(Cycle(write_a=w, din_a=inverse_checkerboard(r, cols) if w is not None else 0,
                       write_b=w, din_b=walking_one(r + 1, cols) if w is not None else 0,
                       read_a=p, read_b=p, note="write A icb, B walking 1"))
    for r in range(rows + 1):
        v.append(Cycle(tb2a=r == 0, read_a=r if r < rows else None,
                       read_b=r - 1 if r > 0 else None, note="B->A"))
    return v


def expected_reads(rows: int, cols: int, vectors: list[Cycle] | None = None) -> list[tuple]:
    """(read A, read B) of every cycle of the pattern, from the model."""
    m = TwinRegFile(rows, cols)
    return [m.cycle(c) for c in (vectors if vectors is not None else pattern_vectors(rows, cols))]
