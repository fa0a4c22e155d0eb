int1_loop: first integrator amplifier loop gain in each configuration
* ==============================================================================
* int1_loop.sp  OTA1 differential and common-mode phase margins
* ==============================================================================

.include spice/gincr_ota1.sp
.include spice/gincr_bias.sp

* The loops are broken with Middlebrook's double injection. Each configuration
* is built four times (voltage and current injection, differential and common
* mode) so that one AC run gives both injections. The 1 GH inductors and the
* behavioural sources behind them set only the operating point, where the
* switched-capacitor CMFB and the floating virtual ground have no DC path.
* They hold the input common mode at vcmi, as the right plates do. Each copy
* has a bias block of its own, so that no copy's injection reaches another
* through ibias or vcmi.

* ------------------------------------------------------------------------------
* OTA1 with its capacitive network
* ------------------------------------------------------------------------------
* op/on: amplifier outputs, np/nn: network side of the break (v1)
* cms/cmc: CMFB sense node and second-stage gate
* p1 or p2s high selects the CMFB bank of that phase; rst shorts Cint; cs
* joins the 2 pF of unit capacitors (left plates on the reference, AC ground);
* ld adds the int2 and summing-network loads (250 fF and 800 fF).
.subckt loopcfg op on np nn cms cmc vdd p1 p2s rst cs ld=1
xota    vgn  vgp  op   on   cms  cmc  p1 p2s vcmi ibias vdd 0 gincr_ota1
xbias   ib1  ib2  vcmi vdd  0    gincr_bias
* ib1 through a 0 V probe, ib2 into the bias diode of int2's amplifier
vmb1    ibias ib1 0
xlb2    ib2  ib2  vdd  vdd  sg13_lv_pmos w=2u l=2u

xcip    vgp  np   cap_cmim w=51.64u l=51.64u
xcin    vgn  nn   cap_cmim w=51.64u l=51.64u
xrstp   vgp  rst  np   0    sg13_lv_nmos w=1u l=0.13u ng=1
xrstn   vgn  rst  nn   0    sg13_lv_nmos w=1u l=0.13u ng=1

xsvgp   rpp  cs   vgp  0    sg13_lv_nmos w=4u l=0.13u ng=2
xsvgn   rpn  cs   vgn  0    sg13_lv_nmos w=4u l=0.13u ng=2
xcsp    rpp  0    cap_cmim w=36.51u l=36.51u
xcsn    rpn  0    cap_cmim w=36.51u l=36.51u

* Wire loads of the drawn block, read once from its extraction
* (build/layout/gincr_int1_sim.spice of make netlist). Every capacitor on a
* net is summed and taken to ground, couplings included. The loops are
* broken in this schematic copy rather than in the extracted netlist, so
* every net of the copy carries its extracted load, the amplifier's inner
* nets included. cmfb's load sits on the cmctl side of the break.
cw_vgp  vgp         0  168.7f
cw_vgn  vgn         0  152.3f
cw_v1p  np          0  180.9f
cw_v1n  nn          0  164.4f
cw_rpp  rpp         0  96.3f
cw_rpn  rpn         0  106.2f
cw_cm   cmc         0  141.0f
cw_ib   ibias       0  133.9f
cw_vcm  vcmi        0  48.5f
cw_tail xota.tail   0  83.6f
cw_n1p  xota.n1p    0  62.1f
cw_n1n  xota.n1n    0  62.9f
cw_cm1  xota.cm1    0  33.9f
cw_vbn  xota.vbn    0  56.4f
cw_zp   xota.zp     0  38.5f
cw_zn   xota.zn     0  39.7f
cw_p1b  xota.p1b    0  57.8f
cw_p2sb xota.p2sb   0  55.0f
cw_rap  xota.rap    0  39.0f
cw_ran  xota.ran    0  43.5f
cw_rbp  xota.rbp    0  66.3f
cw_rbn  xota.rbn    0  56.5f
cw_rcp  xota.rcp    0  46.9f
cw_rcn  xota.rcn    0  44.5f
cw_rdp  xota.rdp    0  61.0f
cw_rdn  xota.rdn    0  56.9f
clp     np   0    {ld*1050f + 1f}
cln     nn   0    {ld*1050f + 1f}

* operating point only
rdcp    rpp  vcmi 1g
rdcn    rpn  vcmi 1g
bdp     dcp  0    v = v(vcmi) + 0.5*(v(np) - v(nn))
bdn     dcn  0    v = v(vcmi) - 0.5*(v(np) - v(nn))
lfp     dcp  vgp  1g
lfn     dcn  vgn  1g
bcm     cmx  0    v = max(0, min(1.4, v(ibias) + 30*((v(op) + v(on))/2 - v(vcmi))))
lcm     cmx  cmc  1g
.ends loopcfg

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd     vdd    0      {vdd}
vhi     hi     0      {vdd}
vlo     lo     0      0

* ------------------------------------------------------------------------------
* Configurations
* ------------------------------------------------------------------------------
* name   p1  p2s rst cs  ld
* a      hi  lo  lo  lo  1    p1: sampling, int2 and summing loads on v1
* b      lo  hi  lo  hi  0    p2: transfer, v1 unloaded
* c      lo  hi  lo  hi  1    p2 with the loads left on
* d      hi  lo  hi  lo  1    reset during p1
* e      lo  hi  hi  lo  0    reset during p2 (p2 gated off, p2s running)
.param  vinj = 1

* differential, voltage injection
xav     avop avon avnp avnn avs avs vdd hi lo lo lo loopcfg ld=1
xbv     bvop bvon bvnp bvnn bvs bvs vdd lo hi lo hi loopcfg ld=0
xcv     cvop cvon cvnp cvnn cvs cvs vdd lo hi lo hi loopcfg ld=1
xdv     dvop dvon dvnp dvnn dvs dvs vdd hi lo hi lo loopcfg ld=1
xev     evop evon evnp evnn evs evs vdd lo hi hi lo loopcfg ld=0
vavp    avnp avop dc 0 ac 0.5
vavn    avnn avon dc 0 ac -0.5
vbvp    bvnp bvop dc 0 ac 0.5
vbvn    bvnn bvon dc 0 ac -0.5
vcvp    cvnp cvop dc 0 ac 0.5
vcvn    cvnn cvon dc 0 ac -0.5
vdvp    dvnp dvop dc 0 ac 0.5
vdvn    dvnn dvon dc 0 ac -0.5
vevp    evnp evop dc 0 ac 0.5
vevn    evnn evon dc 0 ac -0.5

* differential, current injection
xai     aiop aion ainp ainn ais ais vdd hi lo lo lo loopcfg ld=1
xbi     biop bion binp binn bis bis vdd lo hi lo hi loopcfg ld=0
xci     ciop cion cinp cinn cis cis vdd lo hi lo hi loopcfg ld=1
xdi     diop dion dinp dinn dis dis vdd hi lo hi lo loopcfg ld=1
xei     eiop eion einp einn eis eis vdd lo hi hi lo loopcfg ld=0
vaip    ainp aiop 0
vain    ainn aion 0
vbip    binp biop 0
vbin    binn bion 0
vcip    cinp ciop 0
vcin    cinn cion 0
vdip    dinp diop 0
vdin    dinn dion 0
veip    einp eiop 0
vein    einn eion 0
iaip    0 ainp dc 0 ac 0.5
iain    0 ainn dc 0 ac -0.5
ibip    0 binp dc 0 ac 0.5
ibin    0 binn dc 0 ac -0.5
icip    0 cinp dc 0 ac 0.5
icin    0 cinn dc 0 ac -0.5
idip    0 dinp dc 0 ac 0.5
idin    0 dinn dc 0 ac -0.5
ieip    0 einp dc 0 ac 0.5
iein    0 einn dc 0 ac -0.5

* common mode, voltage injection (cmsense drives, cmctl is loaded)
xaw     awop awon awop awon aws awc vdd hi lo lo lo loopcfg ld=1
xbw     bwop bwon bwop bwon bws bwc vdd lo hi lo hi loopcfg ld=0
xcw     cwop cwon cwop cwon cws cwc vdd lo hi lo hi loopcfg ld=1
xdw     dwop dwon dwop dwon dws dwc vdd hi lo hi lo loopcfg ld=1
xew     ewop ewon ewop ewon ews ewc vdd lo hi hi lo loopcfg ld=0
vaw     awc aws dc 0 ac 1
vbw     bwc bws dc 0 ac 1
vcw     cwc cws dc 0 ac 1
vdw     dwc dws dc 0 ac 1
vew     ewc ews dc 0 ac 1

* common mode, current injection
xaj     ajop ajon ajop ajon ajs ajc vdd hi lo lo lo loopcfg ld=1
xbj     bjop bjon bjop bjon bjs bjc vdd lo hi lo hi loopcfg ld=0
xcj     cjop cjon cjop cjon cjs cjc vdd lo hi lo hi loopcfg ld=1
xdj     djop djon djop djon djs djc vdd hi lo hi lo loopcfg ld=1
xej     ejop ejon ejop ejon ejs ejc vdd lo hi hi lo loopcfg ld=0
vaj     ajc ajs 0
vbj     bjc bjs 0
vcj     cjc cjs 0
vdj     djc djs 0
vej     ejc ejs 0
iaj     0 ajc dc 0 ac 1
ibj     0 bjc dc 0 ac 1
icj     0 cjc dc 0 ac 1
idj     0 djc dc 0 ac 1
iej     0 ejc dc 0 ac 1

.nodeset v(avop)=0.3 v(avon)=0.3 v(bvop)=0.3 v(bvon)=0.3 v(cvop)=0.3 v(cvon)=0.3
.nodeset v(dvop)=0.3 v(dvon)=0.3 v(evop)=0.3 v(evon)=0.3
.nodeset v(aiop)=0.3 v(aion)=0.3 v(biop)=0.3 v(bion)=0.3 v(ciop)=0.3 v(cion)=0.3
.nodeset v(diop)=0.3 v(dion)=0.3 v(eiop)=0.3 v(eion)=0.3
.nodeset v(awop)=0.3 v(awon)=0.3 v(bwop)=0.3 v(bwon)=0.3 v(cwop)=0.3 v(cwon)=0.3
.nodeset v(dwop)=0.3 v(dwon)=0.3 v(ewop)=0.3 v(ewon)=0.3
.nodeset v(ajop)=0.3 v(ajon)=0.3 v(bjop)=0.3 v(bjon)=0.3 v(cjop)=0.3 v(cjon)=0.3
.nodeset v(djop)=0.3 v(djon)=0.3 v(ejop)=0.3 v(ejon)=0.3

.ac dec 40 1k 1g

.control
op
let ib1_ua = i(v.xdv.vmb1) * 1e6
let vcmi_v = v(xdv.vcmi)
echo "ib1_ua = $&ib1_ua"
echo "vcmi_v = $&vcmi_v"
run

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -vo/vn, Ti = io/in
let pmdiff = 180
let pmcm = 180
foreach k a b c d e
  let tv = -(v({$k}vop) - v({$k}von)) / (v({$k}vnp) - v({$k}vnn))
  let iod = i(v{$k}ip) - i(v{$k}in)
  let ti = iod / (1 - iod)
  let tl = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(tl)
  let tph = 180 / pi * cph(tl)
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph at=fu
  let pm = 180 + phu
  echo "configuration $k: differential unity gain $&fu Hz, margin $&pm deg"
  if pm < pmdiff
    let pmdiff = pm
  end

  let tvc = -v({$k}ws) / v({$k}wc)
  let ioc = i(v{$k}j)
  let tic = ioc / (1 - ioc)
  let tlc = (tvc * tic - 1) / (tvc + tic + 2)
  let tcdb = db(tlc)
  let tcph = 180 / pi * cph(tlc)
  meas ac fuc when tcdb=0 fall=1
  meas ac phuc find tcph at=fuc
  let pmc = 180 + phuc
  echo "configuration $k: common-mode unity gain $&fuc Hz, margin $&pmc deg"
  if pmc < pmcm
    let pmcm = pmc
  end
end
echo "pm_deg = $&pmdiff"
echo "cm_pm_deg = $&pmcm"
.endc
.end
