dogwatch_adc trim DAC DC transfer at all 64 codes for the model
Vsupply vdd 0 {vdd}
.include benches/supplies.inc

* CODE INPUTS
* A swept code is split into six logic levels.
Vcode code 0 0
Bt0 trim0 0 V = {vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
Bt1 trim1 0 V = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bt2 trim2 0 V = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bt3 trim3 0 V = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Bt4 trim4 0 V = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Bt5 trim5 0 V = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
Xdut vdd 0 vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 vtrim trim_dac
* load: CT with its bottom-plate wiring, about 12 fF
Cload vtrim 0 12f

.control
set num_threads=1
dc vcode 0 63 1
let code = v(code)
let dac = v(vtrim) - v(vcm)
set wr_singlescale
set wr_vecnames
wrdata trim_dc.txt code dac
.endc
.end
