{% include "_sw_header.j2" %}
* bypass mode: two equal tones from a 50 ohm source (available power {{ pin_dbm }} dBm each) into
* 50 ohm, DC-coupled at 0 V (the powered-down LNA's nodes)
VA s1 0 dc 0 sin(0 {{ amp }} {{ f1 }})
VB s s1 dc 0 sin(0 {{ amp }} {{ f2 }})
RS s rfin {{ rs }}
RL rfout 0 {{ rl }}
.options reltol={{ reltol }} vntol=1e-9 abstol=1e-14
.control
set num_threads=1
set fourgridsize=20000
set nfreqs={{ nharm }}
{%- for cand in candidates %}
{%- set i = loop.index0 + offset %}
echo "@@cand {{ i }}"
{%- set ven = ven_on %}
{% include "_sw_cand.j2" %}
let idd = -i(vdd)
wrdata {{ i }}_op.txt idd
{%- set tag = "bypass" %}
{% include "_pairs_dc.j2" %}
tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
echo "@@fourier {{ i }}"
fourier {{ fgrid }} v(rfout)
{%- set tag = "twotone" %}
{% include "_pairs_tran.j2" %}
destroy all
{%- endfor %}
echo "@@done"
.endc
.end
