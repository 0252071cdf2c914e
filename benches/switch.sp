ambef switch: on-resistance of the transmission gates over the passed range, and the droop through an open gate
.csparam vdd_run = {vdd}
.param vcm = {vdd/2}
.param span = 0.55
.csparam span_run = {span}

vsup vdd 0 {vdd}
von onr 0 {vdd}
ron onr on 50
voff offr 0 0
roff offr off 50

* closed gates on the swept passed voltage
* each gate sits across its own 1 mV source, whose current is the gate's
vpass pass 0 {vcm}
vdcf pass bcf 1m
xcf pass bcf on off vdd 0 ambef_tgate_out wn=24 wp=48
vdcmp pass bcmp 1m
xcmp pass bcmp on off vdd 0 ambef_tgate_out wn=2 wp=4
vdold pass bold 1m
xold pass bold on off vdd 0 ambef_tgate wn=24 wp=24
* the ota's own common-mode switch onto its outputs, as drawn
vdcmfb pass bcmfb 1m
xcmfb pass bcmfb on off vdd 0 ambef_tgate wn=2 wp=2

* open gates between the range's ends and a plate at vcm
* the plate is held by a source and its current is taken from an .op, because a droop of well
* under a microvolt over one cycle is below what a transient resolves on a 0.9 V node, and the
* current does not move over so small a droop
vhp hp 0 {vcm + span}
xlp hp lp off on vdd 0 ambef_tgate_out wn=24 wp=48
vlp lp 0 {vcm}
vhn hn 0 {vcm - span}
xln hn ln off on vdd 0 ambef_tgate_out wn=24 wp=48
vln ln 0 {vcm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let low = vdd_run/2 - span_run
let high = vdd_run/2 + span_run
dc vpass $&low $&high 2m
let passed = v(pass)
let ron_cf = -1m/i(vdcf)
let ron_cmp = -1m/i(vdcmp)
let ron_old = -1m/i(vdold)
let ron_cmfb = -1m/i(vdcmfb)
wrdata switch.dat passed ron_cf ron_cmp ron_old ron_cmfb

op
let leak_high = i(vlp)
let leak_low = i(vln)
let idle = 390.625n
let plate = 3p
echo "vdd = $&vdd_run" > meta.txt
echo "span = $&span_run" >> meta.txt
echo "leak_high_a = $&leak_high" >> meta.txt
echo "leak_low_a = $&leak_low" >> meta.txt
echo "idle_s = $&idle" >> meta.txt
echo "plate_f = $&plate" >> meta.txt
.endc
.end
