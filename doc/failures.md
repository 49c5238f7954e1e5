# Design failures

Each failure met while designing nashrx: what was seen, why, and what changed. Newest last.

## Sequencer and top level
- **Symptom:** in d_cosim, en rose on the first clock edge after the pd release instead of the
  second, and rdy came one cycle early. **Cause:** the adc_bridge between the analog clock and
  Icarus had an unknown band between in_low and in_high; a 1 ns clock edge went 0, x, 1, and
  Verilog takes both 0-to-x and x-to-1 as rising edges, so every flip-flop clocked twice.
  **Fix:** one threshold (in_low = in_high = vddl/2) on the input bridges.

## Preamplifier and bias
- **Symptom:** preamp gain 30 dB. **Cause:** the PMOS pair at L = 0.4 um had a gds of 57 uS.
  **Fix:** L raised to 0.8 um.
- **Symptom:** output CM fell to 0.6 V and the cross-coupled pair cut off. **Cause:** the CM was
  the small difference of two mirrored currents (tail less an NMOS-mirrored bleeder current).
  **Fix:** bleeder gates tied to the output CM through two rppd: the bleeders are current sources
  in DM and diodes in CM, so the output CM is their Vgs, with no CMFB loop.
- **Symptom:** a cross-coupled pair with a tail current source had no headroom at slow_cold
  (output CM less Vgs about 0.15-0.3 V). **Cause:** the output CM is one NMOS Vgs. **Fix:** rppd
  degeneration to vss and no tail; the loop gain is then close to a resistor ratio.
- **Symptom:** 23.6 dB at fast_hot with 50 mV of pair drain margin. **Cause:** the constant-gm
  current rises 1.4x there and the output CM with it. **Fix:** pair bulk on vdd (the body effect
  lifts the common source about 0.3 V).
- **Symptom:** gain spread of 3.7 dB over the corners. **Cause:** the pair's gds scales with the
  current, not with 1/R. **Fix:** L = 0.8 um, which brought the spread to 2.6 dB.
- **Symptom:** 4.65 nV/rtHz with a 1.1 mA tail. **Cause:** the hv PMOS reaches only gm/Id of
  about 7.5-9 here, and gate and bulk resistance add noise. **Fix:** 1.8 mA tail, 40 fingers.
- **Symptom:** neutralisation at first seemed to cost bandwidth. **Cause:** the gain was taken
  from the sense terminals, which hid the Miller pole at the plate. **Fix:** a plate-to-sense
  pole figure (tau_in_ns) and 96 fF of neutralisation a side.
- **Symptom:** plate current 3.4% low at slow_cold. **Cause:** finger geometry and the drain
  voltage error of the NMOS mirror feeding the 200:1 PMOS mirror. **Fix:** 2 um fingers and 194
  units instead of 200.

## High-pass filter and PGA
- **Symptom:** stage-1 gain halved. **Cause:** the pair's output conductance at L = 0.45 um
  (42 uS) beside a 20 kOhm load. **Fix:** a cascode.
- **Symptom:** -1.45 dB through the hpf, -1.3 dB through the AC link, stage-1 tau 4.3 ns.
  **Cause:** the Miller capacitance of both stages. **Fix:** cascodes on both stages (a MOS
  neutraliser on stage 2 first, which needed W equal to the pair's, not half).
- **Symptom:** 1.5% compression at slow_hot and 2.7% at slow_cold. **Cause:** the output PMOS
  current sources ran out of headroom at the top of the swing on 3.0 V. **Fix:** the PMOS
  current enters below the stage-2 cascode.
- **Symptom:** 1.06% compression at slow_hot after the stage-2 sources moved to 0.4 V.
  **Cause:** the pair starved under the cascode; the tails were marginal at 0.3 V. **Fix:** a
  low-Vov tail reference, sources kept at 0.3 V.
- **Symptom:** the output CM loop rang at 11 MHz at slow_cold. **Cause:** the stage-2 cascode
  raised the loop gain. **Fix:** compensation 2 pF to 5 pF.
- **Symptom:** stage-1 gain 3.5 dB low with a high-Vov bleed mirror. **Cause:** the mirror ran
  11% high, near triode, and loaded the stage-1 load. **Fix:** the 8u/1u units from ib.

## Demodulator, AAF and level shifter
- **Symptom:** with vddl = 0 the level shifter's out came up high drawing 132 uA at fast_hot,
  then (after a first change) stuck half-way at slow_cold drawing 95 uA. **Cause:** a weak
  long-L pull-down lost to the latch, and with vddl absent the 1.2 V inverters' outputs float
  and couple up through the pull-downs' gate-drain capacitance. **Fix:** the latch's PMOS on
  node a twice as wide as on b, and the vddl-absent pull-down made strong (2u/0.45u), gated by
  a, so it still draws no static current (design review D7).
- **Symptom:** 220 mV of differential left during hold. **Cause:** a switch-sized hold gate
  against the PGA's 3 kOhm source. **Fix:** hold gate 8u/20u.
- **Symptom:** AAF f0 8% low. **Cause:** the input pair's gate capacitance (0.45-0.6 pF) adds
  to C2. **Fix:** C2 4.4 pF.
- **Symptom:** AAF offset 2.58 mV 3 sigma. **Cause:** a PMOS mirror in weak inversion. **Fix:**
  the mirror in strong inversion and the pair at 500 um2: 2.03 mV (10 samples at typ).
- **Symptom:** AAF phase margin 52 degrees. **Cause:** the large mirror's pole-zero pair.
  **Fix:** nulling resistor 1.5 to 3 kOhm: 53-59 degrees.
- **Symptom:** at slow_cold the plate's sense CM oscillated with a period of 4-5 us (0.93-1.30 V),
  which starved the PGA's stage-1 tails. **Cause:** the plate-bias CM loop's dominant pole (1 pF
  at the sink gate) was too weak for the loop gain at ss, -40 C. **Fix:** 4 pF; the sense CM now
  settles within 1% in 1.4-1.6 us at every corner (hall_bias, plate and preamp transient with en
  stepped; scratch run at the five corners).

## PGA start-up (second pass)
- **Symptom:** the PGA outputs sat at vdd for 2.5 us after en, then fell to 0.5 V and came back
  by 5.5 us; the chip transient was stiff there. **Cause:** the stage-1 outputs drop about 1 V at
  start and couple through the 3 pF AC link, pushing the stage-2 gates to -0.8 V and dragging vb2
  with them; the CM servo wound up at vdd. **Fix:** a start-up pulse made in the cell from en
  (an RC, 1.1-1.8 us) ties the link to a stiffened vb2, shorts the hpf outputs (so the preamp's
  plate-offset step dies away) and presets the servo; the switches let go in order.
- **Symptom:** tying the stage-2 gates to their own drains during the pulse starved the tails.
  **Cause:** the cascode holds that node near 0.9 V. **Fix:** tie them to the vb2 replica.
- **Symptom:** a CM glitch to the rail at the end of the pulse. **Cause:** a booster diode left on
  vb2 and nb2, or the preset left on the servo gate, after its source stopped. **Fix:** release
  in order: joins, then the link switches fading, then sources and sinks.
- **Symptom:** the outputs held at vdd for 1.4 us. **Cause:** nb2 slewed 35 pF of tail gate on
  10 uA. **Fix:** a switched 10x booster during the pulse.
- **Symptom:** stage-2 gain 1.6 dB low at g2 = 0 once the tails were lengthened. **Cause:** the
  degeneration had counted on the tails' low output resistance. **Fix:** degeneration retuned.
- **Symptom:** output CM 1.75-2.14 V over the corners. **Cause:** a constant-gm current times a
  resistor plus one Vgs. **Fix:** vref = (I Rs + m Vgs + k vdd)/(1 + k), weights fitted on the five
  corners: 1.89-1.92 V.
- **Symptom:** PGA output offset 91 mV 3 sigma. **Cause:** the stage-2 pair at L = 0.45 um.
  **Fix:** 124u/0.8u, tails 960u/4u and the PMOS shares 240u/2u: 31.5 mV 3 sigma (10 samples at
  typ).
- **Symptom:** with the chip in power-down at slow_cold, nominal and with mismatch, the operating
  point failed gmin stepping, source stepping and ngspice's transient fallback, so every slow_cold
  chip bench died before it started. **Cause:** power-down cut every source of the PGA's tail,
  cascode, replica-diode and start-up booster nodes and of the node between two series switches,
  which were then held only by about 1e-20 A of leakage at -40 C. **Fix:** each such node switched
  to a rail in power-down (NMOS to vss on enb, PMOS to vdd on en for the servo mirror diode), and
  the mid-switch node held by a g0b switch that is open whenever its branch is on: no static
  path, about 25 nA more leakage at fast_hot.

## Benches
- **Symptom:** a chip transient of 13 us took 7 minutes, with about 290 time points after every
  clock edge. **Cause:** ngspice's charge tolerance (chgtol 1e-14 C) held the 3.3 V logic's
  femtofarad nodes to tiny steps, and ngspice cuts trtol to 1 when XSPICE devices are present.
  **Fix:** chgtol = 1e-12 and xtrtol = 7 in the chip benches: about 80 points an edge, 6-7 s of
  computing for each simulated microsecond.
- **Symptom:** a bench that ran op and then tran, or two transients, got an idle sequencer in the
  second analysis ("This VVP simulation has already run and can not be reused"; "mismatched
  XSPICE/co-simulator input counts: 6/0") and printed a zero output. **Cause:** the Icarus
  co-simulation serves one analysis per ngspice process. **Fix:** one transient a process; the
  benches that need two (both plate-offset signs, two release phases) run their deck twice from a
  script, which stops on that warning.
- **Symptom:** the offset averaged over 34-36 us read 0.51 mV where the settled value is 0.71 mV.
  **Cause:** the output still rang (up to 2.9 mV at 5 us after the release, 0.2 mV at 26 us) from
  the release of hold and short. **Fix:** the settled DC offset is taken as the mean of the
  demodulator's output plus the AAF buffers' error (out less + input), which holds at 0.70-0.74 mV
  from 4 us after the release on.
- **Symptom:** in the first CI run on a clean clone, 15 of about 200 offset transients stopped
  with ngspice's "timestep too small" at 1.6-3.0 us, inside the PGA's start-up pulse, and the
  offset rows went unmeasured for those samples. **Cause:** the looser charge tolerance (chgtol
  1e-12 C) on the PGA's start-up switching; a small change of the time steps (another maximum
  step, another end time, chgtol 1e-13) ran the same sample through. **Fix:** benches/ngrun.py
  runs such a transient again at chgtol 1e-13, then at ngspice's default 1e-14, keeping the
  failed log beside it. Left open then: a start-up that ngspice takes at 1e-12.
- **Symptom:** CI's sign-off run did not finish within its 120 minutes. **Cause:** each offset
  transient took about 127 s with eight running at once, 85% of the chip's simulated time is
  offset runs, and about 150 of a clock period's 200 time points sit in the 10 ns after its two
  edges. **Fix:** the offset runs start at reltol 2e-4 and chgtol 1e-11 C (half the time points;
  within 0.15 mV of reltol 1e-4 on six samples of four corners) and average two clock
  periods instead of four, so they end at 14.5 us; a run that stops with "timestep too small"
  goes down benches/ngrun.py's ladder of tolerances.
- **Symptom:** in the CI run of 2026-12-20 (06:21), fast_cold mismatch sample 16 of the offset
  bench failed its power-down operating point at every rung from reltol 1e-4 down ("KLU Matrix
  is SINGULAR" at the PGA's AC-link resistor, then gmin and source stepping failed). **Cause:**
  the KLU solver, tried for speed, handles the first iterations' singular matrices worse than
  ngspice's default solver, which found the same operating point in 2.5 s. **Fix:** KLU is kept
  for its speed (30% off an offset sample) on the first three rungs of benches/ngrun.py's ladder,
  and the rungs below use the default solver. With the default solver the same sample still
  stopped at 1.1 us at reltol 2e-4 and at 14 us at 1e-4: open, with the PGA's start-up.

## Power-down and start-up of the plate bias (third pass)
- **Symptom:** typ mismatch sample 5 of the offset bench: the power-down operating point failed
  (NaN in the first iteration, then gmin and source stepping and the transient fallback), at
  every charge tolerance. **Cause:** in power-down the plate's source and sink are both off, so
  the plate and the preamplifier's inputs floated on their leakage; the operating point converged
  with 10 kOhm from hp_in to vss, not with 1 GOhm. **Fix:** an NMOS switch ties hp_in to vss in
  power-down.
- **Symptom:** 17 of 60 offset runs at typ stopped with "timestep too small" 0.33-0.47 us after
  en at reltol 2e-4 and chgtol 1e-11 C. **Cause:** at en the 2 mA source lifted the plate to vdd
  while the CM OTA slewed the sink's 4 pF gate from 0 V; the preamplifier's PMOS pair sat cut off
  and was slammed on, outputs to vdd in 25 ns, when the sink took over. **Fix:** the sink is
  diode-connected for about 0.25 us after en (an RC from en and a switch from hp_in to sg), so it
  takes the 2 mA at once and the loop starts near its final point. The eight failing samples
  tried then all ran through.

## Preamplifier, gain from resistor ratios (fourth pass)
- **Symptom:** the gain still spread 1.5 dB over the corners (38.74-40.26 dB, the hot corners
  0.85 dB low) once the MOS output conductance was under 20% of the load. **Cause:** ib_pre comes
  from hall_bias's NMOS constant-gm cell in strong inversion, which does not hold the gm of a PMOS
  pair in moderate inversion (gm/Id 11 cold, 7.5 hot). **Fix:** a local PMOS constant-gm core at
  the pair's density and length sets the tail; ib_pre only starts it. Spread 0.46 dB.
- **Symptom:** about 0.2 dB of gain between vdd 3.0 and 3.6 V. **Cause:** ib_pre itself rises
  about 8%/V inside hall_bias; a cascode on the preamp's ib pin starved the preamp at slow_cold
  3.0 V (0.11 mA). **Fix:** the local core, 0.1 dB at most.
- **Symptom:** 70 mV of pair drain margin behind the new PMOS cascodes. **Cause:** the replica's
  body effect differs from the cascode's, whose Vsg came out 0.1 V larger. **Fix:** the cascode
  gate resistor 40 to 56 kOhm.
- **Symptom:** cascode margin 58-111 mV at fast_hot and ss_bcs_hot. **Cause:** the output CM
  (one bleeder Vgs) at 1.3-1.38 V. **Fix:** bleeders W/L 30 to 70, pair 800 to 1200 um.
- **Symptom:** 29-34 dB at the hot bcs crossings with the pair's bulk on its source. **Cause:** the
  tail fell 0.3 V and squeezed the cascodes. **Fix:** bulk back on vdd.
- **Symptom:** the outputs slammed to 2.87 V for 0.5 us after en at slow_cold, and the kick
  transient stopped with "timestep too small". **Cause:** 15 pF of bleeder gate charged through
  100 kOhm while the tail was already on. **Fix:** bleeders 280u/4u and 50 kOhm CM sense:
  overshoot 0.27 V, and the run goes through at its one setting.
- **Symptom:** a scratch copy with Rs cut to 2 kOhm latched at start-up, yet passed the kick's
  recovery figure. **Cause:** a latched pair does not move under the kick either. **Fix:** bench
  kick also prints the differential DC before the kicks (kick_vdc_mv, 1266 mV when latched).

## Level shifter at the crossings
- **Symptom:** at ss, -40 C, vdd 3.6 V and vddl 1.08 V the level shifter never switched: a swung
  from 3.6 to 2.0 V and b stayed at 0. **Cause:** the 4u pull-down with 1.08 V of gate drive
  (131 uA) only matched the 1u/0.8u latch PMOS with 3.6 V of drive, and the strong vddl-absent
  pull-down on b, gated by a, held b low until a reached an NMOS threshold. **Fix:** 10u
  pull-downs, and the vddl-absent pull-down behind an hv PMOS whose gate is vddl, so it conducts
  only while b is above vddl by a threshold, with a weak keeper after it.
- **Symptom:** after that fix, with equal latch PMOS, out rose to 2.2 V during the vdd ramp with
  vddl at 0 at ss, -40 C, 3.6 V. **Cause:** at -40 C the PMOS leak only nA while vdd ramps, so
  the latch follows its capacitances, and a carries more of them. **Fix:** 5 fF of MIM from a to
  vdd.
- **Symptom:** skew -1.5 ns at ff, 105 C, 3.0 V with 1.5u-long latch PMOS. **Cause:** out's fall
  waits on a's slow rise. **Fix:** 0.8u PMOS, a low output-inverter threshold, less load on a and
  a slower second vddl inverter: -0.27 to -0.68 ns over the corners and crossings.

## Demodulator
- **Symptom:** the nominal offset transient at typ stopped with "timestep too small" at 14.457 us,
  6 ns after a clock edge, at its one tolerance setting; the nodes that jumped by volts between
  the last steps were the clock watch's edge detector (ckd, ckdb) and the switch drivers, with
  their gate-resistance nodes. **Cause:** minimum inverters driving a few fF make edges of tens
  of ps, stiff beside the PSP gate-resistance nodes. **Fix:** the demodulator's routed nets carry
  their estimated wire loads (4-6 fF); the same run then went through.

## PGA, start-up without floating nodes (fourth pass)
- **Symptom:** after the start-up pulse the boosters' and preset's nodes (vbb, vtb, pp, pk) were
  held only by leakage. **Cause:** their sources were cut once the pulse ended. **Fix:** boosters
  and preset removed; each stage-2 PMOS share is a fixed fraction of the stage-2 tail reference.
- **Symptom:** with the shares slaved to the tail gate alone, they led whenever a pair was cut
  off: d1a rose above vdd, and in another variant k2a went to vdd. **Cause:** the share follows
  the tail's reference, not the pair's current. **Fix:** the share feeds go through replicas of
  the pairs on inp/inn and on vb2.
- **Symptom:** a standing 1 uA bleed on the share diodes lifted k2a to vdd while the tails were
  off. **Fix:** removed.
- **Symptom:** the servo's sense preset through NMOS switches stayed off. **Cause:** body
  effect. **Fix:** PMOS switches, in series with one that is off in power-down.
- **Symptom:** the block transient stalled for minutes at the release of the preset and the
  link ties. **Cause:** slow edges left those switches near threshold for microseconds. **Fix:**
  three inverters give a sharp release edge.
- **Symptom:** the preamp's start-up CM step through the hpf collapsed d1 by 3 V in 30 ns.
  **Cause:** stage 1 was already on at en. **Fix:** both stages' tails are held off until the
  pulse ends, then ramp through RCs.
- **Symptom:** the code-7 gain still spreads 42.27-44.11 dB over the corners at 3.0 and 3.6 V,
  and 41.85-44.49 dB at the crossings. **Cause:** at code 7, 1/gm of the short-channel stage-1
  pair is about 66% of its denominator, and its gm rises only about as I^0.3, so the constant-gm
  current does not hold gm R; ib_pga also moves 5% from 3.0 to 3.6 V. **Fix:** not yet; a larger
  Rs against 1/gm or a gm-replica bias of the PGA's own devices is the next step.

## Plate bias, start-up without a diode-connected sink (fourth pass)
- **Symptom:** the plate's CM jumped to 2.3-3.0 V when the sink's preset let go. **Cause:** the
  feed stopped while the replica was still tied to the gate, and a slow first inverter turned
  the tie back on. **Fix:** the tie opens first, on a sharp edge; the feed stops after it.
- **Symptom:** at slow_cold the preset left the sink's gate low (CM 2.4 V). **Cause:** a 3 um
  replica ran 26:1 against the sink's 10 um fingers, not 40:1. **Fix:** one 10 um finger fed
  200 uA.
- **Symptom:** the chip's wake transient stopped 0.1 us after en at slow_cold. **Cause:** the
  200 uA preset drove the sink's small gate node directly. **Fix:** the preset goes into the OTA
  output and its 6 pF, and reaches the sink's gate through 1 kOhm.
- **Symptom:** 13 degrees of phase margin in the CM loop at slow_cold. **Cause:** the sense
  node's pole (100 kOhm against the OTA's gate) near the unity-gain frequency. **Fix:** 96 fF
  across each sense resistor, then Cc 6 pF: 54.8 degrees.
- **Symptom:** the loop bench's active operating point failed at fast_cold (NaN from the first
  iteration; gmin and source stepping failed). **Cause:** not found. A 2u x 7.7u rppd as the
  loop's break resistor failed where an ideal 1 kOhm, a 10 kOhm rppd or a 1 kOhm rsil did not.
  **Fix:** the break in rsil; the preamp and loops benches still fail their active operating
  point at fast_cold in some configurations (open).

## Chip benches at one tolerance setting
- **Symptom:** the power-down operating point of three of four fast_cold mismatch samples failed
  gmin and source stepping. **Cause:** KLU; ngspice's own solver found all four directly.
  **Fix:** the chip benches use ngspice's own solver. Power-down nodes found held only by
  leakage (the preamp's tail and pair drains, the plate bias's OTA tail and feed node) were tied
  to vss in power-down as well.
- **Symptom:** six of eight cold offset transients (four samples each at slow_cold and
  fast_cold) stopped with "timestep too small" 1.4-2.2 us after en, at reltol 2e-4 and at 1e-4
  alike. **Cause:** the plate bias's preset lets go there (the
  sense CM steps by about 0.13 V) while the PGA's stage-1 tails ramp up and its RC timer's
  minimum inverter chain flips. Long-L, loaded first inverters in the timers moved the stop by
  about 0.1 us but did not remove it. **Fix:** open (design review R2).

## The redesign as a whole
- **Symptom:** its sign-off run on a clean clone of 1c37197 (70 minutes) lost rows that the
  first cut meets: 77 of 150 offset samples, 3 of 5 full-scale and wake runs and the fast_cold
  clock-stop run stopped at one tolerance setting, and the preamp bench's active operating point
  failed at fast_cold and in 10 of 90 mismatch samples. **Cause:** the plate bias's preset
  release (above) and an active operating point that converges or not with small changes of a
  device size (the input pair's finger count decided it in one bench). **Fix:** the tree went
  back to the first cut until both are mended; the redesign stays in the history.

## Bench paths
- **Symptom:** from a clone in a folder whose name has capitals, every chip bench lost its
  co-simulation ("/work/ci_run2/build/rtl/nashrx_seq.vvp: Unable to open input file"), and
  rdy never rose. **Cause:** ngspice lowercases the netlist, sim_args too. **Fix:**
  benches/ngrun.py copies the compiled sequencer into each run folder, and the top level names
  it there by a bare lowercase name.

## Chip transients at one tolerance setting (fifth pass)
- **Symptom:** with the RC timers still in the cells, the transient of slow_cold sample 1 ran
  through or stopped depending on which timer edge was held, and the clock watch's stopped sat
  at 0.75 V just before one stop. **Cause:** each 2 ns discharge pulse of the watch, through
  2u stacks, took only about 0.6 V from its 2.6 pF at slow_cold, so w settled on the inverter's
  threshold and stopped hovered mid-rail into the sequencer's input. **Fix:** 4u stacks for a
  5-15 ns pulse, which empty Cw at every edge (w at most 0.30-0.54 V while the clock runs); row
  demod_watch_run. A Schmitt trigger on w was tried and dropped: its positive feedback left the
  operating points of the loops and demod benches to ngspice's transient fallback.
- **Symptom:** the plate bias's and the PGA's RC timers flipped chains of minimum inverters on
  slow edges; moving those edges moved the stops. **Fix:** the start-up order comes from the
  sequencer: su1 (3 clock cycles after en) releases the PGA's tails, su2 (4) the plate bias's
  sink preset, su3 (7) the PGA's input and link ties and its servo preset. The plate bias's
  replica is a diode of its own, so su2 opens its tie and stops its feed at once with no order
  between the two edges.
- **Symptom:** with both, 2 of 10 slow_cold and 4 of 10 fast_cold mismatch samples of a 6 us
  start-up run of the offset deck still stopped ("timestep too small", cause unrecorded), at en
  and 4-7 ns after falling clock edges; the stop times did not move with itl4 = 40 or
  pivtol = 1e-20. With the sequencer's outputs replaced by their recorded waveforms (no
  co-simulation), 3 of 20 stopped, naming the bond wire's node xh.xbw.nvdd1. **Cause:** the
  macro had no supply decoupling: the bench's 2 nH bond wires (design review D9) against the
  chip's few pF rang near 1 GHz at every clock edge and at en. **Fix:** 45 pF of MIM from vdd to
  vss and 9.6 pF from vddl to vss in the top level, each in series with a few Ohm of rppd that
  damps it against the bond wires' 4 nH loop (Q about 2). 19 of the 20 then ran through, each
  in about 30% less time.
- **Symptom:** the twentieth stopped in power-down, 0.46 us in. **Cause:** Icarus sees no rising
  edge of pd at time 0, so the sequencer's flops stayed unknown until clocked: in every run ck
  was unknown from the first clock edge to the first falling one, its level shifter's input sat
  at half vddl, and the latch flipped late and fired the clock watch in power-down. **Fix:** the
  harness gives pd a 2 ns low pulse at 2 ns, with no clock edge inside it, so the asynchronous
  clear has its edge. With the decoupling and the pulse, all 20 ran through.
- **Symptom:** over the whole 14.5 us offset transient, 3 of 6 fast_cold samples still stopped,
  10.2-14.5 us in, at clock edges after the release; all 4 slow_cold samples ran through. With
  the recorded sequencer waveforms in place of the co-simulation, one stopped at 9.95 us naming
  the bond wire's node, and with the bond wire given 0.2 pF it named the vdd pad. **Cause:** the
  45 pF decoupling still let each clock edge ring the rails against the bond wires. **Fix:**
  180 pF from vdd to vss behind about 2 Ohm (Q about 1) and 29 pF from vddl to vss; the three
  fast_cold samples then ran through, and 7 of 8 fast_cold samples ran the whole transient (the
  eighth stopped at 1.02 us, in the bias cores' start). **Open:** the stops left are counted:
  benches/ngrun.py runs a stopped transient once more at a tighter setting and the bench prints
  reruns; row offset_one_setting held the offset runs to none (design review R2). The cause
  of the stops left is the next note.
- **Symptom:** in the sign-off run of commit e4a1903, 14 of the first 29 typ samples had a
  transient stop, several at the same time (13.2031 us, and 10.2031 us), 3 ns after a rising
  clock edge, while the sequencer's bridge outputs for ph and ck were still ramping into their
  level shifters; the reruns at the tighter setting ran through. Over the whole run 33
  transients stopped, each 3-4 ns after a clock edge. **Cause:** the bridge drove each level
  shifter's input as an ideal source with a 0.3 ns ramp. One time step spanned the whole ramp
  (typ sample 2: 256 ps, the input from 0.5 to 1.2 V), the shifter's latch node coupled 0.2 V
  below vss through the 10u pull-down's gate-drain capacitance, and the step that followed
  could not be made small enough. The first step after the event had ended at the bridge's
  own event time, where its code sets no breakpoint at the ramp's end, so the next step was free
  to pass it. That the stop time repeats across samples comes from the bridge's event times,
  which are the same in every sample. **Fix, in part:** each sequencer output drives its shifter
  through 2 kOhm (the output cell's drive) and 10 fF of route, and the bridge's own edge is
  10 ps, so the edge that the shifter sees is the RC's. With 2 kOhm alone the stopped decks of
  typ sample 2 and six more samples ran through, but the next typ run had 8 of 30 samples stop
  at other clock edges; with the RC, none of the stops that repeat 3.1 ns after a rising edge
  was seen again.
- **Symptom:** the stops left came 3.9 ns after a falling clock edge, where ph and ck fall at
  the shifters' outputs, and once each in the bias start-up about 1.03 us in. In one of them the
  demodulator's NOR node between its series PMOS sat at -0.96 V and jumped to 0.75 V in one
  step. **Cause:** that node floated near vss while both PMOS were off, and the lower PMOS's
  turn-off charge took it to -1.7 V, where no junction holds a p+ node in a well at vdd.
  **Fix:** the delayed input's PMOS on the vdd side, so that the node floats only at vdd (it
  now sits at 3.2 V); demod_gap 2.46-3.66 ns at typ, slow_cold and fast_hot (design runs,
  demod). The stops 3.9 ns after falling edges stayed (5 of the first 13 typ samples with the
  RC, the NOR order and rshunt; 17 of the first 48 typ transients of a CI run of commit
  4c688c5); method trap in place of gear rang point to point on ck and stopped too. **Cause:**
  in each level shifter XMsb (the vddl-absent default's PMOS) had its body on b, the latch node;
  when b fell from 3.3 V in about 0.4 ns, XMsb's drain m lagged it by 0.85 V (typ sample 15 at
  12.4532 us), so the drain's p+ junction to its well was forward biased at every falling ph and
  ck; in silicon that injects into the substrate. **Fix:** XMsb's body on vdd; lvlshift and
  lvlshift_d7 rows met at the five corners and six crossings (design runs). 10 of 11 stopped
  typ decks of that CI run then ran through at the deck's own setting; the eleventh stopped at
  1.04 us, in the preamp's start at en, as three others had. But the CI run of commit 4b6e59c
  still had 38 stopped transients of 25 samples, nearly all 3.9 ns after falling edges: the
  junction was a fault of its own, not the stops' cause. **Open:** they run once more at the
  tighter setting and are counted (row offset_one_setting); the lead is the offset deck's own
  chgtol of 1e-11 C (branch onesetting: seven stopped decks ran through at 1e-12 C).
- **Symptom:** with the RC edges and without rshunt, 3 of 30 typ samples found their power-down
  operating point only by ngspice's transient fallback (direct Newton, both gmin steppings and
  source stepping failed; an op of each sample's offset deck). **Cause:** not found node by
  node: with every latch and bias off, some nodes are held by junction leakage alone, and the
  solver's path to them changes with the matrix's ordering. **Fix:** 1 pS from every node to
  ground in the chip harness (ngspice's rshunt, about a junction's leakage at room temperature):
  30 of 30 found it by dynamic gmin stepping. It is a simulator setting, the same for every chip
  run, not a circuit fix; the nodes it holds are still to be found and tied.

## The redesign as a whole, second time
- **Symptom:** its sign-off run on a clean clone of commit e4a1903 (2026-12-20 23:13 onwards)
  measured full scale at typ 1.072 V against the locked 0.95-1.05 V, which the first cut meets
  (1.015 V); fast_hot 0.961 V and slow_hot 0.991 V, where the first cut gave 0.773 V and
  0.874 V. 22 of its 150 offset samples (31 transients, 19 of them at typ) needed the rerun at
  the tighter setting; the offset run alone took 656 core-minutes. At typ the wake, supply and
  full-scale runs failed: their power-down operating point was found only by ngspice's
  transient fallback. The run ended SIGNOFF FAIL after 129 minutes. **Cause:** the gains sat
  about 0.6 dB above the first cut's at typ; the stops are above; the operating point failed
  on the bridges: with their ideal sources on the shifters' inputs, direct Newton, both gmin
  steppings and source stepping all failed, and with 2 kOhm behind each bridge dynamic gmin
  stepping finds it (an op of the wake deck at typ, 3 s). **Fix:** the tree went back to the
  first cut for a while (commit 3882208); the redesign came back with the drive resistance,
  the PGA's stage-1 load at 17.0 kOhm (code 7 -0.23 dB at typ, design run pga) and the
  preamp's cross-coupled Rs at 20.5 kOhm (-0.18 dB, design run preamp): full scale 1.022 V at
  typ (design run fullscale).

## PGA, a constant-gm core of its own pair's device (fifth pass)
- **Symptom:** in block runs the core held code 7 within 42.44-43.69 dB at every corner and
  crossing, but in the chip the PGA's outputs stayed at vdd after the release at typ, slow_hot,
  slow_cold and fast_cold (full scale about 1e-12 V); only fast_hot worked. **Cause:** the
  block benches start from an operating point, which lands on the running state; from power-down
  the core stays at zero current, because its start-up current went into the diode under the
  cascode, whose gate node had no current of its own. **Fix:** open: with the start current moved
  to the cascode's gate the core started, but only about 8 us after en. The tree keeps the PGA
  with slaved shares; the core stays on branch wt-pga2.

## The offset run as a core deck
- **Symptom:** the core deck's harness chose between the chip and the core with `.if` on an
  instance parameter, and ngspice stopped with "unknown subckt nashrx" in the core deck, which
  does not include the top level. **Cause:** ngspice resolves every subcircuit name inside a
  `.subckt` before it drops the branch that `.if` leaves out. **Fix:** two harnesses, one for the
  chip and one for the core, around a shared subcircuit of bench parts.
- **Symptom:** a core-deck transient took 10 s a microsecond of one core at typ, as much as the
  chip deck: 393 time points a microsecond, 70 of them within 10 ns of each clock edge, at 4.8
  Newton iterations a point, 80% of the time in the MOS models. **Cause:** the clock edges (10 ps
  from the sequencer's bridge, shaped by its 2 kOhm drive) and the level shifters that they
  switch set the steps. **Fix:** the core deck starts from its active operating point and
  releases hold at the first clock edge; its offset window moved to 2-3 us after the release
  (settled within 2 uV from 1.5 us on, two mismatch draws at typ); and reltol 2e-4 and chgtol
  3e-12 C take two thirds of the time points and move the offset by 20-25 uV on those draws. KLU at that setting stopped at the release edge (trouble at a bond wire node),
  and method=trap saved 20% at the harness's setting; neither was kept.
- **Symptom:** at reltol 2e-4 and chgtol 3e-12 C all five chip decks of the offset figure stopped
  with 'timestep too small' at 1.454 us, 3.9 ns after a falling clock edge, with only ck running
  (en high, hold high), the signature of the stops in the earlier offset runs. **Cause:** not
  isolated; the likeliest is the clock watch's falling-edge stack, whose inner node was left to
  leakage while ck was low (next section), switched at every falling ck edge. **Fix:** with the
  demodulator's two leakage-held nodes tied, the same five chip decks ran through at that
  setting (design run, chip offset deck, typ, samples 1-5), and it became the harness's setting
  for every chip and core deck for one clean-clone sign-off run of commit f4bd53c. There 6 of
  the 150 core decks stopped 6-11 ns after a clock edge with trouble at the vdd bond wire's inner
  node, and 3 of the 27 chip transients (supply at typ, fullscale's second release at typ,
  code_step at slow_cold) 7.5-8.5 ns after a falling clock edge, cause unrecorded; the run ended
  SIGNOFF FAIL after 51 minutes. The chip decks went back to reltol 1e-4 and chgtol 1e-12 C, on
  which no chip transient has stopped in the sign-off runs since the start-up was ordered. The
  six stopped core decks ran through at reltol 1e-4 with chgtol 1e-12, 3e-12 C and at reltol
  2e-4 with chgtol 1e-12 C; reltol 2e-4 moved their offset by up to 0.1 mV against 1e-4, chgtol
  3e-12 C by 7-27 uV. The core deck keeps reltol 1e-4 with chgtol 3e-12 C, about 25% faster
  than 1e-12 C.
- **Symptom:** in the next clean-clone run (commit 3cafbc8) the core deck of fast_cold sample 19
  stopped at 2.203 us, 3.4 ns after a rising clock edge, at both signs, trouble at the vdd bond
  wire's inner node; with 1 pF from cvdd and cvddl to cvss added (commit 7ec487a), slow_hot sample
  1 stopped likewise at 1.216 us. **Cause:** the bench's bond wire was an inductor and a resistor
  with no capacitance at its inner node or at the pad, so the node followed every current step of
  the clock edges with nothing to hold it; the stops depend on the time grid (slow_hot sample 1
  ran through when only its first 1.5 us were simulated), so a few decks that run through prove
  little. **Fix:** each pad's capacitance to the board, 1 pF from cvdd, cvss and cvddl to the
  board ground (pad, ESD clamp and package pin), with which the seven stopped decks ran through at
  reltol 2e-4 and at 1e-4 with chgtol 3e-12 C (design runs of 2026-12-21); and the core deck
  back at the harness's reltol 1e-4 and chgtol 1e-12 C, at which no chip transient has stopped.

## The preamplifier drawn
- **Symptom:** LVS found vdd and vss shorted, on the substrate's net. **Cause:** the substrate
  ring's second tie to the vss spine ran on Metal3 at the height of the last routing channel,
  whose vdd trunk runs out to its own spine at the same height. **Fix:** that tie moved into a
  device row's band, where no trunk runs.
- **Symptom:** KLayout's LU.a and LU.b: P+ and N+ active more than 20 um from a well or substrate
  tie. **Cause:** one ring round each of the PMOS and NMOS halves; the rows inside are 170 um
  tall. **Fix:** a tie 1 um wide across every routing channel under its trunks; over the tail's
  36 um fingers, the channel's tie at its top and the ring 1.4 um from the diffusion.
- **Symptom:** Metal1 under its least area (M1.d) at short gates, and two Metal2 notches of
  0.15 um. **Cause:** the generator's gate pad on the far side of a 0.4-0.45 um gate stood alone;
  two risers of one net ended on one trunk 0.15 um apart, which the riser check let pass because
  it skipped risers of the same net. **Fix:** the far side's pads joined by a Metal1 bar; the
  check refuses any riser of the same net closer than a riser's pitch unless both are on one line.
- **Symptom:** LVS saw no resistors. **Cause:** Magic writes rppd without EXTBlock. **Fix:**
  layout/extblock.py puts each rppd cell's pSD back on EXTBlock (111/0) after Magic's GDS.
- **Symptom:** Magic's extraction held 319 MOS for the schematic's 33, one a finger, and every chip
  transient would pay for them. **Fix:** layout/merge_fingers.py merges parallel fingers into the
  schematic's instances (w, ng and junction areas summed) and drops the dummies as LVS does; 49
  MOS, and signoff checks that netlist against the schematic.
- **Symptom:** `signoff extract signoff/preamp.toml` returned the merged netlist, not Magic's, and
  on a clean clone there is none yet. **Cause:** with `extracted` set, signoff extract takes the
  project's netlist. **Fix:** Magic's extraction through layout/extract.toml, which names none.
- **Symptom:** the preamp alone read 3.33 mV of input offset, 3 sigma, against 3.1 mV, with each
  side of the pair one instance of 60 fingers (first run of signoff/preamp.toml). **Cause:** the
  kit draws dl and dw once an instance, 3 nm each, unscaled by the instance's area or fingers
  (sg13g2_moshv_mod_mismatch.lib), so one 60-finger instance carries a single 3 nm error in its
  0.8 um length, about 1 mV of the offset's sigma. **Fix:** the pair, cascodes, bleeders and cross
  pair are in the schematic, and so in the merged extraction, an instance a drawn unit (4, 2, 4
  and 2 a side): 1.86 mV, 3 sigma. Per finger it would read lower still.
- **Not understood:** with the pair as 4 instances a side, the preamp's noise at slow_hot in
  .noise fell from 3.18 to 2.99 nV/rtHz (the pair's share from 2.68 to 2.44), and to 2.91 with the
  other units split too (design runs, noise_op, slow_hot), though one side of the pair alone in a
  small deck (slow_hot; 0.18 mA from 350 Ohm, and 1.96 mA) reads the same as one instance or four
  within 0.1% and 1.5%. The figures on the drawn preamp are those of the units.

## AAF buffers sized for the stretch offset
- **Symptom:** residual offset 2.22-2.35 mV 3 sigma at the five corners against the 2 mV stretch
  rows; the buffers' term (out less n2) had a sigma of 0.67-0.69 mV differential, where the pair's
  comment claimed 0.31 mV a pair. **Cause:** 0.31 mV is one device's delvto sigma at 500 um2 (7 mV
  um); a pair has 0.44 mV a leg and both legs 0.63 mV at the output, and the mirror added 0.13 mV a
  leg, its gm 0.40 of the pair's, not a quarter (cell alone, 200 samples at typ, each group's
  mismatch alone: pair 0.66, mirror 0.18 mV differential). **Fix:** pair 105u/21u (2205 um2, W/L 5
  as before), mirror 56u/28u (1568 um2, W/L 2 as before, so the window's top stays): buffers 0.335
  mV differential sigma (same bench); offset rows -1.22..1.19 mV at typ and -1.24..1.21 mV at
  fast_hot, 3 sigma about the mean (signoff sim offset, 30 samples, design runs of 2026-12-21).
- **Symptom:** with C2 cut from 4.4 to 2.4 pF for 4.4 times the gate area, f3 rose to 45.9 kHz and
  the step overshot 6.8% (4.8% before). **Cause:** the pair's Cgs (5 pF) is bootstrapped by the
  tail; the gate adds about 2.0 pF to C2, not 2.6. **Fix:** C2 3.0 pF: 40.7 kHz at typ, 4.8%
  overshoot, 1% settling 31.7 us at slow_hot (32.2 before; cell alone, 1 V step); wake at slow_hot
  42.55 us (42.57 before; signoff sim wake, design runs of 2026-12-21).
- **Symptom:** loops stopped at typ: loop_servo's operating point fell back to a transient op (gmin
  stepping: singular matrix at xaaf.zn) with the pair as one 105u/21u finger. **Cause:** numerical,
  at that geometry only: 104u, 110u/20u, 100u/22u and 2 or 4 fingers converge at typ, 4 fingers at
  every corner. **Fix:** the pair in 4 fingers, as it would be drawn.
- **Symptom:** phase margin 50.5-53.7 deg (55.9-60.6 before), unity gain at 0.70-1.02 MHz (1.37-1.79
  before), gain margin 17-20 dB at typ, slow_cold and fast_cold (30-36 before); a smaller mirror
  made it worse (30u/15u: 43.9-50.2 deg, 40u/20u: 45.2-49.9). **Cause:** the pair's Cgs ties n2 to
  the tail, which takes about 40% of the loop gain at MHz, and the large mirror's pole-zero pair
  sits near the new unity gain. **Fix:** nulling resistor 3 to 8 kOhm (6 and 10 kOhm: 53.9 and 58.5
  deg at worst): 56.2-59.9 deg at the five corners, 56.1-60.1 at the six crossings, gain margin
  13.8-18.4 dB.
- **Left:** the AAF alone at typ, 1 V peak differential (design runs of 2026-12-21): THD 0.036% at
  10 kHz and 0.033% at 20 kHz (0.009% and 0.010% before), the gate's capacitance now 40% of C2 and
  bias-dependent (legs' f3 41.2 and 40.2 kHz at +-0.25 V, 40.7 and 40.5 before): 69 dB against the
  60 dB stretch SFDR.

## vddl-low detector (design review R11), on branch wip-r11-i8
The detector and the dropout bench below are on branch wip-r11-i8 (formerly vddl-det), not in the
tree; the runs named are that branch's, and its later notes are there.
- **Symptom:** a detector whose 600 um PMOS load drove the sense node x directly showed 45-88 mV
  of hysteresis at 2.6 mV/us but 21-28 mV at a tenth of that rate, and took about 3.7 us to
  raise vlo after a 1 us loss of vddl. **Cause:** the long load sits in triode with about 2.6 V
  of gate drive, so half of its 270 fF of channel hung on x, charged by 40 nA. **Fix:** XMc, a
  short PMOS whose gate is vddl, between the load and x: x sees its drain alone, and when vddl
  falls XMc empties the load's channel charge into x (0.3-1.1 us to vlo high over the corners,
  block deck).
- **Symptom:** with the load's gate on vddl, the rising threshold moved 80 mV between vdd 3.0
  and 3.6 V at ss -40 C. **Cause:** the load's drive was vdd less vddl, which a third more vdd
  changes by half. **Fix:** gate on vss; about 55 mV over 3.0-3.6 V.
- **Symptom:** after a loss of vddl at ff 105 C, the detector drew 7 uA from vdd for about a
  microsecond. **Cause:** x creeps the last volt to vdd through the load's channel, and the first
  inverter (0.3u/0.45u PMOS) conducted all the while. **Fix:** a 0.3u/4u PMOS there: 10-30 nA
  over the next 5 us, leakage after.
- **Symptom:** both chip dropout transients (slow_cold, fast_hot) stopped at the loss ("timestep
  too small", cause unrecorded, 45.3 and 46.2 us); decks of 13 us with the loss at 10 us stopped
  the same way, and the core deck with the sequencer's outputs from sources named the vdd bond
  wire's node. With vlo from an ideal source the deck stopped for a 50 ns edge and ran through
  for 1 ns and for 500 ns edges; with the force on the ph and ck shifters alone, or on g2 alone,
  it ran through; with pd raised while running at full scale (no loss) it ran through.
  **Cause:** not found node by node. vlo rose over about 100 ns, as x crossed the first
  inverter's threshold on the Miller plateau of its gate at 40 nA, so eleven shifters sat in
  contention and half-way states while vddl was near 0.8 V and por (the same threshold through
  xld_por) lagged the force. **Fix, in part:** 2 fF from vlo back to x: its swing kicks x 0.8 V
  through the threshold, and vlo now switches in 1-3 ns (block deck, five corners); the
  thresholds did not move. The slow_cold dropout then ran through (run of commit a2f4dd8). The
  fast_hot one still stops 1.164 us after the loss starts (46.164 us; 11.165 us in the 13 us
  deck, with or without the kick), as vlo starts to rise with vddl already at 0; the same deck
  with vlo held low (no force, no por) ran through. A hold-down NMOS on each shifter's ind
  (floating with vddl gone, so that a's rise could lift it through XMna's gate-drain
  capacitance) did not move the stop and was dropped. **Open.**
- **Symptom:** at slow_cold the dropout's vdd current over the last 4 us of the 10 us off was
  3.62 uA, against 1 uA (run of commit a2f4dd8). **Cause:** not the detector (under 0.1 uA
  with vddl off in its block deck) but the channel's own settling into power-down: with pd
  raised while running at full scale and vddl steady, the same chip deck drew 5.91 uA 3-7 us and
  3.36 uA 7-11 us after pd (design run, slow_cold). The AAF's capacitors charge towards the
  PGA's idle outputs through 1.1 MOhm for about 30 us after a power-down, which is why the
  power_seq deck measures only after that. **Open:** a 10 us dropout cannot show the power-down
  current; the row wants a later window or a faster settling into power-down.
