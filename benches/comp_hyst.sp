comp_hyst  hysteresis of one comparator
* ==============================================================================
* comp_hyst.sp  Comparator trip points after a high and after a low decision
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
* Trip-point searches
* ------------------------------------------------------------------------------
* Two searches of eleven trials, the first from 0 to 22 us and the second from
* 22 to 44 us. Every trial falls in an odd cycle (1505 ns, 3505 ns and so on)
* and follows a cycle whose input is pushed 20 mV away from the trip point,
* so that the comparator decides high before every trial of the first search
* and low before every trial of the second. After each trial x moves as in
* comp_offset, by 32 mV / 2^n at 1600 ns, and the last move is 0.031 mV.
.param first = 32m
.param push  = 20m
.param span  = 22u
bsearch search 0   v = floor(time/span + 1e-6)
btrial trial 0     v = floor((time - span*v(search))/2u) + 1e-3
bstep  step  0     v = first*pow(0.5, v(trial))
vgate  gate  0     pulse(0 1 1600n 2n 2n 88n 2000n)
vclr   clr   0     pulse(0 1 21900n 2n 2n 86n 22000n)
bacc   0     acc   i = 1p*(v(gate)*v(step)*(1 - 2*u(v(out) - vdd/2))/90n
+                          - v(clr)*v(acc)/2n)
cacc   acc   0     1p
racc   acc   0     1e12

* +20 mV of x gives a high decision, -20 mV a low one
vpush  pushed 0    pulse(0 1 200n 1n 1n 998n 2000n)
bforce force 0     v = push*(1 - 2*v(search))*v(pushed)

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* As in comp_offset
bip    ipx   0     v = 0.343 + (v(acc) + v(force))/2
bin    inx   0     v = 0.343 - (v(acc) + v(force))/2
rip    ipx   inp   1k
rin    inx   inn   1k
cip    inp   0     1.4p
cin    inn   0     1.4p
vth    thx   0     0.343
rth    thx   th    50
cth    th    0     2p

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut   inp   inn   th    th    reset  out   vdd   0 gincr_comp
cw_out out   0     10f

.control
set num_threads=1
save v(acc)
tran 1n 43.85u 0 5n
linearize v(acc)

* x after the last move of each search. The comparator decides high above its
* trip point, so a positive difference means it favours its last decision.
let after_high_mv = v(acc)[21800]*1e3
let after_low_mv = v(acc)[43800]*1e3
let hysteresis_mv = after_low_mv - after_high_mv
echo "trip_after_high_mv = $&after_high_mv"
echo "trip_after_low_mv = $&after_low_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
