{# 8T register-file cell: 6T storage core written through WBL/WBLB on WWL, plus a decoupled read stack.
       VDD                          RBL (precharged high)
   pu1 |  pu2                        |
   Q <-+-> QB (cross-coupled)   ra -| RWL
   pd1 |  pd2                        |
       VSS                      rd -| Q
  WBL -[acc1 / WWL]- Q               |
  WBLB -[acc2 / WWL]- QB            VSS
  Q=1 discharges RBL, so the sense inverter on RBL outputs Q. #}
{% from "cell8t_devices.j2" import cell8t_devices with context %}
.subckt cell8t WBL WBLB RBL WWL RWL VDD VSS
{{ cell8t_devices(sizes.cell8t) }}
.ends cell8t
