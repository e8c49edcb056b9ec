* CMFB BALANCE
* The first OTA's CMFB control is set where its sinks take what its PMOS side gives with both
* outputs at VCM, the level that the bias block's replica gives and where the switched-capacitor
* CMFB holds it in operation. The deck drives the control through Vbalance_level and reads the
* outputs' current through Vbalance_p and Vbalance_n. A bisection of 24 operating points
* between 0.3 and 1.5 V; a residual over 0.1 uA ends the run.
.control
set num_threads=1
set low = 0.3
set high = 1.5
repeat 24
  let level = ($low + $high) / 2
  set middle = "$&level"
  alter vbalance_level = $middle
  op
  let residual = i(vbalance_p) + i(vbalance_n)
  if residual > 0
    set low = "$middle"
  else
    set high = "$middle"
  end
end
let cmfb_level = $middle
let cmfb_balance_error = $&residual
print cmfb_level cmfb_balance_error
if abs(residual) > 1e-7
  echo "error: the CMFB search left $&residual A on the outputs"
  quit 1
end
.endc
