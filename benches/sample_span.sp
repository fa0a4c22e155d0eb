sample_span: input sampling error of the first integrator across the span
* ==============================================================================
* sample_span.sp  Sampled-voltage error over the input span
* ==============================================================================

.include spice/gincr_boot.sp
.include spice/gincr_ota1.sp
.include spice/gincr_int1.sp
.include spice/gincr_bias.sp

* Each cycle starts from reset (int_rst released at 530 ns, as in the first
* cycle of a conversion) and transfers once, so v1d after the transfer is
* Cs/Cint times the sampled voltage less the DAC voltage. The first five
* cycles let the bias start and make no transfer. Cycles 6 and 7 take
* d = -4 and +4 at zero input and give that scale. Cycles 8 to 16 take nine
* inputs across the span, each with the DAC value nearest to it, so v1 stays
* within 12.5 mV of zero and the amplifier's gain error drops out. The input
* and the DAC share the unit capacitors, so the residue measures the input
* switches against the reference switches. The cycle at 0 V is subtracted:
* it holds the charge injected by the reset and right-plate switches, which is
* the same at every input and which the conversion removes with its 0 V code.
* error_uv is the largest deviation of the sampled voltage from the input.

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
vdd     vdd    0      pwl(0 0 200n {vdd})
vrp     vrps   0      0.85
rrp     vrps   vrefp  50
crp     vrefp  0      1n
vrn     vrns   0      0.35
rrn     vrns   vrefn  50
crn     vrefn  0      1n

xbias   ib1    ib2    vcmi   vdd    0      gincr_bias
* ib1 through a 0 V probe, ib2 into the bias diode of int2's amplifier
vmb1    ibias  ib1    0
xlb2    ib2    ib2    vdd    vdd    sg13_lv_pmos w=2u l=2u

* ------------------------------------------------------------------------------
* Input, changed 200 ns before each cycle
* ------------------------------------------------------------------------------
vinp    vinps  0      pwl(0 0.6 7800n 0.6 7801n 0.4 8800n 0.4
+                         8801n 0.4125 9800n 0.4125 9801n 0.475 10800n 0.475
+                         10801n 0.5375 11800n 0.5375 11801n 0.6 12800n 0.6
+                         12801n 0.6625 13800n 0.6625 13801n 0.725 14800n 0.725
+                         14801n 0.7875 15800n 0.7875 15801n 0.8)
vinn    vinns  0      pwl(0 0.6 7800n 0.6 7801n 0.8 8800n 0.8
+                         8801n 0.7875 9800n 0.7875 9801n 0.725 10800n 0.725
+                         10801n 0.6625 11800n 0.6625 11801n 0.6 12800n 0.6
+                         12801n 0.5375 13800n 0.5375 13801n 0.475 14800n 0.475
+                         14801n 0.4125 15800n 0.4125 15801n 0.4)
rinp    vinps  vinp   1k
cinp    vinp   0      10p
rinn    vinns  vinn   1k
cinn    vinn   0      10p

* ------------------------------------------------------------------------------
* Phases, 1 ns edges through 100 ohm, reset in every cycle until 530 ns
* ------------------------------------------------------------------------------
vp1     p1s    0      pulse(0 {vdd} 8n   1n 1n 491n 1000n)
vp1d    p1ds   0      pulse(0 {vdd} 11n  1n 1n 491n 1000n)
vp2     p2src  0      pulse(0 {vdd} 6560n 1n 1n 439n 1000n)
vp2d    p2ds   0      pulse(0 {vdd} 6560n 1n 1n 442n 1000n)
vp2s    p2ssrc 0      pulse(0 {vdd} 560n  1n 1n 439n 1000n)
vrst    rsts   0      pulse({vdd} 0 530n 1n 1n 470n 1000n)
rp1     p1s    p1     100
rp1d    p1ds   p1d    100
rp2     p2src  p2     100
rp2d    p2ds   p2d    100
rp2s    p2ssrc p2s    100
rrst    rsts   int_rst 100

* d = -4 for the transfer at 6560 ns, +4 at 7560 ns, then the value nearest
* the input (-3 -3 -2 -1 0 1 2 3 3), changed at 530 ns of each cycle
vsel0   s0s    0      pwl(0 0 7530n 0 7531n {vdd})
vsel1   s1s    0      pwl(0 0 7530n 0 7531n {vdd} 8530n {vdd}
+                         8531n 0 10530n 0 10531n {vdd})
vsel2   s2s    0      pwl(0 0 7530n 0 7531n {vdd} 8530n {vdd}
+                         8531n 0 11530n 0 11531n {vdd})
vsel3   s3s    0      pwl(0 0 7530n 0 7531n {vdd} 8530n {vdd}
+                         8531n 0 12530n 0 12531n {vdd})
vsel4   s4s    0      pwl(0 0 7530n 0 7531n {vdd} 8530n {vdd}
+                         8531n 0 13530n 0 13531n {vdd})
vsel5   s5s    0      pwl(0 0 7530n 0 7531n {vdd} 8530n {vdd}
+                         8531n 0 14530n 0 14531n {vdd})
vsel6   s6s    0      pwl(0 0 7530n 0 7531n {vdd} 8530n {vdd}
+                         8531n 0 15530n 0 15531n {vdd})
vsel7   s7s    0      pwl(0 0 7530n 0 7531n {vdd} 8530n {vdd}
+                         8531n 0)
rs0     s0s    sel0   100
rs1     s1s    sel1   100
rs2     s2s    sel2   100
rs3     s3s    sel3   100
rs4     s4s    sel4   100
rs5     s5s    sel5   100
rs6     s6s    sel6   100
rs7     s7s    sel7   100

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------
xdut    vinp vinn vrefp vrefn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+       p1 p1d p2 p2d p2s int_rst v1p v1n vcmi ibias vdd 0 gincr_int1
cl2p    v1p    0      250f
cl2n    v1n    0      250f
clsp    v1p    0      800f
clsn    v1n    0      800f

.tran 0.5n 17u 0 5n uic
.save v(v1p) v(v1n) v(vinp) v(vinn) i(vmb1)

.control
run
let v1d = v(v1p) - v(v1n)
let vind = v(vinp) - v(vinn)
meas tran vneg find v1d at=6990n
meas tran vpos find v1d at=7990n
* v1d per volt of (input - DAC), from the 1 V swing of d = -4 to +4
let scale = vneg - vpos
meas tran vzero find v1d at=12990n
let dlist = vector(9)
let dlist[0] = -3
let dlist[1] = -3
let dlist[2] = -2
let dlist[3] = -1
let dlist[4] = 0
let dlist[5] = 1
let dlist[6] = 2
let dlist[7] = 3
let dlist[8] = 3
let err = vector(9)
let k = 0
while k < 9
  let tr = (k + 8) * 1e-6 + 990e-9
  let ti = (k + 8) * 1e-6 + 495e-9
  meas tran vk find v1d at=$&tr
  meas tran xk find vind at=$&ti
  let dk = dlist[k]
  let ek = (vk - vzero) / scale - (xk - dk * 0.125)
  let err[k] = ek
  echo "input $&xk V, d $&dk, sampled-voltage error $&ek V"
  let k = k + 1
end
let worst = vecmax(abs(err)) * 1e6
echo "DAC scale (v1d for 1 V of reference): $&scale"
echo "error_uv = $&worst"
meas tran ib1_run avg i(vmb1) from=5000n to=17000n
let ib1_ua = ib1_run * 1e6
echo "ib1_ua = $&ib1_ua"
.endc
.end
