{#- per-candidate preamble: switch parameters, redraw mismatch, check the operating point -#}
echo "@@cand {{ i }}"
{%- for k, v in cand.items() %}
alterparam {{ k }}={{ v }}
{%- endfor %}
reset
op
{%- set opfile = "op" %}
{%- set opextra = [] %}
{% include "_opprobe.j2" %}
{%- set tag = "op" %}
{% include "_pairs_dc.j2" %}
