{#- DC voltage of every rated device terminal pair after an op (arquel.measure.rating_violations);
    section "@@dc <i> <tag>" -#}
echo "@@dc {{ i }} {{ tag }}"
{%- for p in pairs %}
let rp_{{ loop.index0 }} = {{ p }}
print rp_{{ loop.index0 }}
{%- endfor %}
