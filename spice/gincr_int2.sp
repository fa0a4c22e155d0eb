* ==============================================================================
* gincr_int2.sp  Second integrator, switched-capacitor, gain one
* ==============================================================================

.subckt gincr_int2 v1p v1n p1 p2 p2s int_rst v2p v2n vcmi ibias vdd vss

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------
* vgp faces v2p through Cint2, so it drives the inverting input.
* The CMFB refresh runs on the ungated p2s, so the output common mode stays
* regulated through the reset cycle, when p2 is held low.
xota   vgn   vgp   v2p   v2n   cmfb  cmfb  p1    p2s   ibias vcmi  vdd   vss gincr_ota2

* ------------------------------------------------------------------------------
* Sampling capacitors
* ------------------------------------------------------------------------------
xcsp   ap    bp    cap_cmim w=12.9u l=12.9u mm_ok=1             ; Cs2 = 250 fF
xcsn   an    bn    cap_cmim w=12.9u l=12.9u mm_ok=1

xs1p   ap    p1    v1p   vss   sg13_lv_nmos w=1u    l=0.13u ng=1  ; v1 at vcmi +- 0.15 V
xs2p   ap    p2    vcmi  vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xs3p   bp    p1    vcmi  vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xs4p   bp    p2    vgp   vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xs1n   an    p1    v1n   vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xs2n   an    p2    vcmi  vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xs3n   bn    p1    vcmi  vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xs4n   bn    p2    vgn   vss   sg13_lv_nmos w=1u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Integrating capacitors and reset
* ------------------------------------------------------------------------------
xcip   vgp   v2p   cap_cmim w=12.9u l=12.9u mm_ok=1             ; Cint2 = 250 fF
xcin   vgn   v2n   cap_cmim w=12.9u l=12.9u mm_ok=1

* Reset holds the virtual ground at vcmi and shorts the outputs together, so
* Cint2 loses its differential charge and the CMFB alone sets the output
* common mode. Any path from the outputs to vcmi, directly or through a
* shorted Cint2 and the pinned virtual ground, forces the output stage's
* current imbalance into the vcmi line (1.2 uA, vcmi 0.14 V high). Shorting
* Cint2 without pinning closes a positive common-mode loop through the input
* pair.
xrgp   vgp   int_rst vcmi vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xrgn   vgn   int_rst vcmi vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xrov   v2p   int_rst v2n  vss  sg13_lv_nmos w=1u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_v2p v2p   0     20f
cw_v2n v2n   0     20f
cw_vgp vgp   0     5f
cw_vgn vgn   0     5f
cw_ap  ap    0     5f
cw_an  an    0     5f

.ends gincr_int2
