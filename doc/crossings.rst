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
the crossings configuration has no layout keys). The bias, OTA and
modulator rows (startup, ota_ac, ota_swing, settling, dc) are from one run of
``make -j4 crossings CROSSING_BENCHES="startup ota_ac ota_swing settling dc"``
on commit 12011b6, the OTA widened about 1.94 times at 1.08 times the
current, the bias core at four times its area and the error network in
0.81 pF units (design notes, wider OTA devices at the same current, and
error-network units of 0.81 pF). It took 6 min 10 s of wall time and 19.7
CPU minutes, and none of its 30 runs failed. The other rows are from older
runs and were not run again on 12011b6:

- The comparator, comparator network and clock generator rows are from one run
  of ``make -j3 crossings`` on commit c2f8397. The comparator and its bench
  are unchanged since. The comparator network's output-side gates, the clock
  generator's feedback-cap phases (fx) and its input-phase inverters have
  changed since, and their own benches ran at tt, ss and ff only.
- The switch rows are from ``make -j2 crossings CROSSING_BENCHES="switch dc"``
  on commit f90e304. The transmission gates and the switch bench are
  unchanged since.

"Met" and "missed" are the verdicts that the command printed against a row's
limit. Where a figure has no row there, the verdict names the plan's budget or
the project's own row of the same name in the modulator configuration, and
"no row" where neither has one. The plan's noise factor is 1.2 (AMBEF
datasheet, Noise budget).

================ ========= ================ =================================================== ==========================================
Block            Bench     Crossing         Figure                                              Verdict
================ ========= ================ =================================================== ==========================================
bias             startup   every crossing   settle_us 0 (settled within the ramp)               met
bias             startup   ss_cold          OTA 111.2 uA, bias 8.0 uA                           over plan (100 uA)
bias             startup   ss_hot           OTA 138.2 uA, bias 9.2 uA                           OTA over plan
bias             startup   ff_hot_low       OTA 185.1 uA, bias 12.6 uA                          over plan (100 and 10 uA)
bias             startup   ff_cold_high     OTA 169.4 uA, bias 12.3 uA                          over plan (100 and 10 uA)
bias             startup   ss_passives_low  OTA 189.9 uA, bias 12.5 uA                          over plan (100 and 10 uA)
bias             startup   ff_passives_high OTA 108.1 uA, bias 8.1 uA                           OTA over plan
OTA              ota_ac    ss_cold          gain 88.6 dB, PM 72.7 deg, CM PM 93.6 deg           met
OTA              ota_ac    ss_hot           gain 86.1 dB, PM 75.0 deg, CM PM 92.4 deg           met
OTA              ota_ac    ff_hot_low       gain 85.7 dB, PM 65.7 deg, CM PM 91.7 deg           met (gain aim 86 dB missed)
OTA              ota_ac    ff_cold_high     gain 89.4 dB, PM 59.4 deg, CM PM 90.7 deg           met
OTA              ota_ac    ss_passives_low  gain 86.5 dB, PM 73.5 deg, CM PM 92.9 deg           met
OTA              ota_ac    ff_passives_high gain 88.0 dB, PM 63.9 deg, CM PM 93.3 deg           met
OTA              ota_ac    ss_cold          noise_factor 3.37, thermal_inband_v2 7.03e-9 V^2    over plan (1.2) and own row (5.0e-9)
OTA              ota_ac    ss_hot           noise_factor 3.75, thermal_inband_v2 9.74e-9 V^2    over plan and own row
OTA              ota_ac    ff_hot_low       noise_factor 3.83, thermal_inband_v2 1.11e-8 V^2    over plan and own row
OTA              ota_ac    ff_cold_high     noise_factor 3.47, thermal_inband_v2 7.88e-9 V^2    over plan and own row
OTA              ota_ac    ss_passives_low  noise_factor 4.09, thermal_inband_v2 1.27e-8 V^2    over plan and own row
OTA              ota_ac    ff_passives_high noise_factor 3.12, thermal_inband_v2 6.17e-9 V^2    over plan and own row
OTA              ota_swing ss_cold          swing 1.12 V                                        within own row (1.0 V)
OTA              ota_swing ss_hot           swing 0.98 V                                        under own row
OTA              ota_swing ff_hot_low       swing 0.91 V                                        under own row
OTA              ota_swing ff_cold_high     swing 1.25 V                                        within own row
OTA              ota_swing ss_passives_low  swing 0.90 V                                        under own row
OTA              ota_swing ff_passives_high swing 1.13 V                                        within own row
OTA              settling  ss_cold          t_settle 147.2 ns (hold 122.1 ns)                   met (170 ns); hold within own row (150 ns)
OTA              settling  ss_hot           t_settle 130.2 ns (hold 105.9 ns)                   met; hold within own row
OTA              settling  ff_hot_low       t_settle 63.8 ns (hold 65.2 ns)                     met; hold within own row
OTA              settling  ff_cold_high     t_settle 64.4 ns (hold 63.7 ns)                     met; hold within own row
OTA              settling  ss_passives_low  t_settle 83.6 ns (hold 63.8 ns)                     met; hold within own row
OTA              settling  ff_passives_high t_settle 105.7 ns (hold 129.3 ns)                   met; hold within own row
OTA              settling  ss_cold          residual_p0p95 2.38e-5, residual_n0p95 2.34e-5      no row
OTA              settling  ss_hot           residual_p0p95 0, residual_n0p95 0                  no row
OTA              settling  ff_hot_low       residual_p0p95 0, residual_n0p95 0                  no row
OTA              settling  ff_cold_high     residual_p0p95 0, residual_n0p95 0                  no row
OTA              settling  ss_passives_low  residual_p0p95 0, residual_n0p95 0                  no row
OTA              settling  ff_passives_high residual_p0p95 0, residual_n0p95 0                  no row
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
modulator        dc        ss_cold          error 0.007% FS, loop residual 128.9 uV             met (3% FS, 800 uV)
modulator        dc        ss_hot           error 0.011% FS, loop residual 82.6 uV              met
modulator        dc        ff_hot_low       error 0.047% FS, loop residual 127.2 uV             met
modulator        dc        ff_cold_high     error 0.092% FS, loop residual 285.7 uV             met
modulator        dc        ss_passives_low  error 0.007% FS, loop residual 106.3 uV             met
modulator        dc        ff_passives_high error 0.019% FS, loop residual 123.8 uV             met
modulator        dc        ss_cold          output_cm_mv 39.3 mV                                over own row (15 mV)
modulator        dc        ss_hot           output_cm_mv 16.9 mV                                over own row
modulator        dc        ff_hot_low       output_cm_mv 19.4 mV                                over own row
modulator        dc        ff_cold_high     output_cm_mv 26.4 mV                                over own row
modulator        dc        ss_passives_low  output_cm_mv 15.8 mV                                over own row
modulator        dc        ff_passives_high output_cm_mv 41.3 mV                                over own row
================ ========= ================ =================================================== ==========================================

The modulator converts at every crossing (dc at +0.5 FS, limit 3% FS), and
every row in the configuration is met. The clock bench counts no violation at
any crossing and its strobe comes 1.9 to 5.9 ns after phi2 rises (run of
c2f8397).

The compute settles within 170 ns at every crossing, in 63.8 to 147.2 ns, and
the hold in 63.7 to 129.3 ns, within the project's own row of 150 ns. The
0.95 V computes leave residuals of 2.38e-5 and 2.34e-5 at ss_cold at the end
of the compute; at the other crossings the tail there moves less than the
read resolves, which prints 0. Before the widening (run of 36d4961) the
compute took 66.9 to 162.6 ns and the hold 57.9 to 136.3 ns.

The swing rows read the slow ramp of the swing bench, now integrated with
gear (design notes, wider OTA devices at the same current); before the
widening they read 0.73 to 1.25 V.

Three cases miss the project's own rows or the plan, and none is mended here;
each is listed in ``signoff/pending``:

- The OTA's linear swing is under 1.0 V hot (0.90 to 0.98 V) and its thermal
  noise estimate is over 5.0e-9 V^2 at every crossing (6.17e-9 to
  1.27e-8 V^2), with a noise factor of 3.12 to 4.09 against the plan's 1.2.
  The constant-gm bias raises the OTA current with temperature and low
  resistors (190 uA at ss_passives_low in the startup rows), and with it the
  saturation voltages of the output devices and the noise of the load
  devices. The swing is least and the noise factor and the thermal estimate
  are largest at ss_passives_low; the noise factor is least at
  ff_passives_high, whose OTA current is the least in the startup rows.
  These are the rows of the recorded attempts in the design notes
  (OTA noise: three attempts; OTA noise: fourth attempt; wider OTA devices at
  the same current). The hold gain is under the project's 86 dB aim at
  ff_hot_low (85.7 dB), a crossing that the sign-off corners do not hold.
- The outputs' common mode at the end of the hold is over the project's own
  row of 15 mV at every crossing: 39.3 mV at ss_cold, 26.4 mV at
  ff_cold_high and 41.3 mV at ff_passives_high, and 15.8 to 19.4 mV at the
  three crossings at 70 C (8.5 to 33.3 mV before the widening). The
  crossings run the dc bench at +0.5 FS only, where that row also takes
  -0.5 FS.
- The comparator network's block bench reads w 2 ns after phi2, before its
  shares have settled at the slow crossings. In the modulator the strobe comes
  4.6 to 5.9 ns after phi2 at the slow crossings (clock bench above). The
  decisions were right in every case; a late share only makes the held error
  larger, which the swing rows bound.

The leak droop of the output-side gates at ff_hot_low (199 uV over one idle
cycle, an estimate from the open gate's current at vcm + 0.55 V) comes from
the lvt pmos in weak inversion at 1.62 V and 70 C; the loop residual at the
same crossing is 127 uV rms, and it is left as it is.

At the run of c2f8397 the loop residual at ss_cold was 1831 uV rms a cycle and
the weighted mean 0.56% FS off, as if the path that injects -2 s[n-1] through
Cb were 0.33% too strong. Two causes were found and mended: the dead zone of
the output-side gates at 0.9 to 1.1 V, and the outputs' common-mode drift at
the end of the hold driving a current through those gates into Cb (design
notes). On 1138ff3 the loop residual at ss_cold was 106 uV and the mean 0.007%
FS off. The run on 36d4961 read the same error and loop residual as that
run at all six crossings; on 12011b6, with the widened OTA and 0.81 pF
units, the loop residual at ss_cold is 129 uV and the mean 0.007% FS off.
