* demod bench: break-before-make gap, DC pass-through and clock watch
* ph and ck as the level shifters drive them (3.3 V swing, 0.5 ns edges, 1 kOhm); the inputs
* through the PGA's 5 kOhm output legs at its 1.9 V CM with 100 mV of DC differential, of which
* an ideal chopper passes nothing: dc_pass_pct holds duty error and signal-dependent charge
* injection (the PGA's output offset reaches the output through it). The outputs go into the
* real AAF (its 10 uA from a bench source). The clock stops at 4.2 us and returns at 7.2 us.
.include cells/demod.sp
.include cells/aaf.sp

vdd vdd 0 {vdd}
vclk clks clkr pulse(0 {vdd} 0.2u 0.5n 0.5n 249.5n 500n 8)
vclkr clkr 0 pulse(0 {vdd} 7.2u 0.5n 0.5n 249.5n 500n)
rph clks ph 1k
rck clks ck 1k
vho hold 0 0
vcm cm 0 1.9
vdp dp cm 50m
vdn cm dn 50m
rsp dp inp 5k
rsn dn inn 5k
xdm vdd 0 inp inn outp outn ph hold ck stopped demod
ven en 0 {vdd}
vsh short 0 0
iib ib 0 10u
xaf vdd 0 en outp outn aop aon short ib aaf
cap aop 0 10p
rap aop 0 100k
can aon 0 10p
ran aon 0 100k

.option method=gear reltol=1e-4 chgtol=1e-12
.control
tran 1n 8.2u
let vo = v(outp)-v(outn)
meas tran dmean avg vo from=2.2u to=4.2u
meas tran t_s_fall when v(xdm.s)={vdd/2} fall=3
meas tran t_x_rise when v(xdm.x)={vdd/2} rise=3
meas tran t_x_fall when v(xdm.x)={vdd/2} fall=3
meas tran t_s_rise when v(xdm.s)={vdd/2} rise=4
meas tran t_stopped when v(stopped)={vdd/2} rise=1 from=4.2u
meas tran t_restart when v(stopped)={vdd/2} fall=1 from=7.2u
meas tran st_run max v(stopped) from=1.2u to=4.2u
meas tran st_back max v(stopped) from=7.9u to=8.2u
meas tran w_run max v(xdm.w) from=1.2u to=4.2u
let gap1 = (t_x_rise - t_s_fall)*1e9
let gap2 = (t_s_rise - t_x_fall)*1e9
let gap_min_ns = min(gap1, gap2)
let dc_pass_pct = 100*dmean/0.1
let stop_detect_us = (t_stopped - 4.2u)*1e6
let restart_us = (t_restart - 7.2u)*1e6
let run_stopped_v = max(st_run, st_back)
echo "gap_min_ns = $&gap_min_ns"
echo "dc_pass_pct = $&dc_pass_pct"
echo "stop_detect_us = $&stop_detect_us"
echo "restart_us = $&restart_us"
echo "run_stopped_v = $&run_stopped_v"
echo "w_run_v = $&w_run"
.endc
.end
