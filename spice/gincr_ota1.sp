* ==============================================================================
* gincr_ota1.sp  First integrator amplifier, two-stage Miller
* ==============================================================================

* outp - outn = A (inp - inn). The integrator joins cmsense (the CMFB
* capacitors) to cmctl (the second-stage load gates). A testbench can open the
* common-mode loop between the two.

* With the integrator reset the input common mode follows the output, and a
* state with both outputs high turns the input pair off and holds. A supply
* ramp from zero reaches the wanted state, while an operating point may not.

.subckt gincr_ota1 inp inn outp outn cmsense cmctl p1 p2s vcmi ibias vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xmb     ibias ibias vdd  vdd  sg13_lv_pmos w=2u   l=1u   ng=1  ; 5 uA from ibias
xcbp    vdd   ibias cap_cmim w=18.26u l=18.26u                  ; 500 fF, holds vbp against CMFB kicks
xmbp    vbn   ibias vdd  vdd  sg13_lv_pmos w=2u   l=1u   ng=1  ; 5 uA
xmbn    vbn   vbn   vss  vss  sg13_lv_nmos w=4u   l=8u   ng=1  ; replica of the first-stage load
xcbn    vbn   vss   cap_cmim w=18.26u l=18.26u                  ; 500 fF

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
xm0     tail  ibias vdd  vdd  sg13_lv_pmos w=8u   l=1u   ng=2  ; 20 uA, Vsd 0.33 V at ss_cold
* Pair and loads are sized by their flicker noise at v_g. The pair is wide and
* short, so it stays in weak inversion with little gate capacitance, which
* loads the output through Cint and lowers beta.
xm1     n1p   inp   tail vdd  sg13_lv_pmos w=200u l=1u   ng=20 ; weak inversion
xm2     n1n   inn   tail vdd  sg13_lv_pmos w=200u l=1u   ng=20
xm3     n1p   vbn   vss  vss  sg13_lv_nmos w=4u   l=8u   ng=1  ; 5 uA, low gm against noise and offset
xm4     n1n   vbn   vss  vss  sg13_lv_nmos w=4u   l=8u   ng=1
* The other 5 uA of each side flows in devices whose gate follows the
* first-stage common mode through long triode devices. Half the load on this
* path keeps the first-stage common mode insensitive to the tail current.
* The triode devices are 15u rather than 45u long, because the load gates on
* cm1 are large and a slow first-stage common mode shows as a slow tail in
* the settling.
xm3c    n1p   cm1   vss  vss  sg13_lv_nmos w=4u   l=8u   ng=1
xm4c    n1n   cm1   vss  vss  sg13_lv_nmos w=4u   l=8u   ng=1
xmr1    n1p   vdd   cm1  vss  sg13_lv_nmos w=0.15u l=15u ng=1
xmr2    n1n   vdd   cm1  vss  sg13_lv_nmos w=0.15u l=15u ng=1

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
xm6p    outp  n1p   vss  vss  sg13_lv_nmos w=10u  l=4u   ng=2  ; 19 to 21 uA over the corners
xm6n    outn  n1n   vss  vss  sg13_lv_nmos w=10u  l=4u   ng=2
xm7p    outp  cmctl vdd  vdd  sg13_lv_pmos w=16u  l=2u   ng=2  ; set by the CMFB
xm7n    outn  cmctl vdd  vdd  sg13_lv_pmos w=16u  l=2u   ng=2

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
xccp    outp  zp    cap_cmim w=48.3u  l=48.3u                   ; 3.5 pF, sets kT/C of the OTA
xccn    outn  zn    cap_cmim w=48.3u  l=48.3u
* Rz is not raised further for the margin of the reset configurations. The
* zero then falls below the loop's unity gain and leaves a slow doublet in the
* settling (l=25.5u with 4 pF gave 361 ns in int1_settle at ss_cold).
xrzp    zp    n1p   vss  rppd w=0.5u l=23.5u                   ; about 2/gm6, zero in the left half plane
xrzn    zn    n1n   vss  rppd w=0.5u l=23.5u

* ------------------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------------------
* The CMFB runs from p1 and p2s. p2s is the ungated copy of p2, so the common
* mode is still refreshed while int_rst holds p2 low.
xi1p    p1b   p1    vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
xi1n    p1b   p1    vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xi2p    p2sb  p2s   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
xi2n    p2sb  p2s   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1

xcsp    outp  cmsense cap_cmim w=8.16u  l=8.16u                ; 100 fF sense
xcsn    outn  cmsense cap_cmim w=8.16u  l=8.16u

* Two refresh banks, one charged in each phase and shared in the other, so the
* common mode settles in a few cycles after power-up.
xcap    rap   rbp   cap_cmim w=11.55u l=11.55u                 ; 200 fF refresh
xcan    ran   rbn   cap_cmim w=11.55u l=11.55u
xcbp2   rcp   rdp   cap_cmim w=11.55u l=11.55u
xcbn2   rcn   rdn   cap_cmim w=11.55u l=11.55u

* bank a: charge in p1, share in p2s
xsa1p   rap   p1    vcmi    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xsa1n   ran   p1    vcmi    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xsb1pn  rbp   p1    ibias   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xsb1pp  rbp   p1b   ibias   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
xsb1nn  rbn   p1    ibias   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xsb1np  rbn   p1b   ibias   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
xsa2p   rap   p2s   outp    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xsa2n   ran   p2s   outn    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xsb2pn  rbp   p2s   cmsense vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xsb2pp  rbp   p2sb  cmsense vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
xsb2nn  rbn   p2s   cmsense vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xsb2np  rbn   p2sb  cmsense vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1

* bank b: charge in p2s, share in p1
xsc2p   rcp   p2s   vcmi    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xsc2n   rcn   p2s   vcmi    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xsd2pn  rdp   p2s   ibias   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xsd2pp  rdp   p2sb  ibias   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
xsd2nn  rdn   p2s   ibias   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xsd2np  rdn   p2sb  ibias   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
xsc1p   rcp   p1    outp    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xsc1n   rcn   p1    outn    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xsd1pn  rdp   p1    cmsense vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xsd1pp  rdp   p1b   cmsense vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
xsd1nn  rdn   p1    cmsense vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xsd1np  rdn   p1b   cmsense vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1

* An always-off device gives cmsense a DC path to vbp, so the operating point
* at power-up starts the CMFB near its settled value. Its leakage is picoamps.
xmleak  cmsense vss ibias vss  sg13_lv_nmos w=0.15u l=1u  ng=1

.ends gincr_ota1
