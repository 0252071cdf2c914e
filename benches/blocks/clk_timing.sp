clock generator: sequence, reset, non-overlap and power over 28 cycles

* supplies; the load switches' wells sit on their own rail, so only gate charge reaches the generator's supply
vsup vdd 0 pwl(0 0 1u {vdd})
vsupc vddc 0 pwl(0 0 1u {vdd})
vwell vwell 0 pwl(0 0 1u {vdd})
vcmsrc vcmi 0 pwl(0 0 1u {vdd/2})
rcm vcmi vcm 100

* clocks from 50 ohm, phi2 first
.param tper = 390.625n
.param tphase = 188.3125n
.param tclk = 1.2u
vphi2 phi2s 0 pulse(0 {vdd} {tclk} 1n 1n {tphase} {tper})
rphi2 phi2s phi2 50
vphi1 phi1s 0 pulse(0 {vdd} {tclk+tper/2} 1n 1n {tphase} {tper})
rphi1 phi1s phi1 50

* reset released in phi1 before cycle 5, asserted again in phi2 of cycle 17 and released in phi2 of cycle 19
vrst rsts 0 pwl(0 0 3u 0 3.001u {vdd} 7.8995u {vdd} 7.9005u 0 8.7035u 0 8.7045u {vdd})
rrst rsts rst_n 50

* comparator input: +10 mV in two cycles of three, changed in the middle of phi1,
* through 30 kohm onto 650 fF as the comparator network's output would be
vin ips 0 pulse({vdd/2-0.005} {vdd/2+0.005} {tclk+4.5*tper+94n} 1n 1n {2*tper-1n} {3*tper})
vinn ins 0 pulse({vdd/2+0.005} {vdd/2-0.005} {tclk+4.5*tper+94n} 1n 1n {2*tper-1n} {3*tper})
rinp ips inp 30k
rinn ins inn 30k
cinp inp 0 650f
cinn inn 0 650f

xdut vdd 0 phi1 phi2 rst_n d bit_out stb p1 p1_b p1e p1e_b p2 p2_b gap gap_b insp insp_b insn insn_b
+ dacp dacp_b dacn dacn_b fb0 fb0_b fb1 fb1_b fb2 fb2_b fx0 fx0_b fx1 fx1_b fx2 fx2_b inj0 inj0_b inj1 inj1_b inj2 inj2_b
+ rs0 rs0_b rs1 rs1_b rs2 rs2_b yv0 yv0_b yv1 yv1_b yv2 yv2_b share0 share0_b share1 share1_b ambef_clkgen
xcmp vddc 0 inp inn stb d qb ambef_comparator
cqb qb 0 5f
cbit bit_out 0 20f
cwstb stb 0 10f
cwd d 0 10f

* loads: one switch of each kind a line with the summed widths of the error network, comparator
* network and ota
xlp1 vcm vcm p1 p1_b vwell 0 ambef_tgate wn=26.72 wp=21.44
xlp1o vcm vcm p1 p1_b vwell 0 ambef_tgate_out wn=48 wp=96
xlp1e vcm vcm p1e p1e_b vwell 0 ambef_tgate wn=14 wp=11.36
* the two weak common-mode pins of Cb's bottom plates, lvt 0.42/8 each
xlp1ep vcm p1e vcm 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=8 ad=0.24 as=0.24 pd=2.84 ps=2.84
xlp2 vcm vcm p2 p2_b vwell 0 ambef_tgate wn=161.36 wp=34.16
xlgap vcm vcm gap gap_b vwell 0 ambef_tgate wn=8 wp=8
xlinsp vcm vcm insp insp_b vwell 0 ambef_tgate wn=32 wp=32
xlinspo vcm vcm insp insp_b vwell 0 ambef_tgate_out wn=8 wp=16
xlinsn vcm vcm insn insn_b vwell 0 ambef_tgate wn=32 wp=32
xlinsno vcm vcm insn insn_b vwell 0 ambef_tgate_out wn=8 wp=16
xldacp vcm vcm dacp dacp_b vwell 0 ambef_tgate wn=16 wp=9.68
xldacn vcm vcm dacn dacn_b vwell 0 ambef_tgate wn=16 wp=9.68
xlfb0 vcm vcm fb0 fb0_b vwell 0 ambef_tgate_out wn=48 wp=96
xlfx0 vcm vcm fx0 fx0_b vwell 0 ambef_tgate wn=48 wp=3.36
xlfb1 vcm vcm fb1 fb1_b vwell 0 ambef_tgate_out wn=48 wp=96
xlfx1 vcm vcm fx1 fx1_b vwell 0 ambef_tgate wn=48 wp=3.36
xlfb2 vcm vcm fb2 fb2_b vwell 0 ambef_tgate_out wn=48 wp=96
xlfx2 vcm vcm fx2 fx2_b vwell 0 ambef_tgate wn=48 wp=3.36
xlinj0 vcm vcm inj0 inj0_b vwell 0 ambef_tgate wn=48 wp=3.36
xlinj1 vcm vcm inj1 inj1_b vwell 0 ambef_tgate wn=48 wp=3.36
xlinj2 vcm vcm inj2 inj2_b vwell 0 ambef_tgate wn=48 wp=3.36
xlyv0 vcm vcm yv0 yv0_b vwell 0 ambef_tgate wn=48 wp=3.36
xlyv1 vcm vcm yv1 yv1_b vwell 0 ambef_tgate wn=48 wp=3.36
xlyv2 vcm vcm yv2 yv2_b vwell 0 ambef_tgate wn=48 wp=3.36
xlrs0 vcm vcm rs0 rs0_b vwell 0 ambef_tgate wn=6 wp=3.36
xlrs1 vcm vcm rs1 rs1_b vwell 0 ambef_tgate wn=6 wp=3.36
xlrs2 vcm vcm rs2 rs2_b vwell 0 ambef_tgate wn=6 wp=3.36
xlsh0 vcm vcm share0 share0_b vwell 0 ambef_tgate wn=3.36 wp=3.36
xlsh1 vcm vcm share1 share1_b vwell 0 ambef_tgate wn=3.36 wp=3.36

* gear, as in the modulator benches: trapezoidal steps let the strongarm resolve against its input
.option method=gear

.control
set num_threads=1
tran 0.05n 12.2u 0 0.5n

let vdd_run = v(vdd)[length(v(vdd))-1]
let vh = vdd_run/2
let thn = 0.3*vdd_run
let thp = 0.7*vdd_run
let period = 390.625e-9
let t_clk = 1.2e-6
let k_first = 5
let k_assert = 17
let k_release = 19
let k_last = 27

* sequence: expected levels in the middle of each phase and in the gap before phi2
* cycles 1 to 4 and 17 to 19 are in reset, where every cf is held at vcm and no cap injects
set singles = ( p1 p1e p2 gap insp insn dacp dacn share0 share1 fb0 fb1 fb2 fx0 fx1 fx2 inj0 inj1 inj2 rs0 rs1 rs2 yv0 yv1 yv2 )
let violations = 0
let checks = 0
let k = 1
while k le k_last - 1
  let reset_now = (k lt k_first) or ((k ge k_assert) and (k le k_release))
  let start = k_first
  if k gt k_release
    let start = k_release + 1
  end
  let n = k - start
  let ring = n - 3*floor(n/3)
  let chop = 1 - (n - 2*floor(n/2))
  if reset_now
    let ring = -1
    let chop = 0
  end
  let next = ring + 1 - 3*floor((ring + 1)/3)
  let t2 = t_clk + k*period
  let tmid2 = t2 + 94e-9
  let tmid1 = t2 + period/2 + 94e-9
  let tgap = t2 - 1e-9
  meas tran dnow find v(d) at=$&tmid2
  let dl = dnow gt vh
  foreach phase 2 1 0
    let tm = tgap
    if $phase eq 2
      let tm = tmid2
    end
    if $phase eq 1
      let tm = tmid1
    end
    let held = reset_now
    if $phase eq 0
      let held = (k lt k_first) or ((k gt k_assert) and (k le k_release))
    end
    let in2 = ($phase eq 2)
    let in1 = ($phase eq 1)
    let e_p1 = in1
    let e_p1e = in1
    let e_p2 = in2
    let e_gap = ($phase eq 0)
    let e_insp = in1 and (chop eq 0)
    let e_insn = in1 and (chop eq 1)
    let e_dacp = in2 and (dl eq chop)
    let e_dacn = in2 and (dl ne chop)
    let e_share0 = in2 and (chop eq 0)
    let e_share1 = in2 and (chop eq 1)
    let e_fb0 = held or ((ring eq 0) and (in1 or in2))
    let e_fb1 = held or ((ring eq 1) and (in1 or in2))
    let e_fb2 = held or ((ring eq 2) and (in1 or in2))
    let e_fx0 = e_fb0 and ($phase ne 0)
    let e_fx1 = e_fb1 and ($phase ne 0)
    let e_fx2 = e_fb2 and ($phase ne 0)
    let e_inj0 = (not held) and (next eq 0) and in2
    let e_inj1 = (not held) and (next eq 1) and in2
    let e_inj2 = (not held) and (next eq 2) and in2
    let e_rs0 = held or ((next eq 0) and in1)
    let e_rs1 = held or ((next eq 1) and in1)
    let e_rs2 = held or ((next eq 2) and in1)
    let e_yv0 = held or ((next eq 0) and (in1 or in2))
    let e_yv1 = held or ((next eq 1) and (in1 or in2))
    let e_yv2 = held or ((next eq 2) and (in1 or in2))
    foreach s $singles
      let e = e_$s
      meas tran level find v($s) at=$&tm
      meas tran level_b find v({$s}_b) at=$&tm
      let bad = ((level gt vh) ne e) + ((level_b gt vh) eq e)
      if bad gt 0
        echo "violation: $s at cycle $&k phase $phase"
      end
      let violations = violations + (bad gt 0)
      let checks = checks + 1
    end
  end
  meas tran bit find v(bit_out) at=$&tmid1
  meas tran strobe2 find v(stb) at=$&tmid2
  meas tran strobe1 find v(stb) at=$&tmid1
  let bad = ((bit gt vh) ne dl) + (strobe2 lt vh) + (strobe1 gt vh)
  if bad gt 0
    echo "violation: bit or strobe at cycle $&k"
  end
  let violations = violations + (bad gt 0)
  let tq0 = t2 + 190e-9
  let tq1 = t2 + period/2 + 0.5e-9
  meas tran gap_early max v(gap) from=$&tq0 to=$&tq1
  if gap_early gt thn
    echo "violation: gap pulse before phi1 at cycle $&k"
    let violations = violations + 1
  end
  let checks = checks + 3
  let k = k + 1
end

* comparator against its input sign, sampled at the strobe of each counted cycle
let wrong = 0
let k = k_first
while k le k_last - 1
  let tm = t_clk + k*period + 94e-9
  meas tran vinp find v(inp) at=$&tm
  meas tran vinn find v(inn) at=$&tm
  let vdiff = vinp - vinn
  meas tran dnow find v(d) at=$&tm
  let miss = (dnow gt vh) ne (vdiff gt 0)
  if miss
    echo "wrong decision at cycle $&k: w = $&vdiff"
  end
  let wrong = wrong + miss
  let k = k + 1
end
let violations = violations + wrong

* non-overlap: for every pair that must never conduct together, the shortest time from one
* switch opening to the other closing over cycles 8 to 16; a switch counts as closed once
* its nmos gate passes 0.3 vdd or its pmos gate falls below 0.7 vdd
set first = ( p1  p1e insp insn insp dacp dacn dacp dacn gap gap gap gap gap share0 fb0 fb1 fb2 fb0 fb1 fb2 fb0 fb1 fb2 inj0 inj1 inj2 fx0 fx1 fx2 fx0 fx1 fx2 )
set second = ( p2 p2 p2 p2 insn dacn p1 p1 p1 p1 p2 fb0 fb1 fb2 share1 rs0 rs1 rs2 inj0 inj1 inj2 yv0 yv1 yv2 rs0 rs1 rs2 rs0 rs1 rs2 inj0 inj1 inj2 )
let w0 = t_clk + (k_first + 3)*period - 10e-9
let w1 = t_clk + (k_first + 11)*period
let nonoverlap_min = 1
let i = 1
while i le 33
  set a = $first[$&i]
  set b = $second[$&i]
  let on_a = (v($a) gt thn) or (v({$a}_b) lt thp)
  let on_b = (v($b) gt thn) or (v({$b}_b) lt thp)
  let sep = 1
  foreach order 1 2
    let j = 1
    let tnext = w0
    while (tnext lt w1) and (j le 40)
      if $order eq 1
        meas tran tnext when on_b=0.5 rise=$&j td=$&w0
        if tnext lt w1
          meas tran tlast when on_a=0.5 fall=LAST from=1.25e-6 to=$&tnext
        end
      else
        meas tran tnext when on_a=0.5 rise=$&j td=$&w0
        if tnext lt w1
          meas tran tlast when on_b=0.5 fall=LAST from=1.25e-6 to=$&tnext
        end
      end
      if tnext lt w1
        let sep = min(sep, tnext - tlast)
      end
      let j = j + 1
    end
  end
  let sep_ns = sep*1e9
  echo "sep_{$a}_{$b}_ns = $&sep_ns"
  let nonoverlap_min = min(nonoverlap_min, sep)
  let i = i + 1
end
let nonoverlap_min_ns = nonoverlap_min*1e9

* edge timing in cycle 10, at half supply
let t2 = t_clk + (k_first + 10)*period
let tw2 = t2 - 20e-9
let tw1 = t2 + period/2 - 10e-9
meas tran phi2_rise when v(phi2)=$&vh rise=1 td=$&tw2
meas tran p2_rise when v(p2)=$&vh rise=1 td=$&tw2
meas tran gap_fall when v(gap)=$&vh fall=1 td=$&tw2
meas tran stb_rise when v(stb)=$&vh rise=1 td=$&tw2
meas tran dac_rise when v(dacp)=$&vh rise=1 td=$&tw2
meas tran dacn_rise when v(dacn)=$&vh rise=1 td=$&tw2
meas tran p2_fall when v(p2)=$&vh fall=1 td=$&tw2
meas tran dac_fall when v(dacp)=$&vh fall=1 td=$&tw2
meas tran dacn_fall when v(dacn)=$&vh fall=1 td=$&tw2
meas tran phi1_rise when v(phi1)=$&vh rise=1 td=$&tw1
meas tran stb_fall when v(stb)=$&vh fall=1 td=$&tw2
meas tran late_fall when v(xdut.phase2_late)=$&vh fall=1 td=$&tw1
meas tran p1e_fall when v(p1e)=$&vh fall=1 td=$&tw1
meas tran p1_fall when v(p1)=$&vh fall=1 td=$&tw1
meas tran insp_fall when v(insp)=$&vh fall=1 td=$&tw1
meas tran insn_fall when v(insn)=$&vh fall=1 td=$&tw1
meas tran gap_rise when v(gap)=$&vh rise=1 td=$&tw1
* the first opening after the middle of phi1: fb_dips below holds fb and fx closed until then
let tm1 = t2 + period/2 + 94e-9
meas tran fb_open when v(fb1)=$&vh fall=1 td=$&tm1
meas tran fb_open_b when v(fb1_b)=$&vh rise=1 td=$&tm1
meas tran fx_open when v(fx1)=$&vh fall=1 td=$&tm1
meas tran fx_open_b when v(fx1_b)=$&vh rise=1 td=$&tm1
meas tran ring_move when v(xdut.ring1_n)=$&vh cross=1 td=$&tw1
meas tran chop_move when v(xdut.chop)=$&vh cross=1 td=$&tw1
meas tran phi2_next when v(phi2)=$&vh rise=1 td=$&tw1
let strobe_delay_ns = (stb_rise - phi2_rise)*1e9
let dac_delay_ns = (min(dac_rise, dacn_rise) - phi2_rise)*1e9
let dac_open_after_p2_ns = (min(dac_fall, dacn_fall) - p2_fall)*1e9
let strobe_fall_before_phi1_ns = (phi1_rise - stb_fall)*1e9
let late_fall_after_phi1_ns = (late_fall - phi1_rise)*1e9
let p1e_lead_ns = (min(p1_fall, max(insp_fall, insn_fall)) - p1e_fall)*1e9
let gap_end_before_p2_ns = (p2_rise - gap_fall)*1e9
let fx_after_p1e_ns = (min(fx_open, fx_open_b) - p1e_fall)*1e9
let fx_lead_ns = (min(fb_open, fb_open_b) - max(fx_open, fx_open_b))*1e9
let gap_after_fb_ns = (gap_rise - max(max(fb_open, fb_open_b), p1_fall))*1e9
let ring_after_gap_ns = (min(ring_move, chop_move) - gap_rise)*1e9
let ring_before_phi2_ns = (phi2_next - max(ring_move, chop_move))*1e9
* the feedback cap stays in the loop from the middle of phi2 to the middle of phi1
let tc0 = t2 + 94e-9
let tc1 = t2 + period/2 + 94e-9
meas tran fb_low min v(fb1) from=$&tc0 to=$&tc1
meas tran fb_b_high max v(fb1_b) from=$&tc0 to=$&tc1
meas tran fx_low min v(fx1) from=$&tc0 to=$&tc1
meas tran fx_b_high max v(fx1_b) from=$&tc0 to=$&tc1
let fb_dips = (fb_low lt thp) + (fb_b_high gt thn) + (fx_low lt thp) + (fx_b_high gt thn)
let violations = violations + fb_dips + (fx_lead_ns lt 0) + (fx_after_p1e_ns lt 0)
let violations = violations + (strobe_fall_before_phi1_ns lt 0.5) + (late_fall_after_phi1_ns lt 0.5) + (dac_open_after_p2_ns lt 0) + (ring_after_gap_ns lt 0) + (ring_before_phi2_ns lt 0.5)

* release of the second reset: inside the gap before cycle 20
let tw = t_clk + 19.5*period
meas tran release when v(xdut.reset)=$&vh fall=1 td=$&tw
meas tran release_gap when v(gap)=$&vh rise=1 td=$&tw
let release_after_gap_ns = (release - release_gap)*1e9
let release_before_phi2_ns = (t_clk + 20*period - release)*1e9
let violations = violations + (release_after_gap_ns lt 0) + (release_before_phi2_ns lt 0.5)

* complement skew at both edges of p1, p2 and fb in cycle 10
let skew_max = 0
foreach s p1 p2 p1e fb0 fb1 fb2 fx0 fx1 fx2 inj0 yv0
  meas tran ta when v($s)=$&vh rise=1 td=$&tw2
  meas tran tb when v({$s}_b)=$&vh fall=1 td=$&tw2
  let skew_max = max(skew_max, abs(ta - tb))
  meas tran ta when v($s)=$&vh fall=1 td=$&tw2
  meas tran tb when v({$s}_b)=$&vh rise=1 td=$&tw2
  let skew_max = max(skew_max, abs(ta - tb))
end
let skew_max_ns = skew_max*1e9

* power over cycles 8 to 13
let tp0 = t_clk + (k_first + 3)*period
let tp1 = t_clk + (k_first + 9)*period
meas tran iclk avg i(vsup) from=$&tp0 to=$&tp1
meas tran icmp avg i(vsupc) from=$&tp0 to=$&tp1
let clk_uw = -iclk*vdd_run*1e6
let cmp_uw = -icmp*vdd_run*1e6
let total_uw = clk_uw + cmp_uw

echo "violations = $&violations"
echo "checks = $&checks"
echo "wrong_decisions = $&wrong"
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "p1e_lead_ns = $&p1e_lead_ns"
echo "fx_after_p1e_ns = $&fx_after_p1e_ns"
echo "fx_lead_ns = $&fx_lead_ns"
echo "fb_dips = $&fb_dips"
echo "gap_after_fb_ns = $&gap_after_fb_ns"
echo "gap_end_before_p2_ns = $&gap_end_before_p2_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "dac_delay_ns = $&dac_delay_ns"
echo "dac_open_after_p2_ns = $&dac_open_after_p2_ns"
echo "strobe_fall_before_phi1_ns = $&strobe_fall_before_phi1_ns"
echo "late_fall_after_phi1_ns = $&late_fall_after_phi1_ns"
echo "ring_after_gap_ns = $&ring_after_gap_ns"
echo "ring_before_phi2_ns = $&ring_before_phi2_ns"
echo "release_after_gap_ns = $&release_after_gap_ns"
echo "release_before_phi2_ns = $&release_before_phi2_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "clk_uw = $&clk_uw"
echo "cmp_uw = $&cmp_uw"
echo "total_uw = $&total_uw"
.endc
.end
