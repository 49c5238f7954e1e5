* pga: gain at 2 MHz for codes 0 to 7 in circuit, from the hpf input to the pga output
.include cells/hall_bias.sp
.include cells/hpf.sp
.include cells/pga.sp
.include benches/plate.sp

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* ib from hall_bias (its constant-gm cell), biased as in the chip: the plate at its current
* terminals, 10 uA of reference from the bench's own source; ib_pre and ib_aaf into stand-ins for the
* preamp's and aaf's PMOS diodes; hall_bias on its own source, so idd_ma is the pga's
venb enb 0 0
iref 0 iref 10u
vddb vddb 0 {vdd}
xbias vddb vss en enb vddb vss iref hp_ip hp_in ib_pre ib ib_aaf hall_bias
xplate hp_ip hp_in hp_sp hp_sn 0 plate vos=0
XMdp ib_pre ib_pre vddb vddb sg13_hv_pmos w=4u l=1u
XMda ib_aaf ib_aaf vddb vddb sg13_hv_pmos w=4u l=1u

* preamp stand-in: CM 0.75 V, 20 kOhm differential source, 1 V differential AC
vpc pc 0 0.75
vap ap pc dc 0 ac 0.5
van an pc dc 0 ac -0.5
rsp ap hinp 10k
rsn an hinn 10k

xhpf hinp hinn pinp pinn vcm hpf
xpga vdd vss en vss vdd vss pinp pinn outp outn g2 g1 g0 g2b g1b g0b ib vcm pga

* demodulator switches and aaf input
clp outp 0 0.5p
cln outn 0 0.5p

* code: g = vdd x bit, gb its complement
.param c2=0 c1=0 c0=0
vg2 g2 0 {vdd*c2}
vg1 g1 0 {vdd*c1}
vg0 g0 0 {vdd*c0}
vg2b g2b 0 {vdd*(1-c2)}
vg1b g1b 0 {vdd*(1-c1)}
vg0b g0b 0 {vdd*(1-c0)}

.control
set noaskquit
let gains = vector(8)
let vcm7 = 0
let ocm7 = 0
let idd7 = 0
let vcmv = -1
let ocmv = -1
let ivdd = -1
let odiff = 1
let okall = 1
let code = 0
while code < 8
  let b2 = floor(code/4)
  let b1 = floor((code - 4*b2)/2)
  let b0 = code - 4*b2 - 2*b1
  alterparam c2 = $&b2
  alterparam c1 = $&b1
  alterparam c0 = $&b0
  reset
  setplot const
  let vcmv = -1
  op
  * a failed operating point leaves vcmv at -1; one fallen back to a transient leaves nodes off their windows
  let vcmv = v(vcm)
  let ocmv = (v(outp) + v(outn))/2
  let ivdd = -i(vdd)
  let odiff = abs(v(outp) - v(outn))
  if vcmv < 1.0 or vcmv > 1.8 or ocmv < 1.6 or ocmv > 2.2 or ivdd < 0.3e-3 or odiff > 0.3
    let okall = 0
  end
  if code = 7
    let vcm7 = vcmv
    let ocm7 = ocmv
    let idd7 = ivdd*1000
  end
  ac lin 1 2meg 2meg
  let gains[code] = db((v(outp) - v(outn))/(v(hinp) - v(hinn)))
  let code = code + 1
end
if okall = 0
  echo ERROR: pga operating point did not converge or left its window: no figures
  quit 1
end
* dbnl: largest deviation of the gains from their least-squares line against code
setplot const
let cc = vector(8)
let cm = mean(cc)
let gm = mean(gains)
let slope = mean((cc - cm)*(gains - gm)) / mean((cc - cm)*(cc - cm))
let resid = gains - (gm + slope*(cc - cm))
let dbnl = vecmax(abs(resid))
* step from the end codes: a dead switch or a stuck g line flattens the line, which dbnl allows
let step = (gains[7] - gains[0])/7
let gv = gains[0]
echo "gain_c0_db = $&gv"
let gv = gains[1]
echo "gain_c1_db = $&gv"
let gv = gains[2]
echo "gain_c2_db = $&gv"
let gv = gains[3]
echo "gain_c3_db = $&gv"
let gv = gains[4]
echo "gain_c4_db = $&gv"
let gv = gains[5]
echo "gain_c5_db = $&gv"
let gv = gains[6]
echo "gain_c6_db = $&gv"
let gv = gains[7]
echo "gain_c7_db = $&gv"
echo "dbnl_db = $&dbnl"
echo "step_db = $&step"
echo "slope_db = $&slope"
echo "vcm_v = $&vcm7"
echo "ocm_v = $&ocm7"
echo "idd_ma = $&idd7"
.endc
.end
