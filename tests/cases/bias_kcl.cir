* DC current bookkeeping of the cancellation relations, ideal elements:
* P1 = ${p1_units} units of ${i_unit} A into Q1's collector (Q1 = ammeter to a fixed Vce);
* Q2 sinks (Nx2/Nx1) * I(Q1) at equal current density (CCCS mirroring Q1);
* P2 = ${p2_units} units into the output; Q3 (ammeter from a fixed emitter source) takes the rest.
Vdd vdd 0 dc 1.5
Ip1 vdd x dc {${p1_units}*${i_unit}}
Vq1 x 0 dc 0.85
Ip2 vdd out dc {${p2_units}*${i_unit}}
F2 out 0 Vq1 ${q2_ratio}
Vq3 e3 out dc 0
Ve3 e3 0 dc 0.65
.control
op
let iq1 = i(vq1)
let iq3 = i(vq3)
echo "RESULT iq1 $$&iq1"
echo "RESULT iq3 $$&iq3"
.endc
.end
