* nashrx fullscale deck: code-7 output for the full-scale field, one pd release time (t_rel)
* The full-scale field (1.25 mT, chopped with the bench's own clock advanced by t_lead), plate
* offset +800 uV; the output is averaged over the last 2 us of 46 us (about 35 us after the
* release, where the AAF is within 0.5% at slow_hot and 0.2% at typ; at 40 us the two releases
* of benches/fullscale.py differed by 0.16% at typ, at 52 us by 0.01%). The PGA output and the
* demodulator's ph are written for the lead sweep of benches/fullscale.py. The run stops with an
* error when hold was not at its rail before the release or rdy did not rise.
.include cells/nashrx_core.sp
.include cells/nashrx.sp
.include benches/plate.sp
.include benches/bondwires.sp
.include benches/harness.sp

.param code=7
.param t_rel=2u
vdd bvdd 0 {vdd}
vddl bvddl 0 {vddl}
* carries t_lead into the control block, for the lead sweep
vtlead tlead_ns 0 {t_lead*1e9}
xh bvdd bvddl outp outn rdy fld harness vos=800u bfs=1.25m tpd={t_rel} code={code}
.save v(tlead_ns) v(bvdd) v(outp) v(outn) v(rdy) v(xh.xchip.xc.hold) v(xh.xchip.xc.ph)
+ v(xh.xchip.xc.pga_p) v(xh.xchip.xc.pga_n)

.control
tran 10n 46u 0 20n
meas tran hold_pre find v(xh.xchip.xc.hold) at=1.9u
meas tran vdd_pre find v(bvdd) at=1.9u
if hold_pre < 0.95*vdd_pre
  echo "Error: before release hold was not at vdd"
  quit 1
end
meas tran trdy when v(rdy)=0.5 rise=1
meas tran tl find v(tlead_ns) at=1u
let vd = v(outp)-v(outn)
meas tran fs avg vd from=44u to=46u
let fs_v = fs
let trdy_us = trdy*1e6
echo "fs_v = $&fs_v"
echo "trdy_us = $&trdy_us"
echo "t_lead_ns = $&tl"
* PGA output and ph, for the lead sweep
let vpga = v(xh.xchip.xc.pga_p)-v(xh.xchip.xc.pga_n)
let phv = v(xh.xchip.xc.ph)
wrdata $TAG.wave.txt vpga phv
.endc
.end
