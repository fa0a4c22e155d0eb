int1_noise: first integrator noise in its transfer configuration
* ==============================================================================
* int1_noise.sp  Virtual-ground noise PSD of int1 in p2
* ==============================================================================

.include spice/gincr_boot.sp
.include spice/gincr_ota1.sp
.include spice/gincr_int1.sp
.include spice/gincr_bias.sp

* An estimate from .noise, since ngspice has no periodic noise analysis. The
* whole integrator is held in p2 with every element on the references
* (sel high), and the kept charge is Cs (x - d Delta + v_g), so the PSD that
* counts is that of v(vgp, vgn) itself, read as onoise. The input-referred PSD
* of v1 is written as well. Its 1/f^2 part is the current noise at the virtual
* ground, which v(vgp, vgn) does not show because the loop holds the virtual
* ground while the charge moves onto Cint.

* The transfer switches (right plate to virtual ground, reference switches)
* and the reference source resistors are in the netlist, so their thermal
* noise is in the wideband part of v(vgp, vgn). The same noise is part of the
* 4kT/Cs that benches/noise_post.py adds, so it is counted twice and the
* estimate errs high.

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
vdd     vdd    0      {vdd}
* ac drive on vrefp only: with sel high it reaches the p plates alone, as an
* input would
vrp     vrps   0      dc 0.85 ac 1
rrp     vrps   vrefp  50
crp     vrefp  0      1n
vrn     vrns   0      0.35
rrn     vrns   vrefn  50
crn     vrefn  0      1n

xbias   ib1    ib2    vcmi   vdd    0      gincr_bias
* ib1 through a 0 V probe, ib2 into the bias diode of int2's amplifier
vmb1    ibias  ib1    0
xlb2    ib2    ib2    vdd    vdd    sg13_lv_pmos w=2u l=2u

* ------------------------------------------------------------------------------
* Input, zero differential, switches open in p2
* ------------------------------------------------------------------------------
vin     vins   0      0.6
rinp    vins   vinp   1k
cinp    vinp   0      100p
rinn    vins   vinn   1k
cinn    vinn   0      100p

* ------------------------------------------------------------------------------
* Phases held in p2, d = +4 (every element high)
* ------------------------------------------------------------------------------
vp2     p2     0      {vdd}
vp2d    p2d    0      {vdd}
vp2s    p2s    0      {vdd}
vp1     p1     0      0
vp1d    p1d    0      0
vrst    int_rst 0     0
vsel    sel    0      {vdd}

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------
xdut    vinp vinn vrefp vrefn sel sel sel sel sel sel sel sel
+       p1 p1d p2 p2d p2s int_rst v1p v1n vcmi ibias vdd 0 gincr_int1
* int2 sampling capacitor and summing network v1 capacitor, left on in p2
cl2p    v1p    0      250f
cl2n    v1n    0      250f
clsp    v1p    0      800f
clsn    v1n    0      800f

* ------------------------------------------------------------------------------
* Operating point of the switched-capacitor nodes
* ------------------------------------------------------------------------------
* The virtual ground and the CMFB sense node are joined to the rest only by
* capacitors and off switches in p2, and their charge is set in p1. These
* 1e15 H inductors set them at DC (the amplifier in unity feedback, the output
* common mode at vcmi) and are open from 0.5 Hz up. Neither they nor the
* behavioural sources make noise.
bdp     dcp    0      v = v(vcmi) + 0.5*(v(v1p) - v(v1n))
bdn     dcn    0      v = v(vcmi) - 0.5*(v(v1p) - v(v1n))
lfp     dcp    xdut.vgp  1e15
lfn     dcn    xdut.vgn  1e15
bcm     cmx    0      v = max(0, min(1.4, v(ibias) + 30*((v(v1p) + v(v1n))/2 - v(vcmi))))
lcm     cmx    xdut.cmfb 1e15

* ------------------------------------------------------------------------------
* Cs of this corner, from eight unit capacitors at 1 MHz
* ------------------------------------------------------------------------------
vcs     csn    0      dc 0 ac 1
xcm0    csn    0      cap_cmim w=12.91u l=12.91u
xcm1    csn    0      cap_cmim w=12.91u l=12.91u
xcm2    csn    0      cap_cmim w=12.91u l=12.91u
xcm3    csn    0      cap_cmim w=12.91u l=12.91u
xcm4    csn    0      cap_cmim w=12.91u l=12.91u
xcm5    csn    0      cap_cmim w=12.91u l=12.91u
xcm6    csn    0      cap_cmim w=12.91u l=12.91u
xcm7    csn    0      cap_cmim w=12.91u l=12.91u

* Sparse 1.3 rather than KLU, which gives wrong .noise results
.option sparse

.nodeset v(v1p)=0.3 v(v1n)=0.3 v(xdut.vgp)=0.3 v(xdut.vgn)=0.3 v(xdut.cmfb)=0.65

.control
op
let v1cm = (v(v1p) + v(v1n)) / 2
let v1d = v(v1p) - v(v1n)
let vgcm = (v(xdut.vgp) + v(xdut.vgn)) / 2
echo "operating point: v1 $&v1cm V common, $&v1d V apart, v_g $&vgcm V, cmfb $&v(xdut.cmfb) V"
let ib1_ua = i(vmb1) * 1e6
let vcmi_v = v(vcmi)
echo "ib1_ua = $&ib1_ua"
echo "vcmi_v = $&vcmi_v"
ac lin 1 1meg 1meg
let cs = mag(i(vcs)) / (2 * pi * 1e6)
echo "$&cs" > int1_noise_cs.txt
noise v(xdut.vgp, xdut.vgn) vrp dec 20 0.5 1g
setplot noise1
wrdata int1_noise_psd.txt onoise_spectrum
noise v(v1p, v1n) vrp dec 20 0.5 1g
setplot noise3
wrdata int1_noise_v1.txt inoise_spectrum
.endc
.end
