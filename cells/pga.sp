* pga: 21 to 43.2 dB in 3.17 dB steps at 2 MHz, two degenerated stages with an AC link
.subckt pga vdd vss en su1b su3 su3b inp inn outp outn g2 g1 g0 g2b g1b g0b ib vcm

* enable
XMI1 enb en vss vss sg13_hv_nmos w=1u l=0.45u           $ minimum inverter
XMI2 enb en vdd vdd sg13_hv_pmos w=2u l=0.4u
XMEP ib en vdd vdd sg13_hv_pmos w=2u l=0.4u             $ pd: PMOS gate lines to vdd
XMEN nb enb vss vss sg13_hv_nmos w=2u l=0.45u           $ pd: NMOS gate lines to vss (nt1, nb2 by XMH1, XMH2)
XMEB pb1 en vdd vdd sg13_hv_pmos w=1u l=0.4u
XMEF pf2 en vdd vdd sg13_hv_pmos w=1u l=0.4u
XMES ps en vdd vdd sg13_hv_pmos w=1u l=0.4u
* In power-down the nodes below have no source left, only junction leakage (about 1e-20 A at -40 C,
* where the pd operating point failed), so minimum NMOS switches tie them to vss.
XMZV1 vcm enb vss vss sg13_hv_nmos w=1u l=0.45u         $ vcm, and inp inn through the hpf
XMZV2 vb2 enb vss vss sg13_hv_nmos w=1u l=0.45u         $ vb2, and g2a g2b_ through the link
XMZC1a c1a enb vss vss sg13_hv_nmos w=1u l=0.45u        $ stage-1 cascode sources
XMZC1b c1b enb vss vss sg13_hv_nmos w=1u l=0.45u
XMZS1a s1a enb vss vss sg13_hv_nmos w=1u l=0.45u        $ stage-1 tails and taps
XMZS1b s1b enb vss vss sg13_hv_nmos w=1u l=0.45u
XMZK2a k2a enb vss vss sg13_hv_nmos w=1u l=0.45u        $ stage-2 cascode sources
XMZK2b k2b enb vss vss sg13_hv_nmos w=1u l=0.45u
XMZS2a s2a enb vss vss sg13_hv_nmos w=1u l=0.45u        $ stage-2 tails and taps
XMZS2b s2b enb vss vss sg13_hv_nmos w=1u l=0.45u
XMZSB sb enb vss vss sg13_hv_nmos w=1u l=0.45u          $ replica sources
XMZSF sf enb vss vss sg13_hv_nmos w=1u l=0.45u
XMZST st enb vss vss sg13_hv_nmos w=1u l=0.45u

* bias from ib (10 uA sunk by hall_bias)
XMP0 ib ib vdd vdd sg13_hv_pmos w=16u l=2u              $ ib diode, unit 16u/2u per 10 uA: L=2u so the copies ignore vdd
XMP1 nb ib vdd vdd sg13_hv_pmos w=16u l=2u              $ 10 uA
XMN0 nb nb vss vss sg13_hv_nmos w=4u l=1u               $ stage-1 tail unit, 4u/1u per 10 uA
XRN1 nb nt1 vss rppd w=0.5u l=778u                      $ 400 kOhm into ~1.1 pF of tail gate: stage 1 ramps over ~0.5 us, gently for the link
XMNB sb nt1 vss vss sg13_hv_nmos w=4u l=1u               $ 10 uA, a tail unit at the tails' Vds
XMVBa pb1 inp sb vss sg13_hv_nmos w=1.17u l=0.45u       $ half M1 replicas: the stage-1 PMOS share flows only once the pair conducts
XMVBb pb1 inn sb vss sg13_hv_nmos w=1.17u l=0.45u
XMPB pb1 pb1 vdd vdd sg13_hv_pmos w=8u l=1u             $ stage-1 PMOS unit, 8u/1u per 10 uA
XMP6 nb2 ib vdd vdd sg13_hv_pmos w=64u l=2u ng=4        $ 40 uA: keeps nb2 stiff while the tail gates charge
XMN6 nb2 nb2 vss vss sg13_hv_nmos w=64u l=4u ng=4       $ stage-2 tail unit 16u/4u per 10 uA, low Vov: tails saturated at 0.3 V
XRN2 nb2 nt2 vss rppd w=0.5u l=38.5u                    $ 20 kOhm into the 35 pF of tail gate: the tails and their shares ramp together over ~1 us
XMP2 vcm ib vdd vdd sg13_hv_pmos w=16u l=2u              $ 10 uA into the vcm replica
XMV1 vcm vcm sv1 vss sg13_hv_nmos w=2.33u l=0.45u       $ M1a at its current density (300 uA : 10 uA)
XRV1 sv1 vss vss rppd w=0.5u l=77.71u                   $ 40 kOhm: stage-1 sources at 0.4 V, vcm ~1.24 V
XCV1 vcm vss cap_cmim w=26u l=26u                       $ 1 pF against CM kicks
XMP3 vb2 ib vdd vdd sg13_hv_pmos w=32u l=2u ng=2        $ 20 uA: recharges the link in ~0.4 us during start-up
XMV2 vb2 vb2 sv2 vss sg13_hv_nmos w=4.14u l=0.8u        $ M2a at its current density (600 uA : 20 uA)
XRV2 sv2 vss vss rppd w=1u l=58.25u                     $ 15 kOhm: stage-2 sources at 0.3 V
XCV2 vb2 vss cap_cmim w=26u l=26u                       $ 1 pF
* CM reference: vref = (I Rs + m Vgs + k vdd)/(1 + k); I Rs rises with temperature, Vgs falls
XMP4 vc1 ib vdd vdd sg13_hv_pmos w=16u l=2u              $ 10 uA constant-gm
XRC1 vc1 vref vss rppd w=0.5u l=29.06u                  $ 15 kOhm: stage-1 cascode gate at vref + 0.15 V
XRV vdd2 vref vss rppd w=0.5u l=1044u                   $ 543 kOhm: k = Rs/Rv = 0.099
XMRV vdd2 enb vdd vdd sg13_hv_pmos w=1u l=0.4u          $ cuts Rv in pd
XRREFa vref vcas vss rppd w=0.5u l=22.9u                $ 11.9 kOhm: stage-2 cascode gate at vref - 0.15 V
XRREFb vcas q vss rppd w=0.5u l=80.4u                   $ 41.8 kOhm: Rs 53.7 kOhm in all
XMR1 q qg vss vss sg13_hv_nmos w=40u l=2u               $ Vgs multiplier, ~11 uA at Vov ~0.1 V
XRMa q qg vss rppd w=0.5u l=635u                        $ 330 kOhm
XRMb qg vss vss rppd w=0.5u l=769u                      $ 400 kOhm: m = 1.825

* stage 1 (g1 g0)
XM1a c1a inp s1a vss sg13_hv_nmos w=70u l=0.45u ng=7    $ 300 uA, gm ~3 mS; Cin 111 fF a leg for the hpf divider
XM1b c1b inn s1b vss sg13_hv_nmos w=70u l=0.45u ng=7
XMC1a d1a vc1 c1a vss sg13_hv_nmos w=40u l=0.45u ng=4   $ no Miller on Cgd1
XMC1b d1b vc1 c1b vss sg13_hv_nmos w=40u l=0.45u ng=4
XRL1a vdd d1a vss rppd w=0.5u l=32.55u                  $ 16.7 kOhm: code-7 gain at typ for 1.0 V of full scale; tau1 3.2 ns with the link
XRL1b vdd d1b vss rppd w=0.5u l=32.55u
XMB1a d1a pb1 vdd vdd sg13_hv_pmos w=184u l=1u ng=23    $ 230 of the 300 uA: RL1 drops ~1 V
XMB1b d1b pb1 vdd vdd sg13_hv_pmos w=184u l=1u ng=23
XMT1a s1a nt1 vss vss sg13_hv_nmos w=120u l=1u ng=30     $ 300 uA split tail, 30 units
XMT1b s1b nt1 vss vss sg13_hv_nmos w=120u l=1u ng=30
XR10 s1a s1b vss rppd w=1u l=9.45u                      $ 2.48 kOhm: code 0
XR1Aa s1a m1a vss rppd w=1u l=6.78u                     $ g0 branch, 2x 1.79 kOhm
XS1A m1a g0 m1b vss sg13_hv_nmos w=60u l=0.45u ng=6     $ ~20 Ohm: its temperature and process spread stays small in the branch
XR1Ab m1b s1b vss rppd w=1u l=6.78u
XR1Ba s1a m2a vss rppd w=1u l=1.98u                     $ g1 branch, 2x 0.55 kOhm
XS1B m2a g1 m2b vss sg13_hv_nmos w=60u l=0.45u ng=6
XR1Bb m2b s1b vss rppd w=1u l=1.98u
XR1Ca s1a m3a vss rppd w=1u l=1.10u                     $ g1 and g0 branch, 2x 0.32 kOhm: makes the four settings dB-linear
XS1C1 m3a g0 m3c vss sg13_hv_nmos w=60u l=0.45u ng=6
XS1C2 m3c g1 m3b vss sg13_hv_nmos w=60u l=0.45u ng=6
XS1CZ m3c g0b m3b vss sg13_hv_nmos w=1u l=0.45u         $ holds m3c while g0 = 0
XR1Cb m3b s1b vss rppd w=1u l=1.10u

* AC link, 100 kHz
XCKa d1a g2a cap_cmim w=44.7u l=44.7u                   $ 3 pF, ~10x the stage-2 input
XCKb d1b g2b_ cap_cmim w=44.7u l=44.7u
XRKa g2a vb2 vss rppd w=0.5u l=1031.33u                 $ 530 kOhm
XRKb g2b_ vb2 vss rppd w=0.5u l=1031.33u

* start-up, ordered by the sequencer: su1b is high in pd and for 1.5 us after en, and su3b until
* 3.5 us. Both stages stay off meanwhile (their tail gates held at vss, and every PMOS share
* follows its tails and its pair's input), while the inputs and the link settle with their far
* sides tied. Then the tails ramp up through their RCs with their shares in proportion, and at
* su3 the ties let go and the servo starts from its sense preset to vref.
XMH1 nt1 su1b vss vss sg13_hv_nmos w=1u l=0.45u           $ holds both stages' tails off: the preamp's start-up step then moves no current
XMH2 nb2 su1b vss vss sg13_hv_nmos w=2u l=0.45u
XSIN inp su3b inn vss sg13_hv_nmos w=4u l=0.45u          $ shorts the hpf outputs: the preamp's start-up step dies here
XSGa g2a su3b vb2 vss sg13_hv_nmos w=4u l=0.45u          $ ties the link to vb2, ~1 kOhm with 3 pF
XSGb g2b_ su3b vb2 vss sg13_hv_nmos w=4u l=0.45u
XSOa ocm su3 oc1 vdd sg13_hv_pmos w=20u l=0.4u          $ presets the servo sense to vref, so the shares start near their need; ~10 mV drop at 6 uA
XSOb oc1 enb vref vdd sg13_hv_pmos w=20u l=0.4u         $ open in pd: no path from the outputs into the vref ladder

* stage 2 (g2), output CM servo
XM2a k2a g2a s2a vss sg13_hv_nmos w=124u l=0.8u ng=8    $ 600 uA, gm ~4.2 mS; +-0.75 V a leg needs I2 RL2 ~3 V
XM2b k2b g2b_ s2b vss sg13_hv_nmos w=124u l=0.8u ng=8
XMC2a outp vcas k2a vss sg13_hv_nmos w=70u l=0.45u ng=7 $ PMOS shares enter below it: ~2 V of Vsd left at full swing
XMC2b outn vcas k2b vss sg13_hv_nmos w=70u l=0.45u ng=7
XRL2a vdd outp vss rppd w=2u l=38.44u                   $ 5 kOhm: tau2 2.8 ns; w=2u for 0.15% mismatch
XRL2b vdd outn vss rppd w=2u l=38.44u
XMT2a s2a nt2 vss vss sg13_hv_nmos w=960u l=4u ng=60    $ 600 uA split tail, 60 units: its mismatch goes to the output
XMT2b s2b nt2 vss vss sg13_hv_nmos w=960u l=4u ng=60
XR2H s2a s2b vss rppd w=1u l=25.99u                     $ 6.74 kOhm: g2 = 0, 12.68 dB below g2 = 1
XR2La s2a m4a vss rppd w=2u l=3.55u                     $ g2 branch, 2x 475 Ohm: gm2 Rs/2 ~2
XS2 m4a g2 m4b vss sg13_hv_nmos w=120u l=0.45u ng=12    $ ~10 Ohm, counted in its branch
XR2Lb m4b s2b vss rppd w=2u l=3.55u
* PMOS shares below the cascode, each a fixed fraction of the stage-2 tail reference
XMNF sf nt2 vss vss sg13_hv_nmos w=16u l=4u             $ 1 tail unit, 10 uA
XMGF pf2 vb2 sf vss sg13_hv_nmos w=2.07u l=0.8u         $ M2 replica on vb2: no share before the stage-2 gates are up
XMPF pf2 pf2 vdd vdd sg13_hv_pmos w=16u l=2u            $ fixed-share unit
XMF2a k2a pf2 vdd vdd sg13_hv_pmos w=96u l=2u ng=6      $ 60 uA fixed share, a tenth of the tail; L=2u for mismatch
XMF2b k2b pf2 vdd vdd sg13_hv_pmos w=96u l=2u ng=6
XRCa outn ocm vss rppd w=0.5u l=778.33u                 $ 400 kOhm CM sense, 0.1 dB of load on RL2
XRCb outp ocm vss rppd w=0.5u l=778.33u
XCS ocm vss cap_cmim w=51.6u l=51.6u                    $ 4 pF: the servo's dominant pole, 200 kHz
XRT ocm ocg vss rppd w=0.5u l=19.4u                     $ 10 kOhm test point: benches/loop_servo.sp breaks the loop across it
XMOT st nt2 vss vss sg13_hv_nmos w=32u l=4u ng=2        $ 20 uA servo tail, 2 tail units
XMGS so vb2 st vss sg13_hv_nmos w=4.14u l=0.8u          $ M2 replica on vb2, likewise
XMO1 vdd ocg so vss sg13_hv_nmos w=20u l=1u ng=2        $ weak inversion: the share goes from 0 to 30 x 20 uA within ~0.2 V
XMO2 ps vref so vss sg13_hv_nmos w=20u l=1u ng=2
XMO3 ps ps vdd vdd sg13_hv_pmos w=8u l=2u               $ servo diode
XMS2a k2a ps vdd vdd sg13_hv_pmos w=240u l=2u ng=12     $ servo share, 30 x the diode: up to 600 uA, never more than the tails can take
XMS2b k2b ps vdd vdd sg13_hv_pmos w=240u l=2u ng=12

* wire loads, ~0.1 fF per um of route
Cw_inp inp vss 15f                                      $ wire load, 150 um
Cw_inn inn vss 15f                                      $ wire load, 150 um
Cw_outp outp vss 30f                                    $ wire load, 300 um to the demodulator
Cw_outn outn vss 30f                                    $ wire load, 300 um
Cw_vcm vcm vss 30f                                      $ wire load, 300 um to the hpf
Cw_ib ib vss 20f                                        $ wire load, 200 um
Cw_en en vss 20f                                        $ wire load, 200 um
Cw_enb enb vss 30f                                      $ wire load, 300 um
Cw_su1b su1b vss 20f                                    $ wire load, 200 um to both tails' holds
Cw_su3 su3 vss 5f                                       $ wire load, 50 um
Cw_su3b su3b vss 20f                                    $ wire load, 200 um to the input and link ties
Cw_g0 g0 vss 15f                                        $ wire load, 150 um
Cw_g1 g1 vss 15f                                        $ wire load, 150 um
Cw_g2 g2 vss 15f                                        $ wire load, 150 um
Cw_g0b g0b vss 10f                                      $ wire load, 100 um
Cw_nb nb vss 5f                                         $ wire load, 50 um
Cw_nt1 nt1 vss 15f                                      $ wire load, 150 um
Cw_nb2 nb2 vss 5f                                       $ wire load, 50 um
Cw_nt2 nt2 vss 20f                                      $ wire load, 200 um
Cw_pb1 pb1 vss 15f                                      $ wire load, 150 um
Cw_pf2 pf2 vss 10f                                      $ wire load, 100 um
Cw_ps ps vss 10f                                        $ wire load, 100 um
Cw_vb2 vb2 vss 15f                                      $ wire load, 150 um
Cw_vc1 vc1 vss 10f                                      $ wire load, 100 um
Cw_vref vref vss 10f                                    $ wire load, 100 um
Cw_vcas vcas vss 10f                                    $ wire load, 100 um
Cw_ocm ocm vss 10f                                      $ wire load, 100 um
Cw_s1a s1a vss 5f                                       $ wire load, 50 um
Cw_s1b s1b vss 5f                                       $ wire load, 50 um
Cw_d1a d1a vss 10f                                      $ wire load, 100 um
Cw_d1b d1b vss 10f                                      $ wire load, 100 um
Cw_g2a g2a vss 10f                                      $ wire load, 100 um
Cw_g2b g2b_ vss 10f                                     $ wire load, 100 um
Cw_k2a k2a vss 10f                                      $ wire load, 100 um
Cw_k2b k2b vss 10f                                      $ wire load, 100 um
Cw_s2a s2a vss 5f                                       $ wire load, 50 um
Cw_s2b s2b vss 5f                                       $ wire load, 50 um
Cw_oc1 oc1 vss 5f                                       $ wire load, 50 um
Cw_so so vss 5f                                         $ wire load, 50 um
Cw_st st vss 3f                                         $ wire load, 30 um
Cw_sf sf vss 3f                                         $ wire load, 30 um
Cw_sb sb vss 3f                                         $ wire load, 30 um
Cw_ocg ocg vss 3f                                       $ wire load, 30 um
Cw_sv1 sv1 vss 3f                                       $ wire load, 30 um
Cw_sv2 sv2 vss 3f                                       $ wire load, 30 um
Cw_q q vss 5f                                           $ wire load, 50 um
Cw_qg qg vss 5f                                         $ wire load, 50 um
Cw_vdd2 vdd2 vss 5f                                     $ wire load, 50 um
Cw_c1a c1a vss 3f                                       $ wire load, 30 um
Cw_c1b c1b vss 3f                                       $ wire load, 30 um
.ends pga
