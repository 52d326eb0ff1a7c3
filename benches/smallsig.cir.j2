{% include "_header.j2" %}
* 50 ohm ports (noiseless in ngspice: .noise then gives the DUT's own noise), board DC blocks
V1 p1 0 dc 0 ac 0 portnum 1 z0 {{ rs }}
V2 p2 0 dc 0 ac 0 portnum 2 z0 {{ rl }}
CB1 p1 in {{ cblock }}
CB2 p2 out {{ cblock }}
.control
* one OpenMP thread per ngspice process, whatever --jobs: parallel runs are processes
set num_threads=1
set wr_singlescale
set wr_vecnames
{%- for cand in candidates %}
{%- set i = loop.index0 + offset %}
{%- if seed is defined %}
* mismatch sample {{ (sample0|default(0)) + i }}: its own seed, so its draw does not depend on how the samples
* are split between processes (the reset in the preamble below draws it)
setseed {{ seed * 100003 + (sample0|default(0)) + i + 1 }}
{%- endif %}
{% include "_cand.j2" %}
sp dec {{ ppd }} {{ fstart }} {{ fstop }} 1
let s11 = s_1_1
let s21 = s_2_1
let s12 = s_1_2
let s22 = s_2_2
let nfsp = nf
wrdata {{ i }}_sp.txt s11 s21 s12 s22 nfsp
noise v(p2) V1 dec {{ ppd }} {{ fstart }} {{ fstop }}
setplot noise1
wrdata {{ i }}_nz.txt inoise_spectrum onoise_spectrum
* supply transfer VDD -> output (eq. (5) of "Noise figure of a 900 MHz UHF RFID LNA under power/ground noise", section 4): unit ac on VDD, input port quiet
alter vdd ac = 1
ac dec {{ ppd }} {{ fstart }} {{ fstop }}
let tvdd = v(p2)
wrdata {{ i }}_ps.txt tvdd
alter vdd ac = 0
* stability: S-parameters 10 MHz - 50 GHz (no noise) for Rollett K, |Delta| and Edwards-Sinsky mu
sp dec {{ ppd_stab|default(20) }} 1e7 5e10
let s11 = s_1_1
let s21 = s_2_1
let s12 = s_1_2
let s22 = s_2_2
wrdata {{ i }}_st.txt s11 s21 s12 s22
destroy all
{%- endfor %}
echo "@@done"
.endc
.end
