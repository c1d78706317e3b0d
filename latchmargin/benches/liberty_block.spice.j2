{# Liberty characterization of the twin register file block (cells/twin_rf.spice.j2, 16 x 8), one
   experiment per deck, built by latchmargin/views/liberty.py:
     read     RWL_A0/RWL_B0 -> DOUT (rise) and PC -> DOUT (fall) at one output load, a cycle per input slew
     transfer TA2B or TB2A copying every word (every destination cell changes)
     write    one write phase with DIN or WE moved against the WWL fall (setup/hold bisection)
     pins     leakage with all inputs low and the storage held, then a pulse on one pin of each class
   Every input pin is a piece-wise linear source at the block's pins; the DOUT pins carry a capacitor
   (the Liberty output load); nothing else touches the block. Storage is set by .ic (schematic node names).
   Supplies are vdd_rail/vss_rail: see benches/pattern.spice.j2 (ngspice reads late X-line tokens as params).
   Context: block_params (rows, cols, sizes, blk, wires, netlist), stimulus [(pin, [(t, v)])], pins,
   c_load (F, every DOUT), storage {(file, row, col): bit}, t_step, t_stop,
   delays [(name, trig node, trig V, trig edge, targ node, targ V, targ edge, td)],
   finds [(name, node, t)], integrals [(name, current expr, from, to)]. #}
{% extends "bench_base.spice.j2" %}
{% block netlist %}
{% include "twin_rf.spice.j2" %}
.option klu

Vvdd vdd_rail 0 {{ vdd }}
Vvss vss_rail 0 0
{% for pin, points in stimulus %}
V{{ pin }} {{ pin | lower }} 0 pwl(
{% for chunk in points | batch(6) %}
+ {% for t, v in chunk %}{{ "%.5g" % t }} {{ "%.4g" % v }} {% endfor %}

{% endfor %}
+ )
{% endfor %}
Xrf {{ pins | map("lower") | join(" ") | replace(" vdd vss", " vdd_rail vss_rail") }} twin_rf
* output load of every DOUT pin
{% for p in pins if p.startswith("DOUT") %}
Cload_{{ p | lower }} {{ p | lower }} 0 {{ "%.4g" % c_load }}
{% endfor %}
{% for (f, r, c), bit in storage.items() %}
.ic v(xrf.xc{{r}}_{{c}}.q_{{f}})={{ bit * vdd }} v(xrf.xc{{r}}_{{c}}.qb_{{f}})={{ (1 - bit) * vdd }}
{% endfor %}
{% endblock %}
{% block measure %}
tran {{ t_step }} {{ t_stop }}
{% for name, a, va, ea, b, vb, eb, td in delays %}
meas tran {{ name }} trig v({{ a }}) val={{ "%.4g" % va }} td={{ "%.5g" % td }} {{ ea }}=1 targ v({{ b }}) val={{ "%.4g" % vb }} td={{ "%.5g" % td }} {{ eb }}=1
echo "LM {{ name }}=$&{{ name }}"
{% endfor %}
{% for name, node, t in finds %}
meas tran {{ name }} find v({{ node }}) at={{ "%.5g" % t }}
echo "LM {{ name }}=$&{{ name }}"
{% endfor %}
{% for name, expr, t0, t1 in integrals %}
meas tran {{ name }} integ {{ expr }} from={{ "%.5g" % t0 }} to={{ "%.5g" % t1 }}
echo "LM {{ name }}=$&{{ name }}"
{% endfor %}
{% endblock %}
