* nashrx pd: current from the 3.3 V rail in power-down, from a transient
* pd is high from the start, so every latch is cleared asynchronously and every bias is cut from
* the operating point on; the link clock keeps running at 2 MHz (a system that must wake in a
* fixed time keeps it running: second review, case 3). The current is the mean over 20 whole
* clock periods after 10 us.
.include cells/nashrx_core.sp
.include cells/nashrx.sp
.include benches/plate.sp
.include benches/bondwires.sp
.include benches/harness.sp

vdd bvdd 0 {vdd}
vddl bvddl 0 {vddl}
xh bvdd bvddl outp outn rdy fld harness vos=800u bfs=0 tpd=1 code=7
.save v(bvdd) i(vdd) v(xh.xchip.xc.en) v(xh.xchip.xc.hold)

.control
tran 10n 20.2u 0 20n
meas tran en_max max v(xh.xchip.xc.en) from=1u to=20u
if en_max > 0.05
  echo "Error: en rose in power-down"
  quit 1
end
meas tran ipd avg i(vdd) from=10.2u to=20.2u
let idd_pd_ua = -ipd*1e6
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
