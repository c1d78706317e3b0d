{# Twin transfer on a row of 8 twin cells (block row8), one direction and one data value per deck.
   Each transfer line (TA2B, TB2A) is driven by a logical-effort inverter chain through its wire, loaded by
   the 8 cells' enable nfets. Every cell holds `data` in the source file and its complement in the
   destination; the source line's driver input pulses high for t_phase, the other stays low.
   Measured on the far cell (xc{{ bits }}): enable input 50% -> destination nodes at 90% / 10% of VDD;
   then, t_after after the line has fallen, every cell's final nodes (destination kept? source unchanged?). #}
{% extends "bench_base.spice.j2" %}
{% from "periphery.spice.j2" import chain, rc_wire with context %}
{% set src = "a" if direction == "a2b" else "b" %}
{% set dst = "b" if direction == "a2b" else "a" %}
{% from "cell_netlist.j2" import cell_netlist with context %}
{% block netlist %}
{{ cell_netlist("twin_cell") }}
{{ chain("xfer_driver", xfer_stages) }}

Vvdd VDD 0 {{ vdd }}
Vvss VSS 0 0
* stimulus at the block's pins: one transfer phase on the active line
Vta ta_in 0 {% if direction == "a2b" %}pulse(0 {{ vdd }} {{ t_x }} {{ t_edge }} {{ t_edge }} {{ t_phase }} 1){% else %}0{% endif %}

Vtb tb_in 0 {% if direction == "b2a" %}pulse(0 {{ vdd }} {{ t_x }} {{ t_edge }} {{ t_edge }} {{ t_phase }} 1){% else %}0{% endif %}

Xtadrv ta_in ta0 VDD VSS xfer_driver
Xtbdrv tb_in tb0 VDD VSS xfer_driver
{{ rc_wire("ta", line) }}
{{ rc_wire("tb", line) }}
* ports idle: write bitlines and read bitlines high, wordlines low
{% for k in range(1, bits + 1) %}
Xc{{ k }} VDD VDD VDD VSS VSS VDD VDD VDD VSS VSS ta{{ k }} tb{{ k }} VDD VSS twin_cell
.ic v(xc{{ k }}.q_{{ src }})={{ data * vdd }} v(xc{{ k }}.qb_{{ src }})={{ (1 - data) * vdd }}
.ic v(xc{{ k }}.q_{{ dst }})={{ (1 - data) * vdd }} v(xc{{ k }}.qb_{{ dst }})={{ data * vdd }}
{% endfor %}
{% endblock %}
{% block measure %}
tran 20p {{ t_stop }}
meas tran t_in when v({{ "ta_in" if direction == "a2b" else "tb_in" }})={{ vdd / 2 }} rise=1
{% set far = "xc" ~ bits %}
{% if data == 1 %}
meas tran t_q when v({{ far }}.q_{{ dst }})={{ 0.9 * vdd }} rise=1
meas tran t_qb when v({{ far }}.qb_{{ dst }})={{ 0.1 * vdd }} fall=1
{% else %}
meas tran t_q when v({{ far }}.q_{{ dst }})={{ 0.1 * vdd }} fall=1
meas tran t_qb when v({{ far }}.qb_{{ dst }})={{ 0.9 * vdd }} rise=1
{% endif %}
echo "LM t_in=$&t_in"
echo "LM t_q=$&t_q"
echo "LM t_qb=$&t_qb"
{% for k in range(1, bits + 1) %}
{% for node in ["q_a", "qb_a", "q_b", "qb_b"] %}
meas tran f{{ k }}_{{ node }} find v(xc{{ k }}.{{ node }}) at={{ t_stop - 20e-12 }}
echo "LM f{{ k }}_{{ node }}=$&f{{ k }}_{{ node }}"
{% endfor %}
{% endfor %}
{% if wave %}
wrdata {{ out }}/wave.txt v({{ "ta_in" if direction == "a2b" else "tb_in" }}) v({{ "ta" if direction == "a2b" else "tb" }}{{ bits }}) v({{ far }}.q_{{ dst }}) v({{ far }}.qb_{{ dst }}) v({{ far }}.q_{{ src }})
{% endif %}
{% endblock %}
