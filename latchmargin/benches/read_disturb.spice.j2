{#- Read-disturb divider with real devices. For each pull-down-to-access ratio r: one 8T cell (devices
    of cell8t_devices, pd width = r * acc width) holding Q = 0, its write wordline on and both write
    bitlines at VDD (a half-selected cell on an active write wordline): the "0" node rises to q0_r<k>.
    Beside it, the inverter pu/pd that reads Q, swept alone: its switching point vm_r<k> (Vin = Vout). -#}
{% extends "bench_base.spice.j2" %}
{% set analysis = "dc" %}{# op / dc: gmin from bench_base.spice.j2 #}
{% from "cell8t_devices.j2" import cell8t_devices with context %}
{% block netlist %}
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin vin 0 0
{% for r in ratios %}
{% set k = loop.index0 %}
{% set s = cell_sizes[k] %}
* ratio {{ r }}: pd w={{ s.pd.w }}
{{ cell8t_devices(s, "_r%d" % k) }}
Vwwl_r{{ k }} WWL_r{{ k }} 0 {vdd}
Vwbl_r{{ k }} WBL_r{{ k }} 0 {vdd}
Vwblb_r{{ k }} WBLB_r{{ k }} 0 {vdd}
Vrbl_r{{ k }} RBL_r{{ k }} 0 {vdd}
Vrwl_r{{ k }} RWL_r{{ k }} 0 0
.nodeset v(Q_r{{ k }})=0 v(QB_r{{ k }})={{ vdd }}
Xinvp_r{{ k }} out_r{{ k }} vin VDD VDD {{ pfet }} w={{ s.pu.w }} l={{ s.pu.l }}
Xinvn_r{{ k }} out_r{{ k }} vin VSS VSS {{ nfet }} w={{ s.pd.w }} l={{ s.pd.l }}
{% endfor %}
{% endblock %}
{% block measure %}
op
{% for r in ratios %}
let q0 = v(Q_r{{ loop.index0 }})
let qb = v(QB_r{{ loop.index0 }})
echo "LM q0_r{{ loop.index0 }}=$&q0"
echo "LM qb_r{{ loop.index0 }}=$&qb"
{% endfor %}
dc vin 0 {{ vdd }} 0.002
{% for r in ratios %}
meas dc vm_r{{ loop.index0 }} find v(vin) when v(out_r{{ loop.index0 }})=v(vin)
echo "LM vm_r{{ loop.index0 }}=$&vm_r{{ loop.index0 }}"
{% endfor %}
{% endblock %}
