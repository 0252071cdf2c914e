Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand
calculation against the specification, with an ideal model of the loop's
difference equations. Nine findings (R1 to R9) were fixed in the plan. A second
reading of the plan and the specification gave four more cases (S1 to S4),
which were taken with the first transistor build. A review of that build
gave eight more (C0 to C7), taken with the OTA layout. A review of the drawn
build, which ran the transistor modulator on a sine outside CI, gave seven
more (D1 to D7): D1, D6 and D7 are taken with the error network's switches and
the model's loop fit below, and D2 to D5 (the OTA's noise factor, slow OTAs
among the slow corner's mismatch samples, the output common mode off vcm, and
mismatch_swing on a second OTA) now each have a row, a listed figure or, for
D5, a fix. The
plan's next OTA, a folded cascode whose branches carry a third of the pair's
current with a sink boost, was reviewed before it was built, with short
ngspice runs of a test OTA sized to the plan (behavioural bias, common-mode
feedback, boost and switches, no mismatch). That review gave six cases (E1 to
E6), and a run of the fourth noise attempt (design notes) confirmed E1 and
E2, so the folded cascode was not taken. A reading of the built circuit gave one
more (F1). The table keeps each case, its fix and
what now covers it. "Pending" means that the part or run is not built yet and
the case is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Output taken as d XOR c while the comparator already decides the
       logical w: the signal moves to fs/2 and a +0.5 FS input reads about 0.
     - breaks dc_half
     - ``bit_out = d``; the DAC polarity alone carries the chop
       (``dacp = late AND (chop XNOR d)``).
     - dc_half at +0.5 and -0.5 FS at every corner, ramp_track at typical.
   * - R2
     - PMOS input pair with summing nodes at 0.45 V, while every plate
       resets to vcm: the tail has about 0.16 V at ss, 0 C.
     - risks ota_gain, dc_half
     - nfet_01v8_lvt input pair at vcm; every plate resets to vcm;
       lvt/pfet transmission gates.
     - ota_ac and settling benches biased from vcm; dc_half and the
       mismatch rows at ss.
   * - R3
     - Compute settling: beta 0.21, 3 pF, gm 0.65 mS gives 0.05% in
       167 to 212 ns; steps of up to 1.75 V slew for about 80 ns.
     - breaks ota_settling
     - OTA outputs shorted in the gap before each compute (largest step
       0.95 V); gm of at least 0.77 mS at ss; recycling folded cascode.
     - settling bench, ss at 0 and 70 C (ota_settling).
   * - R4
     - Without the short, a settling residual leaks as 2 epsilon, about
       1e-3 at the limit, and the model falls to 68 to 69 dB.
     - breaks model_sndr
     - the output short of R3; residual budgeted at 2e-4.
     - the model takes the compute residual against step size from the
       settling deck (model_sndr, met in the CI run of 12011b6: at most
       1.7e-4 at 0.95 V over the nine runs).
   * - R5
     - Gain and settling errors of one sign were added in quadrature and
       the budget missed 7e-4 before mismatch.
     - risks model_sndr
     - NTF(1) budgeted linearly at 8e-4 with 1.5 sigma of Cb/Cf mismatch;
       86 dB gain aim; Cf = 3 pF (now 3.2 pF).
     - ota_ac gain at every corner; the model takes the static curve,
       the residuals and the capacitor draws at each corner and sample
       (model_sndr, met).
   * - R6
     - Thermal noise understated (alpha 8 against 8.5; ff not budgeted;
       the Cf charge returning under the chop and hold noise on Cb
       missing).
     - risks model_sndr
     - each Cf reset in its idle phi1; alpha about 11; Cf = 3 pF (now
       3.2 pF); budget closed at ff.
     - the model's .noise estimate at every corner (thermal_inband missed
       and pending; model_sndr met, ff sample 2 by 0.09 dB).
   * - R7
     - Power: a folded cascode slewing large steps needs 4 Id, and the
       total came to 355 to 406 uW.
     - breaks power
     - output short, recycling OTA, OTA at most 100 uA, total budget
       230 uW.
     - power bench at typical, 1.8 V.
   * - R8
     - Held error at 0.7 FS DC reaches 0.87 V for inputs of 0.69 to
       0.71 FS with comparator offset.
     - risks mismatch_swing
     - OTA linear swing of at least 1.0 V differential at ss, 1.62 V,
       0 C; comparator offset at most 6 mV at 3 sigma.
     - mismatch bench (swing_ratio, 6 samples); swing sweep in ota_ac.
   * - R9
     - CI time over the 30 minute aim with 18 full transistor runs.
     - costs margin
     - 6 mismatch samples, 2 us reset, points a cycle measured.
     - CI wall time recorded in the README.
   * - S1
     - The noise budget assumes gamma F = 1, while a recycling folded
       cascode with K = 3 has F of about 2.5 from the split pair and
       about 1.5 more from its mirrors, so gamma F is near 2.7 and the
       ff peak falls to about 68.6 dB.
     - risks model_sndr
     - The OTA's noise factor is measured by ota_ac (``noise_factor``)
       and goes into the model's alpha; capacitance, gm and power are
       closed again with it before the model is signed off.
     - ota_ac measures a noise factor of 3.4 to 3.9 (CI run of 12011b6),
       and the model takes the .noise figures as they are; model_sndr is
       met at 0.81 pF units and 298.5 uW (design notes).
   * - S2
     - Hold-phase settling onto the empty Cb (2.9 pC a side at
       ``|s|`` = 0.88 V) is in no budget or bench, and its residual enters
       the 2 s[n-1] path at gain 2.
     - risks model_sndr
     - settling bench also times the hold phase with Cb and the
       comparator network joining empty (``hold_settle_est_ns``); the
       model takes that residual as a function of s.
     - hold_settling (own row, met); the model takes the hold residual
       against ``|s|`` from the settling deck.
   * - S3
     - The OTA rows are judged on the schematic, while the specification
       binds settling, gain and phase margin to the extracted OTA.
     - breaks the binding OTA rows at release
     - a configuration of kind analog for the drawn OTA, running settling
       and ota_ac on its extraction, with DRC and LVS.
     - signoff/ota.toml (DRC, LVS and ota_drawn_gain on the drawn OTA);
       the modulator's benches and the OTA rows simulate its extraction.
   * - S4
     - The model uses one OTA gain, while the gain may fall by 20 dB
       within the used swing, so model_sndr can pass on a flat gain.
     - risks model_sndr
     - the model takes the OTA's static error against output voltage
       over the held swing, from the same sweep that gives the linear
       swing, at each corner and sample.
     - the model bench takes the static error from the ota_swing ramp at
       its corner and sample.
   * - C0
     - CI on a clean clone ended SIGNOFF FAIL after 55 minutes and 371 CPU
       minutes: the swing sweeps fell back to gmin stepping at every point,
       and the transients cost about 12 ms a point at 270 points a cycle.
     - breaks CI
     - the compute fixture of ``ota_ac`` on its own mid-rail source; clock
       generator of 252 MOS, modulator of 484; the drawn OTA and bias
       simulated with their fingers joined (189 and 21 devices to 47 and 9);
       KLU for the modulator transients; the linear swing read from a slow
       ramp in a transient instead of a dc sweep that needed gmin stepping
       at most points (in the mismatch bench, inside the modulator's own
       transient); device bypass and a looser truncation-error limit in the
       dc, ramp and power decks, the limit alone in the mismatch deck; the
       longest runs first on every core (design notes).
     - the CI run recorded in the README; the wall and CPU minutes stay
       listed (``ci_cpu_budget``) where they are over.
   * - C1
     - Compute noise of the recycling OTA 4.8 times the budget, about 67 dB
       at a 0.7 FS sine.
     - breaks model_sndr
     - recycling ratio 1:2 in place of 1:3, a larger tail; the estimate fell
       by about 30%, still over 5.0e-9 V^2 after three attempts (design
       notes).
     - ``thermal_inband`` at every corner and temperature end (pending).
   * - C2
     - Hold DC gain 79 to 82 dB against the 86 dB aim.
     - risks model_sndr
     - the smaller recycling ratio halves the cascode current; 84.4 to
       87.5 dB, no gain boosting.
     - ``ota_gain_aim`` at every corner and temperature end (pending).
   * - C3
     - Linear swing 0.96 V at ss, 0 C and 0.73 V at ss, 70 C.
     - risks mismatch_swing
     - 1.04 V at ss, 0 C and 0.83 to 0.85 V at ss, 70 C; not closed.
     - ``ota_swing`` and ``ota_swing_low_supply`` (pending).
   * - C4
     - mismatch_swing compares the held error of one OTA with the swing of a
       second instance whose mismatch draw is its own.
     - weakens mismatch_swing
     - tried on the modulator's own held samples, which read 70 to 72 dB
       against 80.7 dB at ss because the hold has not settled to a few uV;
       then taken as D5: the swing is read on the modulator's own OTA after
       the conversion.
     - ``mismatch_swing``.
   * - C5
     - Hold settling onto the empty Cb in no row.
     - risks model_sndr
     - settling post prints ``t_hold_settle_ns``.
     - ``hold_settling``, at most 150 ns at ss, 0 and 70 C.
   * - C6
     - The loop's residual on the transistors is not printed.
     - hides leakage
     - dc and mismatch posts print ``loop_error_pct`` and
       ``loop_residual_uv``, tested on synthetic records.
     - dc at every corner, mismatch at ss.
   * - C7
     - Clock generator of 384 MOS and 32 uW; every switch 24/24 um;
       a generated 10,800-line clock deck.
     - costs power and CI time
     - each switch sized for its own settling, pmos at the lvt bin where a
       terminal sits at vcm; 252 MOS and 12.6 uW at tt; a compact clock
       bench.
     - power row; clock bench (outside CI, 0 violations at tt, ss, ff).
   * - D1
     - Dead zone of the output-side switches at ss, 1.62 V, 0 C: the 24/24 um
       gate (lvt nmos, standard pmos) reads 2.2 to 5.1 kohm at 0.9 to 1.0 V,
       the Cb plate lags its output by up to 7.2 mV, and the loop residual
       at -0.5 FS is 2141 uV rms.
     - breaks loop_residual, risks model_sndr
     - every gate that passes an output-side voltage takes the lvt pmos at
       l = 0.35 (24/48 um on the Cf and Cb output plates, 2/4 um on the
       comparator network); the summing-side switch of each Cf opens first.
     - ``switch_ron`` (own row, at most 500 ohm over vcm +- 0.55 V at every
       corner and temperature end) and ``loop_residual`` (own row, at most
       800 uV at +-0.5 FS at every corner); the clock bench for the order.
   * - D2
     - The drawn recycling 1:2 OTA makes 3.6 to 4.3 times the noise of its
       input pair (thermal_inband 7.3e-9 to 1.15e-8 V^2), from its mirrors
       and sinks.
     - breaks thermal_inband, model_sndr at ff
     - a folded cascode with branches at a third of the pair's current and
       a sink boost (fourth attempt, design notes): the noise fell by about a
       quarter, but the gain fell to 74 to 80 dB, the swing to 0.63 to
       0.96 V, and compute settling at ss, 0 C took 177.5 ns at 8 uA more
       current; not taken.
     - ``ota_ac`` prints ``noise_factor`` at every corner and temperature
       end; thermal_inband listed with its attempts; model_sndr met after
       the widening and the 0.81 pF units (design notes).
   * - D3
     - Slow OTAs among the slow corner's mismatch samples: compute residuals
       of 4.3e-3 at 0.95 V for sample 1 at ss, and the model's peak SNDR
       58.9 dB there.
     - breaks model_sndr at ss
     - cause found in the bias chain's mismatch, which raises vbpc and
       takes the mirror outputs' headroom; a high-vt vbpc diode, longer
       diodes and a cascode bias that tracks the cascodes were tried and not
       taken (the last settles every sample within 170 ns at 0.62 V of swing
       at ss, 70 C); the sample's bias current, 25% low, sets most of the
       delay (design notes). Fixed by widening every OTA transistor about
       1.8 times at the same currents and drawing the bias core at four
       times its area (155.5 ns at worst in the CI run of ba9ed40), then
       1.94 times at 1.08 times the current for 0.81 pF units: 158.2 ns at
       worst, and the model's peak SNDR at ss 70.5 to 73.4 dB (CI run of
       12011b6; design notes, wider OTA devices at the same current).
     - ``ota_settling_mismatch`` (own row, settling bench at ss with six
       mismatch samples at 0 and 70 C, at most 170 ns), met.
   * - D4
     - Output common mode off vcm at the end of the hold (50 mV under it at
       ss, 1.62 V, 0 C in a dc run at -0.5 FS).
     - moves the swing and the switches' working point
     - the feedback switches' clock wiring moved off cmref and cmc in the
       layout (55.3 to 27.0 mV at tt, +0.5 FS); the circuit's own share, 2 to
       33 mV on the schematic, remains, and a replica bias was tried and not
       taken (design notes). The widened OTA reads 24.8 to 52.5 mV (CI run
       of 12011b6), against 12.4 to 44.9 mV before.
     - ``output_cm`` (own row, dc bench, at most 15 mV at +-0.5 FS at every
       corner).
   * - D5
     - The mismatch bench reads the linear swing on a second OTA of the same
       corner and seed, whose mismatch draw is its own.
     - weakens mismatch_swing
     - the bench reads the swing on the modulator's own OTA after the
       conversion, in the same transient, with the clocks parked in the hold
       and a unity loop on the OTA's inputs and cmc (design notes).
     - ``mismatch_swing`` (six samples at ss, 1.62 V, 0 C).
   * - D6
     - The model does not carry what the transistors do: the agreement bench
       compares DC means only, and the model reads 62.4 to 71.4 dB at ss
       while the transistor loop leaks far more.
     - weakens model_sndr
     - the model bench fits k, the input's k, a1 and a2 to the transistor
       loop at its corner and sample (benches/model/loop.sp), and the model
       takes them; the agreement bench prints the NTF(1) of both sides; a
       make target (``make sine``) runs the transistor sine and the model on
       the same stimulus, outside CI.
     - model bench (``loop_k``, ``loop_a1``, ``loop_a2``, ``ntf1`` printed);
       agreement bench (``ntf1``, ``model_ntf1`` printed, not gated); the
       sine target's figures in the datasheet.
   * - D7
     - A leak at ss that the switches alone do not close: with lvt gates the
       loop fit reads NTF(1) = -1.0e-3 at ss (the 2 s[n-1] path 0.06%
       strong) and the model on the sine 71.5 dB against 84.9 dB ideal.
     - breaks the sine at ss, weakens model_sndr
     - cause: the outputs' common mode still drifts at the end of the hold,
       and through Cb plates held at vcm it drove a current through the
       output-side switches, whose resistance differs between the high and
       the low output; Cb's bottom plates are now joined to each other, with
       weak pins to vcm. With that the sine at ss read 78.2 dB, set by a third
       harmonic from the input switches, whose resistance steered Cu's
       bottom-plate charge with the input; they are now 16/16 um (design
       notes).
     - loop fit at every corner and sample in the model bench; the sine
       target's transistor figures at tt, ss and ff in the datasheet.
   * - E1
     - Gain and swing of the folded cascode at 1.62 V: 71.6 dB at ss, 0 C and
       67.4 dB at ff, 70 C with sources and sinks at l = 4, 60.1 and 54.3 dB
       at a held 0.88 V, and a 66 dB swing of +-0.81 V and +-0.73 V even at
       l = 8 and 2.
     - blocking
     - gain boosting of 23 to 29 dB at the swing edge, which no budget covers;
       the folded cascode was not taken.
     - fourth noise attempt (74.2 to 79.4 dB, 0.63 to 0.96 V).
   * - E2
     - Noise factor of the folded cascode 2.3 to 2.5 rather than 1.8: the
       sinks add 0.52 of the pair's noise with 0.16 of its gm, and the lvt
       pair reaches only gm/Id 17.8 at ff, 70 C.
     - major
     - budget F at 2.5; 70 dB at ff then needs 4 to 11% more capacitance and
       current, and the 5.0e-9 V^2 row 37 to 47% more.
     - fourth noise attempt (F from the noise shares 2.10 at tt, 27 C);
       thermal_inband listed.
   * - E3
     - Power: the folded cascode's pair needs 43 to 48 uA a side at tt for
       0.81 to 0.9 mS, so its core alone takes 206 to 230 uW, and 282 to
       315 uW once scaled for the 5.0e-9 V^2 row.
     - major
     - none within 300 uW; the thermal row stays listed with this
       analysis.
     - thermal_inband listed.
   * - E4
     - Phase margin of the hold configuration with Cb detached, a state of
       the gaps. Cb's output-side switches and the comparator network's
       sampling switches (insp, insn) all join with p1, so in the gap after
       phi2 Cf(n) alone is in feedback, with about 0.1 pF of wiring and off
       switches on each output. The widened OTA fails 55 deg in that state at
       every corner, with a margin near zero at ss, 0 C.
     - major
     - not made; the outputs stay within a few mV until Cb joins, and the
       settled hold with Cb and the comparator network keeps its 55 deg.
     - listed (``ota_pm_light_load``); no bench yet.
   * - E5
     - A boost that gives the falling side the pair's current lowers the
       common mode (38 mV, and 147 mV at twice the boost, with the falling
       output at 0.215 V in compute).
     - minor
     - cap the boost at the branch current; the folded cascode was not
       taken.
     - none (the boost is not built).
   * - E6
     - The hold recharges Cb with 2.64 pC a side at \|s\| = 0.88 V (2.94 pC
       with caps high), not 2.4 pC.
     - minor
     - none needed, since no sizing used that figure.
     - the settling bench's hold case at 0.88 V (``t_hold_settle_ns``,
       ``hold_residual``).
   * - F1
     - The SDC gave bit_in 1 ns earliest arrival; bit_out follows phi1 by
       0.31 ns at ff (run outside the repository). E4's figures were of the
       first sizing with the comparator network's load.
     - minor
     - arrival 0 ns; E4 restated.
     - flow_hold; ``ota_pm_light_load``.
