* latchmargin bench {{ bench }}: corner {{ corner }}, {{ temp }} C, VDD {{ vdd }} V{% if samples[0] is not none %}, Monte Carlo seeds {{ samples[0] }}..{{ samples[-1] }}{% endif %}

.lib {{ model_lib }} {{ lib_section }}
.temp {{ temp }}
.param vdd={{ vdd }}
.option noinit
{# gmin, set here and nowhere else. A DC deck (its template sets `analysis = "dc"`: it runs `op` or `dc`)
    measures currents down to the sub-pA leakage of one holding cell and the sub-pA device currents that
    decide retention at low VDD and cold; ngspice's default gmin (1e-12 S on every junction, 1.8 pA per
    reverse-biased junction at 1.8 V) would be most of them. 1e-15 S: 1.8 fA per junction, 1-1.6 % of the
    cells' leakage at tt 27 C; lower made the op of the extracted twin miss its state at ss -40 C (why and
    the limit: latchmargin/benches/dc.py, GMIN_LIMIT; tests/test_gmin.py holds every DC deck to it).
    Transient decks keep the default: they measure delays, voltages and charges that uA-to-mA currents move
    over ns, where 1.8 pA is under 1e-5 of those currents (1.8 uV on a 1 fF node in 1 ns), and their large
    block decks keep the solver's usual conductance floor. #}
{% set dc_gmin = 1e-15 %}
{% if analysis is defined and analysis == "dc" %}
* DC deck: gmin {{ dc_gmin }} S, far below the smallest current measured (default 1e-12 S)
.option gmin={{ dc_gmin }}
{% endif %}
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
