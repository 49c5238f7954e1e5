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
let icore_ua = 1e6*@n.xpga.xmca.nsg13_hv_nmos[ids]
let gmrb = @n.xpga.xmca.nsg13_hv_nmos[gm]*(v(xpga.sk)/@n.xpga.xmck.nsg13_hv_nmos[ids])
let gmr1 = @n.xpga.xm1a.nsg13_hv_nmos[gm]*rsq
let gmr2 = @n.xpga.xm2a.nsg13_hv_nmos[gm]*rsq
let vnk = v(xpga.nk)
let vdk = v(xpga.dk)
let vx = v(xpga.x)
let vc1 = v(xpga.vc1)
let vsc = v(xpga.nc)
let vna = v(xpga.na)
let gdsk = @n.xpga.xmck.nsg13_hv_nmos[gds]/@n.xpga.xmck.nsg13_hv_nmos[ids]
print icore_ua gmrb gmr1 gmr2 vnk vdk vx vc1 vsc vna gdsk
let ib_ua = 1e6*abs(@n.xpga.xmp0.nsg13_hv_pmos[ids])
let i1_ua = 1e6*@n.xpga.xm1a.nsg13_hv_nmos[ids]
let gm1_ms = 1e3*@n.xpga.xm1a.nsg13_hv_nmos[gm]
let gmid1 = @n.xpga.xm1a.nsg13_hv_nmos[gm]/@n.xpga.xm1a.nsg13_hv_nmos[ids]
let gds1_us = 1e6*@n.xpga.xm1a.nsg13_hv_nmos[gds]
let gmc1_ms = 1e3*@n.xpga.xmc1a.nsg13_hv_nmos[gm]
let gdsc1_us = 1e6*@n.xpga.xmc1a.nsg13_hv_nmos[gds]
let gdsb1_us = 1e6*@n.xpga.xmb1a.nsg13_hv_pmos[gds]
let ib1_ua = 1e6*abs(@n.xpga.xmb1a.nsg13_hv_pmos[ids])
let i2_ua = 1e6*@n.xpga.xm2a.nsg13_hv_nmos[ids]
let gm2_ms = 1e3*@n.xpga.xm2a.nsg13_hv_nmos[gm]
let gmid2 = @n.xpga.xm2a.nsg13_hv_nmos[gm]/@n.xpga.xm2a.nsg13_hv_nmos[ids]
let gdsc2_us = 1e6*@n.xpga.xmc2a.nsg13_hv_nmos[gds]
let gdsf2_us = 1e6*@n.xpga.xmf2a.nsg13_hv_pmos[gds]
let gdss2_us = 1e6*@n.xpga.xms2a.nsg13_hv_pmos[gds]
let is2_ua = 1e6*abs(@n.xpga.xms2a.nsg13_hv_pmos[ids])
let vd1 = v(xpga.d1a)
let vs1 = v(xpga.s1a)
let vg2 = v(xpga.g2a)
let vk2 = v(xpga.k2a)
let vo = v(outp)
let m1 = v(xpga.c1a) - v(xpga.s1a) - @n.xpga.xm1a.nsg13_hv_nmos[vdss]
let mc1 = v(xpga.d1a) - v(xpga.c1a) - @n.xpga.xmc1a.nsg13_hv_nmos[vdss]
let m2 = v(xpga.k2a) - v(xpga.s2a) - @n.xpga.xm2a.nsg13_hv_nmos[vdss]
let mc2 = v(outp) - v(xpga.k2a) - @n.xpga.xmc2a.nsg13_hv_nmos[vdss]
let mt1 = v(xpga.s1a) - @n.xpga.xmt1a.nsg13_hv_nmos[vdss]
let mt2 = v(xpga.s2a) - @n.xpga.xmt2a.nsg13_hv_nmos[vdss]
echo split
let gdst1_us = 1e6*@n.xpga.xmt1a.nsg13_hv_nmos[gds]
let gdst2_us = 1e6*@n.xpga.xmt2a.nsg13_hv_nmos[gds]
let gmb1_ms = 1e3*@n.xpga.xm1a.nsg13_hv_nmos[gmb]
let gmb2_ms = 1e3*@n.xpga.xm2a.nsg13_hv_nmos[gmb]
let ron1a = 1/@n.xpga.xs1a.nsg13_hv_nmos[gds]
let ron1b = 1/@n.xpga.xs1b.nsg13_hv_nmos[gds]
let ron2 = 1/@n.xpga.xs2.nsg13_hv_nmos[gds]
print gdst1_us gdst2_us gmb1_ms gmb2_ms ron1a ron1b ron2
print rsq ib_ua i1_ua gm1_ms gmid1 gds1_us gmc1_ms gdsc1_us gdsb1_us ib1_ua
print i2_ua gm2_ms gmid2 gdsc2_us gdsf2_us gdss2_us is2_ua
print vd1 vs1 vg2 vk2 vo m1 mc1 m2 mc2 mt1 mt2
ac lin 1 2meg 2meg
let vin = v(hinp) - v(hinn)
let vp = v(pinp) - v(pinn)
let vs = v(xpga.s1a) - v(xpga.s1b)
let vd = v(xpga.d1a) - v(xpga.d1b)
let vg = v(xpga.g2a) - v(xpga.g2b_)
let vt = v(xpga.s2a) - v(xpga.s2b)
let vout = v(outp) - v(outn)
let a_hpf = db(vp/vin)
let a1 = db(vd/vp)
let deg1 = mag((vp - vs)/vp)
let a_link = db(vg/vd)
let a2 = db(vout/vg)
let deg2 = mag((vg - vt)/vg)
let a_all = db(vout/vin)
print a_hpf a1 deg1 a_link a2 deg2 a_all
.endc
.end
