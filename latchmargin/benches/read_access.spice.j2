{# Read access on a 16-row read bitline (block col16).
   Column: 16 cell8t rows on the bitline wire (taps rbl1 .. rbl16; the sense end rbl16 carries the
   precharge pfet and the sense inverter). The selected row sits at the far end (rbl1) and at the far end
   of its read wordline (rwl8), which a logical-effort inverter chain drives through the wordline wire,
   loaded by the 8 read stacks of its row (7 row-mates on their own precharged bitlines).
   case "discharge": selected Q=1 (discharges RBL), 15 unselected Q=0 (no leakage helps the read).
   case "hold":      selected Q=0 (RBL must stay high), 15 unselected Q=1 (read drive on, RWL off: every
                     one leaks against the bitline). Sampled at wordline input + t_sample.
   Sense output = Q of the selected cell. #}
{% extends "bench_base.spice.j2" %}
{% from "periphery.spice.j2" import chain, precharge, sense, rc_wire with context %}
{% from "cell_netlist.j2" import cell_netlist with context %}
{% block netlist %}
{{ cell_netlist("cell8t") }}
{{ chain("wl_driver", wl_stages) }}
{{ precharge(pre) }}
{{ sense(sen) }}

Vvdd VDD 0 {{ vdd }}
Vvss VSS 0 0
* stimulus at the block's pins: precharge released at t_pc, wordline-driver input rises at t_wl
Vpc pc_in 0 pulse({{ vdd }} 0 {{ t_pc }} {{ t_edge }} {{ t_edge }} 1 2)
Vwl wl_in 0 pulse(0 {{ vdd }} {{ t_wl }} {{ t_edge }} {{ t_edge }} 1 2)

* read wordline: driver -> wire ({{ rwl.n }} segments, {{ "%.1f" % rwl.length_um }} um {{ rwl.layer }})
Xwldrv wl_in rwl0 VDD VSS wl_driver
{{ rc_wire("rwl", rwl) }}
{% for j in range(1, rwl.n) %}
Xmate{{ j }} VDD VDD VDD VSS rwl{{ j }} VDD VSS cell8t
{% endfor %}

* read bitline: wire ({{ rbl.n }} segments, {{ "%.1f" % rbl.length_um }} um {{ rbl.layer }}); rbl0 is the open far end
{{ rc_wire("rbl", rbl) }}
Xr0 VDD VDD rbl1 VSS rwl{{ rwl.n }} VDD VSS cell8t
{% for k in range(1, 16) %}
Xr{{ k }} VDD VDD rbl{{ k + 1 }} VSS VSS VDD VSS cell8t
{% endfor %}
Xpre pc_in rbl{{ rbl.n }} VDD VSS precharge
Xsense rbl{{ rbl.n }} sout VDD VSS sense

{% set sel = 1 if case == "discharge" else 0 %}
.ic v(xr0.q)={{ sel * vdd }} v(xr0.qb)={{ (1 - sel) * vdd }}
{% for k in range(1, 16) %}
.ic v(xr{{ k }}.q)={{ (1 - sel) * vdd }} v(xr{{ k }}.qb)={{ sel * vdd }}
{% endfor %}
{% for j in range(1, rwl.n) %}
.ic v(xmate{{ j }}.q)={{ vdd }} v(xmate{{ j }}.qb)=0
{% endfor %}
{% endblock %}
{% block measure %}
tran 20p {{ t_stop }}
meas tran t_in when v(wl_in)={{ vdd / 2 }} rise=1
{% if case == "discharge" %}
meas tran t_out when v(sout)={{ vdd / 2 }} rise=1
let read_access = t_out - t_in
echo "LM read_access=$&read_access"
{% endif %}
meas tran v_sout find v(sout) at={{ t_wl + t_sample }}
meas tran v_rbl find v(rbl{{ rbl.n }}) at={{ t_wl + t_sample }}
meas tran v_rbl0 find v(rbl{{ rbl.n }}) at={{ t_wl }}
echo "LM v_sout=$&v_sout"
echo "LM v_rbl=$&v_rbl"
echo "LM v_rbl0=$&v_rbl0"
{% if wave %}
wrdata {{ out }}/wave.txt v(wl_in) v(rwl{{ rwl.n }}) v(rbl{{ rbl.n }}) v(sout) v(xr0.q)
{% endif %}
{% endblock %}
