* nashrx clock stop: the link clock stops for 10 us at full scale, then returns (design review D8)
* The channel is released at 0.1 us and runs at full scale (code 7, plate offset +800 uV); the
* clock and the field's chopping stop after 24 periods (at 12.2 us) and return 10 us later.
* hold must rise and rdy fall within 2 us of the stop, rdy stay low through the gap, and the
* output be back within 1% of its final value within 50 us of the return. The final value is
* taken as offset.sp takes a DC output: the demodulator's mean plus the AAF buffers' error over
* the last two clock periods, since the Sallen-Key's resistors carry no current at DC.
.include cells/nashrx_core.sp
.include cells/nashrx.sp
.include benches/plate.sp
.include benches/bondwires.sp
.include benches/harness.sp

vdd bvdd 0 {vdd}
vddl bvddl 0 {vddl}
xh bvdd bvddl outp outn rdy fld harness vos=800u bfs=1.25m tpd=0.1u code=7 nclk=24 tgap=10u
.save v(bvdd) v(outp) v(outn) v(rdy) v(xh.xchip.xc.hold) v(xh.xchip.xc.en)
+ v(xh.xchip.xc.dem_p) v(xh.xchip.xc.dem_n) v(xh.xchip.xc.xaaf.n2p) v(xh.xchip.xc.xaaf.n2n)

.control
tran 10n 72.2u 0 20n
meas tran trdy when v(rdy)=0.5 rise=1
if trdy > 11.5u
  echo "Error: rdy rose after 11.5 us, less than 0.7 us before the clock stops"
  quit 1
end
let tstop = 12.2u
let tret = 22.2u
meas tran thold when v(xh.xchip.xc.hold)=1.5 rise=1 from=12.2u
meas tran trdy_fall when v(rdy)=0.5 fall=1 from=12.2u
meas tran rdy_gap max v(rdy) from=14.2u to=22.2u
meas tran en_gap min v(xh.xchip.xc.en) from=12.2u to=22.2u
meas tran trdy2 when v(rdy)=0.5 rise=1 from=22.2u
let vdem = v(xh.xchip.xc.dem_p)-v(xh.xchip.xc.dem_n)
let vbuf = (v(outp)-v(xh.xchip.xc.xaaf.n2p)) - (v(outn)-v(xh.xchip.xc.xaaf.n2n))
meas tran dem avg vdem from=71.2u to=72.2u
meas tran buf avg vbuf from=71.2u to=72.2u
let vref = dem + buf
let vd = v(outp)-v(outn)
let band = abs(vd - vref) - 0.01*abs(vref)
meas tran band_end avg band from=71.2u to=72.2u
if band_end > 0
  echo "Error: the output is not within 1% of its final value at the end of the run"
  quit 1
end
meas tran tback when band=0 cross=last
let hold_us = (thold - tstop)*1e6
let rdy_fall_us = (trdy_fall - tstop)*1e6
let back_us = (tback - tret)*1e6
let rewake_us = (trdy2 - tret)*1e6
let final_v = vref
echo "hold_us = $&hold_us"
echo "rdy_fall_us = $&rdy_fall_us"
echo "rdy_gap_v = $&rdy_gap"
echo "en_gap_v = $&en_gap"
echo "back_us = $&back_us"
echo "rewake_us = $&rewake_us"
echo "final_v = $&final_v"
.endc
.end
