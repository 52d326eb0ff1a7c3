{#- largest |V| of every rated device terminal pair over the transient (arquel.measure.KIT_RATINGS:
    the npn13G2's six pairs, substrate included, and every MOS pair); section "@@tmax <i> <tag>" -#}
echo "@@tmax {{ i }} {{ tag }}"
{%- for p in pairs %}
let rt_{{ loop.index0 }} = vecmax(abs({{ p }}))
print rt_{{ loop.index0 }}
{%- endfor %}
