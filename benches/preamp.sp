* preamp bench: in-circuit gain at 2 MHz at both plate-offset signs, bandwidth, currents, output DC
.include cells/hall_bias.sp
.include cells/preamp.sp
.include cells/hpf.sp
.include cells/pga.sp
.include benches/plate.sp

* hall_bias and preamp on separate sources of the same {vdd}, so that each current is seen
vdd  vdd  0 {vdd}
vddp vddp 0 {vdd}
* iref from the bench's own supply
vrs  vrs  0 3.3
iref vrs iref 10u
ven  en   0 {vdd}
venb enb  0 0
xb vdd 0 en enb vdd 0 iref hp_ip hp_in ib_pre ib_pga ib_aaf hall_bias
* the aaf's bias diode
XMda ib_aaf ib_aaf vdd vdd sg13_hv_pmos w=4u l=1u

* plate at +800 uV offset (gain_db), then -800 uV (gain_neg_db); field as the AC input
.param vosp=800u
xpl hp_ip hp_in hp_sp hp_sn fld plate vos={vosp}
vfld fld 0 0 ac 1
xp vddp 0 en hp_sp hp_sn outp outn ib_pre preamp

* load as in the chip: hpf, pga at code 7, demodulator and aaf input 0.5 pF a leg
xhpf outp outn fp fn vcm hpf
vddg vddg 0 {vdd}
xpga vddg 0 en 0 vddg 0 fp fn pgp pgn vddg vddg vddg 0 0 0 ib_pga vcm pga
clp pgp 0 0.5p
cln pgn 0 0.5p
* DM test current into the outputs for the output resistance (off in the gain runs)
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0

.control
op
* a failed operating point leaves no vector v(outp): the next line then stops the bench
let vo_p = v(outp)
let idd_plate_ma = 1e3*i(v.xpl.vmeas)
let vcm_sense_v = (v(hp_sp)+v(hp_sn))/2
let idd_preamp_ma = -1e3*i(vddp)
let idd_bias_ma = -1e3*i(vdd)
let vout_cm_v = (v(outp)+v(outn))/2
let vout_dc_diff_mv = 1e3*(v(outp)-v(outn))

ac dec 40 100k 1g
let g = db(v(outp)-v(outn)) - db(v(hp_sp)-v(hp_sn))
meas ac gain_db find g at=2e6
let gr = g - gain_db
meas ac fbw when gr=-3 cross=last
let bw_mhz = fbw/1e6
let tau_ns = 1e9/(2*pi*fbw)
* pole at the plate's sense terminals: Hall EMF to sense voltage
let att = db(abs(v(hp_sp)-v(hp_sn))/(32*op1.idd_plate_ma*1e-3))
meas ac fin when att=-3 cross=1
let tau_in_ns = 1e9/(2*pi*fin)

* DM output resistance at 2 MHz, field off: +1 A into outp, -1 A into outn
alter vfld ac=0
alter itp ac=1
alter itn ac=-1
ac lin 1 2e6 2e6
let rout_dm_kohm = 1e-3*real(v(outp))

echo "gain_db = $&ac1.gain_db"
echo "bw_mhz = $&ac1.bw_mhz"
echo "tau_ns = $&ac1.tau_ns"
echo "tau_in_ns = $&ac1.tau_in_ns"
echo "rout_dm_kohm = $&rout_dm_kohm"
echo "idd_plate_ma = $&op1.idd_plate_ma"
echo "vcm_sense_v = $&op1.vcm_sense_v"
echo "idd_preamp_ma = $&op1.idd_preamp_ma"
echo "idd_bias_ma = $&op1.idd_bias_ma"
echo "vout_cm_v = $&op1.vout_cm_v"
echo "vout_dc_diff_mv = $&op1.vout_dc_diff_mv"

* the other plate-offset sign
alterparam vosp=-800u
reset
alter itp ac=0
alter itn ac=0
alter vfld ac=1
op
let vout_dc_neg_mv = 1e3*(v(outp)-v(outn))
echo "vout_dc_neg_mv = $&vout_dc_neg_mv"
ac lin 1 2e6 2e6
let gain_neg_db = db(v(outp)-v(outn)) - db(v(hp_sp)-v(hp_sn))
echo "gain_neg_db = $&gain_neg_db"
.endc
.end
