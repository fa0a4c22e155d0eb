* ==============================================================================
* gincr_boot.sp  Bootstrapped gate driver for NMOS input switches
* ==============================================================================

* Load assumed: the gate of eight 1u/0.13u NMOS pass devices (about 25 fF with
* wiring), the larger of the two users. The 400 fF boost capacitor then keeps
* the pass gate about 0.9 vdd above the input.

* ctl and top close a regenerative loop at turn-on, and bot carries the boost
* capacitor's bottom plate. They are ports so that the block placing the
* driver carries their wiring capacitance: a schematic parent as estimated
* loads, a drawn parent from its extraction. Without it the loop has no time
* constant and the transient step collapses.

.subckt gincr_boot in on gate ctl top bot vdd vss

* ------------------------------------------------------------------------------
* Local inverter
* ------------------------------------------------------------------------------
xmi_p   onb  on   vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xmi_n   onb  on   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Boost capacitor and its precharge
* ------------------------------------------------------------------------------
xcboot  top  bot  cap_cmim w=16.33u l=16.33u                  ; 400 fF, 16x the load
xm_chg  vdd  gate top  top  sg13_lv_pmos w=1u    l=0.13u ng=1  ; off once gate follows top
xm_dis  bot  onb  vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Boosted path to the gate
* ------------------------------------------------------------------------------
xm_top  gate ctl  top  top  sg13_lv_pmos w=2u    l=0.13u ng=1
xm_in   bot  gate in   vss  sg13_lv_nmos w=2u    l=0.13u ng=1
xm_ctl1 ctl  on   bot  vss  sg13_lv_nmos w=1u    l=0.13u ng=1  ; starts the turn-on
xm_ctl2 ctl  gate bot  vss  sg13_lv_nmos w=1u    l=0.13u ng=1  ; holds ctl at the input
* Weak pull-up of ctl, gated by the boosted node itself rather than by on, so it
* cannot leak the boost charge into the input while on is high.
xm_ctlp ctl  gate top  top  sg13_lv_pmos w=0.3u  l=0.5u  ng=1

* ------------------------------------------------------------------------------
* Gate pull-down
* ------------------------------------------------------------------------------
* Cascode at vdd keeps the boosted gate from putting more than vdd across a gate.
xm_casc gate vdd  mid  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
xm_off  mid  onb  vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1

.ends gincr_boot
