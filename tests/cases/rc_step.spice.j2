{# An RC step: one figure that exists (t50) and one that a bench may promise but never gets (t200). #}
{% extends "bench_base.spice.j2" %}
{% block netlist %}
V1 a 0 pulse(0 1 1n 10p 10p 5n 10n)
R1 a b 1k
C1 b 0 1p
{% endblock %}
{% block measure %}
tran 10p 5n
meas tran t50 when v(b)=0.5 rise=1
echo "LM t50=$&t50"
meas tran t200 when v(b)=2 rise=1
echo "LM t200=$&t200"
{% endblock %}
