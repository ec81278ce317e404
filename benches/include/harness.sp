* converter bench harness

* reference current through a real source impedance
VBENCH vbench 0 2.5
IREF vbench iref_pin 20u
RREF iref_pin 0 1meg
CREF iref_pin 0 1p

* select and enable pins through 1 kohm with 200 ps edges
REN en_src en 1k
RSNS sel_sns_src sel_sns 1k
RSEL sel_ref_src sel_ref 1k
RTST sel_tst_src sel_tst 1k

* sensor behind its leads, pad, ESD and bond on each pin
.param r_lead=100
CPA sns_a 0 3p
RLA sns_a lead_a {r_lead}
CX lead_a lead_b {c_sensor}
RLB lead_b sns_b {r_lead}
CPB sns_b 0 3p

XDUT vdd 0 iref_pin en sns_a sns_b sel_sns sel_ref sel_tst osc cesta_top
COSC osc 0 20f

* on-chip reference and test capacitance at this corner, from a 1 V/us ramp
XMEASR cap_ref cap_tst0 cap_busr 0 cesta_caps
VMRA cap_ref 0 pwl(0 0 1u 1)
VMRT cap_tst0 0 dc 0
VMRB cap_busr 0 dc 0
XMEAST cap_ref0 cap_tst cap_bust 0 cesta_caps
VMTR cap_ref0 0 dc 0
VMTA cap_tst 0 pwl(0 0 1u 1)
VMTB cap_bust 0 dc 0

* Gear integration. The tolerances of 100 uV and 100 pA were loosened from 10 uV and 10 pA while
* the simulator stops were chased; they did not cure them (doc/design_notes.md).
.options method=gear rshunt=1e10 abstol=1e-10 vntol=1e-4
