{# Pseudo three-port 6T cell (thesis, Figure 8 and the twin cell's WORD 1 / WORD 2): one 6T core, each
   access nfet on its own word line. Read phase (bitlines precharged high): WL1 reads Q single-ended on
   BL (read port 1), WL2 reads QB single-ended on BLB (read port 2), both at once if two operands are
   read. Write phase: WL1 and WL2 both on, BL/BLB driven with the datum and its complement.
       VDD
   pu1 |  pu2
   Q <-+-> QB (cross-coupled)
   pd1 |  pd2
       VSS
  BL  -[acc1 / WL1]- Q        Q=0 discharges BL through acc1 + pd1
  BLB -[acc2 / WL2]- QB       QB=0 discharges BLB through acc2 + pd2
  A read goes through the storage node itself, so the read butterfly (word lines on, bitlines high) is
  this cell's read-stability figure; pd/acc sets it. #}
{% set s = sizes.cell6t_p3 %}
{% set geom = sizes.junctions.cell6t_p3 %}
{% from "junctions.j2" import junction %}
.subckt cell6t_p3 BL BLB WL1 WL2 VDD VSS
* storage core
Xpu1 Q  QB VDD VDD {{pfet}} w={{s.pu.w}} l={{s.pu.l}} {{ junction(geom.pu1, s.pu.w) }}
Xpd1 Q  QB VSS VSS {{nfet}} w={{s.pd.w}} l={{s.pd.l}} {{ junction(geom.pd1, s.pd.w) }}
Xpu2 QB Q  VDD VDD {{pfet}} w={{s.pu.w}} l={{s.pu.l}} {{ junction(geom.pu2, s.pu.w) }}
Xpd2 QB Q  VSS VSS {{nfet}} w={{s.pd.w}} l={{s.pd.l}} {{ junction(geom.pd2, s.pd.w) }}
* access: port 1 (BL, WL1) and port 2 (BLB, WL2); both together write
Xacc1 BL  WL1 Q  VSS {{nfet}} w={{s.acc.w}} l={{s.acc.l}} {{ junction(geom.acc1, s.acc.w) }}
Xacc2 BLB WL2 QB VSS {{nfet}} w={{s.acc.w}} l={{s.acc.l}} {{ junction(geom.acc2, s.acc.w) }}
.ends cell6t_p3
