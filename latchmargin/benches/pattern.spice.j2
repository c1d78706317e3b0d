{# Pattern test of the twin register file block (cells/twin_rf.spice.j2), rows x cols.
   Every pin of the block is driven by a piece-wise linear source built in benches/pattern.py from the
   cycle list of latchmargin.regfile_model.pattern_vectors (timing: views/twin_rf16x8_pins.md).
   At the end of the access phase of every cycle that reads, each read port's DOUT is sampled:
   rd_<file>_c<cycle>_b<bit> (volts). Storage starts at 0 (schematic; `ic`); the test never reads a word
   it has not written. With `block` set, the extracted block's file is included instead of the template.
   Delays (pattern.delays_at): read access ta_* and transfer tx_* (absolute times).
   The supplies are named vdd_rail/vss_rail, not vdd/vss: ngspice 45 substitutes a .param for a node
   token beyond the 99th of an X line, and `.param vdd` then left the 16x8 block's VDD pin floating. #}
{% extends "bench_base.spice.j2" %}
{% block netlist %}
{% if block %}
* the extracted block (subckt twin_rf, same pins)
.include {{ block }}
{% else %}
{% include "twin_rf.spice.j2" %}
{% endif %}
* KLU: a third of the Sparse solver's time on the block
.option klu
{% if rshunt %}
* a faulted layout: the opened gate's net floats
.option rshunt={{ rshunt }}
{% endif %}

Vvdd vdd_rail 0 {{ vdd }}
Vvss vss_rail 0 0
* stimulus at the block's pins only
{% for pin, points in stimulus %}
V{{ pin }} {{ pin | lower }} 0 pwl(
{% for chunk in points | batch(6) %}
+ {% for t, v in chunk %}{{ "%.4g" % t }} {{ "%.4g" % v }} {% endfor %}

{% endfor %}
+ )
{% endfor %}
Xrf {{ pins | map("lower") | join(" ") | replace(" vdd vss", " vdd_rail vss_rail") }} twin_rf
{% for chunk in ic | batch(4) %}
.ic{% for n, v in chunk %} v({{ n }})={{ v }}{% endfor %}

{% endfor %}
{% endblock %}
{% block measure %}
tran {{ t_step }} {{ t_stop }}
{% for name, node, t in samples_at %}
meas tran {{ name }} find v({{ node }}) at={{ "%.5g" % t }}
echo "LM {{ name }}=$&{{ name }}"
{% endfor %}
{% for name, node, t0 in delays_at.read %}
meas tran {{ name }} when v({{ node }})={{ vdd / 2 }} rise=1 td={{ "%.5g" % t0 }}
echo "LM {{ name }}=$&{{ name }}"
{% endfor %}
{% for name, node, t0 in delays_at.transfer %}
meas tran {{ name }} when v({{ node }})={{ vdd / 2 }} fall=1 td={{ "%.5g" % t0 }}
echo "LM {{ name }}=$&{{ name }}"
{% endfor %}
{% endblock %}
