* ------------------------------------------------------------------------------
* gincr_bias.sp  Constant-gm bias with start-up and vcmi buffer
* ------------------------------------------------------------------------------
.subckt gincr_bias ib1 ib2 vcmi vdd vss

* constant-gm core, K = 8, 0.5 uA a branch
xmpa   na   pg   vdd  vdd  sg13_lv_pmos w=1u    l=4u
xmpb   pg   pg   vdd  vdd  sg13_lv_pmos w=1u    l=4u
xmna   na   na   vss  vss  sg13_lv_nmos w=2u    l=2u          ; weak inversion, 2u unit finger
xmnb   pg   na   ns   vss  sg13_lv_nmos w=16u   l=2u   ng=8
xrs    ns   vss  vss  rppd w=0.5u l=405u                      ; 210 kohm
xcpg   pg   vdd  cap_cmim w=18u l=18u                         ; holds the mirror off through a supply ramp
xcna   na   vss  cap_cmim w=18u l=18u                         ; and the NMOS side at zero

* start-up
xsup   su   vss  vdd  vdd  sg13_lv_pmos w=0.15u l=40u         ; weak pull-up
xsdn   su   na   vss  vss  sg13_lv_nmos w=4u    l=2u   ng=2   ; core copy pulls su low once running
xstart pg   su   na   vss  sg13_lv_nmos w=0.15u l=1u          ; kicks the core out of zero current

* vcmi reference
* The tap adds a fraction of Vgs(g), which falls with temperature and from ss to
* ff, to a PTAT drop, so that vcmi stays flat from ss_cold to ff_hot.
xmpg   g    pg   vdd  vdd  sg13_lv_pmos w=1u    l=4u
xmng   g    g    vss  vss  sg13_lv_nmos w=2u    l=2u
xrt1   g    tap  vss  rppd w=0.5u l=547u                      ; 285 kohm
xrt2   tap  vss  vss  rppd w=0.5u l=1037u                     ; 540 kohm
xmpi   tap  pg   vdd  vdd  sg13_lv_pmos w=2u    l=4u   ng=2   ; PTAT injection, two units

* vcmi buffer, PMOS pair in unity gain
xmpt   tl   pg   vdd  vdd  sg13_lv_pmos w=4u    l=4u   ng=4   ; 2 uA tail for kick recovery
xmp1   d1   tap  tl   vdd  sg13_lv_pmos w=16u   l=1u          ; weak inversion, most gm for the tail
xmp2   vcmi vcmi tl   vdd  sg13_lv_pmos w=16u   l=1u
xmn1   d1   d1   vss  vss  sg13_lv_nmos w=1u    l=2u
xmn2   vcmi d1   vss  vss  sg13_lv_nmos w=1u    l=2u
xcm    vcmi vss  cap_cmim w=52u l=52u                         ; 4 pF decoupling

* output sinks, 2u unit fingers as in the core
xmo1   ib1  na   vss  vss  sg13_lv_nmos w=20u   l=2u   ng=10  ; 5 uA
xmo2   ib2  na   vss  vss  sg13_lv_nmos w=10u   l=2u   ng=5   ; 2.5 uA

.ends gincr_bias
