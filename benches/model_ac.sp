* nashrx model: in-circuit AC of the blocks at code 7, the front end's noise, the DC transfers
.include cells/nashrx_core.sp
.include benches/plate.sp
.include benches/bondwires.sp
.include benches/harness.sp

* The core with the sequencer's outputs static: running (en, su high), hold and short low, ph low,
* so the demodulator passes straight. The field is the AC source; the plate is the bench's own
* device, so that its resistors' noise can be told from the rest.
* One DC sweep gives three transfers at once, because the couplings ahead of the PGA and inside it
* pass no DC: the field through the plate to the preamp's output, a current into the PGA's input
* across the HPF's resistors to its stage-1 output, and one across the link's resistors to the
* PGA's output. The currents are open circuits to AC.
.param code=7 hold=0
vdd bvdd 0 {vdd}
vddl bvddl 0 {vddl}
xbw bvdd bvddl cvdd cvss cvddl bondwires
xpl hp_ip hp_in hp_sp hp_sn fld plate vos=800u
vfld fld fdc dc 0 ac 1
vsw sw 0 0
efld fdc 0 sw 0 20m
bs1 xc.hpf_n xc.hpf_p i = 80n*v(sw)
bs2 xc.xpga.g2b_ xc.xpga.g2a i = 300n*v(sw)
iiref cvss iref 10u
xc cvdd cvss cvddl hp_ip hp_in hp_sp hp_sn iref outp outn
+ ph_d ck_d en_d hold_n_d short_n_d g2_d g1_d g0_d su3_d su2_d su1_d stopped_l por_nc nashrx_core
ven en_d 0 {vddl}
vs1 su1_d 0 {vddl}
vs2 su2_d 0 {vddl}
vs3 su3_d 0 {vddl}
vph ph_d 0 0
vck ck_d 0 0
vho hold_n_d 0 {vddl*(1-hold)}
vsh short_n_d 0 {vddl}
vg2 g2_d 0 {vddl*b2(code)}
vg1 g1_d 0 {vddl*b1(code)}
vg0 g0_d 0 {vddl*b0(code)}
clp outp 0 10p
rlp outp 0 100k
cln outn 0 10p
rln outn 0 100k

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* every analysis finds its own operating point, about 10 s of the core's: three of them
ac dec 10 10 200meg
let plate = v(hp_sp) - v(hp_sn)
let pre = v(xc.pre_p) - v(xc.pre_n)
let hpf = v(xc.hpf_p) - v(xc.hpf_n)
let pga = v(xc.pga_p) - v(xc.pga_n)
let dem = v(xc.dem_p) - v(xc.dem_n)
let out = v(outp) - v(outn)
wrdata model_ac plate pre hpf pga dem out

* the front end's noise at the PGA output at the clock's odd harmonics 1 to 15, and the plate's share
noise v(xc.pga_p, xc.pga_n) vfld lin 8 2meg 30meg 1
setplot noise1
let plate = onoise_r.xpl.r1^2 + onoise_r.xpl.r2^2 + onoise_r.xpl.r3^2 + onoise_r.xpl.r4^2
let total = onoise_spectrum^2
wrdata model_noise total plate

* the DC transfers, from the operating point up, then down (from an end, the operating point
* failed at slow_hot); the plate current at the operating point
dc vsw 0 1 0.025
let field = v(fdc)
let pre = v(xc.pre_p) - v(xc.pre_n)
let in1 = v(xc.hpf_p) - v(xc.hpf_n)
let out1 = v(xc.xpga.d1a) - v(xc.xpga.d1b)
let in2 = v(xc.xpga.g2a) - v(xc.xpga.g2b_)
let out2 = v(xc.pga_p) - v(xc.pga_n)
wrdata model_dc_up field pre in1 out1 in2 out2
let i_plate_ma = i(v.xpl.vmeas)[0]*1000
echo "i_plate_ma = $&i_plate_ma"
dc vsw 0 -1 -0.025
let field = v(fdc)
let pre = v(xc.pre_p) - v(xc.pre_n)
let in1 = v(xc.hpf_p) - v(xc.hpf_n)
let out1 = v(xc.xpga.d1a) - v(xc.xpga.d1b)
let in2 = v(xc.xpga.g2a) - v(xc.xpga.g2b_)
let out2 = v(xc.pga_p) - v(xc.pga_n)
wrdata model_dc_down field pre in1 out1 in2 out2
.endc
.end
