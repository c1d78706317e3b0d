# Specification of the twin register file at VDD = 1.8 V.
# One row per limit of the brief; every row stays. `limit` is the project's limit, `brief_limit` the
# brief's figure, printed beside it everywhere. A limit may be revised only once, at milestone 1, from the
# hand analysis, with the reason in `revised_because` (empty = confirmed as the brief wrote it).
# Frozen after milestone 1.
vdd: 1.8
rows:
  hold_snm:
    description: hold static noise margin, smaller butterfly lobe, word lines off
    sense: min          # figure must be >= limit
    limit: 0.400
    brief_limit: 0.400
    unit: V
    corners: [tt, ss, ff, sf, fs]
    temps: [-40, 27, 125]
    revised_because: ""
  write_trip:
    description: write-bitline voltage at which the cell flips (bitline swept VDD->0), smaller polarity
    sense: min
    limit: 0.300
    brief_limit: 0.300
    unit: V
    corners: [tt, ss, ff, sf, fs]
    temps: [-40, 27, 125]
    revised_because: ""
  read_access:
    description: read access on 16 rows, wordline-driver input 50% to sense output 50%
    sense: max          # figure must be <= limit
    limit: 2.0e-9
    brief_limit: 2.0e-9
    unit: s
    corners: [ss]
    temps: [125]
    revised_because: ""
  transfer_time:
    description: A-to-B (and B-to-A) copy in one phase, transfer enable 50% to B's nodes at 90%/10%
    sense: max
    limit: 2.0e-9
    brief_limit: 2.0e-9
    unit: s
    corners: [ss]
    temps: [-40, 27, 125]   # the brief says "at ss": every temperature of the sweep (was -40/125 only)
    revised_because: ""
  retention_voltage:
    description: lowest supply at which the cell still holds both states (hold SNM > 0)
    sense: max
    limit: 0.600
    brief_limit: 0.600
    unit: V
    corners: [tt, ss, ff, sf, fs]
    temps: [-40, 27, 125]
    revised_because: ""
  cell_leakage:
    description: supply current of a holding cell, ports idle, larger of the two stored values
    sense: max
    limit: 100.0e-12
    brief_limit: 100.0e-12
    unit: A
    corners: [tt]
    temps: [27]
    revised_because: ""
  area_8t:
    description: 8T cell area, tile pitch x by y, logic rules
    sense: max
    limit: 9.0
    brief_limit: 9.0
    unit: um2
    corners: [layout]
    temps: [27]
    revised_because: ""
  area_twin:
    description: twin cell area, tile pitch x by y, logic rules
    sense: max
    limit: 20.0
    brief_limit: 20.0
    unit: um2
    corners: [layout]
    temps: [27]
    revised_because: ""
  mc_margin_failures:
    description: >-
      CI Monte Carlo (40 samples, fixed seeds): samples whose hold SNM, write trip, read access or
      transfer time miss their rows above, or whose half-select SNM is <= 0 (the cell flips)
    sense: max
    limit: 0
    brief_limit: 0
    unit: count
    corners: [mc]
    temps: [27]
    revised_because: ""
