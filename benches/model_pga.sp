* nashrx model: the PGA at every code, from its input to its output, loaded as in the core
.include cells/hall_bias.sp
.include cells/hpf.sp
.include cells/pga.sp
.include cells/demod.sp
.include cells/aaf.sp
.include benches/plate.sp

* As the pga deck: ib from hall_bias with the plate at its current terminals, the preamp a
* 10 kOhm a leg stand-in at its CM, the code from static sources. The PGA's output drives the
* demodulator, straight (ph low), into the AAF: its load in the core.
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
iref 0 iref 10u
xbias vdd 0 en enb vdd 0 iref hp_ip hp_in ib_pre ib ib_aaf hall_bias
xplate hp_ip hp_in hp_sp hp_sn 0 plate vos=0
XMdp ib_pre ib_pre vdd vdd sg13_hv_pmos w=4u l=1u
vpc pc 0 0.75
vap ap pc dc 0 ac 0.5
van an pc dc 0 ac -0.5
rsp ap hinp 10k
rsn an hinn 10k
xhpf hinp hinn pinp pinn vcm hpf
xpga vdd 0 en 0 vdd 0 pinp pinn outp outn g2 g1 g0 g2b g1b g0b ib vcm pga
cwp outp 0 10f
cwn outn 0 10f
vph ph 0 0
vck ck 0 0
vho hold 0 0
xdm vdd 0 outp outn dem_p dem_n ph hold ck stopped demod
vsh short 0 0
xaf vdd 0 en dem_p dem_n aop aon short ib_aaf aaf
clp aop 0 10p
rlp aop 0 100k
cln aon 0 10p
rln aon 0 100k
.param code=0
vg2 g2 0 {vdd*floor(code/4)}
vg1 g1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vg0 g0 0 {vdd*(code - 2*floor(code/2))}
vg2b g2b 0 {vdd*(1 - floor(code/4))}
vg1b g1b 0 {vdd*(1 - floor(code/2) + 2*floor(code/4))}
vg0b g0b 0 {vdd*(1 - code + 2*floor(code/2))}

.option method=gear reltol=1e-4 chgtol=1e-12
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
let code = 0
while code < 8
  alterparam code = $&code
  reset
  ac dec 10 200k 200meg
  let hpf = v(pinp) - v(pinn)
  let pga = v(outp) - v(outn)
  wrdata model_pga_c$&code hpf pga
  destroy all
  let code = code + 1
end
echo "model_pga_done = 1"
.endc
.end
