dogwatch_adc first integrator loop gain in the transfer and hold networks
.param vdd=1.8 cpar=20p
Vsupply vdd 0 {vdd}
.include benches/supplies.inc
Xbias vdd 0 ibias vcm vcmx vbp1 vbn1 vrn1 vrp1 vbp2 vbn2 vbal1 bias

.include benches/loop_networks.inc

* NEXT STAGES
* Each second integrator stands in the same phase as its first integrator.
Xnext_t vdd 0 ot_p ot_n nt_xp nt_xn nt_o nt_o nt_o nt_o cmfb_next_t vcm vcm vcm vcmx lo hi
+ hi lo hi lo lo hi lo hi vbp2 vbn2 integrator2
Xnext_h vdd 0 oh_p oh_n nh_xp nh_xn nh_o nh_o nh_o nh_o cmfb_next_h vcm vcm vcm vcmx lo hi
+ lo hi lo hi hi lo hi lo vbp2 vbn2 integrator2
Xnext_c vdd 0 oc_p oc_n nc_xp nc_xn nc_o nc_o nc_o nc_o cmfb_next_c vcm vcm vcm vcmx lo hi
+ hi lo hi lo lo hi lo hi vbp2 vbn2 integrator2
* their islands, outputs and CMFB controls held for the operating point as the first ones are
Lnt_xp nt_xp vcmx 1T
Lnt_xn nt_xn vcmx 1T
Lnt_o nt_o vcm 1T
Lnh_xp nh_xp vcmx 1T
Lnh_xn nh_xn vcmx 1T
Lnh_o nh_o vcm 1T
Lnc_xp nc_xp vcmx 1T
Lnc_xn nc_xn vcmx 1T
Lnc_o nc_o vcm 1T
Lcmfb_next_t cmfb_next_t vbn2 1T
Lcmfb_next_h cmfb_next_h vbn2 1T
Lcmfb_next_c cmfb_next_c vbn2 1T
.end
