# AMBEF

AMBEF is a fully differential, second-order error-feedback delta-sigma
modulator core on SKY130 1.8 V devices, for the biopotential and PPG front end
of a wearable sensor chip. It converts at fs = 2.56 MHz for a 10 kHz band at
OSR 128, from a 1.62 to 1.98 V supply over 0 to 70 C. The loop has no
integrator. In every cycle the OTA computes the quantization error afresh,
holds it on one of three rotating feedback capacitors, and the held errors of
the last two cycles are fed back as 2e[n-1] - e[n-2], so NTF = (1 - z^-1)^2
and STF = 1. The input and DAC charges alternate in polarity every cycle,
which moves every constant error of the OTA and its switches to fs/2.

```
 inp, inn ----> Cu (chopped) -------+                 +--> Cb: samples s[n] in phi1
 vrefp, vrefn -> Cr (chop XNOR d) --+--> OTA --+------+
 Cb (-2 s[n-1]), Cf(n-2) (-s[n-2]) -+    Cf(n) |      +--> cmpnet --> StrongARM + SR --> d --> bit_out
         three Cf rotate: feedback, idle (reset), inject     outputs shorted in the gap before phi2
 phi1, phi2, rst_n --> clkgen: phase buffers, gap pulse, late DAC phase, ring of three, chop, drivers
 constant-gm bias --> OTA
```

The sign-off command `signoff` is required; it is installed on the machine
image, not by this project. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. The build described here ends `SIGNOFF OPEN`:
the rows in `signoff/pending` are not met yet. The datasheet
(doc/datasheet.rst) gives the ports, timing, reset, noise budget and curves.

## Results

Every figure below is from one clean-clone run of `.ci/run` on commit c79cbb0
with the lock beside it and HOME unset, on this 8-core machine: 32 min 18 s
of wall time and 205 CPU minutes (real, and user plus sys time from `time`),
over the 30 minutes and 200 CPU minutes that CI allows (listed as
`ci_cpu_budget`). A second clean-clone run on 14c2282 (after c79cbb0 only
documents and the reasons in `signoff/pending` had changed) gave every figure
the same and took 40 min 16 s and 252 CPU minutes: each of its transistor runs
took about a quarter longer on the same machine. The last, on 34aa050 (two
readers of the model's files joined, with documents after it), gave the same
figures again in 36 min 10 s and 232 CPU minutes. `signoff run signoff/ambef.toml` ended SIGNOFF OPEN and
`signoff run signoff/ota.toml` SIGNOFF PASS. The modulator benches and every
OTA row simulate the drawn OTA and bias from their extraction (fingers joined,
see the design notes), and every other block as its schematic; the command
labels a row "on the schematic" when any block of its run is a schematic.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| dc_half | at most 3% FS | 0.651% FS | ss, -0.5 FS | dc |
| ramp_track | at most 1% FS | 0.033% FS | tt | ramp |
| mismatch_swing | at most 1 | 0.639 | ss, sample 5 of 6 | mismatch |
| mismatch_mean | at most 4% FS | 1.791% FS | ss, sample 5 of 6 | mismatch |
| power | at most 300 uW | 288.1 uW | tt, 1.8 V | power |
| ota_settling | at most 170 ns | 164.1 ns | ss, 0 C | settling, OTA extracted |
| hold_settling (own row) | at most 150 ns | 143.6 ns | ss, 0 C | settling, OTA extracted |
| ota_gain | at least 66 dB | 85.56 dB | ss, 70 C | ota_ac, OTA extracted |
| ota_pm | at least 55 deg | 64.2 deg | ff, 0 C | ota_ac, OTA extracted |
| ota_cm_pm | at least 55 deg | 89.7 deg | ff, 70 C | ota_ac, OTA extracted |
| ota_drawn_gain (signoff/ota.toml) | at least 66 dB | 85.56 dB | ss, 70 C | ota_ac, Magic's extraction as written |
| bias_startup | at most 10 us | 0 us | every corner, 0 and 70 C | startup |
| model_sndr | at least 70 dB | 62.39 dB | ss, sample 3 of 3 | model; missed, pending |
| model_sndr_stretch | at least 76 dB | 62.39 dB | ss, sample 3 of 3 | model; stretch, missed |
| model_agreement | at most 1% FS | 0.800% FS | ss, +0.7 FS | agreement |
| decimator_bench, decimator_coverage | 0 failures, at least 64 words | 0 of 100 | | decimator, Icarus |
| decimator_reset | 0 unknown bits | 0 | | decimator_reset, Icarus |
| flow_route | 0 violations | 0 | | flow, ORFS on sky130hd |
| flow_setup | at least 0 ns | 327.04 ns | slow, 5% derate | flow |
| flow_hold | at least 0 ns | 0.208 ns | fast, 5% derate | flow |
| thermal_inband (own row, estimate from .noise) | at most 5.0e-9 V^2 | 1.15e-8 V^2 | ff, 70 C | ota_ac; missed, pending |
| ota_gain_aim (own row) | at least 86 dB | 85.56 dB | ss, 70 C | ota_ac; missed, pending |
| ota_swing (own row) | at least 1.0 V | 0.83 V | ss, 70 C | ota_swing; missed, pending |
| ota_swing_low_supply (own row) | at least 1.0 V | 0.77 V | ff, 1.62 V, 70 C | ota_swing; missed, pending |

The planted faults are caught: the transmission gate with a standard nmos
(ota_settling), the drawn OTA's cascode gate (LVS, signoff/ota.toml) and the
decimator's comb delay (decimator_bench). The fourth, one Cb unit left off the
error network, takes the model's peak SNDR to 35 to 37 dB, but signoff cannot
count it while model_sndr fails without it, and it is listed.

## Setting up

On a fresh machine of this kind (ngspice 45, Icarus Verilog, Yosys, OpenROAD
with ORFS in `$FLOW_HOME`, the sky130A PDK in `$PDK_ROOT` and `signoff` on the
PATH):

```
make sim        # modulator at typical on a +0.5 FS DC input; prints mean_fs
make test       # the tests, signoff run on each configuration, then signoff/pending
make decimator  # the decimator's benches in Icarus
make flow       # the decimator through the stock OpenROAD flow
make plots      # the datasheet's plots from the last sign-off run (needs matplotlib)
make sine CORNER=ss   # outside CI: a 0.6 FS sine of 4096 cycles through the transistors, the model
                      # at the same corner without noise and the ideal loop; about 2 hours a corner
```

`make test` is what `.ci/run` calls, after installing `make`, numpy, pytest
and klayout. `python3 doc/budget.py build/signoff/ambef/spec` prints the
noise budget of the datasheet from a sign-off run's model folders.

## Blocks

| Block | Content | MOS |
|---|---|---|
| ambef_bias | constant-gm reference, lvt 1:4 pair in weak inversion, res_high_po, start-up | 8 |
| ambef_ota | recycling folded cascode, lvt input pair at vcm, 1:2 crossed mirrors, SC common-mode feedback; drawn (layout/ambef_ota.py, 6218 um2) | 42 |
| ambef_tgate | nfet_01v8_lvt with pfet_01v8, l = 0.15, four fingers, sized per instance; for nodes at vcm or a summing node | 2 |
| ambef_tgate_out | nfet_01v8_lvt (l = 0.15) with pfet_01v8_lvt (l = 0.35), for output-side voltages: 24/48 um on the Cf and Cb output plates (at most 369.5 ohm over vcm +- 0.55 V, ss, 0 C) | 2 |
| ambef_errnet | Cu, Cr, Cb and three Cf a side in 0.749 pF cap_mim_m3_1 units (44 units), DAC switches, output short; Cf and Cb switches 24 um (414 to 431 ohm at vcm, ss, 1.62 V, 0 C), output-side gates 24/48 um, Cb's bottom plates joined in the hold by an 8/8 um gate with weak lvt pins to vcm, Cu and Cr compute switches 8 um, sampling and reset switches 3 um | 118 |
| ambef_cmpnet | passive copy of the summing network, 48 fF units | 40 |
| ambef_comparator | StrongARM with SR latch | 24 |
| ambef_clkgen | phase buffers, gap pulse, late DAC phase, two-bit ring of three, chop, reset synchroniser, early summing-side phases of the feedback caps, switch drivers | 280 |
| ambef_modulator | top level | 512 |
| ambef_sinc3 | sinc3 decimator by 128, 24-bit words at 20 kS/s (rtl/, doc/decimator.rst) | 1445 cells on sky130hd |

The clock generator is over its planned 200 MOS, because the 50 switch-control
nets alone need 100 MOS of final stages. The OTA layout is drawn by a
klayout.db script (`make layout` writes build/gds/ambef_ota.gds) and judged by
`signoff/ota.toml`. The modulator's benches simulate its extraction, and every
other block as its schematic.

![OTA and bias layout](doc/ota_layout.png)

## Simulation cost

The modulator has 484 MOS in its schematics; with the drawn OTA and bias it
simulates 540 devices (Magic writes 210 for the two drawn cells, 56 once
their fingers are joined). A run of 60 us (143 counted cycles after the
supply ramp and reset) takes about 240 time points a cycle with gear
integration, most of them within a few ns of the clock edges. The dc, ramp and
power decks run with device bypass and a looser truncation-error limit, which
took a third off a dc run (design notes); the mismatch deck keeps only the
latter. In the CI run above the six dc runs took 8.5 to 9.3 minutes each, the
six mismatch runs 11.1 to 12.3 minutes, the ramp 11.0 minutes and the four
agreement runs 7.6 to 8.9 minutes, against their benches' 30, 30, 40 and 30;
each of the nine model runs took 1.1 to 1.6 minutes against 10. `make test`
runs the tests, the OTA's configuration (on two jobs) and the modulator's (on
every core) at once, and the modulator's longest runs start first. Its spec
check took 1654 s and its faults 275 s, of which the model fault's nine runs
catch nothing while model_sndr fails.

## Open items

What misses a row of the specification or the project's own, and what differs
from the plan, is listed in `signoff/pending`, which CI prints with its
figures. The design review's table is in `doc/design_review.rst`, the failures
met during design in `doc/notes.rst`, the thermal noise estimate in
`doc/noise.rst`, the crossings of the ranges in `doc/crossings.rst` and the
decimator in `doc/decimator.rst`.
