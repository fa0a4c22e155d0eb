* ==============================================================================
* gincr_ladder.sp  Quantizer threshold ladder with isolated threshold nodes
* ==============================================================================

* Taps sit at tc +-0.25, 0.75, 1.25 and 1.75 g Delta, so every threshold pair
* is centred on tc by resistor matching. The unit Ru carries half a step,
* Ru I = g Delta / 2 with g = 0.0746, the static summing gain.

.subckt gincr_ladder vrefp_q vrefn_q th0p th0n th1p th1n th2p th2n th3p th3n
+ th4p th4n th5p th5n th6p th6n th7p th7n vss

* ------------------------------------------------------------------------------
* String, 3.1 uA from the reference
* ------------------------------------------------------------------------------
xrb    t1    vrefn_q vss  rppd w=1u    l=7.75u                  ; 2.06 kohm, tc at 0.373 V
xru1   t2    t1    vss    rppd w=1u    l=5.56u  mm_ok=1         ; Ru 1.5 kohm
xru2   t3    t2    vss    rppd w=1u    l=5.56u  mm_ok=1
xru3   t4    t3    vss    rppd w=1u    l=5.56u  mm_ok=1
xru4   t5    t4    vss    rppd w=1u    l=5.56u  mm_ok=1
xru5   t6    t5    vss    rppd w=1u    l=5.56u  mm_ok=1
xru6   t7    t6    vss    rppd w=1u    l=5.56u  mm_ok=1
xru7   t8    t7    vss    rppd w=1u    l=5.56u  mm_ok=1
xrt    vrefp_q t8  vss    rppd w=0.5u  l=291.6u                 ; 148 kohm

* ------------------------------------------------------------------------------
* Tap decoupling
* ------------------------------------------------------------------------------
xct1   t1    vss   cap_cmim w=25.8u l=25.8u                     ; 1 pF
xct2   t2    vss   cap_cmim w=25.8u l=25.8u
xct3   t3    vss   cap_cmim w=25.8u l=25.8u
xct4   t4    vss   cap_cmim w=25.8u l=25.8u
xct5   t5    vss   cap_cmim w=25.8u l=25.8u
xct6   t6    vss   cap_cmim w=25.8u l=25.8u
xct7   t7    vss   cap_cmim w=25.8u l=25.8u
xct8   t8    vss   cap_cmim w=25.8u l=25.8u

* ------------------------------------------------------------------------------
* Threshold nodes, one per comparator gate
* ------------------------------------------------------------------------------
* Each threshold gate sits behind 200 kohm with 105 fF, exactly like each
* signal gate in the quantizer, so the strobe kicks both pairs alike and the
* decision cannot disturb any other comparator. Gates driven straight from
* the taps failed: each tap recovers from the kick at a rate set by its own
* ladder resistance (0.4 ns at t1, 2 ns at t8), which almost doubled the
* threshold during the decision. The 20 ns isolation holds every node through
* the decision and still settles within the cycle.
xi0p   t1    th0p  vss    rppd w=0.5u  l=394u   mm_ok=1         ; 200 kohm
xi0n   t8    th0n  vss    rppd w=0.5u  l=394u   mm_ok=1
xi1p   t2    th1p  vss    rppd w=0.5u  l=394u   mm_ok=1
xi1n   t7    th1n  vss    rppd w=0.5u  l=394u   mm_ok=1
xi2p   t3    th2p  vss    rppd w=0.5u  l=394u   mm_ok=1
xi2n   t6    th2n  vss    rppd w=0.5u  l=394u   mm_ok=1
xi3p   t4    th3p  vss    rppd w=0.5u  l=394u   mm_ok=1
xi3n   t5    th3n  vss    rppd w=0.5u  l=394u   mm_ok=1
xi4p   t5    th4p  vss    rppd w=0.5u  l=394u   mm_ok=1
xi4n   t4    th4n  vss    rppd w=0.5u  l=394u   mm_ok=1
xi5p   t6    th5p  vss    rppd w=0.5u  l=394u   mm_ok=1
xi5n   t3    th5n  vss    rppd w=0.5u  l=394u   mm_ok=1
xi6p   t7    th6p  vss    rppd w=0.5u  l=394u   mm_ok=1
xi6n   t2    th6n  vss    rppd w=0.5u  l=394u   mm_ok=1
xi7p   t8    th7p  vss    rppd w=0.5u  l=394u   mm_ok=1
xi7n   t1    th7n  vss    rppd w=0.5u  l=394u   mm_ok=1

xc0p   th0p  vss   cap_cmim w=8.35u l=8.35u mm_ok=1             ; 105 fF
xc0n   th0n  vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xc1p   th1p  vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xc1n   th1n  vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xc2p   th2p  vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xc2n   th2n  vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xc3p   th3p  vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xc3n   th3n  vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xc4p   th4p  vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xc4n   th4n  vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xc5p   th5p  vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xc5n   th5n  vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xc6p   th6p  vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xc6n   th6n  vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xc7p   th7p  vss   cap_cmim w=8.35u l=8.35u mm_ok=1
xc7n   th7n  vss   cap_cmim w=8.35u l=8.35u mm_ok=1

.ends gincr_ladder
