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

Every figure below is from one clean-clone run of `.ci/run` on commit b35c735
with the lock beside it and HOME unset, on this 8-core machine, with nothing
else running: 21 min 17 s of wall time and 104.0 CPU minutes (real, and user
plus sys time from `time`), with a load average of 3.19 at the start (the
tests, run just before it outside CI), 8.24 ten minutes in and 1.17 at the end.
The runs of 12011b6 (21 min 20 s, 107.3 CPU minutes) and e1c7719 (22 min 43 s,
118.0 CPU minutes) read the same figures but flow_hold, which was 0.208 ns
before the SDC's earliest arrival of bit_in went from 1 to 0 ns.
On the same machine the run of ba9ed40 (the OTA widened, 0.75 pF units) took 21
min 41 s and 111.6 CPU minutes, that of 1357d46 27 min 56 s and 152.0 CPU
minutes, and that of 827aca5, before the widening, 27 min 27 s and 156.5 CPU
minutes at a load of 8.18 mid-run; the longest mismatch sample took 12.7
minutes against the bench's 30 in the run of 827aca5. Earlier runs on another
machine of this kind took 32 to 40 minutes and 205 to 252 CPU minutes (commits
c79cbb0, 14c2282 and 34aa050, the model without its loop run); machines of this
kind differ about threefold in speed. The last clean-clone run, on ef39a2b
(documents changed since b35c735), read the same figures in 20 min 56 s and
103.1 CPU minutes, with a load average of 2.55 at the start (the tests, run
just before it), 7.08 ten minutes in and 1.19 at the end.
`signoff run signoff/ambef.toml` ended SIGNOFF OPEN and
`signoff run signoff/ota.toml` SIGNOFF PASS. The modulator benches and every
OTA row simulate the drawn OTA and bias from their extraction (fingers joined,
see the design notes), and every other block as its schematic; the command
labels a row "on the schematic" when any block of its run is a schematic.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| dc_half | at most 3% FS | 0.087% FS | ff, +0.5 FS | dc |
| ramp_track | at most 1% FS | 0.040% FS | tt | ramp |
| mismatch_swing | at most 1 | 0.489 | ss, sample 3 of 6 | mismatch, swing of the modulator's own OTA |
| mismatch_mean | at most 4% FS | 0.068% FS | ss, sample 2 of 6 | mismatch |
| power | at most 300 uW | 298.5 uW | tt, 1.8 V | power |
| ota_settling | at most 170 ns | 137.7 ns | ss, 0 C | settling, OTA extracted |
| hold_settling (own row) | at most 150 ns | 140.4 ns | ss, 0 C | settling, OTA extracted |
| ota_gain | at least 66 dB | 86.17 dB | ss, 70 C | ota_ac, OTA extracted |
| ota_pm | at least 55 deg | 57.9 deg | ff, 0 C | ota_ac, OTA extracted |
| ota_cm_pm | at least 55 deg | 90.0 deg | ff, 70 C | ota_ac, OTA extracted |
| ota_drawn_gain (signoff/ota.toml) | at least 66 dB | 86.17 dB | ss, 70 C | ota_ac, Magic's extraction as written |
| bias_startup | at most 10 us | 0 us | every corner, 0 and 70 C | startup |
| switch_ron (own row) | at most 500 ohm | 369.5 ohm | ss, 0 C | switch |
| loop_residual (own row) | at most 800 uV | 243.9 uV | tt, +0.5 FS | dc |
| ota_gain_aim (own row) | at least 86 dB | 86.17 dB | ss, 70 C | ota_ac, OTA extracted |
| ota_settling_mismatch (own row) | at most 170 ns | 158.2 ns | ss, 0 C, sample 1 of 6 | settling, OTA extracted |
| model_sndr | at least 70 dB | 70.09 dB | ff, sample 2 of 3 | model |
| model_sndr_stretch | at least 76 dB | 70.09 dB | ff, sample 2 of 3 | model; stretch, missed |
| model_agreement | at most 1% FS | 0.058% FS | tt, -0.3 FS | agreement |
| decimator_bench, decimator_coverage | 0 failures, at least 64 words | 0 of 100 | | decimator, Icarus |
| decimator_reset | 0 unknown bits | 0 | | decimator_reset, Icarus |
| flow_route | 0 violations | 0 | | flow, ORFS on sky130hd |
| flow_setup | at least 0 ns | 327.04 ns | slow, 5% derate | flow |
| flow_hold | at least 0 ns | 0.146 ns | fast, 5% derate, bit_in to the first integrator | flow |
| thermal_inband (own row, estimate from .noise) | at most 5.0e-9 V^2 | 1.07e-8 V^2 | ff, 70 C | ota_ac; missed, pending |
| ota_swing (own row) | at least 1.0 V | 0.98 V | ss, 70 C | ota_swing; missed, pending |
| ota_swing_low_supply (own row) | at least 1.0 V | 0.91 V | ff, 1.62 V, 70 C | ota_swing; missed, pending |
| output_cm (own row) | at most 15 mV | 52.5 mV | ss, +0.5 FS | dc; missed, pending |

model_sndr reads 71.18 to 73.75 dB at tt, 70.55 to 73.37 dB at ss and
70.09 to 72.29 dB at ff, so every run meets 70 dB, ff sample 2 by 0.09 dB;
the model's thermal noise is a seeded draw, and sample 2's puts 1.26 to 1.39
times the .noise estimate into the band at every corner (doc/budget.py on the
run of 12011b6, whose model figures are the same), so that margin is smaller than the spread of one record (design
notes, the model's peak SNDR at the fast and slow corners, and error-network
units of 0.81 pF). The power row is met by 1.5 uW. All four planted faults
are caught: the transmission gate with a standard nmos (ota_settling,
188.9 ns), the drawn OTA's cascode gate (LVS, signoff/ota.toml), the
decimator's comb delay (decimator_bench) and one Cb unit left off the error
network (model_sndr, 34.4 to 36.2 dB).

The transistor sine of the sine target (`make sine`, outside CI) and the
model on the same stimulus are in the datasheet.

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
| ambef_ota | recycling folded cascode, lvt input pair at vcm, 1:2 crossed mirrors, SC common-mode feedback; drawn (layout/ambef_ota.py, 7952.1 um2; its bias 4912.6 um2) | 42 |
| ambef_tgate | nfet_01v8_lvt with pfet_01v8, l = 0.15, four fingers, sized per instance; for nodes at vcm or a summing node | 2 |
| ambef_tgate_out | nfet_01v8_lvt (l = 0.15) with pfet_01v8_lvt (l = 0.35), for output-side voltages: 24/48 um on the Cf and Cb output plates (at most 369.5 ohm over vcm +- 0.55 V, ss, 0 C) | 2 |
| ambef_errnet | Cu, Cr, Cb and three Cf a side in 0.808 pF cap_mim_m3_1 units (19.95 um, 44 units), DAC switches, output short; Cf and Cb switches 24 um (414 to 431 ohm at vcm, ss, 1.62 V, 0 C), output-side gates 24/48 um, Cb's bottom plates joined in the hold by an 8/8 um gate with weak lvt pins to vcm, Cu and Cr compute switches 8 um, sampling and reset switches 3 um | 118 |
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

The modulator has 512 MOS in its schematics; its OTA and bias are simulated
from their extraction (Magic writes 210 devices for the two drawn cells, 56
once their fingers are joined). A run of 60 us (143 counted cycles after the
supply ramp and reset) takes about 240 time points a cycle with gear
integration, most of them within a few ns of the clock edges. The dc, ramp and
power decks run with device bypass and a looser truncation-error limit, which
took a third off a dc run (design notes); the mismatch deck keeps only the
latter, and runs 14 us longer, with its clocks parked, to ramp its own OTA
for the swing. Each model run now also runs the transistor modulator for 48 cycles
(the loop deck, about 1.5 CPU minutes), in the nine model runs and the nine of
the planted model fault alike. In the CI run above the spec check took 723 s
and the faults 548 s (768 s and 506 s in the run of 12011b6, 1122 s and 517 s in the run of 827aca5; the faults 275 s in the run of 34aa050, before the loop deck, on the other machine). `make test` runs the tests,
the OTA's configuration (on two jobs) and the modulator's (on every core) at
once, and the modulator's longest runs start first.

## Open items

What misses a row of the specification or the project's own, and what differs
from the plan, is listed in `signoff/pending`, which CI prints with its
figures. The design review's table is in `doc/design_review.rst`, the failures
met during design in `doc/notes.rst`, the thermal noise estimate in
`doc/noise.rst`, the crossings of the ranges in `doc/crossings.rst` and the
decimator in `doc/decimator.rst`.
