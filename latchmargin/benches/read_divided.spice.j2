{# Read access on 16 rows of 10T cells with divided read bitlines (block col10t_div).
   The 16 rows form {{ groups }} groups of {{ rows_per_group }}: each group's read stacks share a short local
   bitline (lrbl<g>_*, its own precharge pfet), merged into the global bitline by a merge gate: a
   high-skewed inverter on the local bitline driving a pull-down nfet on the global bitline. The global
   bitline (grbl*, the whole column length) carries the precharge pfet and the sense inverter at its end,
   as the undivided 8T column of read_access.spice.j2 does. The selected row is the far row of the far
   group, at the far end of its read wordline (driver chain and row mates as in read_access).
   case "discharge": selected Q=1, every other cell Q=0. case "hold": selected Q=0, every other cell Q=1
   (their read drives on: the other cells of its group leak against its local bitline). #}
{% extends "bench_base.spice.j2" %}
{% from "periphery.spice.j2" import chain, precharge, sense, inv, rc_wire with context %}
{% from "cell_netlist.j2" import cell_netlist with context %}
{% block netlist %}
{{ cell_netlist("cell10t") }}
{{ chain("wl_driver", wl_stages) }}
{{ precharge(pre) }}
{{ sense(sen) }}
* merge gate of a local bitline onto the global bitline
.subckt merge LBL GBL VDD VSS
{{ inv("det", "LBL", "LD", det) }}
Xpd GBL LD VSS VSS {{nfet}} w={{ merge_pd_w }} l=0.15
.ends merge

Vvdd VDD 0 {{ vdd }}
Vvss VSS 0 0
Vpc pc_in 0 pulse({{ vdd }} 0 {{ t_pc }} {{ t_edge }} {{ t_edge }} 1 2)
Vwl wl_in 0 pulse(0 {{ vdd }} {{ t_wl }} {{ t_edge }} {{ t_edge }} 1 2)

Xwldrv wl_in rwl0 VDD VSS wl_driver
{{ rc_wire("rwl", rwl) }}
{% for j in range(1, rwl.n) %}
Xmate{{ j }} VDD VDD VDD VSS VSS rwl{{ j }} VDD VDD VSS cell10t
{% endfor %}

* global bitline over the whole column; group g's merge gate taps it at the group's middle
{{ rc_wire("grbl", grbl) }}
Xgpre pc_in grbl{{ grbl.n }} VDD VSS precharge
Xsense grbl{{ grbl.n }} sout VDD VSS sense
{% for g in range(groups) %}
* group {{ g }}: local bitline ({{ lrbl.n }} segments), precharge and merge gate at its sense end
{{ rc_wire("lrbl%d_" % g, lrbl) }}
Xlpre{{ g }} pc_in lrbl{{ g }}_{{ lrbl.n }} VDD VSS precharge
Xmerge{{ g }} lrbl{{ g }}_{{ lrbl.n }} grbl{{ g * rows_per_group + rows_per_group // 2 }} VDD VSS merge
{% for r in range(rows_per_group) %}
{% set row = g * rows_per_group + r %}
X{{ row }} VDD VDD lrbl{{ g }}_{{ r + 1 }} VSS VSS {{ ("rwl%d" % rwl.n) if row == 0 else "VSS" }} VDD VDD VSS cell10t
{% endfor %}
{% endfor %}

{% set sel = 1 if case == "discharge" else 0 %}
.ic v(x0.q)={{ sel * vdd }} v(x0.qb)={{ (1 - sel) * vdd }}
{% for k in range(1, groups * rows_per_group) %}
.ic v(x{{ k }}.q)={{ (1 - sel) * vdd }} v(x{{ k }}.qb)={{ sel * vdd }}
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
meas tran v_rbl find v(grbl{{ grbl.n }}) at={{ t_wl + t_sample }}
meas tran v_rbl0 find v(grbl{{ grbl.n }}) at={{ t_wl }}
echo "LM v_sout=$&v_sout"
echo "LM v_rbl=$&v_rbl"
echo "LM v_rbl0=$&v_rbl0"
{% endblock %}
