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
about 2.1 times as long. The check compares every bit with the sign
of w computed from the simulated held errors.

Comparator network gain
-----------------------

The comparator network delivers w about 6% low (coefficients 0.946, 0.940 and
0.943 for the input, Cb' and the four-unit caps), against 5% planned. The
ratios agree within 1%, so the loss is uniform. Cause: about 40 fF on each of
wp and wn from the share switches' channels and the comparator's input pair.
A smaller input pair (8 by 1.5 um) gave 5.1% but missed the offset budget, so
the larger pair was kept. A uniform loss only scales w, which the sign
decision ignores. Not fixed yet.

Compute settling at the slow corner
-----------------------------------

``settling`` at ss, 1.62 V, 0 C settles to 0.05% in 183 ns against the limit of
170 ns (164 ns at 70 C, 134 ns at tt 0 C). The compute loop crosses near
6.8 MHz, a time constant of about 23 ns, because the output carries about
4 pF against the 3.0 pF of the budget: Cf in series, the CMFB capacitors and
the switch and cascode junctions. Widening the input pair from 40 to 60 um
gave 182.7 ns, since its gate capacitance lowers beta as much as its gm rises.
Open, and listed in the pending list with the best figure.

OTA current over its budget when hot
------------------------------------

The constant-gm bias makes the OTA current rise with temperature. The OTA draws
84 uA at tt, 0 C, 107 uA at tt, 70 C and 130 uA at ff, 70 C against 100 uA
planned, and the bias itself 10.2 uA at ff, 70 C against 10 uA. The power row
at tt, 1.8 V is met (202 uW against 300 uW).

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
