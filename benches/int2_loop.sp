int2_loop  loop gain of the second integrator amplifier in each phase
* ==============================================================================
* int2_loop.sp  Loop-broken AC of OTA2 in its switch configurations
* ==============================================================================
.include spice/gincr_ota2.sp
.include spice/gincr_bias.sp

* ------------------------------------------------------------------------------
* One configuration around OTA2
* ------------------------------------------------------------------------------
* The integrator is rebuilt here with the same capacitors and switch devices,
* switches held open or closed, so that the loops can be broken at the OTA
* input gates (differential) and at the second-stage gates (common mode).
* Each break is a 1 TH choke for the operating point and a 1 TF injection
* capacitor. The 1 Gohm and 100 Gohm resistors and their sources only set the
* operating point of nodes that charge defines in the real circuit. They hold
* the input common mode at vcmi, the differential output near zero and the
* output common mode at vcmi, with corners below 1 kHz. Each copy has a bias
* block of its own, so that no copy's injection reaches the other through
* ibias or vcmi.
.subckt int2cfg injp injn injc gpi gni fbp fbn cmf cmc ck1 ck2 rst cka ckc s1 vdd
xbias  ib1   ib2   vcmi  vdd   0     gincr_bias
* ib2 through a 0 V probe, ib1 into the bias diode of int1's amplifier
vmb2   ib    ib2   0
xlb1   ib1   ib1   vdd   vdd   sg13_lv_pmos w=2u l=1u
xota   gni   gpi   v2p   v2n   cmf   cmc   cka   ckc   ib    vcmi  vdd   0 gincr_ota2

* feedback capacitors and reset switches as in the integrator
xcip   fbp   v2p   cap_cmim w=12.9u l=12.9u
xcin   fbn   v2n   cap_cmim w=12.9u l=12.9u
xrgp   fbp   rst   vcmi  0     sg13_lv_nmos w=1u    l=0.13u ng=1
xrgn   fbn   rst   vcmi  0     sg13_lv_nmos w=1u    l=0.13u ng=1
xrov   v2p   rst   v2n   0     sg13_lv_nmos w=1u    l=0.13u ng=1
bdcp   dcp   0     v = v(vcmi) + (v(v2p)-v(v2n))/2
bdcn   dcn   0     v = v(vcmi) - (v(v2p)-v(v2n))/2
rdcp   dcp   fbp   1e9
rdcn   dcn   fbn   1e9

* sampling capacitors, v1 held at vcmi
xcsp   ap    bp    cap_cmim w=12.9u l=12.9u
xcsn   an    bn    cap_cmim w=12.9u l=12.9u
xs1p   ap    ck1   vcmi  0     sg13_lv_nmos w=1u    l=0.13u ng=1
xs2p   ap    ck2   vcmi  0     sg13_lv_nmos w=1u    l=0.13u ng=1
xs3p   bp    ck1   vcmi  0     sg13_lv_nmos w=1u    l=0.13u ng=1
xs4p   bp    ck2   fbp   0     sg13_lv_nmos w=1u    l=0.13u ng=1
xs1n   an    ck1   vcmi  0     sg13_lv_nmos w=1u    l=0.13u ng=1
xs2n   an    ck2   vcmi  0     sg13_lv_nmos w=1u    l=0.13u ng=1
xs3n   bn    ck1   vcmi  0     sg13_lv_nmos w=1u    l=0.13u ng=1
xs4n   bn    ck2   fbn   0     sg13_lv_nmos w=1u    l=0.13u ng=1

* summing-network input (400 fF) on v2 while p1s is high
xssp   v2p   s1    sp    0     sg13_lv_nmos w=1u    l=0.13u ng=1
xssn   v2n   s1    sn    0     sg13_lv_nmos w=1u    l=0.13u ng=1
xcsum1 sp    0     cap_cmim w=16.3u l=16.3u
xcsum2 sn    0     cap_cmim w=16.3u l=16.3u

* wire loads as in the integrator
cw_v2p v2p   0     20f
cw_v2n v2n   0     20f
cw_vgp fbp   0     5f
cw_vgn fbn   0     5f

* loop breaks
lbp    fbp   gpi   1e12
lbn    fbn   gni   1e12
cbp    injp  gpi   1e12
cbn    injn  gni   1e12
lbc    cmf   cmc   1e12
cbc    injc  cmc   1e12

* common-mode servo for the operating point only
bsrv   srv   0     v = 0.6 + 100*((v(v2p)+v(v2n))/2 - v(vcmi))
rsrv   srv   cmf   1e11
.ends int2cfg

* Nodes behind open switches only see leakage, so every node gets a 1 Tohm
* shunt to keep the operating point solvable. The operating point at ss, 70 C
* and 1.08 V found no solution without a start near the settled outputs.
.option rshunt=1e12
.nodeset v(xd.v2p)=0.3 v(xd.v2n)=0.3 v(xc.v2p)=0.3 v(xc.v2n)=0.3 v(xd.cmf)=0.8 v(xc.cmf)=0.8

* ------------------------------------------------------------------------------
* Supplies and switch states
* ------------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vck1   ck1   0     {vdd}
vck2   ck2   0     0
vrst   rst   0     0
vcka   cka   0     {vdd}
vckc   ckc   0     0
vs1    s1    0     {vdd}

* ------------------------------------------------------------------------------
* Injections
* ------------------------------------------------------------------------------
vip    dp    0     dc 0 ac 0.5
vin    dn    0     dc 0 ac 0.5 180
vic    dc1   0     dc 0 ac 1
vz     z     0     0

* ------------------------------------------------------------------------------
* Differential and common-mode copies
* ------------------------------------------------------------------------------
xd dp dn z  gp gn fp fn cf cc ck1 ck2 rst cka ckc s1 vdd int2cfg
xc z  z  dc1 hp hn ep en df dd ck1 ck2 rst cka ckc s1 vdd int2cfg

* Phase margin at the last 0 dB crossing, interpolated between the two
* frequency points around it. In reset the amplifier inputs are held at vcmi
* and its outputs shorted together, so the differential loop is open and only
* the common-mode loop remains. A loop that stays below 0 dB counts as 999
* degrees, and its peak gain is printed.
.control
set num_threads=1
op
let ib2_ua = i(v.xd.vmb2) * 1e6
let vcmi_v = v(xd.vcmi)
echo "ib2_ua = $&ib2_ua"
echo "vcmi_v = $&vcmi_v"
let supply = v(vdd)
set hi = "$&supply"

* p1 hold with the summing load, which also gives the open-loop gain at 10 Hz
alter vck1 dc = $hi
alter vck2 dc = 0
alter vrst dc = 0
alter vcka dc = $hi
alter vckc dc = 0
alter vs1 dc = $hi
ac dec 40 10 1g
let t = -(v(fp)-v(fn))/(v(gp)-v(gn))
let c = -v(df)/v(dd)
let magnitude = db(t)
let phase = 180/pi*cph(t)
let peak = vecmax(magnitude)
let margin = 999
if peak > 0
  let index = vector(length(magnitude))
  let last = vecmax((magnitude gt 0)*index)
  set below = "$&last"
  let next = last + 1
  set above = "$&next"
  let m0 = magnitude[$below]
  let m1 = magnitude[$above]
  let p0 = phase[$below]
  let p1 = phase[$above]
  let margin = 180 + p0 + (p1 - p0)*m0/(m0 - m1)
end
set dm1 = "$&margin"
set dmpeak1 = "$&peak"
let t = c
let magnitude = db(t)
let phase = 180/pi*cph(t)
let peak = vecmax(magnitude)
let margin = 999
if peak > 0
  let index = vector(length(magnitude))
  let last = vecmax((magnitude gt 0)*index)
  set below = "$&last"
  let next = last + 1
  set above = "$&next"
  let m0 = magnitude[$below]
  let m1 = magnitude[$above]
  let p0 = phase[$below]
  let p1 = phase[$above]
  let margin = 180 + p0 + (p1 - p0)*m0/(m0 - m1)
end
set cm1 = "$&margin"
set cmpeak1 = "$&peak"
let gain = db(-(v(xd.v2p)-v(xd.v2n))/(v(gp)-v(gn)))
let gain_dc = gain[0]
set dcgain = "$&gain_dc"

* p2 transfer
alter vck1 dc = 0
alter vck2 dc = $hi
alter vrst dc = 0
alter vcka dc = 0
alter vckc dc = $hi
alter vs1 dc = 0
ac dec 40 10 1g
let t = -(v(fp)-v(fn))/(v(gp)-v(gn))
let c = -v(df)/v(dd)
let magnitude = db(t)
let phase = 180/pi*cph(t)
let peak = vecmax(magnitude)
let margin = 999
if peak > 0
  let index = vector(length(magnitude))
  let last = vecmax((magnitude gt 0)*index)
  set below = "$&last"
  let next = last + 1
  set above = "$&next"
  let m0 = magnitude[$below]
  let m1 = magnitude[$above]
  let p0 = phase[$below]
  let p1 = phase[$above]
  let margin = 180 + p0 + (p1 - p0)*m0/(m0 - m1)
end
set dm2 = "$&margin"
set dmpeak2 = "$&peak"
let t = c
let magnitude = db(t)
let phase = 180/pi*cph(t)
let peak = vecmax(magnitude)
let margin = 999
if peak > 0
  let index = vector(length(magnitude))
  let last = vecmax((magnitude gt 0)*index)
  set below = "$&last"
  let next = last + 1
  set above = "$&next"
  let m0 = magnitude[$below]
  let m1 = magnitude[$above]
  let p0 = phase[$below]
  let p1 = phase[$above]
  let margin = 180 + p0 + (p1 - p0)*m0/(m0 - m1)
end
set cm2 = "$&margin"
set cmpeak2 = "$&peak"

* reset during p1
alter vck1 dc = $hi
alter vck2 dc = 0
alter vrst dc = $hi
alter vcka dc = $hi
alter vckc dc = 0
alter vs1 dc = $hi
ac dec 40 10 1g
let t = -(v(fp)-v(fn))/(v(gp)-v(gn))
let c = -v(df)/v(dd)
let magnitude = db(t)
let phase = 180/pi*cph(t)
let peak = vecmax(magnitude)
let margin = 999
if peak > 0
  let index = vector(length(magnitude))
  let last = vecmax((magnitude gt 0)*index)
  set below = "$&last"
  let next = last + 1
  set above = "$&next"
  let m0 = magnitude[$below]
  let m1 = magnitude[$above]
  let p0 = phase[$below]
  let p1 = phase[$above]
  let margin = 180 + p0 + (p1 - p0)*m0/(m0 - m1)
end
set dm3 = "$&margin"
set dmpeak3 = "$&peak"
let t = c
let magnitude = db(t)
let phase = 180/pi*cph(t)
let peak = vecmax(magnitude)
let margin = 999
if peak > 0
  let index = vector(length(magnitude))
  let last = vecmax((magnitude gt 0)*index)
  set below = "$&last"
  let next = last + 1
  set above = "$&next"
  let m0 = magnitude[$below]
  let m1 = magnitude[$above]
  let p0 = phase[$below]
  let p1 = phase[$above]
  let margin = 180 + p0 + (p1 - p0)*m0/(m0 - m1)
end
set cm3 = "$&margin"
set cmpeak3 = "$&peak"

* reset during p2
* Both sampling phases are low here. Their open-switch nodes do not touch the
* loops, so p1 stays high to park them at vcmi and keep the operating point
* solvable.
alter vck1 dc = $hi
alter vck2 dc = 0
alter vrst dc = $hi
alter vcka dc = 0
alter vckc dc = $hi
alter vs1 dc = 0
ac dec 40 10 1g
let t = -(v(fp)-v(fn))/(v(gp)-v(gn))
let c = -v(df)/v(dd)
let magnitude = db(t)
let phase = 180/pi*cph(t)
let peak = vecmax(magnitude)
let margin = 999
if peak > 0
  let index = vector(length(magnitude))
  let last = vecmax((magnitude gt 0)*index)
  set below = "$&last"
  let next = last + 1
  set above = "$&next"
  let m0 = magnitude[$below]
  let m1 = magnitude[$above]
  let p0 = phase[$below]
  let p1 = phase[$above]
  let margin = 180 + p0 + (p1 - p0)*m0/(m0 - m1)
end
set dm4 = "$&margin"
set dmpeak4 = "$&peak"
let t = c
let magnitude = db(t)
let phase = 180/pi*cph(t)
let peak = vecmax(magnitude)
let margin = 999
if peak > 0
  let index = vector(length(magnitude))
  let last = vecmax((magnitude gt 0)*index)
  set below = "$&last"
  let next = last + 1
  set above = "$&next"
  let m0 = magnitude[$below]
  let m1 = magnitude[$above]
  let p0 = phase[$below]
  let p1 = phase[$above]
  let margin = 180 + p0 + (p1 - p0)*m0/(m0 - m1)
end
set cm4 = "$&margin"
set cmpeak4 = "$&peak"

* worst of the four
let pm = ($dm1 + ($dm2 + ($dm3 + $dm4 - abs($dm3 - $dm4))/2 - abs($dm2 - ($dm3 + $dm4 - abs($dm3 - $dm4))/2))/2 - abs($dm1 - ($dm2 + ($dm3 + $dm4 - abs($dm3 - $dm4))/2 - abs($dm2 - ($dm3 + $dm4 - abs($dm3 - $dm4))/2))/2))/2
let cmpm = ($cm1 + ($cm2 + ($cm3 + $cm4 - abs($cm3 - $cm4))/2 - abs($cm2 - ($cm3 + $cm4 - abs($cm3 - $cm4))/2))/2 - abs($cm1 - ($cm2 + ($cm3 + $cm4 - abs($cm3 - $cm4))/2 - abs($cm2 - ($cm3 + $cm4 - abs($cm3 - $cm4))/2))/2))/2
let rstpeak = ($dmpeak3 + ($dmpeak4 + ($cmpeak3 + $cmpeak4 + abs($cmpeak3 - $cmpeak4))/2 + abs($dmpeak4 - ($cmpeak3 + $cmpeak4 + abs($cmpeak3 - $cmpeak4))/2))/2 + abs($dmpeak3 - ($dmpeak4 + ($cmpeak3 + $cmpeak4 + abs($cmpeak3 - $cmpeak4))/2 + abs($dmpeak4 - ($cmpeak3 + $cmpeak4 + abs($cmpeak3 - $cmpeak4))/2))/2))/2
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cmpm"
echo "dc_gain_db = $dcgain"
echo "reset_loop_peak_db = $&rstpeak"
.endc
.end
