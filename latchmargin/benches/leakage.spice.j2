{# Leakage of a holding cell, ports idle: word lines off, every bitline precharged to VDD.
   One instance per stored state (twin: per state of A and B), each with its own supply and bitline
   sources, so each instance's current is read alone. Leakage = current drawn from VDD plus from the
   precharged bitlines (a holding cell discharges them: that current is the cell's too).
   params: block, states = [[sfx, q_value, other_q_value], ...], data. #}
{% extends "bench_base.spice.j2" %}
{% set analysis = "dc" %}{# op / dc: gmin from bench_base.spice.j2 #}
{% from "cell_netlist.j2" import cell_netlist, dut, node, other, subckt_of with context %}
{% block netlist %}
{{ cell_netlist(subckt_of(block)) }}
{% for sfx, qv, ov in states %}
{{ dut(block, "c" ~ sfx, sfx) }}
Vdd{{sfx}} vdd{{sfx}} 0 {vdd}
Vwbl{{sfx}} wbl{{sfx}} 0 {vdd}
Vwblb{{sfx}} wblb{{sfx}} 0 {vdd}
Vrbl{{sfx}} rbl{{sfx}} 0 {vdd}
Vwwl{{sfx}} wwl{{sfx}} 0 0
Vrwl{{sfx}} rwl{{sfx}} 0 0
.nodeset v({{ node(block, "c" ~ sfx, "q") }})={{ qv * vdd }} v({{ node(block, "c" ~ sfx, "qb") }})={{ (1 - qv) * vdd }}
{% if block in ("twin_a", "twin_b", "twin6_a", "twin6_b") %}
.nodeset v({{ other(block, "c" ~ sfx, "q") }})={{ ov * vdd }} v({{ other(block, "c" ~ sfx, "qb") }})={{ (1 - ov) * vdd }}
{% endif %}
{% endfor %}
{% endblock %}
{% block measure %}
op
{% for sfx, qv, ov in states %}
let ileak{{sfx}} = -(i(vdd{{sfx}}) + i(vwbl{{sfx}}) + i(vwblb{{sfx}}) + i(vrbl{{sfx}}))
let ivdd{{sfx}} = -i(vdd{{sfx}})
echo "LM ileak{{sfx}}=$&ileak{{sfx}}"
echo "LM ivdd{{sfx}}=$&ivdd{{sfx}}"
let vq{{sfx}} = v({{ node(block, "c" ~ sfx, "q") }})
echo "LM q{{sfx}}=$&vq{{sfx}}"
{% if block in ("twin_a", "twin_b", "twin6_a", "twin6_b") %}
let vo{{sfx}} = v({{ other(block, "c" ~ sfx, "q") }})
echo "LM o{{sfx}}=$&vo{{sfx}}"
{% endif %}
{% endfor %}
{% endblock %}
