* latchmargin bench {{ bench }}: corner {{ corner }}, {{ temp }} C, VDD {{ vdd }} V{% if samples[0] is not none %}, Monte Carlo seeds {{ samples[0] }}..{{ samples[-1] }}{% endif %}

.lib {{ model_lib }} {{ lib_section }}
.temp {{ temp }}
.param vdd={{ vdd }}
.option noinit
{% block netlist %}{% endblock %}

.control
set noaskquit
{% for k in samples %}
{% if k is not none %}
* sample {{ k }}: seed k, then re-parse so every instance draws new mismatch
setseed {{ k }}
reset
echo "LM_SAMPLE {{ k }}"
{% endif %}
{% block measure scoped %}{% endblock %}
{% endfor %}
.endc
.end
