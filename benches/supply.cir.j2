{% include "_header.j2" %}
* supply-injection set-up of "Noise figure of a 900 MHz UHF RFID LNA under power/ground noise", sections 3 and 4: a tone on VDD ({{ vtone }} V at {{ fsup }} Hz) while a small input tone
* ({{ pin_dbm }} dBm at {{ fsig }} Hz) passes; the output spur at fsup gives the VDD->out transfer
VA s 0 dc 0 sin(0 {{ amp }} {{ fsig }})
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
tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
echo "@@fourier {{ i }}"
fourier {{ fgrid }} v(p2)
{%- set tag = "tran" %}
{% include "_pairs_tran.j2" %}
destroy all
{%- endfor %}
echo "@@done"
.endc
.end
