# ------------------------------------------------------------------------------
# core.tcl  --  drawn core of the preamplifier and choppers
# ------------------------------------------------------------------------------

drc off
set out  build/layout/core_magic.gds
set X0   26.0
set TRUNK_NETS {vdda vss inp inn shield ch ch_n chb chb_n shield ap an cs da db
                pp pn xa xb mid vcmfb tc sa vbp vbpc vbnc vbn vocm outp outn}
set PAIRS      {{inp inn} {ap an} {pp pn} {outp outn}}
set PORTS {vdda vss inp inn outp outn vocm ch ch_n chb chb_n vbp vbpc vbnc vbn}

proc = {e} { uplevel 1 [list expr $e] }

# ------------------------------------------------------------------ drawing

proc rect {layer x1 y1 x2 y2} {
    box values [= {min($x1,$x2)}] [= {min($y1,$y2)}] [= {max($x1,$x2)}] [= {max($y1,$y2)}]
    paint $layer
}

# square via centred on a point; 'size' is the area both metals cover
proc via {type x y {size 0.3}} {
    set h [= {$size / 2.0}]
    rect $type [= {$x-$h}] [= {$y-$h}] [= {$x+$h}] [= {$y+$h}]
}

proc vwire {layer x y1 y2 {w 0.2}} {
    set h [= {$w / 2.0}]
    rect $layer [= {$x-$h}] $y1 [= {$x+$h}] $y2
}

proc hwire {layer y x1 x2 {w 0.3}} {
    set h [= {$w / 2.0}]
    rect $layer $x1 [= {$y-$h}] $x2 [= {$y+$h}]
}

# ------------------------------------------------------------------ devices

array set CELLS {}
array set DEV {}

proc cell_for {type args} {
    global CELLS
    set key [list $type {*}$args]
    if {![info exists CELLS($key)]} {
        set CELLS($key) [magic::gencell_makecell sg13g2::$type {*}$args]
        load core
        select top cell
        edit
    }
    return $CELLS($key)
}

# MOS with its Activ left edge at x0 and its source/drain-side Activ edge
# at ysd; flip 0 puts the gate contacts on top, flip 1 below. The pitch and
# offsets restate what sg13g2::mos_draw draws with topc 1 and botc 0, whose
# cell origin sits 0.095 um above the middle of the Activ.
proc mos {name type w l nf x0 ysd {flip 0}} {
    global DEV
    set cell [cell_for $type w $w l $l nf $nf guard 0 topc 1 botc 0 \
                  viagate 0 conn_gates 1]
    set pitch [= {$l + 0.38}]
    set half  [= {($nf*$pitch + 0.3) / 2.0}]
    set ly0   [= {-0.095 - $w/2.0}]
    set ox    [= {$x0 + $half}]
    if {$flip} {
        set oy [= {$ysd + $ly0}]
        set gate_edge [= {$ysd - $w}]
        set dir -1
    } else {
        set oy [= {$ysd - $ly0}]
        set gate_edge [= {$ysd + $w}]
        set dir 1
    }
    box position $ox $oy
    if {$flip} { getcell $cell v child 0 0 } else { getcell $cell child 0 0 }
    set DEV($name) [dict create x0 $x0 x1 [= {$x0 + 2*$half}] pitch $pitch \
        nf $nf sd $ysd gate $gate_edge dir $dir]
}

proc dget {name key} { global DEV; return [dict get $DEV($name) $key] }

proc strip_x {name k} { = {[dget $name x0] + 0.15 + $k*[dget $name pitch]} }
proc gate_x  {name k} { = {[strip_x $name $k] + [dget $name pitch]/2.0} }

# source/drain strip k down (or up) to the Metal3 bus at y
proc sd {name k y} {
    set x [strip_x $name $k]
    set inner [= {[dget $name sd] + 0.1*[dget $name dir]}]
    vwire metal2 $x $inner $y
    via via2 $x $y
}

# gate contact bar, through a stub at finger k, to the Metal3 bus at y
proc gate {name k y} {
    set x [gate_x $name $k]
    set e [dget $name gate]
    set d [dget $name dir]
    vwire metal1 $x [= {$e + 0.14*$d}] [= {$e + 0.75*$d}] 0.3
    via via1 $x [= {$e + 0.6*$d}]
    vwire metal2 $x [= {$e + 0.6*$d}] $y
    via via2 $x $y
}

# dummy gate taken round the row end at xside to the source bus at y
proc gate_round {name k xside y} {
    set x [gate_x $name $k]
    set e [dget $name gate]
    set d [dget $name dir]
    set yv [= {$e + 0.6*$d}]
    vwire metal1 $x [= {$e + 0.14*$d}] [= {$e + 0.75*$d}] 0.3
    via via1 $x $yv
    set sx [expr {$xside > $x ? 0.1 : -0.1}]
    set sy [expr {$yv > $y ? 0.1 : -0.1}]
    hwire metal2 $yv $x [= {$xside + $sx}] 0.2
    vwire metal2 $xside [= {$yv + $sy}] $y
    via via2 $xside $y
}

# even strips to the bus at even_y, odd strips to the bus at odd_y
proc strips {name even_y odd_y} {
    for {set k 0} {$k <= [dget $name nf]} {incr k} {
        sd $name $k [expr {$k % 2 ? $odd_y : $even_y}]
    }
}

# ------------------------------------------------------------------ buses and trunks

# Every row runs its buses on Metal3 to a channel of Metal4 trunks at the left
# edge, one trunk a net. A bus y is never shared by two nets, since the buses
# of a row also cross the rows to their left.
array set BUS {}

proc bus {net y x1 x2} {
    global BUS
    hwire metal3 $y $x1 $x2
    lappend BUS($net) [list $y $x1 $x2]
}

proc trunk_x {net} {
    global TRUNK_NETS
    = {1.0 + 0.8*[lsearch -exact $TRUNK_NETS $net]}
}

# Both nets of a pair get the same trunk length and start their Metal3 at the
# same x, so that the couplings of a to its neighbours equal those of b.
proc trunks {} {
    global BUS PORTS PAIRS TRUNK_NETS
    foreach net [array names BUS] {
        set ys [lsort -real [lmap b $BUS($net) {lindex $b 0}]]
        set span($net) [list [= {[lindex $ys 0] - 0.15}] [= {[lindex $ys end] + 0.6}] \
                            [= {[trunk_x $net] - 0.15}]]
    }
    foreach pair $PAIRS {
        lassign $span([lindex $pair 0]) bottom_a top_a start_a
        lassign $span([lindex $pair 1]) bottom_b top_b start_b
        set joint [list [= {min($bottom_a,$bottom_b)}] [= {max($top_a,$top_b)}] \
                       [= {min($start_a,$start_b)}]]
        foreach net $pair { set span($net) $joint }
    }

    set low  1e6
    set high -1e6
    foreach net [array names BUS] {
        set tx [trunk_x $net]
        lassign $span($net) bottom top start
        set low  [= {min($low, $bottom)}]
        set high [= {max($high, $top)}]
        foreach b $BUS($net) {
            lassign $b y x1 x2
            hwire metal3 $y $start $x1
            via via3 $tx $y
        }
        vwire metal4 $tx $bottom $top 0.3
        if {$net in $PORTS} {
            box values [= {$tx - 0.15}] [= {$top - 0.3}] [= {$tx + 0.15}] $top
            label $net c metal4
            port make
        }
    }

    # vss shields either side of the clock trunks, tied to every vss bus
    foreach index [lsearch -all -exact $TRUNK_NETS shield] {
        set sx [= {1.0 + 0.8*$index}]
        vwire metal4 $sx $low $high 0.3
        foreach b $BUS(vss) { via via3 $sx [lindex $b 0] }
    }
}

# ------------------------------------------------------------------ ties and wells

# substrate or well tie strip on Metal1, joined to the bus at y through
# Metal2 stubs at each x in xs
proc tie {kind x1 x2 yc ybus xs} {
    if {$kind eq "p"} { set diff psd ; set cont psc } else { set diff nsd ; set cont nsc }
    rect $diff $x1 [= {$yc - 0.3}] $x2 [= {$yc + 0.3}]
    rect metal1 [= {$x1 + 0.05}] [= {$yc - 0.25}] [= {$x2 - 0.05}] [= {$yc + 0.25}]
    rect $cont [= {$x1 + 0.1}] [= {$yc - 0.2}] [= {$x2 - 0.1}] [= {$yc + 0.2}]
    foreach x $xs {
        via via1 $x $yc
        vwire metal2 $x $yc $ybus
        via via2 $x $ybus
    }
}

proc well {x1 y1 x2 y2} { rect nwell $x1 $y1 $x2 $y2 }

load core
select top cell
edit

# ------------------------------------------------------------------ choppers

# NMOS row below, PMOS row above, the four phases on buses between them.
# Each switch sits between its two half-width dummies, gated on the other
# phase, and the right half of the row is the left half mirrored with a and
# b swapped. vss and vdda lie next to the phases, so that no signal bus sees
# a phase bus.
proc chopper {tag ina inb outa outb xb yb} {
    set switches [list \
        [list $ina $outa ch  ch_n] [list $ina $outb chb chb_n] \
        [list $inb $outa chb chb_n] [list $inb $outb ch  ch_n]]
    set xe [= {$xb + 2.0*12 + 1.0}]

    tie p [= {$xb - 2.0}] [= {$xe + 1.0}] [= {$yb + 0.5}] [= {$yb + 4.3}] \
        [list [= {$xb - 1.0}] $xe]
    set ybus [dict create]
    foreach net [list $outa $ina $inb $outb vss] j {0 1 2 3 4} {
        dict set ybus n$net [= {$yb + 1.5 + 0.7*$j}]
        bus $net [= {$yb + 1.5 + 0.7*$j}] [= {$xb - 1.5}] [= {$xe + 0.5}]
    }
    foreach net {ch ch_n chb chb_n} j {0 1 2 3} {
        dict set ybus g$net [= {$yb + 8.3 + 0.7*$j}]
        bus $net [= {$yb + 8.3 + 0.7*$j}] [= {$xb - 1.5}] [= {$xe + 0.5}]
    }
    foreach net [list vdda $outa $ina $inb $outb] j {0 1 2 3 4} {
        dict set ybus p$net [= {$yb + 14.9 + 0.7*$j}]
        bus $net [= {$yb + 14.9 + 0.7*$j}] [= {$xb - 1.5}] [= {$xe + 0.5}]
    }
    well [= {$xb - 1.5}] [= {$yb + 11.0}] [= {$xe + 1.5}] [= {$yb + 19.3}]
    tie n [= {$xb - 1.0}] [= {$xe + 1.0}] [= {$yb + 18.6}] [= {$yb + 14.9}] \
        [list [= {$xb - 0.5}] [= {$xe + 0.5}]]

    set i 0
    foreach sw $switches {
        lassign $sw in out on off
        set parts {in main out}
        set ends  [list $in $out]
        if {$i >= 6} {
            set parts {out main in}
            set ends  [list $out $in]
        }
        foreach part $parts {
            set xn [= {$xb + 2.0*$i}]
            set xp [= {$xn + 1.0}]
            set n  [incr i]
            if {$part eq "main"} {
                set wn 2.0 ; set wp 2.5 ; set gn $on ; set gp $off
                lassign $ends a b
            } else {
                set wn 1.0 ; set wp 1.25 ; set gn $off ; set gp $on
                set a [expr {$part eq "in" ? $in : $out}] ; set b $a
            }
            mos ${tag}n$n sg13_lv_nmos $wn 0.13 1 $xn [= {$yb + 5.1}]
            sd ${tag}n$n 0 [dict get $ybus n$a]
            sd ${tag}n$n 1 [dict get $ybus n$b]
            gate ${tag}n$n 0 [dict get $ybus g$gn]
            mos ${tag}p$n sg13_lv_pmos $wp 0.13 1 $xp [= {$yb + 14.1}] 1
            sd ${tag}p$n 0 [dict get $ybus p$a]
            sd ${tag}p$n 1 [dict get $ybus p$b]
            gate ${tag}p$n 0 [dict get $ybus g$gp]
        }
    }
    return [= {$yb + 20.0}]
}

# ------------------------------------------------------------------ band-limiting capacitors

# top plate (TopMetal1) tab to a TopVia1 island, bottom plate (Metal5) tab,
# each dropped on Metal4 to its bus below the row
proc mim {cx cy top bottom ybus} {
    set cell [cell_for cap_cmim w 17 l 17]
    box position $cx $cy
    getcell $cell child 0 0

    rect metal6 [= {$cx + 0.5}] [= {$cy - 8.3}] [= {$cx + 2.5}] [= {$cy - 14.0}]
    via via5 [= {$cx + 1.5}] [= {$cy - 13.0}] 1.0
    rect metal5 [= {$cx + 1.0}] [= {$cy - 13.5}] [= {$cx + 2.0}] [= {$cy - 15.2}]
    via via4 [= {$cx + 1.5}] [= {$cy - 14.8}]
    vwire metal4 [= {$cx + 1.5}] [= {$cy - 14.8}] [dict get $ybus $top] 0.3
    via via3 [= {$cx + 1.5}] [dict get $ybus $top]

    rect metal5 [= {$cx - 3.0}] [= {$cy - 9.1}] [= {$cx - 1.0}] [= {$cy - 11.5}]
    via via4 [= {$cx - 2.0}] [= {$cy - 11.1}]
    vwire metal4 [= {$cx - 2.0}] [= {$cy - 11.1}] [dict get $ybus $bottom] 0.3
    via via3 [= {$cx - 2.0}] [dict get $ybus $bottom]
}

proc capacitors {xc cy ybus} {
    mim [= {$xc - 33.0}] $cy pp vss $ybus
    mim [= {$xc - 11.0}] $cy pp mid $ybus
    mim [= {$xc + 11.0}] $cy pn mid $ybus
    mim [= {$xc + 33.0}] $cy pn vss $ybus
}

# ------------------------------------------------------------------ load resistors

# RL1 (A, pp to mid) and RL2 (B, pn to mid), 8 segments each in the order
# ABBA ABBA ABBA ABBA between dummy strips of bare GatPoly; adjacent segments
# of one resistor join on Metal1, the jumps over the other pair on Metal2
proc resistors {xc yb} {
    set cell [cell_for rhigh w 0.5 l 216 nx 1 bar 0 guard 0 vias 0]
    set xl [= {$xc - 108.24}]
    set xr [= {$xc + 108.24}]
    set x1 [= {$xc - 110.5}]
    set x2 [= {$xc + 110.5}]
    set ys {}
    for {set i -1} {$i <= 16} {incr i} {
        set y [= {$yb + 3.0 + 1.8*($i + 1)}]
        lappend ys $y
        if {$i < 0 || $i > 15} {
            rect poly [= {$xc - 108.43}] [= {$y - 0.25}] [= {$xc + 108.43}] [= {$y + 0.25}]
            continue
        }
        box position $xc $y
        getcell $cell 90 child 0 0
        foreach x [list $xl $xr] { rect metal1 [= {$x - 0.2}] [= {$y - 0.3}] [= {$x + 0.2}] [= {$y + 0.3}] }
    }
    set ytop [lindex $ys end]

    # substrate ties
    tie p $x1 $x2 [= {$yb + 0.5}] [= {$yb + 1.3}] [list [= {$x1 + 0.5}]]
    bus vss [= {$yb + 1.3}] [= {$x1 - 0.5}] [= {$x1 + 0.5}]
    tie p $x1 $x2 [= {$ytop + 1.8}] [= {$ytop + 2.6}] [list [= {$x1 + 0.5}]]
    bus vss [= {$ytop + 2.6}] [= {$x1 - 0.5}] [= {$x1 + 0.5}]

    # series joins
    set seg [lrange $ys 1 16]
    foreach {i j} {1 2 5 6 9 10 13 14} { vwire metal1 $xr [lindex $seg $i] [lindex $seg $j] 0.3 }
    foreach {i j} {3 4 7 8 11 12} { vwire metal1 $xl [lindex $seg $i] [lindex $seg $j] 0.3 }
    foreach {x i j} [list $xr 0 3 $xr 4 7 $xr 8 11 $xr 12 15 $xl 2 5 $xl 6 9 $xl 10 13] {
        via via1 $x [lindex $seg $i]
        via via1 $x [lindex $seg $j]
        vwire metal2 $x [lindex $seg $i] [lindex $seg $j] 0.3
    }

    # free ends
    foreach {net i} {pp 0 pn 1 mid 14 mid 15} {
        set y [lindex $seg $i]
        via via1 $xl $y
        rect metal2 [= {$xl - 0.25}] [= {$y - 0.25}] [= {$xl + 0.25}] [= {$y + 0.25}]
        via via2 $xl $y
        bus $net $y [= {$xl - 0.5}] $xl
    }
    return [= {$ytop + 3.3}]
}

# ------------------------------------------------------------------ NMOS sinks

# single fingers of 1u/40u in two rows, ABABA below (gates down) and BABAB
# above, sharing the source and drain buses between the rows. The upper row
# is set 1 um right, so that no drop of one row meets a drop of the other.
proc sinks {x0 yb} {
    set x2 [= {$x0 + 211.5}]
    foreach net {vss xa xb} j {0 1 2} {
        set ysd($net) [= {$yb + 4.5 + 0.7*$j}]
        bus $net $ysd($net) [= {$x0 - 2.0}] $x2
    }
    bus vbn [= {$yb + 1.5}] [= {$x0 - 2.0}] $x2
    bus vbn [= {$yb + 8.9}] [= {$x0 - 2.0}] $x2
    set drain [dict create A $ysd(xa) B $ysd(xb)]
    foreach row {1 2} pattern {{A B A B A} {B A B A B}} flip {1 0} shift {0.0 1.0} \
            ysd_row [list [= {$yb + 3.7}] [= {$yb + 6.7}]] \
            ygate [list [= {$yb + 1.5}] [= {$yb + 8.9}]] {
        set x [= {$x0 + $shift}]
        set i 0
        foreach u $pattern {
            set name ms$row$i
            mos $name sg13_lv_nmos 1 40 1 $x $ysd_row $flip
            strips $name $ysd(vss) [dict get $drain $u]
            gate $name 0 $ygate
            set x [= {$x + 41.68}]
            incr i
        }
    }
    set xe [dget ms24 x1]
    set xs [list [= {$x0 - 1.5}] [= {$xe + 1.5}]]
    tie p [= {$x0 - 2.0}] [= {$xe + 2.0}] [= {$yb + 0.5}] $ysd(vss) $xs
    tie p [= {$x0 - 2.0}] [= {$xe + 2.0}] [= {$yb + 9.9}] $ysd(vss) $xs
    return [= {$yb + 10.6}]
}

# ------------------------------------------------------------------ NMOS cascodes, steered sinks, CMFB loads

# the capacitors sit right of this row and of the PMOS row above, fed from
# its buses, which run on under them
proc nmos_row {x0 yb xcap} {
    foreach net {vss xa xb pp pn vcmfb sa mid} j {0 1 2 3 4 5 6 7} {
        set ys($net) [= {$yb + 1.5 + 0.7*$j}]
        set x2 [expr {$net in {vss pp pn mid} ? $xcap + 45.0 : $x0 + 80.0}]
        bus $net $ys($net) [= {$x0 - 2.0}] $x2
    }
    foreach net {vcmfb vbnc sa} j {0 1 2} {
        set yg($net) [= {$yb + 13.4 + 0.7*$j}]
        bus $net $yg($net) [= {$x0 - 2.0}] [= {$x0 + 80.0}]
    }
    set ysd [= {$yb + 7.2}]
    mos ms3 sg13_lv_nmos 0.5 10 2 $x0 $ysd
    mos mc3 sg13_lv_nmos 5 1 2 [= {$x0 + 22.06}] $ysd
    mos mc4 sg13_lv_nmos 5 1 2 [= {$x0 + 26.12}] $ysd
    mos ms4 sg13_lv_nmos 0.5 10 2 [= {$x0 + 30.18}] $ysd
    mos md  sg13_lv_nmos 0.5 10 1 [= {$x0 + 55.0}] $ysd
    mos mda sg13_lv_nmos 0.5 10 1 [= {$x0 + 67.0}] $ysd
    strips ms3 $ys(vss) $ys(xa)
    strips mc3 $ys(xa) $ys(pn)
    strips mc4 $ys(xb) $ys(pp)
    strips ms4 $ys(vss) $ys(xb)
    strips md  $ys(vss) $ys(vcmfb)
    strips mda $ys(vss) $ys(sa)
    foreach k {0 1} { gate ms3 $k $yg(vcmfb) ; gate ms4 $k $yg(vcmfb) }
    gate mc3 0 $yg(vbnc)
    gate mc4 1 $yg(vbnc)
    gate md 0 $yg(vcmfb)
    gate mda 0 $yg(sa)
    tie p [= {$x0 - 2.0}] [= {$x0 + 79.7}] [= {$yb + 0.5}] $ys(vss) \
        [list [= {$x0 - 1.0}] [= {$x0 + 79.0}]]
    capacitors $xcap [= {$yb + 22.0}] [array get ys]
    return [= {$yb + 15.5}]
}

# ------------------------------------------------------------------ PMOS cascodes and CMFB pair

# four wells: MC1 on da, MC2 on db, the CMFB pair on tc, its tail on vdda
proc pmos_row {x0 yb} {
    foreach net {vdda da db pn pp tc sa vcmfb} j {0 1 2 3 4 5 6 7} {
        set ys($net) [= {$yb + 1.8 + 0.7*$j}]
        bus $net $ys($net) [= {$x0 - 2.0}] [= {$x0 + 86.0}]
    }
    foreach net {vbpc mid vocm vbp} j {0 1 2 3} {
        set yg($net) [= {$yb + 13.7 + 0.7*$j}]
        bus $net $yg($net) [= {$x0 - 2.0}] [= {$x0 + 86.0}]
    }
    set ysd [= {$yb + 7.5}]
    mos mc1 sg13_lv_pmos 5 1 16 [= {$x0 + 2.0}] $ysd
    mos mc2 sg13_lv_pmos 5 1 16 [= {$x0 + 30.38}] $ysd
    mos ma  sg13_lv_pmos 5 1 1  [= {$x0 + 60.0}] $ysd
    mos mb  sg13_lv_pmos 5 1 1  [= {$x0 + 62.68}] $ysd
    mos mtc sg13_lv_pmos 5 2 4  [= {$x0 + 71.0}] $ysd
    strips mc1 $ys(da) $ys(pn)
    strips mc2 $ys(db) $ys(pp)
    strips ma  $ys(tc) $ys(sa)
    strips mb  $ys(tc) $ys(vcmfb)
    strips mtc $ys(vdda) $ys(tc)
    foreach k {3 12} { gate mc1 $k $yg(vbpc) ; gate mc2 $k $yg(vbpc) }
    gate ma 0 $yg(mid)
    gate mb 0 $yg(vocm)
    gate mtc 1 $yg(vbp)
    gate mtc 2 $yg(vbp)

    foreach {net first last} {da mc1 mc1 db mc2 mc2 tc ma mb vdda mtc mtc} {
        set wx1 [= {[dget $first x0] - 2.0}]
        set wx2 [= {[dget $last x1] + 2.0}]
        well $wx1 [= {$yb + 0.2}] $wx2 [= {$ysd + 5.8}]
        tie n [= {$wx1 + 0.5}] [= {$wx2 - 0.5}] [= {$yb + 0.8}] $ys($net) \
            [list [= {$wx1 + 1.0}] [= {$wx2 - 1.0}]]
    }
    return [= {$yb + 16.5}]
}

# ------------------------------------------------------------------ input pair and tail

# units of 12 fingers at 5 um; sources on even strips, one dummy finger
# at each row end tied to the source. The two pair rows reach the same gate
# buses from either side, so their gate stubs sit on different fingers.
proc unit_row {name x0 ysd flip pattern sources drains gates} {
    set x $x0
    mos ${name}l sg13_lv_pmos 5 2 1 $x $ysd $flip
    set x [= {$x + 3.68}]
    set i 0
    foreach u $pattern {
        mos $name$i sg13_lv_pmos 5 2 12 $x $ysd $flip
        strips $name$i $sources [dict get $drains $u]
        foreach k [expr {$flip ? {2 9} : {1 10}}] { gate $name$i $k [dict get $gates $u] }
        set x [= {$x + 29.86}]
        incr i
    }
    mos ${name}r sg13_lv_pmos 5 2 1 $x $ysd $flip
    strips ${name}l $sources $sources
    strips ${name}r $sources $sources
    gate_round ${name}l 0 [= {$x0 - 1.0}] $sources
    gate_round ${name}r 0 [= {$x + 3.68}] $sources
    return [= {$x + 2.68}]
}

proc input_pair {x0 yb} {
    foreach net {cs da db} j {0 1 2} {
        set y1($net) [= {$yb + 1.8 + 0.7*$j}]
        set y2($net) [= {$yb + 17.9 + 0.7*$j}]
        bus $net $y1($net) [= {$x0 - 2.0}] [= {$x0 + 131.0}]
        bus $net $y2($net) [= {$x0 - 2.0}] [= {$x0 + 131.0}]
    }
    bus ap [= {$yb + 10.2}] [= {$x0 - 2.0}] [= {$x0 + 131.0}]
    bus an [= {$yb + 10.9}] [= {$x0 - 2.0}] [= {$x0 + 131.0}]
    set gates [dict create A [= {$yb + 10.2}] B [= {$yb + 10.9}]]
    set xe [unit_row mi1 $x0 [= {$yb + 4.0}] 0 {A B B A} $y1(cs) \
                [dict create A $y1(da) B $y1(db)] $gates]
    unit_row mi2 $x0 [= {$yb + 17.1}] 1 {B A A B} $y2(cs) \
        [dict create A $y2(da) B $y2(db)] $gates
    well [= {$x0 - 2.5}] [= {$yb + 0.2}] [= {$xe + 2.5}] [= {$yb + 20.9}]
    set xs [list [= {$x0 - 1.0}] [= {$xe + 1.0}]]
    tie n [= {$x0 - 2.0}] [= {$xe + 2.0}] [= {$yb + 0.8}] $y1(cs) $xs
    tie n [= {$x0 - 2.0}] [= {$xe + 2.0}] [= {$yb + 20.3}] $y2(cs) $xs
    return [= {$yb + 21.5}]
}

proc tail {x0 yb} {
    bus vdda [= {$yb + 1.8}] [= {$x0 - 2.0}] [= {$x0 + 131.0}]
    bus cs   [= {$yb + 2.5}] [= {$x0 - 2.0}] [= {$x0 + 131.0}]
    bus vbp  [= {$yb + 9.5}] [= {$x0 - 2.0}] [= {$x0 + 131.0}]
    set xe [unit_row mt $x0 [= {$yb + 3.3}] 0 {A A A A} [= {$yb + 1.8}] \
                [dict create A [= {$yb + 2.5}]] [dict create A [= {$yb + 9.5}]]]
    well [= {$x0 - 2.5}] [= {$yb + 0.2}] [= {$xe + 2.5}] [= {$yb + 9.1}]
    tie n [= {$x0 - 2.0}] [= {$xe + 2.0}] [= {$yb + 0.8}] [= {$yb + 1.8}] \
        [list [= {$x0 - 1.0}] [= {$xe + 1.0}]]
    return [= {$yb + 10.3}]
}

# ------------------------------------------------------------------ floorplan

set xc [= {$X0 + 112.0}]
set y  0.0
set y  [chopper dem pp pn outp outn [= {$X0 + 3.0}] $y]
set y  [resistors $xc [= {$y + 1.0}]]
set y  [sinks [= {$X0 + 3.0}] [= {$y + 1.0}]]
set y  [nmos_row [= {$X0 + 3.0}] [= {$y + 1.0}] [= {$xc + 52.0}]]
set y  [pmos_row [= {$X0 + 3.0}] [= {$y + 2.0}]]
set y  [input_pair [= {$X0 + 3.0}] [= {$y + 2.5}]]
set y  [tail [= {$X0 + 3.0}] [= {$y + 2.5}]]
set y  [chopper mod inp inn ap an [= {$X0 + 3.0}] [= {$y + 2.5}]]
trunks

select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
