rtrim resistance at every trim code
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/rtrim.spice
.param vdd=3.3
.param vmid=1.65
.param code=8

* SUPPLIES
Vdd vdd 0 {vdd}
Va a 0 {vmid+0.05}
Vb b 0 {vmid-0.05}

* CODE
Vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt0 t0 0 {vdd*(code-2*floor(code/2))}
Vtb3 tb3 0 {vdd*(1-floor(code/8)+2*floor(code/16))}
Vtb2 tb2 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
Vtb1 tb1 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
Vtb0 tb0 0 {vdd*(1-code+2*floor(code/2))}

XR vdd 0 a b t3 t2 t1 t0 tb3 tb2 tb1 tb0 rtrim

* f0 goes as 1/R, so the f0 step between codes is R(code+1)/R(code) - 1.
.control
set num_threads=1
save i(Va)
set prev = 0
set maxstep = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  op
  let r_kohm = 0.1/abs(i(Va))/1000
  echo "r_code{$code}_kohm = $&r_kohm"
  set r{$code} = "$&r_kohm"
  if $prev > 0
    let step = r_kohm/$prev - 1
    if step > $maxstep
      set maxstep = "$&step"
    end
  end
  set prev = "$&r_kohm"
end

let max_step_pct = $maxstep*100
let f0_low_pct = ($r8/$r15 - 1)*100
let f0_high_pct = ($r8/$r0 - 1)*100
echo "r8_kohm = $r8"
echo "max_step_pct = $&max_step_pct"
echo "f0_low_pct = $&f0_low_pct"
echo "f0_high_pct = $&f0_high_pct"
.endc
.end
