# ------------------------------------------------------------------------------
# floorplan.tcl  Rows, lines and channel tracks of gincr_int1
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Vertical lines
# ------------------------------------------------------------------------------
# Amplifier bus at the far left, one Metal4 line a net
set left_bus {vss vdd p1 p2 p2s int_rst xota_p1b xota_p2sb vcmi cmfb ibias
              xota_ran xota_rbn xota_rcn xota_rdn}

# n-side spines right of the bus, p-side spines and bus left of the array
# (x from the array's corner unit)
set left_spines  {rpn 0.0 vgn 3.5 v1n 7.0}
set right_lines  {xota_rdp -22.7 xota_rcp -21.8 xota_rbp -20.9 xota_rap -20.0
                  rpp -17.5 vgp -13.5 v1p -10.0}
set spine_layers {v1p m5 vgp m6 rpp m6}

# Verticals of the amplifier's inner nets, at a terminal of one device
set ota_verticals {
    {xota_n1p xota_xm6p g  0.0}
    {xota_n1n xota_xm6n g  0.0}
    {xota_zp  xota_xrzp r1 0.0}
    {xota_zn  xota_xrzn r1 0.0}
    {xota_vbn xota_xcbn top 3.0}
    {xota_cm1 xota_xmr1 s  0.0}
    {xota_tail xota_xm0 d  0.0}
}

# DAC bus at the right of its rows
set right_bus [concat {vinp vinn vrefp vrefn} \
                   [lmap k {0 1 2 3 4 5 6 7} {set _ sel$k}] \
                   {p1d p2d vdd vss gbp gbn topp topn botp botn ctlp ctln
                    xbootp_onb xbootn_onb p2d_n} \
                   [lmap k {0 1 2 3 4 5 6 7} {set _ hp$k}] \
                   [lmap k {0 1 2 3 4 5 6 7} {set _ hi$k}] \
                   [lmap k {0 1 2 3 4 5 6 7} {set _ hn$k}] \
                   [lmap k {0 1 2 3 4 5 6 7} {set _ lo$k}]]

# ------------------------------------------------------------------------------
# Stacks, top to bottom
# ------------------------------------------------------------------------------
set ota_stack {
    {cm      p   {{vdd {[ota_cm_row $ota_center]}}}}
    {sw      n   {{vss {[ota_switch_row $ota_center $ota_right]}}}}
    {loads   n   {{vss {[ota_load_row $ota_center]}}}}
    {pair    p   {{vdd {[ota_pair_row $ota_center]}}}}
    {res     n   {{vss {[ota_res_row $ota_center]}}}}
    {cmfbcap cap {[ota_cmfb_caps $ota_center]}}
    {millern cap {[ota_miller_n $ota_center]}}
    {millerp cap {[ota_miller_p $ota_center]}}
}

set dac_stack {
    {dac_n   n   {{vss {[dac_nmos $columns_x]}}}}
    {dac_p   p   {{vdd {[dac_pmos $columns_x]}}}}
    {drv_p   p   {{vdd {[concat [driver_pmos] [boot_inverter_pmos xbootp] [boot_inverter_pmos xbootn]]}}
                  {topp {[boot_pmos xbootp p gbp]}}
                  {topn {[boot_pmos xbootn n gbn]}}}}
    {drv_n   n   {{vss {[concat [driver_nmos] [boot_nmos xbootp p vinp gbp] [boot_nmos xbootn n vinn gbn]]}}}}
    {caps    cap {{xbootp_xcboot 16.33 topp botp} {xbootn_xcboot 16.33 topn botn}}}
}

# ------------------------------------------------------------------------------
# Channel tracks, from the row outwards
# ------------------------------------------------------------------------------
# One track a net of the eight elements, or one track shared by them
proc each {prefix} {return [lmap k {0 1 2 3 4 5 6 7} {list $prefix$k}]}
proc share {prefix} {return [list [lmap k {0 1 2 3 4 5 6 7} {set _ $prefix$k}]]}

# Amplifier: the n-side net at the left of a track, the p-side one at the
# right. The CMFB control cmfb has only quiet neighbours, since a clock track
# beside it kicks the output common mode at every edge.
set tracks(cm,up)          {{xota_rbn xota_rbp} {xota_rdn xota_rdp} {v1n v1p} vdd cmfb ibias
                            xota_p1b xota_p2sb}
set tracks(cm,down)        {xota_p1b xota_p2sb p1 p2s shield cmfb vdd}
set tracks(sw,up)          {{v1n v1p} vss {vgn vgp} {rpn rpp} {xota_ran xota_rap}
                            {xota_rbn xota_rbp} {xota_rcn xota_rcp} {xota_rdn xota_rdp}
                            xota_p1b xota_p2sb shield vcmi cmfb ibias}
set tracks(sw,down)        {{xota_n1n xota_n1p} p1 p2 p2s int_rst vss}
set tracks(loads,up)       {{xota_n1n xota_n1p} xota_vbn vss}
set tracks(loads,down)     {xota_vbn xota_cm1 vss}
set tracks(pair,up)        {xota_tail shield xota_n1p shield xota_n1n shield xota_vbn ibias vdd}
set tracks(pair,down)      {xota_tail shield vgn shield vgp shield ibias vdd}
set tracks(res,up)         {{xota_n1n xota_n1p} {xota_zn xota_zp} xota_cm1 cmfb ibias}
set tracks(res,down)       {{xota_n1n xota_n1p} vdd vss}
set tracks(cmfbcap,down)   {{xota_rcn xota_rcp} {xota_rdn xota_rdp} {xota_ran xota_rap}
                            {xota_rbn xota_rbp} {v1n v1p} cmfb}
set tracks(millern,down)   {v1n xota_zn xota_vbn vss}
set tracks(millerp,down)   {v1p xota_zp vdd ibias}

# DAC: plates on two shared tracks, the left and right lines of the columns
set plate_tracks [list {lp0 ln1 lp2 ln3 lp4 ln5 lp6 ln7} {lp7 ln6 lp5 ln4 lp3 ln2 lp1 ln0}]
set tracks(dac_n,up)       [concat $plate_tracks {vinp vinn vrefn}]
set tracks(dac_n,down)     [concat {gbp gbn} [each lo] [each hi] {vss}]
set tracks(dac_p,up)       [concat $plate_tracks {vrefp}]
set tracks(dac_p,down)     [concat [each hp] [each hn] {vdd}]
set tracks(drv_p,up)       [concat {vdd p2d_n} [share xb] [each hp] [each hi] [each lo] [each hn] \
                                {gbp gbn topp topn ctlp ctln xbootp_onb xbootn_onb}]
set tracks(drv_p,down)     [concat {p2d} [each sel] {p2d_n} [each hp] [each lo] \
                                {p1d gbp gbn ctlp ctln topp topn vdd}]
set tracks(drv_n,up)       [concat {vss p2d_n} [share xa] [each hp] [each hi] [each lo] [each hn] \
                                {gbp gbn botp botn ctlp ctln xbootp_onb xbootn_onb
                                 {xbootp_mid xbootn_mid} vinp vinn}]
set tracks(drv_n,down)     [concat {p2d} [each sel] {p2d_n} [each hp] [each lo] \
                                {p1d gbp gbn xbootp_onb xbootn_onb vdd vss}]
set tracks(caps,down)      {topp botp topn botn}
