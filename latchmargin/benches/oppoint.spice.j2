{#- Operating points of single sky130 devices at the sizes we use (hand analysis inputs).
    Per device `k` (type n/p, width w, length l; drain and source diffusion `dl` um long, a layout estimate):
      k_rlin   on-resistance, |Vgs| = VDD, |Vds| = 50 mV                    (linear region)
      k_reff   switching resistance 1/2 (VDD/I(VDD) + (VDD/2)/I(VDD/2)), |Vgs| = VDD  (Rabaey)
      k_cg     gate charge / VDD for a 0 -> VDD gate step, drain and source at the source rail
      k_cd     drain charge / VDD for a 0 -> VDD drain step, device off (junction + overlap)
    Divider curves (read-disturb hand model), nfet of width w at gate VDD, at storage-node voltage v:
      acc_i_<j>  access device, drain VDD (bitline), source at v
      pd_i_<j>   pull-down, drain at v, source 0 -#}
{% extends "bench_base.spice.j2" %}
{% set analysis = "dc" %}{# op, then a 1.2 ns tran of gate and drain charge (fC, far above gmin x VDD x 1 ns): gmin from bench_base.spice.j2 #}
{% block netlist %}
{% for d in devices %}
{% set fet = nfet if d.type == "n" else pfet %}
{% set rail = "0" if d.type == "n" else "vdd_" ~ d.key %}
{% set on = "vdd" if d.type == "n" else "0" %}
{% set geo = "w=%g l=%g ad=%g as=%g pd=%g ps=%g" % (d.w, d.l, d.w * dl, d.w * dl, 2 * (d.w + dl), 2 * (d.w + dl)) %}
* {{ d.key }}: {{ d.type }}fet w={{ d.w }} l={{ d.l }}
Vs_{{ d.key }} vdd_{{ d.key }} 0 {vdd}
Vgon_{{ d.key }} g_{{ d.key }} 0 {{ '{' ~ on ~ '}' }}
{% for b, vds in [("lin", 0.05), ("half", vdd / 2), ("full", vdd)] %}
Vd{{ b }}_{{ d.key }} d{{ b }}_{{ d.key }} 0 {{ "%g" % (vds if d.type == "n" else vdd - vds) }}
X{{ b }}_{{ d.key }} d{{ b }}_{{ d.key }} g_{{ d.key }} {{ rail }} {{ rail }} {{ fet }} {{ geo }}
{% endfor %}
Vcg_{{ d.key }} cg_{{ d.key }} 0 pwl(0 {{ '{' ~ ('0' if d.type == 'n' else 'vdd') ~ '}' }} 1n {{ '{' ~ ('vdd' if d.type == 'n' else '0') ~ '}' }})
Xcg_{{ d.key }} {{ rail }} cg_{{ d.key }} {{ rail }} {{ rail }} {{ fet }} {{ geo }}
Vcd_{{ d.key }} cd_{{ d.key }} 0 pwl(0 {{ '{' ~ ('0' if d.type == 'n' else 'vdd') ~ '}' }} 1n {{ '{' ~ ('vdd' if d.type == 'n' else '0') ~ '}' }})
Xcd_{{ d.key }} cd_{{ d.key }} {{ rail }} {{ rail }} {{ rail }} {{ fet }} {{ geo }}
{% endfor %}
Vbl bl 0 {vdd}
Vwl wl 0 {vdd}
{% for v in curve %}
Vacc_{{ loop.index0 }} sacc_{{ loop.index0 }} 0 {{ v }}
Xacc_{{ loop.index0 }} bl wl sacc_{{ loop.index0 }} 0 {{ nfet }} w={{ acc.w }} l={{ acc.l }}
Vpd_{{ loop.index0 }} dpd_{{ loop.index0 }} 0 {{ v }}
Xpd_{{ loop.index0 }} dpd_{{ loop.index0 }} wl 0 0 {{ nfet }} w={{ pd.w }} l={{ pd.l }}
{% endfor %}
{% endblock %}
{% block measure %}
op
{% for d in devices %}
let r_lin = 0.05 / abs(i(vdlin_{{ d.key }}))
let r_eff = 0.5 * ({{ vdd }} / abs(i(vdfull_{{ d.key }})) + 0.5 * {{ vdd }} / abs(i(vdhalf_{{ d.key }})))
echo "LM {{ d.key }}_rlin=$&r_lin"
echo "LM {{ d.key }}_reff=$&r_eff"
{% endfor %}
{% for v in curve %}
let ia = abs(i(vacc_{{ loop.index0 }}))
let ip = abs(i(vpd_{{ loop.index0 }}))
echo "LM acc_i_{{ loop.index0 }}=$&ia"
echo "LM pd_i_{{ loop.index0 }}=$&ip"
{% endfor %}
tran 5p 1.2n
{% for d in devices %}
meas tran {{ d.key }}_qg integ i(vcg_{{ d.key }}) from=0 to=1.2n
meas tran {{ d.key }}_qd integ i(vcd_{{ d.key }}) from=0 to=1.2n
let cg = abs({{ d.key }}_qg) / {{ vdd }}
let cd = abs({{ d.key }}_qd) / {{ vdd }}
echo "LM {{ d.key }}_cg=$&cg"
echo "LM {{ d.key }}_cd=$&cd"
{% endfor %}
{% endblock %}
