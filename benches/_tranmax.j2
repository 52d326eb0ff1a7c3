{#- largest terminal-pair voltage of every HBT over the transient (1.5 V invariant) -#}
echo "@@tmax {{ i }}"
{%- for q in hbts %}
let tbe_{{ q.tag }} = vecmax(abs({{ q.b }} - {{ q.e }}))
let tbc_{{ q.tag }} = vecmax(abs({{ q.b }} - {{ q.c }}))
let tce_{{ q.tag }} = vecmax(abs({{ q.c }} - {{ q.e }}))
let tcs_{{ q.tag }} = vecmax(abs({{ q.c }}))
print tbe_{{ q.tag }} tbc_{{ q.tag }} tce_{{ q.tag }} tcs_{{ q.tag }}
{%- endfor %}
