{% include "_sw_header.j2" %}
* mode change: a small tone ({{ pin_dbm }} dBm at {{ f0 }} Hz) from 50 ohm into 50 ohm while en
* rises to {{ ven_on }} V at {{ t_on }} s and falls back at {{ t_off }} s ({{ t_edge }} s edges)
VA s 0 dc 0 sin(0 {{ amp }} {{ f0 }})
RS s rfin {{ rs }}
RL rfout 0 {{ rl }}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{%- for cand in candidates %}
{%- set i = loop.index0 + offset %}
echo "@@cand {{ i }}"
{%- set ven = 0 %}
{% include "_sw_cand.j2" %}
let idd = -i(vdd)
wrdata {{ i }}_op.txt idd
tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
{%- set tag = "mode" %}
{% include "_pairs_tran.j2" %}
linearize v(rfout)
wrdata {{ i }}_mode.txt v(rfout)
destroy all
{%- endfor %}
echo "@@done"
.endc
.end
