# Magic Tcl layout generator shared by every meterflop cell.
# A cell script (cells/<cell>/<cell>_layout.tcl) calls these procedures:
#   mf::begin  cell nsites ?rows?       new cell, width in sites
#   mf::chain  row t0 w spec            diffusion chain; spec = {net gate net gate ... net}
#                                       gate = {net role} or - (diffusion, no gate)
#   mf::pad    G level ?ext?            gate contact in the channel (level lo|hi)
#   mf::access net t row y              li1 stub of a terminal extended to y, mcon there
#   mf::tie    t row                    terminal stub to its rail
#   mf::wire   layer w {x y x y ...}    manhattan path
#   mf::mcon/via1 x y                   contacts with their enclosures
#   mf::pin    name class use x1 y1 x2 y2 ?layer?
#   mf::finish                          rails, wells, implant hints, properties, save
#   mf::net    name pin...              a net to route: each pin a list of access options
#   mf::prefer name lower upper         double height: the met2 tracks it tries first
#   mf::half   lower|upper              double-height cells (rows 2): the half drawn next;
#                                       the upper half is the lower one mirrored, y' = 5.44 - y,
#                                       for every rect, chain, pad, tie, pin and router option
# Columns: terminal t at x = 0.23 + 0.46 t (on the li1 track grid),
# gate G between terminals G-1 and G at x = 0.46 G.
# The drawing follows rules of the sky130 Magic deck; DRC is checked, never assumed.

namespace eval mf {
    variable tpl
    variable dev
    variable edge
    variable cell
}
source [file join [file dirname [info script]] .. tech template.tcl]
array set mf::tpl [array get tpl]
array set mf::dev [array get dev]
array set mf::edge [array get edge]

proc mf::um {v} { return [format "%.3fum" $v] }
proc mf::x {t} { return [expr {0.23 + 0.46 * $t}] }
proc mf::gx {g} { return [expr {0.46 * $g}] }

proc mf::rect {layer x1 y1 x2 y2} {
    variable cell
    if {$cell(half) eq "upper"} {
        set y1 [expr {$cell(h) - $y1}]; set y2 [expr {$cell(h) - $y2}]
    }
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc mf::begin {name nsites {rows 1}} {
    variable cell
    variable tpl
    array unset cell
    set cell(name) $name
    set cell(w) [expr {$nsites * $tpl(site_w)}]
    set cell(rows) $rows
    set cell(h) [expr {$rows * $tpl(row_h)}]
    set cell(vtchains) {}
    set cell(pins) {}
    set cell(half) lower
    if {$rows != 1 && $rows != 2} { error "$name: rows must be 1 or 2" }
    # start from nothing: a stale .mag in the working folder would be loaded and painted over
    file delete -force $name.mag
    load $name -silent
}

# Double-height cells: the half drawn by the following calls.
proc mf::half {which} {
    variable cell
    if {$cell(rows) != 2} { error "$cell(name): mf::half needs a double-height cell (mf::begin <cell> <sites> 2)" }
    if {$which ni {lower upper}} { error "$cell(name): mf::half lower|upper, not $which" }
    set cell(half) $which
}
# key of a terminal, gate or pad column in the current half (single height: t,row)
proc mf::key {args} {
    variable cell
    set k [join $args ,]
    if {$cell(half) eq "upper"} { append k ,u }
    return $k
}

# Row geometry: y range of a diffusion of width w in row n or p.
proc mf::diff_y {row w} {
    variable tpl
    if {$row eq "n"} {
        set y1 $tpl(ndiff_bot); set y2 [expr {$y1 + $w}]
        if {$y2 > $tpl(ndiff_top_max) + 1e-6} { error "nfet W=$w exceeds the n row" }
    } else {
        set y2 $tpl(pdiff_top); set y1 [expr {$y2 - $w}]
        if {$y1 < $tpl(pdiff_bot_min) - 1e-6} { error "pfet W=$w exceeds the p row" }
    }
    return [list $y1 $y2]
}

# Licon positions (bottom edges) inside a terminal of a row: 0.17 cuts at 0.34 pitch,
# kept 0.25 um clear of the li1 rail so a signal stub does not touch it.
proc mf::licons {row y1 y2} {
    set out {}
    if {$row eq "n"} {
        set b [expr {max($y1 + 0.06, 0.335)}]
        while {$b + 0.17 <= $y2 - 0.06 + 1e-6} { lappend out $b; set b [expr {$b + 0.34}] }
    } else {
        set t [expr {min($y2 - 0.06, 2.385)}]
        while {$t - 0.17 >= $y1 + 0.06 - 1e-6} { lappend out [expr {$t - 0.17}]; set t [expr {$t - 0.34}] }
    }
    if {$out eq ""} { error "diffusion $y1..$y2 too narrow for a contact" }
    return [lsort -real $out]
}

proc mf::chain {row t0 w spec} {
    variable cell
    variable dev
    lassign [diff_y $row $w] y1 y2
    set nterm [expr {([llength $spec] + 1) / 2}]
    set t1 [expr {$t0 + $nterm - 1}]
    rect [expr {$row eq "n" ? "ndiff" : "pdiff"}] [expr {[x $t0] - 0.145}] $y1 [expr {[x $t1] + 0.145}] $y2
    set t $t0
    foreach {net gate} [concat $spec [list {}]] {
        set ls [licons $row $y1 $y2]
        foreach b $ls {
            rect [expr {$row eq "n" ? "ndc" : "pdc"}] [expr {[x $t] - 0.085}] $b [expr {[x $t] + 0.085}] [expr {$b + 0.17}]
        }
        set lo [expr {[lindex $ls 0] - 0.08}]
        set hi [expr {[lindex $ls end] + 0.25}]
        rect locali [expr {[x $t] - 0.085}] $lo [expr {[x $t] + 0.085}] $hi
        set cell(term,[key $t $row]) [list $net $lo $hi]
        lappend cell(terms,$net) [list $t $row]
        if {$gate ne "" && $gate ne "-"} {
            lassign $gate gnet role
            set g [expr {$t + 1}]
            set layer $dev($role,layer)
            set vt [expr {$layer eq "nfetlvt" ? "lvt" : ($layer eq "scpfethvt" ? "hvt" : "std")}]
            if {[info exists chainvt] && $chainvt ne $vt} {
                error "$cell(name): chain at t=$t0 mixes $chainvt and $vt devices: split it (one threshold per diffusion)"
            }
            set chainvt $vt
            set gxx [gx $g]
            rect poly [expr {$gxx - 0.075}] [expr {$y1 - 0.13}] [expr {$gxx + 0.075}] [expr {$y2 + 0.13}]
            if {[string match sc* $layer]} { tech unlock $layer }
            rect $layer [expr {$gxx - 0.075}] $y1 [expr {$gxx + 0.075}] $y2
            set cell(gate,[key $g $row]) [list $gnet $y1 $y2]
        }
        incr t
    }
    if {[info exists chainvt]} {
        lappend cell(vtchains) [list $row $chainvt [expr {[x $t0] - 0.145}] [expr {[x $t1] + 0.145}] $cell(half)]
    }
}

# Threshold implant hints of one row: full width when every device of the row has
# the threshold, else one rectangle per chain (0.18 past its diffusion), merged
# when closer than the 0.38 spacing rule and snapped to a cell edge within 0.38,
# so that neighbours' full-width implants never leave a gap below the rule.
proc mf::vt_hints {row vt y1 y2 {half lower}} {
    variable cell
    set w $cell(w)
    set spans {}; set others 0
    foreach c $cell(vtchains) {
        lassign $c r v x1 x2 hf
        if {$r ne $row || $hf ne $half} continue
        if {$v eq $vt} { lappend spans [list [expr {$x1 - 0.18}] [expr {$x2 + 0.18}]] } else { incr others }
    }
    if {$spans eq ""} { return "" }
    if {!$others} { set spans [list [list 0 $w]] }
    set merged {}
    foreach sp [lsort -real -index 0 $spans] {
        lassign $sp a b
        if {$a < 0.38} { set a 0 }
        if {$b > $w - 0.38} { set b $w }
        if {[llength $merged] && $a < [lindex $merged end 1] + 0.38} {
            lset merged end 1 [expr {max([lindex $merged end 1], $b)}]
        } else {
            lappend merged [list $a $b]
        }
    }
    set out {}
    foreach m $merged { lappend out [list [lindex $m 0] $y1 [lindex $m 1] $y2] }
    return $out
}

# An implant hint (property MASKHINTS_<layer>, rectangles {x1 y1 x2 y2} in um).
# Magic 8.3.629 saves a hint set by the property command as an empty line, which
# it skips on load: save_hints writes the values into the saved .mag.
proc mf::mask_hint {layer rects} {
    variable cell
    if {![llength $rects]} return
    set v {}
    foreach r $rects { foreach c $r { lappend v [um $c] } }
    property MASKHINTS_$layer [join $v]
    set cell(hints,$layer) $rects
}

# Write the cell's hints into its saved .mag, in the file's units (magscale n d:
# a unit is n/d lambda, 0.01 um), as Magic writes a hint it read from a file:
# the top rectangle first, then left to right.
proc mf::save_hints {file} {
    variable cell
    set h [open $file]; set t [read $h]; close $h
    if {![regexp -line {^magscale (\d+) (\d+)$} $t -> n d]} { error "save_hints: no magscale line in $file" }
    set unit [expr {0.01 * $n / $d}]
    if {![regexp -line {^string FIXED_BBOX 0 0 (\d+) \d+$} $t -> bx] || abs($bx * $unit - $cell(w)) > 1e-6} {
        error "save_hints: the FIXED_BBOX of $file is not $cell(w) um wide at $unit um a unit"
    }
    foreach key [array names cell hints,*] {
        set layer [lindex [split $key ,] 1]
        set v {}
        foreach r [lsort -real -decreasing -index 1 [lsort -real -index 0 $cell($key)]] {
            foreach c $r {
                set i [expr {round($c / $unit)}]
                if {abs($c / $unit - $i) > 1e-6} { error "save_hints: MASKHINTS_$layer $c um is off the $unit um grid of $file" }
                lappend v $i
            }
        }
        if {![regsub -line "^string MASKHINTS_$layer\$" $t "string MASKHINTS_$layer [join $v]" t]} {
            error "save_hints: Magic saved no MASKHINTS_$layer line in $file"
        }
    }
    if {[regexp -line {^string MASKHINTS_\w+$} $t line]} { error "save_hints: $file keeps an empty hint: $line" }
    set h [open $file w]; puts -nonewline $h $t; close $h
}

# Gate contact of column G at level lo|hi; ext L or R extends the li1 bar to the
# neighbouring terminal column so that a pin or an mcon sits on the x track.
proc mf::pad {g level {ext ""}} {
    variable cell
    variable tpl
    set y $tpl(y_$level)
    set gxx [gx $g]
    foreach row {n p} {
        if {![info exists cell(gate,[key $g $row])]} continue
        lassign $cell(gate,[key $g $row]) gnet y1 y2
        if {$row eq "n"} {
            rect poly [expr {$gxx - 0.075}] $y2 [expr {$gxx + 0.075}] $y
        } else {
            rect poly [expr {$gxx - 0.075}] $y [expr {$gxx + 0.075}] $y1
        }
    }
    rect poly [expr {$gxx - 0.135}] [expr {$y - 0.165}] [expr {$gxx + 0.135}] [expr {$y + 0.165}]
    rect pc [expr {$gxx - 0.085}] [expr {$y - 0.085}] [expr {$gxx + 0.085}] [expr {$y + 0.085}]
    set xl [expr {$gxx - 0.165}]; set xr [expr {$gxx + 0.165}]
    if {$ext eq "L"} { set xl [expr {$gxx - 0.315}] }
    if {$ext eq "R"} { set xr [expr {$gxx + 0.315}] }
    rect locali $xl [expr {$y - 0.085}] $xr [expr {$y + 0.085}]
}

# mcon with a met1 pad; orient h (pad long in x) or v.
proc mf::mcon {x y {orient h}} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$orient eq "h"} {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }
}

# via1 (Magic draws it with its 0.055 enclosure) with met1/met2 pads long in x.
proc mf::via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc mf::wire {layer w pts} {
    set h [expr {$w / 2.0}]
    foreach {xa ya} [lrange $pts 0 end-2] {xb yb} [lrange $pts 2 end] {
        if {$xb eq ""} break
        rect $layer [expr {min($xa,$xb) - $h}] [expr {min($ya,$yb) - $h}] \
                    [expr {max($xa,$xb) + $h}] [expr {max($ya,$yb) + $h}]
    }
}

# Extend the li1 stub of terminal t (row n|p) to cover y and put an mcon there.
proc mf::access {t row y {orient h}} {
    access_li $t $row $y
    mcon [x $t] $y $orient
}

proc mf::tie {t row} {
    variable cell
    lassign $cell(term,[key $t $row]) net lo hi
    set xx [x $t]
    if {$row eq "n"} {
        rect locali [expr {$xx - 0.085}] 0 [expr {$xx + 0.085}] $hi
    } else {
        rect locali [expr {$xx - 0.085}] $lo [expr {$xx + 0.085}] 2.72
    }
}

proc mf::pin {name class use x1 y1 x2 y2 {layer locali}} {
    variable cell
    if {$cell(half) eq "upper"} {
        lassign [list [expr {$cell(h) - $y2}] [expr {$cell(h) - $y1}]] y1 y2
    }
    lappend cell(pins) [list $name $class $use $x1 $y1 $x2 $y2 $layer]
}

proc mf::make_port {idx name class use x1 y1 x2 y2 layer} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make $idx
    port class $class
    port use $use
    if {$use eq "power" || $use eq "ground"} { port shape abutment }
    select clear
}

# Rails, wells, implant hints, boundary, ports and LEF properties; then save.
proc mf::finish {outdir} {
    variable cell
    variable tpl
    variable edge
    if {$cell(rows) == 2} { return [finish_dh $outdir] }
    set w $cell(w)
    set h $tpl(row_h)
    # met1 and li1 rails, an mcon on every x track
    rect metal1 0 [expr {-$tpl(rail_w)/2}] $w [expr {$tpl(rail_w)/2}]
    rect metal1 0 [expr {$h - $tpl(rail_w)/2}] $w [expr {$h + $tpl(rail_w)/2}]
    rect locali 0 -0.085 $w 0.085
    rect locali 0 [expr {$h - 0.085}] $w [expr {$h + 0.085}]
    for {set t 0} {[x $t] < $w} {incr t} {
        foreach y [list 0 $h] {
            rect viali [expr {[x $t] - 0.085}] [expr {$y - 0.085}] [expr {[x $t] + 0.085}] [expr {$y + 0.085}]
        }
    }
    # wells: nwell from the kit's edges; pwell marks the body of the nfets
    rect nwell [expr {-$edge(nwell,x_over)}] $edge(nwell,y_bot) [expr {$w + $edge(nwell,x_over)}] $edge(nwell,y_top)
    rect pwell 0 0 $w $edge(nwell,y_bot)
    # implant hints, full width as the kit's cells
    mask_hint NSDM [list [list 0 $edge(nsdm,y_bot) $w $edge(nsdm,y_top)]]
    mask_hint PSDM [list [list 0 $edge(psdm,y_bot) $w $edge(psdm,y_top)]]
    mask_hint LVTN [vt_hints n lvt $edge(lvtn,y_bot) $edge(lvtn,y_top)]
    mask_hint HVTP [vt_hints p hvt $edge(hvtp,y_bot) $edge(hvtp,y_top)]
    property FIXED_BBOX [format "0um 0um %.3fum %.3fum" $w $h]
    property LEFclass CORE
    property LEFsite $tpl(site)
    property LEFsymmetry "X Y"
    # ports in declaration order, then the supplies
    set idx 0
    foreach p $cell(pins) {
        incr idx
        make_port $idx {*}$p
    }
    # supplies in the order xschem gives them in the schematic's netlist
    make_port [incr idx] VPWR inout power 0 [expr {$h - 0.24}] $w [expr {$h + 0.24}] metal1
    make_port [incr idx] VPB inout power 0.1 [expr {$h - 0.2}] 0.2 [expr {$h - 0.1}] nwell
    make_port [incr idx] VGND inout ground 0 -0.24 $w 0.24 metal1
    make_port [incr idx] VNB inout ground 0.1 0.1 0.2 0.2 pwell
    select top cell
    cd $outdir
    save $cell(name)
    save_hints $outdir/$cell(name).mag
}

# ---------------------------------------------------------------------------
# Router: met1 verticals on terminal columns, met2 horizontals on y tracks.
# A net lists its pins; each pin offers access options {t y kind arg}:
#   mf::at_term t row        n stub at 0.51/0.85, p stub at 2.04/2.21
#   mf::at_pad  G level      gate contact, li1 bar extended to column G-1 or G
#   mf::at_li   t y          a point on li1 the cell script drew itself
# mf::route searches (depth first, fixed order: the result is reproducible)
# for one track per net and one option per pin with no spacing conflict.
# ---------------------------------------------------------------------------
# A plain (non-port) label on terminal t's li1 stub, so that an internal node
# keeps its name through extraction (benches probe it, e.g. a shadow latch's SH).
proc mf::probe {name t row} {
    variable cell
    set y [expr {$row eq "n" ? 0.51 : 2.21}]
    if {$cell(half) eq "upper"} { set y [expr {$cell(h) - $y}] }
    box values [um [x $t]] [um $y] [um [x $t]] [um $y]
    label $name c locali
    select clear
}

proc mf::at_term {t row} {
    if {$row eq "n"} { return [tag [list [list $t 0.51 term n] [list $t 0.85 term n]]] }
    return [tag [list [list $t 2.21 term p] [list $t 2.04 term p]]]
}
proc mf::at_pad {g level} {
    variable tpl
    set y $tpl(y_$level)
    # column G-1 lies left of gate G (bar extended left), column G right of it
    return [tag [list [list [expr {$g - 1}] $y pad [list $g $level L]] [list $g $y pad [list $g $level R]]]]
}
proc mf::at_li {t y} { return [tag [list [list $t $y li {}]]] }
# options made in the upper half of a double-height cell carry a fifth element, upper
proc mf::tag {opts} {
    variable cell
    if {$cell(half) ne "upper"} { return $opts }
    set out {}
    foreach o $opts { lappend out [concat $o upper] }
    return $out
}

proc mf::net {name args} {
    variable cell
    lappend cell(nets) $name
    set cell(net,$name) $args
}
# Double-height router: the met2 tracks a net tries first in each half (the others
# follow in the usual order).  A plan that a cell knows to fit keeps the depth-first
# search from backtracking through nets routed long before the one that is stuck.
proc mf::prefer {name lower upper} {
    variable cell
    set cell(prefer,$name) [dict create lower $lower upper $upper]
}

# interval lists: met1 per column, met2 per track; each entry {lo hi net}
proc mf::free {lst lo hi net gap} {
    foreach iv $lst {
        lassign $iv a b n
        if {$n eq $net} continue
        if {$lo < $b + $gap - 1e-9 && $a < $hi + $gap - 1e-9} { return 0 }
    }
    return 1
}

proc mf::route {} {
    variable cell
    variable tpl
    if {$cell(rows) == 2} { return [route_dh] }
    set cell(m1) [dict create]
    set cell(m2) [dict create]
    set cell(vias) [dict create]
    set cell(plan) {}
    set cell(deepest) 0
    if {![route_net 0]} {
        error "$cell(name): router found no conflict-free plan (stuck at net [lindex $cell(nets) $cell(deepest)])"
    }
    foreach step $cell(plan) { draw_step {*}$step }
}

proc mf::route_net {i} {
    variable cell
    variable tpl
    if {$i >= [llength $cell(nets)]} { return 1 }
    set name [lindex $cell(nets) $i]
    if {$i > $cell(deepest)} { set cell(deepest) $i }
    set pins $cell(net,$name)
    set cell(tracks) $tpl(tracks)
    foreach trk $tpl(tracks) {
        if {[choose $name $pins 0 $trk {} $i]} { return 1 }
    }
    return 0
}

# choose an option for pin k of the net (its met1 column checked at once), then
# test the met2 span and recurse to the next net
proc mf::choose {name pins k trk picked i} {
    variable cell
    if {$k < [llength $pins]} {
        foreach opt [lindex $pins $k] {
            lassign $opt t ya
            set lo [expr {min($ya, $trk) - 0.13}]
            set hi [expr {max($ya, $trk) + 0.13}]
            if {$lo < 0.38 - 1e-9 || $hi > 2.34 + 1e-9} continue
            set cur [expr {[dict exists $cell(m1) $t] ? [dict get $cell(m1) $t] : {}}]
            if {![free $cur $lo $hi $name 0.14]} continue
            if {[choose $name $pins [expr {$k + 1}] $trk [concat $picked [list $opt]] $i]} { return 1 }
        }
        return 0
    }
    set m1 $cell(m1); set m2 $cell(m2); set vias $cell(vias)
    set cols {}
    foreach opt $picked {
        lassign $opt t ya
        dict lappend percol $t $ya
        lappend cols $t
    }
    set cols [lsort -integer -unique $cols]
    set multi [expr {[llength $cols] > 1}]
    set add1 {}
    foreach t $cols {
        set ys [dict get $percol $t]
        if {$multi} { lappend ys $trk }
        lappend add1 $t [expr {[tcl::mathfunc::min {*}$ys] - 0.13}] [expr {[tcl::mathfunc::max {*}$ys] + 0.13}]
    }
    if {$multi} {
        set xlo [expr {[x [lindex $cols 0]] - 0.16}]
        set xhi [expr {[x [lindex $cols end]] + 0.16}]
        set cur [expr {[dict exists $m2 $trk] ? [dict get $m2 $trk] : {}}]
        if {![free $cur $xlo $xhi $name 0.14]} { return 0 }
        foreach t $cols {
            foreach adj [list [expr {$trk - 0.34}] [expr {$trk + 0.34}]] {
                set key [format "%d,%.2f" $t $adj]
                if {[dict exists $vias $key] && [dict get $vias $key] ne $name} { return 0 }
            }
        }
    } elseif {$trk != [lindex $cell(tracks) 0]} {
        return 0 ;# a one-column net uses no track: try it once only
    }
    foreach {t lo hi} $add1 { dict lappend m1 $t [list $lo $hi $name] }
    if {$multi} {
        dict lappend m2 $trk [list $xlo $xhi $name]
        foreach t $cols { dict set vias [format "%d,%.2f" $t $trk] $name }
    }
    set save [list $cell(m1) $cell(m2) $cell(vias) $cell(plan)]
    set cell(m1) $m1; set cell(m2) $m2; set cell(vias) $vias
    lappend cell(plan) [list $name $trk $picked $cols $multi]
    if {[route_net [expr {$i + 1}]]} { return 1 }
    lassign $save cell(m1) cell(m2) cell(vias) cell(plan)
    return 0
}

proc mf::draw_step {name trk picked cols multi} {
    variable cell
    foreach opt $picked {
        lassign $opt t ya kind arg
        switch $kind {
            term { access $t $arg $ya h }
            pad  { lassign $arg g level ext; pad $g $level $ext; mcon [x $t] $ya h
                   set cell(padcol,[key $g]) [list $t $level] }
            li   { mcon [x $t] $ya h }
        }
        dict lappend ys $t $ya
    }
    foreach t $cols {
        set l [dict get $ys $t]
        if {$multi} { lappend l $trk; via1 [x $t] $trk }
        # as wide as the via1 pads, so pads of one column leave no notch
        rect metal1 [expr {[x $t] - 0.16}] [expr {[tcl::mathfunc::min {*}$l] - 0.115}] \
                    [expr {[x $t] + 0.16}] [expr {[tcl::mathfunc::max {*}$l] + 0.115}]
    }
    if {$multi} { wire metal2 0.14 [list [x [lindex $cols 0]] $trk [x [lindex $cols end]] $trk] }
    lappend cell(routes) [list $name $trk $cols]
}

# Pin on a routed gate contact: the li1 bar from the gate to its column on the x
# track; a hi-level bar gets a li1 nub down to the 1.53 y track, so the pin
# shape always holds a grid point.  The label covers the whole bar (Magic then
# attaches it to li1, not to the contacts inside it).
proc mf::pin_pad {name class use g} {
    variable cell
    lassign $cell(padcol,[key $g]) t level
    set xx [x $t]
    set gxx [gx $g]
    set y [expr {$level eq "lo" ? 1.19 : 1.62}]
    set x1 [expr {min($xx, $gxx) - 0.085}]
    set x2 [expr {max($xx, $gxx) + 0.085}]
    set y1 [expr {$y - 0.085}]
    if {$level eq "hi"} {
        rect locali [expr {$xx - 0.085}] 1.445 [expr {$xx + 0.085}] 1.705
    }
    pin $name $class $use $x1 $y1 $x2 [expr {$y + 0.085}]
}

# Pin on a terminal stub, holding the grid point of its row (0.51 or 2.21);
# the label covers the whole stub.
proc mf::pin_term {name class use t row} {
    variable cell
    set xx [x $t]
    set y [expr {$row eq "n" ? 0.51 : 2.21}]
    access_li $t $row $y
    lassign $cell(term,[key $t $row]) net lo hi
    pin $name $class $use [expr {$xx - 0.085}] $lo [expr {$xx + 0.085}] $hi
}

proc mf::access_li {t row y} {
    variable cell
    lassign $cell(term,[key $t $row]) net lo hi
    set lo [expr {min($lo, $y - 0.085)}]
    set hi [expr {max($hi, $y + 0.085)}]
    set xx [x $t]
    rect locali [expr {$xx - 0.085}] $lo [expr {$xx + 0.085}] $hi
    set cell(term,[key $t $row]) [list $net $lo $hi]
}

# ---------------------------------------------------------------------------
# Double-height cells (mf::begin <cell> <sites> 2): two rows, the upper one the
# lower mirrored about y = 2.72 (VGND rails at 0 and 5.44, VPWR shared at 2.72).
# ---------------------------------------------------------------------------
proc mf::finish_dh {outdir} {
    variable cell
    variable tpl
    variable edge
    set w $cell(w)
    set h $cell(h)
    set m [expr {$h / 2.0}]
    set cell(half) lower
    foreach y [list 0 $m $h] {
        rect metal1 0 [expr {$y - $tpl(rail_w)/2}] $w [expr {$y + $tpl(rail_w)/2}]
        rect locali 0 [expr {$y - 0.085}] $w [expr {$y + 0.085}]
        for {set t 0} {[x $t] < $w} {incr t} {
            rect viali [expr {[x $t] - 0.085}] [expr {$y - 0.085}] [expr {[x $t] + 0.085}] [expr {$y + 0.085}]
        }
    }
    # one nwell over both p rows; pwell at both outer edges
    rect nwell [expr {-$edge(nwell,x_over)}] $edge(nwell,y_bot) [expr {$w + $edge(nwell,x_over)}] [expr {$h - $edge(nwell,y_bot)}]
    rect pwell 0 0 $w $edge(nwell,y_bot)
    rect pwell 0 [expr {$h - $edge(nwell,y_bot)}] $w $h
    mask_hint NSDM [list [list 0 $edge(nsdm,y_bot) $w $edge(nsdm,y_top)] [list 0 [expr {$h - $edge(nsdm,y_top)}] $w [expr {$h - $edge(nsdm,y_bot)}]]]
    # the two p implants overlap across the middle rail: one rectangle
    mask_hint PSDM [list [list 0 $edge(psdm,y_bot) $w [expr {$h - $edge(psdm,y_bot)}]]]
    foreach {layer row vt e} {LVTN n lvt lvtn HVTP p hvt hvtp} {
        mask_hint $layer [concat [vt_hints $row $vt $edge($e,y_bot) $edge($e,y_top) lower] [vt_hints $row $vt [expr {$h - $edge($e,y_top)}] [expr {$h - $edge($e,y_bot)}] upper]]
    }
    property FIXED_BBOX [format "0um 0um %.3fum %.3fum" $w $h]
    property LEFclass CORE
    property LEFsite $tpl(dh_site)
    property LEFsymmetry "X Y"
    set idx 0
    foreach p $cell(pins) {
        incr idx
        make_port $idx {*}$p
    }
    make_port [incr idx] VPWR inout power 0 [expr {$m - 0.24}] $w [expr {$m + 0.24}] metal1
    make_port [incr idx] VPB inout power 0.1 [expr {$m - 0.2}] 0.2 [expr {$m - 0.1}] nwell
    make_port [incr idx] VGND inout ground 0 -0.24 $w 0.24 metal1
    make_port $idx VGND inout ground 0 [expr {$h - 0.24}] $w [expr {$h + 0.24}] metal1
    make_port [incr idx] VNB inout ground 0.1 0.1 0.2 0.2 pwell
    make_port $idx VNB inout ground 0.1 [expr {$h - 0.2}] 0.2 [expr {$h - 0.1}] pwell
    select top cell
    cd $outdir
    save $cell(name)
    save_hints $outdir/$cell(name).mag
}

# Router of double-height cells.  Each half is routed as a single-height row
# (met1 columns, met2 horizontals on the 0.34 um tracks, in the half's own frame);
# a net with pins in both halves takes one track in each half and a met2
# vertical on a terminal column tv joining the two tracks across the middle
# rail.  The vertical is checked against every other net's met2 on the tracks
# it passes (and against other verticals between the halves).
proc mf::route_dh {} {
    variable cell
    set cell(m1) [dict create]
    set cell(m2) [dict create]
    set cell(vias) [dict create]
    set cell(plan) {}
    set cell(deepest) 0
    if {![route_net_dh 0]} {
        error "$cell(name): router found no conflict-free plan (stuck at net [lindex $cell(nets) $cell(deepest)])"
    }
    foreach step $cell(plan) { draw_step_dh {*}$step }
    set cell(half) lower
}

proc mf::hk {half args} { return [join [concat $args [expr {$half eq "upper" ? "u" : ""}]] ,] }
proc mf::ohalf {opt} { return [expr {[lindex $opt 4] eq "upper" ? "upper" : "lower"}] }

proc mf::route_net_dh {i} {
    variable cell
    variable tpl
    if {$i >= [llength $cell(nets)]} { return 1 }
    set name [lindex $cell(nets) $i]
    if {$i > $cell(deepest)} { set cell(deepest) $i }
    set halves {}
    foreach pin $cell(net,$name) { foreach o $pin { lappend halves [ohalf $o] } }
    set halves [lsort -unique $halves]
    set tl [expr {"lower" in $halves ? $tpl(tracks) : [lrange $tpl(tracks) 0 0]}]
    set tu [expr {"upper" in $halves ? $tpl(tracks) : [lrange $tpl(tracks) 0 0]}]
    if {[info exists cell(prefer,$name)]} {
        foreach hf {lower upper} v {tl tu} {
            set first [lmap t [dict get $cell(prefer,$name) $hf] { if {$t in [set $v]} { set t } else continue }]
            set $v [concat $first [lmap t [set $v] { if {$t in $first} continue; set t }]]
        }
    }
    foreach trkL $tl {
        foreach trkU $tu {
            if {[choose_dh $name $cell(net,$name) 0 [dict create lower $trkL upper $trkU] {} $i]} { return 1 }
        }
    }
    return 0
}

proc mf::choose_dh {name pins k trks picked i} {
    variable cell
    variable tpl
    if {$k < [llength $pins]} {
        foreach opt [lindex $pins $k] {
            lassign $opt t ya
            set hf [ohalf $opt]
            set trk [dict get $trks $hf]
            # a one-pin net takes no track: its column holds only the pin's pad
            if {[llength $pins] == 1} {
                if {[choose_dh $name $pins 1 $trks [list $opt] $i]} { return 1 }
                continue
            }
            set lo [expr {min($ya, $trk) - 0.13}]
            set hi [expr {max($ya, $trk) + 0.13}]
            if {$lo < 0.38 - 1e-9 || $hi > 2.34 + 1e-9} continue
            set key [hk $hf $t]
            set cur [expr {[dict exists $cell(m1) $key] ? [dict get $cell(m1) $key] : {}}]
            if {![free $cur $lo $hi $name 0.14]} continue
            if {[choose_dh $name $pins [expr {$k + 1}] $trks [concat $picked [list $opt]] $i]} { return 1 }
        }
        return 0
    }
    set percol [dict create]
    set cols [dict create lower {} upper {}]
    foreach opt $picked {
        lassign $opt t ya
        set hf [ohalf $opt]
        dict lappend percol [hk $hf $t] $ya
        dict lappend cols $hf $t
    }
    foreach hf {lower upper} { dict set cols $hf [lsort -integer -unique [dict get $cols $hf]] }
    set span [expr {[llength [dict get $cols lower]] && [llength [dict get $cols upper]]}]
    # the vertical may take any terminal column, the cell's empty edge columns included
    set tvs {{}}
    if {$span} {
        set tvs {}
        for {set t 0} {[x $t] < $cell(w)} {incr t} { lappend tvs $t }
    }
    foreach tv $tvs {
        if {[try_dh $name $trks $picked $percol $cols $span $tv $i]} { return 1 }
    }
    return 0
}

proc mf::try_dh {name trks picked percol cols span tv i} {
    variable cell
    variable tpl
    set m1 $cell(m1); set m2 $cell(m2); set vias $cell(vias)
    set steps {}
    foreach hf {lower upper} {
        set cs [dict get $cols $hf]
        if {$cs eq ""} continue
        set trk [dict get $trks $hf]
        set multi [expr {[llength $cs] > 1 || $span}]
        if {!$multi && $trk != [lindex $tpl(tracks) 0]} { return 0 }
        # a one-pin net is its pad alone, on li1: no met1
        if {[llength $picked] == 1} continue
        foreach t $cs {
            set ys [dict get $percol [hk $hf $t]]
            if {$multi} { lappend ys $trk }
            dict lappend m1 [hk $hf $t] [list [expr {[tcl::mathfunc::min {*}$ys] - 0.13}] [expr {[tcl::mathfunc::max {*}$ys] + 0.13}] $name]
        }
        if {$multi} {
            set ext [expr {$span ? [concat $cs $tv] : $cs}]
            set xlo [expr {[x [tcl::mathfunc::min {*}$ext]] - 0.16}]
            set xhi [expr {[x [tcl::mathfunc::max {*}$ext]] + 0.16}]
            set tk [hk $hf [format %.2f $trk]]
            set cur [expr {[dict exists $m2 $tk] ? [dict get $m2 $tk] : {}}]
            if {![free $cur $xlo $xhi $name 0.14]} { return 0 }
            foreach t $cs {
                foreach adj [list [expr {$trk - 0.34}] [expr {$trk + 0.34}]] {
                    set vk [hk $hf $t [format %.2f $adj]]
                    if {[dict exists $vias $vk] && [dict get $vias $vk] ne $name} { return 0 }
                }
            }
            dict lappend m2 $tk [list $xlo $xhi $name]
            foreach t $cs { dict set vias [hk $hf $t [format %.2f $trk]] $name }
        }
        if {[llength $picked] > 1} { lappend steps [list $hf $trk $cs $multi] }
    }
    if {$span} {
        # the vertical passes every track above the net's own in each half, and the middle
        set xv [x $tv]
        set keys {mid}
        foreach hf {lower upper} {
            foreach tr $tpl(tracks) {
                if {$tr > [dict get $trks $hf] + 1e-9} { lappend keys [hk $hf [format %.2f $tr]] }
            }
        }
        foreach tk $keys {
            set cur [expr {[dict exists $m2 $tk] ? [dict get $m2 $tk] : {}}]
            if {![free $cur [expr {$xv - 0.07}] [expr {$xv + 0.07}] $name 0.14]} { return 0 }
        }
        foreach tk $keys { dict lappend m2 $tk [list [expr {$xv - 0.07}] [expr {$xv + 0.07}] $name] }
    }
    set save [list $cell(m1) $cell(m2) $cell(vias) $cell(plan)]
    set cell(m1) $m1; set cell(m2) $m2; set cell(vias) $vias
    lappend cell(plan) [list $name $trks $picked $steps $span $tv]
    if {[route_net_dh [expr {$i + 1}]]} { return 1 }
    lassign $save cell(m1) cell(m2) cell(vias) cell(plan)
    return 0
}

proc mf::draw_step_dh {name trks picked steps span tv} {
    variable cell
    foreach opt $picked {
        lassign $opt t ya kind arg
        set cell(half) [ohalf $opt]
        switch $kind {
            term { access $t $arg $ya h }
            pad  { lassign $arg g level ext; pad $g $level $ext
                   if {[llength $picked] > 1} { mcon [x $t] $ya h }
                   set cell(padcol,[key $g]) [list $t $level] }
            li   { mcon [x $t] $ya h }
        }
        dict lappend ys [hk $cell(half) $t] $ya
    }
    foreach st $steps {
        lassign $st hf trk cs multi
        set cell(half) $hf
        foreach t $cs {
            set l [dict get $ys [hk $hf $t]]
            if {$multi} { lappend l $trk; via1 [x $t] $trk }
            rect metal1 [expr {[x $t] - 0.16}] [expr {[tcl::mathfunc::min {*}$l] - 0.115}] \
                        [expr {[x $t] + 0.16}] [expr {[tcl::mathfunc::max {*}$l] + 0.115}]
        }
        if {$multi} {
            set ext [expr {$span ? [concat $cs $tv] : $cs}]
            wire metal2 0.14 [list [x [tcl::mathfunc::min {*}$ext]] $trk [x [tcl::mathfunc::max {*}$ext]] $trk]
        }
    }
    if {$span} {
        set cell(half) lower
        set yl [dict get $trks lower]
        set yu [expr {$cell(h) - [dict get $trks upper]}]
        rect metal2 [expr {[x $tv] - 0.07}] [expr {$yl - 0.07}] [expr {[x $tv] + 0.07}] [expr {$yu + 0.07}]
    }
    lappend cell(routes) [list $name $trks $tv]
}
