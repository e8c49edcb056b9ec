* STATIC PHASES
* Transfer network: C2 joined (S3), C3 held at VCMX (S4), plates on P1. Hold network: C3 joined (S5).
Vhi hi 0 {vdd}
Vlo lo 0 0
Vin_src in_s 0 0.9
Rinp in_s inp 100
Rinn in_s inn 100

* INTEGRATORS
* t: transfer, bare; h: hold, bare; c: transfer with cpar at each virtual ground. In t and h the
* NMOS (n) and PMOS (p) cascode boosters drive their cascode gates through probes too.
Xt vdd 0 inp inn vcm vcmx vcm vcm vcm lo lo lo hi
+ hi lo hi lo lo hi lo hi hi hi lo xt_p xt_n ot_p ot_n ft_p ft_n cmfb_t
+ vbp1 vbn1 vrn1 vrp1
+ otn_p otn_n otp_p otp_n ftn_p ftn_n ftp_p ftp_n vbal1 cds_integrator
Xh vdd 0 inp inn vcm vcmx vcm vcm vcm lo lo lo hi
+ lo hi lo hi hi lo hi lo lo lo hi xh_p xh_n oh_p oh_n fh_p fh_n cmfb_h
+ vbp1 vbn1 vrn1 vrp1
+ ohn_p ohn_n ohp_p ohp_n fhn_p fhn_n fhp_p fhp_n vbal1 cds_integrator
Xc vdd 0 inp inn vcm vcmx vcm vcm vcm lo lo lo hi
+ hi lo hi lo lo hi lo hi hi hi lo xc_p xc_n oc_p oc_n fc_p fc_n cmfb_c
+ vbp1 vbn1 vrn1 vrp1
+ c_gnp c_gnn c_gpp c_gpn c_gnp c_gnn c_gpp c_gpn vbal1 cds_integrator
Cxc_p xc_p 0 {cpar}
Cxc_n xc_n 0 {cpar}

* OPERATING POINT
* The islands and the switched-capacitor CMFB have no DC path of their own. Inductors far above
* any impedance in the sweep hold X at VCMX, the feedback side at VCM and the CMFB control at its
* refresh level, which is the steady state of the clocked circuit, for the operating point only.
Lxt_p xt_p vcmx 1T
Lxt_n xt_n vcmx 1T
Lxh_p xh_p vcmx 1T
Lxh_n xh_n vcmx 1T
Lxc_p xc_p vcmx 1T
Lxc_n xc_n vcmx 1T
Lft_p ft_p ft_pm 1T
Lft_n ft_n ft_nm 1T
* meters of the transfer network's output current, for a deck that searches the CMFB balance
Vbalance_p ft_pm vcm 0
Vbalance_n ft_nm vcm 0
Lfh_p fh_p vcm 1T
Lfh_n fh_n vcm 1T
Lfc_p fc_p vcm 1T
Lfc_n fc_n vcm 1T
Lcmfb_t cmfb_t vbal1 1T
Lcmfb_h cmfb_h vbal1 1T
Lcmfb_c cmfb_c vbal1 1T

* LOOP PROBES
* Voltage sources from each OTA output to its feedback plates, and current sources into the outputs,
* excited in turn (Tian's method), differential and common mode.
Vpt_p ft_p ot_p dc 0 ac 0
Vpt_n ft_n ot_n dc 0 ac 0
Ipt_p 0 ot_p dc 0 ac 0
Ipt_n 0 ot_n dc 0 ac 0
Vph_p fh_p oh_p dc 0 ac 0
Vph_n fh_n oh_n dc 0 ac 0
Iph_p 0 oh_p dc 0 ac 0
Iph_n 0 oh_n dc 0 ac 0
Vpc_p fc_p oc_p dc 0 ac 0
Vpc_n fc_n oc_n dc 0 ac 0
Ipc_p 0 oc_p dc 0 ac 0
Ipc_n 0 oc_n dc 0 ac 0

* BOOSTER PROBES
* From each booster output to its cascode gate, and into the booster output.
Vptn_p ftn_p otn_p dc 0 ac 0
Vptn_n ftn_n otn_n dc 0 ac 0
Iptn_p 0 otn_p dc 0 ac 0
Iptn_n 0 otn_n dc 0 ac 0
Vptp_p ftp_p otp_p dc 0 ac 0
Vptp_n ftp_n otp_n dc 0 ac 0
Iptp_p 0 otp_p dc 0 ac 0
Iptp_n 0 otp_n dc 0 ac 0
Vphn_p fhn_p ohn_p dc 0 ac 0
Vphn_n fhn_n ohn_n dc 0 ac 0
Iphn_p 0 ohn_p dc 0 ac 0
Iphn_n 0 ohn_n dc 0 ac 0
Vphp_p fhp_p ohp_p dc 0 ac 0
Vphp_n fhp_n ohp_n dc 0 ac 0
Iphp_p 0 ohp_p dc 0 ac 0
Iphp_n 0 ohp_n dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tail_vsd = v(vdd) - v(xt.xota.ts)
echo "tail_vsd = $&tail_vsd"
* One probe set is excited at a time: the main loops (0), then the NMOS boosters (1), then the
* PMOS boosters (2), each differential and common mode, by voltage and by current.
foreach set 0 1 2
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
      foreach net t h c tn hn tp hp
        alter @vp{$net}_p[acmag] = 0
        alter @vp{$net}_n[acmag] = 0
        alter @ip{$net}_p[acmag] = 0
        alter @ip{$net}_n[acmag] = 0
      end
      set nets = ( t h c )
      if $set = 1
        set nets = ( tn hn )
      end
      if $set = 2
        set nets = ( tp hp )
      end
      foreach net $nets
        alter @vp{$net}_p[acmag] = $inject
        alter @vp{$net}_n[acmag] = $sign*$inject
        alter @ip{$net}_p[acmag] = 1 - $inject
        alter @ip{$net}_n[acmag] = $sign*(1 - $inject)
      end
      ac dec 20 1 1G
      if $set = 0
        wrdata loop_{$mode}_{$kind}.txt v(ot_p) v(ot_n) v(ft_p) v(ft_n) i(vpt_p) i(vpt_n) v(xt_p) v(xt_n) v(oh_p) v(oh_n) v(fh_p) v(fh_n) i(vph_p) i(vph_n) v(xh_p) v(xh_n) v(oc_p) v(oc_n) v(fc_p) v(fc_n) i(vpc_p) i(vpc_n) v(xc_p) v(xc_n)
      end
      if $set = 1
        wrdata boostn_{$mode}_{$kind}.txt v(otn_p) v(otn_n) v(ftn_p) v(ftn_n) i(vptn_p) i(vptn_n) v(ohn_p) v(ohn_n) v(fhn_p) v(fhn_n) i(vphn_p) i(vphn_n)
      end
      if $set = 2
        wrdata boostp_{$mode}_{$kind}.txt v(otp_p) v(otp_n) v(ftp_p) v(ftp_n) i(vptp_p) i(vptp_n) v(ohp_p) v(ohp_n) v(fhp_p) v(fhp_n) i(vphp_p) i(vphp_n)
      end
    end
  end
end
.endc
