int1_noise: first integrator noise in its transfer configuration
* ==============================================================================
* int1_noise.sp  Virtual-ground noise PSD of int1 in p2
* ==============================================================================

.include spice/gincr_ota1.sp

* An estimate from .noise, since ngspice has no periodic noise analysis. The
* amplifier is set up as in p2: the unit capacitors join the virtual ground
* and their left plates sit on the reference source. The kept charge is
* Cs (x - d Delta + v_g), so the PSD that counts is that of v(vgp, vgn) itself,
* read as onoise. The input-referred PSD of v1 would divide by the
* continuous-time gain Cs/Cint and count the amplifier about three times.
* The switches are left out, because their noise is the 4kT/Cs that
* benches/noise_post.py adds, and would otherwise count twice.
* The input-referred PSD of v1 is written as well. Its 1/f^2 part is the
* current noise at the virtual ground, which v(vgp, vgn) does not show
* because the loop holds the virtual ground while the charge moves onto Cint.

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd     vdd    0      {vdd}
vcm     vcms   0      0.3
rcm     vcms   vcmi   50
ccm     vcmi   0      1n
* 5 uA sink standing in for the bias block
ibias   ibias  0      5u

* ------------------------------------------------------------------------------
* Amplifier in p2
* ------------------------------------------------------------------------------
xota    vgn  vgp  v1p  v1n  cms  cms  0 vdd vcmi ibias vdd 0 gincr_ota1

* input: reference on the p-side left plates; n side held at vrefn
vsig    lpp  0    dc 0.85 ac 1
vlpn    lpn  0    0.35
xcup0   vgp  lpp  cap_cmim w=12.91u l=12.91u
xcup1   vgp  lpp  cap_cmim w=12.91u l=12.91u
xcup2   vgp  lpp  cap_cmim w=12.91u l=12.91u
xcup3   vgp  lpp  cap_cmim w=12.91u l=12.91u
xcup4   vgp  lpp  cap_cmim w=12.91u l=12.91u
xcup5   vgp  lpp  cap_cmim w=12.91u l=12.91u
xcup6   vgp  lpp  cap_cmim w=12.91u l=12.91u
xcup7   vgp  lpp  cap_cmim w=12.91u l=12.91u
xcun0   vgn  lpn  cap_cmim w=12.91u l=12.91u
xcun1   vgn  lpn  cap_cmim w=12.91u l=12.91u
xcun2   vgn  lpn  cap_cmim w=12.91u l=12.91u
xcun3   vgn  lpn  cap_cmim w=12.91u l=12.91u
xcun4   vgn  lpn  cap_cmim w=12.91u l=12.91u
xcun5   vgn  lpn  cap_cmim w=12.91u l=12.91u
xcun6   vgn  lpn  cap_cmim w=12.91u l=12.91u
xcun7   vgn  lpn  cap_cmim w=12.91u l=12.91u
xcip    vgp  v1p  cap_cmim w=51.64u l=51.64u
xcin    vgn  v1n  cap_cmim w=51.64u l=51.64u
cw_vgp  vgp  0    55f
cw_vgn  vgn  0    55f
cw_v1p  v1p  0    30f
cw_v1n  v1n  0    30f

* operating point only: virtual ground and CMFB node have no DC path
bdp     dcp  0    v = v(vcmi) + 0.5*(v(v1p) - v(v1n))
bdn     dcn  0    v = v(vcmi) - 0.5*(v(v1p) - v(v1n))
lfp     dcp  vgp  1e15
lfn     dcn  vgn  1e15
bcm     cmx  0    v = max(0, min(1.4, v(ibias) + 30*((v(v1p) + v(v1n))/2 - v(vcmi))))
lcm     cmx  cms  1e15

* ------------------------------------------------------------------------------
* Cs of this corner, from eight unit capacitors at 1 MHz
* ------------------------------------------------------------------------------
vcs     csn  0    dc 0 ac 1
xcm0    csn  0    cap_cmim w=12.91u l=12.91u
xcm1    csn  0    cap_cmim w=12.91u l=12.91u
xcm2    csn  0    cap_cmim w=12.91u l=12.91u
xcm3    csn  0    cap_cmim w=12.91u l=12.91u
xcm4    csn  0    cap_cmim w=12.91u l=12.91u
xcm5    csn  0    cap_cmim w=12.91u l=12.91u
xcm6    csn  0    cap_cmim w=12.91u l=12.91u
xcm7    csn  0    cap_cmim w=12.91u l=12.91u

.nodeset v(v1p)=0.3 v(v1n)=0.3 v(vgp)=0.3 v(vgn)=0.3 v(cms)=0.65

.control
ac lin 1 1meg 1meg
let cs = mag(i(vcs)) / (2 * pi * 1e6)
echo "$&cs" > int1_noise_cs.txt
noise v(vgp, vgn) vsig dec 20 0.5 1g
setplot noise1
wrdata int1_noise_psd.txt onoise_spectrum
noise v(v1p, v1n) vsig dec 20 0.5 1g
setplot noise3
wrdata int1_noise_v1.txt inoise_spectrum
.endc
.end
