dogwatch_adc second integrator steps for the model: reference, input, leak and offset
Vsupply vdd 0 {vdd}
.include benches/supplies.inc
.include benches/clock.inc
.include benches/rig.inc
.options klu

* SCHEDULE
* Cycle k runs from k us. CS2 samples OUT1 in P1 and the transfer with the reference charge
* comes in P2, where the state is read.
*
*   cycles   OUT1 (first integrator's state)   D
*   0-3      VCM                               toggling (RST high)
*   4        VCM                               low
*   5-10     VCM                               high high low low high high
*   11-14    plus xin                          toggling
*   15-16    VCM                               toggling
*   17-20    minus xin                         toggling
*   21-22    VCM                               toggling
*
* The ramps up and down cover the same states, so the leak cancels in the gain; cycles 15-16
* hold the state near 0.4 and cycles 21-22 near 0, which gives the leak.

* OUT1
* A source behind 1 kohm stands for the first integrator's output. The model's x1 is
* (OUT1N - OUT1P)/0.9 V, because the first integrator inverts. It changes in P2, while the
* sampling plates sit at VCM.
Vout1p_src out1p_s 0 pwl(0 0.9 10750n 0.9 10752n {0.9-xin*0.45} 14750n {0.9-xin*0.45}
+ 14752n 0.9 16750n 0.9 16752n {0.9+xin*0.45} 20750n {0.9+xin*0.45} 20752n 0.9)
Vout1n_src out1n_s 0 pwl(0 0.9 10750n 0.9 10752n {0.9+xin*0.45} 14750n {0.9+xin*0.45}
+ 14752n 0.9 16750n 0.9 16752n {0.9-xin*0.45} 20750n {0.9-xin*0.45} 20752n 0.9)
Rout1p out1p_s out1p 1k
Rout1n out1n_s out1n 1k

* BIT
* D moves in P1, while the reference plates sit at VCM. The comparator's D moves just after
* P2E falls, which no bench source can place safely at every corner.
Vd_src d_s 0 pwl(0 0 1250n 0 1251n {vdd} 2250n {vdd} 2251n 0 3250n 0 3251n {vdd} 4250n {vdd}
+ 4251n 0 5250n 0 5251n {vdd} 7250n {vdd} 7251n 0 9250n 0 9251n {vdd} 11250n {vdd}
+ 11251n 0 12250n 0 12251n {vdd} 13250n {vdd} 13251n 0 14250n 0 14251n {vdd} 15250n {vdd}
+ 15251n 0 16250n 0 16251n {vdd} 17250n {vdd} 17251n 0 18250n 0 18251n {vdd} 19250n {vdd}
+ 19251n 0 20250n 0 20251n {vdd} 21250n {vdd} 21251n 0 22250n 0 22251n {vdd})
Vdb_src db_s 0 pwl(0 {vdd} 1250n {vdd} 1251n 0 2250n 0 2251n {vdd} 3250n {vdd} 3251n 0 4250n 0
+ 4251n {vdd} 5250n {vdd} 5251n 0 7250n 0 7251n {vdd} 9250n {vdd} 9251n 0 11250n 0
+ 11251n {vdd} 12250n {vdd} 12251n 0 13250n 0 13251n {vdd} 14250n {vdd} 14251n 0 15250n 0
+ 15251n {vdd} 16250n {vdd} 16251n 0 17250n 0 17251n {vdd} 18250n {vdd} 18251n 0 19250n 0
+ 19251n {vdd} 20250n {vdd} 20251n 0 21250n 0 21251n {vdd} 22250n {vdd} 22251n 0)
Rd d_s d 1k
Rdb db_s db 1k

* SECOND INTEGRATOR
* Its reference switches are wired as in the modulator, D uncrossed, so D high lowers x2.
Xdut vdd 0 out1p out1n x2p x2n out2p out2n out2p out2n cmfb2 ref2p ref2n vcm vcmx rsts rstsb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vbp2 vbn2 integrator2
Xref2 vdd 0 vrefp vrefn vcm d db p2 p2b p1 p1b ref2p ref2n ref_switches

* NEXT STAGE
* The comparator with its clock held low loads OUT2 with its input pair.
Vckc_src ckc_off 0 0
Xcomp vdd 0 out2p out2n ckc_off dcomp dcompb comparator

* STARTING POINT
.ic v(x2p)=0.4 v(x2n)=0.4 v(cmfb2)=0.63

* RUN
* The state is read late in P2 of each cycle.
.control
set num_threads=1
save v(out2p) v(out2n)
tran 10n 23u 0 20n
let s2 = v(out2p) - v(out2n)
let cm2 = (v(out2p) + v(out2n))/2
set wr_singlescale
set wr_vecnames
wrdata second.txt s2 cm2
.endc
.end
