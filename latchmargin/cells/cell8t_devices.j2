{# The eight devices of one 8T cell, node names suffixed (`_A`, `_B`, or none). Shared by cell8t and
   twin_cell so both are drawn from one description. #}
{% macro cell8t_devices(s, x="") %}
* storage core
Xpu1{{x}} Q{{x}}  QB{{x}} VDD VDD {{pfet}} w={{s.pu.w}} l={{s.pu.l}}
Xpd1{{x}} Q{{x}}  QB{{x}} VSS VSS {{nfet}} w={{s.pd.w}} l={{s.pd.l}}
Xpu2{{x}} QB{{x}} Q{{x}}  VDD VDD {{pfet}} w={{s.pu.w}} l={{s.pu.l}}
Xpd2{{x}} QB{{x}} Q{{x}}  VSS VSS {{nfet}} w={{s.pd.w}} l={{s.pd.l}}
* write port
Xacc1{{x}} WBL{{x}}  WWL{{x}} Q{{x}}  VSS {{nfet}} w={{s.acc.w}} l={{s.acc.l}}
Xacc2{{x}} WBLB{{x}} WWL{{x}} QB{{x}} VSS {{nfet}} w={{s.acc.w}} l={{s.acc.l}}
* read stack: read-drive gated by Q, read-access gated by RWL
Xrd{{x}} RS{{x}}  Q{{x}}   VSS VSS {{nfet}} w={{s.rd.w}} l={{s.rd.l}}
Xra{{x}} RBL{{x}} RWL{{x}} RS{{x}}  VSS {{nfet}} w={{s.ra.w}} l={{s.ra.l}}
{% endmacro %}
