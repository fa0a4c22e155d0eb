int2_settle  step response of the second integrator
* ==============================================================================
* int2_settle.sp  Second integrator settling and update gain
* ==============================================================================
.include spice/gincr_int2.sp
.include spice/gincr_bias.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The run starts from an operating point, where the bias block is running.
vdd    vdd   0     {vdd}
xbias  ib1   ib2   vcmi  vdd   0     gincr_bias
* ib2 through a 0 V probe, ib1 into the bias diode of int1's amplifier
vmb2   ib    ib2   0
xlb1   ib1   ib1   vdd   vdd   sg13_lv_pmos w=2u l=1u

* ------------------------------------------------------------------------------
* Phases, 1 ns edges through 100 ohm
* ------------------------------------------------------------------------------
* The reset covers cycles 0 to 4, so the first transfer is in cycle 5. The
* common-mode loop starts from the operating point far from its settled level,
* and in the converter it has refreshed through the reset cycles from power-up.
vp1    p1x   0     pulse(0 {vdd} 4.5n 1n 1n 494n 1000n)
vp2    p2x   0     pulse(0 {vdd} 5559.5n 1n 1n 439n 1000n)
vp1s   p1sx  0     pulse(0 {vdd} 4.5n 1n 1n 539n 1000n)
vp2s   p2sx  0     pulse(0 {vdd} 559.5n 1n 1n 439n 1000n)
vrst   rstx  0     pwl(0 {vdd} 5529.5n {vdd} 5530.5n 0)
rp1    p1x   p1    100
rp2    p2x   p2    100
rp1s   p1sx  p1s   100
rp2s   p2sx  p2s   100
rrst   rstx  rst   100

* ------------------------------------------------------------------------------
* First-integrator output
* ------------------------------------------------------------------------------
* v1 steps by 0.15 V differential between cycles while p1 is low, and int1's
* output is modelled by 1 kohm and its 4 pF integrating capacitor.
vv1p   v1px  0     pwl(0 0.375 5700n 0.375 5701n 0.225 6700n 0.225 6701n 0.375)
vv1n   v1nx  0     pwl(0 0.225 5700n 0.225 5701n 0.375 6700n 0.375 6701n 0.225)
rv1p   v1px  v1p   1k
rv1n   v1nx  v1n   1k
cv1p   v1p   0     4p
cv1n   v1n   0     4p

* ------------------------------------------------------------------------------
* Device under test and its summing-network load
* ------------------------------------------------------------------------------
xdut   v1p   v1n   p1    p2    p2s   rst   v2p   v2n   vcmi  ib    vdd   0 gincr_int2

* v2 drives 400 fF of summing capacitor per side in p1s, reset to vcmi in p2s.
* The summing node side is taken as ground, which is the heavier case.
xlsp   v2p   p1s   lp    0     sg13_lv_nmos w=1u l=0.13u ng=1
xlsn   v2n   p1s   ln    0     sg13_lv_nmos w=1u l=0.13u ng=1
xlrp   lp    p2s   vcmi  0     sg13_lv_nmos w=1u l=0.13u ng=1
xlrn   ln    p2s   vcmi  0     sg13_lv_nmos w=1u l=0.13u ng=1
xclp   lp    0     cap_cmim w=16.3u l=16.3u
xcln   ln    0     cap_cmim w=16.3u l=16.3u

.control
set num_threads=1
save v(v2p) v(v2n) v(v1p) v(v1n) v(xdut.vgp) v(xdut.vgn) i(vmb2)
tran 0.2n 7000n 0 0.5n
meas tran ib2_run avg i(vmb2) from=0 to=7000n
let ib2_ua = ib2_run * 1e6
echo "ib2_ua = $&ib2_ua"
let v2d = v(v2p) - v(v2n)
let v1d = v(v1p) - v(v1n)

* First transfer (0 to +0.15 V) and second (+0.15 V back to 0). Settling is
* the last time the output is more than 1% of its step from its value at the
* end of p2, counted from the p2 edge.
let start = 5560n
let stop = 5995n
let index = vector(length(time))
let kbefore = vecmax((time le start - 5n)*index)
let kfinal = vecmax((time le stop)*index)
let ksample = vecmax((time le start - 61n)*index)
set kb = "$&kbefore"
set kf = "$&kfinal"
set ks = "$&ksample"
let before = v2d[$kb]
let final = v2d[$kf]
let sampled = v1d[$ks]
let error = abs(v2d - final) - 0.01*abs(final - before)
let late = (time gt start)*(time lt stop)*(error gt 0)
let settle = vecmax(late*time) - start
set settle1 = "$&settle"
let gain1 = (final - before)/sampled

let start = 6560n
let stop = 6995n
let index = vector(length(time))
let kbefore = vecmax((time le start - 5n)*index)
let kfinal = vecmax((time le stop)*index)
let ksample = vecmax((time le start - 61n)*index)
set kb = "$&kbefore"
set kf = "$&kfinal"
set ks = "$&ksample"
let before = v2d[$kb]
let final = v2d[$kf]
let sampled = v1d[$ks]
let error = abs(v2d - final) - 0.01*abs(final - before)
let late = (time gt start)*(time lt stop)*(error gt 0)
let settle = vecmax(late*time) - start
set settle2 = "$&settle"
let gain2 = (final - before)/sampled

let worst = ($settle1 + $settle2 + abs($settle1 - $settle2))/2
let worst_ns = worst*1e9
let gain_error = 100*max(abs(gain1 - 1), abs(gain2 - 1))
echo "t_settle2_ns = $&worst_ns"
echo "gain_error2_pct = $&gain_error"
.endc
.end
