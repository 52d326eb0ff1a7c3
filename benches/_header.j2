* arquel bench {{ bench }}: {{ block }} at corner {{ corner.name }} ({{ corner.temp_c }} C), {{ candidates|length }} candidate(s)
* Rendered from benches/{{ bench }}.cir.j2; one ngspice process per corner evaluates every candidate.
{%- for f, s in corner.libs %}
.lib {{ f }} {{ s }}
{%- endfor %}
.temp {{ corner.temp_c }}
* parameters of the first candidate; later candidates change them with alterparam + reset
.param {% for k, v in candidates[0].items() %}{{ k }}={{ v }} {% endfor %}
.include {{ dut_file }}
* ---- board / bench parts (ideal; never inside the block) ----
VDD vdd 0 dc {{ vdd }} {{ vdd_extra|default('') }}
VT0 t0 0 dc {tb0*{{ vdd }}}
VT1 t1 0 dc {tb1*{{ vdd }}}
VT2 t2 0 dc {tb2*{{ vdd }}}
VPD pd 0 dc {{ (pd|default(0)) * vdd }}
X1 in out vdd 0 t0 t1 t2 pd {{ block }}
{%- if not (pd|default(0)) %}
* first guess of the input's DC level (Q1's base, ~0.83 V at typ): with the input stabiliser's node
* (sn, behind its rppd on `in`, held only by its MIM) one of 200 mismatch samples met a singular
* matrix from all-zero (issue 22). Only a guess: where both converged, the S-parameters agreed to 1e-9.
* The follower's and the output's levels too (typ, code 3): from v(in) alone the operating point
* at sf/27 C, code 3 failed ("timestep too small" in XQ1), which the trim calibration met.
.nodeset v(in)=0.85 v(x1.x)=0.83 v(out)=0.54 v(x1.b3)=1.45 v(x1.e3)=0.61 v(x1.c3)=1.24
{%- endif %}
{%- if allow|default([]) %}
* layout allowances (arquel size): the last extraction's wiring capacitance per net, bench-only,
* so the search sees the post-layout loading of the nodes it sizes (designs/<block>/parasitics.yaml)
{%- for a in allow %}
CPAR{{ loop.index }} {{ a[0] }} {{ a[1] }} {{ a[2] }}
{%- endfor %}
{%- endif %}
