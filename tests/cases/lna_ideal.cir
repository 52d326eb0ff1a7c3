* Ideal noise-cancelling LNA (reference Figure 3) from controlled sources:
*   Q1: VCCS gm1 (in -> x) with r_pi; RF from x to in; P1 load ideal (open)
*   Q3: unity VCVS from x in series with 1/gm3 (emitter follower)
*   Q2: VCCS gm2 = A*gm3 (in -> out); P2 ideal (open); RL = RS at out
* Every resistor except the probe Rn is noiseless (noisy=0); Rn at x stands for
* Q1's collector (or P1's drain) noise current. Iinj injects a current at x.
.param gm1=${gm1} rf=${rf} a=${a} gm3=${gm3} rs=${rs} rl=${rl} rpi=${rpi} rn=${rn}
Vs s 0 dc 0 ac ${vs_ac}
Rs s in {rs} noisy=0
Rpi in 0 {rpi} noisy=0
G1 x 0 in 0 {gm1}
Rf x in {rf} noisy=0
Rn x 0 {rn}
Iinj 0 x dc 0 ac ${i_ac}
E3 e3 0 x 0 1
R3 e3 out {1/gm3} noisy=0
G2 out 0 in 0 {a*gm3}
Rl out 0 {rl} noisy=0
.control
ac lin 1 ${f} ${f}
let vo = mag(v(out))
let vi = mag(v(in))
let vx = mag(v(x))
echo "RESULT vout $$&vo"
echo "RESULT vin $$&vi"
echo "RESULT vx $$&vx"
noise v(out) Vs lin 1 ${f} ${f}
let onz = onoise_spectrum
echo "RESULT onoise $$&onz"
.endc
.end
