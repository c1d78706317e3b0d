{# Read access of the pseudo three-port 6T on a 16-row column, read port 1 (BL, WL1), single-ended.
   Column: 16 cell6t_p3 rows on the BL and BLB wires (taps bl1 .. bl16, blb1 .. blb16; the sense end
   carries each bitline's precharge pfet and sense inverter). The selected row sits at the far end (bl1)
   and at the far end of its WL1 (wl8), which a logical-effort inverter chain drives through the wordline
   wire, loaded by the 8 access gates of its row (7 row-mates on their own precharged bitlines).
   case "discharge": selected Q=0 (BL discharges through acc1 + pd1), 15 unselected Q=1 (no help).
   case "hold":      selected Q=1 (BL must stay high), 15 unselected Q=0 (each off acc1 leaks the
                     bitline into its 0 node). Sampled at wordline input + t_sample.
   Sense output = QB of the selected cell (rises when BL falls), the convention of read_access.spice.j2. #}
{% extends "bench_base.spice.j2" %}
{% from "periphery.spice.j2" import chain, precharge, sense, rc_wire with context %}
{% from "cell_netlist.j2" import cell_netlist with context %}
{% block netlist %}
{{ cell_netlist("cell6t_p3") }}
{{ chain("wl_driver", wl_stages) }}
{{ precharge(pre) }}
{{ sense(sen) }}

Vvdd VDD 0 {{ vdd }}
Vvss VSS 0 0
* stimulus at the block's pins: precharge released at t_pc, wordline-driver input rises at t_wl
Vpc pc_in 0 pulse({{ vdd }} 0 {{ t_pc }} {{ t_edge }} {{ t_edge }} 1 2)
Vwl wl_in 0 pulse(0 {{ vdd }} {{ t_wl }} {{ t_edge }} {{ t_edge }} 1 2)

* WL1 of the selected row: driver -> wire ({{ wl.n }} segments, {{ "%.1f" % wl.length_um }} um {{ wl.layer }})
Xwldrv wl_in wl0 VDD VSS wl_driver
{{ rc_wire("wl", wl) }}
{% for j in range(1, wl.n) %}
Xmate{{ j }} VDD VDD wl{{ j }} VSS VDD VSS cell6t_p3
{% endfor %}

* bitlines: wires ({{ bl.n }} segments, {{ "%.1f" % bl.length_um }} um {{ bl.layer }}); bl0 / blb0 are the open far ends
{{ rc_wire("bl", bl) }}
{{ rc_wire("blb", bl) }}
Xr0 bl1 blb1 wl{{ wl.n }} VSS VDD VSS cell6t_p3
{% for k in range(1, 16) %}
Xr{{ k }} bl{{ k + 1 }} blb{{ k + 1 }} VSS VSS VDD VSS cell6t_p3
{% endfor %}
Xpre pc_in bl{{ bl.n }} VDD VSS precharge
Xpreb pc_in blb{{ bl.n }} VDD VSS precharge
Xsense bl{{ bl.n }} sout VDD VSS sense
Xsenseb blb{{ bl.n }} soutb VDD VSS sense

{% set sel = 0 if case == "discharge" else 1 %}
.ic v(xr0.q)={{ sel * vdd }} v(xr0.qb)={{ (1 - sel) * vdd }}
{% for k in range(1, 16) %}
.ic v(xr{{ k }}.q)={{ (1 - sel) * vdd }} v(xr{{ k }}.qb)={{ sel * vdd }}
{% endfor %}
{% for j in range(1, wl.n) %}
.ic v(xmate{{ j }}.q)=0 v(xmate{{ j }}.qb)={{ vdd }}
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
meas tran v_bl find v(bl{{ bl.n }}) at={{ t_wl + t_sample }}
meas tran v_bl0 find v(bl{{ bl.n }}) at={{ t_wl }}
echo "LM v_sout=$&v_sout"
echo "LM v_bl=$&v_bl"
echo "LM v_bl0=$&v_bl0"
{% if wave %}
wrdata {{ out }}/wave.txt v(wl_in) v(wl{{ wl.n }}) v(bl{{ bl.n }}) v(sout) v(xr0.q)
{% endif %}
{% endblock %}
