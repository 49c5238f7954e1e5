* preamp noise bench: input-referred noise density at 2 MHz, plate thermal noise excluded
* Terminal quantities only, so that it runs alike on the schematic and on an extracted preamp, whose
* devices are renamed: the plate (xpl) is the bench's own device. vn_2meg_nv is the preamp's noise
* with its load's; the share of each device is in the design deck benches/noise_op.sp.
.include cells/hall_bias.sp
.include cells/preamp.sp
.include cells/hpf.sp
.include cells/pga.sp
.include benches/plate.sp

* supplies
vdd  vdd  0 {vdd}
vddp vddp 0 {vdd}
vddg vddg 0 {vdd}
vrs  vrs  0 3.3
iref vrs iref 10u
ven  en   0 {vdd}
venb enb  0 0
xb vdd 0 en enb vdd 0 iref hp_ip hp_in ib_pre ib_pga ib_aaf hall_bias
* the aaf's bias diode
XMda ib_aaf ib_aaf vdd vdd sg13_hv_pmos w=4u l=1u

* plate, +800 uV offset, field as the AC input
xpl hp_ip hp_in hp_sp hp_sn fld plate vos=800u
vfld fld 0 0 ac 1
xp vddp 0 en hp_sp hp_sn outp outn ib_pre preamp

* load as in the chip: hpf, pga at code 7 biased from ib_pga, demodulator and aaf input
xhpf outp outn fp fn vcm hpf
xpga vddg 0 en 0 vddg 0 fp fn pgp pgn vddg vddg vddg 0 0 0 ib_pga vcm pga
clp pgp 0 0.5p
cln pgn 0 0.5p

.control
op
* a failed operating point leaves no vector v(outp): the next line then stops the bench
let vo_p = v(outp)
ac lin 1 2e6 2e6
* gain from the plate's sense terminals to the preamp's outputs
let h = abs(v(outp)-v(outn))/abs(v(hp_sp)-v(hp_sn))

* noise at the preamp's outputs, referred to the sense terminals by h; the plate's four resistors
* taken out in power
noise v(outp,outn) vfld lin 1 2e6 2e6 1
setplot noise1
let vtot2 = onoise_spectrum^2
let vpl2 = onoise_r.xpl.r1^2 + onoise_r.xpl.r2^2 + onoise_r.xpl.r3^2 + onoise_r.xpl.r4^2
let vn_2meg_nv = 1e9*sqrt(vtot2 - vpl2)/ac1.h
let vn_plate_nv = 1e9*sqrt(vpl2)/ac1.h
let vn_total_nv = 1e9*sqrt(vtot2)/ac1.h
let gain_db = db(ac1.h)
echo "vn_2meg_nv = $&vn_2meg_nv"
echo "vn_total_nv = $&vn_total_nv"
echo "vn_plate_nv = $&vn_plate_nv"
echo "gain_db = $&gain_db"
.endc
.end
