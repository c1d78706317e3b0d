{# The eight devices of one 8T cell, node names suffixed (`_A`, `_B`, or none). Shared by cell8t and
   twin_cell so both are drawn from one description.
   geom: the junction geometry of the drawing these devices belong to (sizes.junctions.<cell>, from the
   cell's layout view), its device names suffixed gx: the 8T's own by default (twin_cell passes its own,
   with "_A" / "_B").
   core_vss: the net the storage core's pull-downs return to (VSS; the twin cell's per-file rail VSSA /
   VSSB); the read stack and every nfet body stay on VSS. #}
{% from "junctions.j2" import junction %}
{% macro cell8t_devices(s, x="", geom=none, gx="", core_vss="VSS") %}
{% set j = sizes.junctions.cell8t if geom is none else geom %}
* storage core
Xpu1{{x}} Q{{x}}  QB{{x}} VDD VDD {{pfet}} w={{s.pu.w}} l={{s.pu.l}} {{ junction(j["pu1" ~ gx], s.pu.w) }}
Xpd1{{x}} Q{{x}}  QB{{x}} {{core_vss}} VSS {{nfet}} w={{s.pd.w}} l={{s.pd.l}} {{ junction(j["pd1" ~ gx], s.pd.w) }}
Xpu2{{x}} QB{{x}} Q{{x}}  VDD VDD {{pfet}} w={{s.pu.w}} l={{s.pu.l}} {{ junction(j["pu2" ~ gx], s.pu.w) }}
Xpd2{{x}} QB{{x}} Q{{x}}  {{core_vss}} VSS {{nfet}} w={{s.pd.w}} l={{s.pd.l}} {{ junction(j["pd2" ~ gx], s.pd.w) }}
* write port
Xacc1{{x}} WBL{{x}}  WWL{{x}} Q{{x}}  VSS {{nfet}} w={{s.acc.w}} l={{s.acc.l}} {{ junction(j["acc1" ~ gx], s.acc.w) }}
Xacc2{{x}} WBLB{{x}} WWL{{x}} QB{{x}} VSS {{nfet}} w={{s.acc.w}} l={{s.acc.l}} {{ junction(j["acc2" ~ gx], s.acc.w) }}
* read stack: read-drive gated by Q, read-access gated by RWL
Xrd{{x}} RS{{x}}  Q{{x}}   VSS VSS {{nfet}} w={{s.rd.w}} l={{s.rd.l}} {{ junction(j["rd" ~ gx], s.rd.w) }}
Xra{{x}} RBL{{x}} RWL{{x}} RS{{x}}  VSS {{nfet}} w={{s.ra.w}} l={{s.ra.l}} {{ junction(j["ra" ~ gx], s.ra.w) }}
{% endmacro %}
