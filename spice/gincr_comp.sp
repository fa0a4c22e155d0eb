* ==============================================================================
* gincr_comp.sp  StrongARM comparator with threshold pair and latch
* ==============================================================================

.subckt gincr_comp inp inn thp thn strobe out vdd vss

* ------------------------------------------------------------------------------
* Self-timed enable
* ------------------------------------------------------------------------------
* The core resets as soon as the output latch holds the decision, while p1s
* still connects the summing inputs. Resetting on the strobe fall instead
* kicked about 125 mV of common mode into the floating summing nodes, just
* as their own reset opened.
xmsp   strb  strobe vdd  vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
xmsn   strb  strobe vss  vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1

* decided = lp or ln, from the latch inverters
xmd1   dec   lpb   vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
xmd2   dec   lnb   vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
xmd3   dec   lpb   d1    vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xmd4   d1    lnb   vss   vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xmd5   decb  dec   vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
xmd6   decb  dec   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1

* done latch, set by decb low, cleared while strobe is low
xmk1   done  decb  vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
xmk2   done  doneb vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
xmk3   done  decb  k1    vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xmk4   k1    doneb vss   vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xmk5   doneb strobe vdd  vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
xmk6   doneb done  vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
xmk7   doneb strobe k2   vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xmk8   k2    done  vss   vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1

* enb = strb or done, low while the core evaluates
xme1   e1    strb  vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
xme2   en    done  e1    vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
xme3   en    strb  vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xme4   en    done  vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xme5   enb   en    vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
xme6   enb   en    vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Tail and input pairs
* ------------------------------------------------------------------------------
* The threshold pair is crossed into the signal pair, so the p side sums inp
* and thn and the n side inn and thp.
xmt    cs    enb   vdd   vdd   sg13_lv_pmos w=2u    l=0.13u ng=1
xm1    dp    inp   cs    cs    sg13_lv_pmos w=2.4u  l=2u    ng=1  ; 4.8 um2, 1.1 mV per pair
xm2    dp    thn   cs    cs    sg13_lv_pmos w=2.4u  l=2u    ng=1
xm3    dn    inn   cs    cs    sg13_lv_pmos w=2.4u  l=2u    ng=1
xm4    dn    thp   cs    cs    sg13_lv_pmos w=2.4u  l=2u    ng=1

* ------------------------------------------------------------------------------
* Regenerative latch
* ------------------------------------------------------------------------------
xml1   lp    ln    dp    dp    sg13_lv_pmos w=1u    l=0.13u ng=1
xml2   ln    lp    dn    dn    sg13_lv_pmos w=1u    l=0.13u ng=1
xml3   lp    ln    vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xml4   ln    lp    vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1

* reset low while the core is disabled
xmr1   dp    enb   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xmr2   dn    enb   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xmr3   lp    enb   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xmr4   ln    enb   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Set-reset output latch
* ------------------------------------------------------------------------------
* Equal inverters load lp and ln whatever the latch holds. Driving the latch
* gates directly made its load follow the last decision, which gave more
* than 1 mV of hysteresis at ff_hot. Their threshold is set high, so that
* the common-mode rise before regeneration is not taken for a decision.
xmip   lpb   lp    vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
xmin   lpb   lp    vss   vss   sg13_lv_nmos w=0.3u  l=0.5u  ng=1
xmjp   lnb   ln    vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
xmjn   lnb   ln    vss   vss   sg13_lv_nmos w=0.3u  l=0.5u  ng=1

* NAND pair, lnb low sets out, lpb low clears it
xmq1   out   lnb   vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
xmq2   out   qb    vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
xmq3   out   lnb   q1    vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xmq4   q1    qb    vss   vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xmb1   qb    lpb   vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
xmb2   qb    out   vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
xmb3   qb    lpb   q2    vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1
xmb4   q2    out   vss   vss   sg13_lv_nmos w=0.6u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* The self-timed reset closes a loop through the latch and enable nodes. Their
* wiring capacitance gives it a finite speed in simulation as on silicon.
cw_cs    cs    vss 2f
cw_dp    dp    vss 1f
cw_dn    dn    vss 1f
cw_lp    lp    vss 2f
cw_ln    ln    vss 2f
cw_lpb   lpb   vss 1f
cw_lnb   lnb   vss 1f
cw_dec   dec   vss 1f
cw_decb  decb  vss 1f
cw_done  done  vss 1f
cw_doneb doneb vss 1f
cw_en    en    vss 1f
cw_enb   enb   vss 2f
cw_qb    qb    vss 1f
cw_out   out   vss 2f

.ends gincr_comp
