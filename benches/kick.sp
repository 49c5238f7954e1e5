* preamp kick bench: start-up from en, then a differential kick on the outputs in circuit and recovery
.include cells/hall_bias.sp
.include cells/preamp.sp
.include cells/hpf.sp
.include cells/pga.sp
.include benches/plate.sp

* the preamp on its own supply, so that its current is seen
vdd  vdd  0 {vdd}
vddp vddp 0 {vdd}
vrs  vrs  0 3.3
iref vrs iref 10u
ven  en   0 {vdd}
venb enb  0 0
xb vdd 0 en enb vdd 0 iref hp_ip hp_in ib_pre ib_pga ib_aaf hall_bias
* the aaf's bias diode
XMda ib_aaf ib_aaf vdd vdd sg13_hv_pmos w=4u l=1u

* plate at +800 uV offset, no field
xpl hp_ip hp_in hp_sp hp_sn fld plate vos=800u
vfld fld 0 0

* The preamp's own en rises at 0.5 us with the bias already running, so that its start-up is
* seen alone. ib goes through vib, whose current the pd figure leaves out: the running hall_bias
* still sinks it, which in the chip's power-down it does not.
venp enp 0 pwl(0 0 0.5u 0 0.52u {vdd})
vib ib_pre ibp 0
xp vddp 0 enp hp_sp hp_sn outp outn ibp preamp

* load as in the chip: hpf, pga at code 7, demodulator and aaf input 0.5 pF a leg
xhpf outp outn fp fn vcm hpf
xpga vdd 0 en 0 vdd 0 fp fn pgp pgn vdd vdd vdd 0 0 0 ib_pga vcm pga
clp pgp 0 0.5p
cln pgn 0 0.5p

* kick: 50 ns of 5 uA into outp and out of outn at 5 us, the other sign at 8 us
ik outn outp pwl(0 0 5u 0 5.002u 5u 5.05u 5u 5.052u 0 8u 0 8.002u -5u 8.05u -5u 8.052u 0)

.control
op
* a failed operating point leaves no vector v(outp): the next line then stops the bench
let vo_p = v(outp)
tran 2n 10.05u 0 5n
let vd = v(outp)-v(outn)
let idd = i(vib) - i(vddp)

* power-down current, and start-up: en to 99% of the final current
meas tran idd_pd find idd at=0.45u
meas tran idd_on find idd at=4.9u
let idd_pd_ua = 1e6*idd_pd
let idd_on_ma = 1e3*idd_on
let i99 = 0.99*idd_on
meas tran t99 when idd=i99 rise=1
let t_start_us = 1e6*(t99 - 0.5u)

meas tran vpre_pos find vd at=4.95u
meas tran vmax_pos max vd from=5u to=5.5u
meas tran vpost_pos find vd at=7.05u
meas tran vpre_neg find vd at=7.95u
meas tran vmin_neg min vd from=8u to=8.5u
meas tran vpost_neg find vd at=10.05u

* differential DC before the kicks: a pair that latched at start-up sits near 1.3 V and shrugs
* off a small kick, so the DC and not the recovery shows it
let kick_vdc_mv = 1e3*vpre_pos

* peak of each kick, and the distance from the pre-kick value 2 us after its end
let kick_peak_pos_mv = 1e3*(vmax_pos - vpre_pos)
let kick_peak_neg_mv = 1e3*(vpre_neg - vmin_neg)
let kick_dev_pos_mv = 1e3*abs(vpost_pos - vpre_pos)
let kick_dev_neg_mv = 1e3*abs(vpost_neg - vpre_neg)
let kick_peak_mv = min(kick_peak_pos_mv, kick_peak_neg_mv)
let kick_dev_mv = max(kick_dev_pos_mv, kick_dev_neg_mv)
echo "kick_peak_mv = $&kick_peak_mv"
echo "kick_dev_mv = $&kick_dev_mv"
echo "kick_vdc_mv = $&kick_vdc_mv"
echo "kick_peak_pos_mv = $&kick_peak_pos_mv"
echo "kick_peak_neg_mv = $&kick_peak_neg_mv"
echo "kick_dev_pos_mv = $&kick_dev_pos_mv"
echo "kick_dev_neg_mv = $&kick_dev_neg_mv"
echo "idd_pd_ua = $&idd_pd_ua"
echo "idd_on_ma = $&idd_on_ma"
echo "t_start_us = $&t_start_us"
.endc
.end
