* BIAS AND PHASES
* RST is released at 3.75 us, in P2.
Vrst_src rst_s 0 pwl(0 {vdd} 3.75u {vdd} 3.752u 0)
Rrst rst_s rst 1k
Xbias vdd 0 ibias vcm vcmx vbp1 vbn1 vrn1 vrp1 vbp2 vbn2 vbal1 bias
Xclock vdd 0 clk rst p1 p1b p1e p1eb p1r p1rb p2 p2b p2e p2eb s3 s4 s5 rsts rstsb ckc clock_gen
Vlow_src lowrange 0 0
