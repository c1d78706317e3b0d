# Twin register file: sign-off summary

Worst figure of each specification row over the corners where the row applies (schematic and, where run, extracted netlists). Generated from build/results by `latchmargin report`.

| spec row | limit | brief | netlist | worst measured | at | rows | result |
|---|---|---|---|---|---|---|---|
| hold_snm | >= 400 mV | 400 mV | extracted | 654.7 mV | twin6_b sf -40 C, N=1 | 85 | PASS |
| hold_snm | >= 400 mV | 400 mV | schematic | 612.5 mV | twin_a sf 125 C, N=40 | 105 | PASS |
| write_trip | >= 300 mV | 300 mV | extracted | 662.3 mV | twin6_b fs 125 C, N=1 | 55 | PASS |
| write_trip | >= 300 mV | 300 mV | schematic | 601.4 mV | twin_b fs 125 C, N=40 | 75 | PASS |
| read_access | <= 2 ns | 2 ns | extracted | 0.9111 ns | twin_rf ss 125 C, N=1 | 2 | PASS |
| read_access | <= 2 ns | 2 ns | schematic | 0.5434 ns | twin_rf ss 125 C, N=1 | 5 | PASS |
| transfer_time | <= 2 ns | 2 ns | extracted | 1.251 ns | row8 ss 125 C, N=1 | 4 | PASS |
| transfer_time | <= 2 ns | 2 ns | schematic | 1.182 ns | row8 ss 125 C, N=40 | 8 | PASS |
| retention_voltage | <= 600 mV | 600 mV | extracted | 295 mV | cell8t fs 125 C, N=1 | 55 | PASS |
| retention_voltage | <= 600 mV | 600 mV | schematic | 380 mV | cell8t fs 125 C, N=40 | 66 | PASS |
| cell_leakage | <= 100 pA | 100 pA | extracted | 2.492 pA | twin6_cell tt 27 C, N=1 | 3 | PASS |
| cell_leakage | <= 100 pA | 100 pA | schematic | 2.069 pA | twin_cell tt 27 C, N=1 | 5 | PASS |
| area_8t | <= 9 um2 | 9 um2 | layout | 7.521 um2 | cell8t layout 27 C, N=1 | 1 | PASS |
| area_twin | <= 20 um2 | 20 um2 | layout | 19.81 um2 | twin_cell layout 27 C, N=1 | 1 | PASS |
| mc_margin_failures | <= 0 count | 0 count | schematic | 0 count | twin_rf mc 27 C, N=40 | 1 | PASS |

Details: [hand analysis](hand_analysis.md), [DC benches](dc.md), [transient](tran.md), [corners](corners.md), [Monte Carlo](montecarlo.md), [layout](layout.md), [faults](faults.md).
