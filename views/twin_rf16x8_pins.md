# twin_rf16x8: pins and timing convention

The twin register file block `twin_rf`: 16 words x 8 bits in two files (A, B), netlist
`latchmargin/cells/twin_rf.spice.j2` (rows/cols are template parameters: the 4 x 4 CI array is the same
template), behavioural model `views/twin_rf16x8.v` (parameters ROWS, COLS). Address decoding is outside the
block: word lines are one-hot at the pins. All pins are CMOS levels, VDD = 1.8 V.

## Pins (SPICE subckt order; the Verilog ports are the same names in lower case, buses for the indexed ones)

| pin | dir | function |
|---|---|---|
| PC | in | precharge, high in phase P1: every read bitline precharged high (DOUT low) |
| TA2B | in | transfer A->B: high in P1 copies every word of file A into file B (all rows in one phase) |
| TB2A | in | transfer B->A, likewise; never together with TA2B |
| RWL_A0..RWL_A15 | in | read word lines of file A, one-hot, high in P2 (each drives its row's read-wordline driver) |
| RWL_B0..RWL_B15 | in | read word lines of file B |
| WWL_A0..WWL_A15 | in | write word lines of file A, one-hot, high in P2 with WE_A |
| WWL_B0..WWL_B15 | in | write word lines of file B |
| WE_A, WE_B | in | write enable of a file, high in P2: its write bitlines follow DIN; low: both bitlines held high |
| DIN_A0..DIN_A7, DIN_B0..DIN_B7 | in | write data, stable over the whole cycle |
| DOUT_A0..DOUT_A7, DOUT_B0..DOUT_B7 | out | read data (sense inverter on the read bitline), valid at the end of P2, low in P1 |
| VDD, VSS | supply | 1.8 V, 0 V; all bodies tied to them |

Inside, per row and file: read and write word-line driver chains; the transfer control: one pulse
generator per direction at the TA2B/TB2A pins (the copy window), and per row the two files' core ground
rail drivers and the T-line driver (T = either rail up), README "The twin cell"; per column and file: precharge pfet with its
driver, high-skewed sense inverter (fan-out-of-4 load), write driver (NAND with WE, then a driver chain,
onto WBL and WBLB). Sizes: `latchmargin/benches/pattern.py:block_params` (logical effort, as the
transient benches).

## Timing convention (after the thesis: precharge, read/write, transfer overlapped with precharge)

One cycle is two non-overlapping phases of equal length `tp` (pattern test: tp = 3 ns):

    cycle k        |<------------- P1 ------------->|<------------- P2 ------------->|
    PC             __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________________
    TA2B/TB2A      __/‾‾‾‾‾‾‾‾(if asked)‾‾‾‾‾‾‾‾‾‾‾\________________________________
    RWL/WWL/WE     ___________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__
    DIN            X====== stable for the cycle ====================================X
    DOUT           (low)                                      valid at the end of P2 ^

- Every control rises 0.4 ns after its phase starts and falls 0.4 ns before it ends (the non-overlap
  lets the word lines fall before the precharge returns); edges 0.1 ns.
- P1 = the thesis' P1s.P1f: bitline precharge, and the transfer overlapped with it (the word lines are
  low). The copy is self-timed from TA2B's (TB2A's) rise: the destination file's core rails go up for the
  copy window and come down again with the pair still on; the pin must stay high past the window (the row8
  bench's transfer_time, reports/tran.md), and the destination is not read in the phase of its copy.
- The block's layout (and its LEF and Liberty views) is still the earlier six-device twin, whose TA2B/TB2A
  lines run through every row (`pattern.block_netlist(..., twin="twin6_cell")`), until it is relaid.
- P2 = the thesis' read and write phases in one: the 8T cell's read port (RBL) and write port (WBL/WBLB)
  are separate, so one word of each file can be read and another written in the same phase.
- So in cycle k a read returns the data after cycle k's transfer and all writes of cycles < k. Reading
  the row being written in the same cycle, and TA2B with TB2A, are not defined (the Python model refuses
  them, the Verilog model gives x for the double transfer).
