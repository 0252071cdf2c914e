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

All figures are from the schematic (junction areas and estimated wire loads),
from one run of the target on commit a93ec21, whose cells are those of commit
76f77e1. The clock generator was being rewritten at the time, so its line
stands for the cell before that change. "Met" and "missed" are the verdicts
that the command printed against a row's limit. Where a figure has no row,
the verdict names the plan's budget.

================ ======== ================ =================================================== =========================
Block            Bench    Crossing         Figure                                              Verdict
================ ======== ================ =================================================== =========================
bias             startup  every crossing   settle_us 0 (settled within the ramp)               met
bias             startup  ss_cold          OTA 92 uA, bias 7.5 uA                              within plan
bias             startup  ss_passives_low  OTA 161 uA, bias 11.9 uA                            over plan (100 and 10 uA)
bias             startup  ff_hot_low       OTA 153 uA, bias 11.8 uA                            over plan (100 and 10 uA)
bias             startup  ff_cold_high     OTA 139 uA, bias 11.6 uA                            over plan (100 and 10 uA)
bias             startup  ss_hot           OTA 118 uA, bias 8.8 uA                             OTA over plan
bias             startup  ff_passives_high OTA 87 uA, bias 7.5 uA                              within plan
OTA              ota_ac   ss_cold          gain 80.7 dB, PM 77.9 deg, CM PM 92.5 deg           met
OTA              ota_ac   ss_hot           gain 80.3 dB, PM 77.4 deg, CM PM 92.2 deg           met
OTA              ota_ac   ff_hot_low       gain 79.2 dB, PM 66.5 deg, CM PM 90.5 deg           met
OTA              ota_ac   ff_cold_high     gain 82.1 dB, PM 62.3 deg, CM PM 90.3 deg           met
OTA              ota_ac   ss_passives_low  gain 80.6 dB, PM 77.5 deg, CM PM 92.5 deg           met
OTA              ota_ac   ff_passives_high gain 79.3 dB, PM 66.8 deg, CM PM 90.5 deg           met
OTA              ota_ac   ss_cold          swing 0.96 V                                        under plan (1.0 V)
OTA              ota_ac   ss_hot           swing 0.73 V                                        under plan
OTA              ota_ac   ff_hot_low       swing 0.66 V                                        under plan
OTA              ota_ac   ff_cold_high     swing 1.20 V                                        within plan
OTA              ota_ac   ss_passives_low  swing 0.62 V                                        under plan
OTA              ota_ac   ff_passives_high swing 0.98 V                                        under plan
OTA              settling ss_cold          t_settle 160.5 ns (hold 107 ns)                     met
OTA              settling ss_hot           t_settle 136.4 ns (hold 90 ns)                      met
OTA              settling ff_hot_low       t_settle 80.8 ns (hold 51 ns)                       met
OTA              settling ff_cold_high     t_settle 68.1 ns (hold 60 ns)                       met
OTA              settling ss_passives_low  t_settle 88.8 ns (hold 53 ns)                       met
OTA              settling ff_passives_high t_settle 146.4 ns (hold 128 ns)                     met
comparator       cmp      ss_cold          t_decide 1.65 ns, no wrong decision                 met
comparator       cmp      ss_hot           t_decide 1.55 ns, no wrong decision                 met
comparator       cmp      ff_hot_low       t_decide 1.10 ns, no wrong decision                 met
comparator       cmp      ff_cold_high     t_decide 0.63 ns, no wrong decision                 met
comparator       cmp      ss_passives_low  t_decide 1.55 ns, no wrong decision                 met
comparator       cmp      ff_passives_high t_decide 1.16 ns, no wrong decision                 met
comparator net.  cmpnet   ss_cold          gain error 82.6%, no wrong decision                 over plan (5%)
comparator net.  cmpnet   ss_hot           gain error 68.0%, no wrong decision                 over plan
comparator net.  cmpnet   ff_hot_low       gain error 8.4%, no wrong decision                  over plan
comparator net.  cmpnet   ff_cold_high     gain error 8.2%, no wrong decision                  over plan
comparator net.  cmpnet   ss_passives_low  gain error 43.6%, no wrong decision                 over plan
comparator net.  cmpnet   ff_passives_high gain error 5.5%, no wrong decision                  over plan
clock generator  clk      ss_cold          8 violations of 1514 checks, 24.5 uW                violations
clock generator  clk      ss_hot           6 violations, 25.4 uW                               violations
clock generator  clk      ff_hot_low       4 violations, 30.4 uW                               violations
clock generator  clk      ff_cold_high     2 violations, 41.7 uW                               violations
clock generator  clk      ss_passives_low  6 violations, 25.4 uW                               violations
clock generator  clk      ff_passives_high 5 violations, 26.3 uW                               violations
modulator        dc       ss_cold          error 0.007% FS, loop error 0.006% FS               met
modulator        dc       ss_hot           error 0.064% FS, loop error 0.071% FS               met
modulator        dc       ff_hot_low       error 0.021% FS, loop error 0.076% FS               met
modulator        dc       ff_cold_high     error 0.007% FS, loop error 0.018% FS               met
modulator        dc       ss_passives_low  error 0.013% FS, loop error 0.042% FS               met
modulator        dc       ff_passives_high error 0.072% FS, loop error 0.011% FS               met
================ ======== ================ =================================================== =========================

The modulator converts at every crossing (dc at +0.5 FS, limit 3% FS), and
every row in the configuration is met. The loop residual per cycle, before
filtering, is 668 uV rms at ss_cold and 260 to 431 uV at the others.

The comparator network misses its ratio budget at every slow crossing because
its bench strobes 2 ns after phi2 rises, before the shares have settled at the
slow corner. A copy of the bench with the strobe 4.2 ns after phi2 (the clock
generator's delay at ss) gave a gain error of 22% at ss_cold. A fit of w
against the input, Cb' and the four-unit caps gives coefficients of 0.94,
0.93 and 0.92 at the fast crossings, and an input coefficient of 1.2 to 1.5 at
the slow ones, where a linear fit leaves 1.5 to 13 mV. The decisions were
right in every case. At ss_cold the clock generator's violations are the
complement skews of the DAC, inject and reset drivers at their rising edge,
which are already open for the slow corner. None of these cases is mended
here.
