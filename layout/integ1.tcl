units microns
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out/cells
set grid 0.005

proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# a vertical wire of the given width, centred on x
proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# metal pads go down before the cut, since paint on a contact replaces it
proc via {cut lower upper x y {pad 0.3} {size 0.2}} {
    set p [expr {$pad / 2.0}]
    set s [expr {$size / 2.0}]
    rect $lower [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $upper [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $cut [expr {$x - $s}] [expr {$y - $s}] [expr {$x + $s}] [expr {$y + $s}]
}

# device geometry

set geometry [dict create]

proc cell_rects {cell} {
    global out geometry
    if {[dict exists $geometry $cell]} {
        return [dict get $geometry $cell]
    }
    set here [pwd]
    cd $out/cells
    load $cell
    save $cell
    cd $here
    set handle [open $out/cells/$cell.mag]
    set text [read $handle]
    close $handle
    set scale 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    set rects [dict create]
    set layer ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    dict set geometry $cell $rects
    return $rects
}

proc bounds {list} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $list {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# read the generated device back, so that the wiring follows the generator's own spacing
proc generate {name device params x y} {
    global top
    load $top
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$device $name {*}$params
    load $top
    select cell $name
    set placed [box values]
    set cell [instance list celldef $name]
    select clear
    if {[string match cap_* $device]} {
        return [list $placed {}]
    }
    set rects [cell_rects $cell]
    load $top
    return [list $placed $rects]
}

proc placed_offset {placed rects} {
    set inner [bounds [concat {*}[dict values [dict remove $rects checkpaint]]]]
    return [list [expr {[lindex $placed 0] - [lindex $inner 0]}] [expr {[lindex $placed 1] - [lindex $inner 1]}]]
}

set stubs {}

# up stubs run on Metal2 to the channel above, down stubs on Metal4 to the channel below
proc stub {net direction x y} {
    global stubs row
    lappend stubs [list $net $direction $row [snap $x] [snap $y]]
}

# down stubs leave a device through a via stack below it
proc drop {net x ytop ybottom} {
    vwire metal2 $x $ytop $ybottom 0.2
    via via2 metal2 metal3 $x $ybottom 0.4
    via via3 metal3 metal4 $x $ybottom 0.4
    stub $net down $x $ybottom
}

# MOS: even stripes on net a (the outer ones when nf is even), odd stripes on b
proc mos {name device w l nf a b g bulk x y} {
    set kind [expr {[string match *pmos $device] ? "p" : "n"}]
    # gate contacts at both ends, because thick oxide wants pSD round both
    set params [list w $w l $l nf $nf guard 1 topc 1 botc 1 conn_gates 1 \
        viasrc 50 viadrn 50 viagate 0 full_metal 1]
    lassign [generate $name $device $params $x $y] placed rects
    lassign [placed_offset $placed $rects] dx dy
    set contact [expr {$kind eq "p" ? "hvpdiffc" : "hvndiffc"}]
    set ringlayer [expr {$kind eq "p" ? "hvnsubdiffcont" : "hvpsubdiffcont"}]

    set stripes [dict create]
    foreach r [dict get $rects $contact] {
        lassign $r x1 y1 x2 y2
        set centre [format %.3f [expr {($x1 + $x2) / 2.0}]]
        dict lappend stripes $centre $y1 $y2
    }
    lassign [bounds [dict get $rects $ringlayer]] rx1 ry1 rx2 ry2
    set index 0
    foreach centre [lsort -real [dict keys $stripes]] {
        set ys [dict get $stripes $centre]
        set middle [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
        set net [expr {$index % 2 == 0 ? $a : $b}]
        vwire metal2 [expr {$centre + $dx}] [expr {$middle + $dy}] [expr {$ry2 + $dy + 0.5}] 0.2
        stub $net up [expr {$centre + $dx}] [expr {$ry2 + $dy + 0.5}]
        incr index
    }

    set gates {}
    foreach r [dict get $rects polycont] {
        lassign $r x1 y1 x2 y2
        lappend gates [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    set gate [lindex [lsort -real -index 1 $gates] 0]
    foreach candidate $gates {
        if {abs([lindex $candidate 1] - [lindex $gate 1]) < 0.01 && [lindex $candidate 0] < [lindex $gate 0]} {
            set gate $candidate
        }
    }
    lassign $gate gx gy
    set gx [expr {$gx + $dx}]
    set gy [expr {$gy + $dy}]
    rect metal1 [expr {$gx - 0.2}] [expr {$gy - 0.105}] [expr {$gx + 0.2}] [expr {$gy + 0.105}]
    rect metal2 [expr {$gx - 0.15}] [expr {$gy - 0.105}] [expr {$gx + 0.15}] [expr {$gy + 0.105}]
    rect via1 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.1}]
    drop $g $gx $gy [expr {$ry1 + $dy - 0.6}]

    # bulk tap just outside the left side of the ring
    set bx [expr {$rx1 + $dx - 0.3}]
    set by [expr {$ry2 + $dy - 0.5}]
    rect metal1 [expr {$bx - 0.15}] [expr {$by - 0.2}] [expr {$rx1 + $dx + 0.16}] [expr {$by + 0.2}]
    via via1 metal1 metal2 $bx $by
    vwire metal2 $bx $by [expr {$ry2 + $dy + 0.5}] 0.2
    stub $bulk up $bx [expr {$ry2 + $dy + 0.5}]
    return [expr {[lindex $placed 2] - [lindex $placed 0]}]
}

proc res {name l topnet bottomnet x y} {
    set params [list w 0.5 l $l guard 0 bar 0 full_metal 1]
    lassign [generate $name rppd $params $x $y] placed rects
    lassign [placed_offset $placed $rects] dx dy
    set ends [lsort -real -index 1 [dict get $rects polycont]]
    lassign [lindex $ends 0] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0 + $dx}]
    drop $bottomnet $cx [expr {($y1 + $y2) / 2.0 + $dy}] [expr {$y1 + $dy - 0.8}]
    lassign [lindex $ends end] x1 y1 x2 y2
    vwire metal2 $cx [expr {($y1 + $y2) / 2.0 + $dy}] [expr {$y2 + $dy + 0.8}] 0.2
    stub $topnet up $cx [expr {$y2 + $dy + 0.8}]
    return [expr {[lindex $placed 2] - [lindex $placed 0]}]
}

# lone MIM unit in a row
proc mim {name size topnet bottomnet x y} {
    lassign [generate $name cap_cmim [list w $size l $size] $x $y] placed rects
    lassign $placed x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set half [expr {$size / 2.0}]
    set plate [expr {$half + 0.6}]
    rect metal5 [expr {$cx - $plate}] [expr {$cy - $plate - 1.6}] [expr {$cx - $plate + 1.0}] [expr {$cy - $plate}]
    via via4 metal4 metal5 [expr {$cx - $plate + 0.5}] [expr {$cy - $plate - 1.1}] 0.4
    vwire metal4 [expr {$cx - $plate + 0.5}] [expr {$cy - $plate - 1.1}] [expr {$cy - $plate - 2.0}] 0.3
    stub $bottomnet down [expr {$cx - $plate + 0.5}] [expr {$cy - $plate - 2.0}]
    set island [expr {$cx + $plate + 2.5}]
    rect metal6 [expr {$cx + $half - 3.0}] [expr {$cy - 1.0}] [expr {$island + 1.0}] [expr {$cy + 1.0}]
    rect metal6 [expr {$island - 1.0}] [expr {$cy - 1.0}] [expr {$island + 1.0}] [expr {$cy - $plate - 2.0}]
    set vy [expr {$cy - $plate - 1.0}]
    rect metal5 [expr {$island - 0.8}] [expr {$vy - 0.8}] [expr {$island + 0.8}] [expr {$vy + 0.8}]
    rect via5 [expr {$island - 0.31}] [expr {$vy - 0.31}] [expr {$island + 0.31}] [expr {$vy + 0.31}]
    via via4 metal4 metal5 $island $vy 0.4
    vwire metal4 $island $vy [expr {$cy - $plate - 2.0}] 0.3
    stub $topnet down $island [expr {$cy - $plate - 2.0}]
    return [expr {$island + 1.0 - $x1}]
}

# both trim banks, columns interleaved p n n p
proc caparray {x y} {
    global trimunits
    set pitch 14.0
    set size 10.28
    set half [expr {$size / 2.0}]
    set plate [expr {$half + 0.6}]
    set rows 11
    set pattern {p n n p p n n p p n n p}
    set order {}
    foreach {net count} $trimunits {
        for {set i 0} {$i < $count} {incr i} {lappend order $net}
    }
    set bottom [expr {$y + 6.0}]
    set columnindex [dict create p 0 n 0]
    set column 0
    foreach bank $pattern {
        set k [dict get $columnindex $bank]
        dict incr columnindex $bank
        set cx [expr {$x + 8.0 + $column * $pitch}]
        set nets {}
        for {set r 0} {$r < $rows} {incr r} {
            set position [expr {$k % 2 == 0 ? $k * $rows + $r : $k * $rows + $rows - 1 - $r}]
            set unit [lindex $order $position]
            lappend nets [expr {$unit eq "out" ? ($bank eq "p" ? "outn" : "outp") : "plate${bank}$unit"}]
        }
        for {set r 0} {$r < $rows} {incr r} {
            set cy [expr {$bottom + $r * $pitch}]
            generate cap_${bank}_${column}_$r cap_cmim [list w $size l $size] $cx $cy
        }
        # the generator centres nothing, so find where the first unit landed
        select cell cap_${bank}_${column}_0
        lassign [box values] ux1 uy1 ux2 uy2
        select clear
        set ox [expr {($ux1 + $ux2) / 2.0 - $cx}]
        set oy [expr {($uy1 + $uy2) / 2.0 - $bottom}]
        set cx [expr {$cx + $ox}]
        set base [expr {$bottom + $oy}]

        set offsets {-4.6 -3.4 3.4 4.6}
        set group 0
        for {set r 0} {$r < $rows} {incr r} {
            set cy [expr {$base + $r * $pitch}]
            set net [lindex $nets $r]
            if {$r > 0 && [lindex $nets [expr {$r - 1}]] eq $net} {
                rect metal5 [expr {$cx - 2.0}] [expr {$cy - $pitch + $plate}] [expr {$cx + 2.0}] [expr {$cy - $plate}]
                continue
            }
            set tx [expr {$cx + [lindex $offsets $group]}]
            incr group
            rect metal5 [expr {$tx - 0.5}] [expr {$cy - $plate - 1.4}] [expr {$tx + 0.5}] [expr {$cy - $plate}]
            via via4 metal4 metal5 $tx [expr {$cy - $plate - 0.9}] 0.4
            vwire metal4 $tx [expr {$cy - $plate - 0.9}] [expr {$base - $pitch / 2.0 - 6.0}] 0.3
            stub $net down $tx [expr {$base - $pitch / 2.0 - 6.0}]
        }

        # top plates: p columns meet a bar above the array, n columns one below
        set ytop [expr {$base + ($rows - 1) * $pitch}]
        if {$bank eq "p"} {
            rect metal6 [expr {$cx - 2.0}] [expr {$base - 4.0}] [expr {$cx + 2.0}] [expr {$ytop + $half + 5.0}]
        } else {
            rect metal6 [expr {$cx - 2.0}] [expr {$base - $half - 5.0}] [expr {$cx + 2.0}] [expr {$ytop + 4.0}]
        }
        lappend centres $cx
        incr column
    }
    set left [expr {[lindex $centres 0] - 2.0}]
    set right [expr {[lindex $centres end] + 2.0}]
    set pbar [expr {$ytop + $half + 4.0}]
    set nbar [expr {$base - $half - 4.0}]
    rect metal6 $left [expr {$pbar - 1.0}] $right [expr {$pbar + 1.0}]
    rect metal6 $left [expr {$nbar - 1.0}] $right [expr {$nbar + 1.0}]

    # each bar drops through a column gap, mirrored about the middle gap
    foreach {net bar gap} [list sp $pbar 4 sn $nbar 6] {
        set gx [expr {([lindex $centres $gap] + [lindex $centres [expr {$gap + 1}]]) / 2.0}]
        rect metal6 [expr {$gx - 1.0}] [expr {$bar - 1.0}] [expr {$gx + 1.0}] [expr {$bar + 1.0}]
        rect metal5 [expr {$gx - 0.8}] [expr {$bar - 0.8}] [expr {$gx + 0.8}] [expr {$bar + 0.8}]
        rect via5 [expr {$gx - 0.31}] [expr {$bar - 0.31}] [expr {$gx + 0.31}] [expr {$bar + 0.31}]
        via via4 metal4 metal5 $gx $bar 0.4
        vwire metal4 $gx $bar [expr {$base - $pitch / 2.0 - 6.0}] 0.3
        stub $net down $gx [expr {$base - $pitch / 2.0 - 6.0}]
    }
    return [expr {[lindex $centres end] + 8.0 - $x}]
}

# netlist of the rows

set trimunits {0 1 1 2 2 4 3 8 4 16 out 35}
set ports {vdda vssa inp inn dacp dacn outp outn vcm vbp vbpc vbnc vbn trim0 trim1 trim2 trim3 trim4}

# series chains: segment k runs bottom to top when k is even, so neighbours join at alternate ends
proc chain {start prefix end count} {
    set segments {}
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {$k == 0 ? $start : "${prefix}_$k"}]
        set to [expr {$k == $count - 1 ? $end : "${prefix}_[expr {$k + 1}]"}]
        lappend segments [expr {$k % 2 == 0 ? [list $to $from] : [list $from $to]}]
    }
    return $segments
}

proc resistor_row {} {
    set chains [dict create \
        inp [chain inp rinp sp 8] inn [chain inn rinn sn 8] \
        dacp [chain dacp rdacp sn 8] dacn [chain dacn rdacn sp 8] \
        sensep [chain outp sensep cms 40] sensen [chain outn sensen cms 40]]
    set used [dict create]
    set items {}

    # sense strings split round the input and dac array, p n n p in each block
    set sense {}
    for {set i 0} {$i < 10} {incr i} {lappend sense sensep sensen sensen sensep}
    set indac {}
    for {set i 0} {$i < 4} {incr i} {lappend indac inp dacn dacp inn inn dacp dacn inp}
    set layout [concat dummy $sense dummy gap dummy $indac dummy gap dummy $sense dummy]
    set lengths [dict create inp 122.8 inn 122.8 dacp 122.8 dacn 122.8 sensep 123 sensen 123]
    set count 0
    foreach name $layout {
        if {$name eq "gap"} {
            lappend items {space 3.0}
            continue
        }
        incr count
        if {$name eq "dummy"} {
            lappend items [list res rdummy$count 123 vssa vssa]
            continue
        }
        set k [expr {[dict exists $used $name] ? [dict get $used $name] : 0}]
        dict set used $name [expr {$k + 1}]
        lassign [lindex [dict get $chains $name] $k] top bottom
        lappend items [list res r${name}$k [dict get $lengths $name] $top $bottom]
    }
    return $items
}

proc bank_nmos {bank} {
    set out [expr {$bank eq "p" ? "outn" : "outp"}]
    set sum [expr {$bank eq "p" ? "sp" : "sn"}]
    set widths {0.5 0.9 1.8 3.6 3.6}
    set fingers {2 2 2 2 4}
    set items {}
    for {set k 0} {$k < 5} {incr k} {
        lappend items [list mos xout${k}n_$bank sg13_hv_nmos [lindex $widths $k] 0.45 [lindex $fingers $k] \
            $out plate$bank$k trim$k vssa]
        lappend items [list mos xsum${k}_$bank sg13_hv_nmos 0.5 0.45 1 $sum plate$bank$k clear$k vssa]
    }
    return $items
}

proc bank_pmos {bank} {
    set out [expr {$bank eq "p" ? "outn" : "outp"}]
    set widths {1.3 2.6 5.2 3.465 4.16}
    set fingers {2 2 2 6 10}
    set items {}
    for {set k 0} {$k < 5} {incr k} {
        lappend items [list mos xout${k}p_$bank sg13_hv_pmos [lindex $widths $k] 0.4 [lindex $fingers $k] \
            $out plate$bank$k clear$k vdda]
    }
    return $items
}

proc rows {} {
    set n sg13_hv_nmos
    set p sg13_hv_pmos
    set rows {}
    lappend rows [resistor_row]
    lappend rows [list \
        [list mos xsink_pa $n 2 8 11 vssa foldp vbn vssa] [list mos xsink_na $n 2 8 11 vssa foldn vbn vssa]]
    lappend rows [list \
        [list mos xsink_nb $n 2 8 11 vssa foldn vbn vssa] [list mos xsink_pb $n 2 8 11 vssa foldp vbn vssa]]
    lappend rows [concat [bank_nmos p] \
        [list [list mos xclear0n $n 0.5 0.45 1 vssa clear0 trim0 vssa] \
              [list mos xclear1n $n 0.5 0.45 1 vssa clear1 trim1 vssa] \
              [list mos xncas_p $n 6 0.5 4 foldp outp vbnc vssa] \
              [list mos xcm_sense $n 10 1 2 cmtail cmx cms vssa] \
              [list mos xcm_tail $n 2 8 2 vssa cmtail vbn vssa] \
              [list mos xcm_ref $n 10 1 2 cmtail cmfb vcm vssa] \
              [list mos xncas_n $n 6 0.5 4 foldn outn vbnc vssa] \
              [list mos xclear2n $n 0.5 0.45 1 vssa clear2 trim2 vssa] \
              [list mos xclear3n $n 0.5 0.45 1 vssa clear3 trim3 vssa] \
              [list mos xclear4n $n 0.5 0.45 1 vssa clear4 trim4 vssa]] \
        [bank_nmos n]]
    lappend rows [list \
        [list mos xtail_a $p 8 2 19 vdda tail vbp vdda] \
        [list mos xdummy_1 $p 18 0.9 2 tail tail tail tail] \
        [list mos xin_pa $p 18 0.9 8 tail foldn sp tail] \
        [list mos xin_na $p 18 0.9 8 tail foldp sn tail] \
        [list mos xdummy_2 $p 18 0.9 2 tail tail tail tail] \
        [list mos xtail_b $p 8 2 19 vdda tail vbp vdda]]
    lappend rows [list \
        [list mos xpcas_p $p 10 0.5 2 topp outp vbpc vdda] \
        [list mos xsource_p $p 8 2 1 vdda topp vbp vdda] \
        [list mos xtrim_p $p 8 2 2 vdda topp cmfb vdda] \
        [list mos xcm_load $p 8 2 1 vdda cmx cmx vdda] \
        [list mos xdummy_3 $p 18 0.9 2 tail tail tail tail] \
        [list mos xin_nb $p 18 0.9 8 tail foldp sn tail] \
        [list mos xin_pb $p 18 0.9 8 tail foldn sp tail] \
        [list mos xdummy_4 $p 18 0.9 2 tail tail tail tail] \
        [list mos xcm_diode $p 8 2 1 vdda cmfb cmfb vdda] \
        [list mos xtrim_n $p 8 2 2 vdda topn cmfb vdda] \
        [list mos xsource_n $p 8 2 1 vdda topn vbp vdda] \
        [list mos xpcas_n $p 10 0.5 2 topn outn vbpc vdda]]
    set clears {}
    for {set k 0} {$k < 5} {incr k} {
        lappend clears [list mos xclear${k}p $p 1 0.4 1 vdda clear$k trim$k vdda]
    }
    lappend rows [concat [bank_pmos p] $clears [bank_pmos n]]
    lappend rows [list [list mim xbypass_p 10 outp cms] {space 4.0} [list mim xbypass_n 10 outn cms]]
    lappend rows [list [list caparray]]
    return $rows
}

# placement

proc place_rows {rowlist origins gap} {
    global stubs row extents widths
    set stubs {}
    set extents {}
    set widths {}
    set row 0
    foreach items $rowlist {
        lassign [lindex $origins $row] x y
        set start [llength $stubs]
        set first $x
        foreach item $items {
            if {[lindex $item 0] eq "space"} {
                set x [expr {$x + [lindex $item 1]}]
                continue
            }
            set width [{*}$item $x $y]
            set x [expr {$x + $width + $gap}]
        }
        lappend widths [expr {$x - $gap - $first}]
        # the row reaches from its lowest down stub to its highest up stub
        set low 1e9
        set high -1e9
        foreach s [lrange $stubs $start end] {
            lassign $s net direction r sx sy
            if {$direction eq "down"} {set low [expr {min($low, $sy)}]} else {set high [expr {max($high, $sy)}]}
        }
        if {$low > 1e8} {set low $y}
        if {$high < -1e8} {set high $y}
        lappend extents [list [expr {$low - $y}] [expr {$high - $y}]]
        incr row
    }
}

# track assignment, one Metal3 track per net and channel
# the wide pitch keeps the folding nodes' parallel tracks off OTA1's phase margin
set pitch 1.2
set margin 1.0

proc channel_nets {trunks} {
    global stubs
    set channels [dict create]
    foreach s $stubs {
        lassign $s net direction r x y
        set c [expr {$direction eq "up" ? $r + 1 : $r}]
        dict lappend channels $c [list $net $x]
    }
    set result [dict create]
    dict for {c list} $channels {
        set spans [dict create]
        foreach entry $list {
            lassign $entry net x
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] a b
                dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
        dict for {net span} $spans {
            if {[dict exists $trunks $net]} {
                dict set spans $net [list [dict get $trunks $net] [lindex $span 1]]
            }
        }
        set tracks {}
        set assigned [dict create]
        set reach -1e9
        foreach net [lsort [dict keys $spans]] {
            lappend order [list $net {*}[dict get $spans $net]]
        }
        set shielded {}
        foreach entry [lsort -real -index 1 $order] {
            lassign $entry net a b
            if {[string match plate* $net]} {
                if {[llength $shielded] == 0 || [lindex $shielded end] != [llength $tracks] - 1} {
                    lappend shielded [llength $tracks]
                    lappend tracks 1e9
                }
                dict set assigned $net [llength $tracks]
                lappend tracks 1e9
                lappend shielded [llength $tracks]
                lappend tracks 1e9
                set reach [expr {max($reach, $b)}]
                continue
            }
            set placed 0
            for {set t 0} {$t < [llength $tracks]} {incr t} {
                if {[lindex $tracks $t] + 1.0 < $a} {
                    lset tracks $t $b
                    dict set assigned $net $t
                    set placed 1
                    break
                }
            }
            if {!$placed} {
                dict set assigned $net [llength $tracks]
                lappend tracks $b
            }
        }
        unset order
        dict set result $c [list [llength $tracks] $assigned $spans $shielded $reach]
    }
    return $result
}

proc global_nets {} {
    global stubs ports
    set seen [dict create]
    foreach s $stubs {
        lassign $s net direction r
        set c [expr {$direction eq "up" ? $r + 1 : $r}]
        dict set seen $net $c 1
    }
    set nets {}
    dict for {net channels} $seen {
        if {[dict size $channels] > 1 || $net in $ports} {lappend nets $net}
    }
    return [lsort $nets]
}

# pass one: sizes and stubs in a scratch cell

set top integ1_scratch
cellname create $top
load $top
set rowlist [rows]
set origins {}
foreach items $rowlist {lappend origins [list 0 [expr {400.0 * [llength $origins]}]]}
place_rows $rowlist $origins 1.2
set globals [global_nets]
set trunkpitch 1.0
set trunks [dict create]
set index 0

# The switched plates' trunks and tracks stand between vssa shields. Unshielded, each plate
# coupled 20 to 40 fF to its neighbours, which made the bank's steps unequal.
set shields {}
set plate 0
foreach net [concat $globals {{}}] {
    if {$plate || [string match plate* $net]} {
        lappend shields [expr {0.8 + $index * $trunkpitch}]
        incr index
    }
    set plate [string match plate* $net]
    if {$net eq ""} break
    dict set trunks $net [expr {0.8 + $index * $trunkpitch}]
    incr index
}
set region [expr {0.8 + $index * $trunkpitch + 3.0}]
set firstwidths $widths
set span [tcl::mathfunc::max {*}$firstwidths]
set rowcount [llength $rowlist]

# pass two: the same rows centred, for the track count of each channel
set top integ1_centred
cellname create $top
load $top
set origins {}
for {set r 0} {$r < $rowcount} {incr r} {
    lappend origins [list [expr {$region + ($span - [lindex $firstwidths $r]) / 2.0}] [expr {400.0 * $r}]]
}
place_rows $rowlist $origins 1.2
set first [channel_nets $trunks]
set firstextents $extents

# pass three: the real cell
set top integ1
cellname create $top
load $top
set heights {}
for {set c 0} {$c <= $rowcount} {incr c} {
    set tracks [expr {[dict exists $first $c] ? [lindex [dict get $first $c] 0] : 0}]
    lappend heights [expr {2 * $margin + ($tracks + 4) * $pitch}]
}
set origins {}
set level [lindex $heights 0]
set channelbase [list 0.0]
for {set r 0} {$r < $rowcount} {incr r} {
    lassign [lindex $firstextents $r] low high
    set y [expr {$level - $low}]
    set x [expr {$region + ($span - [lindex $firstwidths $r]) / 2.0}]
    lappend origins [list $x $y]
    lappend channelbase [expr {$y + $high}]
    set level [expr {$y + $high + [lindex $heights [expr {$r + 1}]]}]
}
place_rows $rowlist $origins 1.2
set routing [channel_nets $trunks]

# wiring
set trackys [dict create]
dict for {c info} $routing {
    lassign $info count assigned spans shielded reach
    if {$count + 4 > ([lindex $heights $c] - 2 * $margin) / $pitch + 0.01} {
        error "channel $c needs $count tracks"
    }
    set base [expr {[lindex $channelbase $c] + $margin + 2 * $pitch}]
    dict for {net t} $assigned {
        set ty [expr {$base + $t * $pitch}]
        dict set trackys $c $net $ty
        lassign [dict get $spans $net] a b
        hwire metal3 $ty [expr {$a - 0.15}] [expr {$b + 0.15}] 0.3
        if {[dict exists $trunks $net]} {
            via via3 metal3 metal4 [dict get $trunks $net] $ty 0.3
            dict lappend trunkys $net $ty
        }
    }
    foreach t $shielded {
        set ty [expr {$base + $t * $pitch}]
        hwire metal3 $ty [expr {[lindex $shields 0] - 0.15}] [expr {$reach + 0.15}] 0.3
        foreach x $shields {via via3 metal3 metal4 $x $ty 0.3}
        lappend shieldys $ty
    }
}
foreach s $stubs {
    lassign $s net direction r x y
    set c [expr {$direction eq "up" ? $r + 1 : $r}]
    set ty [dict get $trackys $c $net]
    if {$direction eq "up"} {
        vwire metal2 $x $y [expr {$ty + 0.15}] 0.2
        via via2 metal2 metal3 $x $ty
    } else {
        vwire metal4 $x $y [expr {$ty - 0.15}] 0.3
        via via3 metal3 metal4 $x $ty
    }
}
dict for {net ys} $trunkys {
    set x [dict get $trunks $net]
    vwire metal4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] 0.4
}

# shield lines over the plates' whole reach, down to the nearest vssa track
set low [tcl::mathfunc::min {*}$shieldys]
set high [tcl::mathfunc::max {*}$shieldys]
set ties {}
dict for {c nets} $trackys {
    if {[dict exists $nets vssa] && [dict get $nets vssa] <= $high} {lappend ties [dict get $nets vssa]}
}
if {[llength $ties] == 0} {error "no vssa track below the plate shields"}
set low [expr {min($low, [tcl::mathfunc::max {*}$ties])}]
foreach x $shields {vwire metal4 $x [expr {$low - 0.2}] [expr {$high + 0.2}] 0.4}
foreach ty $ties {
    if {$ty < $low} continue
    hwire metal3 $ty [expr {[lindex $shields 0] - 0.15}] [dict get $trunks vssa] 0.3
    foreach x $shields {via via3 metal3 metal4 $x $ty 0.3}
}

# port labels on the trunks
set index 1
foreach net $ports {
    set x [dict get $trunks $net]
    set ys [dict get $trunkys $net]
    set y [tcl::mathfunc::min {*}$ys]
    box values [snap [expr {$x - 0.2}]] [snap [expr {$y - 0.2}]] [snap [expr {$x + 0.2}]] [snap [expr {$y + 0.2}]]
    label $net c metal4
    port make $index
    incr index
}

cellname delete integ1_scratch
cellname delete integ1_centred
select top cell
puts "integ1 bbox [box values]"
cd $out
save integ1
gds write integ1.gds
quit -noprompt
