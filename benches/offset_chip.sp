* nashrx offset on the chip deck, one plate-offset sign: the core deck's figure with the sequencer
* The sequencer in d_cosim releases the channel 16 clock cycles after pd's synchronised release
* (rdy at 8.7 us); the figure is taken as in the core deck, 2-3 us after the release. A design
* run that shows the core deck equal to the chip (benches/offset_chip.py).
.include cells/nashrx_core.sp
.include cells/nashrx.sp
.include benches/plate.sp
.include benches/bondwires.sp
.include benches/harness.sp

.param vos_plate=800u
vdd bvdd 0 {vdd}
vddl bvddl 0 {vddl}
xh bvdd bvddl outp outn rdy fld harness vos={vos_plate} bfs=0 tpd=0.1u code=7
.save v(bvdd) v(outp) v(outn) v(rdy) v(xh.xchip.xc.en) v(xh.xchip.xc.hold) v(xh.xchip.xc.short)
+ v(xh.xchip.xc.dem_p) v(xh.xchip.xc.dem_n) v(xh.xchip.xc.xaaf.n2p) v(xh.xchip.xc.xaaf.n2n)

.control
tran 10n 11.85u 0 20n
meas tran en_pre find v(xh.xchip.xc.en) at=0.05u
meas tran hold_pre find v(xh.xchip.xc.hold) at=0.05u
meas tran short_pre find v(xh.xchip.xc.short) at=0.05u
meas tran vdd_pre find v(bvdd) at=0.05u
if (en_pre > 0.05) | (hold_pre < 0.95*vdd_pre) | (short_pre < 0.95*vdd_pre)
  echo "Error: before release en, hold or short was not at its rail"
  quit 1
end
meas tran trdy when v(rdy)=0.5 rise=1
let vdem = v(xh.xchip.xc.dem_p)-v(xh.xchip.xc.dem_n)
let vbuf = (v(outp)-v(xh.xchip.xc.xaaf.n2p)) - (v(outn)-v(xh.xchip.xc.xaaf.n2n))
* the release edge is the clock's at 8.7 us
if (trdy < 8.65u) | (trdy > 8.75u)
  echo "Error: rdy did not rise at 8.7 us"
  quit 1
end
meas tran dem avg vdem from=10.825u to=11.825u
meas tran buf avg vbuf from=10.825u to=11.825u
let vo_mv = (dem + buf)*1000
let trdy_us = trdy*1e6
echo "vo_mv = $&vo_mv"
echo "trdy_us = $&trdy_us"
.endc
.end
