{# A 10T column of {{ rows }} rows on one virtual supply, written under assist (block col10t).
   Row 0 is written Q 1 -> 0 through WBL = 0, WBLB = VDD; rows 1.. hold alternating data (odd rows Q=1,
   even rows Q=0) with WWL off on the same collapsed VVDD and the same driven write bitlines (WCOL on):
   the column mates the assist must not disturb. VVDD runs the column as an RC wire (taps vv1..vv{{rows}},
   the switch at vv0 drives the near end; row 0 sits at the far end).
   Stimulus at the column's pins only: WA, WCOL, WWL0, the bitlines, RWL off, RBL at VDD. #}
{% extends "bench_base.spice.j2" %}
{% from "periphery.spice.j2" import rc_wire with context %}
{% from "cell_netlist.j2" import cell_netlist with context %}
{% block netlist %}
{{ cell_netlist("cell10t") }}
Vvdd VDD 0 {{ vdd }}
Vvss VSS 0 0
Vwbl wbl 0 pwl(0 {{ vdd }} {{ t_data }} {{ vdd }} {{ t_data + t_edge }} 0)
Vwblb wblb 0 {{ vdd }}
Vrbl rbl 0 {{ vdd }}
Vwa wa 0 pulse(0 {{ vdd }} {{ t_on }} {{ t_edge }} {{ t_edge }} {{ t_off - t_on }} 1)
Vwcol wcol 0 pulse(0 {{ vdd }} {{ t_on }} {{ t_edge }} {{ t_edge }} {{ t_off - t_on }} 1)
Vwwl wwl0 0 pulse(0 {{ vdd }} {{ t_wl }} {{ t_edge }} {{ t_edge }} {{ t_wl_w }} 1)
Xsw wa vv0 VDD VSS vvdd_switch
{{ rc_wire("vv", vvdd_wire) }}
X0 wbl wblb rbl wwl0 wcol VSS vv{{ rows }} VDD VSS cell10t
{% for k in range(1, rows) %}
X{{ k }} wbl wblb rbl VSS wcol VSS vv{{ rows - k }} VDD VSS cell10t
{% endfor %}
.ic v(x0.q)={{ vdd }} v(x0.qb)=0
{% for k in range(1, rows) %}
.ic v(x{{ k }}.q)={{ (k % 2) * vdd }} v(x{{ k }}.qb)={{ (1 - k % 2) * vdd }}
{% endfor %}
{% endblock %}
{% block measure %}
tran 10p {{ t_stop }}
meas tran t_in when v(wwl0)={{ vdd / 2 }} rise=1
meas tran t_flip when v(x0.q)=v(x0.qb) fall=1
let write_time = t_flip - t_in
echo "LM write_time=$&write_time"
meas tran vvdd_min min v(vv{{ rows }})
echo "LM vvdd_min=$&vvdd_min"
meas tran q0_end find v(x0.q) at={{ t_stop }}
echo "LM q0_end=$&q0_end"
{% for k in range(1, rows) %}
* column mate {{ k }}: its stored difference (sign of its data) over the run and at the end
let d{{ k }} = {{ "v(x%d.q) - v(x%d.qb)" % (k, k) if k % 2 else "v(x%d.qb) - v(x%d.q)" % (k, k) }}
meas tran dmin{{ k }} min d{{ k }}
meas tran dend{{ k }} find d{{ k }} at={{ t_stop }}
echo "LM dmin{{ k }}=$&dmin{{ k }}"
echo "LM dend{{ k }}=$&dend{{ k }}"
{% endfor %}
{% if k is none %}
set wr_singlescale
wrdata {{ out }}/wave.txt v(wa) v(wwl0) v(vv{{ rows }}) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb)
{% endif %}
{% endblock %}
