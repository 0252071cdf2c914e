Crossings of the ranges
=======================

The sign-off corners hold process, supply and temperature together (slow at
1.62 V and 0 C, fast at 1.98 V and 70 C). The crossings below take them apart,
and each block's shortest bench is run once at each of them, outside CI. The
configuration is ``benches/crossings/crossings.toml`` and the run is
``make -j2 crossings``, which keeps two simulations at a time, writes one log
a run to ``build/crossings/`` and repeats a run only once its log is removed.
The rows in the configuration carry the limits of the sign-off rows and of the
comparator's own decision row, applied at every crossing.

=================== ======= ====== ====== =========== ===================================================
Crossing            Process Supply Temp.  Res and cap Reason
=================== ======= ====== ====== =========== ===================================================
ss_cold             ss      1.62 V 0 C    high        slow and cold
ss_hot              ss      1.62 V 70 C   high        slow and hot
ff_hot_low          ff      1.62 V 70 C   low         fast and hot at low supply
ff_cold_high        ff      1.98 V 0 C    low         fast and cold at high supply
ss_passives_low     ss      1.62 V 70 C   low         low resistors raise the bias current against slow
                                                      devices, so the output headroom is least, hot and at
                                                      the lowest supply
ff_passives_high    ff      1.62 V 0 C    high        high resistors and cold give the least bias current,
                                                      into the largest capacitors
=================== ======= ====== ====== =========== ===================================================

Results
-------

All figures are from the schematic (junction areas and estimated wire loads;
the crossings configuration has no layout keys), from one run of ``make -j3
crossings`` on commit c2f8397, whose cells are those of the sign-off build.
"Met" and "missed" are the verdicts that the command printed against a row's
limit. Where a figure has no row there, the verdict names the plan's budget or
the project's own row of the same name in the modulator configuration.
Since that run the swing bench reads a slow ramp instead of a dc sweep (at
ss one 10 mV step lower, see the design notes) and the OTA's switches are
written out as transistors (the same devices); the crossings were not run
again after either change. The switch rows are from a later run,
``make -j2 crossings CROSSING_BENCHES="switch dc"`` on commit f90e304, and the
dc rows from the same command on commit 1138ff3, with the output-side gates of
lvt pmos, Cb's bottom plates joined and the input switches at 16/16 um (design
notes; no switch row reads what changed after f90e304);
the other benches were not run again on it, and their blocks (bias, OTA,
comparator, comparator network, clock generator) are those of c2f8397 except
the clock generator's feedback-cap phases (fx) and input-phase inverters and the
comparator network's output-side gates, whose own benches ran at tt, ss and ff only.

================ ========= ================ =================================================== =========================
Block            Bench     Crossing         Figure                                              Verdict
================ ========= ================ =================================================== =========================
bias             startup   every crossing   settle_us 0 (settled within the ramp)               met
bias             startup   ss_cold          OTA 104.9 uA, bias 7.5 uA                           within plan
bias             startup   ss_hot           OTA 133.6 uA, bias 8.8 uA                           OTA over plan (100 uA)
bias             startup   ff_hot_low       OTA 172.1 uA, bias 11.8 uA                          over plan (100 and 10 uA)
bias             startup   ff_cold_high     OTA 158.1 uA, bias 11.6 uA                          over plan (100 and 10 uA)
bias             startup   ss_passives_low  OTA 181.0 uA, bias 11.9 uA                          over plan (100 and 10 uA)
bias             startup   ff_passives_high OTA 98.6 uA, bias 7.5 uA                            within plan
OTA              ota_ac    ss_cold          gain 86.4 dB, PM 79.3 deg, CM PM 92.0 deg           met
OTA              ota_ac    ss_hot           gain 85.4 dB, PM 80.7 deg, CM PM 91.7 deg           met (gain aim 86 dB missed)
OTA              ota_ac    ff_hot_low       gain 84.4 dB, PM 71.3 deg, CM PM 90.9 deg           met (gain aim missed)
OTA              ota_ac    ff_cold_high     gain 87.5 dB, PM 65.8 deg, CM PM 90.0 deg           met
OTA              ota_ac    ss_passives_low  gain 85.2 dB, PM 80.5 deg, CM PM 92.0 deg           met (gain aim missed)
OTA              ota_ac    ff_passives_high gain 85.7 dB, PM 69.7 deg, CM PM 91.4 deg           met (gain aim missed)
OTA              ota_ac    ss_cold          thermal_inband_v2 7.6e-9 V^2                        over own row (5.0e-9)
OTA              ota_ac    ss_hot           thermal_inband_v2 1.09e-8 V^2                       over own row
OTA              ota_ac    ff_hot_low       thermal_inband_v2 1.19e-8 V^2                       over own row
OTA              ota_ac    ff_cold_high     thermal_inband_v2 8.3e-9 V^2                        over own row
OTA              ota_ac    ss_passives_low  thermal_inband_v2 1.38e-8 V^2                       over own row
OTA              ota_ac    ff_passives_high thermal_inband_v2 6.6e-9 V^2                        over own row
OTA              ota_swing ss_cold          swing 1.05 V                                        within own row (1.0 V)
OTA              ota_swing ss_hot           swing 0.83 V                                        under own row
OTA              ota_swing ff_hot_low       swing 0.78 V                                        under own row
OTA              ota_swing ff_cold_high     swing 1.25 V                                        within own row
OTA              ota_swing ss_passives_low  swing 0.73 V                                        under own row
OTA              ota_swing ff_passives_high swing 1.07 V                                        within own row
OTA              settling  ss_cold          t_settle 163.2 ns (hold 116.7 ns)                   met
OTA              settling  ss_hot           t_settle 138.8 ns (hold 93.8 ns)                    met
OTA              settling  ff_hot_low       t_settle 82.9 ns (hold 60.2 ns)                     met
OTA              settling  ff_cold_high     t_settle 72.2 ns (hold 57.5 ns)                     met
OTA              settling  ss_passives_low  t_settle 91.4 ns (hold 54.7 ns)                     met
OTA              settling  ff_passives_high t_settle 149.2 ns (hold 136.5 ns)                   met
comparator       cmp       ss_cold          t_decide 1.65 ns                                    met
comparator       cmp       ss_hot           t_decide 1.55 ns                                    met
comparator       cmp       ff_hot_low       t_decide 1.10 ns                                    met
comparator       cmp       ff_cold_high     t_decide 0.63 ns                                    met
comparator       cmp       ss_passives_low  t_decide 1.55 ns                                    met
comparator       cmp       ff_passives_high t_decide 1.16 ns                                    met
comparator net.  cmpnet    ss_cold          gain error 82.6% (2 ns strobe), no wrong decision   over plan (5%)
comparator net.  cmpnet    ss_hot           gain error 68.0%, no wrong decision                 over plan
comparator net.  cmpnet    ff_hot_low       gain error 8.4%, no wrong decision                  over plan
comparator net.  cmpnet    ff_cold_high     gain error 8.2%, no wrong decision                  over plan
comparator net.  cmpnet    ss_passives_low  gain error 43.6%, no wrong decision                 over plan
comparator net.  cmpnet    ff_passives_high gain error 5.5%, no wrong decision                  over plan
clock generator  clk       ss_cold          0 violations of 1794 checks, 9.7 uW, strobe 5.9 ns  met
clock generator  clk       ss_hot           0 violations, 10.1 uW, strobe 5.7 ns                met
clock generator  clk       ff_hot_low       0 violations, 11.7 uW, strobe 3.1 ns                met
clock generator  clk       ff_cold_high     0 violations, 15.9 uW, strobe 1.9 ns                met
clock generator  clk       ss_passives_low  0 violations, 9.9 uW, strobe 4.6 ns                 met
clock generator  clk       ff_passives_high 0 violations, 10.2 uW, strobe 4.1 ns                met
switch           switch    ss_cold          output-side gate 369.5 ohm, leak droop 0.0004 uV    met (500 ohm)
switch           switch    ss_hot           output-side gate 282.7 ohm, leak droop 0.76 uV      met
switch           switch    ff_hot_low       output-side gate 166.4 ohm, leak droop 199.2 uV     met
switch           switch    ff_cold_high     output-side gate 100.2 ohm, leak droop 0.0003 uV    met
switch           switch    ss_passives_low  output-side gate 282.7 ohm, leak droop 0.76 uV      met
switch           switch    ff_passives_high output-side gate 169.0 ohm, leak droop 0.42 uV      met
modulator        dc        ss_cold          error 0.007% FS, loop residual 106.0 uV             met (3% FS, 800 uV)
modulator        dc        ss_hot           error 0.037% FS, loop residual 49.5 uV              met
modulator        dc        ff_hot_low       error 0.014% FS, loop residual 97.1 uV              met
modulator        dc        ff_cold_high     error 0.072% FS, loop residual 274.8 uV             met
modulator        dc        ss_passives_low  error 0.009% FS, loop residual 80.3 uV              met
modulator        dc        ff_passives_high error 0.045% FS, loop residual 118.8 uV             met
================ ========= ================ =================================================== =========================

The modulator converts at every crossing (dc at +0.5 FS, limit 3% FS), and
every row in the configuration is met. The clock bench counts no violation at
any crossing and its strobe comes 1.9 to 5.9 ns after phi2 rises.

Two cases miss the project's own rows or the plan, and neither is mended
here; each is listed in ``signoff/pending``:

- The OTA's linear swing is under 1.0 V hot (0.73 to 0.83 V) and its thermal
  noise estimate is over 5.0e-9 V^2 at every crossing. The constant-gm bias
  raises the OTA current with temperature and low resistors (181 uA at
  ss_passives_low), and with it the saturation voltages of the output devices
  and the noise of the load devices. These are the rows of the three recorded
  attempts in the design notes.
- The comparator network's block bench reads w 2 ns after phi2, before its
  shares have settled at the slow crossings. In the modulator the strobe comes
  4.6 to 5.9 ns after phi2 at the slow crossings (clock bench above). The
  decisions were right in every case; a late share only makes the held error
  larger, which the swing rows bound.

The leak droop of the output-side gates at ff_hot_low (199 uV over one idle
cycle, an estimate from the open gate's current at vcm + 0.55 V) comes from
the lvt pmos in weak inversion at 1.62 V and 70 C; the loop residual at the
same crossing is 97 uV rms, and it is left as it is.

At the run of c2f8397 the loop residual at ss_cold was 1831 uV rms a cycle and
the weighted mean 0.56% FS off, as if the path that injects -2 s[n-1] through
Cb were 0.33% too strong. Two causes were found and mended: the dead zone of
the output-side gates at 0.9 to 1.1 V, and the outputs' common-mode drift at
the end of the hold driving a current through those gates into Cb (design
notes). On 1138ff3 the loop residual at ss_cold is 106 uV and the mean 0.007%
FS off.
