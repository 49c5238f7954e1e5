* nashrx power sequence: vdd up with vddl absent, then vddl up with pd high (design review D7)
* vdd ramps in 10 us with vddl at 0, then vddl ramps in 5 us with pd held high by the bench's
* controller, which is powered throughout; the link clock runs all the while. From vdd at 1.5 V
* on, en must stay low and hold and short high. The current from the 3.3 V rail is taken over the
* last 5 us of each phase: the AAF's capacitors charge towards the PGA's idle outputs through
* its 1.1 MOhm for about 30 us after vdd comes up.
.include cells/nashrx_core.sp
.include cells/nashrx.sp
.include benches/plate.sp
.include benches/bondwires.sp
.include benches/harness.sp

vdd bvdd 0 pwl(0 0 1u 0 11u {vdd})
vddl bvddl 0 pwl(0 0 45u 0 50u {vddl})
xh bvdd bvddl outp outn rdy fld harness vos=800u bfs=0 tpd=1 code=7
.save v(bvdd) v(bvddl) i(vdd) v(xh.xchip.xc.en) v(xh.xchip.xc.hold) v(xh.xchip.xc.short)
+ v(xh.cvdd) v(xh.cvss)

.control
tran 10n 80u 0 50n
let vchip = v(xh.cvdd) - v(xh.cvss)
meas tran t_up when vchip=1.5 rise=1
let en_rel = v(xh.xchip.xc.en) - v(xh.cvss)
let hold_rel = v(xh.xchip.xc.hold) - v(xh.cvss) - 0.9*vchip
let short_rel = v(xh.xchip.xc.short) - v(xh.cvss) - 0.9*vchip
meas tran en_max max en_rel from=t_up to=80u
meas tran hold_min min hold_rel from=t_up to=80u
meas tran short_min min short_rel from=t_up to=80u
meas tran i_vdd_only avg i(vdd) from=40u to=45u
meas tran i_both avg i(vdd) from=75u to=80u
let idd_vdd_only_ua = -i_vdd_only*1e6
let idd_pd_both_ua = -i_both*1e6
let idd_max_ua = max(idd_vdd_only_ua, idd_pd_both_ua)
let en_max_v = en_max
let hold_margin_v = min(hold_min, short_min)
echo "idd_max_ua = $&idd_max_ua"
echo "idd_vdd_only_ua = $&idd_vdd_only_ua"
echo "idd_pd_both_ua = $&idd_pd_both_ua"
echo "en_max_v = $&en_max_v"
echo "hold_margin_v = $&hold_margin_v"
.endc
.end
