{# Nothing but the model library and one trivial solve: the fixed cost of an ngspice process. #}
{% extends "bench_base.spice.j2" %}
{% set analysis = "dc" %}{# op / dc: gmin from bench_base.spice.j2 #}
{% block netlist %}
R1 a 0 1k
V1 a 0 1
{% endblock %}
{% block measure %}
op
{% endblock %}
