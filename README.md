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
stands beside the device), wired with the sequencer in `cells/nashrx.sp`. The sequencer is
`rtl/nashrx_seq.sv`, simulated inside the decks by ngspice's d_cosim with Icarus. The plate,
bond wires and chip harness of the benches are `benches/plate.sp`, `benches/bondwires.sp` and
`benches/harness.sp`. `doc/design_review.rst` is the project's review table (each review
finding with its failing case, fix and test), `doc/failures.md` the design failures met.

## Results

First cut, schematic (no block is drawn yet). Each figure names the run that made it; what is
not met yet stands in `signoff/pending` with its reason and figure. A redesign that answers the
review of the first cut (gain from resistor ratios, wire loads, stability, start-up and
mode-change benches, crossed corners) is in the history, commits a2da01f to 955a4e1, and not in
the tree yet, because its start-up does not run at one tolerance setting;
`doc/design_review.rst` gives its figures and what it still misses. Its second pass (commits
c46e8b3 to 5d402aa: the analog start-up ordered by the sequencer, damped supply decoupling,
the clock watch's discharge, an edge for pd's clear) is in the history too: its sign-off run
(`bash .ci/run` on a clean clone of commit e4a1903, 2026-12-20 23:13-01:22, SIGNOFF FAIL) met the full scale at fast_hot but gave 1.072 V at typ against 0.95-1.05 V, which the first
cut meets (`doc/failures.md`).

| row | limit | figure | run |
|---|---|---|---|
| full scale at typ, code 7 (project) | 0.95-1.05 V | 1.015 V (best lead 7 ns, the stated t_lead) | the CI run |
| full scale, every corner (project) | 0.8-1.25 V | 0.874 V slow_hot, 1.154 V slow_cold, 1.093 V fast_cold; fast_hot 0.773 V: **pending** | the CI run |
| release phase (project, D1) | +-0.5% | -0.015..+0.147% over the five corners | the CI run |
| output offset, code 7, 3 sigma, either sign | +-5 mV | 3 sigma about the mean within -1.81..+1.69 mV at every corner (30 samples each; the 2 mV stretch rows are met too) | the CI run |
| preamplifier noise at 2 MHz, slow_hot | 4.7 nV/rtHz | 3.47 nV/rtHz (schematic; the preamp is not drawn yet) | the CI run |
| PGA dB-nonlinearity | 1 dB | 0.033 dB typ, at most 0.150 dB at the corners | the CI run |
| wake to 1% | 50 us | 37.0 us typ, 42.6 us slow_hot, 31.8 us fast_cold | the CI run |
| power-down current, fast_hot, clk running | 1 uA | 0.065 uA | the CI run |
| active current, typ | 8 mA | 6.02 mA | the CI run |
| preamplifier gain in circuit (project) | 38.5-42 dB | 39.48 dB typ, 38.92-40.33 dB at four corners; fast_hot 37.89 dB, and 37.14-38.07 dB over its 30 samples: **pending** | the CI run |
| cross-coupled loop gain (project, D3) | at most 0.6 | 0.32-0.38 over the corners | the CI run |
| SNR and model gain (model) | 30 dB, +-0.3 dB | not built yet: **pending** | |

"The CI run" is `bash .ci/run` on a clean clone of commit 681cf04, 2026-12-20 08:07-09:20 on
8 cores: 72 minutes, SIGNOFF OPEN (doc/design_review.rst, D10).

The sign-off run's own figures for every row and corner are in build/signoff/nashrx/report.json
after `make test`; CI prints them.

## Set up and test

On a fresh machine of this kind (Debian with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45,
Icarus Verilog and `signoff` installed), from the project's folder:

    bash .ci/run          # set up: installs what the tests use (Debian packages, numpy), then runs make test
    make test             # test again: the sign-off run, about 75 minutes on 8 cores

`make test` is the sign-off run, `signoff run signoff/nashrx.toml`. The project needs
`signoff`, the machine's sign-off command: its last line decides, and only `SIGNOFF PASS` is
signed off (`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`).

The designer's targets:

    make typ CODE=7       # the whole channel at typical: full-scale output at CODE
    make corners CODE=7   # full scale at the five corners, then the 30-sample mismatch run of offset
    make wake             # power-down release to a settled output, at every corner
    make test             # the sign-off run that CI makes
