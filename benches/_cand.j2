{#- per-candidate preamble: switch parameters, redraw mismatch, check the operating point -#}
echo "@@cand {{ i }}"
{%- for k, v in cand.items() %}
alterparam {{ k }}={{ v }}
{%- endfor %}
reset
op
let idd = -i(vdd)
{%- for q in hbts %}
let ic_{{ q.tag }} = {{ q.ic }}
let vbe_{{ q.tag }} = {{ q.b }} - {{ q.e }}
let vbc_{{ q.tag }} = {{ q.b }} - {{ q.c }}
let vce_{{ q.tag }} = {{ q.c }} - {{ q.e }}
let vcs_{{ q.tag }} = {{ q.c }}
{%- endfor %}
wrdata {{ i }}_op.txt idd{% for q in hbts %} ic_{{ q.tag }} vbe_{{ q.tag }} vbc_{{ q.tag }} vce_{{ q.tag }} vcs_{{ q.tag }}{% endfor %}
