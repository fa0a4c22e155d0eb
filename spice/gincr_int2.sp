* ==============================================================================
* gincr_int2.sp  Second integrator, switched-capacitor, gain one
* ==============================================================================

.subckt gincr_int2 v1p v1n p1 p2 int_rst v2p v2n vcmi ibias vdd vss

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------
* vgp faces v2p through Cint2, so it drives the inverting input.
xota   vgn   vgp   v2p   v2n   cmfb  cmfb  p1    p2    ibias vcmi  vdd   vss gincr_ota2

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

* Reset shorts Cint2 and holds the virtual ground at vcmi, so the OTA sits in
* unity gain with its inputs pinned and cannot latch with its input pair off.
* The output is not tied to vcmi: that forced the output stage's current
* imbalance into the vcmi line, which rose by 0.17 V over eight reset cycles.
xrgp   vgp   int_rst vcmi vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xrgn   vgn   int_rst vcmi vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xrop   v2p   int_rst vgp  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xron   v2n   int_rst vgn  vss  sg13_lv_nmos w=1u    l=0.13u ng=1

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
