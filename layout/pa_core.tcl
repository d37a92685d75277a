# ----------------------------------------------------------------------------
# pa_core.tcl  Class-B core of both branches, ABBA columns
# ----------------------------------------------------------------------------

set output [lindex $argv end]

# ----------------------------------------------------------------------------
# Floorplan, in um
# ----------------------------------------------------------------------------

set pitch        8.0
set order        {A B B A}
set per_branch   16
set columns      [expr {2 * $per_branch + 2}]
set row_end      [expr {($columns - 1) * $pitch}]

set lv_y         0.0
set hv_y         9.5

set drain_rail   {A {14.0 18.0} B {19.0 23.0}}
set gate_rail    {A {-6.0 -4.0} B {-9.0 -7.0}}
set vss_rail     {-2.25 -0.35}
set vcas_rail    [list [expr {$hv_y - 4.3}] [expr {$hv_y - 3.12}]]

set ring_inner   {-8.0 -11.0}
set ring_width   1.2

# stripe offsets of the generated devices, sources on the even stripes
set lv_sources   {-1.02 0.0 1.02}
set lv_drains    {-0.51 0.51}
set hv_sources   {-3.32 -1.66 0.0 1.66 3.32}
set hv_drains    {-2.49 -0.83 0.83 2.49}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc stripe_vias {layer x0 offsets y1 y2} {
    foreach dx $offsets {
        rect $layer [expr {$x0 + $dx - 0.1}] $y1 [expr {$x0 + $dx + 0.1}] $y2
    }
}

proc place {cell name x y} {
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $name
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $index
}

# ----------------------------------------------------------------------------
# Unit devices
# ----------------------------------------------------------------------------

set lv_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos \
    w 5 l 0.13 nf 4 m 1 conn_gates 1 guard 0]

# The hv generator's full-height Metal2 stripes end 0.15 um from its gate
# bars (M2.b), so their vias are held to 90 % of the finger.
set hv_cell [magic::gencell_makecell sg13g2::sg13_hv_nmos \
    w 6 l 0.45 nf 8 m 1 conn_gates 1 guard 0 viasrc 90 viadrn 90]

cellname create pa_core
load pa_core
units microns

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

set count(A) 0
set count(B) 0

for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch}]

    if {$column == 0 || $column == $columns - 1} {
        place $lv_cell XDL$column $x $lv_y
        place $hv_cell XDH$column $x $hv_y

        # dummy column, every terminal on vss
        rect metal3 [expr {$x - 3.45}] -2.87 [expr {$x + 3.45}] [expr {$hv_y + 3.37}]
        stripe_vias via2 $x [concat $lv_sources $lv_drains] -2.2 2.2
        stripe_vias via2 $x [concat $hv_sources $hv_drains] [expr {$hv_y - 2.6}] [expr {$hv_y + 2.6}]
        rect via2 [expr {$x - 0.8}] -2.82 [expr {$x + 0.8}] -2.62
        rect via2 [expr {$x - 0.8}] 2.62 [expr {$x + 0.8}] 2.82
        rect via2 [expr {$x - 2.5}] [expr {$hv_y - 3.32}] [expr {$x + 2.5}] [expr {$hv_y - 3.12}]
        rect via2 [expr {$x - 2.5}] [expr {$hv_y + 3.12}] [expr {$x + 2.5}] [expr {$hv_y + 3.32}]
        continue
    }

    set branch [lindex $order [expr {($column - 1) % 4}]]
    set unit   $count($branch)
    incr count($branch)
    set lower  [string tolower $branch]

    place $lv_cell XL$branch$unit $x $lv_y
    place $hv_cell XH$branch$unit $x $hv_y

    # thin device sources onto the vss rail
    stripe_vias via2 $x $lv_sources -2.2 -0.4

    # mid node, thin drains up to cascode sources
    rect metal3 [expr {$x - 1.2}] 0.35 [expr {$x + 1.2}] 2.25
    stripe_vias via2 $x $lv_drains 0.4 2.2
    rect metal3 [expr {$x - 0.4}] 2.25 [expr {$x + 0.4}] [expr {$hv_y - 2.9}]
    rect metal3 [expr {$x - 3.45}] [expr {$hv_y - 2.9}] [expr {$x + 3.45}] [expr {$hv_y - 0.35}]
    stripe_vias via2 $x $hv_sources [expr {$hv_y - 2.6}] [expr {$hv_y - 0.4}]
    box values [expr {$x - 0.4}] 3.5 [expr {$x + 0.4}] 4.0
    label mid_$lower$unit FreeSans 0.3 0 0 0 c metal3

    # cascode drains, stub across both drain rails
    rect metal3 [expr {$x - 3.45}] [expr {$hv_y + 0.35}] [expr {$x + 3.45}] [expr {$hv_y + 2.9}]
    stripe_vias via2 $x $hv_drains [expr {$hv_y + 0.4}] [expr {$hv_y + 2.6}]
    rect metal4 [expr {$x - 1.5}] [expr {$hv_y + 0.35}] [expr {$x + 1.5}] [lindex [dict get $drain_rail B] 1]
    rect via3 [expr {$x - 1.4}] [expr {$hv_y + 0.45}] [expr {$x + 1.4}] [expr {$hv_y + 2.8}]
    lassign [dict get $drain_rail $branch] y1 y2
    rect via4 [expr {$x - 1.4}] [expr {$y1 + 0.1}] [expr {$x + 1.4}] [expr {$y2 - 0.1}]

    # thin gate, stub across both gate rails
    rect via2 [expr {$x - 0.8}] -2.82 [expr {$x + 0.8}] -2.62
    rect metal3 [expr {$x - 0.85}] -2.865 [expr {$x + 0.85}] -2.6
    rect metal3 [expr {$x - 0.5}] [lindex [dict get $gate_rail B] 0] [expr {$x + 0.5}] -2.6
    lassign [dict get $gate_rail $branch] y1 y2
    rect via3 [expr {$x - 0.4}] [expr {$y1 + 0.1}] [expr {$x + 0.4}] [expr {$y2 - 0.1}]
}

# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------

set left  -4.0
set right [expr {$row_end + 4.0}]

foreach branch {A B} {
    lassign [dict get $drain_rail $branch] y1 y2
    rect metal5 $left $y1 $right $y2
    lassign [dict get $gate_rail $branch] y1 y2
    rect metal4 $left $y1 $right $y2
}

# vcas joins the cascode gate bars of the active columns only
lassign $vcas_rail y1 y2
rect metal2 [expr {$pitch - 3.32}] $y1 [expr {$row_end - $pitch + 3.32}] $y2

# vss on metal3 and metal4 through the thin row
lassign $vss_rail y1 y2
rect metal3 [expr {[lindex $ring_inner 0] + 0.2}] $y1 [expr {$row_end - [lindex $ring_inner 0] - 0.2}] $y2
rect metal4 [expr {[lindex $ring_inner 0] + 0.2}] $y1 [expr {$row_end - [lindex $ring_inner 0] - 0.2}] $y2
for {set column 0} {$column < $columns - 1} {incr column} {
    set x [expr {($column + 0.5) * $pitch}]
    rect via3 [expr {$x - 2.0}] [expr {$y1 + 0.1}] [expr {$x + 2.0}] [expr {$y2 - 0.1}]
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

# ring to the vss rail at both ends
foreach {edge inward} [list $ring_x 1 $ring_x2 -1] {
    set outer [expr {$edge - $inward * $w}]
    rect metal2 $outer $y1 [expr {$edge + $inward * 1.6}] $y2
    rect via1 [expr {min($outer, $edge) + 0.3}] [expr {$y1 + 0.1}] [expr {max($outer, $edge) - 0.3}] [expr {$y2 - 0.1}]
    rect via2 [expr {min($edge + $inward * 0.6, $edge + $inward * 1.4)}] [expr {$y1 + 0.1}] \
              [expr {max($edge + $inward * 0.6, $edge + $inward * 1.4)}] [expr {$y2 - 0.1}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

lassign [dict get $drain_rail A] y1 y2
pin drain_a metal5 $left $y1 [expr {$left + 2.0}] $y2 1
lassign [dict get $drain_rail B] y1 y2
pin drain_b metal5 $left $y1 [expr {$left + 2.0}] $y2 2
lassign [dict get $gate_rail A] y1 y2
pin gate_a metal4 $left $y1 [expr {$left + 2.0}] $y2 3
lassign [dict get $gate_rail B] y1 y2
pin gate_b metal4 $left $y1 [expr {$left + 2.0}] $y2 4
lassign $vcas_rail y1 y2
pin vcas metal2 [expr {$pitch - 3.32}] $y1 [expr {$pitch - 1.32}] $y2 5
lassign $vss_rail y1 y2
pin vss metal4 [expr {$ring_x + 0.2}] $y1 [expr {$ring_x + 2.2}] $y2 6

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "pa_core size [box size] um"
file mkdir [file dirname $output]
gds write $output

# Magic reports vias with no room for a cut as feedback, not as errors
if {[feedback count] > 0} {
    puts stderr "pa_core: [feedback count] problems in the GDS output"
    file delete $output
    exit 1
}
quit -noprompt
