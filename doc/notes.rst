Design notes
============

Failures met while bringing the modulator up, each with its cause and fix.
Figures name the bench and corner that gave them; all are schematic
simulations.

Comparator decisions against the input in the modulator
-------------------------------------------------------

The first modulator runs at tt converted (``dc`` at +0.5 FS gave a weighted
mean of 0.498), but 16 to 17 of 144 comparator decisions had the wrong sign of
w, and the held error reached 1.4 V differential against about 0.15 V in the
ideal loop. The loop's error correction hid the fault from the DC rows.

Cause: ngspice's trapezoidal integration with the benches' 10 ns maximum step.
The StrongARM latch regenerates in tens of picoseconds, and with steps of
0.1 ns or more the solver can settle the bistable pair on the wrong side. The
comparator's own bench showed the same with 0.2 ns steps, even at 20 mV of
input, and was right down to 0.1 mV with 0.05 ns steps.

Fix: the modulator benches run with ``method=gear``. A 20 us run at tt then
made no wrong decision in 42 cycles, with the held error equal to the ideal
loop's, at about 1.6 times the CPU time of a trapezoidal run of the same length
(scaled from the 60 us trapezoidal run). ``trtol=1`` also worked but took
about 2.1 times as long. Decisions were checked by comparing every
bit with the sign of w computed from the held errors of the same run, with a
script kept outside the project. In the sign-off runs that followed, tt made no
wrong decision and ss and ff made a few, all at ``|w|`` under 0.1 FS at nominal
mismatch, inside the 0.13 FS that the comparator's offset budget allows.

Comparator network gain
-----------------------

The comparator network's own bench (``signoff sim benches/blocks/logic.toml
cmpnet`` at tt, schematic) shows w about 6% low (coefficients 0.946, 0.940 and
0.943 for the input, Cb' and the four-unit caps), against 5% planned. The
ratios agree within 1%, so the loss is uniform. Cause: about 40 fF on each of
wp and wn from the share switches' channels and the comparator's input pair.
A smaller input pair (8 by 1.5 um) gave 5.1% but missed the offset budget, so
the larger pair was kept. A uniform loss only scales w, which the sign
decision ignores. Not fixed yet.

Compute settling at the slow corner
-----------------------------------

``settling`` at ss, 1.62 V, 0 C first settled to 0.05% in 183 ns against the
limit of 170 ns (164 ns at 70 C, 134 ns at tt, 0 C). The compute loop crossed
near 6.8 MHz, a time constant of about 23 ns, because the output carries about
4 pF against the 3.0 pF of the budget: Cf in series, the CMFB capacitors and
the switch and cascode junctions. Widening the input pair from 40 to 60 um gave
182.7 ns, since its gate capacitance lowers beta about as much as its gm
rises.

Fix: more current in every branch. The bias resistor was shortened from 68 to
56 um (168.5 ns, too little margin) and then to 52 um, about 17 kohm, which
raises the OTA current by about a third: 160.5 ns at 0 C and 136.4 ns at 70 C.
The cost is power (255 uW at tt, 1.8 V, from 202 uW), the OTA's current
(112 uA at tt, 0 C), and linear swing, which fell to 0.96 V at ss, 0 C
(from 1.02 V) and 0.73 V at ss, 70 C, because the output devices run at a
higher saturation voltage.

Chop and ring slips at the fast corner
--------------------------------------

``dc`` at ff, 1.98 V, 70 C read 0.476 and -0.471 for inputs of +0.5 and
-0.5 FS (2.4% and 2.9% FS off, against the 3% limit), while tt read within
0.02%. The bits stayed consistent with the held errors, but the chop state
sometimes kept its value for two cycles and the ring of three skipped a step.

Cause: a race in the gap pulse. A full-height gap pulse was seen at phi1
rising in the cycles that slipped, which opened the slave latches of the ring
and chop while their masters were transparent. The pulse is the AND of a hold
latch, the delayed inverse of p1 (p1_off) and phi2 low. At phi1 rising the
hold latch is set from p1_off through two gates, while p1_off falls slowly
through a long-channel inverter, so all three inputs can be high for a moment.
It showed at ff only, in some cycles, and the clock generator's own bench over
13 cycles had not caught it.

Fix: the third input of the gap gate is now NOR(phi1, phi2), taken at the
clock pins, which falls one gate after phi1 rises, before the hold latch can
set. A first version took the NOR from the buffered phases and ended the gap one gate late, so the share switches of the
comparator network overlapped it, which the clock bench flagged, and in a full
``dc`` run at ff the loop stopped after about 45 cycles with the outputs held at
vcm. That version was replaced without further analysis. With the NOR at the
pins a full ``dc`` run at ff (+0.5 FS) showed no pulse outside the gaps, no
reset after release and a weighted mean of 0.49987.

OTA current over its budget when hot
------------------------------------

The constant-gm bias makes the OTA current rise with temperature, and the bias
was raised for compute settling. The startup bench gives an OTA current of
92 uA at ss, 0 C, 112 uA at tt, 0 C, 141 uA at tt, 70 C and 173 uA at ff,
70 C against 100 uA planned, and a bias current of 13.2 uA at ff, 70 C against
10 uA. The power row at tt, 1.8 V is met (255 uW against 300 uW). Both plan
budgets are listed as open.

Linear swing sweep
------------------

The first swing sweep fell back to gmin stepping at every point and took about
4 minutes, and did not converge at ff, 70 C. Cause: the differential input of
the ideal unity loop is a few hundred microvolts, below what the solver's
tolerances resolve. Fix: the loop carries vid scaled by 1000 on its own node,
and the sweep takes about 10 s. In the mismatch bench the sweep first gave a
swing of zero, because the fixture shared the modulator's vcm, which is 0 V at
the DC sweep's time zero. The fixture now has its own mid-rail source.

Planted fault choice
--------------------

A common-mode sense taken twice from one output was tried first as the
planted circuit fault, but the ota_ac bench imposes the common-mode steady
state from outside the cell, so no row moved. The planted fault is instead the
PMOS cascode drawn at minimum length, which takes the hold DC gain at ss under
66 dB.

Swing sweep and operating points of the OTA bench
-------------------------------------------------

The first ``ota_ac`` bench held the swing fixture in the same deck as the hold,
compute and transconductance fixtures. Its DC sweep of 251 points solved the
whole deck at every point, and every point fell back to gmin stepping
(992 stepping lines in one run at tt, 0 C, about 2 minutes a run under
signoff and 11 to 14 minutes at 0 C in CI). Alone, the fixture converged at
every point in 9 s at ss, 0 C. The operating point of the remaining deck also
fell back to gmin stepping, and with a resized OTA it failed outright at tt.
Splitting the deck showed that the hold and compute fixtures only failed
together, through their shared mid-rail node.

Fix: the sweep is a bench of its own (``ota_swing``), and the compute fixture
has its own mid-rail source. The operating point then converged without
stepping at tt and ss, 70 C (six stepping lines remain at ss, 0 C), and
``signoff sim signoff/ambef.toml ota_ac --corner ss`` ran both temperatures in
under a minute.

OTA noise: three attempts
-------------------------

The first OTA, a recycling folded cascode with crossed 1:3 mirrors, gave an
in-band thermal noise estimate of 1.10e-8 V^2 at ss, 0 C and 1.66e-8 V^2 at
ff, 1.62 V, 70 C, against the project's row of 5.0e-9 V^2. The mirrored
halves of the input pair and the mirror diodes set most of it, because the
mirror multiplies their noise by 9. The attempts below were run with the
``ota_ac``, ``ota_swing`` and ``settling`` decks at each corner, with the kit's
models and start-up file as signoff sets them up, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Attempt
     - thermal_inband_v2 (V^2)
     - Hold DC gain (dB)
     - Linear swing (V)
     - Compute settling, ss, 0 C (ns)
   * - 1, plain folded cascode, most current in the input pair, 4 to 12 uA
       in the cascode branch
     - 5.1e-9 (ss, 0 C) to 8.1e-9 (ff, 1.62 V, 70 C)
     - 72 to 88
     - 0.38 to 0.95
     - not settled in the 188 ns phase
   * - 2, recycling with 2:3 mirrors, 36 tail units
     - 6.4e-9 (tt) to 8.7e-9 (ff, 70 C)
     - 90 to 92
     - 0.83 to 1.14
     - 187, outputs collapsed at ss, 0 C
   * - 3, recycling with 1:2 mirrors, 40 tail units
     - 7.5e-9 (ss, 0 C) to 1.20e-8 (ff, 1.62 V, 70 C)
     - 83.8 to 86.8
     - 0.79 to 1.25
     - 159.1
   * - 3, with 36 tail units (kept, for the power row)
     - 7.6e-9 (ss, 0 C) to 1.19e-8 (ff, 1.62 V, 70 C)
     - 84.4 to 87.5
     - 0.78 to 1.25
     - 163.2

Attempt 1 is slew limited. The output that falls can only be pulled down by
the cascode branch current, and with that current small the common-mode loop
lets the outputs drift until the rising side clips, so the differential step
slewed at 1.5 to 8.5 mV/ns. Raising the branch current to the input current
brings the sinks' and sources' noise back to the input pair's level, because
at 1.62 V each has only about 0.15 V of headroom, so gm/Id near 10.

In attempt 2 the mirrored half of the input pair has 0.2 V across it (its
drain is the mirror diode, whose pfet threshold is high at ss, 0 C) against
1.1 V on the direct half, so it carried 17.7 uA against 23.5 uA. The cascode
branch, 1.5 times the one minus the other, fell to about 3 uA, under the fixed
sinks, and the outputs collapsed.

Attempt 3 is kept with 36 tail units, because with 40 the power row read
314 uW at tt with the first clock generator (``signoff sim signoff/ambef.toml
power --corner tt``, schematic) and 287.6 uW with 36. It meets the specification's rows on the schematic and
lowers the noise estimate by about 30%, but misses the project's thermal row,
the 86 dB gain aim at four of the six corner and temperature points, and the 1.0 V
swing at the hot end. A lower noise needs an OTA whose load devices carry
less current than its input pair while it still slews the 0.95 V step, for
example a dynamically biased cascode branch, which is a change of topology
that is not made here. The three rows stay in the pending list with these
figures.

OTA noise: fourth attempt, folded cascode with a sink boost
-----------------------------------------------------------

The fourth attempt replaced the recycling mirrors by a folded cascode whose
cascode branches and sinks carry a third of the pair's current (pair 120/0.5
lvt a side at 49 uA, sources 96/1, sinks under common-mode control, the
sinks' common-mode bias from a replica of one branch at an eighth), with a
boost per side: an lvt pmos whose gate is the fold node turns on when that
node starves, and its limited current is mirrored onto the falling output.
Its noise, slew and swing equations are in the OTA design equations. It was
run on the schematic in thirteen variants, outside the repository, with the
``ota_ac``, ``ota_swing`` and ``settling`` decks as signoff sets them up.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Build
     - thermal_inband_v2 (V^2)
     - Hold DC gain (dB)
     - Linear swing (V)
     - Compute settling, ss, 0 C (ns)
   * - recycling 1:2, 36 tail units (kept)
     - 7.55e-9 to 1.17e-8
     - 85.4 to 87.5
     - 0.78 to 1.04
     - 162.6
   * - folded cascode, boost onto the output (variant 4)
     - 5.97e-9 to 8.65e-9
     - 70.3 to 79.4
     - 0.67 to 0.96
     - 175.9
   * - as variant 4, fold clamps and a bleed on the boost mirror (variant 11)
     - 5.95e-9 to 8.28e-9
     - 74.2 to 79.4
     - 0.63 to 0.96
     - 177.5
   * - as variant 11, 40 tail units (variant 13)
     - 5.57e-9 to 7.82e-9
     - 75.6 to 79.7
     - 0.63 to 0.94
     - 168.6

The noise fell by about a quarter, as the noise equation predicts, but the
build lost on every other row. Three causes were found in the waveforms and
operating points.

- Both outputs slew at about the branch current, not only the falling one.
  The tail carries twice the pair's side current, while a fold node is fed
  only by its source (4/3 of it), so a starved side cannot take the whole
  tail and the other side keeps two thirds of a side's current, which the
  rising output then lacks. A standard-vt pmos diode on each fold node, off
  at rest, holds the starved node up so the tail steers fully. With it and
  the boost, a 0.95 V step still slewed for about 60 ns at ss, 0 C.
- The gain falls to 74 to 80 dB, because the transconductance is lower
  (0.98 against 1.40 mS at tt, 0 C), the fold node's conductance (pair and
  source) is higher (22 against 18 uS), and the sinks sit near the edge of
  saturation. Cascodes of l = 2 raised it by 5
  dB but doubled the cascodes' share of the noise and cost 10 degrees of
  phase margin.
- A boost onto the output through an lvt sense device of l = 0.35 stayed on
  at rest. With l = 1 it still leaked 1.65 uA at ff, 70 C and took the gain
  to 70 to 72 dB. Without a bleed the boost mirror's gate stayed near 0.45 V
  for over 100 ns after a step, because only the mirror diode discharges
  it, and a boost through the nmos cascode (variant 7) settled later still
  (179.5 ns at tt, 0 C). The bleed ends the boost within about 40 ns of the
  fold node's recovery. Sinks of 20/4 put about four times the
  common-mode capacitors' own capacitance on their gate node, so the
  switched-capacitor loop converged over many cycles (an estimate from the
  capacitances) and the settling bench started with the outputs' common
  mode 0.25 V over vcm.

At the drawn OTA's current the folded cascode's transconductance is 0.83 mS
at ss, 0 C against 1.16 mS for the recycling OTA, whose mirrors add the
mirrored half's current to the fold. Settling within the specification's 170
ns needs about 30 uA more at tt (variant 13), which the power row does not
leave (the drawn build reads 286.4 uW at tt). The recycling OTA is kept, and
the thermal, gain and swing rows stay in the pending list with the drawn
OTA's figures. The switched-capacitor bias of the OTA design equations,
which would free the current that the slow corner claims at tt, is not
built.

Comparator flips at the start of phi1
-------------------------------------

A first version of the lean clock generator delayed the strobe's fall about
20 ns into phi1, to keep the gap pulse out of the half cycle before phi1. The
comparator was then still evaluating when its network reset and sampled at
phi1, and sometimes flipped d: ``dc`` at tt read 0.365 for +0.5 FS, with 22
wrong bits at ``|w|`` up to 2 FS. Fix: the strobe ends before phi1 (5.4 to 5.7 ns
early), and the gap has its own slow copy of phi2.

Gap too short at the slow corner
--------------------------------

Chaining the bottom-plate lead, the p1 drivers and a slow delay ahead of the
output short used up the 5 ns between phi1 and phi2, so at ss the gap came
too late for the reset release and the ring. Fix: p1e is taken straight from
the pin, and the delay capacitor on the p1 sense is gone.

Wrong decisions in the clock bench
----------------------------------

Without gear integration the StrongARM in the compact clock bench resolved
against a 10 mV input, alternating with its last decision, as in the
modulator benches before. The bench now uses gear too.

Narrow switches in the error network
------------------------------------

While sizing the error network's switches, lvt nmos widths under 7.5 um
(with four fingers) measured far more than their width predicts at vcm, ss,
1.62 V, 0 C: 31 kohm at 4 um and 22 kohm at 6 um, while 3 um and 8 um gave
7.8 and 1.35 kohm. Only 3, 8 and 24 um are used.

Loop leakage at the slow corner with mismatch
---------------------------------------------

A fit of the loop residual of the mismatch runs (ss, 1.62 V, 0 C, samples 1
and 2, first cut's OTA) on s[n-1] and s[n-2] gives NTF(1) of 5 to 7e-3,
against a budget of 8e-4, most of it on the s[n-2] path (coefficient
-5e-3). At tt it is about 1.5e-3. The runs also show a constant held offset
of 2 to 12 mV, which the chop cancels. With the resized OTA (drawn and
extracted), the lean clock generator and the resized switches the residual
grew: ``loop_error_pct`` read 0.71% FS in ``dc`` at ss, -0.5 FS and 0.75 to
1.79% FS in the six mismatch samples at ss (``signoff sim
signoff/ambef.toml mismatch --corner ss``), about equal to their weighted-mean
errors of 0.70 to 1.76% FS, which the limits of 3% and 4% FS still allow. The
cause is not found yet. Candidates are the DAC joining 8.9 ns after phi2 at ss
and the hold settling onto the empty Cb, which takes 144 ns of the 188 ns
phase at ss, 0 C on the extraction. It matters for the model's peak SNDR, and
the model must take it from the loop residual.

Off-grid cuts in the OTA layout
-------------------------------

The first DRC of the drawn OTA found licon.3, via3.1_a and Magic's MiM
contact-width errors. Cuts spread evenly along the rings and over the
capacitors fell off the 5 nm grid, and rounding each edge on its own shrank
some squares to 0.165 or 0.195 um. Fix: every cut centre is snapped to the
grid before it is drawn, and so are the row origins and the x of each met3
run.

Two supplies in one channel of the bias layout
----------------------------------------------

The first DRC of the drawn bias generator found met2.2 errors (0.10 um
against 0.14 um) along the channel under the pmos row. The start-up pull-up
has its gate on vss, so that channel carries both supplies, and two supply
tracks of 0.5 um on the 0.6 um signal pitch leave only 0.10 um between them.
The OTA never had this, because each of its channels holds one supply. Fix:
adjacent supply tracks are moved apart by the extra width of a supply track,
which leaves every channel of the OTA exactly where it was (the OTA's GDS is
unchanged).

Transmission gate subcircuit after the gate cell was dropped
------------------------------------------------------------

With the transmission gate cell removed from the OTA's sign-off
configuration, LVS and extraction of the OTA stopped with an error, because
the OTA's schematic instantiates the gate eight times and its subcircuit was
read only as a cell of its own. Fix: the OTA cell reads the gate's schematic
file with its own. The gates stay drawn flat in the OTA's layout, so LVS
still compares every switch device.

Common-mode phase margin read at 7 Hz
-------------------------------------

The clean-clone CI run of commit c0aefa5 failed row ota_cm_pm at tt, 0 C
with -129.3 deg, while every other corner read about 90 deg. The
hold configuration's common-mode loop gain crossed 0 dB at 7.0 Hz, where the
fixture's DC paths (1e9 H inductors) take over, and the measure took that
first crossing. The compute loop did the same at ss, 0 C (7.8 Hz, 64.5 deg).
Fix: every unity crossing in ``ota_ac`` is the last falling one. ``signoff sim
signoff/ambef.toml ota_ac --corner tt`` then read a crossing at 1.87 MHz and
90.4 deg at 0 C (extracted OTA and bias).

Modulator transients on the drawn OTA
-------------------------------------

With the OTA and bias drawn, a ``dc`` run at ss, +0.5 FS took 21 min 6 s
of CPU time (``signoff sim signoff/ambef.toml dc --corner ss --at
u_fs=0.5``, while three crossing runs shared the machine), over half of the
bench's 30 minutes. Magic writes each finger of a transistor as a device of
its own: 189 in the OTA and 21 in the bias, against 38 and 9 in their
schematics, so every Newton iteration evaluated about 150 more BSIM devices
(3408 circuit equations against 2633). An 8 us cut of the same deck spent
107 of its 152 s loading devices. Fix: the modulator configuration
simulates the project's own netlist of each drawn cell,
``layout/merge_fingers.py`` run by ``make extracted`` on Magic's: fingers
with the same nets, model, w and l become one device with m fingers of the
mean junction areas, which carries the same currents and charges, and every
parasitic capacitor is kept. The 8 us cut then took 102 s of analysis
instead of 153 s, accepted 4240 time points against 4239, and its held
error at three sample times moved by 2 to 107 uV (the last one during the
compute step). ``signoff/ota.toml`` still simulates Magic's netlist as
written. Tried and not kept: ``option bypass=1`` (a further 10 to 15% but
34 uV on a settled held sample), ``trtol=10`` (13% fewer points, 170 uV on
a settled held sample), ``reltol=2e-3`` (25% fewer points on the unjoined
netlist; it loosens every tolerance and its held samples were not compared),
and a 20 ns maximum step (no faster: about 190 of the 242 points of a cycle
fall within 10 ns of the clock edges).

Solver and contention in the modulator transients
-------------------------------------------------

On the same 8 us cut with the fingers joined, ``option klu`` took 11% less
time than ngspice's default solver (75.4 s against 84.4 s of CPU with five
runs sharing the machine; matrix factor time 7.6 s against 12.4 s), with the
same number of time points. The modulator decks (dc, ramp, mismatch, power)
set it; ``ota_ac`` cannot, because ngspice does not run .noise with KLU.
``method=trap`` took 25% less time but followed another trajectory within
the first cycles, so gear stays. The same cut took 47.0 s alone and 75.4 s
with four other runs beside it: a run on this machine costs 1.6 times its
CPU time alone when the machine is full, which is what CI's CPU minutes
count.

Swing sweep that solved the modulator at every point
----------------------------------------------------

The clean-clone CI run of commit d3b04fd took 33 min 45 s and 224 CPU
minutes. Its six mismatch runs took 19 to 20 minutes each against 12 to 14
for the dc runs, and sample 2 gave no figure ("vid is not strictly
increasing along the sweep"). Both came from the swing sweep: the unity
follower of ``benches/swing.spice`` fell back to gmin stepping at 217 of its
251 points even alone (ota_swing at ss, 0 C), and in the mismatch bench each
fallback solved the whole modulator again. Plain Newton steps converged once
the forced common-mode node was replaced by a fixed source, and neither a
tenth or a hundredth of the common-mode gain, a series resistor, gmin,
rshunt, itl2 = 200 nor a smaller vid scale helped, so the forced node is
the cause. Fix: the follower's target vt ramps from -1.25 to 1.25 V between
4 and 58 us of a transient, and the post reads vod and vid at 10 mV steps of
vt, as the sweep did. In the mismatch bench the ramp runs in the modulator's
own transient. At ss the ramp read 1.040 V at 0 C and 0.830 V at 70 C against
1.050 and 0.840 V from the sweep (``ota_swing`` on the drawn OTA), one step
lower: the incremental gain near the edge reads up to 0.4 dB lower on the
ramp, and the 40 uV lag of the ramp is constant where the gain is high. The
ota_swing bench takes 4 s instead of 17 to 26 s.

Planted fault that no longer ran
--------------------------------

In the same CI run the planted fault of the transmission gate ended with no
figure: the modulator configuration now simulates its own netlist of the
drawn OTA, which the command checks against the OTA's schematic, and the
patched gate was part of that schematic through the OTA's common-mode
switches. Fix: the OTA's eight switches are written out as transistors in
its own netlist (the same devices, so LVS and the extraction are unchanged),
and the gate cell belongs to the error network alone.

Runs at a time
--------------

The modulator configuration has 14 long transients (six dc, six mismatch, the
ramp and the power run), which on 8 cores ran as a wave of 8 and a wave of
6. Since each run is slower the more runs share the machine (see the solver
note above), ``make signoff`` gives the command one core fewer than the
machine has where it has more than four, so that they run as two waves of 7.
On a machine of 4 cores or fewer every core is used.

Sign-off runs that make skipped
-------------------------------

The first cut of the parallel ``make test`` named the sign-off runs by a
pattern rule (``run-%``) and listed them as phony, and GNU make does not look
for an implicit rule for a phony target: a clean-clone ``.ci/run`` of commit
8571f5a ran the tests, ran no sign-off at all and ended with status 0 after
46 s. Fix: the runs are a static pattern rule (``$(RUNS): run-%:``), which a
phony target keeps; ``make -n`` now lists both ``signoff run`` commands.

CI time: three attempts
-----------------------

CI is allowed 30 minutes and 150 CPU minutes on this 8-core machine.

1. Clock generator of 252 MOS (from 384) and a swing bench of its own: the
   clean-clone run of commit c0aefa5 took 25 min 5 s and 166 CPU minutes.
2. The drawn cells' fingers joined, and KLU for the modulator transients:
   the run of commit d3b04fd took 33 min 45 s and 224 CPU minutes on the same
   machine, because the mismatch bench's swing sweep solved the whole
   modulator at each of its points (19 to 20 minutes a mismatch run).
3. The swing read from a ramp inside the transient, seven simulations at a
   time, and the tests and the OTA's configuration beside the modulator's
   sign-off: the run of commit 611e08e took 25 min 45 s and 173 CPU minutes,
   and the run of 24db409 (the same runs, mismatch drawn right for the
   joined fingers) 26 min 55 s and 183 CPU minutes.

The CPU minutes stay over the budget, listed as ``ci_cpu_budget``. What is
left is the 14 transients that the rows need (six dc, six mismatch, the
ramp and the power run), about 240 time points a cycle of which about 190
fall within a few ns of the clock edges, and a machine that runs each of
them about 1.6 times slower when it is full. Tried and not kept: a looser
trtol and bypass (they moved the held samples, see above). Not tried: a
looser reltol in sign-off runs, and fewer MOS in the clock generator's switch
drivers.

Mismatch of the joined fingers
------------------------------

The first netlist of joined fingers gave each joined device ``m`` alone. The
kit's transistor subcircuits scale their mismatch draw by
1/sqrt(l*w*mult) and do not see ``m``, so in the mismatch bench a device of
36 joined fingers drew the spread of one finger, six times its mean's
(the CI run of 611e08e, whose mismatch figures are therefore pessimistic for
the OTA and bias). Fix: each joined device also carries ``mult`` equal to its
finger count, which gives one draw with the spread of the fingers' mean; it
enters only the kit's mismatch terms, so the runs without mismatch are
unchanged.

Model bench: a long compute phase
---------------------------------

The first deck for the model's compute residual let each compute run 600 ns
and read the output at 189 ns and at 599 ns, so that the late value stood for
the settled one. The output common mode rose from 0.82 V to 1.30 V over the
long compute at ss, 0 C (the switched-capacitor common-mode feedback is only
refreshed by the phase change), the summing nodes drifted with it, and the
differential steps came out 1% to 7% short of Cb/Cf times the precharge,
with signs that depended on the case order. Fix: the model bench runs the
settling deck itself, which keeps the modulator's 390.625 ns cycle, with two
more cycles of +0.3 and -0.3 V steps after the ones its rows read. The
settled value of each compute is taken from three reads 9.5 ns apart at its
end (the tail of one exponential), a tail that moves less than 3e-5 of its
value counts as settled, and one that turns back from an overshoot is taken
to move once more by its last motion. Each step is run with both signs and
the residuals come from the differences, because the OTA's offset enters the
compute and the hold with different gains (at ss, sample 1 the offset alone
made the hold look 1.5% larger than the compute).

Comparator offset in the model bench
------------------------------------

The comparator's own bench (two ramps of 0.2 mV a strobe, 44 us of
transient at 0.05 ns steps) took 193 s of the model bench's first run of
about 250 s at ss. Fix: ``benches/model/offset.sp`` finds the trip point by
bisection of single decisions from the operating point, 14 of them from
+-20 mV, in 2.6 s (-1.63 mV at ss, sample 1, where the ramps read -1.8 mV
in steps of 0.4 mV).

Static solution in the model
----------------------------

Fixed-point steps of s = ideal - ratio*e(s) diverge where the OTA's table
has less than about 13 dB of incremental gain, which the static curve from
the swing ramp reaches at its ends, and the first solver, which walked the
table one segment at a time, stopped after 8 segments of a table of 10 mV
rows. Fix: s + ratio*e(s) rises with s, so the model tabulates it once for
each feedback cap and solves on the segment whose ends bracket the ideal
value; a table on which it falls is refused.

Modulator transients: bypass and truncation error
-------------------------------------------------

With the agreement bench's four transistor runs and the model's 18 runs,
CI's CPU time would have grown by about 60 minutes. ``option bypass=1
trtol=10`` in the dc deck took 404 s against 584 s for the same run at tt,
+0.5 FS (two ``signoff sim`` runs side by side on clones of df0ddca, OTA and
bias extracted, the rest schematic), with the same weighted mean to five digits
(0.50045) and a loop residual of 313 uV rms against 295 uV, and the power
bench read 288.1 uW against 288.2 uW. It is kept in the dc, ramp and power
decks. In the mismatch deck the two ss samples then gave no figure ("vid is
not strictly increasing along the sweep"): bypass holds devices whose
voltages move by less than its tolerances, and the swing ramp's vid moves
by microvolts a step. The mismatch deck keeps ``trtol=10`` alone.

A model fault that model_sndr cannot catch
------------------------------------------

The planted model fault (one Cb unit left off the n side) takes the model's
peak SNDR to 35 to 37 dB at every corner and sample, but signoff's faults
check refuses it: model_sndr fails without the fault too (``signoff run
--only faults`` on a copy whose configuration holds the model bench and its
row alone: "fails without the fault too, so it can catch nothing"). It is
listed in signoff/pending until model_sndr passes.

Decimator flow under make test
------------------------------

In the clean-clone CI run of d630191 the flow bench gave no figure: ORFS
stopped at "No rule to make target ... 2_1_floorplan.sdc". The flow had run
clean from ``signoff sim``, but under ``make test`` its make inherited
MAKEFLAGS, MAKELEVEL and the jobserver of the make that started the sign-off.
Fix: ``flow/run.py`` starts the flow's make without them; a run through
``make -j3`` then routed the decimator again.

Slow OTAs among the slow corner's mismatch samples
--------------------------------------------------

In the same CI run the model bench read, at ss, 1.62 V, 0 C, a compute
residual of 3.8e-3 and a hold residual of 3.2e-3 at 0.95 V for sample 1,
1.1e-3 and 2.2e-3 for sample 3, and 7e-5 for sample 2, against 1.9e-4 in
compute without mismatch. The OTAs of samples 1 and 3 settle late (the
settling deck's own estimate at sample 1 was 186.6 ns against 164.1 ns
without mismatch) and the loop leaks, so the model's peak SNDR is 66.3 and
62.4 dB there against 71.4 dB for sample 2. Each block deck of the model
draws its own mismatch from the sample's seed, so these are other OTAs than
the modulator runs' of the same seed. An operating point read in the hold
before the first large step of each sample's settling deck (its own copy,
outside CI) shows the OTA's PMOS loads at the edge of their headroom: their
drains (fp, fn) sit at 1.470 V for sample 1 and 1.432 V for sample 3, 0.15
and 0.19 V under the 1.62 V supply, against 1.418 V (0.20 V) for the fast
sample 2, with the tail node at 0.231, 0.224 and 0.209 V. The cause within
the OTA is not found yet; model_sndr is listed.

CI time: a fourth attempt
-------------------------

The model and agreement benches add 4 transistor runs, 9 model runs, the
flow and 9 model runs of the planted model fault to CI. With bypass and the
looser truncation-error limit (above), the benches ordered longest first and
every core given to the modulator's configuration (the OTA's takes two jobs
beside it), the clean-clone CI run of c79cbb0 took 32 min 18 s and 205 CPU
minutes, against 31 min 15 s and 195 CPU minutes for the run of d630191, on
the order of the configuration and seven jobs, whose flow stopped at once
(see the decimator flow above) and which had no model fault. A run on 14c2282
(documents only after c79cbb0) gave the same figures in 40 min 16 s and 252
CPU minutes, each transistor run a quarter slower on the same machine, so the
machine's own speed moves these totals by as much as the changes above (the
run of 34aa050, the same figures again, took 36 min 10 s and 232 CPU
minutes). The
wall time and the CPU minutes stay over the 30 and 200 allowed and are listed
as ``ci_cpu_budget``. Not tried: fewer MOS in the clock generator's switch
drivers, and a model fault that a passing row can catch, which would make
its nine runs count.

Nested includes in the agreement bench
--------------------------------------

The agreement bench's first transistor runs stopped at once ("Cannot read
environmental variable ROOT"): the bench writes the dc deck on the sign-off
netlist with ``$ROOT`` replaced in the deck itself, but the harness that the
deck includes names ``$ROOT`` in its own includes, which ngspice reads from the
environment. Fix: every block deck of ``ambef/blocks.py`` runs with ROOT set
to the project's root.

Dead zone of the output-side switches at the slow corner
--------------------------------------------------------

A review of the drawn build (main at 4e1e5a4) swept the error network's
output-side transmission gate (24/24 um, nfet_01v8_lvt and standard
pfet_01v8, l = 0.15) over the passed voltage at ss, 1.62 V, 0 C: 372 ohm at
0.8 V, 2.2 kohm at 0.9 V, 5.1 kohm at 1.0 V, and the 24/1.68 um gate 32 kohm
at 1.0 V. Between 0.9 and 1.1 V the lvt nmos is nearly off and the standard
pmos not yet on, so the Cb top plate on the side whose output sat near 1.0 V
stayed 4.5 to 7.2 mV off that output at the end of the hold, and the held
errors of the ``dc`` run at ss, -0.5 FS fitted a cubic term of -0.146 s[n-1]^3
on the 2 s[n-1] path; the loop residual there was 2141 uV rms. Fix: every
switch that passes an output-side voltage takes the lvt pmos at its shortest
bin, l = 0.35 (``ambef_tgate_out``, 24/48 um on the Cf and Cb output plates,
2/4 um on the comparator network's samples). The switch bench
(``signoff sim signoff/ambef.toml switch``, commit 6b2cbb2) reads at most
369.5 ohm at ss, 0 C, 282.7 ohm at ss, 70 C, 158.9 ohm at tt and 108.6 ohm
at ff over vcm +- 0.55 V, where the old 24/24 um gate reads 4043 ohm at ss,
0 C. The ``dc`` bench at ss on the same commit read loop residuals of 205.8 and
198.9 uV rms at +0.5 and -0.5 FS (from 366 and 2141 uV) and mean errors of
0.035 and 0.020% FS. The OTA's own common-mode switches (2/2 um, standard
pmos) read up to 35.2 kohm at ss, 0 C; they charge 0.07 pF, about 2.5 ns, and
are kept.

The larger gates leak more. At ff, 1.62 V, 70 C (crossing ff_hot_low) the
switch bench's estimate of the droop that an open 24/48 um gate puts on a Cf
plate over one idle cycle (its current from an .op, between vcm + 0.55 V and
a plate at vcm) is 199 uV, through the lvt pmos in weak inversion (1.5 nA),
against 0.6 uV at ff, 1.98 V, 70 C. It is left as it is; the ``dc`` bench's
loop residual at the same crossing is in the crossings of the ranges.

Clock order with the larger output-side gates
---------------------------------------------

The output-side gates carry about 160 fC of signal charge at 0.95 V, which
stays off the held charge only if each capacitor's summing-side or vcm-side
switch opens first. The feedback cap's summing-side switch (fx) now opens with
the early phase and its output-side switch (fb) after p1, and the feedback cap
stays in the loop across the gap after phi2. The clock bench (commit 6b2cbb2)
reads at ss: fx 0.409 ns after p1e, 0.916 ns ahead of fb, no violation; at
ff: 0.202 and 0.849 ns, no violation. Measured at half the supply, the output
short (gap) starts 0.233 ns before fb has fallen at ff, while at the switches'
own thresholds the two are 0.41 ns apart at ff and 0.70 ns at ss; the cap's
summing plate is floating by then, so the overlap does not reach its charge,
and it is left as it is.

Common-mode drift at the end of the hold turned into a held difference
----------------------------------------------------------------------

With the lvt output-side switches (commit 6b2cbb2) the slow corner still
leaked. A least-squares fit of the held errors to
s'[n] = k FS (u - b) + a1 s'[n-1] - a2 s'[n-2] on the model bench's loop deck
(``benches/model/loop.sp``, 48 cycles of a slow input sweep, nominal corners)
read a1 = 2.00114, a2 = 1.00014, NTF(1) = 1 - a1 + a2 = -1.0e-3 at ss, against
-6.7e-5 at tt and +5.5e-4 at ff. The model on the sine of the sine target
(``make sine``) with those coefficients read 71.5 dB at ss against 84.9 dB for
the ideal loop. On the plateaus the loop is exact; read through one cycle at
ss with ``|s|`` = 0.77 V, the outputs' common mode rises 75 mV above its end
value while the falling output slews in the hold, and 5 ns before the end of
the hold it still drifts at 0.45 mV/ns, 19 mV below vcm.

Copies of the error network of commit fda6fb1 with single parts replaced by
ideal ones (outside the repository, the same loop deck at ss; every block from
its schematic, the OTA and bias from their extraction, as in all the runs of
this section) located it:

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Change at ss
     - a1
     - NTF(1)
   * - none
     - 2.00114
     - -1.0e-3
   * - ideal OTA (5 mS, 20 Mohm, common mode held at vcm)
     - 1.99994
     - +8.5e-5
   * - every switch ideal (200 ohm)
     - 1.99943
     - +3.5e-4
   * - Cb's output-side switches ideal
     - 1.99935
     - +2.3e-4
   * - Cb's bottom-plate switches ideal
     - 2.00100
     - -1.0e-3
   * - Cf's output-side switches ideal
     - 2.00103
     - -9.5e-4
   * - 20 pF from vcm to ground
     - 2.00113
     - -9.4e-4
   * - Cb's output-side switches 48/96 um
     - 2.00043
     - -2.1e-4
   * - Cb's bottom plates joined to each other (8 um nmos, 1.68 um pmos), weak pins to vcm
     - 1.99990
     - +3.9e-4

Cause: with each Cb bottom plate held at vcm, the drift of the outputs' common
mode drives a current of Cb dVcm/dt through each output-side switch. That
switch reads 47 ohm at 0.35 V, 195 ohm at 1.13 V and 366 ohm at 0.9 V at ss,
0 C (a DC sweep of 24/48 um, 1 mV across it), so the high output's Cb plate
lags its output by about 1 ns more than the low one's, and the sampled
difference carries a part that grows with ``|s|`` and follows its sign: the
2 s[n-1] path 0.06% strong. An ideal OTA holds the common mode, and an ideal
switch has one resistance on both sides; either removes it. Fix: Cb's bottom
plates are joined to each other by one switch in the hold, with two weak lvt
pins (0.42/8 um) that keep them near vcm over many cycles, so only the
differential current flows through the output-side switches. The join's width
was chosen on the same deck at the three nominal corners:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Join switch (lvt nmos, with 1.68 um pmos)
     - NTF(1) ss
     - NTF(1) tt
     - NTF(1) ff
   * - bottom plates at vcm (before)
     - -1.0e-3
     - -6.7e-5
     - +5.5e-4
   * - 3 um
     - +1.7e-3
     -
     -
   * - 6 um
     - +3.4e-4
     - +4.7e-4
     - +6.0e-4
   * - 8 um
     - +3.9e-4
     - +4.4e-4
     - +6.4e-4
   * - 12 um
     - +4.5e-4
     - +5.1e-4
     - +7.5e-4
   * - 24 um
     - +4.2e-4
     - +6.1e-4
     - +9.0e-4
   * - 8 um, pmos 8 um (kept)
     - +3.7e-4
     - +4.1e-4
     - +4.7e-4
   * - 8 um, pmos 12 um
     - +3.4e-4
     -
     - +3.2e-4

The ideal model with only these coefficients changed reads, on the sine
target's stimulus, a median of 83 to 90 dB for NTF(1) from 0 to +6e-4, 80.5 dB
at +8e-4, 79 dB at +1e-3 and 69 to 70 dB at -1e-3 (ten draws of a1 and k each,
Icarus), so the aim is a small positive NTF(1) at every corner: the loop's two
zeros then sit just inside the band. An 8 um nmos is kept, two steps from the
3 um that failed at ss. The wider the join, the weaker the 2 s[n-1] path at
ff: its channel charge is shared unequally by the two plates through the
output-side switches. A pmos of 8 um, whose channel charge offsets the nmos's,
took NTF(1) at ff from +6.3e-4 (pmos 1.68 um, commit f90e304) to +4.7e-4; the
committed cell (fe0140d) reads +3.7e-4, +4.1e-4 and +4.7e-4 at ss, tt and ff.
The fit leaves 155 uV rms at ss (40 uV at tt and 45 uV at ff) that no linear
term holds: terms in s[n-1]^2 and s[n-2]^2, which the model does not carry.
The sine target's transistor runs give the figures that count (datasheet).

The model takes the fitted loop
-------------------------------

The model used to build the loop from the capacitor ratios, the OTA's static
curve and the settling and hold residuals; it read 62.4 to 71.4 dB at ss with
noise while the transistors leaked far more, because none of those blocks
carried what the switches and the common mode do. The model bench now runs the
loop deck above at its corner and sample, fits k, the input's own k, a1 and a2,
and the model takes them, with the ring's three Cf scaling each cycle by their
own deviation from the ring's mean; the static curve and the residuals enter
less the slope that the fit already holds. The agreement bench prints the
NTF(1) fitted on both sides. The loop deck adds about 1.5 CPU minutes to each
model run.

Swing fixture stopped on a timestep
-----------------------------------

In a trial of the lvt output-side gates the mismatch run at ss, sample 2
stopped at 37.7 us with "timestep too small" on the swing fixture's forced
common-mode source (``bscm`` in ``benches/swing.spice``), an ideal source on
the second OTA's own cmc node with cc and cs across it from the outputs, which
the changed time points of the modulator's switches ran into. Fix (commit
fda6fb1): the steady state reaches cmc through 1 Mohm (``rscm``) and settles
there against cc, cs and the sink gates. The swing figures at tt and ss, 0 and
70 C are unchanged to the 10 mV step, and the mismatch run at ss, samples 1 and
2, runs through (swing 1.04 to 1.07 V). The swing is still measured on a
second OTA (``mismatch_swing_instance``).

Swing ramp's corners, and a settling post that stopped on a faulty OTA
-----------------------------------------------------------------------

The clean-clone CI run of 38873a8 failed twice. The mismatch run at ss,
sample 4, stopped on "timestep too small" at 58.43 us, 0.43 us after the
swing ramp's end corner at 58 us, with the second OTA's loop saturated; fix:
the ramp ends with the transient (60 us). With that, ota_swing at ff, 0 C
stopped with "vid is not strictly increasing": the whole range is linear
there, and the solver's first steps after the ramp's first corner moved vid
by 40 uV, as much as the ramp's lag; fix: the ramp runs from -1.3 to 1.3 V
and the post reads it from 1 us after its first corner (ota_swing at tt, ss
and ff within 4 mV of the run before; 1.253 V at ff, 0 C, the end of the
range read). The same run did not catch the planted standard-nmos
transmission gate: the settling post stopped on the faulty OTA's compute,
which settled just on the wrong side of zero, instead of printing a figure
for ota_settling. Fix: a compute that settles on the wrong side reads a
residual over 1; the faulted run then printed 188.8 ns and the fault is
caught (CI run of 827aca5).

Swing on the modulator's own OTA
--------------------------------

The mismatch bench read the linear swing on a second OTA of the same corner
and seed, whose mismatch draw is its own (design review C4 and D5). It now
reads it on the modulator's own OTA after the conversion, in the same
transient (``benches/swing_own.spice``): from 60.05 us the clocks are parked
in phi1, phi1 held high and phi2 low through 1 ohm switches against the
harness's 50 ohm sources, so the OTA keeps the hold's load, and at 60.1 us a
unity loop takes its inputs and its cmc node through switches while vt
ramps.

A first version ramped vt at 46 mV/us over 56 us, as the OTA bench's fixture
does. At ss both samples of a trial had not finished after 30 minutes (the
command's time-out), where the second OTA's fixture takes about 6 CPU minutes
a sample: the clock sources' edges still set breakpoints every half period,
so the ramp took about 270 time points a microsecond, each dearer than a
conversion point. Fix: the deck lets the clock sources give their last
pulses before the park (the pulse's count, set with alter), and the ramp
runs at 200 mV/us over 13 us, read from 0.5 us after its corner. At ss,
samples 1 to 3, the swing read 1.0665, 0.9898 and 1.0784 V at 200 mV/us,
1.0777, 0.9998 and 1.0781 V at 100 mV/us and 1.0439, 0.9766 and 1.0555 V at
400 mV/us: the faster ramp's lag reads the swing lower, and 200 mV/us is
within one 10 mV read step of 100 mV/us. The three samples took 24.1 CPU
minutes at 200 mV/us, 43.9 at 100 mV/us and 17.3 at 400 mV/us, against
17.9 for the second OTA's fixture, all run at the same time on this machine
(signoff sim, three jobs each, outside CI).

Transistor sine at the slow corner: four attempts
-------------------------------------------------

The sine target (``make sine``: 4096 counted cycles of a 0.6 FS sine in bin 5,
no device noise, Hann window, 16 bins in band, OSR 128) reads 84.93 dB for the
ideal loop with the project's SNDR measure, so "within 4 dB of the ideal loop"
is 80.9 dB. Each attempt below ran the transistor modulator (every block from
its schematic, the OTA and bias from their extraction) at tt, ss and ff, and
the model at the same corner without noise; the runs are the target's two
runs and its report, into ``build/sine*/CORNER`` of the working copy.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Build
     - ss
     - tt
     - ff
   * - 1: output-side gates of lvt pmos (cells of fda6fb1)
     - 66.29 (model 71.50)
     - 83.03 (model 82.42)
     - 80.99 (model 81.94)
   * - 2: Cb's bottom plates joined, 8/1.68 um (f90e304)
     - not run (model 93.04)
     - not run (model 88.55)
     - not run (model 80.60)
   * - 3: the join's pmos 8 um (fe0140d)
     - 78.21 (model 90.64)
     - 84.12 (model 87.60)
     - 83.53 (model 83.16)
   * - 4: input switches 16/16 um (1138ff3)
     - 85.04 (model 89.12)
     - 82.86 (model 86.64)
     - 85.55 (model 85.04)

The transistor runs of build 2 were stopped for build 3 once the loop fit had
shown its NTF(1) of +6.3e-4 at ff. In build 3 the in-band floor at ss is 90.2 dB
under the tone, better than the ideal loop's, and the third harmonic at
-78.5 dBc sets the SNDR (second harmonic -97.9 dBc); at tt the third is
-86.3 dBc in build 1. The model carries no harmonic of the input path, which is
why it reads 12 dB over the transistors at ss.

Cause of the third harmonic: copies of the error network of fe0140d with one
group of switches ideal (the loop deck at ss) cut the fit's residual from 155 uV
rms to 74 uV with ideal input switches and to 90 uV with ideal Cu compute and
bottom-plate switches, while ideal DAC (156 uV), Cb compute (129 uV) or Cf
summing-side switches (161 uV) left it. The input switch (3/3 um, 12.5 kohm at
vcm + 0.21 V, ss) opens after Cu's bottom plate, so its own charge does not
reach Cu, but its resistance sets how the bottom-plate switch's channel charge
divides between vcm and Cu, and that resistance follows the input. Widening it
read 106, 87 and 81 uV at 8, 16 and 24 um. Fix (build 4, commit 1138ff3): 16/16
um input switches, with the input-phase inverters raised to 0.84/2.52 um; the
clock bench with its loads brought to the error network reads no violation at
tt, ss and ff, and the input switches open 0.945 ns after p1e at ss and 0.686
ns at ff. The loop fit reads NTF(1) of +4.6e-4, +4.0e-4 and +4.5e-4 at ss, tt
and ff.

Build 4 reads the ideal loop's 84.93 dB within 2.1 dB at every corner; its
harmonics are -95.6 and -88.2 dBc at ss, -87.1 and -88.9 dBc at tt and -96.0
and -89.9 dBc at ff (second and third). The model without noise reads 4.1 dB
over the transistors at ss and 3.8 dB at tt, 0.5 dB under them at ff: it
carries no harmonic of the input path and none of the loop fit's residual
(listed as ``sine_model_gap``).

Output common mode off vcm
--------------------------

The dc bench's ``output_cm_mv`` (largest offset of the outputs' common mode
from vcm at the end of each hold, bits 17 to 143) read 55.3 mV at tt, 63.0 mV
at ss and 43.6 mV at ff at +0.5 FS on the drawn OTA, against the project's
15 mV row, and 15.5 mV at tt with the OTA and bias simulated from their
schematics. The common-mode feedback is switched-capacitor, so its steady state
is where cs, charged to vcm - cmref in p2, no longer moves charge onto cmc in
p1, and any charge that the clocks put on cmref, cmc or the cs plates before a
switch opens is sampled as an offset.

Cause in the layout: every gate finger of the feedback's switches had its own
met1 drop, 0.14 um beside the plate and cmref drops, from a clock track low in
the channel, which coupled 6.4 fF from p2 and from p2_b onto cmref and 5.6 fF
from p1 and p1_b onto cmc. The two phases of a switch do not cancel, because
p2 is made from p2_b by an inverter, so p2_b rises before p2 falls and the
nmos alone still conducts at about 0.67 V. In a probed copy of the dc deck at
tt cmref rose 66 mV before p2 fell. Moving the wiring capacitance of
the extraction onto the supplies brought the figure to 15.9 mV, and removing
the clock couplings alone to 19.6 mV.

Fix: the clock tracks run beside the switch rows, and each switch strip joins
its gates on li with one drop past the diffusion. cmref to p2 fell from 6.35
to 1.3 fF and cmc to p1 from 5.6 to 1.3 fF. ``output_cm_mv`` at +0.5 FS then
read 27.0 mV at tt, 44.9 mV at ss and 12.4 mV at ff on the extraction (dc
bench, before the CI run), with DRC, LVS and the OTA's own configuration
passing.

The rest is the circuit's. The sinks' controlled part carries the branch
current less the fixed part's, at a density that differs from cmref's diode
and moves over the corners (schematic: 15.5 mV at tt, 32.8 mV at ss, 2.1 mV at
ff), and the standard pmos of the four switches on cmref and cmc, which do not
conduct at 0.67 V, add clock feedthrough. Two changes were tried on schematic
copies and not taken. A replica of one side at a sixteenth, as cmref, put the
common mode 44 to 70 mV over vcm at ss, 0 C (settling deck), because its
single narrow pmos fingers gave a mirror ratio 24% off, and the branch
current, a difference of two currents, doubles that error. At an eighth with
matching fingers it would draw about 9 uA more at tt, which the power row
does not leave. Removing the four pmos gave 10.1 mV at tt but 29.5 mV at ss.
The row stays in the pending list.

A later reading of the dc bench at +0.5 FS on the drawn OTA (its folders
rerun with the node voltages read at 40 us, outside CI) splits the figure.
The outputs' common mode sat 26.4, 43.9 and 11.4 mV under vcm at tt, ss and
ff, all on the same side; cmc sat 15.3 and 29.7 mV under cmref at tt and ss
and 0.2 mV over it at ff, so the switches' charge adds 11 to 15 mV and the
rest is the sinks' need. cmc stays at 0.655 to 0.657 V at the three corners
while cmref moves from 0.655 to 0.686 V: the sinks' controlled part carries
the branch current less the fixed part's, and the branch, the recycling
mirror's output less the pair's half, falls at ss where the mirror output has
the least headroom (its drain at about 0.19 V under the supply against the
diode's 1.16 V). A cmref diode of another size moves every corner alike and
cannot bring a 33 mV spread within 15 mV of zero.

Slow settling among the slow corner's mismatch samples
------------------------------------------------------

With the kit's mismatch, the compute settling at ss, 1.62 V, 0 C read 187.0,
146.6, 172.2, 148.2, 163.6 and 175.0 ns for samples 1 to 6 on the drawn OTA
(settling bench, project row ``ota_settling_mismatch``, at most 170 ns), and
162.8 ns at most at 70 C. The mismatch draws follow the order of the devices
in the netlist, so the schematic's samples are other OTAs (172.6, 176.6,
172.5, 169.3, 160.2 and 167.3 ns at 0 C).

Cause: the bias chain's mismatch, not the OTA's signal devices. Removing the
mismatch of the bias generator's mirror and core and of the OTA's ib, vbpc
pull-down and vbpc diode brought drawn sample 1 from 187.0 to 161.7 ns, while
removing it from the pair, mirrors, sinks, tail and cascodes changed nothing.
In that sample the bias gives 1.81 uA against 2.41 uA and the tail 59 uA
against 80 uA. The narrow vbpc diode (0.42/2.4, strong inversion) then lets
vbpc rise from 0.270 to 0.339 V, the fold nodes rise 39 mV, the mirror outputs
keep 0.150 V instead of 0.189 V, and on the 0.95 V step the rising side's
mirror output enters triode and delivers 44 to 48 uA instead of 61 to 69 uA.

Attempts on schematic copies (drawn sample 1 estimated by the same edit in a
copy of the extraction), none taken. A high-vt vbpc diode (1/3.1) brought the
schematic's samples under 170 ns (169.5 ns at worst) but drawn sample 1 only
to 180.7 ns, took 0.02 V of swing at ss and tt, 0 C, and needs a high-vt
implant that the drawing script does not draw. Longer standard diodes (l = 3
to 6) reached 168.3 ns for drawn sample 1 at l = 6, but even l = 2.7 lost
0.05 V of swing at ff, 1.62 V, 70 C and l = 4.5 about 0.2 V. Larger bias
mirror and core devices gained at most about 5 ns.

Third attempt, a cascode bias that tracks the cascodes: the vbpc diode
replaced by a diode at the cascodes' current density (2.4/1) over a pmos of
1/6 or 1/8 in triode whose gate is on vbpc, so that the mirror outputs sit
at that pmos's drop under the supply whatever the cascodes' own gate voltage.
It was tried on copies of the extraction at ss, 1.62 V with the six mismatch
samples (settling bench folders rerun with the one edit, outside CI). At 1/8
every sample settled within 170 ns at 0 C (169.6 ns at worst, 149.3 ns at
70 C; at 1/6, 172.7 ns), but the mirror outputs then sit at 1.316 V, 0.30 V
under the supply against 0.19 V, and the cascodes leave saturation at the top
of the held swing: ota_swing read 0.62 V at ss, 70 C, 0.65 V at tt, 70 C and
0.54 V at ff, 1.62 V, 70 C at 1/8 (0.71, 0.78 and 0.60 V at 1/6) against
0.83, 0.96 and 0.77 V. It does not track the mismatch: in sample 1 the mirror
outputs sat 42 mV over the typical sample's, as they do with the plain diode
(40 mV), because the triode pmos's drop falls with the bias current as the
diode's gate voltage does. Not taken.

The same runs weighed where sample 1's delay comes from. With the area of the
bias generator's mirror, core and resistor four times larger (same w/l, so
half the mismatch), sample 1 read 181.3 ns; with the OTA's ib diode, tail,
fixed sinks and bias pull-downs four times larger (all at l = 2), 184.6 ns.
Its bias current is 25% low and the pair's gm with it, so its time constant
is near a quarter longer than the typical sample's, and a mend of the
cascode's bias alone can buy that only with swing. A bypass capacitor of
1 pF from vbpc to the supply made every sample slower (189.1 ns for
sample 1): vbpc follows the cascodes' sources through their gate capacitance
during a step, and that helps. The row stays in the pending list with these
three attempts; within the power row the remaining mend is a current margin
at ss, which the constant-gm bias gives only with more current at tt.

Model's peak SNDR at the fast and slow corners: four attempts
-------------------------------------------------------------

In the CI run of 827aca5 the model's peak SNDR missed 70 dB in three of nine
runs: ff samples 2 and 3 (68.72 and 69.78 dB), where the thermal estimate
sets it, and ss sample 1 (68.18 dB), whose OTA settles late. Four design
changes were tried on copies of 9ba89b2, each run with ``signoff sim
signoff/ambef.toml model`` at the corners named, three samples, outside CI.
Where the OTA changed, the same edit went into its schematic and its
extraction, so that the sign-off's comparison of the two still held.

1. Larger capacitors at the same current. Every unit of the error network
   and of the OTA benches' loads from 19.2 to 22.2 um a side (0.75 to about
   1.0 pF, all ratios kept; switches and OTA as drawn). ff: 71.81, 69.61
   and 70.57 dB. ss: 45.78, 68.94 and 55.80 dB, with compute residuals up to
   1.7e-2 and hold residuals up to 0.14 at 0.95 V for sample 1: the OTA does
   not settle the larger load. Not taken.
2. A larger input and reference gain, k from 1/4 to 0.30 (Cu and Cr units
   21.0 um a side), so that the same thermal noise is smaller against the
   signal. ff: 72.12, 69.56 and 70.09 dB. ss: 53.08, 71.99 and 74.54 dB; the
   loop fit's held error reaches 0.85 to 0.92 V, and sample 1's OTA fails
   on the larger steps. Not taken.
3. Larger capacitors as in 1 with a third more OTA current at the same
   current densities: every OTA transistor but its ib diode 1.34 times
   wider, and so 1.34 times the current. ff: 72.07, 70.09 and 71.03 dB;
   ss: 69.53, 71.42 and 73.43 dB; ``power`` at tt 375.9 uW against 300 uW.
   The 91.2 uW that 0.34 times more current added puts the OTA at about
   268 uW of the drawn build's 284.7 uW. Not taken.
4. As 3, with the bias resistor lengthened at each corner to stand for a
   switched-capacitor resistor, whose value 1/(fs C) follows the MIM corner
   (the OTA design equations, bias). The kit's res_high_po of 1 x 52 reads
   19.20 kohm at ss, 0 C, 17.27 kohm at tt, 27 C and 15.24 kohm at ff, 70 C,
   and a 19.2 um MIM unit 0.843, 0.749 and 0.660 pF at ss, tt and ff
   (operating points of one resistor and one unit). Keeping ss as in 3 and
   the resistor at 19.20 kohm times 0.843 pF over the corner's unit gives
   l = 65.1 at tt and 83.7 at ff. power at tt: 299.3 uW. tt: 73.69, 72.15
   and 72.65 dB. ff: 72.58, 70.52 and 71.21 dB. ss is attempt 3's run (the
   same resistor there): sample 1 reads 69.53 dB, its peak at 0.6 FS, and
   falls to 68.89 dB at 0.7 FS and 66.95 dB at 0.8 FS, so its loss is now
   large-signal, the OTA's swing and settling at 1.62 V with its 25% low
   bias current (slow settling among the slow corner's mismatch samples).
   ``ota_ac`` on the same copies read thermal_inband of 5.92e-9 to 9.24e-9
   V^2 (noise factor 3.39 to 4.15) and hold gain of 86.06 to 88.26 dB; it
   runs both temperature ends with the resistor set for the model's
   temperature, so its 0 C figures at tt and ff are not an SC bias's.

Attempt 4 is a resistor standing for a switched capacitor, not the circuit.
At today's 3 uA core the capacitor would be 1/(2.56 MHz x 21.6 kohm), about
18 pF of MIM against the error network's 44 units of 0.75 pF, or a lower core
current with a smaller one, plus the filter that its charge pulses need, a
start-up that works before the clock runs, and an equivalent for the .op,
.ac and .noise decks, where a switched capacitor carries no current. It
leaves no power margin (299.3 against 300 uW) and still misses ss sample 1.
model_sndr stayed in the pending list with these four attempts until the
OTA's widening and the 0.81 pF units below met it.

The model's figure also moves with the seed of its thermal noise. Its 2^15
samples leave 128 bins in the 10 kHz band, so one record's noise estimate
spreads by about 0.4 dB. On the CI run's ff sample 2 parameters, the model
alone read 68.72, 69.49, 68.93, 69.65, 68.99 and 69.36 dB with seeds 2, 5
and 11 to 14, 69.19 dB on average, so that sample misses 70 dB at each of
those seeds. Its SNDR at 0.1 FS, 50.8 to 52.4 dB over the same seeds, stays
under samples 1 and 3 (53.2 and 52.9 dB in the CI run). Its
parameters without thermal noise read 80.07 dB at 0.7 FS and 74.62 dB at
0.85 FS (76.27 dB with exact loop coefficients), so near the peak the 1-bit
loop's own noise adds to the thermal estimate. The record length is left as
it is, since four times the samples would make each sweep about four times
as long; the bench keeps its fixed seeds.

The model's noise seed is the sample's number at every corner, so a sample
draws the same sequence at tt, ss and ff, scaled by each corner's estimate.
In the CI run of ba9ed40 the draw of sample 2 put 1.25 to 1.32 times the
.noise estimate into the band at 0.7 FS at all three corners, and samples 1
and 3 0.64 to 0.81 times (doc/budget.py on that run's model folders); ff
sample 2 read 69.94 dB there, the only one of the nine runs under 70 dB. In
the CI run of 12011b6 (0.81 pF units) the ratios were 1.26 to 1.39 and 0.65
to 0.76, and ff sample 2 read 70.09 dB. A longer record or more samples
would narrow that spread; neither was tried.

Wider OTA devices at the same current
-------------------------------------

The four attempts above changed the loop's capacitors and currents. A fifth
change, tried first on copies of the extraction as the others were, kept the
currents and made the OTA's transistors wider (every one but the common-mode
switches, by the same factor; on the copies only w, so the junctions stayed
as drawn), so that each works at a lower current density. ``ota_ac`` and ``ota_swing`` on the edited
extraction, against the drawn build of 9ba89b2 (CI run of 827aca5):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - drawn
     - 1.34 times
     - 1.7 times
     - 2 times
   * - hold gain, ss, 70 C (dB)
     - 85.56
     - 85.93
     - 86.11
     - 86.19
   * - swing, ss, 70 C (V)
     - 0.83
     - 0.92
     - 0.97
     - 0.99
   * - swing, ff, 1.62 V, 70 C (V)
     - 0.77
     - 0.85
     - 0.90
     - 0.93
   * - noise factor, ff, 70 C
     - 4.28
     - 4.06
     - 3.95
     - 3.89
   * - phase margin, ff, 0 C (deg)
     - 64.2
     - 61.6
     - 59.4
     - 57.7

The saturation voltages fall with the density, which gives the outputs room
at both ends, and the gain at 70 C rises a little. The settling bench at ss
with six mismatch samples read 177.0 ns for sample 1 at 1.7 times (187.0 ns
drawn) and 168.6 ns at 2 times; with the bias generator's core, mirror and
resistor at four times the area as well (20/2, 80/2, 16/2 and 2/104, the same
w/l), 1.7 times read 165.0 ns, with every other sample within 156.3 ns. At 2
times the swing bench could not be read at ff, 0 C: with 89 dB of gain a
10 mV read step moves vid by about 0.35 uV, and the solver's noise on vid
made it step back at 115 of 256 points.

First fix: the OTA drawn at 1.7 times (the half units at 2.12 um rather than
2.125, since a width of 2.125 put the drawing script's contact column off the
5 nm grid and DRC found mcon sizes and spaces out of rule), and the bias core
at four times the area. DRC, LVS and signoff/ota.toml passed, and the planted
layout fault is the same slip on the new table. Its clean-clone CI run
(1357d46, 27 min 56 s) met ota_settling_mismatch (160.8 ns at most), and so
failed on that row's entry in the pending list, which was then removed; it read
a hold gain of 85.98 dB at ss, 70 C, 0.02 dB under the 86 dB aim, a swing of
0.97 V at ss, 70 C, model_sndr of 69.83 to 73.66 dB (ff sample 2 under 70)
and an output common mode of 24.2 to 53.9 mV (44.9 mV at most before). The
swing bench had to read its ramp from 3 us after the corner there: at ff,
0 C vid stepped back by up to 3 uV until 1.7 us after the corner and by 8 nV
at 2 us.

The steps back were the trapezoidal integrator's ringing, not noise of the
solver's tolerances: the raw vid rang by about 5 uV from one time point to
the next, and the 10 mV read steps, about 215 ns apart on the ramp, alias it
into a slow wander, where a read step at 89 dB of gain moves vid by only
0.35 uV. reltol 1e-4 left it in. With gear integration in the swing deck the
raw vid runs smoothly (0.55 uV per 200 ns at ff, 0 C) and no step goes back
from 1 us after the corner, at 1.8 times as well, so the deck reads from 1 us
after the corner again.

Second fix, built in ba9ed40: the OTA at 1.8 times the first sizing (half units
2.25 um, diodes 0.76 um), the swing deck on gear. On the new extraction, run
as signoff sets them up outside CI: hold gain 86.04 dB at ss, 70 C, swing
0.99 V at ss, 70 C and 0.92 V at ff, 1.62 V, 70 C, compute settling with
mismatch at most 155.5 ns at ss, 0 C, hold settling 141.1 ns at ss, 0 C
(133.7 ns at 1.7 times, against the 150 ns row), power 276.1 uW at tt, and the model's peak SNDR 71.26 to 74.01 dB at
ss and 69.94 to 71.57 dB at ff. The mirrors and the sinks keep 0.18 and
0.16 V at ss, 0 C, the mirror diodes' vsg is 1.12 V. Its clean-clone CI
run (ba9ed40, 21 min 41 s, 111.6 CPU minutes) read model_sndr of 69.94 dB at
ff sample 2, the only one of nine runs under 70 dB, power 276.1 uW at tt and
an output common mode of 24.7 to 53.7 mV.

Error-network units of 0.81 pF
------------------------------

The widening left ff sample 2 of model_sndr 0.06 dB short, set by the
thermal estimate, and 23.9 uW of the power row unused. A fifth attempt at
the row spends that power on capacitance at an unchanged time constant: every
unit of the error network and of the OTA benches' loads from 19.2 to
19.95 um a side (0.749 to 0.808 pF at tt, ratios kept), the bias resistor
from 2/104 to 2/96.5 for about 1.08 times the current, and the OTA's
transistors about 1.08 times wider again (1.94 times the first sizing), so
that their densities stay. Widths were picked so that every contact column
stays on the 5 nm grid (the lesson of the 2.125 um half units above).
On the new extraction, run as signoff sets them up outside CI: power
298.5 uW at tt, thermal_inband 6.71e-9 to 1.07e-8 V^2 (1.13e-8 before),
hold gain 86.17 dB at ss, 70 C, swing 0.98 V at ss, 70 C and 0.91 V at ff,
1.62 V, 70 C, compute settling with mismatch at most 158.2 ns and hold
settling 140.4 ns at ss, 0 C, and the model's peak SNDR 71.18 to 73.75 dB at
tt, 70.55 to 73.37 dB at ss and 70.09 to 72.29 dB at ff. Every run meets
70 dB, ff sample 2 by 0.09 dB and the power row by 1.5 uW; the seed spread of
one record (about 0.4 dB, above) is larger than the first margin, so the row
is met on the bench's fixed seeds, not with room. The plan's unit was
0.75 pF (listed as errnet_unit). The planted Cb-unit fault is now counted by
the faults check.

Its clean-clone CI run (12011b6, 21 min 20 s, 107.3 CPU minutes) read the
same figures (every row above is a sign-off row run there), caught all four
planted faults (the Cb-unit fault at 34.4 to 36.2 dB), and read an output
common mode of 24.8 to 52.5 mV and a bias area of 4912.6 um2 (the shorter
resistor).

The decimator's earliest bit_in
-------------------------------

The decimator's SDC gave bit_in an earliest arrival of 1 ns after phi1, taken
as "a few ns" and never measured on the modulator. In the transistor modulator
bit_out follows d through the clock generator's output latch, which opens two
inverters after the phi1 pin. A run outside the repository (the datasheet's
source and load conditions, DC inputs of +0.5 and -0.5 FS, 0.1 ns steps) read
0.31 to 0.37 ns from phi1 to bit_out at ff, 1.98 V, 70 C, 0.43 to 0.53 ns at
tt and 0.62 to 0.92 ns at ss, 1.62 V, 0 C: under 1 ns at every corner. The
clock generator, which sets this delay, is simulated from its schematic, since
it is not drawn. The flow's hold repair and flow_hold were thus computed
against an arrival that does not happen. The routed decimator was not harmed,
but in another floorplan or behind a deeper clock tree the check could pass
while the new bit is taken at the edge that should take the old one. The clock
generator's bench measures the strobe and DAC delays after phi2 and no delay
of bit_out after phi1, so no bench of the project saw it.

Fix: the earliest arrival of bit_in is 0 ns, since bit_out cannot change
before phi1 rises at the pin. With it, ``signoff sim signoff/ambef.toml flow``
(ORFS with this SDC) found no hold violation under the repair's 0.2 ns margin,
so the routed design is unchanged, and the timing of the routed design with
its parasitics and the 5% derate reads 0.1459 ns of hold slack at the fast
corner, now on the path from bit_in to integrator1[2] (0.31 ns of clock
latency, 0.43 ns of data path), in place of the synchroniser's removal check
(0.2077 ns). The slow corner reads 0.4316 ns, and setup 327.04 ns. The
clean-clone CI run of b35c735 read the same.

The gap after phi2 with Cf(n) alone in feedback
-----------------------------------------------

The light-load phase margin of the plan's review (design review E4) was first
read on ``ota_ac``'s hold fixture with Cb's capacitors taken off and the
comparator network's 0.6 pF and 0.4 pF of wiring kept on each output, on the
schematic of the OTA's first sizing: 25.0 to 41.6 deg. The circuit has no such
state. Cb's output-side switches take p1, and the comparator network's
sampling switches take insp and insn, which the clock generator forms from p1
(insp is p1 and not chop). In the gap after phi2 both are off the outputs, and
Cf(n) alone is in feedback through its summing-side and output-side switches,
with about 0.1 pF of wiring and the off switches on each output.

A loop-gain run outside the repository on the drawn, widened OTA (extraction
with its own bias, loop broken at the OTA's gates with voltage and current
injection) read 2.8 deg at ss, 1.62 V, 0 C (unity gain at 76 MHz), 9.7 deg at
ss, 70 C and at most 13.5 deg at any corner; 0.6 deg at ss with low
resistors and capacitors, and 1.4 to 10.2 deg with the kit's mismatch at ss.
With 0.6 pF added on each output it read 14.9 deg at ss, 0 C, and with 0.9 pF
19.7 deg, so the missing load and the widening both make the difference. In
the modulator's transients the state lasts about 6 ns a cycle, the outputs
stay within a few mV until Cb joins, and the held errors and the means are
unaffected, which is why no conversion row fails.

Fix: the pending row and E4 say what the state is and that the widened OTA
fails 55 deg in it at every corner. No circuit was changed and no bench of
the state is built; the row stays listed.
