{# Block timing (benches/block_timing.py): the pattern deck's block and pin stimulus, timed on a short
   vector instead of checked cycle by cycle.
   ta_*   read: DOUT_<f><c> rising through VDD/2 after the read word-line pin's mid-edge (t0 in the name's
          tuple, subtracted in Python), every read of a 1;
   tq_* / tqb_*  transfer: the destination cell's rising node through 90 % and its falling node through
          10 % of VDD after the transfer pin's mid-edge, every cell the copy changes;
   tw_* / twb_*  write: the written cell's rising and its falling node through VDD/2 after the write
          word-line pin's mid-edge (the later of the two: the cell has flipped; a node-to-node crossing
          cannot be measured on extracted net names, which hold a "/");
   rd_*   every read's DOUT at the end of its phase (the read-back, checked against the model). #}
{% extends "pattern.spice.j2" %}
{% block measure %}
tran {{ t_step }} {{ t_stop }}
{% for name, node, t in samples_at %}
meas tran {{ name }} find v({{ node }}) at={{ "%.5g" % t }}
echo "LM {{ name }}=$&{{ name }}"
{% endfor %}
{% for name, node, t0 in timing.read %}
meas tran {{ name }} when v({{ node }})={{ vdd / 2 }} rise=1 td={{ "%.5g" % t0 }}
echo "LM {{ name }}=$&{{ name }}"
{% endfor %}
{% for name, rising, falling, t0 in timing.transfer %}
meas tran tq_{{ name }} when v({{ rising }})={{ 0.9 * vdd }} rise=1 td={{ "%.5g" % t0 }}
echo "LM tq_{{ name }}=$&tq_{{ name }}"
meas tran tqb_{{ name }} when v({{ falling }})={{ 0.1 * vdd }} fall=1 td={{ "%.5g" % t0 }}
echo "LM tqb_{{ name }}=$&tqb_{{ name }}"
{% endfor %}
{% for name, rising, falling, t0 in timing.write %}
meas tran tw_{{ name }} when v({{ rising }})={{ vdd / 2 }} rise=1 td={{ "%.5g" % t0 }}
echo "LM tw_{{ name }}=$&tw_{{ name }}"
meas tran twb_{{ name }} when v({{ falling }})={{ vdd / 2 }} fall=1 td={{ "%.5g" % t0 }}
echo "LM twb_{{ name }}=$&twb_{{ name }}"
{% endfor %}
{% endblock %}
