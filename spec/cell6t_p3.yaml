# Specification of the pseudo three-port 6T cell (issue 10) at VDD = 1.8 V, in the format of twin_rf.yaml.
# The brief's cell rows apply to this cell as written; read_snm is this cell's own row (a read goes
# through the storage node), with its limit from hand analysis (revised_because gives the reasoning).
vdd: 1.8
rows:
  hold_snm:
    description: hold static noise margin, smaller butterfly lobe, word lines off
    sense: min
    limit: 0.400
    brief_limit: 0.400
    unit: V
    corners: [tt, ss, ff, sf, fs]
    temps: [-40, 27, 125]
    revised_because: ""
  read_snm:
    description: >-
      read static noise margin, smaller butterfly lobe, both word lines on and both bitlines at VDD
      (both read ports on one row at once, the worst pseudo three-port read)
    sense: min
    limit: 0.200
    brief_limit: .nan    # the brief has no read SNM row (its 8T has no read butterfly)
    unit: V
    corners: [tt, ss, ff, sf, fs]
    temps: [-40, 27, 125]
    revised_because: >-
      Hand analysis, square law, Vt 0.45 V, cell ratio pd/acc = 2 (sizes.yaml): the stored 0 rises to
      the read bump Vr where the saturated access nfet, k/2 (VDD - Vr - Vt)^2, meets the linear pull-down,
      2k ((VDD - Vt) Vr - Vr^2 / 2): 3 Vr^2 - 8.1 Vr + 1.82 = 0, Vr = 0.25 V; against an inverter trip
      near 0.8 V the read butterfly's square is about (0.8 - 0.25) / 2 = 0.28 V. The limit is half the
      0.40 V hold limit, 0.20 V, leaving ~0.08 V below that estimate for corners and mismatch
      (sigma of the 8T's margins in Monte Carlo: ~17-25 mV).
  write_trip:
    description: write-bitline voltage at which the cell flips (bitline swept VDD->0, both word lines on), smaller polarity
    sense: min
    limit: 0.300
    brief_limit: 0.300
    unit: V
    corners: [tt, ss, ff, sf, fs]
    temps: [-40, 27, 125]
    revised_because: ""
  read_access:
    description: read access on 16 rows, read port 1 single-ended, wordline-driver input 50% to sense output 50%
    sense: max
    limit: 2.0e-9
    brief_limit: 2.0e-9
    unit: s
    corners: [ss]
    temps: [125]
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
