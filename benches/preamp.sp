* preamp bench: in-circuit gain at 2 MHz, loop gain, bandwidth, drain margins, plate bias
* In circuit: biased by hall_bias with the plate at its sense terminals, loaded by the hpf and
* the pga at code 7 (the pga's outputs carry the demodulator's and AAF's 0.5 pF a leg).
* gain_db is taken with the plate offset at +800 uV, gain_neg_db at -800 uV: the preamp's
* output then sits 160 mV apart in DC, which must not unbalance the cross-coupled pair (second
* review, case 2; the mismatch run samples both).
.include cells/hall_bias.sp
.include cells/preamp.sp
.include cells/hpf.sp
.include cells/pga.sp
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
* stand-in for the PMOS diode that receives ib_aaf in the aaf cell
XMda ib_aaf ib_aaf vdd vdd sg13_hv_pmos w=4u l=1u
* plate with +800 uV offset (-800 uV for gain_neg_db); field node driven by an AC source
.param vosp=800u
xpl hp_ip hp_in hp_sp hp_sn fld plate vos={vosp}
vfld fld 0 0 ac 1
xp vddp 0 en hp_sp hp_sn outp outn ib_pre preamp
* the load: hpf and pga at code 7, as in the chip
xhpf outp outn fp fn vcm hpf
vddg vddg 0 {vdd}
xpga vddg 0 en fp fn pgp pgn vddg vddg vddg 0 0 0 ib_pga vcm pga
clp pgp 0 0.5p
cln pgn 0 0.5p
* AC test currents into the outputs for the output admittance (zero in the gain run)
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0

.control
op
* a failed operating point leaves no vector v(outp): the next line then stops the bench with an error
let vo_p = v(outp)
let idd_plate_ma = 1e3*i(v.xpl.vmeas)
let vcm_sense_v = (v(hp_sp)+v(hp_sn))/2
let idd_preamp_ma = -1e3*i(vddp)
let idd_bias_ma = -1e3*i(vdd)
let vout_cm_v = (v(outp)+v(outn))/2
let vout_dc_diff_mv = 1e3*(v(outp)-v(outn))
* Drain margins, Vds - Vdsat: Vds from node voltages (tail, outputs, sx1/sx2); Vdsat is the model's
* vdss at the operating point (on an extracted netlist the device names must be mapped).
let m_pair1 = v(xp.tail)-v(outn) - @n.xp.xm1.nsg13_hv_pmos[vdss]
let m_pair2 = v(xp.tail)-v(outp) - @n.xp.xm2.nsg13_hv_pmos[vdss]
let m_bl1 = v(outp) - @n.xp.xmbl1.nsg13_hv_nmos[vdss]
let m_bl2 = v(outn) - @n.xp.xmbl2.nsg13_hv_nmos[vdss]
let m_x1 = v(outp)-v(xp.sx1) - @n.xp.xmx1.nsg13_hv_nmos[vdss]
let m_x2 = v(outn)-v(xp.sx2) - @n.xp.xmx2.nsg13_hv_nmos[vdss]
let m_tail = vddp-v(xp.tail) - @n.xp.xmt.nsg13_hv_pmos[vdss]
let mm = vecmin(m_pair1) 
if m_pair2 < mm
  let mm = m_pair2
end
if m_bl1 < mm
  let mm = m_bl1
end
if m_bl2 < mm
  let mm = m_bl2
end
if m_x1 < mm
  let mm = m_x1
end
if m_x2 < mm
  let mm = m_x2
end
if m_tail < mm
  let mm = m_tail
end
let margin_min_mv = 1e3*mm
let margin_pair_mv = 1e3*min(m_pair1, m_pair2)
* cross-coupled pair: its DM transconductance is g_x = 1/(Rs + 1/gm), with Rs = V(sx)/Ids from the
* operating point (rppd is linear)
let gx1 = 1/(v(xp.sx1)/@n.xp.xmx1.nsg13_hv_nmos[ids] + 1/@n.xp.xmx1.nsg13_hv_nmos[gm])
let gx2 = 1/(v(xp.sx2)/@n.xp.xmx2.nsg13_hv_nmos[ids] + 1/@n.xp.xmx2.nsg13_hv_nmos[gm])
let gx = (gx1+gx2)/2

ac dec 40 100k 1g
let g = db(v(outp)-v(outn)) - db(v(hp_sp)-v(hp_sn))
meas ac gain_db find g at=2e6
let gr = g - gain_db
meas ac fbw when gr=-3 cross=last
let bw_mhz = fbw/1e6
let tau_ns = 1e9/(2*pi*fbw)
* pole at the plate sense terminals (plate arms against the pair's input and Miller load): Hall EMF to sense
let att = db(abs(v(hp_sp)-v(hp_sn))/(32*op1.idd_plate_ma*1e-3))
meas ac fin when att=-3 cross=1
let tau_in_ns = 1e9/(2*pi*fin)

* Loop gain of the cross-coupled pair: inputs AC-grounded (plate field at 0), DM test current
* +1 A into outp and -1 A into outn at 2 MHz gives the half-circuit output admittance
* Ydm = G0 - g_x, where G0 is everything but the pair. Loop gain = g_x G0^-1 = g_x/(Ydm + g_x).
* (1 - Zcm/Zdm does not apply here: the bleeders are diodes in CM.)
alter vfld ac=0
alter itp ac=1
alter itn ac=-1
ac lin 1 2e6 2e6
let ydm = real(1/v(outp))
let loop_gain = op1.gx/(ydm + op1.gx)
let rout_kohm = 1e-3/ydm

echo "gain_db = $&ac1.gain_db"
echo "loop_gain = $&loop_gain"
echo "tau_ns = $&ac1.tau_ns"
echo "bw_mhz = $&ac1.bw_mhz"
echo "tau_in_ns = $&ac1.tau_in_ns"
echo "margin_min_mv = $&op1.margin_min_mv"
echo "margin_pair_mv = $&op1.margin_pair_mv"
echo "idd_plate_ma = $&op1.idd_plate_ma"
echo "vcm_sense_v = $&op1.vcm_sense_v"
echo "idd_preamp_ma = $&op1.idd_preamp_ma"
echo "idd_bias_ma = $&op1.idd_bias_ma"
echo "vout_cm_v = $&op1.vout_cm_v"
echo "vout_dc_diff_mv = $&op1.vout_dc_diff_mv"
echo "rout_dm_kohm = $&rout_kohm"

* the other plate-offset sign
alterparam vosp=-800u
reset
alter itp ac=0
alter itn ac=0
alter vfld ac=1
op
let vdn = 1e3*(v(outp)-v(outn))
echo "vout_dc_neg_mv = $&vdn"
ac lin 1 2e6 2e6
let gneg = db(v(outp)-v(outn)) - db(v(hp_sp)-v(hp_sn))
let gain_neg_db = gneg
echo "gain_neg_db = $&gain_neg_db"
.endc
.end
