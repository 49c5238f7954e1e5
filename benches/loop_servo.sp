* loop_servo: phase margin of the pga's output CM servo, in circuit, by Middlebrook's double injection
.include cells/hall_bias.sp
.include cells/hpf.sp
.include cells/pga.sp
.include cells/demod.sp
.include cells/aaf.sp
.include benches/plate.sp

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* bias as in benches/pga.sp, ib_aaf into the aaf
venb enb 0 0
iref 0 iref 10u
vddb vddb 0 {vdd}
xbias vddb vss en enb vddb vss iref hp_ip hp_in ib_pre ib ib_aaf hall_bias
xplate hp_ip hp_in hp_sp hp_sn 0 plate vos=0
XMdp ib_pre ib_pre vddb vddb sg13_hv_pmos w=4u l=1u

* preamp stand-in: CM 0.75 V, 10 kOhm a leg
vpc pc 0 0.75
rsp pc hinp 10k
rsn pc hinn 10k

xhpf hinp hinn pinp pinn vcm hpf
xpga vdd vss en vss vdd vss pinp pinn outp outn vdd vdd vdd vss vss vss ib vcm pga

* demodulator in its straight phase, clock stopped, then the aaf with its chip load
vph ph 0 0
vhold hold 0 0
vck ck 0 0
xdem vdd vss outp outn dem_p dem_n ph hold ck stopped demod
vshort short 0 0
xaaf vdd vss en dem_p dem_n aoutp aoutn short ib_aaf aaf
clp aoutp 0 10p
rlp aoutp 0 100k
cln aoutn 0 10p
rln aoutn 0 100k

* Break between the CM sense node and the servo pair's gate: the source sits across the cell's
* test resistor, which leaves the operating point as it is.
.param vinj=1 iinj=0
vbrk xpga.ocg xpga.ocm dc 0 ac {vinj}
ibrk 0 xpga.ocm dc 0 ac {iinj}

.control
set noaskquit
op
let ocmv = (v(outp) + v(outn))/2
let ok = 1
if ocmv < 1.6 or ocmv > 2.2
  let ok = 0
end
if ok = 0
  echo ERROR: pga operating point did not converge or left its window: no figures
  quit 1
end
echo "ocm_v = $&ocmv"

* voltage injection: tv = -v(ocm)/v(ocg)
ac dec 40 1k 1g
let tv = -v(xpga.ocm)/v(xpga.ocg)
* current injection into ocm: ix into the gate side, iy into the sense side
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 40 1k 1g
let ix = -i(vbrk)
let iy = 1 - ix
let ti = iy/ix
let tt = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(tt)
let tph = 180/pi*cph(tt)
let f = real(frequency)
let n = length(f)
let t0 = tmag[0]
let ugf = -1
let pm = -1
let k = 1
while k < n
  if ugf < 0 and tmag[k] < 1 and tmag[k-1] >= 1
    let a = (ln(tmag[k-1]))/(ln(tmag[k-1]) - ln(tmag[k]))
    let ugf = exp(ln(f[k-1]) + a*(ln(f[k]) - ln(f[k-1])))
    let pm = 180 + tph[k-1] + a*(tph[k] - tph[k-1])
  end
  let k = k + 1
end
if ugf < 0 or t0 < 1
  echo ERROR: servo loop gain never crosses unity: no figures
  quit 1
end
let ugfm = ugf/1e6
let t0db = db(t0)
echo "pm_servo_deg = $&pm"
echo "ugf_servo_mhz = $&ugfm"
echo "t0_servo_db = $&t0db"
.endc
.end
