* preamp design deck (schematic only): drain margins, conductances and loop gain of the cross-coupled pair,
* resistor values and the figures of the cell's size comments; run by make design (design/design.toml)
.include cells/hall_bias.sp
.include cells/preamp.sp
.include cells/hpf.sp
.include cells/pga.sp
.include benches/plate.sp

* same circuit as benches/preamp.sp
vdd  vdd  0 {vdd}
vddp vddp 0 {vdd}
vrs  vrs  0 3.3
iref vrs iref 10u
ven  en   0 {vdd}
venb enb  0 0
xb vdd 0 en enb vdd 0 iref hp_ip hp_in ib_pre ib_pga ib_aaf hall_bias
XMda ib_aaf ib_aaf vdd vdd sg13_hv_pmos w=4u l=1u
xpl hp_ip hp_in hp_sp hp_sn fld plate vos=800u
vfld fld 0 0
xp vddp 0 en hp_sp hp_sn outp outn ib_pre preamp
xhpf outp outn fp fn vcm hpf
vddg vddg 0 {vdd}
xpga vddg 0 en 0 vddg 0 fp fn pgp pgn vddg vddg vddg 0 0 0 ib_pga vcm pga
clp pgp 0 0.5p
cln pgn 0 0.5p
* DM test current for the output admittance
itp 0 outp dc 0 ac 1
itn 0 outn dc 0 ac -1

.control
op
let vo_p = v(outp)

* drain margins, Vds - Vdsat
let m_pair1 = v(xp.tail)-v(xp.dn) - @n.xp.xm1a.nsg13_hv_pmos[vdss]
let m_pair2 = v(xp.tail)-v(xp.dp) - @n.xp.xm2a.nsg13_hv_pmos[vdss]
let m_cas1 = v(xp.dn)-v(outn) - @n.xp.xmc1a.nsg13_hv_pmos[vdss]
let m_cas2 = v(xp.dp)-v(outp) - @n.xp.xmc2a.nsg13_hv_pmos[vdss]
let m_bl1 = v(outp) - @n.xp.xmbl1a.nsg13_hv_nmos[vdss]
let m_bl2 = v(outn) - @n.xp.xmbl2a.nsg13_hv_nmos[vdss]
let m_x1 = v(outp)-v(xp.sx1) - @n.xp.xmx1a.nsg13_hv_nmos[vdss]
let m_x2 = v(outn)-v(xp.sx2) - @n.xp.xmx2a.nsg13_hv_nmos[vdss]
let m_tail = v(vddp)-v(xp.tail) - @n.xp.xmt.nsg13_hv_pmos[vdss]
let margins = vector(9)
let margins[0] = m_pair1
let margins[1] = m_pair2
let margins[2] = m_cas1
let margins[3] = m_cas2
let margins[4] = m_bl1
let margins[5] = m_bl2
let margins[6] = m_x1
let margins[7] = m_x2
let margins[8] = m_tail
let margin_min_mv = 1e3*vecmin(margins)
let margin_pair_mv = 1e3*min(m_pair1, m_pair2)
let margin_cas_mv = 1e3*min(m_cas1, m_cas2)
let margin_bl_mv = 1e3*min(m_bl1, m_bl2)
let margin_x_mv = 1e3*min(m_x1, m_x2)
let margin_tail_mv = 1e3*m_tail

* conductances at the outputs, one side; a side's units (4 pair, 2 cascode, 4 bleeder, 2 cross) are equal
let gm_pair_ms = 4e3*@n.xp.xm1a.nsg13_hv_pmos[gm]
let gds_pair = 4*@n.xp.xm1a.nsg13_hv_pmos[gds]
let gds_cas = 2*@n.xp.xmc1a.nsg13_hv_pmos[gds]
let gm_cas = 2*@n.xp.xmc1a.nsg13_hv_pmos[gm]
let g_pair_us = 1e6*gds_pair*gds_cas/(gm_cas + gds_cas + gds_pair)
let g_bl_us = 4e6*@n.xp.xmbl1a.nsg13_hv_nmos[gds]
let gds_tail_us = 1e6*@n.xp.xmt.nsg13_hv_pmos[gds]
let id_tail_ma = 1e3*@n.xp.xmt.nsg13_hv_pmos[ids]
let id_bl_ua = 4e6*@n.xp.xmbl1a.nsg13_hv_nmos[ids]
let gm_bl_ms = 4e3*@n.xp.xmbl1a.nsg13_hv_nmos[gm]
let id_x_ua = 2e6*@n.xp.xmx1a.nsg13_hv_nmos[ids]

* constant-gm core: gm of XMa times Rk, and the pair's gm against it (both hold if the core tracks)
let rk = abs((v(vddp)-v(xp.sk))/@n.xp.xmk.nsg13_hv_pmos[ids])
let gm_rk = @n.xp.xma.nsg13_hv_pmos[gm]*rk
let gm_pair_rk = 4*@n.xp.xm1a.nsg13_hv_pmos[gm]*rk
let id_core_ua = 1e6*abs(@n.xp.xma.nsg13_hv_pmos[ids])

* the ratio resistors as the model takes them (r_dc of rppd: body and heads), and the currents and
* voltages that the cell's size comments state
let r_k_kohm = 1e-3*@n.xp.xrk.nr1[r_dc]
let r_l_kohm = 1e-3*@n.xp.xrl1.nr1[r_dc]
let r_x_kohm = 1e-3*@n.xp.xrx1.nr1[r_dc]
let r_cg_kohm = 1e-3*@n.xp.xrcg.nr1[r_dc]
let r_c_kohm = 1e-3*@n.xp.xrc1.nr1[r_dc]
let vsd_pair_mv = 1e3*(v(xp.tail)-v(xp.dn))
let vsd_cas_mv = 1e3*(v(xp.dn)-v(outn))
let id_pair_ma = 4e3*abs(@n.xp.xm1a.nsg13_hv_pmos[ids])
let id_ib_ua = 1e6*abs(@n.xp.xmb.nsg13_hv_pmos[ids])
let id_sp_ua = 1e6*abs(@n.xp.xmsp.nsg13_hv_pmos[ids])
let v_x_mv = 1e3*v(xp.x)
let id_rep_ua = 1e6*abs(@n.xp.xmr.nsg13_hv_pmos[ids])
let id_mirror_ua = 1e6*abs(@n.xp.xmnt.nsg13_hv_nmos[ids])
* the CM sense's time constant: both Rc in parallel into both bleeder gates
let c_blg_pf = 4e12*(@n.xp.xmbl1a.nsg13_hv_nmos[cgg] + @n.xp.xmbl2a.nsg13_hv_nmos[cgg])
let tau_cmb_ns = 1e9*0.5*@n.xp.xrc1.nr1[r_dc]*1e-12*c_blg_pf

* cross-coupled pair: DM transconductance 1/(Rs + 1/gm), Rs from the operating point (rppd is linear)
let gx1 = 1/(v(xp.sx1)/(2*@n.xp.xmx1a.nsg13_hv_nmos[ids]) + 1/(2*@n.xp.xmx1a.nsg13_hv_nmos[gm]))
let gx2 = 1/(v(xp.sx2)/(2*@n.xp.xmx2a.nsg13_hv_nmos[ids]) + 1/(2*@n.xp.xmx2a.nsg13_hv_nmos[gm]))
let gx = (gx1+gx2)/2
let gx_us = 1e6*gx

* inputs at rest, DM test current: half-circuit admittance Ydm = G0 - gx; loop gain gx/G0
ac lin 1 2e6 2e6
let ydm = real(1/v(outp))
let g0 = ydm + op1.gx
let loop_gain = op1.gx/g0
let g0_us = 1e6*g0
let mos_share = (op1.g_pair_us + op1.g_bl_us)/g0_us
let bl_share = op1.g_bl_us/g0_us

echo "margin_min_mv = $&op1.margin_min_mv"
echo "margin_pair_mv = $&op1.margin_pair_mv"
echo "margin_cas_mv = $&op1.margin_cas_mv"
echo "margin_bl_mv = $&op1.margin_bl_mv"
echo "margin_x_mv = $&op1.margin_x_mv"
echo "margin_tail_mv = $&op1.margin_tail_mv"
echo "loop_gain = $&loop_gain"
echo "g0_us = $&g0_us"
echo "mos_share = $&mos_share"
echo "bl_share = $&bl_share"
echo "gx_us = $&op1.gx_us"
echo "g_pair_us = $&op1.g_pair_us"
echo "g_bl_us = $&op1.g_bl_us"
echo "gds_tail_us = $&op1.gds_tail_us"
echo "gm_pair_ms = $&op1.gm_pair_ms"
echo "gm_rk = $&op1.gm_rk"
echo "gm_pair_rk = $&op1.gm_pair_rk"
echo "id_core_ua = $&op1.id_core_ua"
echo "gm_bl_ms = $&op1.gm_bl_ms"
echo "id_tail_ma = $&op1.id_tail_ma"
echo "id_bl_ua = $&op1.id_bl_ua"
echo "id_x_ua = $&op1.id_x_ua"
echo "r_k_kohm = $&op1.r_k_kohm"
echo "r_l_kohm = $&op1.r_l_kohm"
echo "r_x_kohm = $&op1.r_x_kohm"
echo "r_cg_kohm = $&op1.r_cg_kohm"
echo "r_c_kohm = $&op1.r_c_kohm"
echo "vsd_pair_mv = $&op1.vsd_pair_mv"
echo "vsd_cas_mv = $&op1.vsd_cas_mv"
echo "id_pair_ma = $&op1.id_pair_ma"
echo "id_ib_ua = $&op1.id_ib_ua"
echo "id_sp_ua = $&op1.id_sp_ua"
echo "v_x_mv = $&op1.v_x_mv"
echo "id_rep_ua = $&op1.id_rep_ua"
echo "id_mirror_ua = $&op1.id_mirror_ua"
echo "c_blg_pf = $&op1.c_blg_pf"
echo "tau_cmb_ns = $&op1.tau_cmb_ns"
.endc
.end
