* preamp noise design deck (schematic only): the share of the preamp's devices in its input-referred
* noise at 2 MHz, by device name, so not for an extracted preamp. Same circuit as benches/noise.sp,
* whose terminal figures the rows read; run by make design (design/design.toml).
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
let h = abs(v(outp)-v(outn))/abs(v(hp_sp)-v(hp_sn))

* plate resistors removed in power, the rest referred to the sense terminals by h
noise v(outp,outn) vfld lin 1 2e6 2e6 1
setplot noise1
let vtot2 = onoise_spectrum^2
let vpl2 = onoise_r.xpl.r1^2 + onoise_r.xpl.r2^2 + onoise_r.xpl.r3^2 + onoise_r.xpl.r4^2
let vn_2meg_nv = 1e9*sqrt(vtot2 - vpl2)/ac1.h

* shares of the preamp's own devices, referred likewise; the rppd share must not be zero (pair:
* XM1a-d, XM2a-d; bleeder: XMbl1a-d, XMbl2a-d; load: XRL1, XRL2; rppd: the loads, XRc and XRx;
* cascode: XMc1a-b, XMc2a-b; cross: XMx1a-b, XMx2a-b)
let vpair2 = onoise_n.xp.xm1a.nsg13_hv_pmos^2 + onoise_n.xp.xm1b.nsg13_hv_pmos^2 + onoise_n.xp.xm1c.nsg13_hv_pmos^2 + onoise_n.xp.xm1d.nsg13_hv_pmos^2 + onoise_n.xp.xm2a.nsg13_hv_pmos^2 + onoise_n.xp.xm2b.nsg13_hv_pmos^2 + onoise_n.xp.xm2c.nsg13_hv_pmos^2 + onoise_n.xp.xm2d.nsg13_hv_pmos^2
let vbl2 = onoise_n.xp.xmbl1a.nsg13_hv_nmos^2 + onoise_n.xp.xmbl1b.nsg13_hv_nmos^2 + onoise_n.xp.xmbl1c.nsg13_hv_nmos^2 + onoise_n.xp.xmbl1d.nsg13_hv_nmos^2 + onoise_n.xp.xmbl2a.nsg13_hv_nmos^2 + onoise_n.xp.xmbl2b.nsg13_hv_nmos^2 + onoise_n.xp.xmbl2c.nsg13_hv_nmos^2 + onoise_n.xp.xmbl2d.nsg13_hv_nmos^2
let vrl2 = onoise_n.xp.xrl1.nr1^2 + onoise_n.xp.xrl2.nr1^2
let vrppd2 = vrl2 + onoise_n.xp.xrc1.nr1^2 + onoise_n.xp.xrc2.nr1^2 + onoise_n.xp.xrx1.nr1^2 + onoise_n.xp.xrx2.nr1^2
let vcas2 = onoise_n.xp.xmc1a.nsg13_hv_pmos^2 + onoise_n.xp.xmc1b.nsg13_hv_pmos^2 + onoise_n.xp.xmc2a.nsg13_hv_pmos^2 + onoise_n.xp.xmc2b.nsg13_hv_pmos^2
let vx2 = onoise_n.xp.xmx1a.nsg13_hv_nmos^2 + onoise_n.xp.xmx1b.nsg13_hv_nmos^2 + onoise_n.xp.xmx2a.nsg13_hv_nmos^2 + onoise_n.xp.xmx2b.nsg13_hv_nmos^2
let vn_cas_nv = 1e9*sqrt(vcas2)/ac1.h
let vn_cross_nv = 1e9*sqrt(vx2)/ac1.h
let vn_pair_nv = 1e9*sqrt(vpair2)/ac1.h
let vn_bleeder_nv = 1e9*sqrt(vbl2)/ac1.h
let vn_load_nv = 1e9*sqrt(vrl2)/ac1.h
let vn_rppd_nv = 1e9*sqrt(vrppd2)/ac1.h
let gain_h_db = db(ac1.h)
echo "vn_2meg_nv = $&vn_2meg_nv"
echo "vn_pair_nv = $&vn_pair_nv"
echo "vn_bleeder_nv = $&vn_bleeder_nv"
echo "vn_load_nv = $&vn_load_nv"
echo "vn_rppd_nv = $&vn_rppd_nv"
echo "vn_cas_nv = $&vn_cas_nv"
echo "vn_cross_nv = $&vn_cross_nv"
echo "gain_db = $&gain_h_db"
.endc
.end
