* preamp noise bench: input-referred noise density at 2 MHz, plate thermal noise excluded
.include cells/hall_bias.sp
.include cells/preamp.sp
.include benches/plate.sp

* supplies: hall_bias and preamp on separate sources of the same {vdd} so that each current is seen
vdd  vdd  0 {vdd}
vddp vddp 0 {vdd}
* iref from the bench's own supply, not vdd
vrs  vrs  0 3.3
iref vrs iref 10u
ven  en   0 {vdd}
venb enb  0 0
xb vdd 0 en enb iref hp_ip hp_in ib_pre ib_pga ib_aaf hall_bias
* stand-ins for the PMOS diodes that receive ib_pga and ib_aaf in the pga and aaf cells
XMdg ib_pga ib_pga vdd vdd sg13_hv_pmos w=4u l=1u
XMda ib_aaf ib_aaf vdd vdd sg13_hv_pmos w=4u l=1u
* plate with +800 uV offset; field node driven by an AC source for the gain
xpl hp_ip hp_in hp_sp hp_sn fld plate vos=800u
vfld fld 0 0 ac 1
xp vddp 0 en hp_sp hp_sn outp outn ib_pre preamp
* stand-in for the hpf and the pga input until cells/hpf.sp and cells/pga.sp exist:
* series 2 pF into 160 kOhm to a 1.4 V source, 0.1 pF from that far node to vss, each leg
cp  outp fp 2p
rp  fp vcmx 160k
cpp fp 0 0.1p
cn  outn fn 2p
rn  fn vcmx 160k
cnn fn 0 0.1p
vcmx vcmx 0 1.4

.control
op
* a failed operating point leaves no vector v(outp): the next line then stops the bench with an error
let vo_p = v(outp)
ac lin 1 2e6 2e6
let h = abs(v(outp)-v(outn))/abs(v(hp_sp)-v(hp_sn))
* output noise of the differential output, per source; the plate's four resistors are removed in
* power (they are independent sources), what is left is referred to the plate sense terminals by the
* in-circuit gain h. The figure holds the preamp and the hall_bias noise it sees (the latter is small).
noise v(outp,outn) vfld lin 1 2e6 2e6 1
setplot noise1
let vtot2 = onoise_spectrum^2
let vpl2 = onoise_r.xpl.r1^2 + onoise_r.xpl.r2^2 + onoise_r.xpl.r3^2 + onoise_r.xpl.r4^2
let vn_2meg_nv = 1e9*sqrt(vtot2 - vpl2)/ac1.h
let vn_plate_nv = 1e9*sqrt(vpl2)/ac1.h
let vn_total_nv = 1e9*sqrt(vtot2)/ac1.h
let gain_h_db = db(ac1.h)
echo "vn_2meg_nv = $&vn_2meg_nv"
echo "vn_plate_nv = $&vn_plate_nv"
echo "vn_total_nv = $&vn_total_nv"
echo "gain_db = $&gain_h_db"
.endc
.end
