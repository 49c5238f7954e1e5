* lvldown: delays, levels and static current from the 3.3 V clock watch into the 1.2 V sequencer
.include cells/lvldown.sp

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* the clock watch's output inverter on vdd, from a source with 1 ns edges
vsrc src 0 pwl(0 0 100n 0 101n {vdd} 1100n {vdd} 1101n 0)
XMs1p srcb src vdd vdd sg13_hv_pmos w=1u l=0.4u
XMs1n srcb src 0 0 sg13_hv_nmos w=0.5u l=0.45u
XMs2p in srcb vdd vdd sg13_hv_pmos w=1u l=0.4u
XMs2n in srcb 0 0 sg13_hv_nmos w=0.5u l=0.45u

xld vddl 0 in out lvldown
* load: one sequencer cell input and its route
cout out 0 10f

.option method=gear
.control
save v(vdd) v(vddl) v(in) v(out) i(vddl)
tran 0.1n 2.1u
meas tran tin_r when v(in)={vdd/2} rise=1
meas tran tin_f when v(in)={vdd/2} fall=1
meas tran tout_r when v(out)={vddl/2} rise=1
meas tran tout_f when v(out)={vddl/2} fall=1
meas tran vddl_v avg v(vddl) from=0.9u to=1.1u
meas tran out_hi min v(out) from=0.9u to=1.1u
meas tran out_lo max v(out) from=1.9u to=2.1u
meas tran ihi avg i(vddl) from=0.9u to=1.1u
meas tran ilo avg i(vddl) from=1.9u to=2.1u
let tpd_rise_ns = (tout_r - tin_r)*1e9
let tpd_fall_ns = (tout_f - tin_f)*1e9
let swing_frac = (out_hi - out_lo)/vddl_v
let iddl_hi_na = -ihi*1e9
let iddl_lo_na = -ilo*1e9
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "swing_frac = $&swing_frac"
echo "iddl_hi_na = $&iddl_hi_na"
echo "iddl_lo_na = $&iddl_lo_na"
.endc
.end
