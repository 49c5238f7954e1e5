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
sources at its timing, so that both plate-offset signs run in one ngspice process. The plate,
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
| iref | about 0.85 V | 10 uA reference current in |
| clk | vddl logic | the link's 2 MHz chopping clock; its phase is the demodulation phase |
| pd | vddl logic | power-down, active high |
| code[2:0] | vddl logic | PGA code, 0 = 21 dB to 7 = 43.2 dB |
| rdy | vddl logic | high once the channel is released and the clock runs |
| outp, outn | CM about 2.0 V | +-1 V differential at full scale, into 10 pF and 100 kOhm a leg |

## Results

Schematic with estimated wire loads; nothing is drawn yet. Each figure names the run that made
it; what is not met or not built stands in `signoff/pending` with its reason and best figure.
"Design runs" are `signoff sim` runs of this tree on the date given, named by bench; the whole
sign-off run is `bash .ci/run` on a clean clone (its figures are in
build/signoff/nashrx/report.json after `make test`, and CI prints them).

| row | limit | figure | run |
|---|---|---|---|
| preamplifier gain in circuit | 39.0-40.5 dB | 39.41-39.78 dB at the five corners, vdd 3.0 and 3.6 V; 39.31-40.07 dB over the mismatch samples; 39.32-39.78 dB at the crossings | design runs of 2026-12-21 (after the ratio resistors went to one width), preamp and crossed preamp |
| PGA code-7 gain in circuit (project) | 41.9-44.2 dB | 41.96-43.78 dB at the five corners, vdd 3.0 and 3.6 V; 41.56 dB at ss_bcs_hot (44.16 dB at ff_wcs_cold): **pending** | design runs of 2026-12-21 (stage-1 load 16.7 kOhm), pga and crossed pga |
| phase margins: plate-bias CM loop, PGA servo, AAF | 45 deg | 52.3-79.8, 56.1-67.8, 55.9-60.6 deg at the five corners | design run, loops |
| bias start-up: current, time to 1% | 5-20 uA, 8 us | 9.97 uA, 2.84 us at typ | design run, startup |
| preamplifier noise at 2 MHz, slow_hot | 4.7 nV/rtHz | 3.18 nV/rtHz, 2.66 at typ (schematic; the preamp's own devices 3.18) | design runs of 2026-12-21, noise and noise_op |
| clock stop (D8): hold, back within 1% | 2 us, 50 us | 0.61-1.18 us, 29.9-40.9 us at slow_hot and fast_cold | the CI run of commit 4b6e59c |
| power sequence (D7): current, vddl absent then pd | 1 uA | 0.275 uA at fast_hot | the CI run of commit 4b6e59c |
| power-down current, fast_hot, clk running | 1 uA | 0.097 uA | the CI run of commit 4b6e59c |
| full scale at typ, wake at typ | 0.95-1.05 V, 50 us | 1.022 V, 36.5 us (with the 0.3 ns bridge edges behind 2 kOhm, before the route load and the demodulator's NOR order) | design runs of 2026-12-21, fullscale and wake |
| full scale at every corner; offset, 3 sigma of 30 samples, either sign, worst corner; wake; active current at typ | 0.8-1.25 V; 5 mV; 50 us; 8 mA | 0.919-1.060 V (typ 1.024 V); 2.20 and 2.24 mV (stretch 2 mV missed); 30.8-42.1 us; 6.16 mA | the CI run of commit 4b6e59c (126 minutes, 850 core-minutes, SIGNOFF OPEN) |
| offset transients at one setting (R2) | none stopped | 38 transients of 25 of 150 samples ran only at the fallback: **pending** | the CI run of commit 4b6e59c |
| SNR and model gain (model) | 30 dB, +-0.3 dB | not built yet: **pending** | |

## Set up and test

On a fresh machine of this kind (Debian with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45,
Icarus Verilog and `signoff` installed), from the project's folder:

    bash .ci/run          # set up: installs what the tests use, then runs make test
    make test             # test again: the sign-off run

`make test` runs `signoff run signoff/crossed.toml` (block benches at the crossings of process
against supply, temperature and passives) and then `signoff run signoff/nashrx.toml` (every
row at the five corners). The project needs `signoff`, the machine's sign-off command: its last
line decides, and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`).

The designer's targets:

    make typ CODE=7       # the whole channel at typical: full-scale output at CODE
    make corners CODE=7   # full scale at the five corners, then the 30-sample mismatch run of offset
    make wake             # power-down release to a settled output, at every corner
    make crossed          # the short block benches at the crossings, recorded in doc/crossed.md
    make design           # schematic design decks (design/design.toml): the preamp's operating point
                          # and its devices' noise shares at the five corners, in build/design
    make test             # the sign-off run that CI makes
