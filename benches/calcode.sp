dogwatch_adc first integrator offset in two segments, each with its own CAL level and trim code
Vsupply vdd 0 {vdd}
.include benches/supplies.inc
.include benches/clock.inc
.include benches/rig.inc
Vrange_src range 0 {lowrange*vdd}

* PINS AT VCM
Vin_src in_s 0 0.9
Rinp in_s inp 100
Rinn in_s inn 100

* SEGMENTS
* CAL and the trim bits take their first levels until P2 of cycle {change}, then their second.
.param tc={change*1u+0.75u}
Vcal_src cal_s 0 pwl(0 {cal_a*vdd} {tc} {cal_a*vdd} {tc+2n} {cal_b*vdd})
Rcal cal_s cal 1k
Vbit0 bit0_s 0 pwl(0 {bit0_a*vdd} {tc} {bit0_a*vdd} {tc+2n} {bit0_b*vdd})
Vbit1 bit1_s 0 pwl(0 {bit1_a*vdd} {tc} {bit1_a*vdd} {tc+2n} {bit1_b*vdd})
Vbit2 bit2_s 0 pwl(0 {bit2_a*vdd} {tc} {bit2_a*vdd} {tc+2n} {bit2_b*vdd})
Vbit3 bit3_s 0 pwl(0 {bit3_a*vdd} {tc} {bit3_a*vdd} {tc+2n} {bit3_b*vdd})
Vbit4 bit4_s 0 pwl(0 {bit4_a*vdd} {tc} {bit4_a*vdd} {tc+2n} {bit4_b*vdd})
Vbit5 bit5_s 0 pwl(0 {bit5_a*vdd} {tc} {bit5_a*vdd} {tc+2n} {bit5_b*vdd})
Rbit0 bit0_s bit0 1k
Rbit1 bit1_s bit1 1k
Rbit2 bit2_s bit2 1k
Rbit3 bit3_s bit3 1k
Rbit4 bit4_s bit4 1k
Rbit5 bit5_s bit5 1k

* TRIM DAC
* The string's ends sit at the references as in the modulator, or both at VCM with span = 0,
* where VTRIM sits at VCM through the DAC's own output resistance at every code.
Vdacp_src dacp_s 0 {0.9+0.45*span}
Vdacn_src dacn_s 0 {0.9-0.45*span}
Rdacp dacp_s dacp 50
Rdacn dacn_s dacn 50
Xtrim vdd 0 dacp dacn bit0 bit1 bit2 bit3 bit4 bit5 vtrim trim_dac

* BIT
* D toggles every cycle in the gap before P1, so the reference charge cancels over two cycles.
Vd_src d_s 0 pulse(0 {vdd} 995n 1n 1n 999n 2u)
Vdb_src db_s 0 pulse({vdd} 0 995n 1n 1n 999n 2u)
Rd d_s d 1k
Rdb db_s db 1k

* FIRST INTEGRATOR
Xdut vdd 0 inp inn vcm vcmx vtrim ref1p ref1n range cal rsts rstsb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb s3 s4 s5 xp xn out1p out1n out1p out1n cmfb_dut
+ vbp1 vbn1 vrn1 vrp1
+ dut_gnp dut_gnn dut_gpp dut_gpn dut_gnp dut_gnn dut_gpp dut_gpn vbal1 cds_integrator
Xref1 vdd 0 vrefp vrefn vcm db d p1r p1rb p2 p2b ref1p ref1n ref_switches

* NEXT STAGE
* Held in reset, so its sampling capacitors load OUT1 as in operation while its own state
* cannot run into the rails over the long record.
Vhold_src hold 0 {vdd}
Vholdb_src holdb 0 0
Xnext vdd 0 out1p out1n x2next_p x2next_n o2next_p o2next_n o2next_p o2next_n cmfb_next
+ vcm vcm vcm vcmx hold holdb p1 p1b p1e p1eb p2 p2b p2e p2eb vbp2 vbn2 integrator2

* STARTING POINT
* The islands and the CMFB control nodes have no DC path, so the operating point starts them
* at their settled levels at typical.
.ic v(xp)=0.4 v(xn)=0.4 v(cmfb_dut)=0.86 v(x2next_p)=0.4 v(x2next_n)=0.4 v(cmfb_next)=0.63

* RUN
* The state is read late in P1 of each cycle, and the run ends with P1 of cycle {cycles}.
* At the default reltol the state step of each pair of cycles scattered by 100 uV at ff_hot,
* since a floating island keeps whatever charge error each Newton solution leaves. At 2e-4 it
* held to 0.5 uV, within 2 uV of its value at 1e-4, for 2.3 times the time points.
.csparam stop={cycles*1u+0.5u}
.option klu reltol=2e-4
.control
set num_threads=1
save v(out1p) v(out1n)
tran 10n $&stop 0 20n
let s1 = v(out1p) - v(out1n)
let cm1 = (v(out1p) + v(out1n))/2
set wr_singlescale
set wr_vecnames
wrdata calcode.txt s1 cm1
.endc
.end
