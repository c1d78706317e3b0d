# Specification of the 10T cell with virtual-supply write assist and divided read bitlines (issue 10) at
# VDD = 1.8 V, in the format of twin_rf.yaml. The 10T rows are kept out of twin_rf.yaml. Each limit is the
# brief's figure for the 8T (brief_limit), applied as written where it applies to this cell:
# - hold_snm judges both the cell holding on the full supply (block cell10t) and the column mate holding
#   on the collapsed virtual supply while its column is written (block cell10t_colmate);
# - write_trip judges the assisted write (block cell10t); the unassisted figure is reported beside it
#   (write_trip_noassist, information: this cell is sized to need its assist);
# - read_access judges the 16-row column with divided read bitlines (block col10t_div).
vdd: 1.8
rows:
  hold_snm:
    description: hold static noise margin, smaller butterfly lobe, word lines off (also on the collapsed VVDD)
    sense: min
    limit: 0.400
    brief_limit: 0.400
    unit: V
    corners: [tt, ss, ff, sf, fs]
    temps: [-40, 27, 125]
    revised_because: ""
  write_trip:
    description: write-bitline voltage at which the cell flips (bitline swept VDD->0), smaller polarity, assist on
    sense: min
    limit: 0.300
    brief_limit: 0.300
    unit: V
    corners: [tt, ss, ff, sf, fs]
    temps: [-40, 27, 125]
    revised_because: ""
  read_access:
    description: read access on 16 rows (4 local bitlines of 4 rows merged), wordline-driver input 50% to sense output 50%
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
    description: >-
      supply current of a holding cell, ports idle, larger of the two stored values (with its whole
      column's VVDD switch charged to the one cell: an upper bound)
    sense: max
    limit: 100.0e-12
    brief_limit: 100.0e-12
    unit: A
    corners: [tt]
    temps: [27]
    revised_because: ""
  area_10t:
    description: 10T cell area, tile pitch x by y, logic rules (the limit is the brief's 8T figure, 9 um2)
    sense: max
    limit: 9.0
    brief_limit: 9.0
    unit: um2
    corners: [layout]
    temps: [27]
    revised_because: ""
