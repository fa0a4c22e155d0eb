* ==============================================================================
* gincr_sum.sp  Passive feed-forward summing network
* ==============================================================================

.subckt gincr_sum vinp vinn v1p v1n v2p v2n p1s p2s sump sumn vsr vcmi vdd vss

* ------------------------------------------------------------------------------
* Capacitors, 200 fF units, x : v1 : v2 = 1 : 4 : 2
* ------------------------------------------------------------------------------
* Top plates face the summing nodes, which float during the decision.
xcxp   sump  lxp   cap_cmim w=11.5u l=11.5u mm_ok=1
xc1p1  sump  l1p   cap_cmim w=11.5u l=11.5u mm_ok=1
xc1p2  sump  l1p   cap_cmim w=11.5u l=11.5u mm_ok=1
xc1p3  sump  l1p   cap_cmim w=11.5u l=11.5u mm_ok=1
xc1p4  sump  l1p   cap_cmim w=11.5u l=11.5u mm_ok=1
xc2p1  sump  l2p   cap_cmim w=11.5u l=11.5u mm_ok=1
xc2p2  sump  l2p   cap_cmim w=11.5u l=11.5u mm_ok=1

xcxn   sumn  lxn   cap_cmim w=11.5u l=11.5u mm_ok=1
xc1n1  sumn  l1n   cap_cmim w=11.5u l=11.5u mm_ok=1
xc1n2  sumn  l1n   cap_cmim w=11.5u l=11.5u mm_ok=1
xc1n3  sumn  l1n   cap_cmim w=11.5u l=11.5u mm_ok=1
xc1n4  sumn  l1n   cap_cmim w=11.5u l=11.5u mm_ok=1
xc2n1  sumn  l2n   cap_cmim w=11.5u l=11.5u mm_ok=1
xc2n2  sumn  l2n   cap_cmim w=11.5u l=11.5u mm_ok=1

* ------------------------------------------------------------------------------
* Input switches in p1s
* ------------------------------------------------------------------------------
xbtp   vinp  p1s   gxp   ctlxp topxp botxp vdd vss gincr_boot
xbtn   vinn  p1s   gxn   ctlxn topxn botxn vdd vss gincr_boot
xsxp   lxp   gxp   vinp  vss   sg13_lv_nmos w=1u    l=0.13u ng=1  ; bootstrapped, vin 0.4 to 0.8 V
xsxn   lxn   gxn   vinn  vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xs1p   l1p   p1s   v1p   vss   sg13_lv_nmos w=2u    l=0.13u ng=1  ; 800 fF in 3 ns
xs1n   l1n   p1s   v1n   vss   sg13_lv_nmos w=2u    l=0.13u ng=1
xs2p   l2p   p1s   v2p   vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xs2n   l2n   p1s   v2n   vss   sg13_lv_nmos w=1u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Reset in p2s, plates to vcmi, summing nodes to vsr
* ------------------------------------------------------------------------------
* The summing nodes reset to vsr, the low end of the threshold ladder, so the
* signal pair of every comparator meets its threshold pair at the ladder's
* centre. A pair whose common mode differs from the other's gives the
* comparator a gain error, which moves the outer thresholds most.
xrxp   lxp   p2s   vcmi  vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xrxn   lxn   p2s   vcmi  vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xr1p   l1p   p2s   vcmi  vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xr1n   l1n   p2s   vcmi  vss   sg13_lv_nmos w=1u    l=0.13u ng=1
xr2p   l2p   p2s   vcmi  vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xr2n   l2n   p2s   vcmi  vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xrsp   sump  p2s   vsr   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xrsn   sumn  p2s   vsr   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_sump sump 0     30f
cw_sumn sumn 0     30f
cw_lxp  lxp  0     5f
cw_lxn  lxn  0     5f
cw_l1p  l1p  0     5f
cw_l1n  l1n  0     5f
cw_l2p  l2p  0     5f
cw_l2n  l2n  0     5f

* Bootstrap nodes as extracted from the same driver in the drawn first
* integrator. The 2 to 3 fF first estimated left the turn-off loop of ctl and
* top so fast that the simulator stopped at p1s edges.
cw_ctlxp ctlxp 0   70f
cw_ctlxn ctlxn 0   70f
cw_topxp topxp 0   95f
cw_topxn topxn 0   95f
cw_botxp botxp 0   95f
cw_botxn botxn 0   95f

.ends gincr_sum
