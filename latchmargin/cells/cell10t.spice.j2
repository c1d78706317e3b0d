{# 10T register-file cell: 6T-style storage core whose pull-ups sit on the column's virtual supply VVDD,
   written through a cross-point access stack, read through the 8T's decoupled 2-device read stack.

       VVDD (per column, vvdd_switch.spice.j2)      RBL (precharged high)
   pu1 |  pu2                                        |
   Q <-+-> QB (cross-coupled)                   ra -| RWL
   pd1 |  pd2                                        |
       VSS                                      rd -| Q
  WBL  -[cs1 / WCOL]- W1 -[acc1 / WWL]- Q            |
  WBLB -[cs2 / WCOL]- W2 -[acc2 / WWL]- QB          VSS

  The ten devices: pu1 pu2 (pfets, sources on VVDD, bodies on VDD), pd1 pd2 (nfets), acc1 acc2 (cell-side
  write access, gate WWL = row), cs1 cs2 (bitline-side write access, gate WCOL = column), rd ra (read
  stack). A write needs WWL and WCOL: row mates in other columns (WWL on, WCOL off) see only a floating
  stack node, and column mates in other rows (WCOL on, WWL off) only an off acc; the column mates are the
  cells that share the collapsed VVDD. Q=1 discharges RBL, so the sense inverter on RBL outputs Q. #}
.subckt cell10t WBL WBLB RBL WWL WCOL RWL VVDD VDD VSS
{% set s = sizes.cell10t %}
{% set geom = sizes.junctions.cell10t %}
{% from "junctions.j2" import junction %}
* storage core: pull-ups on the virtual supply, n-well (body) on VDD
Xpu1 Q  QB VVDD VDD {{pfet}} w={{s.pu.w}} l={{s.pu.l}} {{ junction(geom.pu1, s.pu.w) }}
Xpd1 Q  QB VSS  VSS {{nfet}} w={{s.pd.w}} l={{s.pd.l}} {{ junction(geom.pd1, s.pd.w) }}
Xpu2 QB Q  VVDD VDD {{pfet}} w={{s.pu.w}} l={{s.pu.l}} {{ junction(geom.pu2, s.pu.w) }}
Xpd2 QB Q  VSS  VSS {{nfet}} w={{s.pd.w}} l={{s.pd.l}} {{ junction(geom.pd2, s.pd.w) }}
* cross-point write port: bitline-side gate on WCOL, cell-side gate on WWL
Xcs1  WBL  WCOL W1 VSS {{nfet}} w={{s.csel.w}} l={{s.csel.l}} {{ junction(geom.cs1, s.csel.w) }}
Xacc1 W1   WWL  Q  VSS {{nfet}} w={{s.acc.w}} l={{s.acc.l}} {{ junction(geom.acc1, s.acc.w) }}
Xcs2  WBLB WCOL W2 VSS {{nfet}} w={{s.csel.w}} l={{s.csel.l}} {{ junction(geom.cs2, s.csel.w) }}
Xacc2 W2   WWL  QB VSS {{nfet}} w={{s.acc.w}} l={{s.acc.l}} {{ junction(geom.acc2, s.acc.w) }}
* read stack: read-drive gated by Q, read-access gated by RWL
Xrd RS  Q   VSS VSS {{nfet}} w={{s.rd.w}} l={{s.rd.l}} {{ junction(geom.rd, s.rd.w) }}
Xra RBL RWL RS  VSS {{nfet}} w={{s.ra.w}} l={{s.ra.l}} {{ junction(geom.ra, s.ra.w) }}
.ends cell10t
