* pga: two NMOS-pair stages with rppd loads and switched rppd degeneration between split
* tails, 21 + 3.17 x code dB at 2 MHz in circuit (from the hpf input; code = 4 g2 + 2 g1 + g0).
* Stage 1 (cascoded) takes g1 g0 (x1.44 steps), stage 2 (cascoded) takes g2 (x4.31); a 100 kHz
* AC link between them blocks stage-1 offset. Stage-2 output CM servoed to vref (1.89-1.92 V over
* the corners with the real hall_bias) by PMOS current fed in below the stage-2 cascode.
* vcm: the stage-1 input CM (a replica of M1 over 40 kOhm); the hpf resistors return to it.
* Degeneration values were set in circuit (benches/pga.sp at typ) for 3.17 dB steps; the stage-2
* values count twice the tail output resistance in parallel.
* Start-up: an RC from en makes a ~1.1-1.8 us pulse during which the link caps and the hpf outputs
* are tied to their bias (stiffened by switched 10x replicas) and the servo gate is preset, so
* stage 2 is never cut off and the servo never winds up; nothing of it draws current after.
* en=0: ib held at vdd, NMOS mirror gates at vss, servo gate at vdd, Rv cut: no static path; every node
* left without a source (tail, cascode, replica and booster nodes) is switched to vss, the servo mirror
* diode node oa to vdd.
* g2b g1b: kept for the interface; g0b only holds the node between the g1-and-g0 switches.
.subckt pga vdd vss en inp inn outp outn g2 g1 g0 g2b g1b g0b ib vcm

* --- enable ---
XMI1 enb en vss vss sg13_hv_nmos w=1u l=0.45u          $ enb for the NMOS pull-downs; minimum inverter
XMI2 enb en vdd vdd sg13_hv_pmos w=2u l=0.4u
XMEP ib en vdd vdd sg13_hv_pmos w=2u l=0.4u            $ en=0: PMOS mirror gates to vdd
XMEN nb enb vss vss sg13_hv_nmos w=2u l=0.45u          $ en=0: NMOS mirror gates to vss
XMEN2 nb2 enb vss vss sg13_hv_nmos w=2u l=0.45u        $ en=0: stage-2 tail gates to vss
XMEG pg en vdd vdd sg13_hv_pmos w=2u l=0.4u            $ en=0: servo PMOS gates to vdd
* en=0: the nodes below have no DC path once their sources are cut (only junction leakage, ~1e-20 A at
* -40 C, and the pd operating point failed at slow_cold); minimum NMOS switches to vss, off when active
XMZV1 vcm enb vss vss sg13_hv_nmos w=1u l=0.45u         $ vcm (diode replica at zero current) and through the hpf inp/inn
XMZV2 vb2 enb vss vss sg13_hv_nmos w=1u l=0.45u         $ vb2, and with it g2a g2b_ vbb (joined in pd)
XMZC1a c1a enb vss vss sg13_hv_nmos w=1u l=0.45u        $ stage-1 cascode sources; one a leg keeps the legs alike
XMZC1b c1b enb vss vss sg13_hv_nmos w=1u l=0.45u
XMZS1a s1a enb vss vss sg13_hv_nmos w=1u l=0.45u        $ stage-1 tail drains, and the degeneration taps through their rppd
XMZS1b s1b enb vss vss sg13_hv_nmos w=1u l=0.45u
XMZK2a k2a enb vss vss sg13_hv_nmos w=1u l=0.45u        $ stage-2 cascode sources (PMOS shares and M2 all off)
XMZK2b k2b enb vss vss sg13_hv_nmos w=1u l=0.45u
XMZS2a s2a enb vss vss sg13_hv_nmos w=1u l=0.45u        $ stage-2 tail drains, and m4a m4b
XMZS2b s2b enb vss vss sg13_hv_nmos w=1u l=0.45u
XMZBP vbp enb vss vss sg13_hv_nmos w=1u l=0.45u         $ vb2 booster drain: XMBP off, XMBS off with its source at 0
XMZTP vtp enb vss vss sg13_hv_nmos w=1u l=0.45u         $ nb2 booster drain, likewise
XMZOA oa en vdd vdd sg13_hv_pmos w=1u l=0.4u          $ servo mirror diode at zero current: held at vdd (so follows it through XMO1), minimum PMOS

* --- bias from ib (10 uA sunk by hall_bias) ---
XMP0 ib ib vdd vdd sg13_hv_pmos w=8u l=1u               $ diode at the ib pin; L=1u for mirror accuracy
XMP1 nb ib vdd vdd sg13_hv_pmos w=8u l=1u               $ 10 uA into the NMOS reference
XMN0 nb nb vss vss sg13_hv_nmos w=4u l=1u               $ NMOS reference, unit 4u/1u per 10 uA (Vov ~0.2 V)
XMP6 nb2 ib vdd vdd sg13_hv_pmos w=8u l=1u              $ 10 uA into the stage-2 tail reference
XMN6 nb2 nb2 vss vss sg13_hv_nmos w=16u l=4u            $ unit 16u/4u per 10 uA: low Vov so the stage-2 tails stay saturated at 0.3 V; L=4u as the tails
XMP2 vcm ib vdd vdd sg13_hv_pmos w=8u l=1u              $ 10 uA into the vcm replica
XMV1 vcm vcm sv1 vss sg13_hv_nmos w=2.33u l=0.45u       $ replica of M1a at its current density (300 uA : 10 uA)
XRV1 sv1 vss vss rppd w=0.5u l=77.71u                   $ 40 kOhm: stage-1 sources (tail drains) at 0.4 V, vcm ~1.24 V
XCV1 vcm vss cap_cmim w=26u l=26u                       $ 1 pF: holds vcm against CM kicks
XMP3 vb2 ib vdd vdd sg13_hv_pmos w=8u l=1u              $ 10 uA into the stage-2 input bias replica
XMV2 vb2 vb2 sv2 vss sg13_hv_nmos w=2.07u l=0.8u        $ replica of M2a at its current density (600 uA : 10 uA)
XRV2 sv2 vss vss rppd w=0.5u l=58.25u                   $ 30 kOhm: stage-2 sources at 0.3 V, leaves M2 its Vds under the cascode
XCV2 vb2 vss cap_cmim w=26u l=26u                       $ 1 pF decoupling
XMP4 vc1 ib vdd vdd sg13_hv_pmos w=8u l=1u              $ 10 uA (constant-gm) into the CM reference
XRC1 vc1 vref vss rppd w=0.5u l=29.06u                  $ 15 kOhm: stage-1 cascode gate vc1 = vref + 0.15 V, Vds for M1 at hot corners
* vref = (I Rs + m Vgs + k vdd)/(1 + k): I Rs rises with temperature (constant-gm current), Vgs falls,
* and the small vdd share evens out the ss/3.0 V against ff/3.6 V spread; the three weights were fitted
* on the real hall_bias at the five corners
XRV vdd2 vref vss rppd w=0.5u l=1044u                   $ Rv 543 kOhm: k = Rs/Rv = 0.099, about 2.6 uA
XMRV vdd2 enb vdd vdd sg13_hv_pmos w=1u l=0.4u          $ cuts Rv in power-down
XRREFa vref vcas vss rppd w=0.5u l=22.9u                $ 11.9 kOhm: vcas = vref - 0.15 V for the stage-2 cascode
XRREFb vcas q vss rppd w=0.5u l=80.4u                   $ 41.8 kOhm: Rs = 53.7 kOhm in all
XMR1 q qg vss vss sg13_hv_nmos w=40u l=2u               $ Vgs multiplier, ~11 uA at Vov ~0.1 V: Vgs falls ~0.65 mV/K
XRMa q qg vss rppd w=0.5u l=635u                        $ 330 kOhm
XRMb qg vss vss rppd w=0.5u l=769u                      $ 400 kOhm: m = 1 + 330/400 = 1.825

* --- stage 1: inp/inn at vcm, g1 g0 ---
XM1a c1a inp s1a vss sg13_hv_nmos w=70u l=0.45u ng=7   $ 300 uA, gm ~3 mS; W kept small: Cin 111 fF a leg <= 133 fF (D4)
XM1b c1b inn s1b vss sg13_hv_nmos w=70u l=0.45u ng=7
XMC1a d1a vc1 c1a vss sg13_hv_nmos w=40u l=0.45u ng=4  $ cascode at vc1: no Miller on Cgd1 (input cap), ro out of RL1's way
XMC1b d1b vc1 c1b vss sg13_hv_nmos w=40u l=0.45u ng=4
XRL1a vdd d1a vss rppd w=0.5u l=33.92u                  $ 17.5 kOhm: gain ~27 at codes 3/7 (N1 ~0.5); tau1 3.3 ns with the link and stage-2 load
XRL1b vdd d1b vss rppd w=0.5u l=33.92u
XMB1a d1a ib vdd vdd sg13_hv_pmos w=192u l=1u ng=24    $ 240 uA of the 300 uA from PMOS: RL1 drop ~1 V, cascode headroom at 3.0 V
XMB1b d1b ib vdd vdd sg13_hv_pmos w=192u l=1u ng=24
XMT1a s1a nb vss vss sg13_hv_nmos w=120u l=1u ng=30    $ 300 uA split tail (30 reference units)
XMT1b s1b nb vss vss sg13_hv_nmos w=120u l=1u ng=30
XR10 s1a s1b vss rppd w=1u l=9.45u                 $ 2.48 kOhm: g1 g0 = 00
XR1Aa s1a m1a vss rppd w=1u l=6.78u                $ g0 branch, 2x1.79 kOhm
XS1A m1a g0 m1b vss sg13_hv_nmos w=20u l=0.45u            $ ~60 Ohm on, counted in its branch
XR1Ab m1b s1b vss rppd w=1u l=6.78u
XR1Ba s1a m2a vss rppd w=1u l=1.98u                $ g1 branch, 2x0.55 kOhm
XS1B m2a g1 m2b vss sg13_hv_nmos w=20u l=0.45u
XR1Bb m2b s1b vss rppd w=1u l=1.98u
XR1Ca s1a m3a vss rppd w=1u l=1.10u                $ g1-and-g0 branch, 2x0.32 kOhm: a fourth free value makes the 4 settings dB-linear
XS1C1 m3a g0 m3c vss sg13_hv_nmos w=20u l=0.45u
XS1C2 m3c g1 m3b vss sg13_hv_nmos w=20u l=0.45u
XS1CZ m3c g0b m3b vss sg13_hv_nmos w=1u l=0.45u          $ holds m3c (between two switches) to m3b while g0=0: XS1C1 is then off, so the branch is unchanged
XR1Cb m3b s1b vss rppd w=1u l=1.10u

* --- AC link, ~100 kHz ---
XCKa d1a g2a cap_cmim w=44.7u l=44.7u                   $ 3 pF: ~20x the stage-2 input capacitance, link loss 0.37 dB
XCKb d1b g2b_ cap_cmim w=44.7u l=44.7u
XRKa g2a vb2 vss rppd w=0.5u l=1031.33u                    $ 530 kOhm: 100 kHz with 3 pF
XRKb g2b_ vb2 vss rppd w=0.5u l=1031.33u

* --- start-up: while en is young (x below the inverter threshold), the stage-2 gates are tied to vb2,
* which a 10x replica makes stiff enough to charge the link caps at once, nb2 likewise, and the servo
* gate is preset; order of release: booster joins and preset switch (xb, xd), then the link switches
* fade (xbs), then the booster sources and the preset sink (xsd, xbs) ---
XRP en x vss rppd w=0.5u l=1040u                        $ 540 kOhm with 4 pF: xb falls 1.1-1.8 us after en, past 4 hpf taus
XCP x vss cap_cmim w=51.6u l=51.6u                      $ 4 pF
XMP7 xb x vdd vdd sg13_hv_pmos w=1u l=0.4u              $ inverter: xb high in pd and while en is young
XMN7 xb x vss vss sg13_hv_nmos w=0.5u l=0.45u
XRXS xb xbs vss rppd w=0.5u l=385u                       $ 200 kOhm with 1 pF: the link switches let go over ~0.3 us, after the boosters
XCXS xbs vss cap_cmim w=26u l=26u                        $ 1 pF
XMP9 xsd xbs vdd vdd sg13_hv_pmos w=1u l=0.4u            $ xsd = not xbs: cuts the boosters' sources after their joins have opened
XMN9 xsd xbs vss vss sg13_hv_nmos w=0.5u l=0.45u
XMP8 xd xb vdd vdd sg13_hv_pmos w=1u l=0.4u             $ xd = not xb: opens the preset switch first
XMN8 xd xb vss vss sg13_hv_nmos w=0.5u l=0.45u
XSIN inp xbs inn vss sg13_hv_nmos w=4u l=0.45u           $ shorts the hpf outputs: the preamp's start-up step and plate offset die in the pulse
XSGa g2a xbs vb2 vss sg13_hv_nmos w=4u l=0.45u           $ ties the stage-2 gate to vb2: ~1 kOhm with 3 pF
XSGb g2b_ xbs vb2 vss sg13_hv_nmos w=4u l=0.45u
XMBP vbp ib vdd vdd sg13_hv_pmos w=80u l=1u ng=10      $ 100 uA booster: 10x XMP3
XMBS vbp xsd vbb vdd sg13_hv_pmos w=20u l=0.4u          $ on while xsd is low (pd: its source is off anyway)
XMBV vbb vbb svb vss sg13_hv_nmos w=20.7u l=0.8u        $ 10x replica of XMV2: same vb2 at 10x current
XRBV svb vss vss rppd w=2u l=23.3u                      $ 3 kOhm: 10x replica of XRV2
XSBB vbb xb vb2 vss sg13_hv_nmos w=10u l=0.45u          $ joins the booster to vb2 during the pulse
XMBT vtp ib vdd vdd sg13_hv_pmos w=80u l=1u ng=10       $ 100 uA booster for nb2: the stage-2 tails hold ~35 pF of gate
XMBTS vtp xsd vtb vdd sg13_hv_pmos w=20u l=0.4u         $ on while xsd is low
XMBTD vtb vtb vss vss sg13_hv_nmos w=160u l=4u ng=10     $ 10x XMN6: same nb2 at 10x current
XSBT vtb xb nb2 vss sg13_hv_nmos w=10u l=0.45u           $ joins the booster to nb2 during the pulse
XMPD pp pp vdd vdd sg13_hv_pmos w=140u l=2u ng=10      $ preset diode: 100 uA gives the servo PMOS 170 uA, its share at typ
XMPK pp nb pk vss sg13_hv_nmos w=40u l=1u ng=10         $ 100 uA sink for the preset (10 reference units)
XMPKS pk xbs vss vss sg13_hv_nmos w=10u l=0.45u          $ cuts the preset sink after the preset switch has opened
XMPS pp xd pg vdd sg13_hv_pmos w=20u l=0.4u             $ ties pg to the preset diode while xd is low

* --- stage 2: g2, output CM servo ---
XM2a k2a g2a s2a vss sg13_hv_nmos w=124u l=0.8u ng=8  $ 600 uA, gm ~4.2 mS: +-0.75 V a leg needs I2 x RL2 ~3 V for < 1% compression; L=0.8u, W/L kept: 3x the area for offset
XM2b k2b g2b_ s2b vss sg13_hv_nmos w=124u l=0.8u ng=8
XMC2a outp vcas k2a vss sg13_hv_nmos w=70u l=0.45u ng=7  $ cascode: the PMOS share enters below it, so the PMOS keeps ~2 V of Vsd at full swing (3.0 V)
XMC2b outn vcas k2b vss sg13_hv_nmos w=70u l=0.45u ng=7
XRL2a vdd outp vss rppd w=2u l=38.44u                   $ 5 kOhm: tau2 2.8 ns into 0.5 pF; w=2u for 0.15% mismatch
XRL2b vdd outn vss rppd w=2u l=38.44u
XMT2a s2a nb2 vss vss sg13_hv_nmos w=960u l=4u ng=60    $ 600 uA split tail; W/L of 60 units at L=4u: their mismatch goes straight to the output (x RL2)
XMT2b s2b nb2 vss vss sg13_hv_nmos w=960u l=4u ng=60
XR2H s2a s2b vss rppd w=1u l=25.99u                 $ 6.74 kOhm: g2=0, 12.68 dB below g2=1 (in parallel with twice the tail output resistance)
XR2La s2a m4a vss rppd w=2u l=3.55u                $ g2 branch, 2x475 Ohm: gm2 Rs/2 ~2 at g2=1 (D6 asks >= 1)
XS2 m4a g2 m4b vss sg13_hv_nmos w=40u l=0.45u ng=4        $ ~30 Ohm on, counted in its branch
XR2Lb m4b s2b vss rppd w=2u l=3.55u
XMF2a k2a ib vdd vdd sg13_hv_pmos w=240u l=2u ng=15    $ 150 uA fixed share of the stage-2 current (keeps the servo range small); L=2u: its mismatch goes straight to the output
XMF2b k2b ib vdd vdd sg13_hv_pmos w=240u l=2u ng=15
XMS2a k2a pg vdd vdd sg13_hv_pmos w=240u l=2u ng=12  $ servo share, ~50-200 uA over vdd and corners; L=2u for mismatch
XMS2b k2b pg vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XRCa outn ocm vss rppd w=0.5u l=778.33u                   $ 400 kOhm CM sense: 0.1 dB of load on RL2
XRCb outp ocm vss rppd w=0.5u l=778.33u
XMO1 oa ocm so vss sg13_hv_nmos w=4u l=1u               $ servo amplifier pair, 5 uA a side
XMO2 pg vref so vss sg13_hv_nmos w=4u l=1u
XMO3 oa oa vdd vdd sg13_hv_pmos w=4u l=1u
XMO4 pg oa vdd vdd sg13_hv_pmos w=4u l=1u
XMOT so nb vss vss sg13_hv_nmos w=4u l=1u               $ 10 uA servo tail
XCC pg vdd cap_cmim w=57.7u l=57.7u                     $ 5 pF: dominant pole of the CM loop (2 pF rang at slow_cold)
.ends pga
