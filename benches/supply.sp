* nashrx supply: current from the 3.3 V rail when active, plate bias included
* pd is released at 1 us; the sequencer releases the channel 16 clock cycles later. The current
* is the mean over 8 whole clock periods after 16 us, with the full-scale field at code 7 and
* the output load of 10 pF and 100 kOhm a leg. The reference current comes from its own
* source, not from vdd.
.include cells/nashrx_core.sp
.include cells/nashrx.sp
.include benches/plate.sp
.include benches/bondwires.sp
.include benches/harness.sp

vdd bvdd 0 {vdd}
vddl bvddl 0 {vddl}
xh bvdd bvddl outp outn rdy fld harness vos=800u bfs=1.25m tpd=1u code=7
.save v(bvdd) i(vdd) v(rdy)

.control
tran 10n 20.2u 0 20n
meas tran trdy when v(rdy)=0.5 rise=1
meas tran iact avg i(vdd) from=16.2u to=20.2u
let idd_ma = -iact*1e3
let trdy_us = trdy*1e6
echo "idd_ma = $&idd_ma"
echo "trdy_us = $&trdy_us"
.endc
.end
