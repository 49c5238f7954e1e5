* nashrx dropout: vddl lost for 10 us at full scale, then back with pd low (design review R11)
* The channel is released at 0.1 us and runs at full scale (code 7, plate offset +800 uV) until
* its output has settled (the wake takes up to 42.6 us); vddl then falls to 0 in 1 us at 45 us,
* stays off 10 us and is back at 57 us. hold must rise within 2 us of the loss and the vdd
* current over the last 4 us off be under 1 uA; rdy must rise no earlier than 16 clock periods
* after vddl is back, and the output be back within 1% of its value before the loss within 50 us
* of it. That value is taken as offset.sp takes a DC output: the demodulator's mean plus the AAF
* buffers' error, over the two clock periods before the loss.
* The co-simulated sequencer keeps its state and its outputs' 1.2 V swing while vddl is off, and
* sees por only while vddl is above its input bridge's threshold (half the nominal vddl): the
* shifters' inputs may be high with vddl absent, which the real cells cannot drive.
.include cells/nashrx_core.sp
.include cells/nashrx.sp
.include benches/plate.sp
.include benches/bondwires.sp
.include benches/harness.sp

vdd bvdd 0 {vdd}
vddl bvddl 0 pwl(0 {vddl} 45u {vddl} 46u 0 56u 0 57u {vddl})
xh bvdd bvddl outp outn rdy fld harness vos=800u bfs=1.25m tpd=0.1u code=7
.save v(bvdd) i(vdd) v(outp) v(outn) v(rdy) v(xh.xchip.xc.hold) v(xh.xchip.xc.en)
+ v(xh.xchip.xc.vlo) v(xh.xchip.xc.dem_p) v(xh.xchip.xc.dem_n) v(xh.xchip.xc.xaaf.n2p)
+ v(xh.xchip.xc.xaaf.n2n)

.control
tran 10n 107u 0 20n
let tloss = 45u
let tback = 57u
meas tran trdy when v(rdy)=0.5 rise=1
if trdy > 44u
  echo "Error: rdy rose after 44 us, less than 1 us before the loss"
  quit 1
end
let vdem = v(xh.xchip.xc.dem_p)-v(xh.xchip.xc.dem_n)
let vbuf = (v(outp)-v(xh.xchip.xc.xaaf.n2p)) - (v(outn)-v(xh.xchip.xc.xaaf.n2n))
meas tran dem avg vdem from=44u to=45u
meas tran buf avg vbuf from=44u to=45u
let vref = dem + buf
meas tran thold when v(xh.xchip.xc.hold)=1.5 rise=1 from=45u
meas tran tvlo when v(xh.xchip.xc.vlo)=1.5 rise=1 from=45u
meas tran en_off max v(xh.xchip.xc.en) from=47u to=56u
meas tran i_off avg i(vdd) from=52u to=56u
meas tran trdy2 when v(rdy)=0.5 rise=1 from=56u
let vd = v(outp)-v(outn)
let band = abs(vd - vref) - 0.01*abs(vref)
meas tran band_end avg band from=106u to=107u
if band_end > 0
  echo "Error: the output is not within 1% of its value before the loss at the end of the run"
  quit 1
end
meas tran tret when band=0 cross=last
let hold_us = (thold - tloss)*1e6
let vlo_us = (tvlo - tloss)*1e6
let en_off_v = en_off
let idd_off_ua = -i_off*1e6
let rdy_back_us = (trdy2 - tback)*1e6
let back_us = (tret - tback)*1e6
let before_v = vref
echo "hold_us = $&hold_us"
echo "vlo_us = $&vlo_us"
echo "en_off_v = $&en_off_v"
echo "idd_off_ua = $&idd_off_ua"
echo "rdy_back_us = $&rdy_back_us"
echo "back_us = $&back_us"
echo "before_v = $&before_v"
.endc
.end
