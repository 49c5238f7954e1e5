* loop_aaf: phase margin of the aaf buffers in their Sallen-Key, by Middlebrook's double injection
.include cells/aaf.sp

vdd vdd 0 {vdd}
ven en 0 {vdd}
vsh short 0 0
iaaf ib 0 10u

* the demodulator's source: the pga's output (about 3 kOhm a leg) through a closed TG, here at
* the full-scale DC (+-0.5 V a leg about 1.9 V) so that the legs sit at both ends of their swing
vip dp 0 2.4
vin dn 0 1.4
rsp dp inp 3.5k
rsn dn inn 3.5k
xaaf vdd 0 en inp inn outp outn short ib aaf
clp outp 0 10p
rlp outp 0 100k
cln outn 0 10p
rln outn 0 100k

* Break across the cell's 50 Ohm between a buffer's output stage (op, on) and its output node,
* ahead of C1, the feedback gate and the load; the source shorts it at DC
.param vinj=1 iinj=0 leg=1
vbrp outp xaaf.op dc 0 ac {vinj*leg}
ibrp 0 xaaf.op dc 0 ac {iinj*leg}
vbrn outn xaaf.on dc 0 ac {vinj*(1-leg)}
ibrn 0 xaaf.on dc 0 ac {iinj*(1-leg)}

.control
op
let vo_p = v(outp)
let vo_n = v(outn)
if (abs(vo_p - 2.4) > 0.05) | (abs(vo_n - 1.4) > 0.05)
  echo "Error: a buffer does not follow its input: no figures"
  quit 1
end

* leg p: voltage then current injection (ac1, ac2); leg n likewise (ac3, ac4)
ac dec 40 1k 1g
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 1k 1g
alterparam leg=0
alterparam vinj=1
alterparam iinj=0
reset
ac dec 40 1k 1g
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 1k 1g

let tv_p = -ac1.v(xaaf.op)/ac1.v(outp)
let ix_p = -ac2.vbrp#branch
let ti_p = (1 - ix_p)/ix_p
let tv_n = -ac3.v(xaaf.on)/ac3.v(outn)
let ix_n = -ac4.vbrn#branch
let ti_n = (1 - ix_n)/ix_n
let f = real(frequency)
let n = length(f)

let leg = 0
while leg < 2
  if leg = 0
    let tt = (tv_p*ti_p - 1)/(tv_p + ti_p + 2)
  else
    let tt = (tv_n*ti_n - 1)/(tv_n + ti_n + 2)
  end
  let tmag = mag(tt)
  let tph = 180/pi*cph(tt)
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
    echo "Error: a buffer's loop gain never crosses unity: no figures"
    quit 1
  end
  if leg = 0
    let pm_p = pm
    let ugf_p = ugf/1e6
  else
    let pm_n = pm
    let ugf_n = ugf/1e6
  end
  let leg = leg + 1
end
let pm_aaf_deg = min(pm_p, pm_n)
echo "pm_aaf_deg = $&pm_aaf_deg"
echo "pm_aaf_p_deg = $&pm_p"
echo "pm_aaf_n_deg = $&pm_n"
echo "ugf_aaf_p_mhz = $&ugf_p"
echo "ugf_aaf_n_mhz = $&ugf_n"
.endc
.end
