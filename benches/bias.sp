dogwatch_adc bias currents into unit replicas, booster references and VCMX
.param vdd=1.8
Vsupply vdd 0 {vdd}
.include benches/supplies.inc

* BIAS BLOCK
Xdut vdd 0 ibias vcm vcmx vbp1 vbn1 vrn1 vrp1 vbp2 vbn2 vbal1 bias

* UNIT REPLICAS
* One unit of each mirror, drain held at VCM (0.9 V) like the OTA tail nodes, through a
* zero-volt source that reads its current.
XMbp1 dbp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbn1 dbn1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbp2 dbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbn2 dbn2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vibp1 dbp1 vcm 0
Vibn1 vcm dbn1 0
Vibp2 dbp2 vcm 0
Vibn2 vcm dbn2 0

.control
set num_threads=1
op
let ibp1_ua = 1e6*i(vibp1)
let ibn1_ua = 1e6*i(vibn1)
let ibp2_ua = 1e6*i(vibp2)
let ibn2_ua = 1e6*i(vibn2)
let vcmx_v = v(vcmx)
let vrn1_v = v(vrn1)
let vrp1_drop_v = v(vdd) - v(vrp1)
echo "ibp1_ua = $&ibp1_ua"
echo "ibn1_ua = $&ibn1_ua"
echo "ibp2_ua = $&ibp2_ua"
echo "ibn2_ua = $&ibn2_ua"
echo "vcmx_v = $&vcmx_v"
echo "vrn1_v = $&vrn1_v"
echo "vrp1_drop_v = $&vrp1_drop_v"
.endc
.end
