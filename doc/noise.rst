Thermal noise estimate
======================

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the modulator's thermal noise is an estimate from ``.noise`` of
the OTA in its two switch configurations (bench ``ota_ac``, figure
``thermal_inband_v2``).

Every error x[n] that is added to the held error s[n] in a cycle reaches the
output as c[n] x[n] / k, because the loop state absorbs the rest. A white error
of variance sigma^2 therefore puts sigma^2 / (k^2 OSR) into the 10 kHz band,
and the estimate is

.. code-block:: text

   thermal = (sigma_c^2 + 4 sigma_h^2 + 2 kT (Cu + Cr) / Cf^2 + 2 kT / Cf) / (k^2 OSR)

with k = 1/4 and OSR = 128. The terms are the following.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Term
     - Source
   * - sigma_c^2
     - differential output noise of the compute configuration (beta about
       0.22, Cu, Cr, Cb and Cf(n-2) on the summing nodes through their
       switches), integrated from 10 kHz to 1 GHz. It is frozen on Cf(n)
       when phi2 ends.
   * - 4 sigma_h^2
     - noise across Cb at the end of the hold (OTA, Cb's two switches, the
       comparator network load), integrated over the same band. It enters the
       2 s[n-1] path, so at gain 2.
   * - 2 kT (Cu + Cr) / Cf^2
     - kT/C of the input and reference samples, scaled by Cu/Cf and Cr/Cf.
   * - 2 kT / Cf
     - kT/C that the reset leaves on Cf(n), which becomes part of s[n].

Cf is the capacitance of four cap_mim_m3_1 units at the corner, measured in
the same deck, and T is the corner's temperature. Noise below 10 kHz is left
out, because the polarity alternation moves a slow error, like the OTA's
flicker noise, to fs/2.
