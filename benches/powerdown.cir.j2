{% include "_header.j2" %}
* Power-down bench (issue 16): pd driven to VDD ({{ pd }} x VDD). Per candidate (trim code) three
* operating points, each with the supply current, the ports' DC levels and every HBT's terminals:
*  (a) "op" + "pdf": ports behind the board DC blocks into 50 ohm (as in the LNA benches): they float at DC
*  (b) "pdh": each port also held to vss by {{ rhold }} ohm: the bypass switch's RM in bypass mode,
*      which DC-couples the LNA's ports and holds its channel at vss (designs/bypass_sw/README.md)
*  (c) "pdl": as (b) with pd at {{ pd_low }} V instead (the switch's 1.2 V en level; a note, not the row)
RS1 p1 0 {{ rs }}
RL2 p2 0 {{ rl }}
CB1 p1 in {{ cblock }}
CB2 p2 out {{ cblock }}
* bypass-mode stand-in, open (1e15 ohm) until (b)
RHI in 0 1e15
RHO out 0 1e15
* Powered down, the DC-blocked ports and the nodes between two off devices (x, in, out, the trim
* legs' d/u) are defined only by junction leakage: without a shunt the operating point went
* singular or NaN (sf 27 C) or settled on a false 26 uA solution (slow 0 C). rshunt puts 1 Tohm
* from every node to ground: at most ~1.5 pA per node, well under 1 nA in all, against 50 uA.
.options rshunt=1e12
* the powered-down levels as the first guess (without it fs 27 C code 7 met a singular matrix
* at Q3's emitter before gmin stepping recovered)
{#- only when the bench does power the block down: the enabled levels of _header.j2 otherwise #}
{%- if pd|default(0) %}
.nodeset v(in)=0 v(x1.pdb)=0 v(x1.pg)={{ vdd }} v(x1.pgm)={{ vdd }} v(x1.m)=0 v(x1.b3)=0 v(x1.c3)={{ vdd }}
{%- endif %}
.control
* one OpenMP thread per ngspice process, whatever --jobs: parallel runs are processes
set num_threads=1
set wr_singlescale
set wr_vecnames
{%- for cand in candidates %}
{%- set i = loop.index0 + offset %}
{% include "_cand.j2" %}
let vin = v(in)
let vout = v(out)
let ipd = -i(vpd)
wrdata {{ i }}_pdf.txt vin vout ipd
{%- set opextra = ["vin", "vout", "ipd"] %}
alter rhi = {{ rhold }}
alter rho = {{ rhold }}
op
let vin = v(in)
let vout = v(out)
let ipd = -i(vpd)
{%- set opfile = "pdh" %}
{% include "_opprobe.j2" %}
{%- set tag = "hold" %}
{% include "_pairs_dc.j2" %}
alter vpd dc = {{ pd_low }}
op
let vin = v(in)
let vout = v(out)
let ipd = -i(vpd)
{%- set opfile = "pdl" %}
{% include "_opprobe.j2" %}
{%- set tag = "pd_low" %}
{% include "_pairs_dc.j2" %}
alter vpd dc = {{ pd * vdd }}
alter rhi = 1e15
alter rho = 1e15
destroy all
{%- endfor %}
echo "@@done"
.endc
.end
