# Specification of the twin register file at VDD = 1.2 V (the low-supply mode, issue 10).
# Every row of spec/twin_rf.yaml. `limit` is the 1.2 V limit, derived by hand analysis from the 1.8 V limit
# (latchmargin/hand.py: low_supply_limits; reports/hand_analysis.md, section "1.2 V low-supply mode"),
# the reason in `revised_because`. `brief_limit` is the same figure (the brief asks for derived limits at
# 1.2 V, it gives none), `brief_limit_1v8` the brief's 1.8 V figure, printed beside it everywhere.
# tests/test_vdd_1v2.py holds these limits equal to the derivation.
vdd: 1.2
rows:
  hold_snm:
    description: hold static noise margin, smaller butterfly lobe, word lines off
    sense: min
    limit: 0.286
    brief_limit: 0.286
    brief_limit_1v8: 0.4
    unit: V
    corners: [tt, ss, ff, sf, fs]
    temps: [-40, 27, 125]
    revised_because: 'hand-model butterfly of the cell''s inverter (tt 27 C Vt pd 0.678 V, pu 0.801 V): SNM 683 mV at 1.8 V, 488 mV at 1.2 V; the 1.8 V floor scaled by that ratio 0.714 (supply and inverter gain together)'
  write_trip:
    description: write-bitline voltage at which the cell flips (bitline swept VDD->0), smaller polarity
    sense: min
    limit: 0.192
    brief_limit: 0.192
    brief_limit_1v8: 0.3
    unit: V
    corners: [tt, ss, ff, sf, fs]
    temps: [-40, 27, 125]
    revised_because: 'hand-model ratioed write (acc against pu at the other inverter''s VM, tt 27 C): 445 mV at 1.8 V, 285 mV at 1.2 V; the 1.8 V floor scaled by 0.639'
  read_access:
    description: read access on 16 rows, wordline-driver input 50% to sense output 50%
    sense: max
    limit: 3.61e-9
    brief_limit: 3.61e-9
    brief_limit_1v8: 2e-9
    unit: s
    corners: [ss]
    temps: [125]
    revised_because: 't ~ C V / Ion(V), alpha-power law (alpha 1.3): read stack and sense (nfet), wordline driver pull-up (pfet); the slowest factor over the row''s corners is the nfet at ss 125 C (Vt 0.638 V): x1.81 on the 1.8 V limit'
  transfer_time:
    description: A-to-B (and B-to-A) copy in one phase, transfer enable 50% to B's nodes at 90%/10%
    sense: max
    limit: 7.96e-9
    brief_limit: 7.96e-9
    brief_limit_1v8: 2e-9
    unit: s
    corners: [ss]
    temps: [-40, 27, 125]   # the brief says "at ss": every temperature of the sweep (was -40/125 only)
    revised_because: 't ~ C V / Ion(V), alpha-power law (alpha 1.3): the transfer control''s gates and rail drivers, nfet and pfet; the slowest factor over the row''s corners is the pfet at ss -40 C (Vt 0.987 V): x3.98 on the 1.8 V limit'
  retention_voltage:
    description: lowest supply at which the cell still holds both states (hold SNM > 0)
    sense: max
    limit: 0.6
    brief_limit: 0.6
    brief_limit_1v8: 0.6
    unit: V
    corners: [tt, ss, ff, sf, fs]
    temps: [-40, 27, 125]
    revised_because: 'unchanged: the lowest supply that holds data does not depend on the nominal one'
  cell_leakage:
    description: supply current of a holding cell, ports idle, larger of the two stored values
    sense: max
    limit: 3.7e-11
    brief_limit: 3.7e-11
    brief_limit_1v8: 1e-10
    unit: A
    corners: [tt]
    temps: [27]
    revised_because: 'subthreshold off-current with DIBL (eta 0.06 V/V, S 83 mV/dec at 27 C): x0.37 for 0.6 V less drain bias; the 1.8 V limit scaled by it (same leakage share of the budget)'
  area_8t:
    description: 8T cell area, tile pitch x by y, logic rules
    sense: max
    limit: 9.0
    brief_limit: 9.0
    brief_limit_1v8: 9.0
    unit: um2
    corners: [layout]
    temps: [27]
    revised_because: 'unchanged: layout, independent of the supply'
  area_twin:
    description: twin cell area, tile pitch x by y, logic rules
    sense: max
    limit: 20.0
    brief_limit: 20.0
    brief_limit_1v8: 20.0
    unit: um2
    corners: [layout]
    temps: [27]
    revised_because: 'unchanged: layout, independent of the supply'
  mc_margin_failures:
    description: 'CI Monte Carlo (40 samples, fixed seeds): samples whose hold SNM, write trip, read access or transfer time miss their rows above, or whose half-select SNM is <= 0 (the cell flips)'
    sense: max
    limit: 0
    brief_limit: 0
    brief_limit_1v8: 0
    unit: count
    corners: [mc]
    temps: [27]
    revised_because: 'unchanged: no sample may miss its (1.2 V) row'
