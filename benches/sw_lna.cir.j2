{% include "_sw_libs.j2" %}
* LNA mode: the LNA (its committed sized netlist, trim code {{ code }}){% if attach %} with the switch off
* (en = 0) attached across it: input pad to output{% else %} alone: the reference deck of the
* LNA-mode deltas (same corner, same bench parts){% endif %}
.include {{ lna_file }}
* ---- bench parts (ideal; never inside a block) ----
VDD vdd 0 dc {{ vdd }}
VEN en 0 dc 0
VT0 t0 0 dc {{ trim[0] }}
VT1 t1 0 dc {{ trim[1] }}
VT2 t2 0 dc {{ trim[2] }}
* LNA mode: the LNA's power-down pin low (enabled)
VPD pd 0 dc 0
X2 in out vdd 0 t0 t1 t2 pd lna_nc
{%- if attach %}
X1 in out en vdd 0 {{ block }}
{%- endif %}
* no .nodeset: the one this bench had (m and b3 at vdd - 10 mV, in 0.85 V, out 0.7 V, for a
* singular matrix inside XRH from all-zero) stopped the operating point at slow/0 C with the
* power-down LNA ("timestep too small" in XQ1_0), whose XSM now holds m; without it the operating
* point converges at all 5 corner sets x 0/27/85 C, alone and with the switch, to the same node
* voltages (within 2 uV) wherever both converged
* Only the input as a first guess (issue 22): with the input stabiliser (in -> XRS -> sn -> XCS)
* the operating point from all-zero failed at fast/85 C with the switch attached ("timestep too
* small" in XQ1_0); v(in) at Q1's base level converges at every corner set x 0/27/85 C
.nodeset v(in)=0.85
* 50 ohm ports (noiseless: .noise gives the circuit's own noise) behind the board DC blocks
V1 p1 0 dc 0 ac 0 portnum 1 z0 {{ rs }}
V2 p2 0 dc 0 ac 0 portnum 2 z0 {{ rl }}
CB1 p1 in {{ cblock }}
CB2 p2 out {{ cblock }}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{%- for cand in candidates %}
{%- set i = loop.index0 + offset %}
echo "@@cand {{ i }}"
{%- for k, v in cand.items() %}
alterparam {{ k }}={{ v }}
{%- endfor %}
reset
op
let idd = -i(vdd)
wrdata {{ i }}_lop.txt idd
wrdata {{ i }}_op.txt idd
{%- if attach %}
{%- set tag = "lna" %}
{% include "_pairs_dc.j2" %}
{%- endif %}
sp dec {{ ppd }} {{ fstart }} {{ fstop }}
let s11 = s_1_1
let s21 = s_2_1
let s12 = s_1_2
let s22 = s_2_2
wrdata {{ i }}_lsp.txt s11 s21 s12 s22
noise v(p2) V1 dec {{ ppd }} {{ fstart }} {{ fstop }}
setplot noise1
wrdata {{ i }}_lnz.txt inoise_spectrum onoise_spectrum
sp dec {{ ppd_stab }} {{ stab_lo }} {{ stab_hi }}
let s11 = s_1_1
let s21 = s_2_1
let s12 = s_1_2
let s22 = s_2_2
wrdata {{ i }}_lst.txt s11 s21 s12 s22
destroy all
{%- endfor %}
echo "@@done"
.endc
.end
