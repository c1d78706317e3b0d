{# 8T register-file cell: 6T storage core + decoupled read stack.
       VDD                         RBL
        |                           |
   pu --+-- pu                 ra -| RWL
   |         |                      |
  D/Q <-X-> QB                 rd -| Q
   |         |                      |
   pd       pd                     VSS
  WBL -[acc/WWL]- Q    QB -[acc/WWL]- WBLB
  Read: RBL is precharged high; Q=1 discharges it, so the sense inverter outputs Q. #}
{% set s = sizes.cell8t %}
.subckt cell8t WBL WBLB RBL WWL RWL VDD VSS
* storage core
Xpu1 Q  QB VDD VDD {{pfet}} w={{s.pu.w}} l={{s.pu.l}}
Xpd1 Q  QB VSS VSS {{nfet}} w={{s.pd.w}} l={{s.pd.l}}
Xpu2 QB Q  VDD VDD {{pfet}} w={{s.pu.w}} l={{s.pu.l}}
Xpd2 QB Q  VSS VSS {{nfet}} w={{s.pd.w}} l={{s.pd.l}}
* write port
Xacc1 WBL  WWL Q  VSS {{nfet}} w={{s.acc.w}} l={{s.acc.l}}
Xacc2 WBLB WWL QB VSS {{nfet}} w={{s.acc.w}} l={{s.acc.l}}
* read stack
Xrd RS  Q   VSS VSS {{nfet}} w={{s.rd.w}} l={{s.rd.l}}
Xra RBL RWL RS  VSS {{nfet}} w={{s.ra.w}} l={{s.ra.l}}
.ends cell8t
