dogwatch_adc second integrator loop gain in its transfer network
.param vdd=1.8
Vsupply vdd 0 {vdd}
.include benches/supplies.inc
Xbias vdd 0 ibias vcm vcmx vbp1 vbn1 vrn1 vrp1 vbp2 vbn2 vbal1 bias

* STATIC PHASES
* Transfer network: CS2 and CR2 joined to the OTA input (P2E), their free plates at VCM (P2).
Vhi hi 0 {vdd}
Vlo lo 0 0
Rout1p vcm out1p 1k
Rout1n vcm out1n 1k

* INTEGRATOR
Xt vdd 0 out1p out1n xt_p xt_n ot_p ot_n ft_p ft_n cmfb_t vcm vcm vcm vcmx lo hi
+ lo hi lo hi hi lo hi lo vbp2 vbn2 integrator2
Xcomp vdd 0 ot_p ot_n lo d d_b comparator

* OPERATING POINT
* The OTA input and the switched-capacitor CMFB have no DC path of their own. Inductors far above
* any impedance in the sweep hold the input at VCMX, the feedback side at VCM and the CMFB control
* at its refresh level, which is the steady state of the clocked circuit, for the operating point only.
Lxt_p xt_p vcmx 1T
Lxt_n xt_n vcmx 1T
Lft_p ft_p vcm 1T
Lft_n ft_n vcm 1T
Lcmfb_t cmfb_t vbn2 1T

* LOOP PROBES
Vpt_p ft_p ot_p dc 0 ac 0
Vpt_n ft_n ot_n dc 0 ac 0
Ipt_p 0 ot_p dc 0 ac 0
Ipt_n 0 ot_n dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
foreach sign -1 1
  set mode = cm
  if $sign < 0
    set mode = dm
  end
  foreach inject 1 0
    set kind = i
    if $inject > 0
      set kind = v
    end
    alter @vpt_p[acmag] = $inject
    alter @vpt_n[acmag] = $sign*$inject
    alter @ipt_p[acmag] = 1 - $inject
    alter @ipt_n[acmag] = $sign*(1 - $inject)
    ac dec 20 1 1G
    wrdata loop2_{$mode}_{$kind}.txt v(ot_p) v(ot_n) v(ft_p) v(ft_n) i(vpt_p) i(vpt_n) v(xt_p) v(xt_n)
  end
end
.endc
.end
