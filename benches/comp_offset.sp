comp_offset  input-referred offset of one comparator
* ==============================================================================
* comp_offset.sp  Comparator offset by successive approximation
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
* Trip-point search
* ------------------------------------------------------------------------------
* Trial n decides at 505 ns into cycle n. At 600 ns the differential input x
* moves by 32 mV / 2^n, down after a high output and up after a low one, so
* after ten trials x lies within 0.063 mV of the trip point if that is within
* 64 mV of zero. The trial count is offset by 1e-3 so that floor() never
* sees a solved value just below an integer.
.param first = 32m
btrial trial 0     v = floor(time/1u) + 1e-3
bstep  step  0     v = first*pow(0.5, v(trial))
vgate  gate  0     pulse(0 1 600n 2n 2n 88n 1000n)
bacc   0     acc   i = 1p*v(gate)*v(step)*(1 - 2*u(v(out) - vdd/2))/90n
cacc   acc   0     1p
racc   acc   0     1e12

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* Both pairs sit at 0.343 V, the summing-node level. Each input sees 1 kohm
* and 1.4 pF, the threshold pair 50 ohm and 2 pF.
bip    ipx   0     v = 0.343 + v(acc)/2
bin    inx   0     v = 0.343 - v(acc)/2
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
tran 1n 10.7u 0 5n
linearize v(acc)

* x after the last move
let offset_mv = v(acc)[10690]*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
