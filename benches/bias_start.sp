gincr bias start-up from zero current
* ------------------------------------------------------------------------------
* bias_start.sp  Bias start-up after a supply ramp
* ------------------------------------------------------------------------------
.include spice/gincr_bias.sp

* supply ramp from zero
vsup vdd 0 pwl(0 0 1u {vdd})

* loads: diode-connected PMOS of int1 and int2, measured through 0 V sources
vm1  vdd  s1   0
xl1  ib1  ib1  s1  s1  sg13_lv_pmos w=8u l=1u
vm2  vdd  s2   0
xl2  ib2  ib2  s2  s2  sg13_lv_pmos w=4u l=1u
* estimated vcmi wire and switch load
cw_vcmi vcmi 0 1p

* summing-network reset from 30 us: the x plates (2 x 200 fF) fall from 0.6 V
* to vcmi once a cycle, estimated as 120 fC into vcmi in 10 ns
ikick 0 vcmi pulse(0 12u 30u 1n 1n 8n 1u)

xdut ib1 ib2 vcmi vdd 0 gincr_bias

.tran 10n 45u
.save i(vm1) i(vm2) i(vsup) v(vcmi)

.control
run
meas tran ib1_final avg i(vm1) from=25u to=30u
meas tran ib2_final avg i(vm2) from=25u to=30u
meas tran vcmi_final avg v(vcmi) from=25u to=30u
meas tran isup_final avg i(vsup) from=25u to=30u

* vcmi kick: peak and what is left 440 ns later, from the last kick at 44 us
meas tran vcmi_peak max v(vcmi) from=44u to=44.44u
meas tran vcmi_left find v(vcmi) at=44.44u
let kick_peak = (vcmi_peak - vcmi_final)*1e3
let kick_left = (vcmi_left - vcmi_final)*1e3

* last instant below 95% of the final current
let below = (i(vm1) lt 0.95*ib1_final)*(time lt 30e-6)
let t_below = vecmax(time*below)
let t_start = t_below*1e6
* A core that never starts ends near zero current: report the whole window
* before the kicks, a lower bound, so that the row fails.
if ib1_final lt 0.5e-6
  echo "bias did not start within the 30 us window"
  let t_start = 30
end
let ib1 = ib1_final*1e6
let ib2 = ib2_final*1e6
* own supply current, then with the two sinks
let own = (-isup_final - ib1_final - ib2_final)*1e6
let total = own + ib1 + ib2
echo "t_start_us = $&t_start"
echo "ib1_ua = $&ib1"
echo "ib2_ua = $&ib2"
echo "vcmi_v = $&vcmi_final"
echo "vcmi_kick_peak_mv = $&kick_peak"
echo "vcmi_kick_left_mv = $&kick_left"
echo "own_supply_ua = $&own"
echo "total_ua = $&total"
.endc
.end
