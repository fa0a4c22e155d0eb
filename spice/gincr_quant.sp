* ==============================================================================
* gincr_quant.sp  Nine-level quantizer, ladder and eight comparators
* ==============================================================================

.subckt gincr_quant sump sumn vrefp_q vrefn_q strobe cmp0 cmp1 cmp2 cmp3 cmp4
+ cmp5 cmp6 cmp7 vdd vss

xlad   vrefp_q vrefn_q th0p th0n th1p th1n th2p th2n th3p th3n
+      th4p th4n th5p th5n th6p th6n th7p th7n vss gincr_ladder

* ------------------------------------------------------------------------------
* Reset driver
* ------------------------------------------------------------------------------
* One inverter drives the tails and pair resets of all eight comparators, so
* they start and reset on the same edge. reset falls in 0.3 ns (quant at the
* three corners). With a 16 um NMOS, more mismatch runs of quant and
* comp_offset stopped with a timestep too small (design failure 3.24).
xrp    reset strobe vdd   vdd   sg13_lv_pmos w=2u    l=0.13u ng=1
xrn    reset strobe vss   vss   sg13_lv_nmos w=4u    l=0.5u  ng=1

* ------------------------------------------------------------------------------
* Comparators, thresholds -3.5 to +3.5 g Delta
* ------------------------------------------------------------------------------
*      inp   inn   thp     thn     reset  out
xc0    s0p   s0n   th0p    th0n    reset  cmp0 vdd vss gincr_comp
xc1    s1p   s1n   th1p    th1n    reset  cmp1 vdd vss gincr_comp
xc2    s2p   s2n   th2p    th2n    reset  cmp2 vdd vss gincr_comp
xc3    s3p   s3n   th3p    th3n    reset  cmp3 vdd vss gincr_comp
xc4    s4p   s4n   th4p    th4n    reset  cmp4 vdd vss gincr_comp
xc5    s5p   s5n   th5p    th5n    reset  cmp5 vdd vss gincr_comp
xc6    s6p   s6n   th6p    th6n    reset  cmp6 vdd vss gincr_comp
xc7    s7p   s7n   th7p    th7n    reset  cmp7 vdd vss gincr_comp

* ------------------------------------------------------------------------------
* Signal nodes, one per comparator gate
* ------------------------------------------------------------------------------
* Each signal gate sits behind the same 200 kohm and 105 fF as a threshold
* gate. The comparators that decide first then cannot kick the shared summing
* nodes under the one still deciding, and all four gates of a comparator see
* the same strobe kick.
xis0p  sump  s0p   vss    rppd w=0.5u  l=394u   mm_ok=1         ; 200 kohm
xis0n  sumn  s0n   vss    rppd w=0.5u  l=394u   mm_ok=1
xis1p  sump  s1p   vss    rppd w=0.5u  l=394u   mm_ok=1
xis1n  sumn  s1n   vss    rppd w=0.5u  l=394u   mm_ok=1
xis2p  sump  s2p   vss    rppd w=0.5u  l=394u   mm_ok=1
xis2n  sumn  s2n   vss    rppd w=0.5u  l=394u   mm_ok=1
xis3p  sump  s3p   vss    rppd w=0.5u  l=394u   mm_ok=1
xis3n  sumn  s3n   vss    rppd w=0.5u  l=394u   mm_ok=1
xis4p  sump  s4p   vss    rppd w=0.5u  l=394u   mm_ok=1
xis4n  sumn  s4n   vss    rppd w=0.5u  l=394u   mm_ok=1
xis5p  sump  s5p   vss    rppd w=0.5u  l=394u   mm_ok=1
xis5n  sumn  s5n   vss    rppd w=0.5u  l=394u   mm_ok=1
xis6p  sump  s6p   vss    rppd w=0.5u  l=394u   mm_ok=1
xis6n  sumn  s6n   vss    rppd w=0.5u  l=394u   mm_ok=1
xis7p  sump  s7p   vss    rppd w=0.5u  l=394u   mm_ok=1
xis7n  sumn  s7n   vss    rppd w=0.5u  l=394u   mm_ok=1

xcs0p  s0p   vss   cap_cmim w=8.35u l=8.35u mm_ok=1             ; 105 fF
xcs0n  s0n   vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xcs1p  s1p   vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xcs1n  s1n   vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xcs2p  s2p   vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xcs2n  s2n   vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xcs3p  s3p   vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xcs3n  s3n   vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xcs4p  s4p   vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xcs4n  s4n   vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xcs5p  s5p   vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xcs5n  s5n   vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xcs6p  s6p   vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xcs6n  s6n   vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xcs7p  s7p   vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xcs7n  s7n   vss   cap_cmim w=8.35u l=8.35u mm_ok=1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_strobe strobe 0 40f
cw_reset  reset  0 40f

.ends gincr_quant
