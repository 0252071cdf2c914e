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
`SIGNOFF PASS` is signed off. The first cut described here ends `SIGNOFF OPEN`:
the rows in `signoff/pending` are not met or not built yet.

## Results

Every figure below is from one clean-clone run of `.ci/run` on commit 24db409
with the lock beside it and HOME unset, on this 8-core machine: 26 min 55 s
of wall time and 183 CPU minutes (real and user time from `time`), over the
150 CPU minutes that CI allows (listed as `ci_cpu_budget`). `signoff run
signoff/ambef.toml` ended SIGNOFF OPEN and `signoff run signoff/ota.toml`
SIGNOFF PASS. The modulator benches and every OTA row simulate the drawn OTA
and bias from their extraction (fingers joined, see the design notes), and
every other block as its schematic; the command labels a row "on the
schematic" when any block of its run is a schematic.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| dc_half | at most 3% FS | 0.211% FS | ss, +0.5 FS | dc, OTA and bias extracted |
| ramp_track | at most 1% FS | 0.028% FS | tt | ramp, OTA and bias extracted |
| mismatch_swing | at most 1 | 0.494 | ss, sample 1 of 6 | mismatch, OTA and bias extracted |
| mismatch_mean | at most 4% FS | 2.053% FS | ss, sample 1 of 6 | mismatch, OTA and bias extracted |
| power | at most 300 uW | 288.2 uW | tt, 1.8 V | power, OTA and bias extracted |
| ota_settling | at most 170 ns | 164.1 ns | ss, 0 C | settling, OTA extracted |
| hold_settling (own row) | at most 150 ns | 143.6 ns | ss, 0 C | settling, OTA extracted |
| ota_gain | at least 66 dB | 85.56 dB | ss, 70 C | ota_ac, OTA extracted |
| ota_pm | at least 55 deg | 64.2 deg | ff, 0 C | ota_ac, OTA extracted |
| ota_cm_pm | at least 55 deg | 89.7 deg | ff, 70 C | ota_ac, OTA extracted |
| ota_drawn_gain (signoff/ota.toml) | at least 66 dB | 85.56 dB | ss, 70 C | ota_ac, Magic's extraction as written |
| bias_startup | at most 10 us | 0 us | every corner, 0 and 70 C | startup, bias and OTA extracted |
| thermal_inband (own row, estimate from .noise) | at most 5.0e-9 V^2 | 1.15e-8 V^2 | ff, 70 C | ota_ac, OTA extracted; missed, pending |
| ota_gain_aim (own row) | at least 86 dB | 85.56 dB | ss, 70 C | ota_ac, OTA extracted; missed, pending |
| ota_swing (own row) | at least 1.0 V | 0.83 V | ss, 70 C | ota_swing, OTA extracted; missed, pending |
| ota_swing_low_supply (own row) | at least 1.0 V | 0.77 V | ff, 1.62 V, 70 C | ota_swing, OTA extracted; missed, pending |
| model rows | | not built yet | | pending |
| decimator_bench, decimator_coverage | | not run, the model is not built yet | | pending |
| decimator_reset, flow_route, flow_setup, flow_hold | | not in this CI run | | see doc/decimator.rst |

The OTA figures of the drawn configuration at ss, 1.62 V are 86.72 and
85.56 dB of hold DC gain, 77.0 and 78.4 deg of phase margin and 1.14 and
1.22 mS at 0 and 70 C (extracted). The OTA draws 128.5 uA at tt, 0 C and
160.6 uA at tt, 70 C, and the bias 9.3 and 10.7 uA (`startup --corner tt`).

## Setting up

On a fresh machine of this kind (ngspice 45, the sky130A PDK in `$PDK_ROOT`
and `signoff` on the PATH):

```
make sim    # modulator at typical on a +0.5 FS DC input; prints mean_fs
make test   # the tests, signoff run on each configuration, then signoff/pending
```

`make test` is what `.ci/run` calls, after installing `make`, numpy and
pytest.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | vcm + u*0.3 V and vcm - u*0.3 V for an input of u FS; driven from 1 kohm per side in the benches |
| vrefp, vrefn | input | vcm + 0.3 V and vcm - 0.3 V, full scale 0.6 V differential; 100 ohm in the benches |
| vcm | input | vdd/2; 100 ohm in the benches |
| phi1, phi2 | input | non-overlapping clock phases, 2.56 MHz, 188.3 ns high, 5 ns gaps, 1 ns edges; 50 ohm in the benches |
| rst_n | input | active low, asynchronous assertion, released into the clock inside the block |
| bit_out | output | 1 for +FS; changes after phi1 rises; bench load 20 fF |

## Timing and reset

A cycle is the gap, phi2 (compute) and the gap and phi1 (hold). In the gap
before phi2 the OTA outputs are shorted, the ring of three advances and the
chop state toggles. In phi2 of cycle n the OTA computes s[n] into Cf(n) while
Cu, Cb and Cf(n-2) inject, and Cr joins once the comparator has decided. The
comparator network shares charge at phi2 rising and the comparator is strobed
3.1 ns later at tt (5.9 ns at ss, 2.0 ns at ff); the DAC switches close
4.9 ns after phi2 rises at tt (8.9 ns at ss, 3.4 ns at ff). These delays come
from the clock generator's own bench (`signoff sim benches/blocks/logic.toml
clk` at each corner, schematic). In phi1
the OTA holds s[n]; Cb and the comparator network sample it and the input,
and Cr and Cf(n-2) reset to vcm.

While rst_n is low every feedback capacitor is held at vcm on both plates,
which also holds the summing nodes and outputs at vcm. rst_n is sampled at the
end of each phi1 inside the clock generator, and the phi2 that follows the
first phi1 to end with rst_n high is cycle 0 (chop +1). The first decision is latched in that
phi2 and appears on bit_out at the next phi1 rising edge. The benches ramp the
supply from 0 in 1 us with the references and vcm ramping with it, hold rst_n
low for 2 us more, and count bits from cycle 0, which they find from the first
injection by Cf1 after reset.

## Blocks

| Block | Content | MOS |
|---|---|---|
| ambef_bias | constant-gm reference, lvt 1:4 pair in weak inversion, res_high_po, start-up | 8 |
| ambef_ota | recycling folded cascode, lvt input pair at vcm, 1:2 crossed mirrors, SC common-mode feedback; drawn (layout/ambef_ota.py, 6218 um2) | 42 |
| ambef_tgate | nfet_01v8_lvt with pfet_01v8, l = 0.15, four fingers, sized per instance | 2 |
| ambef_errnet | Cu, Cr, Cb and three Cf a side in 0.749 pF cap_mim_m3_1 units (44 units), DAC switches, output short; Cf and Cb switches 24 um (414 to 431 ohm at vcm, ss, 1.62 V, 0 C), Cu and Cr compute switches 8 um, sampling and reset switches 3 um | 118 |
| ambef_cmpnet | passive copy of the summing network, 48 fF units | 40 |
| ambef_comparator | StrongARM with SR latch | 24 |
| ambef_clkgen | phase buffers, gap pulse, late DAC phase, two-bit ring of three, chop, reset synchroniser, switch drivers | 252 |
| ambef_modulator | top level | 484 |

The clock generator is over its planned 200 MOS, because the 44 switch-control
nets alone need 88 MOS of final stages. The OTA layout is drawn by a
klayout.db script (`make layout` writes build/gds/ambef_ota.gds) and judged by
`signoff/ota.toml`. The modulator's benches simulate its extraction, and every
other block as its schematic.

![OTA and bias layout](doc/ota_layout.png)

## Simulation cost

The modulator has 484 MOS in its schematics; with the drawn OTA and bias it
simulates 540 devices (Magic writes 210 for the two drawn cells, 56 once
their fingers are joined). A run of 60 us (143 counted cycles after the
supply ramp and reset) takes about 240 time points a cycle with gear
integration, most of them within a few ns of the clock edges. In the CI run
above the six dc runs took 11.2 to 12.4 minutes each, the six mismatch runs
13.9 to 14.5 minutes and the ramp 16.6 minutes, against their benches' 30,
30 and 40 minutes; an 8 us cut of such a run took 1.6 times its CPU time alone
with four other runs beside it (design notes). `make test` runs the tests, the OTA's
configuration and the modulator's at once, and the modulator's 14 long
transients run seven at a time; its own part took 1611 s of the run.

## Not built yet

The real-number model and its rows and the model fault are listed in
`signoff/pending`, which CI prints, together with the figures of this build
that miss the project's own rows or the plan. The sinc3 decimator, its bench
around the model, its reset test and its OpenROAD flow are described in
`doc/decimator.rst` with their figures from `signoff sim`; its bench waits for
the model. The design review's table is in
`doc/design_review.rst`, the failures met during design in `doc/notes.rst`,
the thermal noise estimate in `doc/noise.rst` and the crossings of the ranges
in `doc/crossings.rst`.
