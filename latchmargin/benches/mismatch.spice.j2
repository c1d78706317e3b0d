{# Threshold of isolated devices by the constant-current method (I = 100 nA * W/L at |Vds| = 0.1 V):
   one nfet and one pfet of each size listed, so the Monte Carlo proof can compare the per-sample spread
   of Vth with the library's mismatch model. #}
{% extends "bench_base.spice.j2" %}
{% set analysis = "dc" %}{# op / dc: gmin from bench_base.spice.j2 #}
{% block netlist %}
Vg g 0 0
{% for d in devices %}
* {{ d.kind }} W={{ d.w }} L={{ d.l }}
{% if d.kind == "n" %}
X{{ loop.index }} d{{ loop.index }} g 0 0 {{ nfet }} w={{ d.w }} l={{ d.l }}
Vd{{ loop.index }} d{{ loop.index }} 0 0.1
{% else %}
X{{ loop.index }} d{{ loop.index }} gp{{ loop.index }} vp vp {{ pfet }} w={{ d.w }} l={{ d.l }}
Vd{{ loop.index }} d{{ loop.index }} 0 {{ vdd - 0.1 }}
E{{ loop.index }} gp{{ loop.index }} 0 vp g 1
{% endif %}
{% endfor %}
Vp vp 0 {{ vdd }}
{% endblock %}
{% block measure %}
dc Vg 0 {{ vdd }} 0.002
{% for d in devices %}
{% if d.kind == "n" %}
let i{{ loop.index }} = -i(Vd{{ loop.index }})
{% else %}
let i{{ loop.index }} = i(Vd{{ loop.index }})
{% endif %}
meas dc vth{{ loop.index }} find v(g) when i{{ loop.index }}={{ 1e-7 * d.w / d.l }} cross=1
echo "LM vth{{ loop.index }}=$&vth{{ loop.index }}"
{% endfor %}
{% endblock %}
