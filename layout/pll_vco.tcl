set out build/layout
file mkdir $out
cd $out

# every coordinate below is in internal units of 5 nm
snap internal

proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
}

proc centred {layer x y width height} {
    set hw [expr {$width / 2}]
    set hh [expr {$height / 2}]
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x - $hw + $width}] [expr {$y - $hh + $height}]
}

# via stacks, each with its own metal pads
proc via1 {x y} {
    centred m1 $x $y 52 72
    centred m2 $x $y 52 72
    centred via1 $x $y 52 52
}

proc via2 {x y} {
    centred m2 $x $y 56 76
    centred m3 $x $y 76 66
    centred via2 $x $y 56 56
}

proc via3 {x y} {
    centred m3 $x $y 84 64
    centred m4 $x $y 66 66
    centred via3 $x $y 64 64
}

proc mcon {x y} {
    centred m1 $x $y 52 72
    centred mcon $x $y 34 34
}

# spacing and track sizes
set gap [um 1.5]
set gate_column [um 0.6]
set row_clearance [um 0.8]
set channel_clearance [um 1.5]
set track_space [um 0.35]

# ring node tracks
set ring_nodes {ring n2 n3}
set ring_space [um 1.0]
set spine_space [um 0.3]
set power_nets {vdd vss}
proc track_width {net} {
    if {$net in $::power_nets} {return [um 1.0]}
    return [um 0.35]
}

# element list
set rows {}
set equal_rows {}
proc row {{equal_ring_nodes 0}} {
    if {$equal_ring_nodes} {lappend ::equal_rows [llength $::rows]}
    lappend ::rows {}
}
proc add {element} {
    set index [expr {[llength $::rows] - 1}]
    set current [lindex $::rows $index]
    lappend current $element
    lset ::rows $index $current
}
proc mos {name model d g s b w l {nf 1} {m 1}} {
    add [list mos $name sky130_fd_pr__$model [list d $d g $g s $s b $b] [list w $w l $l nf $nf m $m topc 1 botc 0]]
}
proc cap {name top bottom w l} {
    add [list cap $name sky130_fd_pr__cap_mim_m3_1 [list top $top bottom $bottom] [list w $w l $l]]
}
proc res {name model a b w l {orientation 0}} {
    add [list res $name sky130_fd_pr__$model [list a $a b $b] [list w $w l $l] $orientation]
}
proc space {microns} {
    add [list space [um $microns]]
}

# capacitor banks, each below its stage
row
foreach k {1 2 3} node {ring n2 n3} {
    cap xs${k}_c0 s${k}k0 $node 2.15 2.15
    mos xs${k}_sw0 nfet_01v8 s${k}k0 sel0 vss vss 2 0.15
    cap xs${k}_c1 s${k}k1 $node 3.2 3.2
    mos xs${k}_sw1 nfet_01v8 s${k}k1 sel1 vss vss 4 0.15
    cap xs${k}_c2 s${k}k2 $node 4.7 4.7
    mos xs${k}_sw2 nfet_01v8 s${k}k2 sel2 vss vss 4 0.15 2
    space 2
}

# ring stages: the six inverter devices together in the middle, so that the ring nodes stay short,
# with the starving devices on either side
row 1
mos xs1_ps pfet_01v8_lvt s1p pbias vdd vdd 6 0.35 12
mos xs1_ns nfet_01v8_lvt s1n nbias vss vss 2.5 0.5 12
mos xs2_ps pfet_01v8_lvt s2p pbias vdd vdd 6 0.35 12
mos xs2_ns nfet_01v8_lvt s2n nbias vss vss 2.5 0.5 12
mos xpark_1 nfet_01v8 ring enb vss vss 1 0.15
foreach k {1 2 3} node {ring n2 n3} input {n3 ring n2} {
    mos xs${k}_n nfet_01v8 $node $input s${k}n vss 5 0.15 2
    mos xs${k}_p pfet_01v8 $node $input s${k}p vdd 5 0.15 5
}
mos xpark_2 pfet_01v8 n2 en vdd vdd 1 0.15
mos xpark_3 nfet_01v8 n3 enb vss vss 1 0.15
mos xs3_ns nfet_01v8_lvt s3n nbias vss vss 2.5 0.5 12
mos xs3_ps pfet_01v8_lvt s3p pbias vdd vdd 6 0.35 12

# starving bias and base copies
row
mos xnb_d nfet_01v8_lvt nbias nbias vss vss 5.7 1 4
mos xpb_sink nfet_01v8_lvt pbias nbias vss vss 3.94 1 5
mos xpb_d pfet_01v8_lvt pbias pbias vdd vdd 5.6 0.35 6
mos xoff_nb nfet_01v8 nbias enb vss vss 1 0.15
mos xoff_pb pfet_01v8 pbias en vdd vdd 1 0.15
mos xsw_en pfet_01v8_lvt nbias enb kc vdd 4 0.35 10 2
mos xca_base pfet_01v8_lvt kc ga vdd vdd 1.5 1.5 20 2
mos xcx_base pfet_01v8_lvt kc gxf vdd vdd 1 1 17 3

# range copies and range decode
row
mos xca_r1 pfet_01v8_lvt k1 ga vdd vdd 1.5 1.5 8 2
mos xcx_r1 pfet_01v8_lvt k1 gxf vdd vdd 1 1 10 2
mos xsw_r1 pfet_01v8 kc t1b k1 vdd 4 0.15 3
mos xca_r2 pfet_01v8_lvt k2 ga vdd vdd 1.5 1.5 12 2
mos xcx_r2 pfet_01v8_lvt k2 gxf vdd vdd 1 1 6 5
mos xsw_r2 pfet_01v8 kc t2b k2 vdd 4 0.15 3
mos xca_r3 pfet_01v8_lvt k3 ga vdd vdd 1.5 1.5 18 2
mos xcx_r3 pfet_01v8_lvt k3 gxf vdd vdd 1 1 9 5
mos xsw_r3 pfet_01v8 kc t3b k3 vdd 4 0.15 3
space 1
mos xrd1_pa pfet_01v8 t1b_m range0 vdd vdd 1 0.15
mos xrd1_pb pfet_01v8 t1b range1 t1b_m vdd 1 0.15
mos xrd1_na nfet_01v8 t1b range0 vss vss 0.5 0.15
mos xrd1_nb nfet_01v8 t1b range1 vss vss 0.5 0.15
mos xrd2_p pfet_01v8 t2b range1 vdd vdd 1 0.15
mos xrd2_n nfet_01v8 t2b range1 vss vss 0.5 0.15
mos xrd3_pa pfet_01v8 t3b range0 vdd vdd 1 0.15
mos xrd3_pb pfet_01v8 t3b range1 vdd vdd 1 0.15
mos xrd3_na nfet_01v8 t3b range0 t3b_m vss 1 0.15
mos xrd3_nb nfet_01v8 t3b_m range1 vss vss 1 0.15

# control share amplifier, its devices in the order of the nodes they share
row
mos xtb_sw pfet_01v8 tb_top enb vdd vdd 1 0.15
mos xtb_d nfet_01v8 tb tb vss vss 1 0.5 2
mos xoff_tb nfet_01v8 tb enb vss vss 0.5 0.15
mos xa_tail nfet_01v8 ta tb vss vss 1 0.5 8
space 1
mos xa_in nfet_03v3_nvt d_v vctrl ta vss 4 0.9
space 1
mos xa_dv pfet_01v8_lvt d_v d_v vdd vdd 2 0.35
mos xoff_dv pfet_01v8 d_v en vdd vdd 0.5 0.15
mos xa_cv pfet_01v8_lvt o_n d_v vdd vdd 4 0.35
mos xa_nd nfet_01v8_lvt o_n o_n vss vss 2 0.5
mos xoff_on nfet_01v8 o_n enb vss vss 0.5 0.15
mos xa_nm nfet_01v8_lvt ga o_n a_ns vss 2 0.5
mos xa_sn nfet_01v8 a_ns en vss vss 2 0.15
mos xa_sp pfet_01v8 a_ps enb vdd vdd 4 0.15
mos xa_cr pfet_01v8_lvt ga d_r a_ps vdd 4 0.35
mos xa_dr pfet_01v8_lvt d_r d_r vdd vdd 2 0.35
mos xoff_dr pfet_01v8 d_r en vdd vdd 0.5 0.15
space 1
mos xa_fb nfet_03v3_nvt d_r ra ta vss 4 0.9
space 1
mos xa_pass pfet_01v8_lvt ra ga vdd vdd 1.5 1.5 20 2

# The feedback resistors lie beside their pass devices, because 60 fF on ra from a route to the
# resistor row made the control amplifier ring (0.9% overshoot in frequency after a vctrl step at ss_hot).
res xa_r res_high_po_0p69 ra ra_b 0.69 26 90
mos xa_rsw nfet_01v8 ra_b en vss vss 4 0.15 2

# fixed share amplifier, references, decoders and enable
row
mos xx_tail nfet_01v8 tx tb vss vss 1 0.5 8
space 1
mos xx_in nfet_03v3_nvt gx vb tx vss 4 0.9
space 1
mos xx_lm pfet_01v8_lvt gx x_d x_ps vdd 4 1
mos xx_sp pfet_01v8 x_ps enb vdd vdd 2 0.15
mos xx_ld pfet_01v8_lvt x_d x_d vdd vdd 4 1
mos xoff_xd pfet_01v8 x_d en vdd vdd 0.5 0.15
space 1
mos xx_fb nfet_03v3_nvt x_d rx tx vss 4 0.9
space 1
mos xx_pass pfet_01v8_lvt rx gx vdd vdd 1 1 10 2
res xx_r res_high_po_0p69 rx rx_b 0.69 23 90
mos xx_rsw nfet_01v8 rx_b en vss vss 4.6 0.15 2
mos xvb_sw pfet_01v8 vb_top enb vdd vdd 2 1
mos xvb_swn nfet_01v8 vb_bot en vss vss 1 1
mos xen_n nfet_01v8 enb en vss vss 1 0.15
mos xen_p pfet_01v8 enb en vdd vdd 2 0.15
foreach bit {0 1 2} {
    mos xbd${bit}_n nfet_01v8 sel$bit band$bit vss vss 1 0.15
    mos xbd${bit}_p pfet_01v8 sel$bit band$bit vdd vdd 2 0.15
}

# resistors, the low-pass hold switch and the reference capacitors
row
res xtb_r res_xhigh_po_0p35 tb_top tb 0.35 40
res xvb_r1 res_high_po_0p35 vb_top vb_mid 0.35 70
res xvb_r2 res_high_po_0p35 vb_mid vb 0.35 70
res xvb_r3 res_high_po_0p35 vb vb_bot 0.35 70
res xx_rf res_xhigh_po_0p35 gx gx_hold 0.35 17.5
mos xx_hold pfet_01v8_lvt gx_hold enb gxf vdd 1 0.35
cap xvb_c vb vss 10 10
cap xx_cc gx vdd 8 8
cap xx_cf gxf vdd 22 22

# generated cells, one for each set of parameters
set made [dict create]
foreach elements $rows {
    foreach element $elements {
        lassign $element kind name generator nets parameters
        if {$kind eq "space"} {continue}
        set key "$generator $parameters"
        if {![dict exists $made $key]} {
            dict set made $key [magic::gencell_makecell sky130::$generator {*}$parameters]
        }
    }
}
cellname create pll_vco
load pll_vco
writeall force

# shapes of a generated cell, read back from its file
proc shapes {cell} {
    set handle [open $cell.mag]
    set layer ""
    set result [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {continue}
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend result $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $result
}

proc extent {geometry} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer boxes} $geometry {
        if {$layer eq "checkpaint"} {continue}
        foreach r $boxes {
            set x1 [expr {min($x1, [lindex $r 0])}]
            set y1 [expr {min($y1, [lindex $r 1])}]
            set x2 [expr {max($x2, [lindex $r 2])}]
            set y2 [expr {max($y2, [lindex $r 3])}]
        }
    }
    return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}

proc layers_like {geometry pattern {exclude ""}} {
    set boxes {}
    dict for {layer list} $geometry {
        if {[string match $pattern $layer] && ($exclude eq "" || ![string match $exclude $layer])} {
            lappend boxes {*}$list
        }
    }
    return $boxes
}

proc shifted {boxes dx dy} {
    set result {}
    foreach r $boxes {
        lassign $r x1 y1 x2 y2
        lappend result [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return $result
}

# terminals, each a metal2 stub {net x y} that rises from y

proc mos_terminals {nets geometry dx dy left} {
    set stubs {}

    # source and drain stripes, drain first from the left
    set stripes [shifted [layers_like $geometry *diffc *sub*] $dx $dy]
    set columns [lsort -integer -unique [lmap r $stripes {expr {([lindex $r 0] + [lindex $r 2]) / 2}}]]
    foreach r $stripes {
        lassign $r x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        set role [expr {[lsearch $columns $x] % 2 == 0 ? "d" : "s"}]
        set y [expr {$y2 + 12 - 36}]
        via1 $x $y
        lappend stubs [list [dict get $nets $role] $x $y]
    }

    # gate contacts joined along each row of contacts and brought out to the left
    set contacts [shifted [dict get $geometry polycont] $dx $dy]
    set levels [lsort -integer -unique [lmap r $contacts {expr {([lindex $r 1] + [lindex $r 3]) / 2}}]]
    set x_gate [expr {$left - $::gate_column}]
    foreach y $levels {
        set x_far $x_gate
        foreach r $contacts {
            if {([lindex $r 1] + [lindex $r 3]) / 2 == $y} {
                set x_far [expr {max($x_far, [lindex $r 2] + 14)}]
            }
        }
        rect m1 [expr {$x_gate - 26}] [expr {$y - 23}] $x_far [expr {$y + 23}]
        via1 $x_gate $y
        lappend stubs [list [dict get $nets g] $x_gate $y]
    }

    # body through the guard ring, on its right side near the top
    set ring [shifted [layers_like $geometry *subdiffcont] $dx $dy]
    set right [lindex [lsort -integer -decreasing -index 2 $ring] 0]
    lassign $right x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {$y2 - 36}]
    mcon $x $y
    via1 $x $y
    lappend stubs [list [dict get $nets b] $x $y]
    return $stubs
}

proc res_terminals {nets geometry dx dy width} {
    set stubs {}
    set ends [lsort -integer -index 1 [shifted [dict get $geometry xpolycontact] $dx $dy]]
    lassign [lindex $ends 1] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    via1 $x [expr {$y2 - 36}]
    lappend stubs [list [dict get $nets a] $x [expr {$y2 - 36}]]

    # the lower end is carried to the right so that its stub clears the upper one
    lassign [lindex $ends 0] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    set x_jog [expr {$x + [um [expr {$width / 2.0 + 0.45}]]}]
    rect m1 [expr {$x - 25}] [expr {$y - 26}] [expr {$x_jog + 26}] [expr {$y + 26}]
    via1 $x_jog $y
    lappend stubs [list [dict get $nets b] $x_jog $y]

    # substrate ring on the left side
    set ring [shifted [layers_like $geometry *subdiffcont] $dx $dy]
    set left [lindex [lsort -integer -index 0 $ring] 0]
    lassign $left x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    mcon $x [expr {$y2 - 36}]
    via1 $x [expr {$y2 - 36}]
    lappend stubs [list vss $x [expr {$y2 - 36}]]
    return $stubs
}

# a resistor turned on its side, both ends rising from their contacts
proc turned {geometry} {
    set result [dict create]
    dict for {layer boxes} $geometry {
        dict set result $layer [lmap r $boxes {
            lassign $r x1 y1 x2 y2
            list [expr {-$y2}] $x1 [expr {-$y1}] $x2
        }]
    }
    return $result
}

proc lying_res_terminals {nets geometry dx dy} {
    set stubs {}
    set ends [lsort -integer -index 0 [shifted [dict get $geometry xpolycontact] $dx $dy]]
    foreach r $ends net [list [dict get $nets b] [dict get $nets a]] {
        lassign $r x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {($y1 + $y2) / 2}]
        via1 $x $y
        lappend stubs [list $net $x $y]
    }

    # substrate ring at the middle of its upper side
    set ring [shifted [layers_like $geometry *subdiffcont] $dx $dy]
    set upper [lindex [lsort -integer -decreasing -index 3 $ring] 0]
    lassign $upper x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    mcon $x $y
    via1 $x $y
    lappend stubs [list vss $x $y]
    return $stubs
}

proc cap_terminals {nets geometry dx dy} {
    set stubs {}
    lassign [extent [dict create m3 [shifted [dict get $geometry metal3] $dx $dy]]] bx1 by1 bx2 by2
    lassign [lindex [shifted [dict get $geometry via3] $dx $dy] 0] vx1 vy1 vx2 vy2
    lassign [lindex [shifted [dict get $geometry mimcapcontact] $dx $dy] 0] tx1 ty1 tx2 ty2

    # bottom plate on a metal3 tab above the plate, clear of the capacitor
    set x [expr {($vx1 + $vx2) / 2}]
    rect m3 [expr {$x - 38}] [expr {$by2 - 10}] [expr {$x + 38}] [expr {$by2 + 100}]
    via2 $x [expr {$by2 + 60}]
    lappend stubs [list [dict get $nets bottom] $x [expr {$by2 + 60}]]

    # top plate up on metal4, down to an island of metal3 kept 1.34 um from the plate (capm.11)
    set capm_top [lindex [lsort -integer -decreasing [lmap r [dict get $geometry mimcap] {lindex $r 3}]] 0]
    set x [expr {($tx1 + $tx2) / 2}]
    set y [expr {$capm_top + $dy + 268 + 70}]
    rect m4 [expr {$x - 40}] [expr {$ty2 - 40}] [expr {$x + 40}] [expr {$y + 33}]
    centred m3 $x $y 110 110
    via3 $x $y
    via2 $x $y
    lappend stubs [list [dict get $nets top] $x $y]
    return [list $stubs [expr {$y + 55}]]
}

# rows, each followed by its channel
set y_row 0
set x_min 1e9
set x_max -1e9
set tracks [dict create]
set blocked {}
set instance_count 0
foreach elements $rows {
    set x $::gap
    set top $y_row
    set stubs {}
    foreach element $elements {
        lassign $element kind name generator nets parameters
        if {$kind eq "space"} {
            incr x $name
            continue
        }
        set cell [dict get $made "$generator $parameters"]
        set geometry [shapes $cell]
        lassign [extent $geometry] cx1 cy1 cx2 cy2
        if {$kind eq "mos"} {incr x $gate_column}

        # place the cell's lower left at (x, y_row)
        set orientation [expr {[llength $element] > 5 ? [lindex $element 5] : 0}]
        if {$orientation == 90} {
            set geometry [turned $geometry]
            lassign [extent $geometry] cx1 cy1 cx2 cy2
        }
        box values 0i 0i 0i 0i
        getcell $cell $orientation
        identify $name
        select cell $name
        move to ${x}i ${y_row}i
        select clear
        set dx [expr {$x - $cx1}]
        set dy [expr {$y_row - $cy1}]
        incr instance_count

        set element_top [expr {$cy2 + $dy}]
        switch $kind {
            mos {lappend stubs {*}[mos_terminals $nets $geometry $dx $dy $x]}
            res {
                if {$orientation == 90} {
                    lappend stubs {*}[lying_res_terminals $nets $geometry $dx $dy]
                } else {
                    lappend stubs {*}[res_terminals $nets $geometry $dx $dy [dict get $parameters w]]
                }
            }
            cap {
                lassign [cap_terminals $nets $geometry $dx $dy] more element_top
                lappend stubs {*}$more
                lappend blocked [list [expr {$cx1 + $dx - 60}] [expr {$cx2 + $dx + 60}] $y_row $element_top]
            }
        }
        set top [expr {max($top, $element_top, $cy2 + $dy)}]
        set x_min [expr {min($x_min, $x - $gate_column)}]
        set x [expr {$cx2 + $dx + $gap}]
        set x_max [expr {max($x_max, $x)}]
    }
    foreach stub $stubs {set top [expr {max($top, [lindex $stub 2] + 36)}]}

    # one track for each net of the row, ring nodes first, then in order of first use
    set order {}
    foreach net $ring_nodes {
        if {[lsearch -index 0 $stubs $net] >= 0} {lappend order $net}
    }
    foreach stub [lsort -integer -index 1 $stubs] {
        set net [lindex $stub 0]
        if {$net ni $order} {lappend order $net}
    }
    set channel [dict size $tracks]
    set y [expr {$top + $row_clearance}]
    set placed [dict create]
    foreach net $order {
        set width [track_width $net]
        set space [expr {$net in $ring_nodes ? $ring_space : $track_space}]
        set centre [expr {$y + $width / 2}]
        dict set placed $net [list $centre $width 1e9 -1e9]
        set y [expr {$y + $width + $space}]
    }

    # stubs up to their tracks
    set used {}
    foreach stub $stubs {
        lassign $stub net x y_from
        lassign [dict get $placed $net] centre width low high
        foreach other $used {
            lassign $other other_net other_x
            if {$other_net ne $net && abs($other_x - $x) < 80} {
                error "stubs of $net and $other_net collide at x = $x"
            }
        }
        lappend used [list $net $x]
        rect m2 [expr {$x - 26}] [expr {$y_from - 36}] [expr {$x + 26}] [expr {$centre + 38}]
        via2 $x $centre
        dict set placed $net [list $centre $width [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }

    # equal ring node tracks
    set low 1e9
    set high -1e9
    foreach net [expr {$channel in $equal_rows ? $ring_nodes : {}}] {
        if {[dict exists $placed $net]} {
            set low [expr {min($low, [lindex [dict get $placed $net] 2])}]
            set high [expr {max($high, [lindex [dict get $placed $net] 3])}]
        }
    }
    foreach net [expr {$channel in $equal_rows ? $ring_nodes : {}}] {
        if {[dict exists $placed $net]} {
            dict set placed $net [lreplace [dict get $placed $net] 2 3 $low $high]
        }
    }
    dict set tracks $channel $placed
    set y_row [expr {$y - $track_space + $channel_clearance}]
}

# one metal4 spine for each net that reaches more than one channel
set spans [dict create]
dict for {channel placed} $tracks {
    dict for {net track} $placed {
        dict lappend spans $net [list $channel {*}$track]
    }
}
set spines {}
dict for {net list} $spans {
    if {[llength $list] < 2} {continue}
    set low 1e9; set high -1e9; set xs {}
    foreach track $list {
        lassign $track channel centre width left right
        set low [expr {min($low, $centre - $width / 2)}]
        set high [expr {max($high, $centre + $width / 2)}]
        lappend xs $left $right
    }
    set width [track_width $net]
    if {$net eq "vss"} {
        set preferred [expr {$x_min - [um 2]}]
    } elseif {$net eq "vdd"} {
        set preferred [expr {$x_max + [um 2]}]
    } else {
        set xs [lsort -integer $xs]
        set preferred [lindex $xs [expr {[llength $xs] / 2}]]
    }

    # nearest free place, clear of other spines and of the capacitors' metal4
    for {set step 0} {$step < 4000} {incr step} {
        set x [expr {$preferred + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 10}]
        set free 1
        foreach spine $spines {
            lassign $spine other_x other_width other_low other_high
            if {$other_low < $high && $low < $other_high
                    && abs($other_x - $x) < ($width + $other_width) / 2 + $spine_space} {
                set free 0
                break
            }
        }
        foreach area $blocked {
            lassign $area bx1 bx2 by1 by2
            if {$by1 < $high && $low < $by2 && $x + $width / 2 > $bx1 && $x - $width / 2 < $bx2} {
                set free 0
                break
            }
        }
        if {$free} {break}
    }
    lappend spines [list $x $width $low $high $net]
    rect m4 [expr {$x - $width / 2}] $low [expr {$x + $width / 2}] $high
    foreach track $list {
        lassign $track channel centre
        dict set tracks $channel $net [lreplace [dict get $tracks $channel $net] 2 3 \
            [expr {min([lindex [dict get $tracks $channel $net] 2], $x)}] \
            [expr {max([lindex [dict get $tracks $channel $net] 3], $x)}]]
        if {$width > 100} {
            foreach offset {-60 60} {via3 $x [expr {$centre + $offset}]}
        } else {
            via3 $x $centre
        }
    }
}

# tracks
dict for {channel placed} $tracks {
    dict for {net track} $placed {
        lassign $track centre width left right
        set half [expr {$width / 2}]
        set middle [expr {($left + $right) / 2}]
        set left [expr {min($left, $middle - 100)}]
        set right [expr {max($right, $middle + 100)}]
        rect m3 [expr {$left - 45}] [expr {$centre - $half}] [expr {$right + 45}] [expr {$centre - $half + $width}]
    }
}

# ports on their first track
set index 0
foreach net {vctrl band0 band1 band2 range0 range1 en ring vdd vss} {
    incr index
    foreach channel [lsort -integer [dict keys $tracks]] {
        if {[dict exists $tracks $channel $net]} {
            lassign [dict get $tracks $channel $net] centre width left right
            box values [expr {$left - 30}]i [expr {$centre - 30}]i [expr {$left + 30}]i [expr {$centre + 30}]i
            label $net c metal3
            port make $index
            break
        }
    }
}

select top cell
puts "pll_vco: $instance_count devices, [dict size $tracks] channels, [llength $spines] spines, box [box values]"
writeall force
gds write pll_vco.gds
quit -noprompt
