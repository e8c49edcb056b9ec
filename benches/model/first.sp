dogwatch_adc first integrator steps for the model: reference, input, trim and offset
Vsupply vdd 0 {vdd}
.include benches/supplies.inc
.include benches/clock.inc
.include benches/rig.inc
Vcal_src cal 0 0
Vrange_src range 0 {lowrange*vdd}
.options klu

* SCHEDULE
* Cycle k runs from k us, its P1 first. Every segment but the first holds whole pairs of
* cycles with D toggling, so the reference charge cancels in each pair.
*
*   cycles   pins             D                         trim DAC
*   0-3      VCM              toggling (RST high)       ends at VCM
*   4        VCM              low                       ends at VCM
*   5-10     VCM              high high low low high high  ends at VCM
*   11-12    plus vin         toggling                  ends at VCM
*   13-14    minus vin        toggling                  ends at VCM
*   15-16    VCM              toggling                  code 63
*   17-20    VCM              toggling                  code 0
*   21-22    VCM              toggling                  code 63
*   23-26    VCM              toggling                  ends at VCM
*
* The first transfer after RST (cycle 4) carries the reset's own charge and is not used.

* PINS
* They change in P2, while the input plates sit at VCM.
Vinp_src inp_s 0 pwl(0 0.9 10750n 0.9 10752n {0.9+uin*vfs/2} 12750n {0.9+uin*vfs/2}
+ 12752n {0.9-uin*vfs/2} 14750n {0.9-uin*vfs/2} 14752n 0.9)
Vinn_src inn_s 0 pwl(0 0.9 10750n 0.9 10752n {0.9-uin*vfs/2} 12750n {0.9-uin*vfs/2}
+ 12752n {0.9+uin*vfs/2} 14750n {0.9+uin*vfs/2} 14752n 0.9)
Rinp inp_s inp 100
Rinn inn_s inn 100

* BIT
* D moves in the gap before P1, as the comparator's would.
Vd_src d_s 0 pwl(0 0 995n 0 996n {vdd} 1995n {vdd} 1996n 0 2995n 0 2996n {vdd} 3995n {vdd}
+ 3996n 0 4995n 0 4996n {vdd} 6995n {vdd} 6996n 0 8995n 0 8996n {vdd} 10995n {vdd}
+ 10996n 0 11995n 0 11996n {vdd} 12995n {vdd} 12996n 0 13995n 0 13996n {vdd} 14995n {vdd}
+ 14996n 0 15995n 0 15996n {vdd} 16995n {vdd} 16996n 0 17995n 0 17996n {vdd} 18995n {vdd}
+ 18996n 0 19995n 0 19996n {vdd} 20995n {vdd} 20996n 0 21995n 0 21996n {vdd} 22995n {vdd}
+ 22996n 0 23995n 0 23996n {vdd} 24995n {vdd} 24996n 0 25995n 0 25996n {vdd})
Vdb_src db_s 0 pwl(0 {vdd} 995n {vdd} 996n 0 1995n 0 1996n {vdd} 2995n {vdd} 2996n 0 3995n 0
+ 3996n {vdd} 4995n {vdd} 4996n 0 6995n 0 6996n {vdd} 8995n {vdd} 8996n 0 10995n 0
+ 10996n {vdd} 11995n {vdd} 11996n 0 12995n 0 12996n {vdd} 13995n {vdd} 13996n 0 14995n 0
+ 14996n {vdd} 15995n {vdd} 15996n 0 16995n 0 16996n {vdd} 17995n {vdd} 17996n 0 18995n 0
+ 18996n {vdd} 19995n {vdd} 19996n 0 20995n 0 20996n {vdd} 21995n {vdd} 21996n 0 22995n 0
+ 22996n {vdd} 23995n {vdd} 23996n 0 24995n 0 24996n {vdd} 25995n {vdd} 25996n 0)
Rd d_s d 1k
Rdb db_s db 1k

* TRIM DAC
* Its string ends have their own sources. With both ends at VCM every tap sits at VCM, so
* VTRIM is at VCM through the DAC's own output resistance, and the trim capacitor moves no
* charge. The ends step to the references in P2 of cycle 14 and back in P2 of cycle 22; the
* code steps in P2 of cycles 16 and 20.
Vdacp_src dacp_s 0 pwl(0 0.9 14550n 0.9 14552n 1.35 22550n 1.35 22552n 0.9)
Vdacn_src dacn_s 0 pwl(0 0.9 14550n 0.9 14552n 0.45 22550n 0.45 22552n 0.9)
Rdacp dacp_s dacp 50
Rdacn dacn_s dacn 50
Vcode_src code 0 pwl(0 {vdd} 16750n {vdd} 16752n 0 20750n 0 20752n {vdd})
Xtrim vdd 0 dacp dacn code code code code code code vtrim trim_dac

* FIRST INTEGRATOR
* D and DB are crossed as in the modulator, so D high lowers the model's state.
Xdut vdd 0 inp inn vcm vcmx vtrim ref1p ref1n range cal rsts rstsb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb s3 s4 s5 xp xn out1p out1n out1p out1n cmfb_dut
+ vbp1 vbn1 vrn1 vrp1
+ dut_gnp dut_gnn dut_gpp dut_gpn dut_gnp dut_gnn dut_gpp dut_gpn vbal1 cds_integrator
Xref1 vdd 0 vrefp vrefn vcm db d p1r p1rb p2 p2b ref1p ref1n ref_switches

* NEXT STAGE
* Held in reset, so its sampling capacitors load OUT1 as in operation while its own state
* cannot run into the rails.
Vhold_src hold 0 {vdd}
Vholdb_src holdb 0 0
Xnext vdd 0 out1p out1n x2next_p x2next_n o2next_p o2next_n o2next_p o2next_n cmfb_next
+ vcm vcm vcm vcmx hold holdb p1 p1b p1e p1eb p2 p2b p2e p2eb vbp2 vbn2 integrator2

* STARTING POINT
* The islands and the CMFB control nodes have no DC path, so the operating point starts them
* at their settled levels at typical.
.ic v(xp)=0.4 v(xn)=0.4 v(cmfb_dut)=0.67 v(x2next_p)=0.4 v(x2next_n)=0.4 v(cmfb_next)=0.63

* RUN
* The state is read late in P1 of each cycle.
.control
set num_threads=1
save v(out1p) v(out1n)
tran 10n 26.5u 0 20n
let s1 = v(out1p) - v(out1n)
let cm1 = (v(out1p) + v(out1n))/2
set wr_singlescale
set wr_vecnames
wrdata first.txt s1 cm1
.endc
.end
