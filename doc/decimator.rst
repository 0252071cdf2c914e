Sinc3 decimator
===============

The decimator ``ambef_sinc3`` (rtl/ambef_sinc3.sv) turns the modulator's
bitstream into 24-bit words at 20 kS/s. It is a third-order cascaded
integrator-comb filter by 128, clocked by phi1 at 2.56 MHz. Its transfer
function is ((1 - z^-128) / (1 - z^-1))^3, so a bit of 1 (+1) on every cycle
gives a word of +2^21 and a bit of 0 (-1) gives -2^21.

Three integrators take the bit as +1 or -1 on every rising edge of phi1. Their
adders wrap modulo 2^24, which is harmless because each word fits in 24 bits
and the combs take differences. On every 128th edge the three combs, each with
a delay of one word, form the new word from the third integrator, and
``word_valid`` is high for the cycle that follows.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - phi1
     - input
     - bench clock phase, 2.56 MHz (390.625 ns)
   * - rst_n
     - input
     - active low, asserted asynchronously, released through a two-flip-flop
       synchroniser
   * - bit_in
     - input
     - the modulator's bit_out, 1 for +FS; it changes after phi1 rises and is
       taken at the next rising edge
   * - word[23:0]
     - output
     - two's complement word, held until the next one
   * - word_valid
     - output
     - high for one cycle of phi1 after each new word

The ports are declared without ``signed``, because OpenSTA cannot read a
signed port in the synthesised netlist.

Timing and reset
----------------

While rst_n is low, every register is cleared, the synchroniser included. The
synchroniser passes the release of rst_n on the second rising edge of phi1,
and the bit at the third edge is the first that is integrated (bit 0). Word k
weights bits 0 to 128 k + 127 by the 382-tap sinc3 window, taking every bit
before bit 0 as absent, so words 0 and 1 cover part of the window and word 2
is the first whole one. Word k is updated on the edge that takes bit
128 k + 127, and its strobe is seen at the edge after.

Verification
------------

The decimator bench (``decimator``, benches/decimator/) feeds the real-number
model of the modulator with its ideal parameters (model/ideal.params) with four
DC inputs of eight words each (+0.5, -0.7, +0.7 and -0.2 FS) followed by a
1 kHz sine of 0.6 FS, and runs its bitstream through the decimator in Icarus.
The bench writes the bit and reset of every edge and every strobed word. The
integer reference ambef/sinc3.py computes each word from the same bits as a
plain sum over the sinc3 window and compares all 100 words, including their
strobe edges. A missing, extra or unknown word counts as a failure, and a bit
that is unknown once it is integrated stops the bench.

The reset test (``decimator_reset``) starts the decimator with its clock,
rst_n and bit unknown. rst_n is asserted at 300 ns and released after five
edges, then asserted again in the middle of a cycle after 404 edges of a
fixed-seed bit pattern and released once more. The bit is unknown whenever the
decimator is held in reset. From the first edge after rst_n is first asserted
to the end, the 24 word bits and the strobe are checked at both edges of every
cycle, and every bit that is x or z is counted.

Implementation
--------------

flow/run.py takes the decimator through the kit's stock OpenROAD flow on
sky130hd (flow/config.mk and flow/ambef_sinc3.sdc) into build/, on two
threads. The flow repairs the slow and the fast corner together
(sky130_fd_sc_hd__ss_100C_1v60 and sky130_fd_sc_hd__ff_n40C_1v95, the kit's
slowest and fastest Liberty near the supply range) with a hold margin of
0.2 ns. The script then loads the routed design with its extracted parasitics
in OpenROAD once for each corner, with a derate of 0.95 on early and 1.05 on
late paths and recovery and removal checks on, and takes the worst slack of
the two. The route violations are those of the detailed router's report. The
flow's own ``make lvs`` is not run, because it fails as installed.

The SDC gives bit_in 0 to 40 ns of input delay after phi1 rises (bit_out
follows the comparator's latch as soon as phi1 rises), the outputs
0 to 40 ns of output delay, 1 ns of setup uncertainty and 20 fF of load.
rst_n is a false path, because it is synchronised inside.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Figure
     - Value
     - Source
   * - failures, checked_words
     - 0 of 100
     - decimator bench around the model with its ideal parameters
   * - unknown_bits
     - 0 in 1635 samples of 25 bits
     - reset test
   * - route_violations
     - 0
     - detailed router's report
   * - setup_slack_ns
     - 327.04 ns (slow), 343.32 ns (fast)
     - routed design, 5% derate
   * - hold_slack_ns
     - 0.4316 ns (slow), 0.1459 ns (fast)
     - routed design, 5% derate; slow: a removal check from the synchroniser;
       fast: bit_in to integrator1[2] (0.31 ns of clock latency, 0.43 ns of
       data path)

The figures are those of the clean-clone CI run of b35c735, in which the flow
took 119 s of wall time and 167 s of CPU time, and the two timing runs a few
seconds more. The repair found no hold violation under its 0.2 ns margin,
after clock tree synthesis and after global routing. The routed design has
1445 cells, 178 of them flip-flops and 378 taps, besides 2463 fill cells. Pin
access took 26 s of it in global routing and 25 s in detailed routing.

With the first comb's delay register loaded on every bit (the planted fault
tests/faults/sinc3_comb_delay.patch), the decimator bench gives 100 failures
in 100 words.
