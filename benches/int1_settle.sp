int1_settle: first integrator settling after a full DAC step
* ==============================================================================
* int1_settle.sp  First integrator settling to 0.1% of a DAC step
* ==============================================================================

.include spice/gincr_boot.sp
.include spice/gincr_ota1.sp
.include spice/gincr_int1.sp
.include spice/gincr_bias.sp

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
* Supply ramp from zero (uic), so the run starts like a power-up and not
* from an operating point that may hold the amplifier latched. The bias
* block starts from zero current and is running well before the reset ends.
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
* Input at zero differential
* ------------------------------------------------------------------------------
vin     vins   0      0.6
rinp    vins   vinp   1k
cinp    vinp   0      100p
rinn    vins   vinn   1k
cinn    vinn   0      100p

* ------------------------------------------------------------------------------
* Phases, 1 ns edges through 100 ohm
* ------------------------------------------------------------------------------
* Reset is held for seven cycles, four for the bias to start and three to let
* the CMFB settle, with no transfer in those cycles. The first transfer is
* at 7560 ns.
vp1     p1s    0      pulse(0 {vdd} 8n   1n 1n 491n 1000n)
vp1d    p1ds   0      pulse(0 {vdd} 11n  1n 1n 491n 1000n)
vp2     p2src  0      pulse(0 {vdd} 7560n 1n 1n 439n 1000n)
vp2d    p2ds   0      pulse(0 {vdd} 7560n 1n 1n 442n 1000n)
vp2s    p2ssrc 0      pulse(0 {vdd} 560n  1n 1n 439n 1000n)
vrst    rsts   0      pwl(0 {vdd} 7530n {vdd} 7531n 0)
rp1     p1s    p1     100
rp1d    p1ds   p1d    100
rp2     p2src  p2     100
rp2d    p2ds   p2d    100
rp2s    p2ssrc p2s    100
rrst    rsts   int_rst 100

* d = -4 in the cycle at 7560 ns, then d = +4 at 8560 ns
vsel    sels   0      pwl(0 0 8530n 0 8531n {vdd})
rs0     sels   sel0   100
rs1     sels   sel1   100
rs2     sels   sel2   100
rs3     sels   sel3   100
rs4     sels   sel4   100
rs5     sels   sel5   100
rs6     sels   sel6   100
rs7     sels   sel7   100

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------
xdut    vinp vinn vrefp vrefn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+       p1 p1d p2 p2d p2s int_rst v1p v1n vcmi ibias vdd 0 gincr_int1
* int2 sampling capacitor and summing network v1 capacitor, left on in p2
cl2p    v1p    0      250f
cl2n    v1n    0      250f
clsp    v1p    0      800f
clsn    v1n    0      800f


.tran 0.2n 9u 0 2n uic
.save v(v1p) v(v1n) i(vmb1)

.control
run
let v1d = v(v1p) - v(v1n)

* 0.1% of the 0.25 V step, against the value just before p2 falls
meas tran vend1 find v1d at=7995n
meas tran vend2 find v1d at=8995n
meas tran vbeg2 find v1d at=8550n
let err1 = abs(v1d - vend1)
let err2 = abs(v1d - vend2)
let band = 0.25e-3
meas tran tl1 when err1=band fall=last from=7560n to=7995n
meas tran tl2 when err2=band fall=last from=8560n to=8995n
let step = vbeg2 - vend2
echo "step of the second transfer: $&step V"
let tset1 = (tl1 - 7560e-9) * 1e9
let tset2 = (tl2 - 8560e-9) * 1e9
let tset = tset1
if tset2 > tset1
  let tset = tset2
end
echo "t_settle_ns = $&tset"

* bias current in the cycle before the first transfer and over the transfers
meas tran ib1_reset avg i(vmb1) from=6500n to=7500n
meas tran ib1_run avg i(vmb1) from=7500n to=9000n
let ib1_reset_ua = ib1_reset * 1e6
let ib1_ua = ib1_run * 1e6
echo "ib1_reset_ua = $&ib1_reset_ua"
echo "ib1_ua = $&ib1_ua"
.endc
.end
