# Cells are deleted before they are loaded, because load reads a stale .mag
# of an earlier run and the generators would draw over it. The GDS goes too,
# so that a script error leaves no layout behind.
file delete -force ota.mag ota.gds
load ota -force

set grid 0.005
proc ongrid {value} { return [expr {round($value / $::grid) * $::grid}] }
proc rect {layer x1 y1 x2 y2} {
    box [ongrid [expr {min($x1, $x2)}]]um [ongrid [expr {min($y1, $y2)}]]um \
        [ongrid [expr {max($x1, $x2)}]]um [ongrid [expr {max($y1, $y2)}]]um
    paint $layer
}
proc pad {layer x y {half 0.15}} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# DEVICE CELLS
# The kit's generators draw at the origin whatever the box, so every device is
# drawn once in a cell of its own and placed with getcell.
# Finger pitch is l + 0.38 um, the guard ring centre sits 0.51 um outside the
# outer strips and w/2 + 0.59 um above and below the origin. Gate contacts at
# both ends keep pSD clear of the gate ends, so the gates are left on Metal1
# and the source and drain strips are shortened to pass the lower contact row.
proc pitch {l} { return [expr {$l + 0.38}] }
proc halfwidth {l nf} { return [expr {$nf * [pitch $l] / 2.0 + 0.51}] }
proc halfheight {w} { return [expr {$w / 2.0 + 0.59}] }

proc device {type w l nf} {
    set cell [string map {. p} "${type}_w${w}_l${l}_nf${nf}"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        file delete -force $cell.mag
        load $cell -force
        box 0 0 0 0
        set params [dict merge [sg13g2::sg13_lv_${type}mos_defaults] \
            [list w $w l $l nf $nf guard 1 topc 1 botc 1 conn_gates 1 viagate 0 viasrc 70 viadrn 70 doports 0]]
        sg13g2::sg13_lv_${type}mos_draw $params
        save $cell
        load ota
    }
    return $cell
}

proc device_mim {w l} {
    set cell "mim_w${w}_l${l}"
    file delete -force $cell.mag
    load $cell -force
    box 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l doports 0]]
    save $cell
    load ota
    return $cell
}

# GDS real, excess-64 base-16
proc gdsreal {bytes} {
    binary scan $bytes Wu whole
    set value [expr {($whole & 0xffffffffffffff) / pow(2, 56) * pow(16, (($whole >> 56) & 0x7f) - 64)}]
    return [expr {$whole >> 63 ? -$value : $value}]
}

# Magic leaves EXTBlock (111/0) out of the GDS of a resistor it drew, and
# without it the rppd is no device. The layer is added to the written GDS over
# the poly grown by the given margin, one box before the end of each structure.
proc add_extblock {path margin} {
    set file [open $path rb]
    set data [read $file]
    close $file
    set out ""
    set pos 0
    set layer -1
    set box {}
    while {$pos + 4 <= [string length $data]} {
        binary scan $data @${pos}Sucu length type
        if {$length < 4} break
        set record [string range $data $pos [expr {$pos + $length - 1}]]
        switch $type {
            3 { set meters [gdsreal [string range $record 12 19]] }
            13 { binary scan $record @4S layer }
            16 {
                if {$layer == 5} {
                    binary scan $record @4I* xy
                    foreach {x y} $xy {
                        if {![llength $box]} { set box [list $x $y $x $y] }
                        lassign $box x1 y1 x2 y2
                        set box [list [expr {min($x1, $x)}] [expr {min($y1, $y)}] [expr {max($x2, $x)}] [expr {max($y2, $y)}]]
                    }
                }
            }
            7 {
                if {![llength $box]} { error "no poly in $path" }
                set grow [expr {round($margin * 1e-6 / $meters)}]
                lassign $box x1 y1 x2 y2
                set x1 [expr {$x1 - $grow}]
                set y1 [expr {$y1 - $grow}]
                set x2 [expr {$x2 + $grow}]
                set y2 [expr {$y2 + $grow}]
                append out [binary format SccSccSSccSSccI10Scc 4 8 0 6 13 2 111 6 14 2 0 44 16 3 \
                    [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] 4 17 0]
                set box {}
            }
        }
        append out $record
        incr pos $length
        if {$type == 4} break
    }
    set file [open $path wb]
    puts -nonewline $file $out
    close $file
}

# The rppd cell is drawn, written, given its EXTBlock and read back read-only,
# so that the final GDS carries the layer. The generator's segments sit at a
# pitch of w + 0.48 um, each with its head contact 0.24 um beyond the body,
# and are joined in series by the caller.
proc device_rppd {w l nx} {
    set cell [string map {. p} "rppd_w${w}_l${l}_nx${nx}"]
    file delete -force $cell.mag $cell.gds
    load $cell -force
    box 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $w l $l nx $nx bar 0 doports 0]]
    gds write $cell.gds
    add_extblock $cell.gds 0.18
    load ota
    cellname delete $cell
    gds readonly true
    gds read $cell.gds
    gds readonly false
    load ota
    return $cell
}

# ROWS
# Each row, from the bottom: gap between groups, then groups of abutted
# instances {type w l nf even-strip-net odd-strip-net gate bulk}. A group
# shares one guard ring, so its instances have one finger width. A row of
# 10 um fingers also gives the height above its ring of its first strip lane,
# because its strip lanes run over the row itself.
set dummy {p 5 0.3 1 tail tail tail tail}
set inp {p 5 0.3 3 foldp tail sump tail}
set inn {p 5 0.3 3 foldn tail sumn tail}
set sinkp {n 10 2 3 foldp vss cmc vss}
set sinkn {n 10 2 3 foldn vss cmc vss}
set loadp {p 10 1 1 loadp vloadp vbp vdd}
set loadn {p 10 1 1 loadn vloadn vbp vdd}

set rows {}
# folding sinks interdigitated, NMOS cascodes at the ends
lappend rows [list 1.0 [list [list {n 10 0.5 2 foldp outp gatenp vss} \
    $sinkp $sinkn $sinkp $sinkn $sinkp $sinkn {n 10 0.5 2 foldn outn gatenn vss}]] 1.0]
# NMOS half of the boosters of the NMOS cascodes, reset and power-down switches
lappend rows {1.0 {
    {{n 1 0.13 1 gatenp vss pd vss}}
    {{n 2.5 0.5 1 bnpd bnpf2 vbnc vss}}
    {{n 3.25 1 2 vss bnpf2 vbn vss} {n 3.25 1 2 vss bnpf1 vbn vss}}
    {{n 2.5 0.5 1 bnpf1 gatenp vbnc vss}}
    {{n 1 0.5 1 outp vcm pd vss}}
    {{n 2 0.5 2 outp outn phi1 vss}}
    {{n 1 0.5 1 outn vcm pd vss}}
    {{n 2.5 0.5 1 gatenn bnnf1 vbnc vss}}
    {{n 3.25 1 2 vss bnnf1 vbn vss} {n 3.25 1 2 vss bnnf2 vbn vss}}
    {{n 2.5 0.5 1 bnnf2 bnnd vbnc vss}}
    {{n 1 0.13 1 gatenn vss pd vss}}}}
# PMOS half of the boosters of the NMOS cascodes
lappend rows {3.0 {
    {{p 2.5 1 1 bnpd bnpv bnpd vdd} {p 2.5 1 1 gatenp bnpv bnpd vdd}}
    {{p 2.5 0.5 2 bnpt bnpf2 vlo bnpt} {p 2.5 0.5 2 bnpt bnpf1 sensefoldp bnpt}}
    {{p 2.5 1 2 bnpv bnpt vbp vdd} {p 2.5 0.13 4 vdd bnpv pd vdd}}
    {{p 2.5 0.13 4 vdd bnnv pd vdd} {p 2.5 1 2 bnnv bnnt vbp vdd}}
    {{p 2.5 0.5 2 bnnt bnnf1 sensefoldn bnnt} {p 2.5 0.5 2 bnnt bnnf2 vlo bnnt}}
    {{p 2.5 1 1 gatenn bnnv bnnd vdd} {p 2.5 1 1 bnnd bnnv bnnd vdd}}}}
# input pair, common centroid in one row with dummies at the ends
lappend rows [list 3.0 [list [list $dummy $inp $inn $inn $inp $inn $inp $inp $inn $dummy]]]
# tail and its header split about the axis, PMOS loads interdigitated between the PMOS cascodes
lappend rows [list 3.0 [list [list {p 10 0.13 7 vdd vtail pd vdd} {p 10 1 7 tail vtail vbp vdd} \
    {p 10 0.13 2 vdd vloadp pd vdd} {p 10 0.5 3 outp loadp gatepp vdd} $loadp $loadn $loadn $loadp \
    {p 10 0.5 3 outn loadn gatepn vdd} {p 10 0.13 2 vdd vloadn pd vdd} {p 10 1 7 vtail tail vbp vdd} \
    {p 10 0.13 7 vtail vdd pd vdd}]] 1.0]
# PMOS half of the boosters of the PMOS cascodes, output power-down and reset.
# Every well here is vdd, so the groups sit close enough for their wells to merge.
lappend rows {0.9 {
    {{p 2.5 0.13 4 vdd bppv pd vdd} {p 2.5 1 2 bppv bppf1 vbp vdd} {p 2.5 1 2 bppv bppf2 vbp vdd}
     {p 2.5 0.5 1 gatepp bppf1 vbpc vdd} {p 2.5 0.5 1 bppd bppf2 vbpc vdd}}
    {{p 1 0.13 1 gatepp vdd pdb vdd}}
    {{p 1 0.5 1 outp vcm pdb vdd}}
    {{p 2 0.5 4 outp outn phi1b vdd}}
    {{p 1 0.5 1 outn vcm pdb vdd}}
    {{p 1 0.13 1 gatepn vdd pdb vdd}}
    {{p 2.5 0.5 1 bpnd bpnf2 vbpc vdd} {p 2.5 0.5 1 gatepn bpnf1 vbpc vdd} {p 2.5 1 2 bpnv bpnf2 vbp vdd}
     {p 2.5 1 2 bpnv bpnf1 vbp vdd} {p 2.5 0.13 4 vdd bpnv pd vdd}}}}
# NMOS half of the boosters of the PMOS cascodes
lappend rows {1.0 {
    {{n 2.5 0.5 2 bppf1 bppt senseloadp vss} {n 2.5 0.5 2 bppf2 bppt vhi vss}
     {n 2.5 1 2 vss bppt vbn vss} {n 2.5 1 1 gatepp vss bppd vss} {n 2.5 1 1 bppd vss bppd vss}}
    {{n 2.5 1 1 bpnd vss bpnd vss} {n 2.5 1 1 gatepn vss bpnd vss} {n 2.5 1 2 vss bpnt vbn vss}
     {n 2.5 0.5 2 bpnf2 bpnt vhi vss} {n 2.5 0.5 2 bpnf1 bpnt senseloadn vss}}}}

# TRACKS
# Metal3 lanes below each row for strips and rings, above it for gates, and one
# channel holds the gate lanes of a row and the strip lanes of the next. Nets
# on one lane lie on opposite sides of the axis. In the booster channels a
# quiet net lies between any two booster nodes, because coupling between them
# costs the booster loops several degrees of phase margin.
set lanes {
    {{vss} {foldp} {foldn} {outp outn}}                       {{cmc} {gatenp gatenn}}
    {{bnpf1 bnnf1} {vss} {bnpf2 bnnf2} {vcm} {bnpd bnnd} {outp} {gatenp gatenn} {outn}}
        {{phi1} {pd} {vbnc} {vbn}}
    {{bnpf1 bnnf1} {vdd} {bnpf2 bnnf2} {bnpv bnnv} {gatenp gatenn} {bnpt bnnt} {bnpd bnnd}}
        {{bnpd bnnd} {pd} {sensefoldp sensefoldn} {vbp} {vlo}}
    {{tail} {foldp} {foldn}}                                  {{tail} {sump} {sumn}}
    {{vdd} {vtail} {tail} {vloadp} {vloadn} {loadp} {loadn} {outp outn}}
        {{pd} {vbp} {gatepp gatepn}}
    {{bppf1 bpnf1} {vdd} {bppf2 bpnf2} {bppv bpnv} {bppd bpnd} {vcm} {gatepp gatepn} {outp} {outn}}
        {{phi1b} {pdb} {pd} {vbpc} {vbp}}
    {{bppf1 bpnf1} {vss} {bppf2 bpnf2} {bppt bpnt} {gatepp gatepn} {bppd bpnd}}
        {{senseloadp senseloadn} {vhi} {vbn} {bppd bpnd}}
}

# Metal4 risers join a net's lanes in different channels
set risers {
    vss {-24.0 24.0} vdd {-23.0 23.0} tail 0.0 pd -1.0 vbp 1.0 vbn -2.0 vcm 2.0
    foldp -3.0 foldn 3.0 outp -4.0 outn 4.0 gatenp -5.0 gatenn 5.0 gatepp -6.0 gatepn 6.0
    bnpf1 -10.0 bnnf1 10.0 bnpf2 -15.0 bnnf2 15.0 bnpd -21.0 bnnd 21.0
    bppf1 -11.0 bpnf1 11.0 bppf2 -12.0 bpnf2 12.0 bppd -13.0 bpnd 13.0
}

set lanepitch 0.52
set clearance 0.6

# PLACEMENT AND STRAPS
set next $clearance
set index 0
set spans [dict create]
foreach row $rows {sdlanes gatelanes} $lanes {
    lassign $row gap groups inrow
    set lane [dict create]
    if {$inrow ne ""} {
        set base [expr {$next - $lanepitch + $clearance}]
        foreach names $sdlanes {
            set y [expr {$base + $inrow + [lsearch $sdlanes $names] * $lanepitch}]
            foreach net $names { dict set lane sd,$net $y }
        }
    } else {
        set base [expr {$next + ([llength $sdlanes] - 1) * $lanepitch + $clearance}]
        foreach names $sdlanes {
            set y [expr {$base - $clearance - [lsearch $sdlanes $names] * $lanepitch}]
            foreach net $names { dict set lane sd,$net $y }
        }
    }

    # row width and height
    set width [expr {$gap * ([llength $groups] - 1)}]
    set height 0
    foreach group $groups {
        foreach inst $group {
            lassign $inst type w l nf
            set width [expr {$width + 2 * [halfwidth $l $nf]}]
            set height [expr {max($height, 2 * [halfheight $w])}]
        }
    }
    set top [expr {$base + $height}]
    dict set rowbase $index $base
    dict set rowtop $index $top
    foreach names $gatelanes {
        set y [expr {$top + $clearance + [lsearch $gatelanes $names] * $lanepitch}]
        foreach net $names { dict set lane gate,$net $y }
    }

    set x [expr {-$width / 2.0}]
    foreach group $groups {
        lassign [lindex $group 0] type w
        set net [lindex [lindex $group 0] 7]
        set y [dict get $lane sd,$net]
        pad via1 $x $base
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $base
        dict lappend spans $index,sd,$net $x
        foreach inst $group {
            lassign $inst type w l nf even odd gate bulk
            set half [halfwidth $l $nf]
            set cx [ongrid [expr {$x + $half}]]
            set cy [ongrid [expr {$base + [halfheight $w]}]]
            box 0 0 0 0
            getcell [device $type $w $l $nf] child 0 0 parent ${cx}um ${cy}um
            for {set k 0} {$k <= $nf} {incr k} {
                set net [expr {$k % 2 ? $odd : $even}]
                set sx [expr {$cx + ($k - $nf / 2.0) * [pitch $l]}]
                set y [dict get $lane sd,$net]
                rect metal2 [expr {$sx - 0.1}] [expr {$y - 0.15}] [expr {$sx + 0.1}] $cy
                dict lappend spans $index,sd,$net $sx
            }
            set y [dict get $lane gate,$gate]
            set gx [expr {$cx + ($nf % 2 ? 0 : [pitch $l] / 2.0)}]
            set gy [expr {$cy + $w / 2.0 + 0.22}]
            foreach end {1 -1} {
                set ey [expr {$cy + $end * ($w / 2.0 + 0.22)}]
                rect metal1 [expr {$gx - 0.145}] [expr {$ey - 0.105}] [expr {$gx + 0.145}] [expr {$ey + 0.105}]
            }
            pad via1 $gx $gy 0.1
            rect metal2 [expr {$gx - 0.1}] [expr {$gy - 0.15}] [expr {$gx + 0.1}] [expr {$y + 0.15}]
            dict lappend spans $index,gate,$gate $gx
            set x [expr {$x + 2 * $half}]
        }
        set x [expr {$x + $gap}]
    }

    # lanes of this row
    foreach key [dict keys $lane] {
        set net [lindex [split $key ,] 1]
        if {![dict exists $spans $index,$key]} { error "lane $key of row $index is empty" }
        set xs [dict get $spans $index,$key]
        set y [dict get $lane $key]
        foreach sx $xs { pad via2 $sx $y }
        if {[dict exists $risers $net]} {
            foreach rx [dict get $risers $net] {
                lappend xs $rx
                pad via3 $rx $y
            }
            dict lappend riserlanes $net $y
        }
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.15}]
        dict set lastlane $net $y
        dict lappend channels $net $index
    }
    set next [expr {$top + $clearance + [llength $gatelanes] * $lanepitch}]
    incr index
}

# RISERS
dict for {net indices} $channels {
    if {[llength $indices] > 1 && ![dict exists $risers $net]} { error "$net needs a riser" }
}
foreach {net xs} $risers {
    if {![dict exists $riserlanes $net]} { error "riser $net has no lane" }
    set ys [dict get $riserlanes $net]
    foreach rx $xs {
        rect metal4 [expr {$rx - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
            [expr {$rx + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    }
}

# COMPENSATION CAPACITORS
# MIM above the rows: the bottom plate reaches its supply riser on metal5, the
# top plate its gate riser through TopMetal1 and an island of metal5. The NMOS
# cascode boosters have a series rppd instead, placed outside the supply risers
# level with the input pair, where no lane reaches.
set mim [device_mim 8 8]
set zerox 27.5
set zerowidth 0.5
set zerolength 9.6
set zero [device_rppd $zerowidth $zerolength 3]
set zeropitch [expr {$zerowidth + 0.48}]
set zerohead [expr {$zerolength / 2.0 + 0.24}]
foreach {gate supply low high} {gatenp vss 0 2 gatepp vdd 4 5} {
    set y [expr {([dict get $rowtop $low] + [dict get $rowbase $high]) / 2.0}]
    foreach side {-1 1} {
        set net [expr {$side < 0 ? $gate : "[string range $gate 0 end-1]n"}]
        set gx [lindex [dict get $risers $net] 0]
        set sx [lindex [dict get $risers $supply] [expr {$side > 0}]]
        set cx [expr {$gx + $side * 10.0}]
        box 0 0 0 0
        getcell $mim child 0 0 parent [ongrid $cx]um [ongrid $y]um
        rect metal5 [expr {min($sx, $cx)}] [expr {$y - 0.5}] [expr {max($sx, $cx)}] [expr {$y + 0.5}]
        pad via4 $sx $y
        if {$gate eq "gatepp"} {
            rect metal6 [expr {min($gx, $cx)}] [expr {$y - 0.85}] [expr {max($gx, $cx)}] [expr {$y + 0.85}]
            rect metal5 [expr {$gx - 1.2}] [expr {$y - 1.2}] [expr {$gx + 1.2}] [expr {$y + 1.2}]
            rect metal6 [expr {$gx - 1.3}] [expr {$y - 1.3}] [expr {$gx + 1.3}] [expr {$y + 1.3}]
            pad via5 $gx $y 0.85
            pad via4 $gx $y
            continue
        }

        # series resistor, outer segment to the plate, inner one to the gate.
        # The resistor cell carries its own substrate tie ring, which must keep
        # 0.24 um from every well, so it sits a little below the middle of the gap.
        set rx [expr {$side * $zerox}]
        set ry [expr {([dict get $rowtop 2] + [dict get $rowbase 4]) / 2.0 - 0.2}]
        box 0 0 0 0
        getcell $zero child 0 0 parent [ongrid $rx]um [ongrid $ry]um
        set outer [expr {$rx + $side * $zeropitch}]
        set inner [expr {$rx - $side * $zeropitch}]
        set top [expr {$ry + $zerohead}]
        set bottom [expr {$ry - $zerohead}]
        rect metal2 [expr {min($outer, $rx) - 0.18}] [expr {$top - 0.185}] [expr {max($outer, $rx) + 0.18}] [expr {$top + 0.185}]
        rect metal2 [expr {min($inner, $rx) - 0.18}] [expr {$bottom - 0.185}] [expr {max($inner, $rx) + 0.18}] [expr {$bottom + 0.185}]

        # plate out and up to the outer head
        rect metal6 [expr {min($outer, $cx) - 0.85}] [expr {$y - 0.85}] [expr {max($outer, $cx) + 0.85}] [expr {$y + 0.85}]
        rect metal6 [expr {$outer - 0.85}] $y [expr {$outer + 0.85}] $bottom
        rect metal5 [expr {$outer - 1.2}] [expr {$bottom - 1.2}] [expr {$outer + 1.2}] [expr {$bottom + 1.2}]
        rect metal6 [expr {$outer - 1.3}] [expr {$bottom - 1.3}] [expr {$outer + 1.3}] [expr {$bottom + 1.3}]
        pad via5 $outer $bottom 0.85
        foreach layer {metal2 metal3 metal4} { pad $layer $outer $bottom 0.2 }
        foreach via {via4 via3 via2} { pad $via $outer $bottom }

        # inner head over to the gate riser, which is extended up on metal4
        foreach layer {metal2 metal3 metal4} { pad $layer $inner $top 0.2 }
        foreach via {via2 via3 via4} { pad $via $inner $top }
        rect metal5 [expr {min($inner, $gx) - 0.5}] [expr {$top - 0.5}] [expr {max($inner, $gx) + 0.5}] [expr {$top + 0.5}]
        pad via4 $gx $top
        set riser [tcl::mathfunc::max {*}[dict get $riserlanes $net]]
        rect metal4 [expr {$gx - 0.15}] $riser [expr {$gx + 0.15}] [expr {$top + 0.15}]
    }
}

# PORTS
set ports {sump sumn outp outn vcm phi1 phi1b pd pdb vdd vss vbp vbn vbnc vbpc vlo vhi cmc
    foldp foldn loadp loadn sensefoldp sensefoldn senseloadp senseloadn}
set number 1
foreach net $ports {
    if {[dict exists $risers $net]} {
        set x [lindex [dict get $risers $net] 0]
        set layer metal4
    } else {
        set x [lindex [dict get $spans [lindex [dict keys $spans *,$net] 0]] 0]
        set layer metal3
    }
    set y [dict get $lastlane $net]
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $net c $layer
    port make $number
    incr number
}

save ota
gds write ota.gds
quit -noprompt
