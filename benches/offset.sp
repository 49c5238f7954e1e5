* nashrx offset: code-7 output offset at both plate-offset signs, then the full-scale gain check
.include cells/nashrx_core.sp
.include benches/plate.sp
.include benches/bondwires.sp
.include benches/harness.sp

* The core alone, from its active operating point with hold and short high; the sequencer's
* outputs come from the harness's sources at its timing, and hold and short fall at 0.2 us.
* The AAF needs 26-33 us to settle, but at DC its resistors carry no current, so each leg's
* output is its demodulator output plus its buffer's error (out - n2): vo = mean(dem) + mean(out
* - n2), over two whole clock periods from 2.125 us after the release (settled within 2 uV from
* 1.5 us on at typ). Every window starts and ends mid-phase: meas avg takes the time points
* nearest its ends, and at a clock edge the demodulated PGA offset (tens of mV, chopped) put up
* to 0.6 mV of error on a two-period mean. The field then starts (+800 uV run only), and the
* demodulated mean over the two periods from 1.1 us later is the gain check, 2-3% under its
* settled value (the PGA's AC link): a sample whose preamp or PGA lost its gain reads far below
* full scale.
.param vos_plate=800u
vdd bvdd 0 {vdd}
vddl bvddl 0 {vddl}
xh bvdd bvddl outp outn fld harness_core nrel=0 nfon=7 vos={vos_plate} bfs=1.25m code=7
.save v(bvdd) v(outp) v(outn) v(xh.xchip.en) v(xh.xchip.hold) v(xh.xchip.short)
+ v(xh.xchip.dem_p) v(xh.xchip.dem_n) v(xh.xchip.xaaf.n2p) v(xh.xchip.xaaf.n2n)

.control
* +800 uV: offset, then the field
tran 10n 5.6u 0 20n
meas tran en_pre find v(xh.xchip.en) at=0.1u
meas tran hold_pre find v(xh.xchip.hold) at=0.1u
meas tran short_pre find v(xh.xchip.short) at=0.1u
meas tran vdd_pre find v(bvdd) at=0.1u
if (en_pre < 0.95*vdd_pre) | (hold_pre < 0.95*vdd_pre) | (short_pre < 0.95*vdd_pre)
  echo "Error: before the release en, hold or short was not at vdd"
  quit 1
end
let vdem = v(xh.xchip.dem_p)-v(xh.xchip.dem_n)
let vbuf = (v(outp)-v(xh.xchip.xaaf.n2p)) - (v(outn)-v(xh.xchip.xaaf.n2n))
meas tran dem avg vdem from=2.325u to=3.325u
meas tran buf avg vbuf from=2.325u to=3.325u
meas tran fs avg vdem from=4.575u to=5.575u
let vos_pos_mv = (dem + buf)*1000
echo "vos_pos_mv = $&vos_pos_mv"
echo "fs_dem_v = $&fs"
set vpos = "$&vos_pos_mv"

* -800 uV, same draw
alterparam vos_plate=-800u
reset
tran 10n 3.35u 0 20n
meas tran en_pre find v(xh.xchip.en) at=0.1u
meas tran hold_pre find v(xh.xchip.hold) at=0.1u
meas tran short_pre find v(xh.xchip.short) at=0.1u
meas tran vdd_pre find v(bvdd) at=0.1u
if (en_pre < 0.95*vdd_pre) | (hold_pre < 0.95*vdd_pre) | (short_pre < 0.95*vdd_pre)
  echo "Error: before the release en, hold or short was not at vdd"
  quit 1
end
let vdem = v(xh.xchip.dem_p)-v(xh.xchip.dem_n)
let vbuf = (v(outp)-v(xh.xchip.xaaf.n2p)) - (v(outn)-v(xh.xchip.xaaf.n2n))
meas tran dem avg vdem from=2.325u to=3.325u
meas tran buf avg vbuf from=2.325u to=3.325u
let vos_neg_mv = (dem + buf)*1000
let vos_diff_mv = ($vpos - vos_neg_mv)/2
echo "vos_neg_mv = $&vos_neg_mv"
echo "vos_diff_mv = $&vos_diff_mv"
.endc
.end
