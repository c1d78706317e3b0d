{# Twin transfer on one row of `bits` twin cells (block row8), one direction per deck, both data values,
   through the transfer control as the block has it (cells/periphery.spice.j2 xfer_ctl): the direction's
   pulse generator at the TA2B / TB2A pin (its output loaded by the rail drivers of `rows` rows: this row's
   and rows - 1 others'), this row's two core ground rail drivers and its T driver, the rails and the T line
   as RC wires loaded by the row's cells. Cell k holds data[k] in the source file and its complement in the
   destination (both values along the row: the far cell a 1, the one before it a 0); the source pin pulses
   high for t_phase, the other pin stays low.
   Measured: the pin's 50 % rise (t_in); on the two far cells (one of each value) the destination nodes'
   last crossings into their final 90 % / 10 % bands, and the destination's rail at the far cell back below
   10 % of VDD (the copy is done when the destination holds it on its own supply); per cell the source's
   margin, the least of V(high node) - V(low node) from the pin's rise on; every cell's nodes at the end. #}
{% extends "bench_base.spice.j2" %}
{% from "periphery.spice.j2" import inv, rc_wire, xfer_ctl with context %}
{% from "cell_netlist.j2" import cell_netlist with context %}
{% set src = "a" if direction == "a2b" else "b" %}
{% set dst = "b" if direction == "a2b" else "a" %}
{% block netlist %}
{{ cell_netlist("twin_cell") }}
{{ xfer_ctl(ctl) }}

Vvdd VDD 0 {{ vdd }}
Vvss VSS 0 0
* stimulus at the block's pins: one transfer phase on the source's pin
Vta ta_in 0 {% if direction == "a2b" %}pulse(0 {{ vdd }} {{ t_x }} {{ t_edge }} {{ t_edge }} {{ t_phase }} 1){% else %}0{% endif %}

Vtb tb_in 0 {% if direction == "b2a" %}pulse(0 {{ vdd }} {{ t_x }} {{ t_edge }} {{ t_edge }} {{ t_phase }} 1){% else %}0{% endif %}

Xpulse_a2b ta_in cb VDD VSS xfer_pulse
Xpulse_b2a tb_in ca VDD VSS xfer_pulse
* the other rows' rail drivers on the pulses: what loads a pulse is each one's first inverter, merged here
* into one inverter of their summed width (its output carries no rail)
{% if rows > 1 %}
{{ inv("load_a", "ca", "load_a", {"wn": 0.42 * (rows - 1), "wp": 0.84 * (rows - 1)}) }}
{{ inv("load_b", "cb", "load_b", {"wn": 0.42 * (rows - 1), "wp": 0.84 * (rows - 1)}) }}
{% endif %}
* this row: rail drivers, T driver, rails and T line
Xrail_a ca vssa0 VDD VSS rail_driver
Xrail_b cb vssb0 VDD VSS rail_driver
Xt vssa0 vssb0 t0 VDD VSS t_driver
{{ rc_wire("vssa", rail) }}
{{ rc_wire("vssb", rail) }}
{{ rc_wire("t", tline) }}
* ports idle: write bitlines and read bitlines high, word lines low
{% for k in range(1, bits + 1) %}
{% set d = data[k - 1] %}
Xc{{ k }} VDD VDD VDD VSS VSS VDD VDD VDD VSS VSS t{{ k }} vssa{{ k }} vssb{{ k }} VDD VSS twin_cell
.ic v(xc{{ k }}.q_{{ src }})={{ d * vdd }} v(xc{{ k }}.qb_{{ src }})={{ (1 - d) * vdd }}
.ic v(xc{{ k }}.q_{{ dst }})={{ (1 - d) * vdd }} v(xc{{ k }}.qb_{{ dst }})={{ d * vdd }}
{% endfor %}
{% endblock %}
{% block measure %}
tran 10p {{ t_stop }}
{% set pin = "ta_in" if direction == "a2b" else "tb_in" %}
meas tran t_in when v({{ pin }})={{ vdd / 2 }} rise=1
{% set far = "xc" ~ bits %}
{% for k in timed %}
{% set cell = "xc" ~ k %}
{% if data[k - 1] == 1 %}
meas tran t_q{{ k }} when v({{ cell }}.q_{{ dst }})={{ 0.9 * vdd }} rise=LAST
meas tran t_qb{{ k }} when v({{ cell }}.qb_{{ dst }})={{ 0.1 * vdd }} fall=LAST
{% else %}
meas tran t_q{{ k }} when v({{ cell }}.q_{{ dst }})={{ 0.1 * vdd }} fall=LAST
meas tran t_qb{{ k }} when v({{ cell }}.qb_{{ dst }})={{ 0.9 * vdd }} rise=LAST
{% endif %}
echo "LM t_q{{ k }}=$&t_q{{ k }}"
echo "LM t_qb{{ k }}=$&t_qb{{ k }}"
{% endfor %}
meas tran t_rail when v(vss{{ dst }}{{ bits }})={{ 0.1 * vdd }} fall=LAST
echo "LM t_in=$&t_in"
echo "LM t_rail=$&t_rail"
{% for k in range(1, bits + 1) %}
{% set hi, lo = ("q_", "qb_") if data[k - 1] == 1 else ("qb_", "q_") %}
let d{{ k }} = v(xc{{ k }}.{{ hi }}{{ src }}) - v(xc{{ k }}.{{ lo }}{{ src }})
meas tran m{{ k }} min d{{ k }} from={{ t_x }} to={{ t_stop }}
echo "LM m{{ k }}=$&m{{ k }}"
{% for node in ["q_a", "qb_a", "q_b", "qb_b"] %}
meas tran f{{ k }}_{{ node }} find v(xc{{ k }}.{{ node }}) at={{ t_stop - 20e-12 }}
echo "LM f{{ k }}_{{ node }}=$&f{{ k }}_{{ node }}"
{% endfor %}
{% endfor %}
{% if wave %}
wrdata {{ out }}/wave.txt v({{ pin }}) v(vss{{ dst }}{{ bits }}) v(t{{ bits }}) v({{ far }}.q_{{ dst }}) v({{ far }}.qb_{{ dst }}) v({{ far }}.q_{{ src }}) v({{ far }}.qb_{{ src }})
{% endif %}
{% endblock %}
