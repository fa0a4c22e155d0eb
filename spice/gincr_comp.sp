* ==============================================================================
* gincr_comp.sp  StrongARM comparator with threshold pair and latch
* ==============================================================================

.subckt gincr_comp inp inn thp thn strobe out vdd vss

* ------------------------------------------------------------------------------
* Strobe inverter
* ------------------------------------------------------------------------------
* The core evaluates while strobe is high and resets as soon as it falls. All
* eight comparators share the edge, so their resets make one event. The long
* NMOS spreads the tail turn-on over about 0.5 ns. A 0.13 um NMOS switched all
* eight tails in 0.3 ns and stopped the quant bench at tt with a timestep too
* small.
xmsp   rst   strobe vdd  vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
xmsn   rst   strobe vss  vss   sg13_lv_nmos w=0.3u  l=0.5u  ng=1

* ------------------------------------------------------------------------------
* Tail and input pairs
* ------------------------------------------------------------------------------
* The threshold pair is crossed into the signal pair, so the p side sums inp
* and thn and the n side inn and thp.
xmt    cs    rst   vdd   vdd   sg13_lv_pmos w=1u    l=1u    ng=1  ; slow turn-on, less channel-charge kick
xm1    dp    inp   cs    cs    sg13_lv_pmos w=4.8u l=0.5u  ng=1  ; 2.4 um2, short L keeps the turn-on kick small
xm2    dp    thn   cs    cs    sg13_lv_pmos w=4.8u l=0.5u  ng=1
xm3    dn    inn   cs    cs    sg13_lv_pmos w=4.8u l=0.5u  ng=1
xm4    dn    thp   cs    cs    sg13_lv_pmos w=4.8u l=0.5u  ng=1

* ------------------------------------------------------------------------------
* Regenerative latch
* ------------------------------------------------------------------------------
xml1   lp    ln    dp    dp    sg13_lv_pmos w=2u    l=0.5u  ng=1
xml2   ln    lp    dn    dn    sg13_lv_pmos w=2u    l=0.5u  ng=1
xml3   lp    ln    vss   vss   sg13_lv_nmos w=1u    l=0.5u  ng=1
xml4   ln    lp    vss   vss   sg13_lv_nmos w=1u    l=0.5u  ng=1

* reset while strobe is low
xmr1   lp    rst   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xmr2   ln    rst   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xmr3   dp    rst   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xmr4   dn    rst   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Set-reset output latch
* ------------------------------------------------------------------------------
* lp and ln each drive one equal inverter, whose output starts at vdd in every
* cycle, so the load on the core does not follow the state held. Gates on lp
* and ln with drains at out and qb made the comparator decide against 10 mV,
* from the common-mode swing of the core at the strobe edge. The two
* inverters bring the comparator to 21 MOS, one over its share of the device
* allowance, and are kept for that reason.
xmip   lpb   lp    vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
xmin   lpb   lp    vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xmjp   lnb   ln    vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
xmjn   lnb   ln    vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1

* Cross-coupled pair supplied from lpb and lnb. lpb falling takes out low and
* lnb falling takes qb low. The PMOS sit in wells of their own, tied to their
* sources, so the node they release falls below the other side's trip point,
* which the long NMOS hold high. With the wells at vdd, out stopped at 0.62 V.
xmo1   out   qb    lpb   lpb   sg13_lv_pmos w=1u    l=0.13u ng=1
xmo2   out   qb    vss   vss   sg13_lv_nmos w=0.15u l=1u    ng=1
xmo3   qb    out   lnb   lnb   sg13_lv_pmos w=1u    l=0.13u ng=1
xmo4   qb    out   vss   vss   sg13_lv_nmos w=0.15u l=1u    ng=1

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_rst   rst   vss 2f
cw_cs    cs    vss 2f
cw_dp    dp    vss 1f
cw_dn    dn    vss 1f
cw_lp    lp    vss 2f
cw_ln    ln    vss 2f
cw_lpb   lpb   vss 1f
cw_lnb   lnb   vss 1f
cw_qb    qb    vss 1f
cw_out   out   vss 2f

.ends gincr_comp
