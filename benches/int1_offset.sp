int1_offset: first integrator input offset from its drift at zero input
* ==============================================================================
* int1_offset.sp  First integrator offset from drift per cycle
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
* Input, zero differential
* ------------------------------------------------------------------------------
vin     vins   0      0.6
rinp    vins   vinp   1k
cinp    vinp   0      100p
rinn    vins   vinn   1k
cinn    vinn   0      100p

* ------------------------------------------------------------------------------
* Phases and selection, 1 ns edges through 100 ohm
* ------------------------------------------------------------------------------
* p1 rises 4 ns after p2d falls and p1d 3 ns after p1, as from the clock
* generator. With these edges together, single mismatch samples stopped with a
* timestep too small at vrefp. Reset is held for five cycles while the bias
* starts.
vp1     p1s    0      pulse(0 {vdd} 8n   1n 1n 491n 1000n)
vp1d    p1ds   0      pulse(0 {vdd} 11n  1n 1n 491n 1000n)
vp2     p2src  0      pulse(0 {vdd} 5560n 1n 1n 439n 1000n)
vp2d    p2ds   0      pulse(0 {vdd} 5560n 1n 1n 442n 1000n)
vp2s    p2ssrc 0      pulse(0 {vdd} 560n  1n 1n 439n 1000n)
vrst    rsts   0      pwl(0 {vdd} 5530n {vdd} 5531n 0)
rp1     p1s    p1     100
rp1d    p1ds   p1d    100
rp2     p2src  p2     100
rp2d    p2ds   p2d    100
rp2s    p2ssrc p2s    100
rrst    rsts   int_rst 100
* d = 0: four elements high
vsh     selh   0      {vdd}
rs0     selh   sel0   100
rs1     selh   sel1   100
rs2     selh   sel2   100
rs3     selh   sel3   100
rs4     0      sel4   100
rs5     0      sel5   100
rs6     0      sel6   100
rs7     0      sel7   100

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------
xdut    vinp vinn vrefp vrefn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+       p1 p1d p2 p2d p2s int_rst v1p v1n vcmi ibias vdd 0 gincr_int1
* int2 sampling capacitor and summing network v1 capacitor
cl2p    v1p    0      250f
cl2n    v1n    0      250f
clsp    v1p    0      800f
clsn    v1n    0      800f


.tran 1n 13u 0 5n uic
.save v(v1p) v(v1n) i(vmb1)

.control
run
let v1d = v(v1p) - v(v1n)

* Each cycle adds (vind + vos)/2 to v1d at d = 0, so the input-referred offset
* is twice the drift per cycle. A positive offset is one that moves v1d as a
* positive differential input would. The row bounds its size, so the absolute
* value is printed. Three cycles after the reset let the CMFB settle.
meas tran va find v1d at=8990n
meas tran vb find v1d at=12990n
let offset = 2 * (vb - va) / 4 * 1000
echo "signed input offset: $&offset mV"
let offset_abs = abs(offset)
echo "offset_mv = $&offset_abs"
meas tran ib1_run avg i(vmb1) from=5000n to=13000n
let ib1_ua = ib1_run * 1e6
echo "ib1_ua = $&ib1_ua"
.endc
.end
