{# N-curve: WWL on, write bitlines at VDD (half-selected); node Q forced by a swept source, the current
   it injects into Q recorded. Forcing Q removes the feedback, so the sweep has no hysteresis.
   params: block, points, data. #}
{% extends "bench_base.spice.j2" %}
{% set analysis = "dc" %}{# op / dc: gmin from bench_base.spice.j2 #}
{% from "cell_netlist.j2" import cell_netlist, dut, node, other, subckt_of with context %}
{% block netlist %}
{{ cell_netlist(subckt_of(block)) }}
{{ dut(block, "c") }}
Vdd vdd 0 {vdd}
Vwbl wbl 0 {vdd}
Vwblb wblb 0 {vdd}
Vrbl rbl 0 {vdd}
Vwwl wwl 0 {vdd}
Vrwl rwl 0 0
Vn {{ node(block, "c", "q") }} 0 0
{% if block in ("twin_a", "twin_b", "twin6_a", "twin6_b") %}
.nodeset v({{ other(block, "c", "q") }})={vdd} v({{ other(block, "c", "qb") }})=0
{% endif %}
{% endblock %}
{% block measure %}
{% set tag = "nom" if k is none else k %}
dc Vn 0 {{ vdd * (1 + 0.5 / points) }} {{ vdd / points }}
* current injected into Q = minus the branch current of Vn (which flows from Q into the source)
let iin = -i(vn)
set wr_singlescale
wrdata {{data}}/ncurve_{{tag}}.txt iin
let npoints = length(iin)
echo "LM points=$&npoints"
{% endblock %}
