* vddl_det: thresholds, hysteresis and supply currents of the vddl-low detector (design review R11)
* vddl ramps 0 to {vddl} in 10 ms, stays, and falls to 0 in 10 ms: at about 0.12 mV/us the
* detector's lag (some us at 2.6 mV/us) moves a threshold by about 1 mV. The currents are taken
* with vddl steady at {vddl} (the power-down state) and at 0.
.include cells/vddl_det.sp

vdd vdd 0 {vdd}
vddl vddl 0 pwl(0 0 0.1m 0 10.1m {vddl} 11m {vddl} 21m 0 22m 0)
xd vdd 0 vddl vlo vlob vddl_det
* load: the force gates of eleven shifters, the por shifter's input and their route
cl vlo 0 100f

.option method=gear
.control
save v(vdd) v(vddl) v(vlo) i(vdd) i(vddl)
tran 1u 22m
let d = v(vlo) - 0.5*v(vdd)
meas tran t_rise when d=0 fall=1
meas tran t_fall when d=0 rise=1
meas tran v_r find v(vddl) at=t_rise
meas tran v_f find v(vddl) at=t_fall
meas tran vlo_off max v(vlo) from=10.6m to=11m
meas tran i_on avg i(vdd) from=10.6m to=11m
meas tran il_on avg i(vddl) from=10.6m to=11m
meas tran i_off avg i(vdd) from=21.6m to=22m
let vth_rise_v = v_r
let vth_fall_v = v_f
let hyst_mv = 1000*(v_r - v_f)
let idd_na = -i_on*1e9
let iddl_na = -il_on*1e9
let idd_off_na = -i_off*1e9
let vlo_low_v = vlo_off
echo "vth_rise_v = $&vth_rise_v"
echo "vth_fall_v = $&vth_fall_v"
echo "hyst_mv = $&hyst_mv"
echo "idd_na = $&idd_na"
echo "iddl_na = $&iddl_na"
echo "idd_off_na = $&idd_off_na"
echo "vlo_low_v = $&vlo_low_v"
.endc
.end
