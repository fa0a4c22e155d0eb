* ------------------------------------------------------------------------------
* gincr_clkgen.sp  Non-overlapping clock phase generator
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------
.subckt gincr_clkgen_inv a y vdd vss wn=0.3u wp=0.6u
xmp  y  a  vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmn  y  a  vss vss sg13_lv_nmos w={wn} l=0.13u
cw_y   y   vss 1f
.ends gincr_clkgen_inv

.subckt gincr_clkgen_nand2 a b y vdd vss
xmpa y  a  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmpb y  b  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmna y  a  n1  vss sg13_lv_nmos w=0.6u l=0.13u
xmnb n1 b  vss vss sg13_lv_nmos w=0.6u l=0.13u
cw_y   y   vss 1f
cw_n1  n1  vss 1f
.ends gincr_clkgen_nand2

.subckt gincr_clkgen_nor2 a b y vdd vss
xmpa p1 a  vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmpb y  b  p1  vdd sg13_lv_pmos w=1.2u l=0.13u
xmna y  a  vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnb y  b  vss vss sg13_lv_nmos w=0.3u l=0.13u
cw_y   y   vss 1f
cw_p1  p1  vss 1f
.ends gincr_clkgen_nor2

* Rising edge delayed by the R C discharge of node x, falling edge passed at
* gate speed. The pull-up restores x directly, so each stage resets within a
* few ns when its input falls.
.subckt gincr_clkgen_dly a y vdd vss rl=50u cw=10u
xmp  x  a  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn  m  a  vss vss sg13_lv_nmos w=0.6u l=0.13u
xr   x  m  vss rppd w=0.5u l={rl}
xc   x  vss cap_cmim w={cw} l={cw}
xmpo y  x  vdd vdd sg13_lv_pmos w=0.3u l=0.5u     ; long L limits crowbar current on the slow edge
xmno y  x  vss vss sg13_lv_nmos w=0.3u l=0.5u
cw_y   y   vss 1f
cw_m   m   vss 1f
.ends gincr_clkgen_dly

* Output driver, two stages
.subckt gincr_clkgen_drv a y vdd vss wn=1u wp=2u
xi1  a  an vdd vss gincr_clkgen_inv wn=0.3u wp=0.6u
xi2  an y  vdd vss gincr_clkgen_inv wn={wn} wp={wp}
cw_an  an  vss 1f
.ends gincr_clkgen_drv

* ------------------------------------------------------------------------------
* Phase generator
* ------------------------------------------------------------------------------
.subckt gincr_clkgen clk int_rst p1 p1d p1s strobe clkd p2 p2d p2s vdd vss

* clock input
xic   clk   ck_n   vdd vss gincr_clkgen_inv
xick  ck_n  ck     vdd vss gincr_clkgen_inv

* p1 rises once p2 and p2d are low, falls with clk
xp1g  ck_n  p2any  p1l   vdd vss gincr_clkgen_nor2
xp1w  p1l   p1r    vdd vss gincr_clkgen_dly rl=90u cw=6u       ; p1 rises 4 to 8 ns after p2d falls
xp1o  p1r   p1     vdd vss gincr_clkgen_drv wn=1.5u wp=3u      ; 1.5 pF load

* p1d follows p1 and falls about 3 ns after it
xp1x  p1    p1x    vdd vss gincr_clkgen_inv
xp1y  p1x   p1del  vdd vss gincr_clkgen_dly rl=30u cw=6u
xp1di p1del p1dl   vdd vss gincr_clkgen_inv
xp1do p1dl  p1d    vdd vss gincr_clkgen_drv wn=1u wp=2u

* falling-edge chain
* Each stage starts from the output of the one before, so the order of strobe,
* clkd, p1s and p2 holds at every corner and only the gaps scale with R C.
xr0   ck    p1     root vdd vss gincr_clkgen_nor2
xd1   root  st     vdd vss gincr_clkgen_dly rl=30u  cw=10u      ; strobe 5 ns after p1 falls
xd2   st    kd     vdd vss gincr_clkgen_dly rl=159u cw=14u      ; clkd 25 ns after strobe, comparators settled
xd3   kd    ps     vdd vss gincr_clkgen_dly rl=84u  cw=14u      ; p1s falls 15 ns after clkd
xd4   ps    tr     vdd vss gincr_clkgen_dly rl=115u cw=14u      ; p2 33 ns after clkd, sel and DAC drivers settled

* strobe and clkd
xsto  st    strobe vdd vss gincr_clkgen_drv wn=0.6u wp=1.2u
xcko  kd    clkd   vdd vss gincr_clkgen_drv wn=0.3u wp=0.6u

* p1s falls on ps, rises on clk once p2s is low
xp1sa ps    ck_n   ps_n  vdd vss gincr_clkgen_nand2
xp1sb ps_n  psg    vdd vss gincr_clkgen_inv
xp1sg psg   p2s    p1sl  vdd vss gincr_clkgen_nor2
xp1sw p1sl  p1sr   vdd vss gincr_clkgen_dly rl=90u cw=6u       ; p1s rises 4 to 7 ns after p2s falls
xp1so p1sr  p1s    vdd vss gincr_clkgen_drv wn=0.6u wp=1.2u

* p2s, ungated, falls straight from clk
xp2sg tr    ck_n   p2s_n vdd vss gincr_clkgen_nand2
xp2si p2s_n p2sl   vdd vss gincr_clkgen_inv
xp2so p2sl  p2s    vdd vss gincr_clkgen_drv wn=0.6u wp=1.2u

* p2 and p2d, gated off by int_rst
xrsti int_rst run   vdd vss gincr_clkgen_inv
xp2g  p2sl  run    p2_n  vdd vss gincr_clkgen_nand2
xp2i  p2_n  p2l    vdd vss gincr_clkgen_inv
xp2o  p2l   p2     vdd vss gincr_clkgen_drv wn=1.5u wp=3u      ; 1.5 pF load
xp2x  p2    p2x    vdd vss gincr_clkgen_inv
xp2y  p2x   p2del  vdd vss gincr_clkgen_dly rl=30u cw=6u
xp2di p2del p2dl   vdd vss gincr_clkgen_inv
xp2do p2dl  p2d    vdd vss gincr_clkgen_drv wn=1u wp=2u

* p1 waits for the later of p2s and p2d
xany  p2s   p2d    p2any_n vdd vss gincr_clkgen_nor2
xanyi p2any_n p2any vdd vss gincr_clkgen_inv

.ends gincr_clkgen
