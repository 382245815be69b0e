# GRID
set half 7.03           ;# half the Metal5 bottom plate of one unit
set plate 6.23          ;# half the top plate on TopMetal1
set pitch_x 17.46       ;# 3.4 um lane: a 1.64 um strap with 1.64 um of TopMetal1 space each side
set pitch_y 16.26       ;# 2.2 um row gap: a 1 um shield line with 0.6 um of Metal5 space each side
set frame 3.0
set x0 [expr {$frame + $half}]
set y0 [expr {$frame + $half}]
set width [expr {2 * $x0 + 5 * $pitch_x}]
set height [expr {2 * $y0 + 5 * $pitch_y}]

# PLACEMENT
# The outer ring of the 6 x 6 grid is dummies. The inner 4 x 4 is a checkerboard of the two
# sides with each feedback pair on a centre diagonal, so every side has its centroid at the centre.
# column, row, net of the bottom plate, side
set units {
    2 2 bp0 p   3 3 bp1 p
    1 1 bp2 p   4 4 bp3 p   1 3 bp4 p   4 2 bp5 p   2 4 bp6 p   3 1 bp7 p
    3 2 bn0 n   2 3 bn1 n
    4 1 bn2 n   1 4 bn3 n   4 3 bn4 n   1 2 bn5 n   3 4 bn6 n   2 1 bn7 n
}

proc cx {col} { return [expr {$::x0 + $col * $::pitch_x}] }
proc cy {row} { return [expr {$::y0 + $row * $::pitch_y}] }
proc lane {k} { return [expr {[cx $k] - $::pitch_x / 2.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

# UNIT
# The kit's generator draws at the cell origin whatever the box, so the unit is drawn once in
# a cell of its own and placed with getcell.
load cap_unit -force
box 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 12.86 l 12.86 doports 0}]

load cap_array -force
for {set col 0} {$col < 6} {incr col} {
    for {set row 0} {$row < 6} {incr row} {
        box [format %.3fum [expr {[cx $col] - $half}]] [format %.3fum [expr {[cy $row] - $half}]] \
            [format %.3fum [expr {[cx $col] + $half}]] [format %.3fum [expr {[cy $row] + $half}]]
        getcell cap_unit
    }
}

# GROUNDED METAL5 MESH
# Every unit sits in its own cell of the mesh, so a strap or a plate edge never faces
# another unit's bottom plate across a gap.
rect metal5 0 0 $width $frame
rect metal5 0 [expr {$height - $frame}] $width $height
rect metal5 0 0 $frame $height
rect metal5 [expr {$width - $frame}] 0 $width $height
for {set k 1} {$k <= 5} {incr k} {
    rect metal5 [expr {[lane $k] - 1.1}] 0 [expr {[lane $k] + 1.1}] $height
    set gap [expr {[cy [expr {$k - 1}]] + $pitch_y / 2.0}]
    rect metal5 0 [expr {$gap - 0.5}] $width [expr {$gap + 0.5}]
}

# SUBSTRATE TIE
# One stacked tap from the substrate up to the frame, so that the substrate extracts as vss
# and not as a floating node coupled to every plate.
set tie [expr {$height / 2.0}]
rect ptap 0.3 [expr {$tie - 1.2}] 2.7 [expr {$tie + 1.2}]
rect ptapc 0.8 [expr {$tie - 0.7}] 2.2 [expr {$tie + 0.7}]
foreach layer {via1 via2 via3 via4} {
    rect $layer 0.5 [expr {$tie - 1.0}] 2.5 [expr {$tie + 1.0}]
}

# DUMMY TOP PLATES
# Each dummy top plate drops onto the frame through TopVia1 just outside its own unit.
for {set col 0} {$col < 6} {incr col} {
    for {set row 0} {$row < 6} {incr row} {
        if {$col > 0 && $col < 5 && $row > 0 && $row < 5} continue
        set x [cx $col]
        set y [cy $row]
        if {$col == 0} {
            rect metal6 [expr {$x - $half - 2.6}] [expr {$y - 1.5}] [expr {$x - $plate}] [expr {$y + 1.5}]
            rect via5 [expr {$x - $half - 2.4}] [expr {$y - 1.0}] [expr {$x - $half - 0.6}] [expr {$y + 1.0}]
        } elseif {$col == 5} {
            rect metal6 [expr {$x + $plate}] [expr {$y - 1.5}] [expr {$x + $half + 2.6}] [expr {$y + 1.5}]
            rect via5 [expr {$x + $half + 0.6}] [expr {$y - 1.0}] [expr {$x + $half + 2.4}] [expr {$y + 1.0}]
        } elseif {$row == 0} {
            rect metal6 [expr {$x - 1.5}] [expr {$y - $half - 2.6}] [expr {$x + 1.5}] [expr {$y - $plate}]
            rect via5 [expr {$x - 1.0}] [expr {$y - $half - 2.4}] [expr {$x + 1.0}] [expr {$y - $half - 0.6}]
        } else {
            rect metal6 [expr {$x - 1.5}] [expr {$y + $plate}] [expr {$x + 1.5}] [expr {$y + $half + 2.6}]
            rect via5 [expr {$x - 1.0}] [expr {$y + $half + 0.6}] [expr {$x + 1.0}] [expr {$y + $half + 2.4}]
        }
    }
}

# SUMMING-NODE STRAPS
# topp takes the even lanes and leaves at the top, topn the odd lanes and the bottom, so the two
# routes never run side by side. Straps end in the middle of a dummy row, so that every active
# unit has one strap of each side along its full height.
set bus_low [expr {$frame / 2.0}]
set bus_high [expr {$height - $frame / 2.0}]
for {set k 1} {$k <= 5} {incr k} {
    set x [lane $k]
    if {$k % 2 == 0} {
        rect metal6 [expr {$x - 0.82}] [cy 0] [expr {$x + 0.82}] [expr {$bus_high - 1.1}]
        rect metal6 [expr {$x - 1.1}] [expr {$bus_high - 1.1}] [expr {$x + 1.1}] [expr {$bus_high + 1.1}]
        rect via6 [expr {$x - 1.0}] [expr {$bus_high - 1.0}] [expr {$x + 1.0}] [expr {$bus_high + 1.0}]
    } else {
        rect metal6 [expr {$x - 0.82}] [expr {$bus_low + 1.1}] [expr {$x + 0.82}] [cy 5]
        rect metal6 [expr {$x - 1.1}] [expr {$bus_low - 1.1}] [expr {$x + 1.1}] [expr {$bus_low + 1.1}]
        rect via6 [expr {$x - 1.0}] [expr {$bus_low - 1.0}] [expr {$x + 1.0}] [expr {$bus_low + 1.0}]
    }
}
rect metal7 [expr {[lane 2] - 1.2}] [expr {$bus_high - 1.2}] [expr {[lane 4] + 1.2}] [expr {$bus_high + 1.2}]
rect metal7 [expr {[lane 1] - 1.2}] [expr {$bus_low - 1.2}] [expr {[lane 5] + 1.2}] [expr {$bus_low + 1.2}]

# ACTIVE UNITS
# Top plate: a tab into the neighbouring lane of its own side. Bottom plate: Via4 down to a
# Metal4 track under its own column, one track per row, out to the bottom edge.
foreach {col row net side} $units {
    set x [cx $col]
    set y [cy $row]
    if {$side eq "p"} {
        set strap [lane [expr {2 * (($col + 1) / 2)}]]
    } else {
        set strap [lane [expr {2 * ($col / 2) + 1}]]
    }
    if {$strap < $x} {
        rect metal6 [expr {$strap - 0.82}] [expr {$y - 1.0}] [expr {$x - $plate}] [expr {$y + 1.0}]
    } else {
        rect metal6 [expr {$x + $plate}] [expr {$y - 1.0}] [expr {$strap + 0.82}] [expr {$y + 1.0}]
    }

    set track [expr {$x + ($row - 2.5) * 3.0}]
    rect metal4 [expr {$track - 0.5}] 0 [expr {$track + 0.5}] [expr {$y - 4.5}]
    rect via4 [expr {$track - 0.5}] [expr {$y - 5.5}] [expr {$track + 0.5}] [expr {$y - 4.5}]
}

# PORTS
pin topp metal7 [expr {[lane 3] - 1.2}] [expr {$bus_high - 1.2}] [expr {[lane 3] + 1.2}] [expr {$bus_high + 1.2}]
pin topn metal7 [expr {[lane 3] - 1.2}] [expr {$bus_low - 1.2}] [expr {[lane 3] + 1.2}] [expr {$bus_low + 1.2}]
foreach {col row net side} $units {
    set track [expr {[cx $col] + ($row - 2.5) * 3.0}]
    pin $net metal4 [expr {$track - 0.5}] 0 [expr {$track + 0.5}] 1.0
}
pin vss metal5 0 [expr {$height / 2.0 - 1.0}] $frame [expr {$height / 2.0 + 1.0}]

select top cell
gds write cap_array.gds
quit -noprompt
