* lvlshift: default state while vdd comes up with vddl absent, then as vddl comes up
.include cells/lvlshift.sp

* vdd ramps at 1-11 us with vddl at 0, vddl at 20-25 us; in held low throughout
vdd vdd 0 pwl(0 0 1u 0 11u {vdd})
vddl vddl 0 pwl(0 0 20u 0 25u {vddl})

* the sequencer's output cell, unpowered until vddl comes up
XMd1p srcb 0 vddl vddl sg13_lv_pmos w=1.5u l=0.13u
XMd1n srcb 0 0 0 sg13_lv_nmos w=0.75u l=0.13u
XMd2p in srcb vddl vddl sg13_lv_pmos w=1.5u l=0.13u
XMd2n in srcb 0 0 sg13_lv_nmos w=0.75u l=0.13u

xls vddl vdd 0 in out outb lvlshift
cout out 0 20f
coutb outb 0 20f

.option method=gear
.control
save v(vdd) v(out) v(outb) i(vdd)
tran 10n 35u
meas tran t_on when v(vdd)=1.5 rise=1
meas tran out_max_v max v(out) from=t_on to=35u
let outb_frac = v(outb)/(v(vdd) + 1u)
meas tran outb_min_frac min outb_frac from=t_on to=35u
meas tran i_up avg i(vdd) from=17u to=20u
meas tran i_on avg i(vdd) from=32u to=35u
let idd_ua = -1e6*i_up
if i_on < i_up
  let idd_ua = -1e6*i_on
end
echo "out_max_v = $&out_max_v"
echo "outb_min_frac = $&outb_min_frac"
echo "idd_ua = $&idd_ua"
.endc
.end
