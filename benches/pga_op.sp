* pga design deck (schematic only): terms of the code-7 gain at 2 MHz, stage by stage
.include cells/hall_bias.sp
.include cells/hpf.sp
.include cells/pga.sp
.include benches/plate.sp

* same circuit as benches/pga.sp, code 7
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venb enb 0 0
iref 0 iref 10u
vddb vddb 0 {vdd}
xbias vddb vss en enb vddb vss iref hp_ip hp_in ib_pre ib ib_aaf hall_bias
xplate hp_ip hp_in hp_sp hp_sn 0 plate vos=0
XMdp ib_pre ib_pre vddb vddb sg13_hv_pmos w=4u l=1u
XMda ib_aaf ib_aaf vddb vddb sg13_hv_pmos w=4u l=1u
vpc pc 0 0.75
vap ap pc dc 0 ac 0.5
van an pc dc 0 ac -0.5
rsp ap hinp 10k
rsn an hinn 10k
xhpf hinp hinn pinp pinn vcm hpf
xpga vdd vss en vss vdd vss pinp pinn outp outn vdd vdd vdd vss vss vss ib vcm pga
clp outp 0 0.5p
cln outn 0 0.5p

* rppd sheet probe: 10 squares of w=1u at 0.1 V
vpr pr 0 0.1
XRpr pr 0 0 rppd w=1u l=10u

.control
set noaskquit
op
let rsq = 0.1/(-i(vpr))/10

* gm core: gm x Rb of its diode, and gm x sheet resistance of both pairs
let icore_ua = 1e6*@n.xpga.xmca.nsg13_hv_nmos[ids]
let gmrb = @n.xpga.xmca.nsg13_hv_nmos[gm]*(v(xpga.sk)/@n.xpga.xmck.nsg13_hv_nmos[ids])
let gmr1 = @n.xpga.xm1a.nsg13_hv_nmos[gm]*rsq
let gmr2 = @n.xpga.xm2a.nsg13_hv_nmos[gm]*rsq
let ib_ua = 1e6*abs(@n.xpga.xmp0.nsg13_hv_pmos[ids])
print rsq icore_ua gmrb gmr1 gmr2 ib_ua

* stage 1: pair, cascode and PMOS share
let i1_ua = 1e6*@n.xpga.xm1a.nsg13_hv_nmos[ids]
let gm1_ms = 1e3*@n.xpga.xm1a.nsg13_hv_nmos[gm]
let gmb1_ms = 1e3*@n.xpga.xm1a.nsg13_hv_nmos[gmb]
let gds1_us = 1e6*@n.xpga.xm1a.nsg13_hv_nmos[gds]
let gdsc1_us = 1e6*@n.xpga.xmc1a.nsg13_hv_nmos[gds]
let gdsb1_us = 1e6*@n.xpga.xmb1a.nsg13_hv_pmos[gds]
let gdst1_us = 1e6*@n.xpga.xmt1a.nsg13_hv_nmos[gds]
let ron1 = 1/@n.xpga.xs1b.nsg13_hv_nmos[gds]
print i1_ua gm1_ms gmb1_ms gds1_us gdsc1_us gdsb1_us gdst1_us ron1

* stage 2: pair, cascode, shares, tail
let i2_ua = 1e6*@n.xpga.xm2a.nsg13_hv_nmos[ids]
let gm2_ms = 1e3*@n.xpga.xm2a.nsg13_hv_nmos[gm]
let gmb2_ms = 1e3*@n.xpga.xm2a.nsg13_hv_nmos[gmb]
let gdsc2_us = 1e6*@n.xpga.xmc2a.nsg13_hv_nmos[gds]
let gdst2_us = 1e6*@n.xpga.xmt2a.nsg13_hv_nmos[gds]
let is2_ua = 1e6*abs(@n.xpga.xms2a.nsg13_hv_pmos[ids])
let ron2 = 1/@n.xpga.xs2.nsg13_hv_nmos[gds]
let vo = v(outp)
print i2_ua gm2_ms gmb2_ms gdsc2_us gdst2_us is2_ua ron2 vo

* drain margins, Vds - Vdsat
let m1 = v(xpga.c1a) - v(xpga.s1a) - @n.xpga.xm1a.nsg13_hv_nmos[vdss]
let mc1 = v(xpga.d1a) - v(xpga.c1a) - @n.xpga.xmc1a.nsg13_hv_nmos[vdss]
let mt1 = v(xpga.s1a) - @n.xpga.xmt1a.nsg13_hv_nmos[vdss]
let m2 = v(xpga.k2a) - v(xpga.s2a) - @n.xpga.xm2a.nsg13_hv_nmos[vdss]
let mc2 = v(outp) - v(xpga.k2a) - @n.xpga.xmc2a.nsg13_hv_nmos[vdss]
let mt2 = v(xpga.s2a) - @n.xpga.xmt2a.nsg13_hv_nmos[vdss]
print m1 mc1 mt1 m2 mc2 mt2

* gain terms at 2 MHz: hpf, stage 1, link, stage 2; deg is the share of vin across Vgs (1/gm)
ac lin 1 2meg 2meg
let vin = v(hinp) - v(hinn)
let vp = v(pinp) - v(pinn)
let vd = v(xpga.d1a) - v(xpga.d1b)
let vg = v(xpga.g2a) - v(xpga.g2b_)
let vout = v(outp) - v(outn)
let a_hpf = db(vp/vin)
let a1 = db(vd/vp)
let deg1 = mag((vp - v(xpga.s1a) + v(xpga.s1b))/vp)
let a_link = db(vg/vd)
let a2 = db(vout/vg)
let deg2 = mag((vg - v(xpga.s2a) + v(xpga.s2b))/vg)
let a_all = db(vout/vin)
print a_hpf a1 deg1 a_link a2 deg2 a_all
.endc
.end
