dogwatch_adc drawn first integrator alone, loop gain in the transfer and hold networks
.param vdd=1.8 cpar=20p
Vsupply vdd 0 {vdd}
.include benches/supplies.inc

* BIAS
* The bias block is not drawn, so the bench makes the first OTA's bias lines itself: mirror
* currents into diodes of the OTA's own units, and the booster references and VCMX at the bias
* block's levels.
Ibp1 vbp1 0 5u
XMbp1 vbp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
Ibn1 vdd vbn1 5u
XMbn1 vbn1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
Vrn1 vrn1 0 0.42
* The balance replica sits in the bias block, so the control node's level is searched for here
* (below) where the replica would hold it.
Vbalance_level vbal1 0 0.85
Vrp1 vdd vrp1 0.29
Vcmx_src vcmx_s 0 {0.4}
Rcmx vcmx_s vcmx 1k

.include benches/balance.inc

.include benches/loop_networks.inc

* NEXT STAGES
* The second integrator is not drawn either. In P1 its 0.25 pF sampling capacitor hangs on each
* output with its OTA side at VCMX; in P2 it sits on VCM and the output sees only the open switch.
Cnext_tp ot_p vcmx 0.25p
Cnext_tn ot_n vcmx 0.25p
Cnext_cp oc_p vcmx 0.25p
Cnext_cn oc_n vcmx 0.25p
.end
