* Shunt-feedback CE stage from ideal elements: Q1 = VCCS gm1 with r_pi and r_o,
* feedback RF collector->base, ideal current-source load (open at AC, no DC current
* needed since every element is linear). ${drive_comment}
.param gm1=${gm1} rf=${rf} rpi=${rpi} ro=${ro} rs=${rs}
Rpi in 0 {rpi}
G1 x 0 in 0 {gm1}
Ro x 0 {ro}
Rf x in {rf}
${drive}
.control
${control}
.endc
.end
