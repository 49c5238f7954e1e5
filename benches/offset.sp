* nashrx offset deck: output offset at code 7, no field, one plate-offset sign (vos_plate)
* Run twice by benches/offset.py (+800 uV, then -800 uV), with the same mismatch draw. The chip
* is driven through its bond wires, the real level shifters, the shared bias tree and the
* sequencer (design review D9). pd is held 0.1 us (every latch and bias is cleared asynchronously
* and sits in power-down from the operating point on); the sequencer releases the channel 16
* clock cycles after the synchronised release and the clock watch's first clear (at about 9.7 us).
* The settled output offset is taken without waiting the 26-33 us that the AAF needs to settle
* (design review D10: the whole CI within 90 minutes): at DC the Sallen-Key's resistors carry no
* current, so each leg's output is the mean of its demodulator output plus its buffer's error,
* out - n2 (n2 is the buffer's + input). vo_mv = mean(dem_p - dem_n) over 2 whole clock periods
* + mean((outp - n2p) - (outn - n2n)), both over 13.5-14.5 us (3.8-4.8 us after the release),
* when the PGA and demodulator have settled and the AAF's slope puts under 30 uV on out - n2.
* On a 36 us run of this deck at typ (sample seed 1) this sum stayed within 0.69-0.74 mV from
* 3.3 us after the release to the end, while the output itself still rang from the release by
* up to 2.2 mV at 36 us. vo_end_mv is the output itself over the same window (the AAF not yet
* settled: printed for comparison only).
* The run stops with an error when en, hold or short were not at their rails before the release,
* or rdy did not rise.
.include cells/nashrx.sp
.include benches/plate.sp
.include benches/bondwires.sp
.include benches/harness.sp

.param vos_plate=800u
vdd bvdd 0 {vdd}
vddl bvddl 0 {vddl}
xh bvdd bvddl outp outn rdy fld harness vos={vos_plate} bfs=0 tpd=0.1u code=7
* looser than the harness: reltol 2e-4 and chgtol 1e-11 C halve the time points, which the logic's
* edges crowd; on six samples of four corners the figure stayed within 0.15 mV of 1e-4 and 3e-12 C
.option reltol=2e-4 chgtol=1e-11
.save v(bvdd) v(outp) v(outn) v(rdy) v(xh.xchip.en) v(xh.xchip.hold) v(xh.xchip.short)
+ v(xh.xchip.dem_p) v(xh.xchip.dem_n) v(xh.xchip.xaaf.n2p) v(xh.xchip.xaaf.n2n)

.control
tran 10n 14.5u 0 20n
meas tran en_pre find v(xh.xchip.en) at=0.05u
meas tran hold_pre find v(xh.xchip.hold) at=0.05u
meas tran short_pre find v(xh.xchip.short) at=0.05u
meas tran vdd_pre find v(bvdd) at=0.05u
if (en_pre > 0.05) | (hold_pre < 0.95*vdd_pre) | (short_pre < 0.95*vdd_pre)
  echo "Error: before release en, hold or short was not at its rail"
  quit 1
end
meas tran trdy when v(rdy)=0.5 rise=1
let vdem = v(xh.xchip.dem_p)-v(xh.xchip.dem_n)
let vbuf = (v(outp)-v(xh.xchip.xaaf.n2p)) - (v(outn)-v(xh.xchip.xaaf.n2n))
let vd = v(outp)-v(outn)
if trdy > 10u
  echo "Error: rdy rose later than 10 us: the window is not 3.5 us or more after the release"
  quit 1
end
meas tran dem avg vdem from=13.5u to=14.5u
meas tran buf avg vbuf from=13.5u to=14.5u
meas tran vend avg vd from=13.5u to=14.5u
let vo_mv = (dem + buf)*1000
let vo_end_mv = vend*1000
let trdy_us = trdy*1e6
echo "vo_mv = $&vo_mv"
echo "vo_end_mv = $&vo_end_mv"
echo "trdy_us = $&trdy_us"
.endc
.end
