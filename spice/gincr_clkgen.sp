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

.subckt gincr_clkgen_nor2 a b y vdd vss wn=0.5u wp=2u
xmpa n1 a  vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmpb y  b  n1  vdd sg13_lv_pmos w={wp} l=0.13u
xmna y  a  vss vss sg13_lv_nmos w={wn} l=0.13u
xmnb y  b  vss vss sg13_lv_nmos w={wn} l=0.13u
.ends gincr_clkgen_nor2

.subckt gincr_clkgen_nor3 a b c y vdd vss wn=0.5u wp=3u
xmpa n1 a  vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmpb n2 b  n1  vdd sg13_lv_pmos w={wp} l=0.13u
xmpc y  c  n2  vdd sg13_lv_pmos w={wp} l=0.13u
xmna y  a  vss vss sg13_lv_nmos w={wn} l=0.13u
xmnb y  b  vss vss sg13_lv_nmos w={wn} l=0.13u
xmnc y  c  vss vss sg13_lv_nmos w={wn} l=0.13u
.ends gincr_clkgen_nor3

* ------------------------------------------------------------------------------
* Phase generator
* ------------------------------------------------------------------------------
* Every delay is one R C node read by one inverter, and each is reset by a
* device that switches in another phase edge, so no edge stands alone. clk
* ends p2 and p2s in one gate.
.subckt gincr_clkgen clk int_rst p1 p1d p1s strobe clkd p2 p2d p2s vdd vss

* clock input
xckn   clk    ck_n   vdd vss gincr_clkgen_inv wn=1u wp=2u

* p1d fall, 3 ns after clk falls, reset as clk rises
xr3    clk    n3     vss rppd w=0.5u l=62u
xc3    n3     vss    cap_cmim w=8u l=8u
xs3    n3     ck_n   vdd vdd sg13_lv_pmos w=1u l=0.13u
xx3    n3     x3b    vdd vss gincr_clkgen_inv wn=0.5u wp=1u

* p1 side rise, 8 ns after clk rises, reset with the p1d fall
xr6    clk    n6     vss rppd w=0.5u l=110u
xc6    n6     vss    cap_cmim w=8u l=8u
xs6    n6     x3b    vss vss sg13_lv_nmos w=1u l=0.13u
xx6    n6     x6b    vdd vss gincr_clkgen_inv wn=1u wp=2u

* clkd rise, 26 ns after x6b rises, reset as p1d rises
* The reset is gated by p1d rather than x6b, so clkd falls only once p1d is
* high, and the strobe (NOR of p1d and clkd) cannot pulse as phase 1 starts.
xr30   x6b    n30    vss rppd w=0.5u l=290u
xc30   n30    vss    cap_cmim w=11.5u l=11.5u
xs30   n30    p1d    vss vss sg13_lv_nmos w=2u l=0.13u
xk30   n30    kd_n   vdd vss gincr_clkgen_inv wn=0.5u wp=1u

* p2 rise, 52 ns after p1d falls, reset as clk rises
xr60   p1d    n60    vss rppd w=0.5u l=640u
xc60   n60    vss    cap_cmim w=11.5u l=11.5u
xs60   n60    ck_n   vdd vdd sg13_lv_pmos w=1u l=0.13u
xa60   n60    a60    vdd vss gincr_clkgen_inv wn=0.5u wp=1u
xa60n  a60    a60_n  vdd vss gincr_clkgen_inv wn=1u wp=2u

* p1 side
xp1    ck_n   x6b    p1     vdd vss gincr_clkgen_nor2 wn=1.5u wp=6u
xp1d   x3b    x6b    p1d    vdd vss gincr_clkgen_nor2 wn=1u   wp=4u

* clkd, with p1s and strobe from it
xkd    kd_n   clkd   vdd vss gincr_clkgen_inv wn=1u wp=2u
xp1s   clkd   p1s    vdd vss gincr_clkgen_inv wn=1u wp=2u     ; both summing bootstraps and six switch gates
xst    p1d    clkd   strobe vdd vss gincr_clkgen_nor2 wn=0.5u wp=2u

* p2 side, p2 and p2d gated off by int_rst
xp2s   clk    a60_n  p2s    vdd vss gincr_clkgen_nor2 wn=0.5u wp=2u
xp2    clk    a60_n  int_rst p2  vdd vss gincr_clkgen_nor3 wn=1.5u wp=9u

xr2d   p2     n2d    vss rppd w=0.5u l=18u
xc2d   n2d    vss    cap_cmim w=8u l=8u
xd2d   n2d    p2d_n  vdd vss gincr_clkgen_inv wn=0.5u wp=1u
xp2d   p2d_n  p2d    vdd vss gincr_clkgen_inv wn=1u wp=2u

* estimated wire loads
cw_ckn   ck_n   vss 2f
cw_x3b   x3b    vss 2f
cw_x6b   x6b    vss 3f
cw_kdn   kd_n   vss 1f
cw_a60   a60    vss 1f
cw_a60n  a60_n  vss 2f
.ends gincr_clkgen
