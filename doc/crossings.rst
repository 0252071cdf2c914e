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
again after either change.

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
modulator        dc        ss_cold          error 0.560% FS, loop error 0.545% FS               met
modulator        dc        ss_hot           error 0.001% FS, loop error 0.016% FS               met
modulator        dc        ff_hot_low       error 0.001% FS, loop error 0.025% FS               met
modulator        dc        ff_cold_high     error 0.052% FS, loop error 0.049% FS               met
modulator        dc        ss_passives_low  error 0.007% FS, loop error 0.003% FS               met
modulator        dc        ff_passives_high error 0.025% FS, loop error 0.043% FS               met
================ ========= ================ =================================================== =========================

The modulator converts at every crossing (dc at +0.5 FS, limit 3% FS), and
every row in the configuration is met. The clock bench counts no violation at
any crossing and its strobe comes 1.9 to 5.9 ns after phi2 rises.

Three cases miss the project's own rows or the plan, and none is mended here;
each is listed in ``signoff/pending``:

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
- At ss_cold the loop residual is 1831 uV rms a cycle (the others 371 to
  827 uV), and the weighted mean is 0.56% FS off. A least-squares fit of the
  residual on the held error s[n], its step and the chop sign
  (``build/crossings/dc.ss_cold``, fitted outside the repository's code) gives
  -0.52% of s[n] and +0.66% of the step, that is about -0.66% of s[n-1]: the
  path that injects -2 s[n-1] through Cb is 0.33% too strong when cold and
  slow (0.14% at ss_hot). The held errors reach 0.45 V there against 0.21 V at
  ss_hot. Its cause is not found. The model takes its hold residual from the
  settling deck, which does not show it: at ss, +0.7 FS the agreement bench
  reads a loop error of 0.88% on the transistors against 0.10% on the model
  (CI run of c79cbb0).
