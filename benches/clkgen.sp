gincr clock generator phases, gaps and power
* ------------------------------------------------------------------------------
* clkgen.sp  Phase edges, non-overlap gaps and power of gincr_clkgen
* ------------------------------------------------------------------------------
.include spice/gincr_clkgen.sp

* supply
vdut vdd 0 {vdd}

* clock, 1 MHz, 1 ns edges through 100 ohm
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclk clk_s clk 100

* int_rst rises in cycle 2 at 527.5 ns, soon after the earliest clkd edge of
* the fast corners (524 ns at ff_hot), as the sequencer raises it 5 ns after
* clkd. A later edge would meet p2 already high at a fast corner.
vrst rst_s 0 pwl(0 0 2527n 0 2528n {vdd})
rrst rst_s int_rst 100

xdut clk int_rst p1 p1d p1s strobe clkd p2 p2d p2s vdd 0 gincr_clkgen

* estimated phase loads (switch gates and wiring of the other blocks)
cl_p1     p1     0 1.5p
cl_p1d    p1d    0 1p
cl_p1s    p1s    0 0.5p
cl_strobe strobe 0 0.5p
cl_clkd   clkd   0 0.05p
cl_p2     p2     0 1.5p
cl_p2d    p2d    0 1p
cl_p2s    p2s    0 0.3p

.tran 0.5n 3.2u
.save v(p1) v(p1d) v(p1s) v(strobe) v(clkd) v(p2) v(p2d) v(p2s) i(vdut)

.control
run
let vsup = @vdut[dc]
let half = vsup/2
set half = "$&half"

* edges in cycle 1, from 1000 ns; phases that fall at the next clk edge fall near 2000 ns
meas tran t_p1r  when v(p1)=$half     rise=1 from=1000n
meas tran t_p1f  when v(p1)=$half     fall=1 from=1000n
meas tran t_p1dr when v(p1d)=$half    rise=1 from=1000n
meas tran t_p1df when v(p1d)=$half    fall=1 from=1000n
meas tran t_p1sr when v(p1s)=$half    rise=1 from=1000n
meas tran t_p1sf when v(p1s)=$half    fall=1 from=1000n
meas tran t_str  when v(strobe)=$half rise=1 from=1000n
meas tran t_stf  when v(strobe)=$half fall=1 from=1000n
meas tran t_ckr  when v(clkd)=$half   rise=1 from=1000n
meas tran t_ckf  when v(clkd)=$half   fall=1 from=1100n
meas tran t_p2r  when v(p2)=$half     rise=1 from=1000n
meas tran t_p2f  when v(p2)=$half     fall=1 from=1100n
meas tran t_p2dr when v(p2d)=$half    rise=1 from=1000n
meas tran t_p2df when v(p2d)=$half    fall=1 from=1100n
meas tran t_p2sr when v(p2s)=$half    rise=1 from=1000n
meas tran t_p2sf when v(p2s)=$half    fall=1 from=1100n
meas tran t_p1r2 when v(p1)=$half     rise=1 from=1900n
meas tran t_p1dr2 when v(p1d)=$half   rise=1 from=1900n
meas tran t_p1sr2 when v(p1s)=$half   rise=1 from=1900n

* cycle 2 has int_rst high: p2 and p2d must stay low, p2s must still pulse
meas tran p2_gated_max  max v(p2)  from=2500n to=3000n
meas tran p2d_gated_max max v(p2d) from=2500n to=3000n
meas tran p2s_gated_max max v(p2s) from=2500n to=3000n

* clkd falls as p1d rises, which must hold the strobe low
meas tran strobe_glitch max v(strobe) from=1950n to=2100n

* supply power over cycle 1, loads included
meas tran i_avg avg i(vdut) from=1000n to=2000n

let t0 = 1000e-9
let ns = 1e9
let p1_rise_ns     = (t_p1r - t0)*ns
let p1_fall_ns     = (t_p1f - t0)*ns
let p1d_rise_ns    = (t_p1dr - t0)*ns
let p1d_fall_ns    = (t_p1df - t0)*ns
let p1s_rise_ns    = (t_p1sr - t0)*ns
let p1s_fall_ns    = (t_p1sf - t0)*ns
let strobe_rise_ns = (t_str - t0)*ns
let strobe_fall_ns = (t_stf - t0)*ns
let clkd_rise_ns   = (t_ckr - t0)*ns
let clkd_fall_ns   = (t_ckf - t0)*ns
let p2_rise_ns     = (t_p2r - t0)*ns
let p2_fall_ns     = (t_p2f - t0)*ns
let p2d_rise_ns    = (t_p2dr - t0)*ns
let p2d_fall_ns    = (t_p2df - t0)*ns
let p2s_rise_ns    = (t_p2sr - t0)*ns
let p2s_fall_ns    = (t_p2sf - t0)*ns

* non-overlap: last fall of one side to first rise of the other
let p1_last_fall   = (t_p1f gt t_p1df)*t_p1f + (t_p1f le t_p1df)*t_p1df
let p1_last_fall   = (p1_last_fall gt t_p1sf)*p1_last_fall + (p1_last_fall le t_p1sf)*t_p1sf
let p2_first_rise  = (t_p2r lt t_p2dr)*t_p2r + (t_p2r ge t_p2dr)*t_p2dr
let p2_first_rise  = (p2_first_rise lt t_p2sr)*p2_first_rise + (p2_first_rise ge t_p2sr)*t_p2sr
let gap12_ns       = (p2_first_rise - p1_last_fall)*ns
let p2_last_fall   = (t_p2f gt t_p2df)*t_p2f + (t_p2f le t_p2df)*t_p2df
let p2_last_fall   = (p2_last_fall gt t_p2sf)*p2_last_fall + (p2_last_fall le t_p2sf)*t_p2sf
let p1_first_rise  = (t_p1r2 lt t_p1dr2)*t_p1r2 + (t_p1r2 ge t_p1dr2)*t_p1dr2
let p1_first_rise  = (p1_first_rise lt t_p1sr2)*p1_first_rise + (p1_first_rise ge t_p1sr2)*t_p1sr2
let gap21_ns       = (p1_first_rise - p2_last_fall)*ns

* ordering margins
let p1_fall_last               = (t_p1f gt t_p1df)*t_p1f + (t_p1f le t_p1df)*t_p1df
let p2_rise_first              = (t_p2r lt t_p2sr)*t_p2r + (t_p2r ge t_p2sr)*t_p2sr
let strobe_after_p1_ns         = (t_str - p1_fall_last)*ns
let clkd_after_strobe_ns       = (t_ckr - t_str)*ns
let strobe_fall_after_clkd_ns  = (t_stf - t_ckr)*ns
let p1s_fall_after_clkd_ns     = (t_p1sf - t_ckr)*ns
let clkd_fall_after_p1d_ns     = (t_ckf - t_p1dr2)*ns
let p2_after_p1s_ns            = (p2_rise_first - t_p1sf)*ns
let strobe_high_ns             = (t_stf - t_str)*ns

let power_uw = -i_avg*vsup*1e6

echo "p1_rise_ns = $&p1_rise_ns"
echo "p1_fall_ns = $&p1_fall_ns"
echo "p1d_rise_ns = $&p1d_rise_ns"
echo "p1d_fall_ns = $&p1d_fall_ns"
echo "p1s_rise_ns = $&p1s_rise_ns"
echo "p1s_fall_ns = $&p1s_fall_ns"
echo "strobe_rise_ns = $&strobe_rise_ns"
echo "strobe_fall_ns = $&strobe_fall_ns"
echo "clkd_rise_ns = $&clkd_rise_ns"
echo "clkd_fall_ns = $&clkd_fall_ns"
echo "p2_rise_ns = $&p2_rise_ns"
echo "p2_fall_ns = $&p2_fall_ns"
echo "p2d_rise_ns = $&p2d_rise_ns"
echo "p2d_fall_ns = $&p2d_fall_ns"
echo "p2s_rise_ns = $&p2s_rise_ns"
echo "p2s_fall_ns = $&p2s_fall_ns"
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "strobe_after_p1_ns = $&strobe_after_p1_ns"
echo "clkd_after_strobe_ns = $&clkd_after_strobe_ns"
echo "strobe_fall_after_clkd_ns = $&strobe_fall_after_clkd_ns"
echo "p1s_fall_after_clkd_ns = $&p1s_fall_after_clkd_ns"
echo "clkd_fall_after_p1d_ns = $&clkd_fall_after_p1d_ns"
echo "p2_after_p1s_ns = $&p2_after_p1s_ns"
echo "strobe_high_ns = $&strobe_high_ns"
echo "p2_gated_max_v = $&p2_gated_max"
echo "p2d_gated_max_v = $&p2d_gated_max"
echo "p2s_gated_max_v = $&p2s_gated_max"
echo "strobe_glitch_max_v = $&strobe_glitch"
echo "power_uw = $&power_uw"
.endc
.end
