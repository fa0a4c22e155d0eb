# ------------------------------------------------------------------------------
# blocks.tcl  Device tables of the switches, drivers and bootstraps
# ------------------------------------------------------------------------------
# A device is {name type w l nf drain gate source}, sizes as in the schematic.

# ------------------------------------------------------------------------------
# DAC elements and the switches around the array
# ------------------------------------------------------------------------------
proc dac_nmos {} {
    set devices {
        {xscmp sg13_lv_nmos 2 0.13 1 rpp p1 vcmi}
        {xsvgp sg13_lv_nmos 4 0.13 2 rpp p2 vgp}
        {xrstp sg13_lv_nmos 1 0.13 1 vgp int_rst v1p}
    }
    for {set k 0} {$k < 8} {incr k} {
        lappend devices [list xsip$k sg13_lv_nmos 1 0.13 1 lp$k gbp vinp]
        lappend devices [list xrnp$k sg13_lv_nmos 1 0.13 1 lp$k lo$k vrefn]
        lappend devices [list xsin$k sg13_lv_nmos 1 0.13 1 ln$k gbn vinn]
        lappend devices [list xrnn$k sg13_lv_nmos 1 0.13 1 ln$k hi$k vrefn]
    }
    lappend devices {xrstn sg13_lv_nmos 1 0.13 1 vgn int_rst v1n}
    lappend devices {xsvgn sg13_lv_nmos 4 0.13 2 rpn p2 vgn}
    lappend devices {xscmn sg13_lv_nmos 2 0.13 1 rpn p1 vcmi}
    return $devices
}

proc dac_pmos {} {
    set devices {}
    for {set k 0} {$k < 8} {incr k} {
        lappend devices [list xrpp$k sg13_lv_pmos 1 0.13 1 lp$k hp$k vrefp]
        lappend devices [list xrpn$k sg13_lv_pmos 1 0.13 1 ln$k hn$k vrefp]
    }
    return $devices
}

# ------------------------------------------------------------------------------
# Element drivers
# ------------------------------------------------------------------------------
proc driver_pmos {} {
    set devices {{xdrv0_xcp sg13_lv_pmos 2 0.13 1 p2d_n p2d vdd}}
    for {set k 0} {$k < 8} {incr k} {
        set d xdrv$k
        if {$k == 0} {set d xdrv0_xdrv}
        lappend devices [list ${d}_xap1 sg13_lv_pmos 0.6 0.13 1 hp$k sel$k vdd]
        lappend devices [list ${d}_xap2 sg13_lv_pmos 0.6 0.13 1 hp$k p2d vdd]
        lappend devices [list ${d}_xaip sg13_lv_pmos 0.6 0.13 1 hi$k hp$k vdd]
        lappend devices [list ${d}_xbp1 sg13_lv_pmos 1.2 0.13 1 xb$k sel$k vdd]
        lappend devices [list ${d}_xbp2 sg13_lv_pmos 1.2 0.13 1 lo$k p2d_n xb$k]
        lappend devices [list ${d}_xbip sg13_lv_pmos 0.6 0.13 1 hn$k lo$k vdd]
    }
    return $devices
}

proc driver_nmos {} {
    set devices {{xdrv0_xcn sg13_lv_nmos 1 0.13 1 p2d_n p2d vss}}
    for {set k 0} {$k < 8} {incr k} {
        set d xdrv$k
        if {$k == 0} {set d xdrv0_xdrv}
        lappend devices [list ${d}_xan1 sg13_lv_nmos 0.6 0.13 1 hp$k sel$k xa$k]
        lappend devices [list ${d}_xan2 sg13_lv_nmos 0.6 0.13 1 xa$k p2d vss]
        lappend devices [list ${d}_xain sg13_lv_nmos 0.3 0.13 1 hi$k hp$k vss]
        lappend devices [list ${d}_xbn1 sg13_lv_nmos 0.3 0.13 1 lo$k sel$k vss]
        lappend devices [list ${d}_xbn2 sg13_lv_nmos 0.3 0.13 1 lo$k p2d_n vss]
        lappend devices [list ${d}_xbin sg13_lv_nmos 0.3 0.13 1 hn$k lo$k vss]
    }
    return $devices
}

# ------------------------------------------------------------------------------
# Bootstrapped drivers of the input switches
# ------------------------------------------------------------------------------
# The boosted PMOS sit in a well of their own, tied to top.
proc boot_pmos {boot input gate} {
    set p ${boot}_
    return [list \
        [list ${p}xm_chg  sg13_lv_pmos 1   0.13 1 vdd     $gate    ${p}top] \
        [list ${p}xm_top  sg13_lv_pmos 2   0.13 1 $gate   ${p}ctl  ${p}top] \
        [list ${p}xm_ctlp sg13_lv_pmos 0.3 0.5  1 ${p}ctl $gate    ${p}top]]
}

proc boot_inverter_pmos {boot} {
    return [list [list ${boot}_xmi_p sg13_lv_pmos 1 0.13 1 ${boot}_onb p1d vdd]]
}

proc boot_nmos {boot input gate} {
    set p ${boot}_
    return [list \
        [list ${p}xmi_n   sg13_lv_nmos 0.5 0.13 1 ${p}onb p1d     vss] \
        [list ${p}xm_dis  sg13_lv_nmos 1   0.13 1 ${p}bot ${p}onb vss] \
        [list ${p}xm_in   sg13_lv_nmos 2   0.13 1 ${p}bot $gate   $input] \
        [list ${p}xm_ctl1 sg13_lv_nmos 1   0.13 1 ${p}ctl p1d     ${p}bot] \
        [list ${p}xm_ctl2 sg13_lv_nmos 1   0.13 1 ${p}ctl $gate   ${p}bot] \
        [list ${p}xm_casc sg13_lv_nmos 1   0.13 1 $gate   vdd     ${p}mid] \
        [list ${p}xm_off  sg13_lv_nmos 1   0.13 1 ${p}mid ${p}onb vss]]
}
