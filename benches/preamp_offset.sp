* preamp offset: input-referred DC offset, the preamp alone from the plate with no plate offset
* Terminal quantities only, as in the noise bench, so that it runs alike on an extracted preamp.
* The hpf's capacitors carry no DC, so the preamp's output DC is the same here as in the chip.
.include cells/hall_bias.sp
.include cells/preamp.sp
.include benches/plate.sp

* biasing as in the preamp bench
vdd  vdd  0 {vdd}
vddp vddp 0 {vdd}
vrs  vrs  0 3.3
iref vrs iref 10u
ven  en   0 {vdd}
venb enb  0 0
xb vdd 0 en enb vdd 0 iref hp_ip hp_in ib_pre ib_pga ib_aaf hall_bias
* the aaf's and PGA's bias diodes
XMda ib_aaf ib_aaf vdd vdd sg13_hv_pmos w=4u l=1u
XMdp ib_pga ib_pga vdd vdd sg13_hv_pmos w=16u l=2u

* plate at zero offset: 350 Ohm a sense terminal, at the CM that hall_bias holds; field as the AC input
xpl hp_ip hp_in hp_sp hp_sn fld plate vos=0
vfld fld 0 0 ac 1
xp vddp 0 en hp_sp hp_sn outp outn ib_pre preamp

.control
op
* a failed operating point leaves no vector v(outp): the next line then stops the bench
let vo_p = v(outp)
let vout_dc_diff_mv = 1e3*(v(outp)-v(outn))
let vout_cm_v = (v(outp)+v(outn))/2
let vin_cm_v = (v(hp_sp)+v(hp_sn))/2

* small-signal gain at 10 Hz from this operating point, signed, so that the offset keeps its sign
ac lin 1 10 10
let a_dc = real((v(outp)-v(outn))/(v(hp_sp)-v(hp_sn)))
let gain_dc_db = db(a_dc)
let vos_in_uv = 1e3*op1.vout_dc_diff_mv/a_dc

echo "vos_in_uv = $&vos_in_uv"
echo "gain_dc_db = $&gain_dc_db"
echo "vout_dc_diff_mv = $&op1.vout_dc_diff_mv"
echo "vout_cm_v = $&op1.vout_cm_v"
echo "vin_cm_v = $&op1.vin_cm_v"
.endc
.end
