{# A deck that cannot converge: an exponential source with no solution near the start point. #}
{% extends "bench_base.spice.j2" %}
{% block netlist %}
V1 a 0 1
B1 b 0 V=exp(1000*v(b))
R1 a b 1
{% endblock %}
{% block measure %}
op
echo "LM x=$&v(b)"
{% endblock %}
