{% include "_sw_header.j2" %}
* 50 ohm ports, DC-coupled to the switch: their dc values give each mode's node levels
* (bypass: the LNA powered down, nodes at ~0 V; LNA mode: in ~0.85 V, out ~0.7 V)
V1 rfin 0 dc {vdc1} ac 0 portnum 1 z0 {{ rs }}
V2 rfout 0 dc {vdc2} ac 0 portnum 2 z0 {{ rl }}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{%- for cand in candidates %}
{%- set i = loop.index0 + offset %}
echo "@@cand {{ i }}"
{%- for mode, ven, vdc1, vdc2 in modes %}
* ---- mode {{ mode }}
{% include "_sw_cand.j2" %}
let idd = -i(vdd)
let ien = -i(ven)
wrdata {{ i }}_op_{{ mode }}.txt idd ien
{%- if loop.last %}
* every mode of this candidate has an operating point (the runner's completion marker)
wrdata {{ i }}_op.txt idd
{%- endif %}
{%- set tag = mode %}
{% include "_pairs_dc.j2" %}
sp dec {{ ppd }} {{ fstart }} {{ fstop }}
let s11 = s_1_1
let s21 = s_2_1
let s12 = s_1_2
let s22 = s_2_2
wrdata {{ i }}_sp_{{ mode }}.txt s11 s21 s12 s22
sp dec {{ ppd_stab }} {{ stab_lo }} {{ stab_hi }}
let s11 = s_1_1
let s21 = s_2_1
let s12 = s_1_2
let s22 = s_2_2
wrdata {{ i }}_st_{{ mode }}.txt s11 s21 s12 s22
destroy all
{%- endfor %}
{%- endfor %}
echo "@@done"
.endc
.end
