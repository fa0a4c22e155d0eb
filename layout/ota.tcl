# ------------------------------------------------------------------------------
# ota.tcl  Device tables of OTA1
# ------------------------------------------------------------------------------
# Nets inside the amplifier carry the prefix xota_. Its pins map as in
# gincr_int1: inp vgn, inn vgp, outp v1p, outn v1n, cmsense and cmctl cmfb.

# ------------------------------------------------------------------------------
# Interdigitated pairs
# ------------------------------------------------------------------------------
# A device of kind array is one kit device with separate gates, given as
# {name type w l nf columns gates}, w a finger. Dummy fingers at the ends
# have drain, source and gate on one net, which LVS drops.

# Input pair: 16 fingers of 5 um in ABBA order, A the xm1 side (gate vgn,
# drain xota_n1p), B the xm2 side, sources on the tail between them
proc ota_input_pair {} {
    set columns {xota_n1p}
    set gates {xota_n1p}
    for {set i 1} {$i < 18} {incr i} {
        if {$i % 2 == 0} {
            lappend columns xota_tail
        } elseif {(($i - 1) / 2) % 2 == 0} {
            lappend columns xota_n1p
        } else {
            lappend columns xota_n1n
        }
    }
    lappend columns xota_n1p
    for {set j 0} {$j < 16} {incr j} {
        lappend gates [expr {$j % 4 == 0 || $j % 4 == 3 ? "vgn" : "vgp"}]
    }
    lappend gates xota_n1p
    return [list xota_xm12 sg13_lv_pmos 5 1 18 $columns $gates]
}

# First-stage loads: xm3c xm3 xm4 xm4c, one finger each, mirrored about the centre
proc ota_loads {} {
    return {xota_xm34 sg13_lv_nmos 2 4 6
        {vss vss xota_n1p vss xota_n1n vss vss}
        {vss xota_cm1 xota_vbn xota_vbn xota_cm1 vss}}
}

# ------------------------------------------------------------------------------
# Bias, tail and second stage
# ------------------------------------------------------------------------------
proc ota_pmos {} {
    return [list \
        {xota_xmb   sg13_lv_pmos 2  1 1 ibias     ibias    vdd} \
        {xota_xmbp  sg13_lv_pmos 2  1 1 xota_vbn  ibias    vdd} \
        {xota_xm0   sg13_lv_pmos 8  1 2 xota_tail ibias    vdd} \
        [ota_input_pair] \
        {xota_xm7p  sg13_lv_pmos 16 2 2 v1p       cmfb     vdd} \
        {xota_xm7n  sg13_lv_pmos 16 2 2 v1n       cmfb     vdd} \
        {*}[cmfb_pmos]]
}

proc ota_nmos {} {
    return [list \
        {xota_xmbn  sg13_lv_nmos 2  4 1 xota_vbn  xota_vbn vss} \
        [ota_loads] \
        {xota_xm6p  sg13_lv_nmos 8  4 2 v1p       xota_n1p vss} \
        {xota_xm6n  sg13_lv_nmos 8  4 2 v1n       xota_n1n vss} \
        {*}[cmfb_nmos]]
}

proc ota_long {} {
    return {
        {xota_xmr1  sg13_lv_nmos 0.15 45 1 xota_n1p vdd xota_cm1}
        {xota_xrzp  rppd         0.5  22 - xota_zp  xota_n1p -}
        {xota_xmleak sg13_lv_nmos 0.15 1 1 cmfb     vss ibias}
        {xota_xrzn  rppd         0.5  22 - xota_zn  xota_n1n -}
        {xota_xmr2  sg13_lv_nmos 0.15 45 1 xota_n1n vdd xota_cm1}
    }
}

# ------------------------------------------------------------------------------
# Switched-capacitor CMFB
# ------------------------------------------------------------------------------
proc cmfb_pmos {} {
    set devices {
        {xota_xi1p  sg13_lv_pmos 0.6 0.13 1 xota_p1b p1        vdd}
        {xota_xnap1 sg13_lv_pmos 1.2 0.13 1 xota_na1 xota_p1b  vdd}
        {xota_xnap2 sg13_lv_pmos 1.2 0.13 1 xota_qa  xota_pb   xota_na1}
        {xota_xnbp1 sg13_lv_pmos 1.2 0.13 1 xota_nb1 p1        vdd}
        {xota_xnbp2 sg13_lv_pmos 1.2 0.13 1 xota_qb  xota_pa   xota_nb1}
        {xota_xia1p sg13_lv_pmos 0.6 0.13 1 xota_qab xota_qa   vdd}
        {xota_xia2p sg13_lv_pmos 0.6 0.13 1 xota_pa  xota_qab  vdd}
        {xota_xib1p sg13_lv_pmos 0.6 0.13 1 xota_qbb xota_qb   vdd}
        {xota_xib2p sg13_lv_pmos 0.6 0.13 1 xota_pb  xota_qbb  vdd}
        {xota_xiap  sg13_lv_pmos 0.6 0.13 1 xota_pab xota_pa   vdd}
        {xota_xibp  sg13_lv_pmos 0.6 0.13 1 xota_pbb xota_pb   vdd}
        {xota_xsb1pp sg13_lv_pmos 0.3 0.13 1 xota_rbp xota_pab ibias}
        {xota_xsb1np sg13_lv_pmos 0.3 0.13 1 xota_rbn xota_pab ibias}
        {xota_xsb2pp sg13_lv_pmos 0.3 0.13 1 xota_rbp xota_pbb cmfb}
        {xota_xsb2np sg13_lv_pmos 0.3 0.13 1 xota_rbn xota_pbb cmfb}
        {xota_xsd2pp sg13_lv_pmos 0.3 0.13 1 xota_rdp xota_pbb ibias}
        {xota_xsd2np sg13_lv_pmos 0.3 0.13 1 xota_rdn xota_pbb ibias}
        {xota_xsd1pp sg13_lv_pmos 0.3 0.13 1 xota_rdp xota_pab cmfb}
        {xota_xsd1np sg13_lv_pmos 0.3 0.13 1 xota_rdn xota_pab cmfb}
    }
    return $devices
}

proc cmfb_nmos {} {
    set devices {
        {xota_xi1n  sg13_lv_nmos 0.3 0.13 1 xota_p1b p1        vss}
        {xota_xnan1 sg13_lv_nmos 0.3 0.13 1 xota_qa  xota_p1b  vss}
        {xota_xnan2 sg13_lv_nmos 0.3 0.13 1 xota_qa  xota_pb   vss}
        {xota_xnbn1 sg13_lv_nmos 0.3 0.13 1 xota_qb  p1        vss}
        {xota_xnbn2 sg13_lv_nmos 0.3 0.13 1 xota_qb  xota_pa   vss}
        {xota_xia1n sg13_lv_nmos 0.3 0.13 1 xota_qab xota_qa   vss}
        {xota_xia2n sg13_lv_nmos 0.3 0.13 1 xota_pa  xota_qab  vss}
        {xota_xib1n sg13_lv_nmos 0.3 0.13 1 xota_qbb xota_qb   vss}
        {xota_xib2n sg13_lv_nmos 0.3 0.13 1 xota_pb  xota_qbb  vss}
        {xota_xian  sg13_lv_nmos 0.3 0.13 1 xota_pab xota_pa   vss}
        {xota_xibn  sg13_lv_nmos 0.3 0.13 1 xota_pbb xota_pb   vss}
        {xota_xsa1p  sg13_lv_nmos 0.3 0.13 1 xota_rap xota_pa vcmi}
        {xota_xsa1n  sg13_lv_nmos 0.3 0.13 1 xota_ran xota_pa vcmi}
        {xota_xsb1pn sg13_lv_nmos 0.3 0.13 1 xota_rbp xota_pa ibias}
        {xota_xsb1nn sg13_lv_nmos 0.3 0.13 1 xota_rbn xota_pa ibias}
        {xota_xsa2p  sg13_lv_nmos 0.3 0.13 1 xota_rap xota_pb v1p}
        {xota_xsa2n  sg13_lv_nmos 0.3 0.13 1 xota_ran xota_pb v1n}
        {xota_xsb2pn sg13_lv_nmos 0.3 0.13 1 xota_rbp xota_pb cmfb}
        {xota_xsb2nn sg13_lv_nmos 0.3 0.13 1 xota_rbn xota_pb cmfb}
        {xota_xsc2p  sg13_lv_nmos 0.3 0.13 1 xota_rcp xota_pb vcmi}
        {xota_xsc2n  sg13_lv_nmos 0.3 0.13 1 xota_rcn xota_pb vcmi}
        {xota_xsd2pn sg13_lv_nmos 0.3 0.13 1 xota_rdp xota_pb ibias}
        {xota_xsd2nn sg13_lv_nmos 0.3 0.13 1 xota_rdn xota_pb ibias}
        {xota_xsc1p  sg13_lv_nmos 0.3 0.13 1 xota_rcp xota_pa v1p}
        {xota_xsc1n  sg13_lv_nmos 0.3 0.13 1 xota_rcn xota_pa v1n}
        {xota_xsd1pn sg13_lv_nmos 0.3 0.13 1 xota_rdp xota_pa cmfb}
        {xota_xsd1nn sg13_lv_nmos 0.3 0.13 1 xota_rdn xota_pa cmfb}
    }
    return $devices
}

# ------------------------------------------------------------------------------
# Capacitors, {name size top bottom}
# ------------------------------------------------------------------------------
proc ota_caps {} {
    return {
        {xota_xccp  44.72 v1p      xota_zp}
        {xota_xcbp  18.26 vdd      ibias}
        {xota_xcbn  18.26 xota_vbn vss}
        {xota_xccn  44.72 v1n      xota_zn}
    }
}

proc cmfb_caps {} {
    return {
        {xota_xcsp  8.16  v1p      cmfb}
        {xota_xcap  11.55 xota_rap xota_rbp}
        {xota_xcbp2 11.55 xota_rcp xota_rdp}
        {xota_xcan  11.55 xota_ran xota_rbn}
        {xota_xcbn2 11.55 xota_rcn xota_rdn}
        {xota_xcsn  8.16  v1n      cmfb}
    }
}
