* ------------------------------------------------------------------------------
* gincr_clkgen.sp  Non-overlapping clock phase generator
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------
.subckt gincr_clkgen_inv a y vdd vss wn=0.5u wp=1u
xmp  y  a  vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmn  y  a  vss vss sg13_lv_nmos w={wn} l=0.13u
.ends gincr_clkgen_inv

.subckt gincr_clkgen_nand2 a b y vdd vss wn=1u wp=1u
xmpa y  a  vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmpb y  b  vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmna y  a  n1  vss sg13_lv_nmos w={wn} l=0.13u
xmnb n1 b  vss vss sg13_lv_nmos w={wn} l=0.13u
.ends gincr_clkgen_nand2

.subckt gincr_clkgen_nor2 a b y vdd vss wn=0.5u wp=2u
xmpa n1 a  vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmpb y  b  n1  vdd sg13_lv_pmos w={wp} l=0.13u
xmna y  a  vss vss sg13_lv_nmos w={wn} l=0.13u
xmnb y  b  vss vss sg13_lv_nmos w={wn} l=0.13u
.ends gincr_clkgen_nor2

* ------------------------------------------------------------------------------
* Phase generator
* ------------------------------------------------------------------------------
* Every delay is one R C node read by one inverter, so only that inverter
* sees the slow ramp. Delays that only one edge needs are reset by a device
* that switches with the clock edge it belongs to, so no phase edge stands
* alone.
.subckt gincr_clkgen clk int_rst p1 p1d p1s strobe clkd p2 p2d p2s vdd vss

* clock input
xckn   clk    ck_n   vdd vss gincr_clkgen_inv wn=1u wp=2u

* p1d fall, 3 ns after clk falls, reset as clk rises
xr3    clk    n3     vss rppd w=0.5u l=62u
xc3    n3     vss    cap_cmim w=8u l=8u
xs3    n3     ck_n   vdd vdd sg13_lv_pmos w=1u l=0.13u
xx3    n3     x3b    vdd vss gincr_clkgen_inv wn=0.5u wp=1u

* p1 side rise, 7 ns after clk rises, reset with the p1d fall
xr6    clk    n6     vss rppd w=0.5u l=135u
xc6    n6     vss    cap_cmim w=8u l=8u
xs6    n6     x3b    vss vss sg13_lv_nmos w=1u l=0.13u
xx6    n6     x6b    vdd vss gincr_clkgen_inv wn=1u wp=2u

* clkd, both edges 26 ns after x3b
xr30   x3b    n30    vss rppd w=0.5u l=275u
xc30   n30    vss    cap_cmim w=11.5u l=11.5u
xk30   n30    kd_n   vdd vss gincr_clkgen_inv wn=0.5u wp=1u
xkd    kd_n   clkd   vdd vss gincr_clkgen_inv wn=1u wp=2u

* p1s fall and p2 rise, timed from p1d falling, reset as the p1 side rises
xr45   p1d    n45    vss rppd w=0.5u l=440u
xc45   n45    vss    cap_cmim w=11.5u l=11.5u
xs45   n45    x6b    vdd vdd sg13_lv_pmos w=1u l=0.13u
xa45   n45    a45    vdd vss gincr_clkgen_inv wn=0.5u wp=1u

xr60   p1d    n60    vss rppd w=0.5u l=595u
xc60   n60    vss    cap_cmim w=11.5u l=11.5u
xs60   n60    x6b    vdd vdd sg13_lv_pmos w=1u l=0.13u
xa60   n60    a60    vdd vss gincr_clkgen_inv wn=0.5u wp=1u

* p1 side
xp1    ck_n   x6b    p1     vdd vss gincr_clkgen_nor2 wn=1.5u wp=6u
xp1d   x3b    x6b    p1d    vdd vss gincr_clkgen_nor2 wn=1u   wp=4u
xp1sg  a45    x6b    p1sg   vdd vss gincr_clkgen_nand2 wn=0.5u wp=0.5u
xp1sb  p1sg   p1s_n  vdd vss gincr_clkgen_inv wn=0.5u wp=1u
xp1s   p1s_n  p1s    vdd vss gincr_clkgen_inv wn=1u wp=2u     ; both summing bootstraps and six switch gates

* strobe, from p1d falling to clkd rising
xst    p1d    clkd   strobe vdd vss gincr_clkgen_nor2 wn=0.5u wp=2u

* p2 side, p2 and p2d gated off by int_rst
xp2sn  ck_n   a60    p2s_n  vdd vss gincr_clkgen_nand2 wn=1.5u wp=2u
xp2s   p2s_n  p2s    vdd vss gincr_clkgen_inv wn=0.5u wp=1u
xp2    p2s_n  int_rst p2    vdd vss gincr_clkgen_nor2 wn=1.5u wp=6u

xr2d   p2     n2d    vss rppd w=0.5u l=18u
xc2d   n2d    vss    cap_cmim w=8u l=8u
xd2d   n2d    p2d_n  vdd vss gincr_clkgen_inv wn=0.5u wp=1u
xp2d   p2d_n  p2d    vdd vss gincr_clkgen_inv wn=1u wp=2u

* estimated wire loads
cw_ckn   ck_n   vss 2f
cw_x3b   x3b    vss 2f
cw_x6b   x6b    vss 3f
cw_a45   a45    vss 1f
cw_a60   a60    vss 1f
cw_p2sn  p2s_n  vss 2f
.ends gincr_clkgen
