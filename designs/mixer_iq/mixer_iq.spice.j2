{#- Topology template of mixer_iq (issue 17). Rendered concrete (the committed sized netlist
    mixer_iq.spice) or symbolic ({param} references, for batches switched by alterparam).
    Hand analysis and the choices: spec-freeze.md. -#}
* mixer_iq: quadrature (I/Q) 25 % passive mixer, 4 sg13_lv_nmos switches, IHP SG13G2
* Rendered from designs/mixer_iq/mixer_iq.spice.j2 by arquel; edit the sizing, not this file.
* Pins: rf (from the LNA output) lo_ip lo_qp lo_in lo_qn (25 % LO phases 0/90/180/270 deg,
* 0 / 1.2 V from the LO driver, not part of this block) ifi_p ifi_n ifq_p ifq_n (IF) vss
* Kit devices only (sg13_lv_nmos, cap_cmim, rppd): no ideal element.
.subckt mixer_iq rf lo_ip lo_qp lo_in lo_qn ifi_p ifi_n ifq_p ifq_n vss
* RF coupling: blocks the LNA's ~0.7 V output level; bottom plate (m, Metal5) on the driven
* LNA side, so its parasitic to substrate does not load the switch node. As tall as the IF
* capacitors (l = cif_w) so the capacitor row has one height; its width cc_w sets its value.
* It must be large against each IF capacitor: the switch node carries charge from one phase's
* IF capacitor to the next through it (spec-freeze.md, "coupling capacitor and noise folding")
XCC rfm rf cap_cmim w={{ v('cc_w') }} l={{ v('cif_w') }}
* switch-channel DC bias: the channels sit at vss (Vgs on = 1.2 V, the largest overdrive the
* 1.2 V LO gives and 0.45 V below the 1.65 V oxide rating); the IF nodes take the same DC
* through the switches
XRB rfm vss vss rppd w=0.5u l={{ v('rb_l') }} b=0 m=1
* the four switches (phase 0 -> I+, 90 -> Q+, 180 -> I-, 270 -> Q-), equal by construction
XMIP ifi_p lo_ip rfm vss sg13_lv_nmos w={{ v('ws') }} l=0.13u ng={{ v('ngs') }} m=1
XMQP ifq_p lo_qp rfm vss sg13_lv_nmos w={{ v('ws') }} l=0.13u ng={{ v('ngs') }} m=1
XMIN ifi_n lo_in rfm vss sg13_lv_nmos w={{ v('ws') }} l=0.13u ng={{ v('ngs') }} m=1
XMQN ifq_n lo_qn rfm vss sg13_lv_nmos w={{ v('ws') }} l=0.13u ng={{ v('ngs') }} m=1
* IF capacitors, one per IF node to vss (bottom plate on vss): hold each node's sample
* through the 3/4 of the period its switch is off, and filter the LO ripple
XCIP ifi_p vss cap_cmim w={{ v('cif_w') }} l={{ v('cif_w') }}
XCQP ifq_p vss cap_cmim w={{ v('cif_w') }} l={{ v('cif_w') }}
XCIN ifi_n vss cap_cmim w={{ v('cif_w') }} l={{ v('cif_w') }}
XCQN ifq_n vss cap_cmim w={{ v('cif_w') }} l={{ v('cif_w') }}
.ends mixer_iq
