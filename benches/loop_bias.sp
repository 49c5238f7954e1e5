* loop_bias: phase margin of the plate bias's CM loop (OTA and sink), in circuit, by Middlebrook's double injection
.include cells/hall_bias.sp
.include cells/preamp.sp
.include cells/hpf.sp
.include cells/pga.sp
.include cells/aaf.sp
.include benches/plate.sp

vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
iref 0 iref 10u
riref iref 0 100meg
xb vdd 0 en enb vdd 0 iref hp_ip hp_in ib_pre ib_pga ib_aaf hall_bias

* the real plate, the preamp on its sense terminals, loaded by the hpf and the pga at code 7
xpl hp_ip hp_in hp_sp hp_sn fld plate vos=800u
vfld fld 0 0
xp vdd 0 en hp_sp hp_sn pre_p pre_n ib_pre preamp
xhpf pre_p pre_n hpf_p hpf_n vcm hpf
xpga vdd 0 en 0 vdd 0 hpf_p hpf_n pga_p pga_n vdd vdd vdd 0 0 0 ib_pga vcm pga
cpp pga_p 0 0.5p
cpn pga_n 0 0.5p
XMda ib_aaf ib_aaf vdd vdd sg13_hv_pmos w=10u l=2u

* Break across the cell's 1 kOhm between the OTA output (so) and the sink's gate (sg): the source
* shorts it at DC, so the operating point stays.
.param vinj=1 iinj=0
vbrk xb.sg xb.so dc 0 ac {vinj}
ibrk 0 xb.so dc 0 ac {iinj}

* start the operating point from the sink's gate near its value: without it the first op failed
* (NaN at iref) at fast_cold
.nodeset v(xb.so)=1 v(xb.sg)=1

.control
op
let ip = i(v.xpl.vmeas)
let vcm = (v(hp_sp)+v(hp_sn))/2
if (ip < 1.9e-3) | (ip > 2.1e-3)
  echo "Error: plate current off its 2 mA: no figures"
  quit 1
end
let ip_ma = 1e3*ip
let vcm_sense_v = vcm
let hp_in_v = v(hp_in)

* voltage injection: tv = -v(so)/v(sg)
ac dec 40 100 1g
let tv = -v(xb.so)/v(xb.sg)
* current injection into so: ix flows on to the sink's gate, iy into the OTA side
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 100 1g
let ix = -i(vbrk)
let iy = 1 - ix
let ti = iy/ix
let tt = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(tt)
let tph = 180/pi*cph(tt)
let f = real(frequency)
let n = length(f)
let ugf = -1
let pm = -1
let k = 1
while k < n
  if (ugf < 0) & (tmag[k] < 1) & (tmag[k-1] >= 1)
    let a = ln(tmag[k-1])/(ln(tmag[k-1]) - ln(tmag[k]))
    let ugf = exp(ln(f[k-1]) + a*(ln(f[k]) - ln(f[k-1])))
    let pm = 180 + tph[k-1] + a*(tph[k] - tph[k-1])
  end
  let k = k + 1
end
if (ugf < 0) | (tmag[0] < 1)
  echo "Error: the loop gain never crosses unity: no figures"
  quit 1
end
* gain margin: |T| where the phase first reaches -180 degrees
let gm_db = 0
let k = 1
while k < n
  if (gm_db = 0) & (tph[k] <= -180) & (tph[k-1] > -180)
    let gm_db = -db(tmag[k])
  end
  let k = k + 1
end
let pm_bias_deg = pm
let ugf_bias_mhz = ugf/1e6
let t0_bias_db = db(tmag[0])
echo "pm_bias_deg = $&pm_bias_deg"
echo "ugf_bias_mhz = $&ugf_bias_mhz"
echo "t0_bias_db = $&t0_bias_db"
echo "gm_bias_db = $&gm_db"
echo "ip_ma = $&op1.ip_ma"
echo "vcm_sense_v = $&op1.vcm_sense_v"
echo "hp_in_v = $&op1.hp_in_v"
.endc
.end
