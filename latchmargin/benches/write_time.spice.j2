{# Write on a 16-row differential write-bitline pair (block col16w).
   Each bitline is driven from its data pin by a logical-effort inverter chain (the write driver) at the
   near end (wbl16 / wblb16); the selected row sits at the far end (wbl1) and at the far end of its write
   wordline, driven by its own chain through the wordline wire and loaded by the 16 access nfets of its
   row (7 half-selected row-mates on high bitlines). 15 unselected rows (WWL low) hold the same old value.
   Both bitlines idle high; at t_w the data pins and the wordline-driver input switch together.
   Write time = WWL-driver input 50% -> the selected cell's Q and QB cross (the latch has flipped: from
   there its own feedback completes the write). write_ok: the new value is held at the end. #}
{% extends "bench_base.spice.j2" %}
{% from "periphery.spice.j2" import chain, rc_wire with context %}
{% from "cell_netlist.j2" import cell_netlist with context %}
{% block netlist %}
{{ cell_netlist("cell8t") }}
{{ chain("wwl_driver", wwl_stages) }}
{{ chain("write_driver", wd_stages) }}

Vvdd VDD 0 {{ vdd }}
Vvss VSS 0 0
* stimulus at the block's pins: data (bitline high = idle) and wordline-driver input, together at t_w
Vd d_in 0 {% if data == 1 %}{{ vdd }}{% else %}pulse({{ vdd }} 0 {{ t_w }} {{ t_edge }} {{ t_edge }} 1 2){% endif %}

Vdb db_in 0 {% if data == 0 %}{{ vdd }}{% else %}pulse({{ vdd }} 0 {{ t_w }} {{ t_edge }} {{ t_edge }} 1 2){% endif %}

Vwl wl_in 0 pulse(0 {{ vdd }} {{ t_w }} {{ t_edge }} {{ t_edge }} 1 2)
Xwdrv d_in wbl{{ wbl.n }} VDD VSS write_driver
Xwbdrv db_in wblb{{ wbl.n }} VDD VSS write_driver
{{ rc_wire("wbl", wbl) }}
{{ rc_wire("wblb", wbl) }}
Xwldrv wl_in wwl0 VDD VSS wwl_driver
{{ rc_wire("wwl", wwl) }}
{% for j in range(1, wwl.n) %}
Xmate{{ j }} VDD VDD VDD wwl{{ j }} VSS VDD VSS cell8t
.ic v(xmate{{ j }}.q)={{ (1 - data) * vdd }} v(xmate{{ j }}.qb)={{ data * vdd }}
{% endfor %}
Xr0 wbl1 wblb1 VDD wwl{{ wwl.n }} VSS VDD VSS cell8t
{% for k in range(1, 16) %}
Xr{{ k }} wbl{{ k + 1 }} wblb{{ k + 1 }} VDD VSS VSS VDD VSS cell8t
{% endfor %}
{% for k in range(0, 16) %}
.ic v(xr{{ k }}.q)={{ (1 - data) * vdd }} v(xr{{ k }}.qb)={{ data * vdd }}
{% endfor %}
{% endblock %}
{% block measure %}
tran 20p {{ t_stop }}
meas tran t_in when v(wl_in)={{ vdd / 2 }} rise=1
meas tran t_flip when v(xr0.q)=v(xr0.qb) cross=1
echo "LM t_in=$&t_in"
echo "LM t_flip=$&t_flip"
meas tran f_q find v(xr0.q) at={{ t_stop - 20e-12 }}
meas tran f_qb find v(xr0.qb) at={{ t_stop - 20e-12 }}
echo "LM f_q=$&f_q"
echo "LM f_qb=$&f_qb"
{% if wave %}
wrdata {{ out }}/wave.txt v(wl_in) v(wwl{{ wwl.n }}) v(wbl1) v(wblb1) v(xr0.q) v(xr0.qb)
{% endif %}
{% endblock %}
