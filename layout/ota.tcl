# ------------------------------------------------------------------------------
# ota.tcl  Device tables of OTA1 and its switches
# ------------------------------------------------------------------------------
# Nets inside the amplifier carry the prefix xota_. Its pins map as in
# gincr_int1: inp vgn, inn vgp, outp v1p, outn v1n, cmsense and cmctl cmfb.
# Every row holds the n side at the left and the p side at the right, mirrored
# about the centre of the amplifier.

# ------------------------------------------------------------------------------
# Interdigitated pairs
# ------------------------------------------------------------------------------
# A device of kind array is one kit device with separate gates, given as
# {name type w l nf columns gates}, w a finger. Dummy fingers at the ends
# have drain, source and gate on one net, which LVS drops.

# Input pair: 40 fingers of 10 um, A the xm1 side (gate vgn, drain
# xota_n1p), B the xm2 side. Fingers come in pairs around a drain strip, in
# the order AA BB BB AA, so both sides have ten drain strips and the outer
# strips are the tail's. The end dummies sit on the tail, because Magic adds
# the whole diffusion of a net to a dummy whose terminals are all on it.
proc ota_input_pair {} {
    set fingers 40
    set columns {xota_tail xota_tail}
    set gates {xota_tail}
    for {set k 0} {$k < $fingers / 2} {incr k} {
        set side [expr {$k % 4 == 0 || $k % 4 == 3 ? "p" : "n"}]
        lappend columns xota_n1$side xota_tail
        set gate [expr {$side eq "p" ? "vgn" : "vgp"}]
        lappend gates $gate $gate
    }
    lappend columns xota_tail
    lappend gates xota_tail
    return [list xota_xm12 sg13_lv_pmos 10 1 [expr {$fingers + 2}] $columns $gates]
}

# First-stage loads xm4c xm4 xm3 xm3c, one finger each, mirrored about the
# centre, with a dummy at each end
proc ota_loads {} {
    return {xota_xm34 sg13_lv_nmos 4 8 6
        {vss vss xota_n1n vss xota_n1p vss vss}
        {vss xota_cm1 xota_vbn xota_vbn xota_cm1 vss}}
}

# ------------------------------------------------------------------------------
# Rows, left to right
# ------------------------------------------------------------------------------
# center is the x of the amplifier's axis, half the gap kept clear around it.
proc ota_cm_row {center} {
    return [list \
        {xota_xm7n   sg13_lv_pmos 16  2    2 v1n       cmfb      vdd} \
        {xota_xsb1np sg13_lv_pmos 0.3 0.13 1 xota_rbn  xota_p1b  ibias} \
        {xota_xsb2np sg13_lv_pmos 0.3 0.13 1 xota_rbn  xota_p2sb cmfb} \
        {xota_xsd2np sg13_lv_pmos 0.3 0.13 1 xota_rdn  xota_p2sb ibias} \
        {xota_xsd1np sg13_lv_pmos 0.3 0.13 1 xota_rdn  xota_p1b  cmfb} \
        {xota_xi2p   sg13_lv_pmos 0.6 0.13 1 xota_p2sb p2s       vdd} \
        [list - at [expr {$center + 2.0}]] \
        {xota_xi1p   sg13_lv_pmos 0.6 0.13 1 xota_p1b  p1        vdd} \
        {xota_xsd1pp sg13_lv_pmos 0.3 0.13 1 xota_rdp  xota_p1b  cmfb} \
        {xota_xsd2pp sg13_lv_pmos 0.3 0.13 1 xota_rdp  xota_p2sb ibias} \
        {xota_xsb2pp sg13_lv_pmos 0.3 0.13 1 xota_rbp  xota_p2sb cmfb} \
        {xota_xsb1pp sg13_lv_pmos 0.3 0.13 1 xota_rbp  xota_p1b  ibias} \
        {xota_xm7p   sg13_lv_pmos 16  2    2 v1p       cmfb      vdd}]
}

proc ota_switch_row {center right} {
    return [list \
        {xscmn       sg13_lv_nmos 2   0.13 1 rpn       p1        vcmi} \
        {xsvgn       sg13_lv_nmos 4   0.13 2 rpn       p2        vgn} \
        {xrstn       sg13_lv_nmos 1   0.13 1 vgn       int_rst   v1n} \
        {xota_xm6n   sg13_lv_nmos 10  4    2 v1n       xota_n1n  vss} \
        {xota_xsa2n  sg13_lv_nmos 0.3 0.13 1 xota_ran  p2s       v1n} \
        {xota_xsc1n  sg13_lv_nmos 0.3 0.13 1 xota_rcn  p1        v1n} \
        {xota_xsa1n  sg13_lv_nmos 0.3 0.13 1 xota_ran  p1        vcmi} \
        {xota_xsc2n  sg13_lv_nmos 0.3 0.13 1 xota_rcn  p2s       vcmi} \
        {xota_xsb1nn sg13_lv_nmos 0.3 0.13 1 xota_rbn  p1        ibias} \
        {xota_xsd2nn sg13_lv_nmos 0.3 0.13 1 xota_rdn  p2s       ibias} \
        {xota_xsb2nn sg13_lv_nmos 0.3 0.13 1 xota_rbn  p2s       cmfb} \
        {xota_xsd1nn sg13_lv_nmos 0.3 0.13 1 xota_rdn  p1        cmfb} \
        {xota_xi2n   sg13_lv_nmos 0.3 0.13 1 xota_p2sb p2s       vss} \
        [list - at [expr {$center + 2.0}]] \
        {xota_xi1n   sg13_lv_nmos 0.3 0.13 1 xota_p1b  p1        vss} \
        {xota_xsd1pn sg13_lv_nmos 0.3 0.13 1 xota_rdp  p1        cmfb} \
        {xota_xsb2pn sg13_lv_nmos 0.3 0.13 1 xota_rbp  p2s       cmfb} \
        {xota_xsd2pn sg13_lv_nmos 0.3 0.13 1 xota_rdp  p2s       ibias} \
        {xota_xsb1pn sg13_lv_nmos 0.3 0.13 1 xota_rbp  p1        ibias} \
        {xota_xsc2p  sg13_lv_nmos 0.3 0.13 1 xota_rcp  p2s       vcmi} \
        {xota_xsa1p  sg13_lv_nmos 0.3 0.13 1 xota_rap  p1        vcmi} \
        {xota_xsc1p  sg13_lv_nmos 0.3 0.13 1 xota_rcp  p1        v1p} \
        {xota_xsa2p  sg13_lv_nmos 0.3 0.13 1 xota_rap  p2s       v1p} \
        {xota_xm6p   sg13_lv_nmos 10  4    2 v1p       xota_n1p  vss} \
        [list - at [expr {$right - 12.0}]] \
        {xrstp       sg13_lv_nmos 1   0.13 1 vgp       int_rst   v1p} \
        {xsvgp       sg13_lv_nmos 4   0.13 2 rpp       p2        vgp} \
        {xscmp       sg13_lv_nmos 2   0.13 1 rpp       p1        vcmi}]
}

proc ota_load_row {center} {
    return [list \
        [list - at [expr {$center - 27.0}]] \
        [ota_loads] \
        {xota_xmbn   sg13_lv_nmos 4   8    1 xota_vbn  xota_vbn  vss}]
}

proc ota_pair_row {center} {
    return [list \
        {xota_xmb    sg13_lv_pmos 2   1    1 ibias     ibias     vdd} \
        {xota_xmbp   sg13_lv_pmos 2   1    1 xota_vbn  ibias     vdd} \
        [list - at [expr {$center - 31.0}]] \
        [ota_input_pair] \
        {xota_xm0    sg13_lv_pmos 8   1    2 xota_tail ibias     vdd}]
}

proc ota_res_row {center} {
    return [list \
        {xota_xmr2   sg13_lv_nmos 0.15 15  1 xota_n1n  vdd       xota_cm1} \
        {xota_xrzn   rppd         0.5  23.5 - xota_zn  xota_n1n  -} \
        [list - at [expr {$center - 1.0}]] \
        {xota_xmleak sg13_lv_nmos 0.15 1   1 cmfb      vss       ibias} \
        {xota_xrzp   rppd         0.5  23.5 - xota_zp  xota_n1p  -} \
        {xota_xmr1   sg13_lv_nmos 0.15 15  1 xota_n1p  vdd       xota_cm1}]
}

# ------------------------------------------------------------------------------
# Capacitors, {name size top bottom}, or {- X} to start the next at X
# ------------------------------------------------------------------------------
proc ota_cmfb_caps {center} {
    return [list \
        {xota_xcsn  8.16  v1n       cmfb} \
        {xota_xcan  11.55 xota_ran  xota_rbn} \
        {xota_xcbn2 11.55 xota_rcn  xota_rdn} \
        [list - [expr {$center + 1.0}]] \
        {xota_xcbp2 11.55 xota_rcp  xota_rdp} \
        {xota_xcap  11.55 xota_rap  xota_rbp} \
        {xota_xcsp  8.16  v1p       cmfb}]
}

proc ota_miller_n {center} {
    return {
        {xota_xccn  48.3  v1n       xota_zn}
        {xota_xcbn  18.26 xota_vbn  vss}
    }
}

proc ota_miller_p {center} {
    return [list \
        {xota_xcbp  18.26 vdd       ibias} \
        [list - [expr {$center + 1.0}]] \
        {xota_xccp  48.3  v1p       xota_zp}]
}
