* ==============================================================================
* gincr_int1.sp  First integrator with the 8-element DAC
* ==============================================================================

.subckt gincr_int1 vinp vinn vrefp vrefn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ p1 p1d p2 p2d p2s int_rst v1p v1n vcmi ibias vdd vss

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------
* vgp feeds the inverting side for v1p, so the input pins are crossed.
xota    vgn  vgp  v1p  v1n  cmfb cmfb p1 p2s vcmi ibias vdd vss gincr_ota1

* ------------------------------------------------------------------------------
* Integrating capacitors and reset
* ------------------------------------------------------------------------------
* 4 pF a side, gain 1/2, as 16 units of 250 fF in the DAC's common-centroid array
xcip0   vgp  v1p  cap_cmim w=12.91u l=12.91u mm_ok=1
xcip1   vgp  v1p  cap_cmim w=12.91u l=12.91u mm_ok=1
xcip2   vgp  v1p  cap_cmim w=12.91u l=12.91u mm_ok=1
xcip3   vgp  v1p  cap_cmim w=12.91u l=12.91u mm_ok=1
xcip4   vgp  v1p  cap_cmim w=12.91u l=12.91u mm_ok=1
xcip5   vgp  v1p  cap_cmim w=12.91u l=12.91u mm_ok=1
xcip6   vgp  v1p  cap_cmim w=12.91u l=12.91u mm_ok=1
xcip7   vgp  v1p  cap_cmim w=12.91u l=12.91u mm_ok=1
xcip8   vgp  v1p  cap_cmim w=12.91u l=12.91u mm_ok=1
xcip9   vgp  v1p  cap_cmim w=12.91u l=12.91u mm_ok=1
xcip10  vgp  v1p  cap_cmim w=12.91u l=12.91u mm_ok=1
xcip11  vgp  v1p  cap_cmim w=12.91u l=12.91u mm_ok=1
xcip12  vgp  v1p  cap_cmim w=12.91u l=12.91u mm_ok=1
xcip13  vgp  v1p  cap_cmim w=12.91u l=12.91u mm_ok=1
xcip14  vgp  v1p  cap_cmim w=12.91u l=12.91u mm_ok=1
xcip15  vgp  v1p  cap_cmim w=12.91u l=12.91u mm_ok=1
xcin0   vgn  v1n  cap_cmim w=12.91u l=12.91u mm_ok=1
xcin1   vgn  v1n  cap_cmim w=12.91u l=12.91u mm_ok=1
xcin2   vgn  v1n  cap_cmim w=12.91u l=12.91u mm_ok=1
xcin3   vgn  v1n  cap_cmim w=12.91u l=12.91u mm_ok=1
xcin4   vgn  v1n  cap_cmim w=12.91u l=12.91u mm_ok=1
xcin5   vgn  v1n  cap_cmim w=12.91u l=12.91u mm_ok=1
xcin6   vgn  v1n  cap_cmim w=12.91u l=12.91u mm_ok=1
xcin7   vgn  v1n  cap_cmim w=12.91u l=12.91u mm_ok=1
xcin8   vgn  v1n  cap_cmim w=12.91u l=12.91u mm_ok=1
xcin9   vgn  v1n  cap_cmim w=12.91u l=12.91u mm_ok=1
xcin10  vgn  v1n  cap_cmim w=12.91u l=12.91u mm_ok=1
xcin11  vgn  v1n  cap_cmim w=12.91u l=12.91u mm_ok=1
xcin12  vgn  v1n  cap_cmim w=12.91u l=12.91u mm_ok=1
xcin13  vgn  v1n  cap_cmim w=12.91u l=12.91u mm_ok=1
xcin14  vgn  v1n  cap_cmim w=12.91u l=12.91u mm_ok=1
xcin15  vgn  v1n  cap_cmim w=12.91u l=12.91u mm_ok=1
xrstp   vgp  int_rst v1p  vss sg13_lv_nmos w=1u   l=0.13u ng=1
xrstn   vgn  int_rst v1n  vss sg13_lv_nmos w=1u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Right plates
* ------------------------------------------------------------------------------
xscmp   rpp  p1   vcmi vss sg13_lv_nmos w=2u   l=0.13u ng=1
xscmn   rpn  p1   vcmi vss sg13_lv_nmos w=2u   l=0.13u ng=1
xsvgp   rpp  p2   vgp  vss sg13_lv_nmos w=4u   l=0.13u ng=2  ; in the feedback path, kept below 500 ohm
xsvgn   rpn  p2   vgn  vss sg13_lv_nmos w=4u   l=0.13u ng=2

* ------------------------------------------------------------------------------
* Input switch gate drivers
* ------------------------------------------------------------------------------
xbootp  vinp p1d  gbp  ctlp topp botp vdd vss gincr_boot
xbootn  vinn p1d  gbn  ctln topn botn vdd vss gincr_boot

* ------------------------------------------------------------------------------
* Reference switch phase complement, shared by the eight element drivers
* ------------------------------------------------------------------------------
xcp     p2d_n p2d vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xcn     p2d_n p2d vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Unit elements
* ------------------------------------------------------------------------------
* Each element: p and n unit capacitors, bootstrapped input switches, and
* reference switches. sel high puts vrefp on the p plate and vrefn on the n plate.

* element 0
xcup0   rpp  lp0  cap_cmim w=12.91u l=12.91u mm_ok=1       ; 250 fF unit
xcun0   rpn  ln0  cap_cmim w=12.91u l=12.91u mm_ok=1
xsip0   lp0  gbp  vinp vss sg13_lv_nmos w=1u   l=0.13u ng=1
xsin0   ln0  gbn  vinn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xrpp0   lp0  hp0  vrefp vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xrnp0   lp0  lo0  vrefn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xrpn0   ln0  hn0  vrefp vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xrnn0   ln0  hi0  vrefn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xdrv0   sel0 p2d  p2d_n hp0 hi0 hn0 lo0 vdd vss gincr_int1_drv

* element 1
xcup1   rpp  lp1  cap_cmim w=12.91u l=12.91u mm_ok=1       ; 250 fF unit
xcun1   rpn  ln1  cap_cmim w=12.91u l=12.91u mm_ok=1
xsip1   lp1  gbp  vinp vss sg13_lv_nmos w=1u   l=0.13u ng=1
xsin1   ln1  gbn  vinn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xrpp1   lp1  hp1  vrefp vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xrnp1   lp1  lo1  vrefn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xrpn1   ln1  hn1  vrefp vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xrnn1   ln1  hi1  vrefn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xdrv1   sel1 p2d  p2d_n hp1 hi1 hn1 lo1 vdd vss gincr_int1_drv

* element 2
xcup2   rpp  lp2  cap_cmim w=12.91u l=12.91u mm_ok=1       ; 250 fF unit
xcun2   rpn  ln2  cap_cmim w=12.91u l=12.91u mm_ok=1
xsip2   lp2  gbp  vinp vss sg13_lv_nmos w=1u   l=0.13u ng=1
xsin2   ln2  gbn  vinn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xrpp2   lp2  hp2  vrefp vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xrnp2   lp2  lo2  vrefn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xrpn2   ln2  hn2  vrefp vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xrnn2   ln2  hi2  vrefn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xdrv2   sel2 p2d  p2d_n hp2 hi2 hn2 lo2 vdd vss gincr_int1_drv

* element 3
xcup3   rpp  lp3  cap_cmim w=12.91u l=12.91u mm_ok=1       ; 250 fF unit
xcun3   rpn  ln3  cap_cmim w=12.91u l=12.91u mm_ok=1
xsip3   lp3  gbp  vinp vss sg13_lv_nmos w=1u   l=0.13u ng=1
xsin3   ln3  gbn  vinn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xrpp3   lp3  hp3  vrefp vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xrnp3   lp3  lo3  vrefn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xrpn3   ln3  hn3  vrefp vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xrnn3   ln3  hi3  vrefn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xdrv3   sel3 p2d  p2d_n hp3 hi3 hn3 lo3 vdd vss gincr_int1_drv

* element 4
xcup4   rpp  lp4  cap_cmim w=12.91u l=12.91u mm_ok=1       ; 250 fF unit
xcun4   rpn  ln4  cap_cmim w=12.91u l=12.91u mm_ok=1
xsip4   lp4  gbp  vinp vss sg13_lv_nmos w=1u   l=0.13u ng=1
xsin4   ln4  gbn  vinn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xrpp4   lp4  hp4  vrefp vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xrnp4   lp4  lo4  vrefn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xrpn4   ln4  hn4  vrefp vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xrnn4   ln4  hi4  vrefn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xdrv4   sel4 p2d  p2d_n hp4 hi4 hn4 lo4 vdd vss gincr_int1_drv

* element 5
xcup5   rpp  lp5  cap_cmim w=12.91u l=12.91u mm_ok=1       ; 250 fF unit
xcun5   rpn  ln5  cap_cmim w=12.91u l=12.91u mm_ok=1
xsip5   lp5  gbp  vinp vss sg13_lv_nmos w=1u   l=0.13u ng=1
xsin5   ln5  gbn  vinn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xrpp5   lp5  hp5  vrefp vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xrnp5   lp5  lo5  vrefn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xrpn5   ln5  hn5  vrefp vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xrnn5   ln5  hi5  vrefn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xdrv5   sel5 p2d  p2d_n hp5 hi5 hn5 lo5 vdd vss gincr_int1_drv

* element 6
xcup6   rpp  lp6  cap_cmim w=12.91u l=12.91u mm_ok=1       ; 250 fF unit
xcun6   rpn  ln6  cap_cmim w=12.91u l=12.91u mm_ok=1
xsip6   lp6  gbp  vinp vss sg13_lv_nmos w=1u   l=0.13u ng=1
xsin6   ln6  gbn  vinn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xrpp6   lp6  hp6  vrefp vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xrnp6   lp6  lo6  vrefn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xrpn6   ln6  hn6  vrefp vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xrnn6   ln6  hi6  vrefn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xdrv6   sel6 p2d  p2d_n hp6 hi6 hn6 lo6 vdd vss gincr_int1_drv

* element 7
xcup7   rpp  lp7  cap_cmim w=12.91u l=12.91u mm_ok=1       ; 250 fF unit
xcun7   rpn  ln7  cap_cmim w=12.91u l=12.91u mm_ok=1
xsip7   lp7  gbp  vinp vss sg13_lv_nmos w=1u   l=0.13u ng=1
xsin7   ln7  gbn  vinn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xrpp7   lp7  hp7  vrefp vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xrnp7   lp7  lo7  vrefn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xrpn7   ln7  hn7  vrefp vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xrnn7   ln7  hi7  vrefn vss sg13_lv_nmos w=1u   l=0.13u ng=1
xdrv7   sel7 p2d  p2d_n hp7 hi7 hn7 lo7 vdd vss gincr_int1_drv

.ends gincr_int1

* ------------------------------------------------------------------------------
* Reference switch driver of one element
* ------------------------------------------------------------------------------
* hp low: p plate to vrefp. hi high: n plate to vrefn (sel and p2d).
* lo high: p plate to vrefn. hn low: n plate to vrefp (not sel and p2d).
.subckt gincr_int1_drv sel p2d p2d_n hp hi hn lo vdd vss

* nand of sel and p2d
xap1    hp   sel  vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xap2    hp   p2d  vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xan1    hp   sel  xa   vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xan2    xa   p2d  vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xaip    hi   hp   vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xain    hi   hp   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* nor of sel and the complement of p2d
xbp1    xb   sel  vdd  vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xbp2    lo   p2d_n xb  vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xbn1    lo   sel  vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbn2    lo   p2d_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbip    hn   lo   vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xbin    hn   lo   vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends gincr_int1_drv
