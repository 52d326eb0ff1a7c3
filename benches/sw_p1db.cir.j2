{% include "_sw_header.j2" %}
* bypass mode: one tone from a 50 ohm source, amplitude 'amp' swept by alterparam, into 50 ohm
.param amp={{ amps[0] }}
VA s 0 dc 0 sin(0 {amp} {{ f0 }})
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
{%- for a in amps %}
{%- set j = loop.index0 %}
alterparam amp={{ a }}
reset
tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
echo "@@fourier {{ i }} {{ j }}"
fourier {{ fgrid }} v(rfout)
{%- set tag = "p1db %d" % j %}
{% include "_pairs_tran.j2" %}
destroy all
{%- endfor %}
{%- endfor %}
echo "@@done"
.endc
.end
