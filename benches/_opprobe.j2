{#- after an op: supply current, the supply at the block's pin (the supply row reads it), every
    HBT's terminal voltages and Ic -> <i>_<opfile>.txt (opfile, opextra: further vectors defined
    by the caller) -#}
let idd = -i(vdd)
let vdd_pin = v(vdd)
{%- for q in hbts %}
let ic_{{ q.tag }} = {{ q.ic }}
let vbe_{{ q.tag }} = {{ q.b }} - {{ q.e }}
let vbc_{{ q.tag }} = {{ q.b }} - {{ q.c }}
let vce_{{ q.tag }} = {{ q.c }} - {{ q.e }}
let vcs_{{ q.tag }} = {{ q.c }} - {{ q.s }}
let vbs_{{ q.tag }} = {{ q.b }} - {{ q.s }}
let ves_{{ q.tag }} = {{ q.e }} - {{ q.s }}
{%- endfor %}
wrdata {{ i }}_{{ opfile }}.txt idd vdd_pin{% for x in opextra %} {{ x }}{% endfor %}{% for q in hbts %} ic_{{ q.tag }} vbe_{{ q.tag }} vbc_{{ q.tag }} vce_{{ q.tag }} vcs_{{ q.tag }} vbs_{{ q.tag }} ves_{{ q.tag }}{% endfor %}