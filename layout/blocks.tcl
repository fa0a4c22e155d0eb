# ------------------------------------------------------------------------------
# blocks.tcl  Device tables of the switches, drivers and bootstraps
# ------------------------------------------------------------------------------
# A device is {name type w l nf drain gate source}, sizes as in the schematic.

# ------------------------------------------------------------------------------
# DAC switches, under the array columns of their plates
# ------------------------------------------------------------------------------
# Column c carries the plate of its lower DAC unit on its left line and that
# of its upper unit on its right line.
proc column_nets {c} {
    set upper [expr {7 - $c}]
    if {$c % 2 == 0} {return [list lp$c lp$upper]}
    return [list ln$c ln$upper]
}

proc dac_nmos {columns_x} {
    set devices {}
    foreach cx $columns_x c {0 1 2 3 4 5 6 7} {
        lappend devices [list - at [expr {$cx - 6.5}]]
        foreach net [column_nets $c] {
            set k [string range $net 2 end]
            if {[string match lp* $net]} {
                lappend devices [list xsip$k sg13_lv_nmos 1 0.13 1 lp$k gbp vinp]
                lappend devices [list xrnp$k sg13_lv_nmos 1 0.13 1 lp$k lo$k vrefn]
            } else {
                lappend devices [list xsin$k sg13_lv_nmos 1 0.13 1 ln$k gbn vinn]
                lappend devices [list xrnn$k sg13_lv_nmos 1 0.13 1 ln$k hi$k vrefn]
            }
        }
    }
    return $devices
}

proc dac_pmos {columns_x} {
    set devices {}
    foreach cx $columns_x c {0 1 2 3 4 5 6 7} {
        lappend devices [list - at [expr {$cx - 4.5}]]
        foreach net [column_nets $c] {
            set k [string range $net 2 end]
            if {[string match lp* $net]} {
                lappend devices [list xrpp$k sg13_lv_pmos 1 0.13 1 lp$k hp$k vrefp]
            } else {
                lappend devices [list xrpn$k sg13_lv_pmos 1 0.13 1 ln$k hn$k vrefp]
            }
        }
    }
    return $devices
}

# ------------------------------------------------------------------------------
# Element drivers
# ------------------------------------------------------------------------------
proc driver_pmos {} {
    set devices {{xcp sg13_lv_pmos 2 0.13 1 p2d_n p2d vdd}}
    for {set k 0} {$k < 8} {incr k} {
        set d xdrv$k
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
    set devices {{xcn sg13_lv_nmos 1 0.13 1 p2d_n p2d vss}}
    for {set k 0} {$k < 8} {incr k} {
        set d xdrv$k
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
# The boosted PMOS sit in a well of their own, tied to top. The loop nodes
# ctl, top and bot are ports of the driver, named by side in the integrator.
proc boot_pmos {boot side gate} {
    set p ${boot}_
    return [list \
        [list ${p}xm_chg  sg13_lv_pmos 1   0.13 1 vdd      $gate    top$side] \
        [list ${p}xm_top  sg13_lv_pmos 2   0.13 1 $gate    ctl$side top$side] \
        [list ${p}xm_ctlp sg13_lv_pmos 0.3 0.5  1 ctl$side $gate    top$side]]
}

proc boot_inverter_pmos {boot} {
    return [list [list ${boot}_xmi_p sg13_lv_pmos 1 0.13 1 ${boot}_onb p1d vdd]]
}

proc boot_nmos {boot side input gate} {
    set p ${boot}_
    return [list \
        [list ${p}xmi_n   sg13_lv_nmos 0.5 0.13 1 ${p}onb  p1d     vss] \
        [list ${p}xm_dis  sg13_lv_nmos 1   0.13 1 bot$side ${p}onb vss] \
        [list ${p}xm_in   sg13_lv_nmos 2   0.13 1 bot$side $gate   $input] \
        [list ${p}xm_ctl1 sg13_lv_nmos 1   0.13 1 ctl$side p1d     bot$side] \
        [list ${p}xm_ctl2 sg13_lv_nmos 1   0.13 1 ctl$side $gate   bot$side] \
        [list ${p}xm_casc sg13_lv_nmos 1   0.13 1 $gate    vdd     ${p}mid] \
        [list ${p}xm_off  sg13_lv_nmos 1   0.13 1 ${p}mid  ${p}onb vss]]
}
