# rhs_opamp_core drawn with the kit's device generators and wired row by row.
# Every row has a routing channel below it. Each terminal drops a Metal2 line into
# that channel, where each net has one Metal3 track, and a net found in more than
# one channel gets one Metal4 spine across its tracks. Capacitors sit on top.

# devices: name kind drain gate source bulk w l ng (um)
# resistors: name kind plus minus bulk - w l bends; capacitors: name cmim top bottom - - w l parts
set devices {
    # input stage, bias
    mblock         nmos  IBIAS       PDIB        nbias       VSS         2     0.5   1
    mrefc          nmos  nbias       VICM        refdrain    VSS         6     0.5   2
    mref           nmos  refdrain    nbias       VSS         VSS         15    1     6
    moffn          nmos  nbias       PDI         VSS         VSS         0.5   0.13  1
    moffp          pmos  pbias       PDIB        VDD         VDD         0.5   0.13  1
    mpref          pmos  prefdrain   pbias       VDD         VDD         8     1     2
    mprefc         pmos  pbias       pcascode    prefdrain   VDD         2     0.5   1
    mnprefc        nmos  pbias       VICM        prefsink    VSS         3     0.5   1
    mnpref         nmos  prefsink    nbias       VSS         VSS         7.5   1     3
    mpcas          pmos  pcascode    pcascode    VDD         VDD         0.55  1.75  1
    mnpcas         nmos  pcascode    nbias       VSS         VSS         3.75  1     1
    moffpc         pmos  pcascode    PDIB        VDD         VDD         0.5   0.13  1
    mpncas         pmos  ncascode    pbias       VDD         VDD         4     1     1
    mncas          pmos  VSS         replica     ncascode    ncascode    1.1   1     1
    moffnc         nmos  ncascode    PDI         VSS         VSS         0.5   0.13  1
    mpicm          pmos  VICM        pbias       VDD         VDD         8     1     2
    rbreak         rppd  VICM        breakgate   VSS         -           0.5   37    0
    mrpair         nmos  breakgate   VICM        replica     VSS         3     0.5   1
    mrtail         nmos  replica     VICM        replicafoot VSS         0.7   2     1
    mrfoot         nmos  replicafoot PDIB        VSS         VSS         4     0.13  1
    mparkicmn      nmos  VICM        PDI         VCM         VSS         0.5   0.13  1
    mparkicmp      pmos  VICM        PDIB        VCM         VDD         1     0.13  1
    mstart         pmos  VICM        PDI         VDD         VDD         0.15  10    1
    mpbcm          pmos  VBCM        pbias       VDD         VDD         16    1     4
    mrcm           nmos  VBCM        VBCM        cmreplica   VSS         4     0.5   1
    mrcmtail       nmos  cmreplica   VBCM        VSS         VSS         2     4     1
    moffbcm        nmos  VBCM        PDI         VSS         VSS         0.5   0.13  1
    mpbn           pmos  VBN         pbias       VDD         VDD         32    1     8
    mbn            nmos  VBN         VBN         VSS         VSS         4     0.5   2
    cbn            cmim  VBN         VSS         -           -           25.8  25.8  1
    moffbn         nmos  VBN         PDI         VSS         VSS         0.5   0.13  1
    mpbna          pmos  VBNA        pbias       VDD         VDD         8     1     2
    mbna           nmos  VBNA        VBNA        VSS         VSS         2     1     1
    moffbna        nmos  VBNA        PDI         VSS         VSS         0.5   0.13  1
    # input stage, telescopic core and CM control
    mtail          nmos  tail        nbias       VSS         VSS         90    1     36
    minn           nmos  pairp       VIN         tail        VSS         18    0.5   6
    minp           nmos  pairn       VIP         tail        VSS         18    0.5   6
    mbreakp        nmos  pairp       breakgate   tail        VSS         9     0.5   3
    mbreakn        nmos  pairn       breakgate   tail        VSS         9     0.5   3
    mncp           nmos  O1P         ncascode    pairp       VSS         16    0.5   4
    mncn           nmos  O1N         ncascode    pairn       VSS         16    0.5   4
    mpcp           pmos  O1P         pcascode    loadp       VDD         12    0.5   3
    mpcn           pmos  O1N         pcascode    loadn       VDD         12    0.5   3
    mlp            pmos  loadp       pbias       VDD         VDD         23.4  1     6
    mln            pmos  loadn       pbias       VDD         VDD         23.4  1     6
    mlcp           pmos  loadp       cmload      VDD         VDD         12    1     3
    mlcn           pmos  loadn       cmload      VDD         VDD         12    1     3
    moffop         pmos  O1P         PDIB        VDD         VDD         0.5   0.13  1
    moffon         pmos  O1N         PDIB        VDD         VDD         0.5   0.13  1
    mcmtail        nmos  cmtail      nbias       VSS         VSS         30    1     12
    mcmc           nmos  cmload      VCTRL       cmtail      VSS         4     0.5   1
    mcmr           nmos  cmdump      VBCM        cmtail      VSS         4     0.5   1
    mcmload        pmos  cmloaddrain cmload      VDD         VDD         8     1     2
    mcmloadc       pmos  cmload      pcascode    cmloaddrain VDD         4     0.5   1
    mcmdump        pmos  cmdumpdrain cmdump      VDD         VDD         8     1     2
    mcmdumpc       pmos  cmdump      pcascode    cmdumpdrain VDD         4     0.5   1
    moffcm         pmos  cmload      PDIB        VDD         VDD         0.5   0.13  1
    # main stage
    main_mnq       nmos  m_quietdrain VBN        VSS         VSS         8.5   0.5   4
    main_mqon      nmos  m_gatequiet PRE         m_quietdrain VSS        8     0.13  4
    main_mpq       pmos  m_gatequiet m_gatequiet VDD         VDD         20    0.5   10
    main_mpa       pmos  OUTP        MIA         VDD         VDD         40    0.5   20
    main_mna       nmos  OUTP        m_XA        VSS         VSS         17    0.5   17
    main_cbata     cmim  m_XA        m_batterya  -           -           18    18.5  1
    main_mconna    nmos  m_batterya  PREB        MIA         VSS         2     0.13  1
    main_mconpa    pmos  m_batterya  PRE         MIA         VDD         4     0.13  2
    main_mquietna  nmos  m_batterya  PRE         m_gatequiet VSS         1     0.13  1
    main_mquietpa  pmos  m_batterya  PREB        m_gatequiet VDD         1     0.13  1
    main_rbiasa    rhigh m_XA        VBN         VSS         -           0.5   200   8
    main_mprena    nmos  m_XA        PRE         VBN         VSS         1     0.13  1
    main_midlena   nmos  MIA         PRE         m_gatequiet VSS         1     0.13  1
    main_midlepa   pmos  MIA         PREB        m_gatequiet VDD         2     0.13  1
    main_mprepa    pmos  m_XA        PREB        VBN         VDD         1     0.13  1
    main_rza       rppd  MIA         m_millera   VSS         -           1     6     0
    main_cca       cmim  m_millera   OUTP        -           -           28.3  28.3  1
    main_mpb       pmos  OUTN        MIB         VDD         VDD         40    0.5   20
    main_mnb       nmos  OUTN        m_XB        VSS         VSS         17    0.5   17
    main_cbatb     cmim  m_XB        m_batteryb  -           -           18    18.5  1
    main_mconnb    nmos  m_batteryb  PREB        MIB         VSS         2     0.13  1
    main_mconpb    pmos  m_batteryb  PRE         MIB         VDD         4     0.13  2
    main_mquietnb  nmos  m_batteryb  PRE         m_gatequiet VSS         1     0.13  1
    main_mquietpb  pmos  m_batteryb  PREB        m_gatequiet VDD         1     0.13  1
    main_rbiasb    rhigh m_XB        VBN         VSS         -           0.5   200   8
    main_mprenb    nmos  m_XB        PRE         VBN         VSS         1     0.13  1
    main_midlenb   nmos  MIB         PRE         m_gatequiet VSS         1     0.13  1
    main_midlepb   pmos  MIB         PREB        m_gatequiet VDD         2     0.13  1
    main_mprepb    pmos  m_XB        PREB        VBN         VDD         1     0.13  1
    main_rzb       rppd  MIB         m_millerb   VSS         -           1     6     0
    main_ccb       cmim  m_millerb   OUTN        -           -           28.3  28.3  1
    # auxiliary stage
    aux_mnq        nmos  x_quietdrain VBNA       VSS         VSS         5     1     2
    aux_mqon       nmos  x_gatequiet PRE         x_quietdrain VSS        2     0.13  1
    aux_mpq        pmos  x_gatequiet x_gatequiet VDD         VDD         6     0.5   3
    aux_mpdq       pmos  x_gatequiet PDIB        VDD         VDD         0.5   0.13  1
    aux_midlena    nmos  XIA         PRE         x_gatequiet VSS         1     0.13  1
    aux_midlepa    pmos  XIA         PREB        x_gatequiet VDD         2     0.13  1
    aux_midlenb    nmos  XIB         PRE         x_gatequiet VSS         1     0.13  1
    aux_midlepb    pmos  XIB         PREB        x_gatequiet VDD         2     0.13  1
    aux_mpa        pmos  AUXP        XIA         VDD         VDD         12    0.5   6
    aux_mna        nmos  AUXP        VBNA        VSS         VSS         10    1     5
    aux_rza        rppd  XIA         x_millera   VSS         -           0.5   14    0
    aux_cca        cmim  x_millera   AUXP        -           -           31.6  31.6  2
    aux_mpb        pmos  AUXN        XIB         VDD         VDD         12    0.5   6
    aux_mnb        nmos  AUXN        VBNA        VSS         VSS         10    1     5
    aux_rzb        rppd  XIB         x_millerb   VSS         -           0.5   14    0
    aux_ccb        cmim  x_millerb   AUXN        -           -           31.6  31.6  2
}

# rows from the bottom up: kind (pmos/NET for a well on NET), then the devices from
# left to right. NAME/F places F
# fingers of NAME, dummy/NAME one finger of NAME's size with every terminal on
# the rail, which LVS drops, and swap/NAME the device with drain and source exchanged.
# The A halves sit left of the axis and mirror the B halves. On side B the auxiliary
# output devices are swapped, so a rail finger and not the AUXN drain faces the main
# stage's gate tap.
set rows {
    {nmos  mcmtail/6 mtail/18 mtail/18 mcmtail/6}
    {nmos  dummy/minn minn/3 minp/3 dummy/minn}
    {nmos  dummy/minn minp/3 minn/3 dummy/minn}
    {nmos  mcmc mbreakp mncp/4 mncn/4 mbreakn mcmr}
    {pmos  mcmloadc mpcp/3 moffop moffon mpcn/3 mcmdumpc}
    {pmos  mcmload/1 mcmdump/1 mlp/2 mln/2 mlcp/1 mlcn/1 mlp/2 mln/2 mlcp/1 mlcn/1
           mlp/2 mln/2 mlcp/1 mlcn/1 mcmdump/1 mcmload/1}
    {pmos  moffp mpref mprefc mpcas moffpc mpncas mpicm mparkicmp mpbcm mpbn moffcm mpbna mstart}
    {nmos  mblock mrefc mref moffn mnprefc mnpref mnpcas moffnc mrpair mrtail mrfoot mparkicmn}
    {nmos  mrcm mrcmtail moffbcm mbn moffbn mbna moffbna}
    {res   rbreak}
    {pmos/ncascode  mncas}
    {nmos  aux_midlena aux_mnq aux_mqon aux_midlenb}
    {pmos  aux_midlepa aux_mpq aux_mpdq aux_midlepb}
    {nmos  aux_mna main_mna main_mnq main_mnb swap/aux_mnb}
    {pmos  aux_mpa main_mpa main_mpq main_mpb swap/aux_mpb}
    {nmos  main_mconna main_mquietna main_midlena main_mprena main_mqon main_mprenb main_midlenb
           main_mquietnb main_mconnb}
    {pmos  main_mconpa main_mquietpa main_midlepa main_mprepa main_mprepb main_midlepb main_mquietpb
           main_mconpb}
    {res   aux_rza main_rza main_rzb aux_rzb}
    {res   main_rbiasa main_rbiasb}
    {cap   main_cbata cbn main_cbatb}
    {cap   main_cca main_ccb}
    {cap   aux_cca aux_cca aux_ccb aux_ccb}
}

# ports of rhs_opamp_core in order
set ports {VDD VSS IBIAS PDI PDIB VIP VIN O1P O1N MIA MIB XIA XIB OUTP OUTN AUXP AUXN
    VCM VICM VBCM VCTRL PRE PREB}

# wiring
set gap 1.0          ;# between devices in a row
set capgap 4.0       ;# between capacitors
set pitch 0.6        ;# Metal3 tracks and Metal4 spines
set wide {VDD 0.6 VSS 0.6}

# The main stage's gate side floats through the sample phase while the first and
# auxiliary stages swing, and any coupling between them moves the held output. The
# floating nets keep their spines in the middle, clear of the other spines, and sit
# under a VSS track in every channel. The auxiliary nets run their spines outside
# the rows, so none of their tracks crosses a floating spine or the other way round.
set floating {MIA MIB m_XA m_XB m_batterya m_batteryb m_millera m_millerb}
set outboard {AUXP AUXN XIA XIB x_millera x_millerb}

# ----------------------------------------------------------------------------

proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# a cut with pads on both metals; vertical pads where Metal2 carries a vertical line
proc via {n x y} {
    set lower [list 0 metal1 metal2 metal3 metal4]
    set upper [list 0 metal2 metal3 metal4 metal5]
    if {$n == 1} {
        rect metal1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    } elseif {$n == 2} {
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    } else {
        rect [lindex $lower $n] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect [lindex $upper $n] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# labels and bounding box of a generated cell, in um of the cell
proc cellinfo {cell} {
    writeall force $cell
    set f [open $cell.mag]
    set text [read $f]
    close $f
    set scale 0.01
    regexp {magscale (\d+) (\d+)} $text -> a b
    if {[info exists a]} { set scale [expr {0.01 * $a / $b}] }
    set labels {}
    foreach {- x y name} [regexp -all -inline {rlabel \S+ (-?\d+) (-?\d+) -?\d+ -?\d+ -?\d+ (\S+)} $text] {
        lappend labels $name [expr {$x * $scale}] [expr {$y * $scale}]
    }
    set section ""
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    set p1 1e9; set p2 -1e9
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {$section in {checkpaint labels properties}} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a1 b1 a2 b2]} {
            set x1 [expr {min($x1, $a1 * $scale)}]; set y1 [expr {min($y1, $b1 * $scale)}]
            set x2 [expr {max($x2, $a2 * $scale)}]; set y2 [expr {max($y2, $b2 * $scale)}]
            if {$section eq "polycont"} {
                set p1 [expr {min($p1, $b1 * $scale)}]; set p2 [expr {max($p2, $b2 * $scale)}]
            }
        }
    }
    return [list $labels [list $x1 $y1 $x2 $y2] [list $p1 $p2]]
}

proc label_at {labels name} {
    foreach {n x y} $labels { if {$n eq $name} { return [list $x $y] } }
    error "no label $name"
}

# place one generated device with its lower left corner at (x, y); returns its
# width, height, terminals {net x y layer} and Metal1 straps, all local to (x, y)
proc place {inst entry x y} {
    global dev
    set fingers 0
    set dummy 0
    set swap [regexp {^swap/(\S+)$} $entry -> entry]
    if {[regexp {^dummy/(\S+)$} $entry -> name]} {
        set dummy 1
        set fingers 1
    } elseif {![regexp {^(\S+)/(\d+)$} $entry -> name fingers]} {
        set name $entry
    }
    lassign $dev($name) kind d g s b w l ng
    if {$swap} { lassign [list $s $d] d s }
    if {$kind ni {nmos pmos}} { set fingers 1 }
    if {$fingers == 0} { set fingers $ng }
    if {!$dummy} { dict incr ::placed $name $fingers }
    if {$dummy} {
        set rail [expr {$kind eq "nmos" ? "VSS" : "VDD"}]
        set d $rail; set g $rail; set s $rail
    }
    box values [snap $x] $y [snap $x] $y
    set terms {}
    set straps {}
    switch $kind {
        nmos - pmos {
            set wf [snap [expr {double($w) / $ng}]]
            # A narrow device's contact heads overhang the gate contact row, so that
            # row is shortened to half the gate length.
            set polycov [expr {$wf < 0.3 ? 50 : 100}]
            magic::gencell sg13g2::sg13_lv_$kind $inst w $wf l $l nf $fingers m 1 topc 0 botc 1 \
                viagate 0 conn_gates [expr {$fingers > 1}] polycov $polycov
        }
        rppd {
            box values 0 0 0 0
            magic::gencell sg13g2::rppd $inst w $w l $l m 1 bar 0
            select cell $inst
            rotate 90
        }
        rhigh {
            # l is one segment of the kit's bent resistor, as in the schematic. The
            # generator draws a bent one offset by the box, so it starts at the origin.
            # Its own guard ring comes too close to the EXTBlock, so the row's tap serves.
            box values 0 0 0 0
            magic::gencell sg13g2::rhigh $inst w $w l $l m 1 nx [expr {$ng + 1}] snake 1 bar 0 guard 0
        }
        cmim {
            # a capacitor over the kit's 30 um side is drawn as ng equal parts
            set w [snap [expr {sqrt($w * $l / $ng)}]]
            set l $w
            box values 0 0 0 0
            magic::gencell sg13g2::cap_cmim $inst w $w l $l m 1
        }
    }
    if {$kind ni {nmos pmos}} {
        select cell $inst
        lassign [box values] bx1 by1
        move e [snap [expr {$x - $bx1}]]
        move n [snap [expr {$y - $by1}]]
    }
    select cell $inst
    lassign [box values] bx1 by1 bx2 by2
    lassign [cellinfo [instance list celldef $inst]] labels cbox gateband
    lassign $cbox cx1 cy1 cx2 cy2
    # cell point to place, relative to (x, 0)
    if {$kind eq "rppd"} {
        set map {apply {{p cx1 cy1 cx2 cy2 bx1 by1 x y} {
            lassign $p px py
            list [expr {-$py + $cy2 + $bx1 - $x}] [expr {$px - $cx1 + $by1 - $y}]
        }}}
    } else {
        set map {apply {{p cx1 cy1 cx2 cy2 bx1 by1 x y} {
            lassign $p px py
            list [expr {$px - $cx1 + $bx1 - $x}] [expr {$py - $cy1 + $by1 - $y}]
        }}}
    }
    set at [list {*}$map]
    set width [expr {$bx2 - $bx1}]
    set height [expr {$by2 - $by1}]
    switch $kind {
        nmos - pmos {
            if {$fingers == 1} {
                set p0 [label_at $labels D]; set p1 [label_at $labels S]
            } else {
                set p0 [label_at $labels D0]; set p1 [label_at $labels S1]
            }
            lassign [{*}$at $p0 $cx1 $cy1 $cx2 $cy2 $bx1 $by1 $x $y] x0 yd
            lassign [{*}$at $p1 $cx1 $cy1 $cx2 $cy2 $bx1 $by1 $x $y] x1
            set step [expr {$x1 - $x0}]
            for {set k 0} {$k <= $fingers} {incr k} {
                set xk [expr {$x0 + $k * $step}]
                lappend terms [list [expr {$k % 2 ? $s : $d}] $xk $yd 2]
                if {$wf < 0.3} {
                    lappend straps [list [expr {$xk - 0.15}] [expr {$yd - 0.15}] [expr {$xk + 0.15}] [expr {$yd + 0.15}]]
                }
            }
            # the generator joins the gates on Metal1 along its contact row, which
            # is carried on to a tap beside the device
            set gx {}
            foreach {n px py} $labels {
                if {[regexp {^G\d*$} $n]} {
                    lassign [{*}$at [list $px $py] $cx1 $cy1 $cx2 $cy2 $bx1 $by1 $x $y] gxk
                    lappend gx $gxk
                }
            }
            lassign $gateband p1 p2
            set b1 [lindex [{*}$at [list 0 $p1] $cx1 $cy1 $cx2 $cy2 $bx1 $by1 $x $y] 1]
            set b2 [lindex [{*}$at [list 0 $p2] $cx1 $cy1 $cx2 $cy2 $bx1 $by1 $x $y] 1]
            if {$fingers == 1 && $l >= 1} {
                # a long single gate is tapped right under its middle
                set tap [lindex $gx 0]
                set ys [expr {$b1 - 0.3}]
                lappend straps [list [expr {$tap - 0.105}] [expr {$ys - 0.15}] [expr {$tap + 0.105}] $b2]
            } else {
                set tap [expr {$width + 0.35}]
                set ys [expr {($b1 + $b2) / 2.0}]
                lappend straps [list [tcl::mathfunc::max {*}$gx] $b1 [expr {$tap + 0.105}] $b2]
                set width [expr {$width + 0.6}]
            }
            lappend terms [list $g $tap $ys 1]
        }
        rppd - rhigh {
            foreach {n net layer} [list R1 $d 2 R2 $g 2 B $s 1] {
                if {$kind eq "rhigh" && $n eq "B"} continue
                lassign [{*}$at [label_at $labels $n] $cx1 $cy1 $cx2 $cy2 $bx1 $by1 $x $y] px py
                lappend terms [list $net $px $py $layer]
            }
        }
        cmim {
            # top plate on TopMetal1, taken down beside the bottom plate's Metal5 tab
            lassign [{*}$at {0 0} $cx1 $cy1 $cx2 $cy2 $bx1 $by1 $x $y] mx my
            lappend terms [list $d [expr {$mx + $w / 4.0}] 0 6 $mx $my $w $l]
            lappend terms [list $g [expr {$mx - $w / 4.0}] 0 5 $mx $my $w $l]
        }
    }
    return [list $width $height $terms $straps]
}

# ----------------------------------------------------------------------------

load rhs_opamp_core -force
foreach line [split $devices \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set dev([lindex $line 0]) [lrange $line 1 end]
}
set placed {}

# place every row apart from the others, from x = 0
set r 0
foreach row $rows {
    lassign [split [lindex $row 0] /] kind well
    set x 0.0
    set height 0.0
    set rowterms {}
    set rowstraps {}
    set insts {}
    set n 0
    foreach entry [lrange $row 1 end] {
        set inst "x[string map {/ _} $entry]_r${r}_$n"
        # every transistor's bulk is its row's well or the substrate
        set name [lindex [split [regsub {^(dummy|swap)/} $entry ""] /] 0]
        set devkind [lindex $dev($name) 0]
        if {$devkind ne $kind && !($kind eq "res" && $devkind in {rppd rhigh}) && !($kind eq "cap" && $devkind eq "cmim")} {
            error "$name is no $kind"
        }
        if {$kind in {nmos pmos} && ![string match dummy/* $entry]} {
            set rail [expr {$kind eq "nmos" ? "VSS" : ($well eq "" ? "VDD" : $well)}]
            if {[lindex $dev($name) 4] ne $rail} { error "$name: bulk [lindex $dev($name) 4] in a row on $rail" }
        }
        lassign [place $inst $entry $x [expr {$r * 200.0}]] width h terms straps
        puts "placed $inst at $x: $width x $h"
        foreach t $terms {
            set t [lreplace $t 1 1 [expr {[lindex $t 1] + $x}]]
            if {[llength $t] > 4} { set t [lreplace $t 4 4 [expr {[lindex $t 4] + $x}]] }
            lappend rowterms $t
        }
        foreach s $straps {
            lassign $s a b c e
            lappend rowstraps [list [expr {$a + $x}] $b [expr {$c + $x}] $e]
        }
        lappend insts $inst
        set height [expr {max($height, $h)}]
        set x [expr {$x + $width + ($kind eq "cap" ? $::capgap : $::gap)}]
        incr n
    }
    set rowwidth($r) [expr {$x - ($kind eq "cap" ? $capgap : $gap)}]
    set rowheight($r) $height
    set rowkind($r) $kind
    set rowwell($r) $well
    set rowinsts($r) $insts
    set rowterm($r) $rowterms
    set rowstrap($r) $rowstraps
    incr r
}
set nrows $r

# every device must be placed with all of its fingers
foreach name [array names dev] {
    lassign $dev($name) kind - - - - - - ng
    if {$kind in {rppd rhigh}} { set ng 1 }
    set got [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
    if {$got != $ng} { error "$name: $got of $ng fingers placed" }
}

# tap strip on top of each transistor row, joined to its rail at the right end
for {set r 0} {$r < $nrows} {incr r} {
    set tapnet($r) ""
    if {$rowkind($r) in {nmos res}} { set tapnet($r) VSS }
    if {$rowkind($r) eq "pmos"} { set tapnet($r) [expr {$rowwell($r) eq "" ? "VDD" : $rowwell($r)}] }
    if {$tapnet($r) ne ""} {
        lappend rowterm($r) [list $tapnet($r) [expr {$rowwidth($r) + 0.6}] tap 1]
    }
}

proc trackwidth {net} {
    if {[dict exists $::wide $net]} { return [dict get $::wide $net] }
    return 0.3
}

# channels and rows stacked from the bottom
set y 0.0
for {set r 0} {$r < $nrows} {incr r} {
    set nets {}
    foreach t $rowterm($r) { if {[lindex $t 0] ni $nets} { lappend nets [lindex $t 0] } }
    set nets [lsort $nets]

    # floating nets at the bottom of the channel, under a VSS track, and a VSS track
    # first over a row with floating terminals
    set low {}
    set rest {}
    foreach net $nets {
        if {$net in $floating} { lappend low $net } elseif {$net ne "VSS"} { lappend rest $net }
    }
    set below 0
    if {$r > 0} {
        foreach t $rowterm([expr {$r - 1}]) { if {[lindex $t 0] in $floating} { set below 1 } }
    }
    set walled($r) [expr {[llength $rest] && ([llength $low] || $below)}]
    if {$walled($r)} {
        set nets [expr {[llength $low] ? [concat $low VSS $rest] : [concat VSS $rest]}]
    }

    set y [expr {$y + 1.0}]
    foreach net $nets {
        set tw [trackwidth $net]
        set y [expr {$y + $tw / 2.0}]
        set track($r,$net) [snap $y]
        set y [expr {$y + $tw / 2.0 + $pitch - 0.3}]
    }
    set channelnets($r) $nets
    set base($r) [snap [expr {$y + ($rowkind($r) eq "cap" ? 4.0 : 0.8)}]]
    set dx($r) [snap [expr {-$rowwidth($r) / 2.0}]]
    set y [expr {$base($r) + $rowheight($r)}]
    if {$tapnet($r) ne ""} {
        set tapy($r) [snap [expr {$y + 0.5}]]
        set y [expr {$y + 1.4}]
    }
    set y [expr {$y + 0.6}]
}
set top $y

# move the rows into place
for {set r 0} {$r < $nrows} {incr r} {
    foreach inst $rowinsts($r) {
        select cell $inst
        lassign [box values] bx1 by1
        move e [snap $dx($r)]
        move n [snap [expr {$base($r) - $r * 200.0}]]
    }
}
select clear

# Magic leaves nSD out of an rhigh's GDS, so tools/layout/resistors.py adds it here
set f [open rhigh.txt w]
for {set r 0} {$r < $nrows} {incr r} {
    foreach inst $rowinsts($r) {
        if {[string match rhigh_* [instance list celldef $inst]]} {
            select cell $inst
            puts $f [box values]
        }
    }
}
close $f
select clear

# gate straps
for {set r 0} {$r < $nrows} {incr r} {
    foreach s $rowstrap($r) {
        lassign $s a b c e
        rect metal1 [expr {$a + $dx($r)}] [expr {$b + $base($r)}] [expr {$c + $dx($r)}] [expr {$e + $base($r)}]
    }
}

# taps and wells
for {set r 0} {$r < $nrows} {incr r} {
    if {$tapnet($r) eq ""} continue
    set x1 [expr {$dx($r) - 0.2}]
    set x2 [expr {$dx($r) + $rowwidth($r) + 0.8}]
    set ty $tapy($r)
    if {$rowkind($r) ne "pmos"} {
        set diff psubdiff; set cont psubdiffcont
    } else {
        set diff nsubdiff; set cont nsubdiffcont
        rect nwell [expr {$x1 - 0.5}] [expr {$base($r) - 0.4}] [expr {$x2 + 0.5}] [expr {$ty + 0.9}]
    }
    rect $diff $x1 $ty $x2 [expr {$ty + 0.36}]
    rect $cont [expr {$x1 + 0.1}] [expr {$ty + 0.1}] [expr {$x2 - 0.1}] [expr {$ty + 0.26}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$ty + 0.1}] [expr {$x2 - 0.05}] [expr {$ty + 0.26}]
}

# terminals: via stacks down to Metal2 and a Metal2 line to the net's track
set reach {}
for {set r 0} {$r < $nrows} {incr r} {
    set xs {}
    foreach t $rowterm($r) {
        lassign $t net tx ty layer mx my cw cl
        set tx [snap [expr {$tx + $dx($r)}]]
        if {$ty eq "tap"} {
            set ty [expr {$tapy($r) + 0.18}]
        } else {
            set ty [snap [expr {$ty + $base($r)}]]
        }
        set ty0 $ty
        if {$layer == 1} {
            via 1 $tx $ty
        } elseif {$layer > 2} {
            # capacitor plates: tabs out of the plate's bottom edge, then a stack
            set mx [expr {$mx + $dx($r)}]
            set my [expr {$my + $base($r)}]
            set edge [expr {$my - $cl / 2.0 - 0.6}]
            set ty [snap [expr {$edge - 2.5}]]
            if {$layer == 5 && $net in $floating} {
                # no spine runs under a floating bottom plate or close to its edge
                lappend m4block [list [expr {$mx - $cw / 2.0 - 5.0}] [expr {$my - $cl / 2.0 - 5.0}] \
                    [expr {$mx + $cw / 2.0 + 5.0}] [expr {$my + $cl / 2.0 + 5.0}]]
            }
            if {$layer == 5} {
                rect metal5 [expr {$tx - 0.5}] [expr {$ty - 0.3}] [expr {$tx + 0.5}] [expr {$edge + 0.1}]
            } else {
                rect metal6 [expr {$mx - $cw / 2.0 + 0.2}] [expr {$my - $cl / 2.0 + 0.2}] \
                    [expr {$mx + $cw / 2.0 - 0.2}] [expr {$my + $cl / 2.0 - 0.2}]
                rect metal6 [expr {$tx - 0.9}] [expr {$edge - 1.9}] [expr {$tx + 0.9}] [expr {$my - $cl / 2.0 + 0.3}]
                rect metal5 [expr {$tx - 0.5}] [expr {$ty - 0.3}] [expr {$tx + 0.5}] [expr {$edge - 1.4}]
                rect via5 [expr {$tx - 0.31}] [expr {$edge - 1.6 - 0.62}] [expr {$tx + 0.31}] [expr {$edge - 1.6}]
                rect metal6 [expr {$tx - 0.82}] [expr {$edge - 2.6 - 0.32}] [expr {$tx + 0.82}] [expr {$edge - 1.6 + 0.32}]
            }
            via 4 $tx $ty
            via 3 $tx $ty
            via 2 $tx $ty
            rect metal3 [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$ty + 0.2}]
            rect metal4 [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$ty + 0.2}]
            lappend ::m4block [list [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$ty + 0.2}]]
        }
        lappend xs $tx
        set tr $track($r,$net)
        # Metal2 line, at least 0.75 um long for its area
        rect metal2 [expr {$tx - 0.1}] [expr {$tr - 0.15}] [expr {$tx + 0.1}] [expr {max($ty + 0.15, $tr + 0.6)}]
        via 2 $tx $tr
        dict lappend reach "$r,$net" $tx
    }
    set xs [lsort -real $xs]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        if {[lindex $xs $i] - [lindex $xs [expr {$i - 1}]] < 0.42} {
            error "row $r: Metal2 lines too close at x = [lindex $xs $i]"
        }
    }
}

# spines: one Metal4 line for every net in two or more channels, at the free place
# nearest to the middle of its terminals
if {![info exists m4block]} { set m4block {} }
proc free {x y1 y2 w} {
    foreach b $::m4block {
        lassign $b a1 b1 a2 b2
        if {$x + $w / 2.0 + 0.3 > $a1 && $x - $w / 2.0 - 0.3 < $a2 && $y2 + 0.3 > $b1 && $y1 - 0.3 < $b2} {
            return 0
        }
    }
    return 1
}
# a wall covers the floating tracks, or the whole channel over a floating row
proc wall {r} {
    set xs {}
    dict for {key at} $::reach {
        lassign [split $key ,] kr net
        if {$kr == $r && $net in $::floating} { lappend xs {*}$at }
    }
    if {$xs eq ""} {
        dict for {key at} $::reach {
            if {[lindex [split $key ,] 0] == $r} { lappend xs {*}$at }
        }
    }
    dict lappend ::reach "$r,VSS" [expr {[tcl::mathfunc::min {*}$xs] - 0.6}] [expr {[tcl::mathfunc::max {*}$xs] + 0.6}]
}
for {set r 0} {$r < $nrows} {incr r} {
    if {$walled($r)} { wall $r }
}
dict for {key xs} $reach {
    lassign [split $key ,] r net
    dict lappend chans $net $r
}
set spine {}
# VSS first, since its spine runs the whole height and walls the floating tracks
foreach net [concat VSS [lsearch -all -inline -not -exact [lsort [dict keys $chans]] VSS]] {
    set rs [dict get $chans $net]
    if {[llength $rs] < 2 && $net ni $ports} continue
    set xs {}
    set ys {}
    foreach r $rs {
        lappend xs {*}[dict get $reach "$r,$net"]
        lappend ys $track($r,$net)
    }
    set want [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $y1 + 0.6)}]
    set w [expr {$net in {VDD VSS} ? 2.0 : 0.3}]
    set room [expr {$net in $floating ? $w + 1.2 : $w}]
    set side [expr {$want < 0 ? -1 : 1}]

    # floating spines start from the terminal nearest the axis
    if {$net in $floating} {
        set want [lindex [lsort -real -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : 1}}}} $xs] 0]
    }

    # auxiliary spines outside every row that they pass, searched outwards
    set outward [expr {$net in $outboard}]
    if {$outward} {
        set edge 0.0
        for {set r [tcl::mathfunc::min {*}$rs]} {$r < [tcl::mathfunc::max {*}$rs]} {incr r} {
            set edge [expr {max($edge, abs($dx($r)), $dx($r) + $rowwidth($r))}]
        }
        set want [expr {$side * ($edge + 2.0)}]
    }

    for {set k 0} {$k < 4000} {incr k} {
        if {$outward} {
            set x [snap [expr {$want + $side * $k * 0.1}]]
        } else {
            set x [snap [expr {$want + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.1}]]
        }
        if {[free $x $y1 $y2 $room]} break
    }
    lappend m4block [list [expr {$x - $room / 2.0}] $y1 [expr {$x + $room / 2.0}] $y2]
    rect metal4 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
    foreach r $rs {
        via 3 $x $track($r,$net)
        dict lappend reach "$r,$net" $x
    }
    dict set spine $net [list $x $y1 $y2]
}

# walls over the floating tracks as they now reach their spines
for {set r 0} {$r < $nrows} {incr r} {
    if {$walled($r)} { wall $r }
}

# tracks
dict for {key xs} $reach {
    lassign [split $key ,] r net
    set tw [trackwidth $net]
    set tr $track($r,$net)
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    rect metal3 $x1 [expr {$tr - $tw / 2.0}] \
        [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 0.6)}] [expr {$tr + $tw / 2.0}]
}

# port labels on the spines
set index 1
foreach net $ports {
    if {![dict exists $spine $net]} { error "port $net has no terminal" }
    lassign [dict get $spine $net] x y1 y2
    set ym [snap [expr {($y1 + $y2) / 2.0}]]
    box values [snap [expr {$x - 0.1}]] $ym [snap [expr {$x + 0.1}]] [snap [expr {$ym + 0.2}]]
    label $net c metal4
    port make $index
    incr index
}

select top cell
puts "core size: [box values]"
writeall force
gds write rhs_opamp_core.gds
quit -noprompt
