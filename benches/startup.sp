* startup: plate bias and constant-gm currents after en, and after vdd ramps with en high
.include cells/hall_bias.sp
.include cells/preamp.sp
.include cells/hpf.sp
.include cells/pga.sp
.include cells/aaf.sp
.include benches/plate.sp

* the chip's loads: preamp on the plate's sense terminals, hpf and pga at code 7, aaf on the pga
* outputs through demodulator-like 2 kOhm. Every port current is read through a 0 V source.
* start 1 (ramp=0): vdd up, en rises at 2 us; start 2 (ramp=1): vdd and en ramp from 0 in 10 us
.param ramp=0
vsup vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
iref 0 iref 10u
ren  en  enx 1k
renb enb enbx 1k
cen  en  0 20f
cenb enb 0 20f
ven  enx 0 pwl(0 0 {2u+3u*ramp} {ramp*vdd/2} {2.002u+7.998u*ramp} {vdd})
venb enbx 0 pwl(0 {vdd*(1-ramp)} {2u+3u*ramp} {vdd*(1-ramp)} {2.002u+7.998u*ramp} 0)
* the sequencer's start-up phases, 1.5, 2 and 3.5 us after en as its clk counts them; with vdd
* ramped they are already released, as when the logic ran before vdd came up
.param t1={3.5u} t2={4u} t3={5.5u}
rsu1b su1b su1bx 1k
rsu2  su2  su2x  1k
rsu2b su2b su2bx 1k
rsu3  su3  su3x  1k
rsu3b su3b su3bx 1k
vsu1b su1bx 0 pwl(0 {vdd*(1-ramp)} {t1+(5u-t1)*ramp} {vdd*(1-ramp)} {t1+0.002u+(9.998u-t1)*ramp} 0)
vsu2  su2x  0 pwl(0 0 {t2+(5u-t2)*ramp} {ramp*vdd/2} {t2+0.002u+(9.998u-t2)*ramp} {vdd})
vsu2b su2bx 0 pwl(0 {vdd*(1-ramp)} {t2+(5u-t2)*ramp} {vdd*(1-ramp)} {t2+0.002u+(9.998u-t2)*ramp} 0)
vsu3  su3x  0 pwl(0 0 {t3+(5u-t3)*ramp} {ramp*vdd/2} {t3+0.002u+(9.998u-t3)*ramp} {vdd})
vsu3b su3bx 0 pwl(0 {vdd*(1-ramp)} {t3+(5u-t3)*ramp} {vdd*(1-ramp)} {t3+0.002u+(9.998u-t3)*ramp} 0)
csu1b su1b 0 20f
csu2  su2  0 10f
csu2b su2b 0 10f
csu3  su3  0 20f
csu3b su3b 0 20f
xb vdd 0 en enb su2 su2b iref hpi hni ipre ipga iaaf hall_bias
vpi  hpi  hp_ip 0
vhn  hp_in hni 0
vpre ipre_p ipre 0
vpga ipga_p ipga 0
vaaf iaaf_p iaaf 0
xpl hp_ip hp_in hp_sp hp_sn fld plate vos=800u
vfld fld 0 0
xp vdd 0 en hp_sp hp_sn pre_p pre_n ipre_p preamp
xhpf pre_p pre_n hpf_p hpf_n vcm hpf
xpga vdd 0 en su1b su3 su3b hpf_p hpf_n pga_p pga_n vdd vdd vdd 0 0 0 ipga_p vcm pga
rdp pga_p dem_p 2k
rdn pga_n dem_n 2k
xaaf vdd 0 en dem_p dem_n outp outn 0 iaaf_p aaf
clp outp 0 10p
rlp outp 0 100k
cln outn 0 10p
rln outn 0 100k

.option method=gear reltol=1e-4
.save time i(vpi) i(vhn) i(vpre) i(vpga) i(vaaf) v(hp_sp) v(hp_sn) v(en)

.control
tran 5n 14u 0 5n
let ip = i(vpi)
let ipre = i(vpre)
let ipga = i(vpga)
let vcm = (v(hp_sp)+v(hp_sn))/2
meas tran ip_f avg ip from=13u to=14u
meas tran ipre_f avg ipre from=13u to=14u
meas tran ipga_f avg ipga from=13u to=14u
meas tran vcm_f avg vcm from=13u to=14u
meas tran vcm_max max vcm from=2u to=14u
* last time each current stands outside +-1% of its final value; a current that never started
* (final under 1 uA) counts as the whole window
let tp = vecmax(time*(abs(ip-ip_f) gt 0.01*abs(ip_f))) - 2u
let tq = vecmax(time*(abs(ipre-ipre_f) gt 0.01*abs(ipre_f))) - 2u
let tg = vecmax(time*(abs(ipga-ipga_f) gt 0.01*abs(ipga_f))) - 2u
if (ip_f < 1e-6) | (ipre_f < 1e-6) | (ipga_f < 1e-6)
  let tp = 12u
end
let t_bias_us = 1e6*max(tp, max(tq, tg))
let t_plate_us = 1e6*tp
let t_pre_us = 1e6*tq
let t_pga_us = 1e6*tg
let ib_en_ua = 1e6*ipre_f
let ip_en_ma = 1e3*ip_f
let vcm_peak_v = vcm_max
let vcm_final_v = vcm_f

alterparam ramp=1
reset
tran 5n 20u 0 5n
let ip2 = i(vpi)
let ipre2 = i(vpre)
meas tran ip2_f avg ip2 from=19u to=20u
meas tran ipre2_f avg ipre2 from=19u to=20u
let ib_ramp_ua = 1e6*ipre2_f
let ip_ramp_ma = 1e3*ip2_f
let ib_pre_ua = min(tran1.ib_en_ua, ib_ramp_ua)

echo "ib_pre_ua = $&ib_pre_ua"
echo "t_bias_us = $&tran1.t_bias_us"
echo "t_plate_us = $&tran1.t_plate_us"
echo "t_pre_us = $&tran1.t_pre_us"
echo "t_pga_us = $&tran1.t_pga_us"
echo "ib_en_ua = $&tran1.ib_en_ua"
echo "ib_ramp_ua = $&ib_ramp_ua"
echo "ip_en_ma = $&tran1.ip_en_ma"
echo "ip_ramp_ma = $&ip_ramp_ma"
echo "vcm_peak_v = $&tran1.vcm_peak_v"
echo "vcm_final_v = $&tran1.vcm_final_v"
.endc
.end
