* pga: two NMOS-pair stages with rppd loads and switched rppd degeneration between split
* tails, 21 + 3.17 x code dB at 2 MHz in circuit (from the hpf input; code = 4 g2 + 2 g1 + g0).
* Stage 1 (cascoded) takes g1 g0 (x1.44 steps), stage 2 (cascoded) takes g2 (x4.31); a 100 kHz
* AC link between them blocks stage-1 offset. Stage-2 output CM servoed to vref = 1.9 V
* (10 uA through 15 kOhm + an NMOS Vgs + 73.5 kOhm) by PMOS current fed in below the stage-2 cascode.
* vcm: the stage-1 input CM (a replica of M1 over 40 kOhm); the hpf resistors return to it.
* Degeneration values were set in circuit (benches/pga.sp at typ) for 3.17 dB steps.
* en=0: ib held at vdd, NMOS mirror gates at vss, servo gate at vdd: no static path.
* g2b g1b g0b: kept for the interface; the NMOS-only switches need only g.
.subckt pga vdd vss en inp inn outp outn g2 g1 g0 g2b g1b g0b ib vcm

* --- enable ---
XMI1 enb en vss vss sg13_hv_nmos w=1u l=0.45u          $ enb for the NMOS pull-downs; minimum inverter
XMI2 enb en vdd vdd sg13_hv_pmos w=2u l=0.4u
XMEP ib en vdd vdd sg13_hv_pmos w=2u l=0.4u            $ en=0: PMOS mirror gates to vdd
XMEN nb enb vss vss sg13_hv_nmos w=2u l=0.45u          $ en=0: NMOS mirror gates to vss
XMEN2 nb2 enb vss vss sg13_hv_nmos w=2u l=0.45u        $ en=0: stage-2 tail gates to vss
XMEG pg en vdd vdd sg13_hv_pmos w=2u l=0.4u            $ en=0: servo PMOS gates to vdd

* --- bias from ib (10 uA sunk by hall_bias) ---
XMP0 ib ib vdd vdd sg13_hv_pmos w=8u l=1u               $ diode at the ib pin; L=1u for mirror accuracy
XMP1 nb ib vdd vdd sg13_hv_pmos w=8u l=1u               $ 10 uA into the NMOS reference
XMN0 nb nb vss vss sg13_hv_nmos w=4u l=1u               $ NMOS reference, unit 4u/1u per 10 uA (Vov ~0.2 V)
XMP6 nb2 ib vdd vdd sg13_hv_pmos w=8u l=1u              $ 10 uA into the stage-2 tail reference
XMN6 nb2 nb2 vss vss sg13_hv_nmos w=8u l=2u             $ unit 8u/2u per 10 uA: low Vov so the stage-2 tails stay saturated at 0.3 V; L=2u halves their mismatch
XMP2 vcm ib vdd vdd sg13_hv_pmos w=8u l=1u              $ 10 uA into the vcm replica
XMV1 vcm vcm sv1 vss sg13_hv_nmos w=2.33u l=0.45u       $ replica of M1a at its current density (300 uA : 10 uA)
XRV1 sv1 vss vss rppd w=0.5u l=77.71u                   $ 40 kOhm: stage-1 sources (tail drains) at 0.4 V, vcm ~1.24 V
XCV1 vcm vss cap_cmim w=26u l=26u                       $ 1 pF: holds vcm against CM kicks
XMP3 vb2 ib vdd vdd sg13_hv_pmos w=8u l=1u              $ 10 uA into the stage-2 input bias replica
XMV2 vb2 vb2 sv2 vss sg13_hv_nmos w=1.17u l=0.45u       $ replica of M2a at its current density (600 uA : 10 uA)
XRV2 sv2 vss vss rppd w=0.5u l=58.25u                   $ 30 kOhm: stage-2 sources at 0.3 V, leaves M2 its Vds under the cascode
XCV2 vb2 vss cap_cmim w=26u l=26u                       $ 1 pF decoupling
XMP4 vref ib vdd vdd sg13_hv_pmos w=8u l=1u             $ 10 uA into the CM reference
XRREFa vref vcas vss rppd w=0.5u l=29.06u               $ 15 kOhm: vcas = vref - 0.15 V for the stage-2 cascode
XMR1 vcas vcas r2 vss sg13_hv_nmos w=8u l=2u            $ Vgs plus I x R: Vgs falls where I x R rises (hot, ss), so vref holds
XRREFb r2 vss vss rppd w=0.5u l=143.0u                    $ 73.5 kOhm: sets vref = 1.9 V at typ, whether ib follows 1/R (stand-in) or stays flat (hall_bias)

* --- stage 1: inp/inn at vcm, g1 g0 ---
XM1a c1a inp s1a vss sg13_hv_nmos w=70u l=0.45u ng=7   $ 300 uA, gm ~3 mS; W kept small: Cin 111 fF a leg <= 133 fF (D4)
XM1b c1b inn s1b vss sg13_hv_nmos w=70u l=0.45u ng=7
XMC1a d1a vref c1a vss sg13_hv_nmos w=40u l=0.45u ng=4  $ cascode at vref: no Miller on Cgd1 (input cap), ro out of RL1's way
XMC1b d1b vref c1b vss sg13_hv_nmos w=40u l=0.45u ng=4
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
XR1Cb m3b s1b vss rppd w=1u l=1.10u

* --- AC link, ~100 kHz ---
XCKa d1a g2a cap_cmim w=44.7u l=44.7u                   $ 3 pF: ~20x the stage-2 input capacitance, link loss 0.37 dB
XCKb d1b g2b_ cap_cmim w=44.7u l=44.7u
XRKa g2a vb2 vss rppd w=0.5u l=1031.33u                    $ 530 kOhm: 100 kHz with 3 pF
XRKb g2b_ vb2 vss rppd w=0.5u l=1031.33u

* --- stage 2: g2, output CM servo ---
XM2a k2a g2a s2a vss sg13_hv_nmos w=70u l=0.45u ng=7  $ 600 uA, gm ~4.5 mS: +-0.75 V a leg needs I2 x RL2 ~3 V for < 1% compression
XM2b k2b g2b_ s2b vss sg13_hv_nmos w=70u l=0.45u ng=7
XMC2a outp vcas k2a vss sg13_hv_nmos w=70u l=0.45u ng=7  $ cascode: the PMOS share enters below it, so the PMOS keeps ~2 V of Vsd at full swing (3.0 V)
XMC2b outn vcas k2b vss sg13_hv_nmos w=70u l=0.45u ng=7
XRL2a vdd outp vss rppd w=2u l=38.44u                   $ 5 kOhm: tau2 2.8 ns into 0.5 pF; w=2u for 0.15% mismatch
XRL2b vdd outn vss rppd w=2u l=38.44u
XMT2a s2a nb2 vss vss sg13_hv_nmos w=480u l=2u ng=60    $ 600 uA split tail (60 reference units)
XMT2b s2b nb2 vss vss sg13_hv_nmos w=480u l=2u ng=60
XR2H s2a s2b vss rppd w=1u l=35.74u                 $ 9.27 kOhm: g2=0, 12.68 dB below g2=1
XR2La s2a m4a vss rppd w=2u l=4.07u                $ g2 branch, 2x545 Ohm: gm2 Rs/2 ~2.2 at g2=1 (D6 asks >= 1)
XS2 m4a g2 m4b vss sg13_hv_nmos w=40u l=0.45u ng=4        $ ~30 Ohm on, counted in its branch
XR2Lb m4b s2b vss rppd w=2u l=4.07u
XMF2a k2a ib vdd vdd sg13_hv_pmos w=120u l=1u ng=15    $ 150 uA fixed share of the stage-2 current (keeps the servo range small)
XMF2b k2b ib vdd vdd sg13_hv_pmos w=120u l=1u ng=15
XMS2a k2a pg vdd vdd sg13_hv_pmos w=120u l=1u ng=12  $ servo share, ~50-200 uA over vdd and corners; L=1u for mismatch
XMS2b k2b pg vdd vdd sg13_hv_pmos w=120u l=1u ng=12
XRCa outn ocm vss rppd w=0.5u l=778.33u                   $ 400 kOhm CM sense: 0.1 dB of load on RL2
XRCb outp ocm vss rppd w=0.5u l=778.33u
XMO1 oa ocm so vss sg13_hv_nmos w=4u l=1u               $ servo amplifier pair, 5 uA a side
XMO2 pg vref so vss sg13_hv_nmos w=4u l=1u
XMO3 oa oa vdd vdd sg13_hv_pmos w=4u l=1u
XMO4 pg oa vdd vdd sg13_hv_pmos w=4u l=1u
XMOT so nb vss vss sg13_hv_nmos w=4u l=1u               $ 10 uA servo tail
XCC pg vdd cap_cmim w=57.7u l=57.7u                     $ 5 pF: dominant pole of the CM loop (2 pF rang at slow_cold)
.ends pga
