* nashrx model: the demodulator's switching times through the level shifters, and the AAF's own noise
.include cells/lvlshift.sp
.include cells/demod.sp
.include cells/aaf.sp

* ph and ck as the core deck's sources make them (the clock's edge at tclk = 200 ns, the
* sequencer's 2.7 ns, 10 ps edges), through the output cells' drive and route into the level
* shifters. The inputs are the PGA's 5 kOhm output legs at 1.9 V CM; the outputs go into the
* real AAF. Through each edge of ph the input differential ramps at 5 mV/ns, from zero at the
* clock edge: the output follows it until the switches that were on open, holds through the
* break-before-make gap, and crosses zero as the others close. Its peak over the ramp is the
* opening time (read on the ramp at the demodulator's inputs, the PGA's output nodes), its zero
* crossing the closing time.
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vph ph_d 0 pulse(0 {vddl} {200n+2.7n} 10p 10p {250n-10p} 500n)
vck ck_d 0 pulse(0 {vddl} {200n+2.7n} 10p 10p {250n-10p} 500n)
rph ph_d ph_l 2k
rck ck_d ck_l 2k
cph ph_l 0 10f
cck ck_l 0 10f
xlp vddl vdd 0 0 ph_l ph phb_nc lvlshift
xlc vddl vdd 0 0 ck_l ck ckb_nc lvlshift
cwph ph 0 20f
cwck ck 0 20f
vho hold 0 0
vcm cm 0 1.9
vdp dp cm dc 0 ac 1 pwl(0 0 0.6u 0 0.65u -0.25 0.75u 0.25 0.8u 0 0.85u 0 0.9u -0.25 1.0u 0.25)
edn cm dn dp cm 1
rsp dp inp 5k
rsn dn inn 5k
xdm vdd 0 inp inn dem_p dem_n ph hold ck stopped demod
ven en 0 {vdd}
vsh short 0 0
iib ib 0 10u
xaf vdd 0 en dem_p dem_n outp outn short ib aaf
clp outp 0 10p
rlp outp 0 100k
cln outn 0 10p
rln outn 0 100k

.option method=gear reltol=1e-4 chgtol=1e-12 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* the AAF's noise at its output, the demodulator straight
op
noise v(outp, outn) vdp dec 5 10 40k 1
setplot noise1
let aaf = onoise_spectrum^2
wrdata model_aafnoise aaf

* switching times at the second clock period's edges: 0.7 us (ph rising) and 0.95 us
tran 1n 1.0u 0 1n
let vd = v(dem_p) - v(dem_n)
let ramp = v(inp) - v(inn)
meas tran peak_r max vd from=0.69u to=0.74u
meas tran t_x when vd=0 fall=1 from=0.69u
meas tran t_open_r when ramp=peak_r rise=1 from=0.65u
meas tran peak_f min vd from=0.94u to=0.99u
meas tran t_s when vd=0 rise=1 from=0.94u
meas tran t_open_f when ramp=-peak_f rise=1 from=0.9u
let t_straight_off_ns = (t_open_r - 0.7u)*1e9
let t_cross_on_ns = (t_x - 0.7u)*1e9
let t_cross_off_ns = (t_open_f - 0.7u)*1e9
let t_straight_on_ns = (t_s - 0.7u)*1e9
echo "t_straight_off_ns = $&t_straight_off_ns"
echo "t_cross_on_ns = $&t_cross_on_ns"
echo "t_cross_off_ns = $&t_cross_off_ns"
echo "t_straight_on_ns = $&t_straight_on_ns"
.endc
.end
