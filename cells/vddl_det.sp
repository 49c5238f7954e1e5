* vddl_det: vddl-low detector on vdd; vlo high while vddl is below about 0.64-0.95 V (corner and vdd)
.subckt vddl_det vdd vss vddl vlo vlob

* Sense: an inverter whose input is vddl. XMc's source y sits a PMOS Vsg above vddl, so the long
* load carries (vdd - y) over its resistance, about 40 nA; XM1 sinks it while vddl is above the
* threshold. vddl reaches gates only.
XM2b m    vss  vdd  vdd sg13_hv_pmos w=0.3u l=180u   $ load, vdd end: bypassed while vlo is high
XM2a y    vss  m    vdd sg13_hv_pmos w=0.3u l=420u   $ load, 600 um with XM2b: 25-68 nA; a serpentine
XM2s m    vlob vdd  vdd sg13_hv_pmos w=0.3u l=0.45u  $ hysteresis: load 1.43x stronger, 40-53 mV
XMc  x    vddl y    vdd sg13_hv_pmos w=0.5u l=0.45u  $ keeps the load's 270 fF of channel off x
XM1  x    vddl vss  vss sg13_hv_nmos w=0.3u l=13u    $ sets the threshold: rising 1.0 V at ss -40 C 3.6 V, falling 0.72 V at ss 105 C 3.0 V, above the shifters' floor

* x to vlob: a weak PMOS, since x creeps the last volt to vdd through the load's channel
* (7 uA of crowbar at ff 105 C with a 0.45 um PMOS)
XMi1n vlob x    vss vss sg13_hv_nmos w=1u   l=0.45u
XMi1p vlob x    vdd vdd sg13_hv_pmos w=0.3u l=4u
* vlo: eleven shifters' force gates, the por shifter and their route
XMi2n vlo  vlob vss vss sg13_hv_nmos w=1u   l=0.45u
XMi2p vlo  vlob vdd vdd sg13_hv_pmos w=2u   l=0.4u
* vlo's swing kicked into x: x crosses XMi1n's threshold at 40 nA, and without the kick vlo rose
* over 100 ns
XCfb vlo x cap_cmim w=1.2u l=1.2u                  $ 2 fF: kicks x by about 0.8 V

* wire loads
Cw_x    x    vss 1f      $ wire load, 10 um
Cw_y    y    vss 0.5f    $ wire load, 5 um
Cw_vlob vlob vss 1f      $ wire load, 10 um
Cw_vlo  vlo  vss 1f      $ wire load, 10 um to the cell's edge
.ends vddl_det
