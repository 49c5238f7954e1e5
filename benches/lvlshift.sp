* lvlshift: delays, skew and duty error at 2 MHz, static current in both states
.include cells/lvlshift.sp

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* the sequencer's output cell: a 1.2 V inverter pair, 0.3 ns edges at 2 MHz, then in held high and low
vsrc src 0 pwl(0 0 100n 0 100.3n {vddl} 350n {vddl} 350.3n 0 600n 0 600.3n {vddl} 850n {vddl}
+ 850.3n 0 1100n 0 1100.3n {vddl} 1600n {vddl} 1600.3n 0)
XMd1p srcb src vddl vddl sg13_lv_pmos w=1.5u l=0.13u
XMd1n srcb src 0 0 sg13_lv_nmos w=0.75u l=0.13u
XMd2p in srcb vddl vddl sg13_lv_pmos w=1.5u l=0.13u
XMd2n in srcb 0 0 sg13_lv_nmos w=0.75u l=0.13u

xls vddl vdd 0 in out outb lvlshift
* load: the demodulator's phase inverter and its route
cout out 0 20f
coutb outb 0 20f

.option method=gear
.control
save v(vdd) v(vddl) v(in) v(out) v(outb) i(vdd)
tran 0.1n 2.1u
meas tran tin_r when v(in)={vddl/2} rise=2
meas tran tin_f when v(in)={vddl/2} fall=2
meas tran tout_r when v(out)={vdd/2} rise=2
meas tran tout_f when v(out)={vdd/2} fall=2
meas tran toutb_f when v(outb)={vdd/2} fall=2
meas tran toutb_r when v(outb)={vdd/2} rise=2
meas tran out_hi min v(out) from=1.4u to=1.6u
meas tran out_lo max v(out) from=1.9u to=2.1u
meas tran vdd_v avg v(vdd) from=1.4u to=1.6u
meas tran ihi avg i(vdd) from=1.4u to=1.6u
meas tran ilo avg i(vdd) from=1.9u to=2.1u
let tpd_rise_ns = (tout_r - tin_r)*1e9
let tpd_fall_ns = (tout_f - tin_f)*1e9
let skew_ns = tpd_rise_ns - tpd_fall_ns
let duty_err_pct = 100*skew_ns/500
let outb_skew_ns = ((toutb_f - tin_r) - (toutb_r - tin_f))*1e9
let swing_frac = (out_hi - out_lo)/vdd_v
let idd_hi_na = -ihi*1e9
let idd_lo_na = -ilo*1e9
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "skew_ns = $&skew_ns"
echo "outb_skew_ns = $&outb_skew_ns"
echo "duty_err_pct = $&duty_err_pct"
echo "swing_frac = $&swing_frac"
echo "idd_hi_na = $&idd_hi_na"
echo "idd_lo_na = $&idd_lo_na"
.endc
.end
