* nashrx model: the transistor channel at code 4, demodulated mean for the full-scale field of either sign
.include cells/nashrx_core.sp
.include benches/plate.sp
.include benches/bondwires.sp
.include benches/harness.sp

* As the offset deck: the core alone from its active operating point, the sequencer's outputs
* from the harness's sources, hold and short falling at 0.2 us; the output is the demodulated
* mean plus the AAF buffers' error, two whole clock periods mid-phase. The field runs from the
* start, and the second run takes its other sign, so that the difference holds no offset. The
* window starts 2.1 us after the field, where the HPF and the PGA's link have settled to 0.01 dB
* at typ; the two periods before it are printed too, as the drift that is left.
.param bfs_run=1.25m
vdd bvdd 0 {vdd}
vddl bvddl 0 {vddl}
xh bvdd bvddl outp outn fld harness_core nrel=0 nfon=0 vos=800u bfs={bfs_run} code=4
.save v(bvdd) v(outp) v(outn) v(xh.xchip.en) v(xh.xchip.hold) v(xh.xchip.short)
+ v(xh.xchip.dem_p) v(xh.xchip.dem_n) v(xh.xchip.xaaf.n2p) v(xh.xchip.xaaf.n2n)

.control
tran 10n 3.4u 0 20n
meas tran hold_pre find v(xh.xchip.hold) at=0.1u
meas tran vdd_pre find v(bvdd) at=0.1u
if (hold_pre < 0.95*vdd_pre)
  echo "Error: before the release hold was not at vdd"
  quit 1
end
let vo = (v(xh.xchip.dem_p) - v(xh.xchip.dem_n))
+ + (v(outp) - v(xh.xchip.xaaf.n2p)) - (v(outn) - v(xh.xchip.xaaf.n2n))
meas tran early avg vo from=1.325u to=2.325u
meas tran late avg vo from=2.325u to=3.325u
echo "vo_pos_early_v = $&early"
echo "vo_pos_v = $&late"

alterparam bfs_run=-1.25m
reset
tran 10n 3.4u 0 20n
let vo = (v(xh.xchip.dem_p) - v(xh.xchip.dem_n))
+ + (v(outp) - v(xh.xchip.xaaf.n2p)) - (v(outn) - v(xh.xchip.xaaf.n2n))
meas tran early avg vo from=1.325u to=2.325u
meas tran late avg vo from=2.325u to=3.325u
echo "vo_neg_early_v = $&early"
echo "vo_neg_v = $&late"
.endc
.end
