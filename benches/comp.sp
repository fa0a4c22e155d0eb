comp  decision time and power of one comparator
* ==============================================================================
* comp.sp  Comparator decision time and power at 1 MHz
* ==============================================================================
.include spice/gincr_comp.sp

* ------------------------------------------------------------------------------
* Supply and strobe
* ------------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vst    stx   0     pulse(0 {vdd} 504.5n 1n 1n 29n 1000n)
rst    stx   strobe 100
cw_st  strobe 0    5f

* One eighth of the quantizer's reset driver
xrp    reset strobe vdd   vdd   sg13_lv_pmos w=0.25u l=0.13u ng=1
xrn    reset strobe 0     0     sg13_lv_nmos w=0.5u  l=0.5u  ng=1
cw_rs  reset 0     5f

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* +-1 mV about the summing-node level, sign changed every cycle while the
* strobe is low, so each decision flips the output. Each input sees 1 kohm and
* 1.4 pF, the summing capacitance of one side. The threshold pair sits at the
* lowest ladder tap with its 50 ohm and decoupling.
vip    ipx   0     pwl(0 0.3435 200n 0.3435 201n 0.3425 1200n 0.3425 1201n 0.3435
+                      2200n 0.3435 2201n 0.3425 3200n 0.3425 3201n 0.3435)
vin    inx   0     pwl(0 0.3425 200n 0.3425 201n 0.3435 1200n 0.3435 1201n 0.3425
+                      2200n 0.3425 2201n 0.3435 3200n 0.3435 3201n 0.3425)
rip    ipx   inp   1k
rin    inx   inn   1k
cip    inp   0     1.4p
cin    inn   0     1.4p
vth    thx   0     0.35
rth    thx   th    50
cth    th    0     2p

* ------------------------------------------------------------------------------
* Device under test, loaded by the sequencer input bridge and wiring
* ------------------------------------------------------------------------------
xdut   inp   inn   th    th    reset  out   vdd   0 gincr_comp
cw_out out   0     10f

.control
set num_threads=1
save v(out) v(strobe) v(vdd) i(vdd)
tran 0.05n 4000n 0 0.2n

* Decision time from the strobe edge to out at vdd/2, worst of cycles 1 to 3.
* The output must go high in odd cycles and low in even ones. A missing
* decision gives about 1e9 ns.
let half = vecmax(v(vdd))/2
let worst = 0
let cycle = 1
while cycle < 4
  let edge = cycle*1000n + 505n
  let crossed = (time gt edge)*(time lt edge + 400n)*((half - v(out))*cos(pi*cycle) gt 0)
  let decided = vecmin(time + 1*(1 - crossed)) - edge
  let worst = (worst + decided + abs(worst - decided))/2
  let cycle = cycle + 1
end
let t_decide_ns = worst*1e9
echo "t_decide_ns = $&t_decide_ns"

* Supply power averaged over the same three cycles on a uniform grid
linearize v(vdd) i(vdd)
let window = (time ge 1000n)*(time lt 4000n)
let power = -mean(i(vdd)*v(vdd)*window)/mean(window)
let power_uw = power*1e6
echo "power_uw = $&power_uw"
.endc
.end
