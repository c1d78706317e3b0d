{% extends "bench_base.spice.j2" %}
{% block netlist %}
{% include "cell8t.spice.j2" %}
Xc wbl wblb rbl wwl rwl vdd 0 cell8t
Vdd vdd 0 {vdd}
Vw wbl 0 {vdd}
Vwb wblb 0 {vdd}
Vr rbl 0 {vdd}
Vww wwl 0 0
Vrw rwl 0 0
.nodeset v(xc.q)=0 v(xc.qb)={vdd}
{% endblock %}
{% block measure %}
op
echo "LM idd=$&vdd#branch"
{% endblock %}