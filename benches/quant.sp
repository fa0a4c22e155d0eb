quant  input-referred thresholds of the summing network and quantizer
* ==============================================================================
* quant.sp  Quantizer thresholds through the real summing network
* ==============================================================================
.include spice/gincr_sum.sp
.include spice/gincr_quant.sp
.include spice/gincr_ladder.sp
.include spice/gincr_comp.sp

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vcm    vcmx  0     0.3
rcm    vcmx  vcmi  100
ccm    vcmi  0     10p
vrp    rpx   0     0.85
vrn    rnx   0     0.35
rrp    rpx   vrefp_q 20
rrn    rnx   vrefn_q 20
crp    vrefp_q 0   100p
crn    vrefn_q 0   100p

* ------------------------------------------------------------------------------
* Phases, 1 ns edges through 100 ohm
* ------------------------------------------------------------------------------
* The run starts 600 ns into a cycle, with p2s high, so the operating point
* has no floating summing node. Starting with every switch open left the
* operating point without a solution.
vp2s   p2sx  0     pulse({vdd} 0 399.5n 1n 1n 559n 1000n)
vp1s   p1sx  0     pulse(0 {vdd} 404.5n 1n 1n 539n 1000n)
vst    stx   0     pulse(0 {vdd} 904.5n 1n 1n 29n 1000n)
rp1s   p1sx  p1s   100
rp2s   p2sx  p2s   100
rst    stx   strobe 100

* ------------------------------------------------------------------------------
* Threshold search
* ------------------------------------------------------------------------------
* Successive approximation, four trials for each threshold in turn. Trial n
* samples x from 405 ns into its cycle and decides at 905 ns. Its comparator
* then moves x by 0.4, 0.2, 0.1 and 0.05 Delta, down after a high decision
* and up after a low one, so x ends within 0.05 Delta of the threshold if it
* lies within 0.75 Delta of the ideal (i - 4.5) Delta. A result of exactly
* 0.75 Delta off means the threshold is at least that far. The trial count
* is offset by 1e-3 so that floor() never sees a solved value just below an
* integer.
.param trials = 4
.param first  = 0.05
btrial trial 0     v = floor((time - 200n)/1u) + 1e-3
bwin   win   0     v = floor((v(trial) + 0.5)/trials)
bk     kk    0     v = v(trial) - trials*v(win)
bstep  step  0     v = first*pow(0.5, v(kk))
bsel   sel   0     v = u(0.5 - abs(v(win)))*v(c0) + u(0.5 - abs(v(win) - 1))*v(c1)
+                    + u(0.5 - abs(v(win) - 2))*v(c2) + u(0.5 - abs(v(win) - 3))*v(c3)
+                    + u(0.5 - abs(v(win) - 4))*v(c4) + u(0.5 - abs(v(win) - 5))*v(c5)
+                    + u(0.5 - abs(v(win) - 6))*v(c6) + u(0.5 - abs(v(win) - 7))*v(c7)

* x moves 95 ns after the decision and clears after the last trial of a window
vgate  gate  0     pulse(0 1 1000n 2n 2n 88n 1000n)
vclr   clr   0     pulse(0 1 1100n 2n 2n 86n 1000n)
bacc   0     acc   i = 1p*(v(gate)*v(step)*(1 - 2*u(v(sel) - vdd/2))/90n
+                          - v(clr)*u(v(kk) - trials + 1.5)*v(acc)/2n)
cacc   acc   0     1p
racc   acc   0     1e12

* ------------------------------------------------------------------------------
* Input x, v1 and v2
* ------------------------------------------------------------------------------
bx     xd    0     v = (v(win) + 1 - 4.5)*0.125 + v(acc)
bxp    xpx   0     v = 0.6 + v(xd)/2
bxn    xnx   0     v = 0.6 - v(xd)/2
rxp    xpx   vinp  1k
rxn    xnx   vinn  1k
cxp    vinp  0     10p
cxn    vinn  0     10p

* v1 and v2 held at 0.3 V through the integrator output impedance
vv12   v12x  0     0.3
rv1p   v12x  v1p   100
rv1n   v12x  v1n   100
rv2p   v12x  v2p   100
rv2n   v12x  v2n   100

* ------------------------------------------------------------------------------
* Summing network and quantizer
* ------------------------------------------------------------------------------
xsum   vinp vinn v1p v1n v2p v2n p1s p2s sump sumn vrefn_q vcmi vdd 0 gincr_sum
xq     sump sumn vrefp_q vrefn_q strobe c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 gincr_quant

* sequencer input bridges and wiring
cw_c0  c0    0     10f
cw_c1  c1    0     10f
cw_c2  c2    0     10f
cw_c3  c3    0     10f
cw_c4  c4    0     10f
cw_c5  c5    0     10f
cw_c6  c6    0     10f
cw_c7  c7    0     10f

.control
set num_threads=1
save v(sump) v(sumn) v(xd)
tran 1n 32.5u 0 50n
linearize v(sump) v(sumn) v(xd)

* Summing-node common mode at the first decision, just before the strobe edge
let cm = (v(sump)[904] + v(sumn)[904])/2
echo "sum_cm_v = $&cm"

* x after the last move of each window, in Delta, four trials a window, and
* the worst distance from (i - 4.5) Delta
let delta = (0.85 - 0.35)/4
let worst = 0
let window = 0
while window < 8
  let last = (4*window + 3)*1000 + 1095
  let th_delta = v(xd)[last]/delta
  let index = window + 1
  echo "th{$&index}_delta = $&th_delta"
  let error = abs(th_delta - (window + 1 - 4.5))
  let worst = (worst + error + abs(worst - error))/2
  let window = window + 1
end
echo "worst_threshold_err_delta = $&worst"
.endc
.end
