* ==============================================================================
* gincr_ota2.sp  Second integrator amplifier, two-stage Miller
* ==============================================================================

* The switched-capacitor common-mode loop leaves its sense node (cmfb) and the
* second-stage gates (cmctl) as separate ports, so that the loop bench can break
* the common-mode loop there. The integrator joins the two.

.subckt gincr_ota2 inp inn outp outn cmfb cmctl ck1 ck2 ibias vcmi vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xmb    ibias ibias vdd   vdd   sg13_lv_pmos w=2u    l=2u    ng=1  ; 2.5 uA sunk by the bias block
xmt    tail  ibias vdd   vdd   sg13_lv_pmos w=6u    l=2u    ng=1  ; 7.5 uA tail
xmbn   vbn   ibias vdd   vdd   sg13_lv_pmos w=1u    l=2u    ng=1  ; 1.25 uA for the NMOS bias
xmn0   vbn   vbn   vss   vss   sg13_lv_nmos w=2u    l=2u    ng=1

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
xm1    xp    inp   tail  tail  sg13_lv_pmos w=8u    l=0.5u  ng=2  ; weak inversion, about 70 uS
xm2    xn    inn   tail  tail  sg13_lv_pmos w=8u    l=0.5u  ng=2

* ------------------------------------------------------------------------------
* First-stage load
* ------------------------------------------------------------------------------
* Fixed sinks take 60% of each half of the tail. The rest flows in diode and
* cross-coupled devices in the ratio 1 : 0.9. The diodes fix the first-stage
* common mode at one Vgs, the cross pair cancels most of their differential
* conductance.
xmf1   xp    vbn   vss   vss   sg13_lv_nmos w=3.6u  l=2u    ng=1  ; 2.25 uA
xmf2   xn    vbn   vss   vss   sg13_lv_nmos w=3.6u  l=2u    ng=1
xmd1   xp    xp    vss   vss   sg13_lv_nmos w=1.4u  l=2u    ng=1  ; 0.8 uA
xmd2   xn    xn    vss   vss   sg13_lv_nmos w=1.4u  l=2u    ng=1
xmx1   xp    xn    vss   vss   sg13_lv_nmos w=1.26u l=2u    ng=1  ; 0.7 uA
xmx2   xn    xp    vss   vss   sg13_lv_nmos w=1.26u l=2u    ng=1

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
xm6    outp  xp    vss   vss   sg13_lv_nmos w=8.8u  l=2u    ng=2  ; mirrors the diode, 5 uA
xm7    outn  xn    vss   vss   sg13_lv_nmos w=8.8u  l=2u    ng=2
xm8    outp  cmctl vdd   vdd   sg13_lv_pmos w=4u    l=2u    ng=1  ; 5 uA at the bias gate voltage
xm9    outn  cmctl vdd   vdd   sg13_lv_pmos w=4u    l=2u    ng=1

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
xccp   outp  zp    cap_cmim w=29.4u l=29.4u                     ; 1.3 pF
xccn   outn  zn    cap_cmim w=29.4u l=29.4u
xrzp   zp    xp    vss   rppd  w=0.5u  l=38u                     ; about 20 kohm, zero near 2 fu
xrzn   zn    xn    vss   rppd  w=0.5u  l=38u

* ------------------------------------------------------------------------------
* Clock complements
* ------------------------------------------------------------------------------
xmi1p  ck1b  ck1   vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u ng=1
xmi1n  ck1b  ck1   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xmi2p  ck2b  ck2   vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u ng=1
xmi2n  ck2b  ck2   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Switched-capacitor common-mode feedback
* ------------------------------------------------------------------------------
* The sense caps hold cmfb at the bias gate voltage plus the output common-mode
* error. The refresh caps take vcmi and the bias gate voltage in ck1 and join
* the sense caps in ck2.
xcs1   outp  cmfb  cap_cmim w=8.16u l=8.16u                     ; 100 fF
xcs2   outn  cmfb  cap_cmim w=8.16u l=8.16u
xcr1   ra    rb    cap_cmim w=5.77u l=5.77u                     ; 50 fF
xcr2   rc    rd    cap_cmim w=5.77u l=5.77u

xsa1   ra    ck1   vcmi  vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xsa2   ra    ck2   outp  vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xsc1   rc    ck1   vcmi  vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xsc2   rc    ck2   outn  vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1

* Transmission gates on the plates near vdd - |Vgs|
xsb1n  rb    ck1   ibias vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xsb1p  rb    ck1b  ibias vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1
xsb2n  rb    ck2   cmfb  vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xsb2p  rb    ck2b  cmfb  vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1
xsd1n  rd    ck1   ibias vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xsd1p  rd    ck1b  ibias vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1
xsd2n  rd    ck2   cmfb  vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
xsd2p  rd    ck2b  cmfb  vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1

.ends gincr_ota2
