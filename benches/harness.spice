* modulator harness: supply ramp, references, clocks, reset and the output load
* the deck supplies srcp/srcn (the ideal input sources) and .param u_fs where it needs one

.include $ROOT/cells/ambef_errnet.spice
.include $ROOT/cells/ambef_cmpnet.spice
.include $ROOT/cells/ambef_modulator.spice

* gear integration: with trapezoidal steps the strongarm latch can resolve against its input
.option method=gear

.param tper = 390.625n
.param tphase = 188.3125n
.param tclk = 1.2u
.param trst = 3u

* supply and mid-rail references, ramped with the supply
vsupply vdd 0 pwl(0 0 1u {vdd})
vcms cms 0 pwl(0 0 1u {vdd/2})
rcm cms vcm 100
vrps rps 0 pwl(0 0 1u {vdd/2+0.3})
rrp rps vrefp 100
vrns rns 0 pwl(0 0 1u {vdd/2-0.3})
rrn rns vrefn 100

* inputs from 1 kohm per side
rinp srcp inp 1k
rinn srcn inn 1k

* two-phase clock from 50 ohm, phi2 first, phi1 half a period later
vphi2 ph2 0 pulse(0 {vdd} {tclk} 1n 1n {tphase} {tper})
rphi2 ph2 phi2 50
vphi1 ph1 0 pulse(0 {vdd} {tclk+tper/2} 1n 1n {tphase} {tper})
rphi1 ph1 phi1 50

* reset held low for 2 us after the ramp
vrst rst 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
rrst rst rst_n 50

* device and output load
xdut vdd 0 inp inn vrefp vrefn vcm phi1 phi2 rst_n bit_out ambef_modulator
cload bit_out 0 20f
