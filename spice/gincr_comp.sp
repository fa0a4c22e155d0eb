* ==============================================================================
* gincr_comp.sp  Dynamic comparator with threshold pair and output latch
* ==============================================================================

.subckt gincr_comp inp inn thp thn strobe out vdd vss

* ------------------------------------------------------------------------------
* Tail switch and reset drive
* ------------------------------------------------------------------------------
* rst is the NAND of strobe, dpb and dnb, so the tail turns off as soon as
* either inverter output falls, and the losing side draws no current for the
* rest of the strobe. The long NMOS at the top of the stack slows the tail
* turn-on. A tail that turned on in 0.3 ns pulled dp and dn to -0.65 V
* through the channel charge of the input pairs, and the decision followed
* the reset and latch devices. With 0.5 um and 1 um NMOS there, quant stopped
* with a timestep too small at strobe edges (see the design failures).
*
* rsd is the complement of strobe alone and drives the reset devices,
* because rst rises again once the comparator has decided.
xmsp   rst   strobe vdd  vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
xmpp   rst   dpb   vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
xmnp   rst   dnb   vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
xmsn   rst   strobe sa   vss   sg13_lv_nmos w=0.3u  l=2u    ng=1
xmpn   sa    dpb   sb    vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xmnn   sb    dnb   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
xmdp   rsd   strobe vdd  vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
xmdn   rsd   strobe vss  vss   sg13_lv_nmos w=0.15u l=2u    ng=1

* ------------------------------------------------------------------------------
* Tail and input pairs
* ------------------------------------------------------------------------------
* The threshold pair is crossed into the signal pair, so the p side sums inp
* and thn and the n side inn and thp.
xmt    cs    rst   vdd   vdd   sg13_lv_pmos w=2u    l=1u    ng=1
xm1    dp    inp   cs    cs    sg13_lv_pmos w=6.8u  l=0.5u  ng=1
xm2    dp    thn   cs    cs    sg13_lv_pmos w=6.8u  l=0.5u  ng=1
xm3    dn    inn   cs    cs    sg13_lv_pmos w=6.8u  l=0.5u  ng=1
xm4    dn    thp   cs    cs    sg13_lv_pmos w=6.8u  l=0.5u  ng=1

* ------------------------------------------------------------------------------
* Regenerative latch and reset
* ------------------------------------------------------------------------------
* The NMOS pair loads dp and dn directly. A PMOS latch stacked between them
* put the input pairs in triode before the latch fired (inputs at 0.34 V,
* vdd 1.2 V), and the offset then followed the latch NMOS. The winning node
* rises only to cs, about 0.6 V at ff_hot once the tail is off.
xml1   dp    dn    vss   vss   sg13_lv_nmos w=2u    l=1u    ng=1
xml2   dn    dp    vss   vss   sg13_lv_nmos w=2u    l=1u    ng=1
xmr1   dp    rsd   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xmr2   dn    rsd   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Set-reset output latch
* ------------------------------------------------------------------------------
* dp and dn each drive one equal inverter, whose output starts at vdd in every
* cycle, so the load on the core does not follow the state held. The long
* PMOS limits the current of the inverter on the winning node, which sits
* between the rails. With 0.5 um by 0.13 um PMOS the comparator drew 1.4 uW at
* ff_hot (comp). At ff_hot the winning node sags until its inverter output
* passes the NAND threshold after about 15 ns, and the tail then turns on
* once more and restores it. The output latch holds its state through this.
xmip   dpb   dp    vdd   vdd   sg13_lv_pmos w=0.3u  l=0.4u  ng=1
xmin   dpb   dp    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xmjp   dnb   dn    vdd   vdd   sg13_lv_pmos w=0.3u  l=0.4u  ng=1
xmjn   dnb   dn    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1

* Cross-coupled pair supplied from dpb and dnb. dpb falling takes out low and
* dnb falling takes qb low. The PMOS sit in wells of their own, tied to their
* sources, so the node they release falls below the other side's trip point,
* which the long NMOS hold high. With the wells at vdd, out stopped at 0.62 V.
xmo1   out   qb    dpb   dpb   sg13_lv_pmos w=1u    l=0.13u ng=1
xmo2   out   qb    vss   vss   sg13_lv_nmos w=0.15u l=1u    ng=1
xmo3   qb    out   dnb   dnb   sg13_lv_pmos w=1u    l=0.13u ng=1
xmo4   qb    out   vss   vss   sg13_lv_nmos w=0.15u l=1u    ng=1

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_rst   rst   vss 2f
cw_sa    sa    vss 1f
cw_sb    sb    vss 1f
cw_rsd   rsd   vss 2f
cw_cs    cs    vss 2f
cw_dp    dp    vss 2f
cw_dn    dn    vss 2f
cw_dpb   dpb   vss 1f
cw_dnb   dnb   vss 1f
cw_qb    qb    vss 1f
cw_out   out   vss 2f

.ends gincr_comp
