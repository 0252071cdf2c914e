ambef ota: compute-phase settling from the output short, and hold-phase settling

* supply, references and clocks
vsup vdd 0 pwl(0 0 1u {vdd})
vcmsrc vcmr 0 {vdd/2}
rcm vcmr vcm 100
vhi hir 0 {vdd}
rhi hir hi 50
vlo lor 0 0
rlo lor lo 50

* phases: p2 computes, p1 holds
vp2 p2r 0 pulse(0 {vdd} 2000.0000n 1n 1n 188.3125n 390.6250n)
rp2 p2r p2 50
vp2b p2br 0 pulse({vdd} 0 2000.0000n 1n 1n 188.3125n 390.6250n)
rp2b p2br p2b 50
vp1 p1r 0 pulse(0 {vdd} 1804.6875n 1n 1n 188.3125n 390.6250n)
rp1 p1r p1 50
vp1b p1br 0 pulse({vdd} 0 1804.6875n 1n 1n 188.3125n 390.6250n)
rp1b p1br p1b 50

* output short in the gap before each compute
vsh shr 0 pulse(0 {vdd} 1995.5000n 1n 1n 2.0000n 390.6250n)
rsh shr sh 50
vshb shbr 0 pulse({vdd} 0 1995.5000n 1n 1n 2.0000n 390.6250n)
rshb shbr shb 50

* ring of three feedback caps: each is in the loop for one compute and the hold after it,
* and is emptied in the hold before
vfb0 fb0r 0 pulse(0 {vdd} 2000.0000n 1n 1n 383.6250n 1171.8750n)
rfb0 fb0r fb0 50
vfb0b fb0br 0 pulse({vdd} 0 2000.0000n 1n 1n 383.6250n 1171.8750n)
rfb0b fb0br fb0b 50
vrs0 rs0r 0 pulse(0 {vdd} 2976.5625n 1n 1n 188.3125n 1171.8750n)
rrs0 rs0r rs0 50
vrs0b rs0br 0 pulse({vdd} 0 2976.5625n 1n 1n 188.3125n 1171.8750n)
rrs0b rs0br rs0b 50
vfb1 fb1r 0 pulse(0 {vdd} 2390.6250n 1n 1n 383.6250n 1171.8750n)
rfb1 fb1r fb1 50
vfb1b fb1br 0 pulse({vdd} 0 2390.6250n 1n 1n 383.6250n 1171.8750n)
rfb1b fb1br fb1b 50
vrs1 rs1r 0 pulse(0 {vdd} 2195.3125n 1n 1n 188.3125n 1171.8750n)
rrs1 rs1r rs1 50
vrs1b rs1br 0 pulse({vdd} 0 2195.3125n 1n 1n 188.3125n 1171.8750n)
rrs1b rs1br rs1b 50
vfb2 fb2r 0 pulse(0 {vdd} 2781.2500n 1n 1n 383.6250n 1171.8750n)
rfb2 fb2r fb2 50
vfb2b fb2br 0 pulse({vdd} 0 2781.2500n 1n 1n 383.6250n 1171.8750n)
rfb2b fb2br fb2b 50
vrs2 rs2r 0 pulse(0 {vdd} 2585.9375n 1n 1n 188.3125n 1171.8750n)
rrs2 rs2r rs2 50
vrs2b rs2br 0 pulse({vdd} 0 2585.9375n 1n 1n 188.3125n 1171.8750n)
rrs2b rs2br rs2b 50

* cb precharge offsets a side, each set 10 ns into the compute before the cycle it steps
* Cb of 8 units on Cf of 4 steps the differential output by four times the offset
*   cycle      3      4      5      6     7     8     9     10     11     12    13    14    15
*   step (V)   +0.95  -0.95  +0.88  +0.3  -0.3  +0.1  -0.1  +0.18  -0.18  +0.5  -0.5  +0.7  -0.7
vdp prer vcmr pwl(0.0000n 0 2791.2500n 0 2793.2500n 0.2375 3181.8750n 0.2375 3183.8750n -0.2375 3572.5000n -0.2375 3574.5000n 0.22 3963.1250n 0.22 3965.1250n 0.075
+ 4353.7500n 0.075 4355.7500n -0.075 4744.3750n -0.075 4746.3750n 0.025 5135.0000n 0.025 5137.0000n -0.025 5525.6250n -0.025 5527.6250n 0.045
+ 5916.2500n 0.045 5918.2500n -0.045 6306.8750n -0.045 6308.8750n 0.125 6697.5000n 0.125 6699.5000n -0.125 7088.1250n -0.125 7090.1250n 0.175
+ 7478.7500n 0.175 7480.7500n -0.175 7869.3750n -0.175 7871.3750n 0)
rdp prer pre 100
vdn prenr vcmr pwl(0.0000n 0 2791.2500n 0 2793.2500n -0.2375 3181.8750n -0.2375 3183.8750n 0.2375 3572.5000n 0.2375 3574.5000n -0.22 3963.1250n -0.22 3965.1250n -0.075
+ 4353.7500n -0.075 4355.7500n 0.075 4744.3750n 0.075 4746.3750n -0.025 5135.0000n -0.025 5137.0000n 0.025 5525.6250n 0.025 5527.6250n -0.045
+ 5916.2500n -0.045 5918.2500n 0.045 6306.8750n 0.045 6308.8750n -0.125 6697.5000n -0.125 6699.5000n 0.125 7088.1250n 0.125 7090.1250n -0.175
+ 7478.7500n -0.175 7480.7500n 0.175 7869.3750n 0.175 7871.3750n 0)
rdn prenr pren 100
.include $ROOT/benches/errpath.spice

.save v(outp) v(outn)

.control
set num_threads=1
* tolerances well under the 0.05 % band
option reltol=1e-4 vntol=1e-7
tran 0.1n 8.246875u 1.5u 0.5n
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle.dat vod
* own estimate: last exit from the 0.05 % band before the end of each phase
linearize vod
let tstep = time[1] - time[0]
let start_1 = 3.171875e-06
let end_1 = 3.361188e-06
let start_2 = 3.562500e-06
let end_2 = 3.751813e-06
let start_h = 4.148438e-06
let end_h = 4.337750e-06
echo "start_1 = $&start_1" > meta.txt
echo "end_1 = $&end_1" >> meta.txt
echo "start_2 = $&start_2" >> meta.txt
echo "end_2 = $&end_2" >> meta.txt
echo "hold_start = $&start_h" >> meta.txt
echo "hold_end = $&end_h" >> meta.txt
* cycles of the residuals and of the hold, counted from the compute at 2 us
echo "cycle_first = 2e-06" >> meta.txt
echo "period = 3.90625e-07" >> meta.txt
echo "cycle_p0p95 = 3" >> meta.txt
echo "cycle_n0p95 = 4" >> meta.txt
echo "cycle_p0p30 = 6" >> meta.txt
echo "cycle_n0p30 = 7" >> meta.txt
echo "cycle_p0p10 = 8" >> meta.txt
echo "cycle_n0p10 = 9" >> meta.txt
echo "cycle_p0p18 = 10" >> meta.txt
echo "cycle_n0p18 = 11" >> meta.txt
echo "cycle_p0p50 = 12" >> meta.txt
echo "cycle_n0p50 = 13" >> meta.txt
echo "cycle_p0p70 = 14" >> meta.txt
echo "cycle_n0p70 = 15" >> meta.txt
echo "hold_cycle = 5" >> meta.txt

let n = length(time)
let i0 = floor((start_1 - time[0])/tstep)
let k = floor((end_1 - time[0])/tstep)
let final = vod[k]
let band = 5e-4*abs(final)
while k gt i0
  if abs(vod[k] - final) gt band
    break
  end
  let k = k - 1
end
let settle_0 = (time[k] - start_1)*1e9

let i0 = floor((start_2 - time[0])/tstep)
let k = floor((end_2 - time[0])/tstep)
let final = vod[k]
let band = 5e-4*abs(final)
while k gt i0
  if abs(vod[k] - final) gt band
    break
  end
  let k = k - 1
end
let settle_1 = (time[k] - start_2)*1e9

let i0 = floor((start_h - time[0])/tstep)
let k = floor((end_h - time[0])/tstep)
let final = vod[k]
let band = 5e-4*abs(final)
while k gt i0
  if abs(vod[k] - final) gt band
    break
  end
  let k = k - 1
end
let settle_2 = (time[k] - start_h)*1e9
let settle_est_ns = max(settle_0, settle_1)
let hold_settle_est_ns = settle_2
let step_pos_v = vod[floor((end_1 - time[0])/tstep)]
let step_neg_v = vod[floor((end_2 - time[0])/tstep)]
let held_v = vod[floor((end_h - time[0])/tstep)]
echo "settle_est_ns = $&settle_est_ns"
echo "hold_settle_est_ns = $&hold_settle_est_ns"
echo "step_pos_v = $&step_pos_v"
echo "step_neg_v = $&step_neg_v"
echo "held_v = $&held_v"
.endc
.end
