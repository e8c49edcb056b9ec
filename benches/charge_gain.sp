dogwatch_adc first integrator charge gain with and without 20 pF at the virtual ground
.param vdd=1.8 vstep=0.1 cpar=20p
Vsupply vdd 0 {vdd}
.include benches/supplies.inc
.include benches/clock.inc
.include benches/rig.inc
Vcal_src cal 0 0

* INPUTS
* Plus and minus vstep on each loading, so the offset drops out of the gain.
Vpos_p pos_ps 0 {0.9 + vstep/2}
Vpos_n pos_ns 0 {0.9 - vstep/2}
Rpos_p pos_ps pos_p 100
Rpos_n pos_ns pos_n 100
Vneg_p neg_ps 0 {0.9 - vstep/2}
Vneg_n neg_ns 0 {0.9 + vstep/2}
Rneg_p neg_ps neg_p 100
Rneg_n neg_ns neg_n 100

* INTEGRATORS
* Reference plates and the trim plate are held at VCM.
Xbare_pos vdd 0 pos_p pos_n vcm vcmx vcm vcm vcm lowrange cal rsts rstsb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb s3 s4 s5 xbp_p xbp_n obp_p obp_n obp_p obp_n cmfb_bare_pos
+ vbp1 vbn1 vrn1 vrp1
+ bare_pos_gnp bare_pos_gnn bare_pos_gpp bare_pos_gpn bare_pos_gnp bare_pos_gnn bare_pos_gpp bare_pos_gpn vbal1 cds_integrator
Xbare_neg vdd 0 neg_p neg_n vcm vcmx vcm vcm vcm lowrange cal rsts rstsb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb s3 s4 s5 xbn_p xbn_n obn_p obn_n obn_p obn_n cmfb_bare_neg
+ vbp1 vbn1 vrn1 vrp1
+ bare_neg_gnp bare_neg_gnn bare_neg_gpp bare_neg_gpn bare_neg_gnp bare_neg_gnn bare_neg_gpp bare_neg_gpn vbal1 cds_integrator
Xload_pos vdd 0 pos_p pos_n vcm vcmx vcm vcm vcm lowrange cal rsts rstsb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb s3 s4 s5 xlp_p xlp_n olp_p olp_n olp_p olp_n cmfb_load_pos
+ vbp1 vbn1 vrn1 vrp1
+ load_pos_gnp load_pos_gnn load_pos_gpp load_pos_gpn load_pos_gnp load_pos_gnn load_pos_gpp load_pos_gpn vbal1 cds_integrator
Xload_neg vdd 0 neg_p neg_n vcm vcmx vcm vcm vcm lowrange cal rsts rstsb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb s3 s4 s5 xln_p xln_n oln_p oln_n oln_p oln_n cmfb_load_neg
+ vbp1 vbn1 vrn1 vrp1
+ load_neg_gnp load_neg_gnn load_neg_gpp load_neg_gpn load_neg_gnp load_neg_gnn load_neg_gpp load_neg_gpn vbal1 cds_integrator
Cxlp_p xlp_p 0 {cpar}
Cxlp_n xlp_n 0 {cpar}
Cxln_p xln_p 0 {cpar}
Cxln_n xln_n 0 {cpar}

* NEXT STAGES
* Held in reset: their sampling capacitors load each output exactly as in operation, while
* their own states cannot run into the rails under the first integrators' ramps.
Vhold_src hold 0 {vdd}
Vholdb_src holdb 0 0
Xnext_bp vdd 0 obp_p obp_n x2next_bp_p x2next_bp_n o2bp_p o2bp_n o2bp_p o2bp_n cmfb_next_bp vcm vcm vcm vcmx hold holdb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vbp2 vbn2 integrator2
Xnext_bn vdd 0 obn_p obn_n x2next_bn_p x2next_bn_n o2bn_p o2bn_n o2bn_p o2bn_n cmfb_next_bn vcm vcm vcm vcmx hold holdb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vbp2 vbn2 integrator2
Xnext_lp vdd 0 olp_p olp_n x2next_lp_p x2next_lp_n o2lp_p o2lp_n o2lp_p o2lp_n cmfb_next_lp vcm vcm vcm vcmx hold holdb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vbp2 vbn2 integrator2
Xnext_ln vdd 0 oln_p oln_n x2next_ln_p x2next_ln_n o2ln_p o2ln_n o2ln_p o2ln_n cmfb_next_ln vcm vcm vcm vcmx hold holdb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vbp2 vbn2 integrator2

* STARTING POINT
* The islands and the CMFB control nodes have no DC path, so the operating point starts them
* at their settled levels at typical.
.ic v(xbp_p)=0.4 v(xbp_n)=0.4 v(cmfb_bare_pos)=0.67 v(xbn_p)=0.4 v(xbn_n)=0.4 v(cmfb_bare_neg)=0.67
+ v(xlp_p)=0.4 v(xlp_n)=0.4 v(cmfb_load_pos)=0.67 v(xln_p)=0.4 v(xln_n)=0.4 v(cmfb_load_neg)=0.67
+ v(x2next_bp_p)=0.4 v(x2next_bp_n)=0.4 v(cmfb_next_bp)=0.63 v(x2next_bn_p)=0.4 v(x2next_bn_n)=0.4
+ v(cmfb_next_bn)=0.63 v(x2next_lp_p)=0.4 v(x2next_lp_n)=0.4 v(cmfb_next_lp)=0.63 v(x2next_ln_p)=0.4
+ v(x2next_ln_n)=0.4 v(cmfb_next_ln)=0.63

* RUN
* States are read late in P1 of cycles 14 to 29, once every output common mode has settled
* after the reset. The virtual-ground error e is read 20 ns before each phase ends.
* KLU takes two fifths off the run and leaves the gains as with the default solver. It
* mis-solved the trim DAC's tree of off switches in a DC sweep, and there is no DAC here.
.option klu
.control
set num_threads=1
save v(obp_p) v(obp_n) v(obn_p) v(obn_n) v(olp_p) v(olp_n) v(oln_p) v(oln_n) v(o2bp_p) v(o2bp_n) v(o2bn_p) v(o2bn_n) v(o2lp_p) v(o2lp_n) v(o2ln_p) v(o2ln_n) v(xbp_p) v(xbp_n) v(xlp_p) v(xlp_n)
tran 10n 30u 0 20n
let s_bare_pos = v(obp_p) - v(obp_n)
let s_bare_neg = v(obn_p) - v(obn_n)
let s_load_pos = v(olp_p) - v(olp_n)
let s_load_neg = v(oln_p) - v(oln_n)
let e_bare = v(xbp_p) - v(xbp_n)
let e_load = v(xlp_p) - v(xlp_n)
let cm1_bare_pos = (v(obp_p) + v(obp_n))/2
let cm1_bare_neg = (v(obn_p) + v(obn_n))/2
let cm1_load_pos = (v(olp_p) + v(olp_n))/2
let cm1_load_neg = (v(oln_p) + v(oln_n))/2
let cm2_bare_pos = (v(o2bp_p) + v(o2bp_n))/2
let cm2_bare_neg = (v(o2bn_p) + v(o2bn_n))/2
let cm2_load_pos = (v(o2lp_p) + v(o2lp_n))/2
let cm2_load_neg = (v(o2ln_p) + v(o2ln_n))/2
set wr_singlescale
set wr_vecnames
wrdata states.txt s_bare_pos s_bare_neg s_load_pos s_load_neg cm1_bare_pos cm1_bare_neg cm1_load_pos cm1_load_neg cm2_bare_pos cm2_bare_neg cm2_load_pos cm2_load_neg e_bare e_load
.endc
.end
