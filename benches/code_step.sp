* nashrx code_step: PGA code changed while running, 3 to 4 (every bit toggles), then 4 to 7
* pd is released at 0.1 us and the channel at 8.7 us (rdy); the full-scale field runs throughout.
* The code pins change at 11 and 16 us and the sequencer applies each at the next falling clock
* edge (11.45 and 16.45 us). The demodulated mean over four whole periods from 2.875 us after each
* change gives the code-4 and code-7 outputs; settle_us is the end of the first whole period
* after the 3-to-4 change from which every period's mean lies within 1% of the code-4 output.
* Every window starts mid-phase, 125 ns after a clock edge: meas avg takes the time points
* nearest its ends.
.include cells/nashrx_core.sp
.include cells/nashrx.sp
.include benches/plate.sp
.include benches/bondwires.sp
.include benches/harness.sp

vdd bvdd 0 {vdd}
vddl bvddl 0 {vddl}
xh bvdd bvddl outp outn rdy fld harness vos=800u bfs=1.25m tpd=0.1u code=3 code2=4 tcode=11u
+ code3=7 tcode3=16u
.save v(bvdd) v(rdy) v(xh.xchip.xc.dem_p) v(xh.xchip.xc.dem_n)

.control
tran 10n 21.35u 0 20n
meas tran trdy when v(rdy)=0.5 rise=1
if (trdy < 8.65u) | (trdy > 8.75u)
  echo "Error: rdy did not rise at 8.7 us"
  quit 1
end
let vdem = v(xh.xchip.xc.dem_p)-v(xh.xchip.xc.dem_n)
meas tran d4 avg vdem from=14.325u to=16.325u
meas tran d7 avg vdem from=19.325u to=21.325u
let gain_47_db = db(d7/d4)
echo "gain_47_db = $&gain_47_db"
echo "out4_v = $&d4"

* period means after the change, last one first
let settle = 0
let k = 5
while k >= 0
  let ta = 11.575u + k*0.5u
  let tb = ta + 0.5u
  meas tran dk avg vdem from=$&ta to=$&tb
  if (abs(dk/d4 - 1) > 0.01) & (settle = 0)
    let settle = (k + 1)*0.5
  end
  let k = k - 1
end
echo "settle_us = $&settle"
.endc
.end
