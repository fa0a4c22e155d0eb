* ==============================================================================
* gincr_comp.sp  Two-stage dynamic comparator with SR output latch
* ==============================================================================

.subckt gincr_comp inp inn thp thn reset out vdd vss

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------
* The threshold pair is crossed into the signal pair, so the p side sums inp
* and thn and the n side inn and thp. reset comes from the inverter shared in
* gincr_quant. While it is high the tail is off and dp and dn sit at vss.
* The pairs alone give 1.97 mV sigma (comp_offset at tt, 100 samples with
* mismatch on the pairs only). Wider input devices moved the outer quantizer
* thresholds by 0.15 Delta at ff_hot (design failure 3.23).
xmt    cs    reset vdd   vdd   sg13_lv_pmos w=0.5u  l=0.5u  ng=1    ; weak inversion in the pairs
xm1    dp    inp   cs    cs    sg13_lv_pmos w=9.6u  l=0.5u  ng=1    ; offset against kick
xm2    dp    thn   cs    cs    sg13_lv_pmos w=9.6u  l=0.5u  ng=1
xm3    dn    inn   cs    cs    sg13_lv_pmos w=9.6u  l=0.5u  ng=1
xm4    dn    thp   cs    cs    sg13_lv_pmos w=9.6u  l=0.5u  ng=1
xmr1   dp    reset vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xmr2   dn    reset vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* dp and dn each drive an inverter (xmp, xmg) whose output is a latch node,
* and the cross-coupled pairs turn the two inverters into a latch. lp and ln
* stay at vdd until dp and dn pass the inverter threshold (0.51 to 0.59 V in
* comp), where the input pairs are still saturated, so the set devices below
* see no common-mode fall. The latch NMOS are stacked on xmg, so nothing
* conducts before dp and dn reach the NMOS threshold, and nothing once the
* loser's inverter PMOS is off.
xmp1   lp    dp    vdd   vdd   sg13_lv_pmos w=2u    l=0.3u  ng=1    ; sets the inverter threshold
xmp2   ln    dn    vdd   vdd   sg13_lv_pmos w=2u    l=0.3u  ng=1
xmg1   xp    dp    vss   vss   sg13_lv_nmos w=2u    l=1u    ng=1    ; area for offset
xmg2   xn    dn    vss   vss   sg13_lv_nmos w=2u    l=1u    ng=1
xml1   lp    ln    xp    vss   sg13_lv_nmos w=1u    l=0.3u  ng=1
xml2   ln    lp    xn    vss   sg13_lv_nmos w=1u    l=0.3u  ng=1
xmc1   lp    ln    vdd   vdd   sg13_lv_pmos w=1u    l=0.3u  ng=1    ; holds the winner at vdd
xmc2   ln    lp    vdd   vdd   sg13_lv_pmos w=1u    l=0.3u  ng=1

* ------------------------------------------------------------------------------
* Set-reset output latch
* ------------------------------------------------------------------------------
* The set devices are PMOS, off while lp and ln sit at vdd, so the latch
* holds through the reset and the load on lp and ln does not follow the state
* held until one of them falls.
xms1   out   ln    vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1    ; overrides the weak latch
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
cw_xp    xp    vss 1f
cw_xn    xn    vss 1f
cw_lp    lp    vss 1f
cw_ln    ln    vss 1f
cw_qb    qb    vss 1f
cw_out   out   vss 2f

.ends gincr_comp
