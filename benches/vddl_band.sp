* vddl_band: a level shifter passes the 2 MHz clock until the vddl-low detector forces it (design review R11)
* vddl falls from {vddl} to 0.5 V at 0.7-1 mV/us while the sequencer's output cell drives a
* 250 kHz clock into one shifter whose force is the detector's vlo (a slower clock than the
* link's, so that the run stays short; the latch's floor is static). gap_us: from the shifter's
* last rising output to vlo high; one period (4 us) and its delays if the shifter worked until
* the force took over, more if it stalled first.
.include cells/vddl_det.sp
.include cells/lvlshift.sp

vdd vdd 0 {vdd}
vddl vddl 0 pwl(0 {vddl} 5u {vddl} 805u 0.5)
xd vdd 0 vddl vlo vlob vddl_det
cl vlo 0 100f

* the sequencer's output cell on vddl, 250 kHz; the clock stops once vlo is high, as por clears
* the sequencer (the force cannot beat a shifter whose input is still high)
vclk clk 0 pulse(0 1 0 0.3n 0.3n 1.9997u 4u)
bsrc src 0 v = {vddl}*v(clk)*(v(vlo) < 0.5*v(vdd) ? 1 : 0)
XMd1p srcb src vddl vddl sg13_lv_pmos w=1.5u l=0.13u
XMd1n srcb src 0 0 sg13_lv_nmos w=0.75u l=0.13u
XMd2p in srcb vddl vddl sg13_lv_pmos w=1.5u l=0.13u
XMd2n in srcb 0 0 sg13_lv_nmos w=0.75u l=0.13u
xls vddl vdd 0 vlo in out outb lvlshift
cout out 0 20f
coutb outb 0 20f

.option method=gear
.control
save v(vdd) v(vddl) v(vlo) v(out) v(in)
tran 20n 805u
let dlo = v(vlo) - 0.5*v(vdd)
let dout = v(out) - 0.5*v(vdd)
meas tran tvlo when dlo=0 rise=1
meas tran tlast when dout=0 rise=last
meas tran vf find v(vddl) at=tvlo
let gap_us = (tvlo - tlast)*1e6
let vth_fall_v = vf
echo "gap_us = $&gap_us"
echo "vth_fall_v = $&vth_fall_v"
.endc
.end
