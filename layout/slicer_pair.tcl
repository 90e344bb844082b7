# -----------------------------------------------------------------------------
# slicer_pair.tcl    Magic layout of the slicer pair
# -----------------------------------------------------------------------------

# Run from the project root with the kit's magicrc; writes build/layout/.
# Coordinates are Magic internal units of 5 nm.

# Magic reads a cell from disk before it draws one anew, so every earlier
# view is removed first.
snap internal
file delete -force build/layout
file mkdir build/layout
cd build/layout

# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------

# Units stand on a 1.3 um pitch. Gate wires jog half a pitch away from the
# slicer's axis before they rise, so that in every channel they clear the
# diffusion wires falling from the row above by 0.17 um.
set pitch        260
set jog          130
set track_pitch  88       ;# met2 tracks 0.28 um wide, 0.16 um apart
set wire         26       ;# half width of met1 risers
set column       34       ;# half width of met3 columns
set margin       60       ;# riser end to device

# gate pad above the diffusion top, and diffusion top above the origin
array set pad_beyond  {p 87 n 78}
array set edge_offset {p 36 n 31}

# -----------------------------------------------------------------------------
# One slicer and its latch
# -----------------------------------------------------------------------------

# Rows from the top, each a list of units: slot, device, width, gate, left
# and right diffusion, or slot and tap. A unit is one finger with its own
# diffusion and stands at 260 * slot + 130, so slots s and -1 - s mirror
# each other about the slicer's axis. Gates rise into the channel above the
# row and diffusions fall into the one below.
#
# The first three rows share one well: the tail, then the input pair as a
# common-centroid quad of 2.4 um units with dummies at both ends. The dp and
# dn equaliser takes the left dummy's place in the quad's lower row, so the
# quad keeps its surroundings. Below them the well narrows to a stem over
# slots -3 to 2, and NMOS stand either side. Wiring on the cross-coupled
# nodes sets the decision time (about 7 ps at ss, -40 C for each fF on both
# xp and xn), and wiring that differs between the two sides moves the
# threshold, so both cross pairs and the xp and xn resets share row four,
# every core row is mirror-symmetric with the gates of xp on the left, and
# the buffers and latch follow in rows five and six. The latch's pull-ups
# stand beside the second inverters in row five.
set rows {
    {
        {-6 ntap}
        {-5 pfet_01v8 2.5 clk vdd clkb}
        {-4 pfet_01v8 2.5 clk clkb vdd}
        {-3 pfet_01v8 5 clkb vdd tail}
        {-2 pfet_01v8 5 clkb tail vdd}
        {-1 pfet_01v8 5 clkb vdd tail}
        { 0 pfet_01v8 5 clkb tail vdd}
        { 1 pfet_01v8 5 clkb vdd tail}
        { 2 pfet_01v8 5 clkb tail vdd}
        { 3 pfet_01v8 2.5 clk vdd clkb}
        { 4 ntap}
    }
    {
        {-3 ntap}
        {-2 pfet_01v8 2.4 vdd vdd vdd}
        {-1 pfet_01v8 2.4 inp dn tail}
        { 0 pfet_01v8 2.4 vref tail dp}
        { 1 pfet_01v8 2.4 vdd vdd vdd}
        { 2 ntap}
    }
    {
        {-3 ntap}
        {-2 pfet_01v8 2.4 clk dn dp}
        {-1 pfet_01v8 2.4 vref dp tail}
        { 0 pfet_01v8 2.4 inp tail dn}
        { 1 pfet_01v8 2.4 vdd vdd vdd}
        { 2 ntap}
    }
    {
        {-7 ptap}
        {-6 nfet_01v8 2.75 clkb vss xn}
        {-5 nfet_01v8_lvt 2.5 xp bp vss}
        {-4 nfet_01v8_lvt 2 xp vss xn}
        {-3 pfet_01v8 1.8 xp bp vdd}
        {-2 pfet_01v8_lvt 3 xp xn dn}
        {-1 pfet_01v8_lvt 3 xp dn xn}
        { 0 pfet_01v8_lvt 3 xn xp dp}
        { 1 pfet_01v8_lvt 3 xn dp xp}
        { 2 pfet_01v8 1.8 xn vdd bn}
        { 3 nfet_01v8_lvt 2 xn xp vss}
        { 4 nfet_01v8_lvt 2.5 xn vss bn}
        { 5 nfet_01v8 2.75 clkb xp vss}
        { 6 ptap}
    }
    {
        {-6 ptap}
        {-5 nfet_01v8 1.6 bp outp vss}
        {-3 ntap}
        {-2 pfet_01v8 2.5 bp outp vdd}
        {-1 pfet_01v8 3 bp vdd q}
        { 0 pfet_01v8 3 bn qb vdd}
        { 1 pfet_01v8 2.5 bn vdd outn}
        { 2 ntap}
        { 4 nfet_01v8 1.6 bn vss outn}
        { 5 ptap}
    }
    {
        {-10 ptap}
        {-9 nfet_01v8_lvt 2.5 clk vss clkb}
        {-8 nfet_01v8_lvt 2.5 clk clkb vss}
        {-7 nfet_01v8_lvt 2.5 clk vss clkb}
        {-6 nfet_01v8_lvt 2.5 clk clkb vss}
        {-5 nfet_01v8 0.42 q vss qb}
        {-4 nfet_01v8 2.2 outp qb vss}
        {-3 ntap}
        {-2 pfet_01v8 0.42 q vdd qb}
        {-1 ntap}
        { 0 ntap}
        { 1 pfet_01v8 0.42 qb q vdd}
        { 2 ntap}
        { 3 nfet_01v8 2.2 outn vss q}
        { 4 nfet_01v8 0.42 qb q vss}
        { 5 ptap}
    }
}
set well_rows 3
set stem      {-3 2}

# Tracks of each channel from the top. A pair written a/b shares one track,
# a left of the axis and b right of it; a dash is a track left empty, which
# keeps the cross-coupled nodes clear of their neighbours.
set channel_order {
    {clk clkb}
    {clkb vdd tail inp vref}
    {vdd vref/inp - dn dp - tail clk}
    {clkb vdd tail dp dn - xp/xn}
    {xn/xp - dn/dp vdd bp/bn vss}
    {vdd outp/outn vss q qb clk}
    {clkb vss q qb vdd}
}

# met3 columns: the net's places, left of the axis negative. inp runs on the
# inner edge, where the mirrored half meets it, and vref on the outer edge.
# The input pair's drains stand in a mirrored pair, and clkb on the axis, so
# that both sides of the slicer load alike.
set columns {
    clkb {0}
    dn   {-136}
    dp   {136}
    tail {-408 408}
    vdd  {-544 544}
    vss  {-680 680}
    q    {-816}
    qb   {816}
    clk  {-1560}
}
# The input pair's drains reach the cross-coupled PMOS below row four through
# their own columns, dn left of the axis where cpn stands and dp right of it.
set column_reach {}

set top_ports    {vref vdd}
set bottom_ports {clk q vss}

# Each cross-coupled node leaves its gate track above row four at one place
# and meets its drain track below the row at the mirror of the other node's
# place, over a met4 bridge across the row: the upper column, the lower
# column and the bridge's height as a share of the row. So both nodes carry
# the same wiring, and each pair shares one track on either side of the row.
set crossing_row 3
set crossings {
    xp {-272 952 0.67}
    xn {272 -952 0.33}
}

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# The kit's low-Vt PMOS is 0.35 um at the shortest; every other device is
# 0.15 um. The diffusion contacts stand L/2 + 0.145 um from the gate's centre.
proc device_length {name} {
    return [expr {$name eq "pfet_01v8_lvt" ? 0.35 : 0.15}]
}

proc device_cell {name width} {
    global cells
    set key $name/$width
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$name \
            w $width l [device_length $name] nf 1 guard 0 topc 1 botc 0]
    }
    return $cells($key)
}

# tap whose diffusion spans y1 to y1 + 82
proc tap {x y1 kind} {
    set diffusion [expr {$kind eq "ntap" ? "nsd" : "psd"}]
    set contact   [expr {$kind eq "ntap" ? "nsc" : "psc"}]
    rect $diffusion [expr {$x - 41}] $y1 [expr {$x + 41}] [expr {$y1 + 82}]
    rect $contact   [expr {$x - 17}] [expr {$y1 + 24}] [expr {$x + 17}] [expr {$y1 + 58}]
    rect li         [expr {$x - 17}] [expr {$y1 + 8}]  [expr {$x + 17}] [expr {$y1 + 74}]
    rect mcon       [expr {$x - 17}] [expr {$y1 + 24}] [expr {$x + 17}] [expr {$y1 + 58}]
    rect m1         [expr {$x - 26}] [expr {$y1 + 12}] [expr {$x + 26}] [expr {$y1 + 70}]
}

# -----------------------------------------------------------------------------
# Half cell: devices and tracks
# -----------------------------------------------------------------------------

load slicer_half
snap internal

set row_count [llength $rows]
if {[llength $channel_order] != $row_count + 1} {
    error "need one track order for each of [expr {$row_count + 1}] channels"
}

# tracks of channel c from y down; sets track(c,net) and returns the next y
proc lay_tracks {c y} {
    global channel_order track track_pitch
    foreach entry [lindex $channel_order $c] {
        foreach net [split $entry /] {
            if {$net ne "-"} { set track($c,$net) $y }
        }
        set y [expr {$y - $track_pitch}]
    }
    return $y
}

set terminals {}        ;# {channel x net end}
set all_x {}
set track_y 0
for {set r 0} {$r < $row_count} {incr r} {
    set track_y [lay_tracks $r $track_y]
    set top [expr {$track_y + $track_pitch - 28 - $margin - $pad_beyond(p)}]
    set bottom [expr {$top - 82}]

    foreach unit [lindex $rows $r] {
        lassign $unit slot name
        set x [expr {$slot * $pitch + 130}]
        lappend all_x $x
        if {$name in {ntap ptap}} {
            tap $x [expr {$top - 82}] $name
            set net [expr {$name eq "ntap" ? "vdd" : "vss"}]
            lappend terminals [list [expr {$r + 1}] $x $net [expr {$top - 70}]]
            continue
        }
        lassign $unit slot name width gate left right
        set well   [string index $name 0]
        set height [expr {round($width * 200)}]
        box $x $top $x $top
        getcell [device_cell $name $width] child 0 0 parent $x \
            [expr {$top - round($width * 100) + $edge_offset($well)}]
        set bottom [expr {min($bottom, $top - $height)}]

        # gate pad, jogged away from the axis
        set pad_top [expr {$top + $pad_beyond($well)}]
        set gate_x  [expr {$x > 0 ? $x + $jog : $x - $jog}]
        rect m1 [expr {min($x, $gate_x) - $wire}] [expr {$pad_top - 46}] \
                [expr {max($x, $gate_x) + $wire}] $pad_top
        lappend terminals [list $r $gate_x $gate [expr {$pad_top - 46}]]
        set contact [expr {round([device_length $name] * 100) + 29}]
        lappend terminals [list [expr {$r + 1}] [expr {$x - $contact}] $left [expr {$top - $height}]]
        lappend terminals [list [expr {$r + 1}] [expr {$x + $contact}] $right [expr {$top - $height}]]
    }
    set row_span($r) [list [expr {$top + $pad_beyond(p)}] $bottom]
    set track_y [expr {$bottom - $margin - 28}]
}
set lowest_track [expr {[lay_tracks $row_count $track_y] + $track_pitch}]

# -----------------------------------------------------------------------------
# Half cell: wires
# -----------------------------------------------------------------------------

# risers, met1 from each terminal to its track, with a via on the track
foreach term $terminals {
    lassign $term c x net end
    if {![info exists track($c,$net)]} { error "net $net has no track in channel $c" }
    set y $track($c,$net)
    if {$end > $y} {
        rect m1 [expr {$x - $wire}] [expr {$y - $wire - 17}] [expr {$x + $wire}] $end
    } else {
        rect m1 [expr {$x - $wire}] $end [expr {$x + $wire}] [expr {$y + $wire + 17}]
    }
    rect via1 [expr {$x - $wire}] [expr {$y - $wire}] [expr {$x + $wire}] [expr {$y + $wire}]
    lappend track_xs($c,$net) $x
    if {![info exists net_channels($net)] || $c ni $net_channels($net)} {
        lappend net_channels($net) $c
    }
}

# inner and outer edges
# vref's column stands 4.5 um outside the outermost unit, 9 um from the slicer
# clock's column, because the clock's coupling to vref kicks it. With the two
# columns 3.3 um apart the extraction coupled 0.64 fF from sclk to vref.
set edge_x  [expr {[tcl::mathfunc::max {*}$all_x] + 300}]
set outer_x [expr {[tcl::mathfunc::min {*}$all_x] - 900}]
dict set columns inp  [list $edge_x]
dict set columns vref [list $outer_x]

# tracks, reaching the net's columns
foreach key [array names track] {
    lassign [split $key ,] c net
    if {![info exists track_xs($key)]} { error "track of $net in channel $c has no terminal" }
    set xs $track_xs($key)
    set reached [expr {![dict exists $column_reach $net] || $c in [dict get $column_reach $net]}]
    if {$reached && ([dict exists $columns $net] && [llength $net_channels($net)] > 1 \
            || $net in $top_ports || $net in $bottom_ports || $net eq "inp")} {
        lappend xs {*}[dict get $columns $net]
    }
    if {[dict exists $crossings $net]} {
        lassign [dict get $crossings $net] upper lower
        if {$c == $crossing_row} { lappend xs $upper }
        if {$c == $crossing_row + 1} { lappend xs $lower }
    }
    set low  [expr {[tcl::mathfunc::min {*}$xs] - $wire - 17}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + $wire + 17}]
    set span($key) [list $low $high]
    set y $track($key)
    rect m2 $low [expr {$y - 28}] $high [expr {$y + 28}]
}

# a shared track must keep its two nets apart
for {set c 0} {$c <= $row_count} {incr c} {
    foreach entry [lindex $channel_order $c] {
        set pair [split $entry /]
        if {[llength $pair] != 2} continue
        lassign $pair left right
        if {![info exists span($c,$left)] || ![info exists span($c,$right)]} continue
        if {[lindex $span($c,$left) 1] + 28 > [lindex $span($c,$right) 0]} {
            error "$left and $right overlap on their shared track in channel $c"
        }
    }
}

# supply rails on met4, which the mirrored half continues
set vdd_rail    [expr {200}]
set vss_rail    [expr {$lowest_track - 200}]
set top_edge    [expr {$vdd_rail + 150}]
set bottom_edge [expr {$vss_rail - 150}]
rect m4 [expr {$outer_x - 200}] [expr {$vdd_rail - 50}] $edge_x [expr {$vdd_rail + 50}]
rect m4 [expr {$outer_x - 200}] [expr {$vss_rail - 50}] $edge_x [expr {$vss_rail + 50}]

# columns, with their vias to the tracks
foreach {net places} $columns {
    if {![info exists net_channels($net)]} { error "column for $net, which has no track" }
    set ys {}
    foreach c $net_channels($net) {
        if {![dict exists $column_reach $net] || $c in [dict get $column_reach $net]} {
            lappend ys $track($c,$net)
        }
    }
    set high [tcl::mathfunc::max {*}$ys]
    set low  [tcl::mathfunc::min {*}$ys]
    switch -- $net {
        vdd     { set high $vdd_rail }
        vss     { set low  $vss_rail }
        inp     { set high $top_edge; set low $bottom_edge }
        default {
            if {$net in $top_ports}    { set high $top_edge }
            if {$net in $bottom_ports} { set low  $bottom_edge }
        }
    }
    foreach x $places {
        foreach y $ys {
            rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
        }
        rect m3 [expr {$x - $column}] [expr {$low - 40}] [expr {$x + $column}] [expr {$high + 40}]
        if {$net eq "vdd"} { rect via3 [expr {$x - 32}] [expr {$vdd_rail - 32}] [expr {$x + 32}] [expr {$vdd_rail + 32}] }
        if {$net eq "vss"} { rect via3 [expr {$x - 32}] [expr {$vss_rail - 32}] [expr {$x + 32}] [expr {$vss_rail + 32}] }
    }
    set column_end($net) [list [lindex $places 0] $low $high]
}

# bridges of the cross-coupled nodes
lassign $row_span($crossing_row) row_top row_bottom
foreach {net place} $crossings {
    lassign $place upper lower share
    set y_upper $track($crossing_row,$net)
    set y_lower $track([expr {$crossing_row + 1}],$net)
    set y_bridge [expr {round($row_top - $share * ($row_top - $row_bottom))}]
    rect via2 [expr {$upper - 28}] [expr {$y_upper - 28}] [expr {$upper + 28}] [expr {$y_upper + 28}]
    rect via2 [expr {$lower - 28}] [expr {$y_lower - 28}] [expr {$lower + 28}] [expr {$y_lower + 28}]
    rect m3 [expr {$upper - $column}] [expr {$y_bridge - 40}] [expr {$upper + $column}] [expr {$y_upper + 40}]
    rect m3 [expr {$lower - $column}] [expr {$y_lower - 40}] [expr {$lower + $column}] [expr {$y_bridge + 40}]
    rect via3 [expr {$upper - 32}] [expr {$y_bridge - 32}] [expr {$upper + 32}] [expr {$y_bridge + 32}]
    rect via3 [expr {$lower - 32}] [expr {$y_bridge - 32}] [expr {$lower + 32}] [expr {$y_bridge + 32}]
    rect m4 [expr {min($upper, $lower) - 40}] [expr {$y_bridge - 40}] \
            [expr {max($upper, $lower) + 40}] [expr {$y_bridge + 40}]
}

# The well reaches the inner edge, so that both halves share it.
set well_top    [expr {[lindex $row_span(0) 0] + 200}]
set well_bottom [expr {[lindex $row_span([expr {$well_rows - 1}]) 1] - 100}]
set stem_bottom [expr {[lindex $row_span([expr {$row_count - 1}]) 1] - 100}]
lassign $stem first last
rect nwell $outer_x $well_bottom $edge_x $well_top
rect nwell [expr {$first * $pitch + 130 - 113}] $stem_bottom [expr {$last * $pitch + 130 + 113}] $well_bottom
save slicer_half

# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------

# The odd half is the even half mirrored about the input line, so both see
# the same input, clock and Vref wiring.
load slicer_pair
snap internal
box 0 0 0 0
getcell slicer_half child $edge_x 0 parent 0 0
box 0 0 0 0
getcell slicer_half h child $edge_x 0 parent 0 0

# Each label sits on a piece of the port's own metal, 0.8 um along its wire.
proc port_label {name layer x y half_width} {
    rect $layer [expr {$x - $half_width}] [expr {$y - 80}] [expr {$x + $half_width}] [expr {$y + 80}]
    label $name c $layer
    port make
}

foreach {net even_name odd_name} {vref vrefeven vrefodd clk sclk sclkb q even odd} {
    lassign $column_end($net) x low high
    set y [expr {$net eq "vref" ? $high : $low}]
    port_label $even_name m3 [expr {$x - $edge_x}] $y $column
    port_label $odd_name  m3 [expr {$edge_x - $x}] $y $column
}
lassign $column_end(inp) x low high
port_label inp m3 0 $high $column
port_label vdd m4 0 $vdd_rail 50
port_label vss m4 0 $vss_rail 50

# ports in the schematic's order
set index 1
foreach name {inp vrefeven vrefodd sclk sclkb even odd vdd vss} {
    port $name index $index
    incr index
}

writeall force
load slicer_pair
gds write slicer_pair.gds
quit -noprompt
