# nashrx

nashrx is the low-voltage receiver channel of a Hall-coupled isolated amplifier: a hard macro on
IHP SG13G2 (3.3 V sg13_hv MOS, rppd resistors, cap_cmim capacitors, and a 1.2 V sequencer for
sg13g2_stdcell). The field on a Hall plate is chopped at 2 MHz on the far side of the isolation
barrier; at full scale the plate gives 80 uV on top of a plate offset ten times larger. The
channel amplifies the chopped plate voltage, high-passes it so that the plate's and the
preamplifier's offset and 1/f noise stay at DC, demodulates it with the same 2 MHz clock and
filters it to +-1 V differential, with under 0.5% of full scale of residual offset, and wakes
from power-down in a fixed time.

```
 plate (bench)       hall_bias: 2 mA, sense CM 1.0 V, constant-gm bias for preamp and PGA
 hp_ip hp_in  hp_sp hp_sn
   |     |      |     |
 [hall_bias]  [preamp]--[hpf]--[pga st1 -ac- st2]--[demod]--[aaf]--> outp outn
  2 mA        40 dB     500 kHz  21..43.2 dB          ph     40 kHz   +-1 V at code 7
                                  g[2:0]        hold, watch  short
 clk 2 MHz, pd, code[2:0] (1.2 V) -> [nashrx_seq] -> level shifters -> ph ck en hold short g
                                          `-> rdy (1.2 V)
```

The blocks are hand-written SPICE subcircuits in `cells/` (one a file; the reason for each size
stands beside the device, and each routed net carries its estimated wire load). They are wired
into the analog core in `cells/nashrx_core.sp`, with the level shifters, the drive and route of
the sequencer's outputs, the supply decoupling and the wire loads between the blocks; the top
level `cells/nashrx.sp` adds the sequencer, which also orders the analog start-up (su[3:1]). The
sequencer is `rtl/nashrx_seq.sv`, simulated inside the chip decks by ngspice's d_cosim with
Icarus. The mismatch run of offset simulates the core alone, with the sequencer's outputs from
sources at its timing, so that both plate-offset signs run in one ngspice process. The
preamplifier is drawn: `layout/preamp.tcl` (Magic Tcl on the kit's sg13_hv generators: the input
pair in common centroid, ABBA over BAAB, the cascodes, bleeders and cross-coupled pair ABBA, with
dummies, the rppd loads in U-bends between dummies, ties within 20 um of every device, each
pair of nets on adjacent trunks and mirrored spines: 206 and 204 fF of wiring on outp and outn), whose extraction, its fingers merged into the schematic's
instances by `layout/merge_fingers.py`, is what every bench simulates (`doc/preamp_layout.png`,
drawn by `layout/plot.py`). The plate,
bond wires and the harnesses of the chip and the core are `benches/plate.sp`,
`benches/bondwires.sp` and `benches/harness.sp`; `design/design.toml` holds the schematic design
decks that no sign-off row reads (`make design`). `doc/design_review.rst` is
the project's review table (each review finding with its failing case, fix and test),
`doc/failures.md` the design failures met, `doc/crossed.md` the last run of `make crossed`.

## Pins

| pin | level | function |
|---|---|---|
| vdd, vss | 3.0-3.6 V | analog rail and ground |
| vddl | 1.08-1.32 V | the sequencer's logic rail |
| hp_ip, hp_in | 0.15-1.9 V | plate current terminals, 2 mA out of hp_ip |
| hp_sp, hp_sn | 1.0 V +-11% CM | plate sense terminals, into the preamplifier |
| iref | about 0.85 V | 10 uA reference current in; its diode is not switched, so the reference is drawn in power-down too and is not counted in the power-down current: switch it off with pd wherever its current counts |
| clk | vddl logic | the link's 2 MHz chopping clock; its phase is the demodulation phase: a field that is positive while clk is low gives a positive outp - outn, and the full-scale figures take the field's edges 7 ns ahead of clk's |
| pd | vddl logic | power-down, active high, and the sequencer's only reset: hold it high while vddl comes up. Powered up with pd low, the channel fails: the flip-flops wake in any state, from some (the start-up counter at 5, su[3:1] at 000) the PGA's tails stay off and the plate bias's sink preset on, rdy may still rise, and the channel stays dead until pd is pulsed |
| code[2:0] | vddl logic | PGA code, 0 = 21 dB to 7 = 43.2 dB |
| rdy | vddl logic | high once the channel is released and the clock runs |
| outp, outn | CM about 2.0 V | +-1 V differential at full scale, into 10 pF and 100 kOhm a leg |

## Results

The preamplifier is drawn: every figure below simulates its extraction (fingers merged into the
schematic's instances), with the other blocks in schematic with estimated wire loads. Each figure
names the run that made it; what is not met or not built stands in `signoff/pending` with its
reason and best figure. "The CI run" is `bash .ci/run` on a clean clone of commit 5ce02c5 with an
empty HOME (2026-12-21, 8 cores); "design runs" are `signoff sim` runs of this tree on that date,
named by bench.

| row | limit | figure | run |
|---|---|---|---|
| the drawn preamp alone: DRC, LVS, input offset 3 sigma at typ, noise at slow_hot | clean; 3.1 mV; 4.7 nV/rtHz | clean, matched; 1.86 mV; 2.92 nV/rtHz; the layout fault caught: SIGNOFF PASS | the CI run, signoff/preamp.toml |
| full scale at typ; at every corner | 0.95-1.05 V; 0.8-1.25 V | 1.030 V; 0.922 V (fast_hot) to 1.065 V | the CI run |
| release phase (D1), two releases 300 ns apart | +-0.5% | -0.011 to +0.120% | the CI run |
| offset at code 7, 3 sigma of 30 samples, either plate-offset sign | 5 mV (stretch 2 mV) | 1.19-1.25 mV (mean and 3 sigma) at the five corners, worst at fast_cold; the stretch 2 mV met | the CI run |
| gain check of every offset sample (R9), demodulated full scale | 0.8-1.25 V | 0.844-1.127 V (lowest at fast_hot) | the CI run |
| wake, power-down release to within 1% | 50 us | 31.6-42.5 us (slow_hot) | the CI run |
| active current at typ; power-down current at fast_hot | 8 mA; 1 uA | 6.13 mA; 0.082 uA | the CI run |
| preamplifier noise at 2 MHz, slow_hot, extracted | 4.7 nV/rtHz | 2.92 nV/rtHz | the CI run |
| preamplifier gain in circuit, vdd 3.0 and 3.6 V; mismatch samples at typ, slow_cold, fast_hot | 39.0-40.5 dB | 39.37-39.74 dB; 39.30-39.94 dB | the CI run |
| PGA dB-nonlinearity; step; code 0; code 7 at vdd 3.0 and 3.6 V | 1 dB; 3.0-3.4 dB; 19.5-22.5 dB; 41.9-44.2 dB | 0.110-0.145 dB; 3.23-3.32 dB; 19.54-20.57 dB; 41.96-43.78 dB | the CI run |
| code change while running (R10): code 7 over code 4; settling to 1% | 9.0-10.2 dB; 2 us | 9.55-9.88 dB; 0.5-2.0 us (2.0 us at slow_cold, at the limit) | the CI run |
| phase margins: plate-bias CM loop, PGA servo, AAF | 45 deg | 54.2, 56.1, 56.2 deg at worst | the CI run |
| bias start-up: current, time to 1% | 5-20 uA, 8 us | 7.49 uA, 3.23 us at worst | the CI run |
| clock stop (D8): hold, back within 1% | 2 us, 50 us | hold 0.60-1.16 us, back 30.3-40.4 us at fast_cold and slow_hot | the CI run |
| power sequence (D7): current, vddl absent then pd | 1 uA | 0.265 uA at fast_hot; en under 50 uV, hold and short at least 0.150 V above 90% of vdd at fast_hot, fast_cold and slow_cold | the CI run |
| the crossings of process against supply, temperature and passives | as the rows | every row met but the PGA's code 7 (41.56 dB) and code 0 (19.41 dB) at ss_bcs_hot: **pending** | the CI run, crossed |
| vddl lost while running (R11): dropout bench | hold 2 us, 1 uA, rdy after 16 cycles, back in 50 us | not in the tree (branch wip-r11-i8, whose CI run failed: signoff/pending): **pending** | |
| SNR and model gain (model) | 30 dB, +-0.3 dB | not built yet: **pending** | |
| sign-off run time on 8 cores | 45 minutes, about 240 core-minutes | 41.3 minutes, 286 core-minutes; 46.6 minutes, 323 core-minutes (about 143-162 minutes on 2 cores): **pending** | `bash .ci/run` on clean clones of commits 0d4f8bb and 068c58e, empty HOME, 2026-12-23 |

## Set up and test

On a fresh machine of this kind (Debian with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45,
Icarus Verilog, Magic, KLayout's Python module and `signoff` installed), from the project's
folder:

    bash .ci/run          # set up: installs what the tests use, then runs make test
    make test             # test again: the sign-off run

`make test` draws the preamplifier and extracts it (`make layout`), tests the project's own
netlist script, then runs `signoff run signoff/preamp.toml` (the drawn preamp: DRC, LVS,
extraction, its offset and noise rows and the layout fault), `signoff run signoff/crossed.toml`
(block benches at the crossings of process against supply, temperature and passives) and
`signoff run signoff/nashrx.toml` (every row at the five corners). The project needs `signoff`, the machine's sign-off command: its last
line decides, and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`).

The designer's targets:

    make layout           # draw the preamp (layout/preamp.tcl, Magic) and extract it, fingers merged
    make core             # ... and sign it off alone: DRC, LVS, extraction, extracted offset and noise
    make typ CODE=7       # the whole channel at typical: full-scale output at CODE
    make corners CODE=7   # full scale at the five corners, then the 30-sample mismatch run of offset
    make wake             # power-down release to a settled output, at every corner
    make crossed          # the short block benches at the crossings, recorded in doc/crossed.md
    make design           # schematic design decks (design/design.toml): the preamp's operating point
                          # and its devices' noise shares at the five corners, in build/design
    make test             # the sign-off run that CI makes
