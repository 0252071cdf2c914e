comparator network: attenuated w against the recursion

* supply, common mode
vsup vdd 0 pwl(0 0 1u {vdd})
vcmsrc vcmi 0 {vdd/2}
rcm vcmi vcm 100

* input u, volts on each side, from 1 kohm
vup upsrc vcm pwl(
+ 0 0.09 99.000n 0.09 100.000n -0.15 489.625n -0.15 490.625n 0.06 880.250n 0.06 881.250n 0.18 1270.875n 0.18
+ 1271.875n -0.09 1661.500n -0.09 1662.500n 0.105 2052.125n 0.105 2053.125n -0.18 2442.750n -0.18 2443.750n 0.12 2833.375n 0.12
+ 2834.375n 0 3224.000n 0 3225.000n -0.06 3614.625n -0.06 3615.625n 0.15 4005.250n 0.15 4006.250n -0.21 4395.875n -0.21
+ 4396.875n 0.075 4786.500n 0.075 4787.500n -0.105
+ )
vun unsrc vcm pwl(
+ 0 -0.09 99.000n -0.09 100.000n 0.15 489.625n 0.15 490.625n -0.06 880.250n -0.06 881.250n -0.18 1270.875n -0.18
+ 1271.875n 0.09 1661.500n 0.09 1662.500n -0.105 2052.125n -0.105 2053.125n 0.18 2442.750n 0.18 2443.750n -0.12 2833.375n -0.12
+ 2834.375n -0 3224.000n -0 3225.000n 0.06 3614.625n 0.06 3615.625n -0.15 4005.250n -0.15 4006.250n 0.21 4395.875n 0.21
+ 4396.875n -0.075 4786.500n -0.075 4787.500n 0.105
+ )
rinp upsrc inp 1k
rinn unsrc inn 1k

* held error s on the ota outputs, 100 ohm for the closed-loop output
vop opsrc vcm pwl(
+ 0 0.01 489.625n 0.01 490.625n -0.015 880.250n -0.015 881.250n 0.005 1270.875n 0.005 1271.875n 0.02 1661.500n 0.02
+ 1662.500n -0.01 2052.125n -0.01 2053.125n -0.005 2442.750n -0.005 2443.750n 0.015 2833.375n 0.015 2834.375n 0.0025 3224.000n 0.0025
+ 3225.000n -0.02 3614.625n -0.02 3615.625n 0.01 4005.250n 0.01 4006.250n 0.0075 4395.875n 0.0075 4396.875n -0.0125 4786.500n -0.0125
+ 4787.500n 0.005 5177.125n 0.005 5178.125n 0.015
+ )
von onsrc vcm pwl(
+ 0 -0.01 489.625n -0.01 490.625n 0.015 880.250n 0.015 881.250n -0.005 1270.875n -0.005 1271.875n -0.02 1661.500n -0.02
+ 1662.500n 0.01 2052.125n 0.01 2053.125n 0.005 2442.750n 0.005 2443.750n -0.015 2833.375n -0.015 2834.375n -0.0025 3224.000n -0.0025
+ 3225.000n 0.02 3614.625n 0.02 3615.625n -0.01 4005.250n -0.01 4006.250n -0.0075 4395.875n -0.0075 4396.875n 0.0125 4786.500n 0.0125
+ 4787.500n -0.005 5177.125n -0.005 5178.125n -0.015
+ )
rop opsrc outp 100
ron onsrc outn 100

* clocks from 50 ohm, chop = 1 in the even cycles
vp2 p2s 0 pulse(0 {vdd} 5n 1n 1n 188.3125n 390.625n)
vp2b p2bs 0 pulse({vdd} 0 5n 1n 1n 188.3125n 390.625n)
vp1 p1s 0 pulse(0 {vdd} 200.3125n 1n 1n 188.3125n 390.625n)
vp1b p1bs 0 pulse({vdd} 0 200.3125n 1n 1n 188.3125n 390.625n)
vs1 s1s 0 pulse(0 {vdd} 5n 1n 1n 188.3125n 781.25n)
vs1b s1bs 0 pulse({vdd} 0 5n 1n 1n 188.3125n 781.25n)
vs0 s0s 0 pulse(0 {vdd} 395.625n 1n 1n 188.3125n 781.25n)
vs0b s0bs 0 pulse({vdd} 0 395.625n 1n 1n 188.3125n 781.25n)
vin1 n1s 0 pulse(0 {vdd} 200.3125n 1n 1n 188.3125n 781.25n)
vin1b n1bs 0 pulse({vdd} 0 200.3125n 1n 1n 188.3125n 781.25n)
vin0 n0s 0 pulse(0 {vdd} 590.9375n 1n 1n 188.3125n 781.25n)
vin0b n0bs 0 pulse({vdd} 0 590.9375n 1n 1n 188.3125n 781.25n)
vstb stbs 0 pulse(0 {vdd} 7n 1n 1n 188.3125n 390.625n)
rp2 p2s p2 50
rp2b p2bs p2_b 50
rp1 p1s p1 50
rp1b p1bs p1_b 50
rs1 s1s share1 50
rs1b s1bs share1_b 50
rs0 s0s share0 50
rs0b s0bs share0_b 50
rin1 n1s insn 50
rin1b n1bs insn_b 50
rin0 n0s insp 50
rin0b n0bs insp_b 50
rstb stbs stb 50

xnet vdd 0 vcm inp inn outp outn wp wn p1 p1_b p2 p2_b insp insp_b insn insn_b share0 share0_b share1 share1_b ambef_cmpnet
xcmp vdd 0 wp wn stb q qb ambef_comparator

* next stage of q: clkgen's d input
cq q 0 5f
cqb qb 0 5f

bwd wd 0 v=v(wp)-v(wn)

.include $ROOT/cells/ambef_cmpnet.spice

.control
set num_threads=1
save v(wd) v(q) v(vdd)
tran 0.01n 5473.750n 0 0.05n
meas tran vsupply find v(vdd) at=2u
let vh = vsupply/2
meas tran vw4 find v(wd) at=1569.500n
meas tran q4 find v(q) at=1577.500n
let e4 = (vw4 - -0.0415385)/-0.0415385*100
let d4 = abs((q4 gt vh) - 0)
meas tran vw5 find v(wd) at=1960.125n
meas tran q5 find v(q) at=1968.125n
let e5 = (vw5 - 0.0161538)/0.0161538*100
let d5 = abs((q5 gt vh) - 1)
meas tran vw6 find v(wd) at=2350.750n
meas tran q6 find v(q) at=2358.750n
let e6 = (vw6 - -0.0153846)/-0.0153846*100
let d6 = abs((q6 gt vh) - 0)
meas tran vw7 find v(wd) at=2741.375n
meas tran q7 find v(q) at=2749.375n
let e7 = (vw7 - 0.0338462)/0.0338462*100
let d7 = abs((q7 gt vh) - 1)
meas tran vw8 find v(wd) at=3132.000n
meas tran q8 find v(q) at=3140.000n
let e8 = (vw8 - -0.0123077)/-0.0123077*100
let d8 = abs((q8 gt vh) - 0)
meas tran vw9 find v(wd) at=3522.625n
meas tran q9 find v(q) at=3530.625n
let e9 = (vw9 - -0.0323077)/-0.0323077*100
let d9 = abs((q9 gt vh) - 0)
meas tran vw10 find v(wd) at=3913.250n
meas tran q10 find v(q) at=3921.250n
let e10 = (vw10 - 0.0230769)/0.0230769*100
let d10 = abs((q10 gt vh) - 1)
meas tran vw11 find v(wd) at=4303.875n
meas tran q11 find v(q) at=4311.875n
let e11 = (vw11 - -0.0169231)/-0.0169231*100
let d11 = abs((q11 gt vh) - 0)
meas tran vw12 find v(wd) at=4694.500n
meas tran q12 find v(q) at=4702.500n
let e12 = (vw12 - 0.0223077)/0.0223077*100
let d12 = abs((q12 gt vh) - 1)
meas tran vw13 find v(wd) at=5085.125n
meas tran q13 find v(q) at=5093.125n
let e13 = (vw13 - -0.0176923)/-0.0176923*100
let d13 = abs((q13 gt vh) - 0)
let err = vector(10)
let wrong = 0
let err[0] = abs(e4)
let wrong = wrong + d4
let err[1] = abs(e5)
let wrong = wrong + d5
let err[2] = abs(e6)
let wrong = wrong + d6
let err[3] = abs(e7)
let wrong = wrong + d7
let err[4] = abs(e8)
let wrong = wrong + d8
let err[5] = abs(e9)
let wrong = wrong + d9
let err[6] = abs(e10)
let wrong = wrong + d10
let err[7] = abs(e11)
let wrong = wrong + d11
let err[8] = abs(e12)
let wrong = wrong + d12
let err[9] = abs(e13)
let wrong = wrong + d13
let err_even = vector(5)
let err_even[0] = abs(e4)
let err_even[1] = abs(e6)
let err_even[2] = abs(e8)
let err_even[3] = abs(e10)
let err_even[4] = abs(e12)
let err_odd = vector(5)
let err_odd[0] = abs(e5)
let err_odd[1] = abs(e7)
let err_odd[2] = abs(e9)
let err_odd[3] = abs(e11)
let err_odd[4] = abs(e13)
let err_max = vecmax(err)
let err_c_plus = vecmax(err_even)
let err_c_minus = vecmax(err_odd)
echo "gain_error_max_pct = $&err_max"
echo "gain_error_chop1_pct = $&err_c_plus"
echo "gain_error_chop0_pct = $&err_c_minus"
echo "decision_errors = $&wrong"
.endc
.end
