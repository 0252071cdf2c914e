ambef model: capacitor values of the error network at this corner and mismatch sample

* every switch open; the capacitors' values are read from the kit's instances after the operating point
.include $ROOT/cells/ambef_errnet.spice

vsup vdd 0 {vdd}
vcm vcm 0 {vdd/2}
xerr vdd 0 vcm vcm vcm vcm vcm sump sumn outp outn
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd ambef_errnet

.control
set num_threads=1
option numdgt=10
op
show c : capacitance
.endc
.end
