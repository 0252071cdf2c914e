AMBEF datasheet
===============

AMBEF is a fully differential, second-order error-feedback delta-sigma
modulator core on SKY130 1.8 V devices, with a sinc3 decimator by 128. It
serves the biopotential and PPG front end of a wearable sensor chip and
converts a 10 kHz band at fs = 2.56 MHz (OSR 128) from a 1.62 to 1.98 V
supply over 0 to 70 C.

The loop has no integrator. In every cycle the OTA computes the quantization
error afresh and holds it on one of three rotating feedback capacitors, and
the held errors of the last two cycles are fed back as 2e[n-1] - e[n-2]. With
the input u and the bit v = +-1 in units of full scale (FS, 0.6 V
differential), k = Cu/Cf = 1/4 and the chop c[n] = (-1)^n, the held error
s[n] = c[n] k q[n] follows

.. code-block:: text

   s[n] = c[n] k (u[n] - v[n]) - 2 s[n-1] - s[n-2]
   w[n] = u[n] - c[n] (2 s[n-1] + s[n-2]) / k,   v[n] = sign(w[n])

so that V(z) = U(z) - (1 - z^-1)^2 Q(z), with STF = 1 and NTF = (1 - z^-1)^2.
The input and DAC charges alternate in polarity every cycle, which moves every
constant error of the OTA and its switches to fs/2, where the decimator has a
null. No integrator gain hides a coefficient error, so the OTA's gain, its
settling and the capacitor ratios leak quantization noise into the band
unshaped. Those leaks and the thermal noise set the limits of this design.

.. image:: model_spectrum.png

Performance
-----------

Every figure in this table is from one clean-clone run of ``.ci/run`` on commit
b35c735 (``signoff run signoff/ambef.toml``, SIGNOFF OPEN); the run of 12011b6,
named below for the model, noise and curves, read the same figures but flow_hold
(0.208 ns, before the SDC's earliest arrival of bit_in went to 0 ns). Corners
are tt (1.8 V, 27 C), ss (1.62 V, 0 C, resistors and capacitors high) and ff
(1.98 V, 70 C, low), with the temperature or supply named where a row runs at
both ends. Rows marked missed are listed in ``signoff/pending`` with their
cause. The modulator's transistor runs simulate the drawn OTA and bias from
their extraction and every other block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 34 14 14 11 13

   * - Row
     - Figure
     - Limit
     - Worst
     - Where
     - Source
   * - dc_half
     - transistors, every corner: weighted mean error at +-0.5 FS DC
     - at most 3% FS
     - 0.087% FS
     - ff, +0.5 FS
     - schematic, OTA and bias extracted
   * - ramp_track
     - transistors, typical: ramp of -0.7 to +0.7 FS, error of the weighted means
     - at most 1% FS
     - 0.040% FS
     - tt
     - schematic, OTA and bias extracted
   * - mismatch_swing
     - transistors, ss, 1.62 V, 0 C, 6 samples: largest held error over its OTA's linear swing at 0.7 FS
     - at most 1
     - 0.489
     - ss, sample 3
     - schematic, OTA and bias extracted
   * - mismatch_mean
     - as mismatch_swing: weighted mean error
     - at most 4% FS
     - 0.068% FS
     - ss, sample 2
     - schematic, OTA and bias extracted
   * - power
     - transistors, typical, 1.8 V: total power with clock buffers and references
     - at most 300 uW
     - 298.5 uW
     - tt
     - schematic, OTA and bias extracted
   * - ota_settling
     - OTA in its error-path load: settling to 0.05% of a 0.95 V step
     - at most 170 ns
     - 137.7 ns
     - ss, 0 C
     - OTA extracted
   * - ota_gain
     - OTA, hold configuration: DC gain
     - at least 66 dB
     - 86.17 dB
     - ss, 70 C
     - OTA extracted
   * - ota_pm
     - OTA, hold configuration: phase margin
     - at least 55 deg
     - 57.9 deg
     - ff, 0 C
     - OTA extracted
   * - ota_cm_pm
     - OTA, hold configuration: common-mode loop phase margin
     - at least 55 deg
     - 90.0 deg
     - ff, 70 C
     - OTA extracted
   * - bias_startup
     - bias from a 100 us supply ramp: tail current within 2%
     - at most 10 us
     - 0 us
     - every corner
     - bias and OTA extracted
   * - model_sndr
     - model, 3 samples a corner: peak SNDR in 10 kHz
     - at least 70 dB
     - 70.09 dB
     - ff, sample 2
     - model
   * - model_sndr_stretch
     - as model_sndr, stretch goal
     - at least 76 dB
     - 70.09 dB (missed)
     - ff, sample 2
     - model
   * - model_agreement
     - model against transistors at 0.7 and -0.3 FS DC: difference of the weighted means
     - at most 1% FS
     - 0.058% FS
     - tt, -0.3 FS
     - model and schematic
   * - decimator_bench
     - decimator around the model: words that differ from the reference
     - 0
     - 0
     - 
     - Icarus
   * - decimator_coverage
     - decimator bench: words compared
     - at least 64
     - 100
     - 
     - Icarus
   * - decimator_reset
     - reset test: output bits unknown after reset
     - 0
     - 0
     - 
     - Icarus
   * - flow_route
     - decimator through ORFS on sky130hd: routing violations
     - 0
     - 0
     - 
     - routed
   * - flow_setup
     - routed decimator: worst setup slack, slow and fast, 5% derate
     - at least 0 ns
     - 327.04 ns
     - slow
     - routed
   * - flow_hold
     - routed decimator: worst hold slack, slow and fast, 5% derate
     - at least 0 ns
     - 0.146 ns
     - fast
     - routed
   * - thermal_inband
     - own row: in-band thermal noise, estimate from .noise
     - at most 5.0e-9 V^2
     - 1.07e-8 V^2 (missed)
     - ff, 70 C
     - OTA extracted
   * - hold_settling
     - own row: hold settling to 0.05% with the empty Cb joining
     - at most 150 ns
     - 140.4 ns
     - ss, 0 C
     - OTA extracted
   * - switch_ron
     - own row: output-side gate of the Cf and Cb plates, largest on-resistance over vcm +- 0.55 V
     - at most 500 ohm
     - 369.5 ohm
     - ss, 0 C
     - schematic
   * - loop_residual
     - own row: transistors, rms residual of the held errors against the loop equation at +-0.5 FS DC
     - at most 800 uV
     - 243.9 uV
     - tt, +0.5 FS
     - schematic, OTA and bias extracted
   * - ota_gain_aim
     - own row: hold DC gain, the loop's leakage budget
     - at least 86 dB
     - 86.17 dB
     - ss, 70 C
     - OTA extracted
   * - ota_swing
     - own row: linear swing (incremental gain of 66 dB or more)
     - at least 1.0 V
     - 0.98 V (missed)
     - ss, 70 C
     - OTA extracted
   * - ota_swing_low_supply
     - own row: as ota_swing, fast devices at 1.62 V, 70 C
     - at least 1.0 V
     - 0.91 V (missed)
     - ff, 70 C
     - OTA extracted
   * - ota_settling_mismatch
     - own row: as ota_settling, with the kit's mismatch, 6 samples, 0 and 70 C
     - at most 170 ns
     - 158.2 ns
     - ss, 0 C, sample 1
     - OTA extracted
   * - output_cm
     - own row: transistors, outputs' common mode off vcm at the end of each hold, +-0.5 FS DC
     - at most 15 mV
     - 52.5 mV (missed)
     - ss, +0.5 FS
     - schematic, OTA and bias extracted

The model's peak SNDR is the best of a sweep of ten sine amplitudes from 0.1
to 1.0 FS, each 2^15 samples long with a Hann window. Its parameters come
from block simulations at the same corner and mismatch sample (see Model).

.. image:: model_sndr.png

Sine through the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sine CORNER=...`` (outside CI) runs the transistor modulator (every
block from its schematic, the OTA and bias from their extraction, no device
noise) on a 0.6 FS sine in bin 5 of 4096 counted cycles (3.125 kHz), and the
model at the same corner without mismatch or noise on the same stimulus; SNDR
in 10 kHz (16 bins, OSR 128) with a Hann window. Runs of commit 1138ff3:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Transistors
     - Model
     - Ideal loop
     - Harmonics, 2nd and 3rd
   * - tt
     - 82.86 dB
     - 86.64 dB
     - 84.93 dB
     - -87.1 and -88.9 dBc
   * - ss
     - 85.04 dB
     - 89.12 dB
     - 84.93 dB
     - -95.6 and -88.2 dBc
   * - ff
     - 85.55 dB
     - 85.04 dB
     - 84.93 dB
     - -96.0 and -89.9 dBc

The transistors stay within 2.1 dB of the ideal loop at every corner. The model
reads up to 4.1 dB over them (ss), because it carries no harmonic of the input
path; the design notes give the earlier builds.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - input
     - vcm + u*0.3 V and vcm - u*0.3 V for an input of u FS; the benches
       drive them from 1 kohm per side
   * - vrefp, vrefn
     - input
     - vcm + 0.3 V and vcm - 0.3 V (full scale 0.6 V differential), from
       100 ohm in the benches
   * - vcm
     - input
     - vdd/2, from 100 ohm in the benches
   * - phi1, phi2
     - input
     - non-overlapping clock phases, 2.56 MHz, 188.3 ns high, 5 ns gaps,
       1 ns edges, from 50 ohm in the benches
   * - rst_n
     - input
     - active low, asserted asynchronously, released into the clock inside
       the block
   * - bit_out
     - output
     - v[n], 1 for +FS; follows the comparator's latch as soon as phi1
       rises, so a receiver times it from 0 ns after phi1; 20 fF of load in
       the benches

The decimator's ports (phi1, rst_n, bit_in, word[23:0], word_valid) are
given in the decimator's own document (doc/decimator.rst).

Timing
------

A cycle is the gap, phi2 (compute) and the gap and phi1 (hold), 390.625 ns in
all. In the gap before phi2 the OTA outputs are shorted, the ring of three
advances and the chop toggles. In phi2 of cycle n the OTA computes s[n] into
Cf(n) while Cu, Cb and Cf(n-2) inject, and Cr joins once the comparator has
decided. In phi1 the OTA holds s[n], Cb and the comparator network sample it
and the next input, and Cr and Cf(n-2) reset to vcm. Cb's two bottom plates
are joined to each other in phi1, with weak pins to vcm, so that the outputs'
common-mode drift drives no current through the output-side switches while
Cb samples. bit_out changes after phi1 rises.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Delay after phi2 rises
     - tt
     - ss
     - ff
   * - comparator strobe (the comparator network shares at phi2 rising)
     - 3.1 ns
     - 5.9 ns
     - 2.0 ns
   * - DAC switches close
     - 4.9 ns
     - 8.9 ns
     - 3.4 ns

The delays come from the clock generator's own bench (``signoff sim
benches/blocks/logic.toml clk`` at each corner, schematic).

Reset and power-up
------------------

While rst_n is low every feedback capacitor is held at vcm on both plates,
which also holds the summing nodes and outputs at vcm. rst_n is sampled at
the end of each phi1 inside the clock generator, and the phi2 that follows
the first phi1 to end with rst_n high is cycle 0 (chop +1). The first
decision appears on bit_out at the next phi1 rising edge. The bias is a
constant-gm reference with its own start-up circuit, which settles within
10 us of a 100 us supply ramp (row bias_startup). The benches ramp the
supply from 0 in 1 us with the references and vcm and hold rst_n low for
2 us more.

The decimator's rst_n asserts asynchronously and is released through two
flip-flops in the phi1 domain. The bit at the third rising edge after the
release is its first, and its third word is the first whose 382-tap window
is full.

Noise budget
------------

The in-band noise at a 0.7 FS sine (0.0882 V^2 of signal, differential and
referred to the input) is budgeted at the fast corner, where the capacitors
are low and the die is at 70 C. The thermal terms are the estimate from
``.noise`` of the OTA's two configurations (doc/noise.rst, bench ota_ac), the
leakage is what the model without thermal noise adds over the ideal loop,
and the quantization noise is the ideal loop's own. The model figures are
from ``doc/budget.py`` on the model bench's folders of the same CI run, which
simulates each sample's parameters again without thermal noise.

.. list-table::
   :header-rows: 1
   :widths: 40 18 22 20

   * - Term (V^2 in 10 kHz)
     - Plan, ff
     - Measured, ff, 70 C
     - Source
   * - OTA in compute, frozen on Cf(n)
     -
     - 7.34e-9
     - .noise
   * - OTA and Cb switches in hold, at gain 2
     -
     - 2.75e-9
     - .noise
   * - Cu and Cr sampling
     -
     - 0.21e-9
     - kT/C
   * - Cf reset
     -
     - 0.42e-9
     - kT/C
   * - thermal in all
     - 4.9e-9
     - 10.7e-9
     - thermal_inband
   * - leakage (the fitted loop, settling, offset)
     - 2.4e-9
     - -0.29e-9 to 0.15e-9
     - model, 3 samples
   * - quantization (ideal loop)
     - 0.2e-9
     - 0.46e-9
     - model
   * - total
     - 7.5e-9 (70.7 dB)
     - 8.0e-9 to 13.6e-9 (70.1 to 72.3 dB peak)
     - model, 3 samples

The model figures are from the CI run of 12011b6. The thermal estimate is 2.2
times the plan's, because the OTA's noise factor against its input pair alone
is 3.4 to 3.9 (ota_ac) where the plan assumed 1.2. The model draws it as
seeded samples a cycle, and the draw of sample 2 puts 1.26 to 1.39 times the
estimate into the band at every corner (13.4e-9 V^2 at ff), against 0.65 to
0.76 times for samples 1 and 3: the total above is the model as run, and
sample 2 sets ff at 70.1 dB. A negative leakage is a sample whose loop
without thermal noise reads less noise than the ideal loop at that amplitude.
At ss the total is 4.8e-9 to 9.7e-9 V^2 and the peak 70.5 to 73.4 dB, at tt
5.8e-9 to 10.4e-9 V^2 and 71.2 to 73.8 dB. The loop fit of each sample's
transistor modulator reads NTF(1) of -0.6e-4 to +4.8e-4 at every corner and
sample, and the compute residual at 0.95 V is at most 1.7e-4, so the
leakage of the loop's coefficients is small beside the thermal noise. Before
the OTA was widened (CI run of 827aca5), ss sample 1 settled late (compute
and hold residuals of 4.2e-3 and 5.1e-3 at 0.95 V) and read 68.2 dB.

What the kit forced
-------------------

At 70 C the OTA's linear swing, where its hold gain stays at 66 dB or more,
is 0.98 V differential at ss and 0.91 V with fast devices at 1.62 V
(ota_swing, same CI run). The held error at a 0.7 FS sine reaches 0.88 V with
k = 1/4, so k cannot be larger. Every error that the OTA adds to s[n] reaches
the input divided by k, so its thermal noise counts 16 times, and only
capacitance and transconductance bring it down: Cf is 3.2 pF (four 0.81 pF
cap_mim_m3_1 units), and the OTA, which draws most of the modulator's
298.5 uW at tt, leaves nothing of the 300 uW allowed. The OTA's measured noise
factor of 3.4 to 3.9 against the pair alone (the plan assumed 1.2) is why the thermal estimate is
2.3 times the plan's, and there is no power left to buy it back: capacitors
a third larger, with a third more OTA current to settle them, read 375.9 uW
at tt, and a bias that holds the slow corner's time constant at every corner
would bring that to 299.3 uW and still leave ss sample 1 at 69.53 dB (model
and power benches on edited copies of the OTA before its widening, outside
CI; design notes, the model's peak SNDR at the fast and slow corners).

Part of that noise factor is the topology's and part is the kit's. The
recycling mirrors multiply the mirrored halves' noise, and the mirrored
halves, the mirrors and the sinks make about four fifths of the compute noise
(.noise at tt, 27 C, schematic). A folded cascode whose
branches carry a third of the pair's current removes the multiplication, but
at 1.62 V a source and its cascode share 0.31 V at the swing's edge, so the
sources work near gm/Id 10 and the noise factor stays above about 1.7 against
the pair alone, and 2.1 was measured (OTA design equations). That OTA also
loses nearly a third of the recycling OTA's transconductance at the same current,
which the slow corner's settling cannot spare within the power row, and 6 to
13 dB of hold gain, which the 1.62 V headroom leaves no room to cascode back
(design notes, fourth noise attempt).

The same headroom ties the slow corner's settling with mismatch to the swing.
A cascode bias that puts the mirror outputs 0.30 V under the supply, against
0.19 V, brought every mismatch sample at ss within 170 ns of compute settling
and took the swing at ss, 70 C from 0.83 to 0.62 V (settling and ota_swing
folders of the drawn OTA rerun with the one edit, outside CI; design notes,
slow settling among the slow corner's mismatch samples). What was built
instead widens every transistor of the OTA about 1.94 times at 1.08 times
the current, with the bias core at four times its area: the lower densities
give the outputs room and the larger areas less mismatch, so the compute
settling with mismatch is within 158.2 ns and the swing at ss, 70 C is
0.98 V, at 7952.1 um2 of OTA (design notes, wider OTA devices at the same
current, and error-network units of 0.81 pF).

Model
-----

The real-number model (model/ambef_model.sv) is the loop above with the
coefficients that the transistors show: each cycle it forms
c[n] (k_u u[n] - k v[n]) FS - a1 h[n-1] - a2 s[n-2], scaled by the ring's
feedback capacitor Cf(n) against the ring's mean (and a2 by Cf(n-2) against
Cf(n)), solves the OTA's static error on it, shortens it by the compute
residual and adds the compute noise; the hold residual and hold noise give the
sample h[n] that Cb and the comparator network take. The comparator decides on
the comparator network's copy of w plus its offset. Python (ambef/model.py)
runs it in Icarus and measures the spectrum, the SNDR and the sinc3-weighted
means. The model bench (``python3 -m ambef.blocks model``) takes every
parameter from a block simulation at the bench's corner and mismatch sample.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Parameter
     - Block simulation
     - Use in the model
   * - k, k_u, a1, a2 (the DAC, input, 2 s[n-1] and s[n-2] paths)
     - benches/model/loop.sp: the transistor modulator on a slow sweep from
       -0.8 to +0.8 FS, 48 cycles; least squares on the held errors with the
       chop taken off, 4 cycles skipped, with a held and a chopped offset
     - the loop's linear part; NTF(1) = 1 - a1 + a2
   * - Cu, Cr, Cb and each Cf, each side
     - benches/model/caps.sp: the error network's cap_mim_m3_1 instances
       read after the operating point, with the kit's mismatch
     - each Cf's deviation from the ring's mean; the loaded ratio of the
       static error
   * - summing-node parasitic
     - benches/ota_ac.sp: compute feedback factor (0.212 to 0.214)
     - the OTA's static error enters with (Ct/Cf)
   * - static error against output
     - benches/ota_swing.sp: the follower's input error over the ramp
       from -1.25 to +1.25 V, at 10 mV steps
     - s + (Ct/Cf) e(s) solved on the bracketing segment, less the
       straight line that the loop fit already holds
   * - compute residual against step
     - benches/settling.sp: computes of 0.1, 0.18, 0.3, 0.5, 0.7 and 0.95 V at
       both signs, settled value from the tail
     - s shortened by it, less its mean over the fitted held errors
   * - hold residual against amplitude
     - the same deck: the sample of the empty Cb at the end of each hold
     - h = s (1 - residual), less its mean over the fitted held errors
   * - comparator offset
     - benches/model/offset.sp: bisection of single decisions
     - added to w through the comparator network's attenuation of 13
   * - thermal noise
     - benches/ota_ac.sp: integrated .noise of the compute and hold
       configurations, with kT/C of Cu, Cr and the Cf reset
     - seeded Gaussian samples each cycle, an estimate from .noise

The loop fit holds what the capacitor ratios, the OTA's gain, its settling and
the switches' charge do to each path on the transistors, averaged over the
ring; what it leaves (155 uV rms a cycle at ss, 40 uV at tt and 45 uV at ff
without mismatch, terms in s[n-1]^2 and s[n-2]^2) the model does not carry.

Each block deck draws its own mismatch from the sample's seed, so the
model's OTA and capacitors are other instances than those of a transistor
run of the same seed. The comparator network's weights are taken as exact.

With ideal parameters the model gives a peak SNR of 71.7, 85.7 and 101.7 dB
at OSR 64, 128 and 256 on 65536 samples, against 74, 88 and 103 dB in the
DQEFM column of Table 6.1 of the thesis on multi-path and error-feedback
sigma-delta modulators (section 6.2), and an overload level of 0.90 FS
against the table's 0.8. The two lower OSRs and the overload level miss the
2 dB and 0.1 FS of the project's test and are listed. The ideal loop's
quantization error is not the uniform error of a linear model: its variance
is 0.55 at 0.5 FS and 0.84 at 0.7 FS against 1/3, and a linear model with a
uniform error gives the table's figures (73.2, 88.2 and 103.3 dB).

The agreement bench (``python3 -m ambef.blocks agreement``) runs the
transistor modulator and the model at the same corner and DC input, with the
same sinc3 weighting after 16 discarded bits, and prints the NTF(1) fitted on
the held errors of each side (printed, not gated). Figures from the CI run of
12011b6.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 12 16 14

   * - Corner, input
     - Transistors
     - Model
     - Difference
     - Bits differ from cycle
     - Loop error, transistors and model
     - NTF(1), transistors and model
   * - tt, +0.7 FS
     - 0.70050
     - 0.70081
     - 0.030% FS
     - 29
     - 0.097% and 0.048%
     - 1.9e-4 and 2.2e-4

   * - tt, -0.3 FS
     - -0.30074
     - -0.30016
     - 0.058% FS
     - 3
     - 0.036% and 0.023%
     - -0.2e-4 and 1.1e-4

   * - ss, +0.7 FS
     - 0.70023
     - 0.70058
     - 0.035% FS
     - 50
     - 0.005% and 0.041%
     - 2.1e-4 and 3.9e-4

   * - ss, -0.3 FS
     - -0.30001
     - -0.30011
     - 0.010% FS
     - 3
     - 0.004% and 0.019%
     - 1.0e-4 and 0.3e-4

The loop error is the sinc3-weighted mean of the held error's departure from
the ideal recursion, in FS.

Decimator
---------

The decimator ``ambef_sinc3`` (rtl/ambef_sinc3.sv) is a third-order
cascaded integrator-comb filter by 128, clocked by phi1, which turns the
bitstream into 24-bit two's complement words at 20 kS/s with a word_valid
strobe. A bit of 1 on every cycle gives +2^21. Its benches, reset test and
flow are described in doc/decimator.rst.

.. image:: decimator_step.png

In the CI run of b35c735 the decimator bench compared 100 words with no
failure, the reset test found no unknown output bit, and the routed decimator
had no routing violation, 327.04 ns of setup slack (slow corner) and 0.146 ns
of hold slack (fast corner, from bit_in to the first integrator with bit_in
taken at phi1 itself), each with a 5% derate.

Integration
-----------

The core expects the bench's conditions: inputs from no more than 1 kohm per
side, references and vcm from 100 ohm or less, and clock phases with 1 ns
edges. The drawn OTA and bias take 7952.1 and 4912.6 um2; the other blocks are
not drawn yet. bit_out drives 20 fF. The 24-bit words of the decimator
change on the phi1 edge that takes the last bit of each window, and the
strobe follows one edge later.

Curves
------

The plots are written by ``doc/plots.py`` (``make plots``) from the folders of
the clean-clone CI run of 12011b6: the model spectrum and SNDR against
amplitude from the model bench, the OTA's gain from ota_swing and the settling
waveform from the settling bench; the layout picture by ``make picture``.

.. image:: ota_gain.png

.. image:: settling.png

.. image:: ota_layout.png
