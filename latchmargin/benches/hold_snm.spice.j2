{# Butterfly of one storage core (hold: word lines off; half-select: WWL on, write bitlines at VDD).
   One cell instance; each VTC is traced by forcing one storage node through a resistor that is 1 mOhm
   while it forces and 1 POhm while the other node is forced, so both curves come from the same cell
   (same mismatch draw in Monte Carlo). The sweep repeats for every supply in `vdds` (retention reuses
   this deck); rows go to <data>/vtc_<sample>_{q,qb}.txt, the SNM is computed in Python.
   params: block, vdds, points, wwl_on, data, pu1_extra_w (0: none; else a bench-side pfet beside pu1,
   the deliberate skew of the test). #}
{% extends "bench_base.spice.j2" %}
{% set analysis = "dc" %}{# dc sweeps: gmin from bench_base.spice.j2 (retention's low-VDD, cold butterflies need it) #}
{% from "cell_netlist.j2" import cell_netlist, dut, node, other, subckt_of with context %}
{% block netlist %}
{{ cell_netlist(subckt_of(block)) }}
{{ dut(block, "c") }}
Vdd vdd 0 {vdd}
Vwbl wbl 0 {vdd}
Vwblb wblb 0 {vdd}
Vrbl rbl 0 {vdd}
Vwwl wwl 0 {{ "{vdd}" if wwl_on else 0 }}
Vrwl rwl 0 0
* forcing sources on the storage nodes (the measurement itself)
Vfq fq 0 0
Rfq fq {{ node(block, "c", "q") }} 1e-3
Vfqb fqb 0 0
Rfqb fqb {{ node(block, "c", "qb") }} 1e15
{% if pu1_extra_w %}
* deliberate skew: extra pull-up beside pu1 (output Q, input QB)
Xskew {{ node(block, "c", "q") }} {{ node(block, "c", "qb") }} vdd vdd {{pfet}} w={{pu1_extra_w}} l={{sizes.cell8t.pu.l}}
{% endif %}
{% if block in ("twin_a", "twin_b", "twin6_a", "twin6_b") %}
* the idle half of the twin holds a 1
.nodeset v({{ other(block, "c", "q") }})={vdd} v({{ other(block, "c", "qb") }})=0
{% endif %}
{% endblock %}
{% block measure %}
{% set tag = "nom" if k is none else k %}
set wr_singlescale
set appendwrite
shell rm -f {{data}}/vtc_{{tag}}_q.txt {{data}}/vtc_{{tag}}_qb.txt
let nsweep = 0
foreach v {{ vdds | map("round", 4) | join(" ") }}
  let step = $v / {{points}}
  let stop = $v + step / 2
  alter Vdd dc = $v
  alter Vwbl dc = $v
  alter Vwblb dc = $v
  alter Vrbl dc = $v
{% if wwl_on %}
  alter Vwwl dc = $v
{% endif %}
  alter Rfq = 1e-3
  alter Rfqb = 1e15
  dc Vfq 0 $&stop $&step
  let vddcol = 0 * v({{ node(block, "c", "qb") }}) + $v
  wrdata {{data}}/vtc_{{tag}}_q.txt v({{ node(block, "c", "qb") }}) vddcol
  destroy
  alter Rfq = 1e15
  alter Rfqb = 1e-3
  dc Vfqb 0 $&stop $&step
  let vddcol = 0 * v({{ node(block, "c", "q") }}) + $v
  wrdata {{data}}/vtc_{{tag}}_qb.txt v({{ node(block, "c", "q") }}) vddcol
  destroy
  let nsweep = nsweep + 1
end
echo "LM sweeps=$&nsweep"
{% endblock %}
