* nashrx offset deck: output offset at code 7, no field, one plate-offset sign (vos_plate)
* Run twice by benches/offset.py (+800 uV, then -800 uV), with the same mismatch draw. The chip
* is driven through its bond wires, the real level shifters, the shared bias tree and the
* sequencer (design review D9). pd is held 1 us (every latch and bias is cleared asynchronously
* and sits in power-down from the operating point on); the sequencer releases the channel 16
* clock cycles after the synchronised release, and the output is averaged over the last 8 clock
* periods of a 40 us run (design review D10: at most 50 us). The run stops with an error when en,
* hold or short were not at their rails before the release, or rdy did not rise.
.include cells/nashrx.sp
.include benches/plate.sp
.include benches/bondwires.sp
.include benches/harness.sp

.param vos_plate=800u
vdd bvdd 0 {vdd}
vddl bvddl 0 {vddl}
xh bvdd bvddl outp outn rdy fld harness vos={vos_plate} bfs=0 tpd=1u code=7
* xtrtol: ngspice cuts trtol to 1 when XSPICE devices are present, which multiplies the
* time points; the analog circuit keeps the default truncation tolerance of 7
.option method=gear reltol=1e-4 xtrtol=7
.save v(bvdd) v(outp) v(outn) v(rdy) v(xh.xchip.en) v(xh.xchip.hold) v(xh.xchip.short)

.control
tran 2n 40u 0 5n
meas tran en_pre find v(xh.xchip.en) at=0.95u
meas tran hold_pre find v(xh.xchip.hold) at=0.95u
meas tran short_pre find v(xh.xchip.short) at=0.95u
meas tran vdd_pre find v(bvdd) at=0.95u
if (en_pre > 0.05) | (hold_pre < 0.95*vdd_pre) | (short_pre < 0.95*vdd_pre)
  echo "Error: before release en, hold or short was not at its rail"
  quit 1
end
meas tran trdy when v(rdy)=0.5 rise=1
let vd = v(outp)-v(outn)
meas tran vo avg vd from=36u to=40u
let vo_mv = vo*1000
let trdy_us = trdy*1e6
echo "vo_mv = $&vo_mv"
echo "trdy_us = $&trdy_us"
.endc
.end
