# ----------------------------------------------------------------------------
# pa_core.tcl  Class-B core of both branches, ABBA columns
# ----------------------------------------------------------------------------

lassign [lrange $argv end-1 end] schematic output

# ----------------------------------------------------------------------------
# Unit sizes, in um
# ----------------------------------------------------------------------------

# Finger width, length and finger count of every unit of one model in the
# schematic's netlist, which must all agree.
proc unit_size {netlist model} {
    set handle [open $netlist]
    set lines  [split [read $handle] "\n"]
    close $handle

    set sizes {}
    foreach line $lines {
        if {[lindex [split $line] 5] ne $model} continue
        if {![regexp {\mw=([0-9.]+)u\M} $line -> width] ||
            ![regexp {\ml=([0-9.]+)u\M} $line -> length] ||
            ![regexp {\mng=([0-9]+)\M} $line -> fingers]} {
            error "no w, l or ng on: $line"
        }
        lappend sizes [list [expr {double($width) / $fingers}] $length $fingers]
    }
    if {[llength $sizes] == 0 || [llength [lsort -unique $sizes]] != 1} {
        error "$netlist has no single size of $model"
    }
    return [lindex $sizes 0]
}

# Units of one model on each gate net
proc unit_gates {netlist model} {
    set handle [open $netlist]
    set lines  [split [read $handle] "\n"]
    close $handle

    set gates {}
    foreach line $lines {
        if {[lindex [split $line] 5] eq $model} {
            dict incr gates [lindex [split $line] 2]
        }
    }
    return $gates
}

# Magic exits with 0 after a Tcl error, so a failed read exits by itself.
if {[catch {
    lassign [unit_size $schematic sg13_lv_nmos] lv_width lv_length lv_fingers
    lassign [unit_size $schematic sg13_hv_nmos] hv_width hv_length hv_fingers
} message]} {
    puts stderr "pa_core: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Floorplan, in um
# ----------------------------------------------------------------------------

# The kit's generator spaces fingers at the gate length plus 0.38 um, and
# its devices reach 0.37 um past the finger and 0.15 um past the end stripes.
set lv_step      [expr {$lv_length + 0.38}]
set hv_step      [expr {$hv_length + 0.38}]
set lv_span      [expr {$lv_fingers * $lv_step / 2}]
set hv_span      [expr {$hv_fingers * $hv_step / 2}]
set lv_half      [expr {$lv_width / 2 + 0.37}]
set hv_half      [expr {$hv_width / 2 + 0.37}]

set pitch        [expr {ceil((2 * $hv_span + 1.36) * 10 - 1e-6) / 10}]
set lv_y         0.0
set hv_y         [expr {$lv_half + $hv_half + 3.26}]

set lv_bar       [expr {$lv_width / 2 + 0.12}]
set hv_bar       [expr {$hv_width / 2 + 0.12}]
set lv_via       [expr {$lv_width / 2 - 0.3}]
set hv_via       [expr {$hv_width / 2 - 0.4}]
set lv_strap     [expr {$lv_width / 2 - 0.25}]
set hv_strap     [expr {$hv_width / 2 - 0.1}]

set drain_base   [expr {$hv_y + $hv_half + 1.13}]
set drain_rail   [list A [list $drain_base [expr {$drain_base + 4}]] \
                       B [list [expr {$drain_base + 5}] [expr {$drain_base + 9}]]]

# Gate rails from the devices down, A's mirrored by B's about a vss shield
# in the middle of the stack, so that each rail has its twin at the same
# distance from it and no rail of A runs beside one of B. Widths follow the
# group's gate load. The 1.2 um gaps hold a rail's coupling to its neighbour
# near 20 fF, which an off group picks up from an on one, and the stack sits
# 2 um lower than the vss rail alone needs, to keep that rail's fringe off
# the top gate rail.
set groups       {0 1 2 3 4}
set group_first  {0 0 1 1 2 2 3 4 4 8}
set rail_width   {0 0.8 1 0.8 2 0.8 3 1.2 4 2.0 shield 0.8}
set rail_gap     1.2
set gate_base    [expr {-$lv_half - 3.13}]
set gate_rail    {}
set top          $gate_base
foreach rail {A4 A3 A2 A1 A0 shield B0 B1 B2 B3 B4} {
    set bottom [expr {$top - [dict get $rail_width [string trimleft $rail AB]]}]
    dict set gate_rail $rail [list $bottom $top]
    set top    [expr {$bottom - $rail_gap}]
}
set gate_bottom  [expr {$top + $rail_gap}]

# Every group is common-centroid about the middle of the row: the left half
# runs from the largest group inwards and the right half mirrors it. The
# two 1-unit groups share the middle as A1 B1 B0 A0.
set half         {}
foreach {group pattern} {4 {A B B A A B B A} 3 {A B B A} 2 {A B}} {
    foreach branch $pattern {
        lappend half [list $branch $group]
    }
}
set order        [concat $half {{A 1} {B 1} {B 0} {A 0}} [lreverse $half]]
set columns      [expr {[llength $order] + 2}]
set row_end      [expr {($columns - 1) * $pitch}]

set drawn        {}
foreach entry $order {
    lassign $entry branch group
    dict incr drawn gate_[string tolower $branch]$group
}
if {[lsort -stride 2 $drawn] ne [lsort -stride 2 [unit_gates $schematic sg13_lv_nmos]]} {
    puts stderr "pa_core: the drawn groups are not those of $schematic"
    exit 1
}

set vss_rail     [list [expr {-$lv_strap}] -0.35]
set vcas_rail    [list [expr {$hv_y - $hv_bar - 1.18}] [expr {$hv_y - $hv_bar}]]

# The gate rails put the ring's lower side more than 20 um from the thin
# devices (LU.b), so a tap row runs under the top rail. The ring's lower
# side is its mirror under the bottom rail, so that both see the same vss.
set ring_width   1.2
set tap_row      [list [expr {-$lv_half - 0.5 - $ring_width}] [expr {-$lv_half - 0.5}]]
set ring_inner   [list [expr {-$hv_span - 4.68}] \
                       [expr {$gate_base + $gate_bottom - [lindex $tap_row 0]}]]

# stripe offsets, sources on the even stripes
foreach kind {lv hv} {
    set ${kind}_sources {}
    set ${kind}_drains  {}
    set span [set ${kind}_span]
    set step [set ${kind}_step]
    for {set i 0} {$i <= [set ${kind}_fingers]} {incr i} {
        lappend ${kind}_[expr {$i % 2 ? "drains" : "sources"}] [expr {$i * $step - $span}]
    }
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc stripe_vias {layer x0 offsets y1 y2} {
    foreach dx $offsets {
        rect $layer [expr {$x0 + $dx - 0.1}] $y1 [expr {$x0 + $dx + 0.1}] $y2
    }
}

proc place {cell name x y} {
    set x [snap $x]
    set y [snap $y]
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $name
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $index
}

# ----------------------------------------------------------------------------
# Unit devices
# ----------------------------------------------------------------------------

set lv_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos \
    w $lv_width l $lv_length nf $lv_fingers m 1 conn_gates 1 guard 0]

# The hv generator's full-height Metal2 stripes end 0.15 um from its gate
# bars (M2.b), so their vias are held to 90 % of the finger.
set hv_cell [magic::gencell_makecell sg13g2::sg13_hv_nmos \
    w $hv_width l $hv_length nf $hv_fingers m 1 conn_gates 1 guard 0 viasrc 90 viadrn 90]

cellname create pa_core
load pa_core
units microns

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

foreach branch {A B} {
    foreach group $groups {
        set next($branch$group) [dict get $group_first $group]
    }
}

for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch}]

    if {$column == 0 || $column == $columns - 1} {
        place $lv_cell XDL$column $x $lv_y
        place $hv_cell XDH$column $x $hv_y

        # dummy column, every terminal on vss
        rect metal3 [expr {$x - $hv_span - 0.13}] [expr {-$lv_bar - 0.25}] \
                    [expr {$x + $hv_span + 0.13}] [expr {$hv_y + $hv_half}]
        stripe_vias via2 $x [concat $lv_sources $lv_drains] [expr {-$lv_via}] $lv_via
        stripe_vias via2 $x [concat $hv_sources $hv_drains] [expr {$hv_y - $hv_via}] [expr {$hv_y + $hv_via}]
        foreach side {-1 1} {
            rect via2 [expr {$x - $lv_span + 0.22}] [expr {$side * ($lv_bar + 0.1) - 0.1}] \
                      [expr {$x + $lv_span - 0.22}] [expr {$side * ($lv_bar + 0.1) + 0.1}]
            rect via2 [expr {$x - $hv_span + 0.82}] [expr {$hv_y + $side * ($hv_bar + 0.1) - 0.1}] \
                      [expr {$x + $hv_span - 0.82}] [expr {$hv_y + $side * ($hv_bar + 0.1) + 0.1}]
        }
        continue
    }

    lassign [lindex $order [expr {$column - 1}]] branch group
    set unit   $next($branch$group)
    incr next($branch$group)
    set lower  [string tolower $branch]

    place $lv_cell XL$branch$unit $x $lv_y
    place $hv_cell XH$branch$unit $x $hv_y

    # thin device sources onto the vss rail
    stripe_vias via2 $x $lv_sources [expr {-$lv_via}] -0.4

    # mid node, thin drains up to cascode sources
    rect metal3 [expr {$x - $lv_span - 0.18}] 0.35 [expr {$x + $lv_span + 0.18}] $lv_strap
    stripe_vias via2 $x $lv_drains 0.4 $lv_via
    rect metal3 [expr {$x - 0.4}] $lv_strap [expr {$x + 0.4}] [expr {$hv_y - $hv_strap}]
    rect metal3 [expr {$x - $hv_span - 0.13}] [expr {$hv_y - $hv_strap}] [expr {$x + $hv_span + 0.13}] [expr {$hv_y - 0.35}]
    stripe_vias via2 $x $hv_sources [expr {$hv_y - $hv_via}] [expr {$hv_y - 0.4}]
    box values [snap [expr {$x - 0.4}]] [snap [expr {$lv_half + 0.6}]] [snap [expr {$x + 0.4}]] [snap [expr {$lv_half + 1.1}]]
    label mid_$lower$unit FreeSans 0.3 0 0 0 c metal3

    # cascode drains, stub across both drain rails
    rect metal3 [expr {$x - $hv_span - 0.13}] [expr {$hv_y + 0.35}] [expr {$x + $hv_span + 0.13}] [expr {$hv_y + $hv_strap}]
    stripe_vias via2 $x $hv_drains [expr {$hv_y + 0.4}] [expr {$hv_y + $hv_via}]
    rect metal4 [expr {$x - 1.5}] [expr {$hv_y + 0.35}] [expr {$x + 1.5}] [lindex [dict get $drain_rail B] 1]
    rect via3 [expr {$x - 1.4}] [expr {$hv_y + 0.45}] [expr {$x + 1.4}] [expr {$hv_y + $hv_strap - 0.1}]
    lassign [dict get $drain_rail $branch] y1 y2
    rect via4 [expr {$x - 1.4}] [expr {$y1 + 0.1}] [expr {$x + 1.4}] [expr {$y2 - 0.1}]

    # thin gate, stub across every gate rail
    rect via2 [expr {$x - $lv_span + 0.22}] [expr {-$lv_bar - 0.2}] [expr {$x + $lv_span - 0.22}] [expr {-$lv_bar}]
    rect metal3 [expr {$x - $lv_span + 0.17}] [expr {-$lv_bar - 0.245}] [expr {$x + $lv_span - 0.17}] [expr {-$lv_bar + 0.02}]
    rect metal3 [expr {$x - 0.5}] $gate_bottom [expr {$x + 0.5}] [expr {-$lv_bar + 0.02}]
    lassign [dict get $gate_rail $branch$group] y1 y2
    rect via3 [expr {$x - 0.4}] [expr {$y1 + 0.1}] [expr {$x + 0.4}] [expr {$y2 - 0.1}]
}

# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------

set left  [expr {-$hv_span - 0.68}]
set right [expr {$row_end - $left}]

foreach branch {A B} {
    lassign [dict get $drain_rail $branch] y1 y2
    rect metal5 $left $y1 $right $y2
    foreach group $groups {
        lassign [dict get $gate_rail $branch$group] y1 y2
        rect metal4 $left $y1 $right $y2
    }
}

# vcas joins the cascode gate bars of the active columns only
lassign $vcas_rail y1 y2
rect metal2 [expr {$pitch - $hv_span}] $y1 [expr {$row_end - $pitch + $hv_span}] $y2

# vss on metal3 and metal4 through the thin row
lassign $vss_rail y1 y2
rect metal3 [expr {[lindex $ring_inner 0] + 0.2}] $y1 [expr {$row_end - [lindex $ring_inner 0] - 0.2}] $y2
rect metal4 [expr {[lindex $ring_inner 0] + 0.2}] $y1 [expr {$row_end - [lindex $ring_inner 0] - 0.2}] $y2
for {set column 0} {$column < $columns - 1} {incr column} {
    set x [expr {($column + 0.5) * $pitch}]
    rect via3 [expr {$x - $pitch / 4}] [expr {$y1 + 0.1}] [expr {$x + $pitch / 4}] [expr {$y2 - 0.1}]
}

# ----------------------------------------------------------------------------
# Substrate guard ring
# ----------------------------------------------------------------------------

lassign $ring_inner ring_x ring_y
set ring_x2 [expr {$row_end - $ring_x}]
set ring_y2 [expr {[lindex [dict get $drain_rail B] 1] + 2.0}]
set w       $ring_width

foreach {x1 y1 x2 y2} [list \
        [expr {$ring_x - $w}] [expr {$ring_y - $w}] [expr {$ring_x2 + $w}] $ring_y \
        [expr {$ring_x - $w}] $ring_y2 [expr {$ring_x2 + $w}] [expr {$ring_y2 + $w}] \
        [expr {$ring_x - $w}] $ring_y $ring_x $ring_y2 \
        $ring_x2 $ring_y [expr {$ring_x2 + $w}] $ring_y2] {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
}

# tap row across the ring
lassign $tap_row y1 y2
rect psd [expr {$ring_x - $w}] $y1 [expr {$ring_x2 + $w}] $y2
rect metal1 [expr {$ring_x - $w}] $y1 [expr {$ring_x2 + $w}] $y2
rect psc [expr {$ring_x + 0.3}] [expr {$y1 + 0.3}] [expr {$ring_x2 - 0.3}] [expr {$y2 - 0.3}]

# ring to the vss rail at both ends
lassign $vss_rail y1 y2
foreach {edge inward} [list $ring_x 1 $ring_x2 -1] {
    set outer [expr {$edge - $inward * $w}]
    rect metal2 $outer $y1 [expr {$edge + $inward * 1.6}] $y2
    rect via1 [expr {min($outer, $edge) + 0.3}] [expr {$y1 + 0.1}] [expr {max($outer, $edge) - 0.3}] [expr {$y2 - 0.1}]
    rect via2 [expr {min($edge + $inward * 0.6, $edge + $inward * 1.4)}] [expr {$y1 + 0.1}] \
              [expr {max($edge + $inward * 0.6, $edge + $inward * 1.4)}] [expr {$y2 - 0.1}]
}

# shield to the ring at both ends
lassign [dict get $gate_rail shield] y1 y2
rect metal4 [expr {$ring_x + 1.9}] $y1 [expr {$ring_x2 - 1.9}] $y2
foreach {edge inward} [list $ring_x 1 $ring_x2 -1] {
    set outer [expr {$edge - $inward * $w}]
    rect metal2 $outer $y1 [expr {$edge + $inward * 1.6}] $y2
    rect via1 [expr {min($outer, $edge) + 0.3}] [expr {$y1 + 0.1}] [expr {max($outer, $edge) - 0.3}] [expr {$y2 - 0.1}]
    rect metal3 [expr {min($edge + $inward * 0.6, $edge + $inward * 2.9)}] $y1 \
                [expr {max($edge + $inward * 0.6, $edge + $inward * 2.9)}] $y2
    rect via2 [expr {min($edge + $inward * 0.6, $edge + $inward * 1.4)}] [expr {$y1 + 0.1}] \
              [expr {max($edge + $inward * 0.6, $edge + $inward * 1.4)}] [expr {$y2 - 0.1}]
    rect via3 [expr {min($edge + $inward * 2.0, $edge + $inward * 2.8)}] [expr {$y1 + 0.1}] \
              [expr {max($edge + $inward * 2.0, $edge + $inward * 2.8)}] [expr {$y2 - 0.1}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

lassign [dict get $drain_rail A] y1 y2
pin drain_a metal5 $left $y1 [expr {$left + 2.0}] $y2 1
lassign [dict get $drain_rail B] y1 y2
pin drain_b metal5 $left $y1 [expr {$left + 2.0}] $y2 2
set index 3
foreach branch {A B} {
    foreach group $groups {
        lassign [dict get $gate_rail $branch$group] y1 y2
        pin gate_[string tolower $branch]$group metal4 $left $y1 [expr {$left + 2.0}] $y2 $index
        incr index
    }
}
lassign $vcas_rail y1 y2
pin vcas metal2 [expr {$pitch - $hv_span}] $y1 [expr {$pitch - $hv_span + 2.0}] $y2 13
lassign $vss_rail y1 y2
pin vss metal4 [expr {$ring_x + 0.2}] $y1 [expr {$ring_x + 2.2}] $y2 14

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "pa_core size [box size] um, units of $lv_fingers x $lv_width and $hv_fingers x $hv_width um"
file mkdir [file dirname $output]
gds write $output

# Magic reports vias with no room for a cut as feedback, not as errors
if {[feedback count] > 0} {
    puts stderr "pa_core: [feedback count] problems in the GDS output"
    file delete $output
    exit 1
}
quit -noprompt
