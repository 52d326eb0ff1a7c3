{% include "_header.j2" %}
* single tone from a 50 ohm source; its amplitude is the parameter 'amp' (swept by alterparam)
.param amp={{ amps[0] }}
VA s 0 dc 0 sin(0 {amp} {{ f0 }})
RS s p1 {{ rs }}
RL p2 0 {{ rl }}
CB1 p1 in {{ cblock }}
CB2 p2 out {{ cblock }}
.options reltol=1e-4 vntol=1e-7
.control
* one OpenMP thread per ngspice process, whatever --jobs: parallel runs are processes
set num_threads=1
set fourgridsize=20000
set nfreqs={{ nharm }}
{%- for cand in candidates %}
{%- set i = loop.index0 + offset %}
{% include "_cand.j2" %}
{%- for a in amps %}
alterparam amp={{ a }}
reset
tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
echo "@@fourier {{ i }} {{ loop.index0 }}"
fourier {{ fgrid }} v(p2)
{#- every input level: the rating row is judged up to the spec's level, the maximum-input
    rating is read across the sweep #}
{%- set tag = loop.index0 %}
{% include "_pairs_tran.j2" %}
destroy all
{%- endfor %}
{%- endfor %}
echo "@@done"
.endc
.end
