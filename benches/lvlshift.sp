* lvlshift bench: 1.2 V to 3.3 V level shifter, delays, skew and duty error at 2 MHz
.include cells/lvlshift.sp

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* the sequencer's output cell: a 1.2 V inverter pair from a 2 MHz source with 0.3 ns edges
vsrc src 0 pulse(0 {vddl} 100n 0.3n 0.3n 249.7n 500n)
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
tran 0.02n 1.6u
meas tran tin_r when v(in)={vddl/2} rise=2
meas tran tin_f when v(in)={vddl/2} fall=2
meas tran tout_r when v(out)={vdd/2} rise=2
meas tran tout_f when v(out)={vdd/2} fall=2
meas tran toutb_f when v(outb)={vdd/2} fall=2
meas tran toutb_r when v(outb)={vdd/2} rise=2
meas tran out_lo min v(out) from=1.4u to=1.55u
meas tran out_hi max v(out) from=1.2u to=1.3u
let tpd_rise_ns = (tout_r - tin_r)*1e9
let tpd_fall_ns = (tout_f - tin_f)*1e9
let skew_ns = tpd_rise_ns - tpd_fall_ns
let duty_err_pct = 100*skew_ns/500
let outb_skew_ns = ((toutb_f - tin_r) - (toutb_r - tin_f))*1e9
let swing_frac = (out_hi - out_lo)/vdd
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "skew_ns = $&skew_ns"
echo "outb_skew_ns = $&outb_skew_ns"
echo "duty_err_pct = $&duty_err_pct"
echo "swing_frac = $&swing_frac"
.endc
.end
