OTA design equations
====================

The OTA computes each held error in the compute phase (feedback factor
beta about 0.21, load about 3.5 pF a side) and holds it in the hold phase,
while Cb joins its outputs empty from vcm. Three equations bound it: the noise
that the compute phase freezes on Cf, the slewing of the 0.95 V step, and the
swing that 1.62 V leaves to the output devices. This page gives them with the
figures of the drawn recycling OTA and of the folded cascode with a sink boost
that was tried against it (design notes, fourth noise attempt). Unless a run
is named, figures are from ``ota_ac``, ``ota_swing`` and ``settling`` decks
on the schematic, run as signoff sets them up. The recycling OTA's figures
are of its first sizing; the drawn OTA is now about 1.94 times as wide at
1.08 times the current, and drives 0.81 pF units rather than 0.75 pF (design
notes, wider OTA devices at the same current, and error-network units of
0.81 pF), which reads a noise factor of 3.36 to 3.92, a hold gain of 86.17 to
89.32 dB and a swing of 0.91 V at ff, 1.62 V, 70 C to 1.25 V on its
extraction (CI run of 12011b6).

Noise
-----

The compute phase freezes about 2 F kT / (beta C_L) of differential noise on
Cf, and its settling time constant is tau = C_L / (beta gm). At a fixed tau
and current only the noise factor F and the capacitances move the frozen
noise. F compares the OTA's input-referred thermal noise with that of its
input pair alone. For a folded cascode whose pair carries Ip a side, whose
sources carry Ip + Ib and whose sinks carry Ib,

.. code-block:: text

   F = 1 + (gm_source + gm_sink) / gm_pair
     = 1 + ((Ip + Ib) (gm/Id)_source + Ib (gm/Id)_sink) / (Ip (gm/Id)_pair)

with the excess noise factors of the devices taken as equal. With Ib = Ip / 3
the sources dominate. At 1.62 V and a linear swing of 1.0 V (each output
vcm +- 0.5 V) a source and its cascode share 0.31 V, so the source works at a
gm/Id of at least about 9.5 V^-1, and F - 1 is at least 15.9 / (gm/Id)_pair.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - Recycling 1:2, drawn
     - Folded cascode, Ib = Ip / 3, clamps and boost (variant 11)
   * - gm/Id at tt, 27 C (V^-1)
     - 20.8 (pair halves), 11.7 (mirrors), 15.8 to 17.5 (sinks)
     - 22.4 (pair), 11.8 (sources), 11.2 (sinks)
   * - Device shares of the compute noise (.noise, tt, 27 C)
     - mirrored halves 41%, direct halves 17%, mirror diodes 16%, mirror
       outputs 10%, sinks 13%, cascodes 3%
     - pair 48%, sources 27%, sinks 20%, cascodes 5%
   * - F from the shares, pair alone = 1
     - not defined (the mirror amplifies part of the pair's own noise)
     - 2.10
   * - ``noise_factor`` printed (against 8 kT / gm of the measured gm)
     - 3.56 to 4.23
     - 2.62 to 2.87
   * - ``thermal_inband_v2`` (V^2)
     - 7.55e-9 to 1.17e-8
     - 5.95e-9 to 8.28e-9

The printed ``noise_factor`` is about 1.3 to 1.4 times the share-based F,
because the measured gm is about 11% under the pair's (the fold node loses
signal current to the source's output conductance) and the kit's lvt pair
makes more than 2 kT/gm of noise per device in weak inversion. The sinks
add more than their gm suggests while they sit near the edge of saturation.

Slew
----

The tail carries 2 Ip. On a large step one side of the pair wants all of it,
but its fold node is fed only by its source, Ip + Ib. Once the step asks for
more than Ib of signal current (about 0.14 V of differential step at tt) the
fold node starves and falls, the starved transistor leaves saturation, and
the other side keeps Itail - (Ip + Ib). The two outputs then get

.. code-block:: text

   falling output:  Ib                                     (sink alone)
   rising output:   (Ip + Ib) - (2 Ip - (Ip + Ib)) - Ib = Ib

so with Ib = Ip / 3 both sides slew at about a third of the pair's current,
not only the falling one. A boost of the falling side's sink, driven by the
starved fold node, lifts the falling side. The rising side needs the starved
fold node held up, so that the pair can steer its whole tail: a standard-vt
pmos diode on each fold node (off at rest, because the fold node sits only
0.2 to 0.3 V under the supply) does that, and the rising output then gets
Ip. The time spent slewing a step of V_step (differential) is about

.. code-block:: text

   t_slew = C_L (V_step / 2 - I tau / C_L) / I

and the rest settles linearly in ln(V_lin / (5e-4 V_step)) time constants.
At ss, 1.62 V, 0 C the folded cascode with clamps and boost (variant 11)
slewed for about 60 ns with gm = 0.83 mS and tau about 20 ns, and reached
the 0.05% band after 177.5 ns, over the specification's 170 ns. The drawn
recycling OTA, at about the same current, has gm = 1.16 mS there, because
its crossed mirrors add the mirrored half's current to the fold, and settles
in 162.6 ns. With a quarter more current (40 tail units) the folded cascode
settled in 168.6 ns, at a cost of about 30 uA at tt that the power row does
not leave.

Swing
-----

Each output must reach vcm +- 0.5 V with an incremental gain of at least
66 dB, so at 1.62 V

.. code-block:: text

   vdd - (vcm + 0.5) = 0.31 V >= Vsd(source) + Vdsat(pmos cascode) + margin
   (vcm - 0.5) - 0    = 0.31 V >= Vds(sink) + Vdsat(nmos cascode) + margin

and the margin is what the gain can lose. The folded cascode's sources sat at
0.27 V with 0.14 V of Vdsat and its pmos cascodes at 0.10 V of Vdsat
(tt, 27 C), so its outputs left the 66 dB region at 0.63 V (ff, 1.62 V,
70 C) to 0.96 V (ss, 0 C), and its hold gain of 74.2 to 79.4 dB left only
8 to 13 dB for the edges. The recycling OTA reached 0.78 to 1.04 V on the
schematic with a hold gain of 85.4 to 87.5 dB at its first sizing. At the
same currents a wider device works at a lower density and a lower saturation
voltage, which is where the widened OTA's extra swing comes from.

Bias
----

The constant-gm bias makes gm proportional to 1/R of its res_high_po
resistor, while the load is MIM capacitance. At ss the resistor is high and
the capacitors are high, so tau is longest there, and the typical current is
set by the slow corner. A bias whose resistor is a switched capacitor (a MIM
capacitor switched at fs) makes gm proportional to fs C, so tau = C_L /
(beta gm) holds over the capacitor corners, and the current that the slow
corner now claims at tt could drive a larger Cf. It needs the clock to start
(the reset and power-up sequence runs the clock, so start-up must be shown
with the clock present and absent), and its ripple at fs is the same in every
cycle, so it acts as a fixed error that the polarity alternation moves to
fs/2. It is not built.

The figures of the kit bound what it can free. The resistor of 1 x 52 (now 2 x
104) reads 19.20 kohm at ss, 0 C and 17.27 kohm at tt, 27 C, a 19.2 um MIM
unit 0.843 and 0.749 pF, and ota_ac reads gm of 1.14 mS at ss, 0 C and 1.41 mS
at tt, 0 C (CI run of 827aca5), so tau at ss is about 1.39 times tau at tt.
Held to the slow corner's tau at every corner, the typical current could fall
by about 28%. The model's peak SNDR at the fast and slow corners (design
notes) spends that current on capacitors a third larger: with a resistor
standing for the switched capacitor at each corner it read 299.3 uW at tt, met
the model's 70 dB at tt and ff, and left ss sample 1 at 69.53 dB, on the OTA
before its widening. The capacitor itself would be about 18 pF at the present
3 uA core (21.6 kohm at 2.56 MHz).
