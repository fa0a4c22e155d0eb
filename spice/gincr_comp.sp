* ==============================================================================
* gincr_comp.sp  Two-stage dynamic comparator with SR latch
* ==============================================================================

.subckt gincr_comp inp inn thp thn reset out vdd vss

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------
* The threshold pair is crossed into the signal pair, so the p side sums inp
* and thn and the n side inn and thp. While reset is high the tail is off and
* dp and dn sit at vss.
xmt    cs    reset vdd   vdd   sg13_lv_pmos w=0.5u  l=0.5u  ng=1
xm1    dp    inp   cs    cs    sg13_lv_pmos w=9.6u  l=0.5u  ng=1
xm2    dp    thn   cs    cs    sg13_lv_pmos w=9.6u  l=0.5u  ng=1
xm3    dn    inn   cs    cs    sg13_lv_pmos w=9.6u  l=0.5u  ng=1
xm4    dn    thp   cs    cs    sg13_lv_pmos w=9.6u  l=0.5u  ng=1
xmr1   dp    reset vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xmr2   dn    reset vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* The injection PMOS hold lp and ln near vdd until dp and dn reach about
* 0.5 V, where the input pairs are still saturated, and the side whose drain
* rises faster releases first. Their W/L is ten times that of the latch NMOS.
* With equal sizes the latch fired on the reset edge, before the preamplifier
* had moved.
xmi1   lp    dp    vdd   vdd   sg13_lv_pmos w=3.5u  l=0.7u  ng=1
xmi2   ln    dn    vdd   vdd   sg13_lv_pmos w=3.5u  l=0.7u  ng=1
xmc1   lp    ln    vdd   vdd   sg13_lv_pmos w=1u    l=0.3u  ng=1
xmc2   ln    lp    vdd   vdd   sg13_lv_pmos w=1u    l=0.3u  ng=1

* The latch NMOS return to reset instead of vss, so they draw nothing while
* reset is high. Until release they conduct against the injection PMOS, which
* is most of the comparator's power, and their long channels keep it low.
xml1   lp    ln    reset vss   sg13_lv_nmos w=1.4u  l=2.8u  ng=1
xml2   ln    lp    reset vss   sg13_lv_nmos w=1.4u  l=2.8u  ng=1

* ------------------------------------------------------------------------------
* Set-reset output latch
* ------------------------------------------------------------------------------
* The set devices are PMOS, off while lp and ln sit near vdd, so the load on
* the latch does not follow the state held until the decision is made.
xms1   out   ln    vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
xms2   qb    lp    vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
xmo1   out   qb    vdd   vdd   sg13_lv_pmos w=0.15u l=0.5u  ng=1
xmo2   out   qb    vss   vss   sg13_lv_nmos w=0.15u l=0.5u  ng=1
xmo3   qb    out   vdd   vdd   sg13_lv_pmos w=0.15u l=0.5u  ng=1
xmo4   qb    out   vss   vss   sg13_lv_nmos w=0.15u l=0.5u  ng=1

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_cs    cs    vss 2f
cw_dp    dp    vss 2f
cw_dn    dn    vss 2f
cw_lp    lp    vss 1f
cw_ln    ln    vss 1f
cw_qb    qb    vss 1f
cw_out   out   vss 2f

.ends gincr_comp
