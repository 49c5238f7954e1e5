* nashrx wake: power-down release to the output within 1% of its final value, full scale
* pd is held 2 us (design review D9: every latch and bias sits in power-down from the operating
* point on; en, hold and short are checked at their rails before the release), then released;
* the full-scale field runs throughout (code 7, plate offset +800 uV). The final value is the
* mean over the last 4 us of 54 us; t_wake_us is the last time the output leaves the +-1% band
* about it, less the release time.
.include cells/nashrx_core.sp
.include cells/nashrx.sp
.include benches/plate.sp
.include benches/bondwires.sp
.include benches/harness.sp

vdd bvdd 0 {vdd}
vddl bvddl 0 {vddl}
xh bvdd bvddl outp outn rdy fld harness vos=800u bfs=1.25m tpd=2u code=7
.save v(bvdd) v(outp) v(outn) v(rdy) v(xh.xchip.xc.en) v(xh.xchip.xc.hold) v(xh.xchip.xc.short)

.control
tran 10n 54u 0 20n
meas tran en_pre find v(xh.xchip.xc.en) at=1.9u
meas tran hold_pre find v(xh.xchip.xc.hold) at=1.9u
meas tran short_pre find v(xh.xchip.xc.short) at=1.9u
meas tran vdd_pre find v(bvdd) at=1.9u
if (en_pre > 0.05) | (hold_pre < 0.95*vdd_pre) | (short_pre < 0.95*vdd_pre)
  echo "Error: before release en, hold or short was not at its rail"
  quit 1
end
meas tran trdy when v(rdy)=0.5 rise=1
let vd = v(outp)-v(outn)
meas tran vfinal avg vd from=50u to=54u
* zero where the output leaves the 1% band for the last time
let band = abs(vd - vfinal) - 0.01*abs(vfinal)
meas tran tout when band=0 cross=last
let t_wake_us = (tout - 2u)*1e6
let trdy_us = (trdy - 2u)*1e6
echo "t_wake_us = $&t_wake_us"
echo "vfinal_v = $&vfinal"
echo "trdy_us = $&trdy_us"
.endc
.end
