drc off
units microns
cellname create core1_parts
load core1_parts

proc um {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# devices in x order: label, kind, w, l, drain, gate, source
# C1b's switches mirror C1a's about the gap between the two capacitors
set devices(c1a) {
    pb1.nd  n 1   0.45 b1a  P1AB b1a
    pb1.n   n 2   0.45 b1a  P1A  VREFH
    pb1.pd  p 2   0.4  b1a  P1A  b1a
    pb1.p   p 4   0.4  b1a  P1AB VREFH
    sb1.p   p 4   0.4  OUT  S1AB b1a
    sb1.pd  p 2   0.4  OUT  S1A  OUT
    sb1.n   n 2   0.45 OUT  S1A  b1a
    sb1.nd  n 1   0.45 OUT  S1AB OUT
    pa1     n 0.3 0.45 a1a  P1A  VREFL
    sa1     n 0.3 0.45 S    S1A  a1a
}
set devices(c1b) {
    sa2     n 0.3 0.45 S    S1B  a1b
    pa2     n 0.3 0.45 a1b  P1B  VREFL
    sb2.nd  n 1   0.45 OUT  S1BB OUT
    sb2.n   n 2   0.45 OUT  S1B  b1b
    sb2.pd  p 2   0.4  OUT  S1B  OUT
    sb2.p   p 4   0.4  OUT  S1BB b1b
    pb2.p   p 4   0.4  b1b  P1BB VREFH
    pb2.pd  p 2   0.4  b1b  P1B  b1b
    pb2.n   n 2   0.45 b1b  P1B  VREFH
    pb2.nd  n 1   0.45 b1b  P1BB b1b
}

# discriminator, drawn from its xschem netlist with IN on OUT and IBIAS on IDISC
# M1, M2, MT3: split into equal fingers, input pair as ABBA
set devices(front) {
    MB0   p 2   2    IDISC IDISC VDDA
    MB1   p 2   2    NB   IDISC VDDA
    MB2   n 2   2    NB   NB    VSS
    MNXA  n 0.5 0.45 INP  RB    VREFL
    MPXA  p 1   0.4  INP  R     VREFL
    MNXB  n 0.5 0.45 INM  RB    OUT
    MPXB  p 1   0.4  INM  R     OUT
    MNXC  n 0.5 0.45 INP  R     OUT
    MPXC  p 1   0.4  INP  RB    OUT
    MNXD  n 0.5 0.45 INM  R     VREFH
    MPXD  p 1   0.4  INM  RB    VREFH
    MNR   n 0.5 0.45 RB   R     VSS
    MPR   p 1   0.4  RB   R     VDDA
}
set devices(first) {
    MT1   n 4   2    CS1  NB    VSS
    MH1   n 2   2    HS   NB    VSS
    MKD1  n 0.5 4    D1   NB    VSS
    MP1   p 0.5 0.5  D1   D1    VDDA
    MH2   n 0.5 0.45 D1   EV    HS
    M1.a  n 2   0.5  D1   INP   CS1
    M2.a  n 2   0.5  D2   INM   CS1
    M2.b  n 2   0.5  D2   INM   CS1
    M1.b  n 2   0.5  D1   INP   CS1
    MP2   p 0.5 0.5  D2   D2    VDDA
    MKD2  n 0.5 4    D2   NB    VSS
}
set devices(second) {
    MT2   n 4   2    CS2  NB    VSS
    M3    n 1   0.5  E1   D1    CS2
    M4    n 1   0.5  E2   D2    CS2
    MP3   p 0.5 0.5  E1   E1    VDDA
    MP4   p 0.5 0.5  E2   E2    VDDA
    MKE1  n 0.5 4    E1   NB    VSS
    MKE2  n 0.5 4    E2   NB    VSS
}
set devices(back) {
    MT3.a n 5   2    CS3  NB    VSS
    MT3.b n 5   2    CS3  NB    VSS
    MKG2  n 0.5 4    G2   NB    VSS
    M6    n 0.6 0.5  G2   E2    CS3
    MP9   p 0.5 0.5  G2   G2    VDDA
    MP10  p 0.5 0.5  X    G2    VDDA
    M5    n 0.6 0.5  X    E1    CS3
    MQ    p 2   0.4  Y    X     VDDA
    MS    n 2   2    Y    NB    VSS
    MI1   n 0.5 0.45 XB   Y     VSS
    MI2   p 0.5 0.4  XB   Y     VDDA
    MI3   n 1   0.45 EV   XB    VSS
    MI4   p 2   0.4  EV   XB    VDDA
}
set sections {c1a c1b front first second back}

# drains on the right in these sections, so that C1b's switches mirror C1a's terminal by terminal
set mirrored {c1b}

# channel tracks, bottom to top, one list for each section; a net that several sections use
# keeps its place, so its track runs straight through, and a track is reused where its nets'
# spans do not meet; each high-impedance node of the discriminator has a free track on
# either side, because coupling to the next track is most of its wiring capacitance
# S1A and S1B keep clear of the plate tracks, which leaves each plate coupled about equally
# to its swap and precharge gates
set order(c1a)    {VSS S  a1a P1A -   VREFL b1a OUT VREFH S1A -   -   -   -   -   S1AB P1AB VDDA}
set order(c1b)    {VSS S  a1b P1B -   VREFL b1b OUT VREFH S1B -   -   -   -   -   S1BB P1BB VDDA}
set order(front)  {VSS NB RB  R   IDISC VREFL - OUT VREFH -   INP -   -   INM -   -    -    VDDA}
set order(first)  {VSS NB CS1 -   D1  -     D2  -   HS  -   INP -   -   INM -   -    EV   VDDA}
set order(second) {VSS NB CS2 -   D1  -     D2  -   E1  -   E2  -   -   -   -   -    EV   VDDA}
set order(back)   {VSS NB CS3 -   Y   -     XB  -   E1  -   E2  -   G2  -   X   -    EV   VDDA}
set pitch 0.5
set tracks [llength $order(c1a)]

# rows: NMOS diffusion tops at ynmos, PMOS diffusion bottoms at ypmos
set ynmos 0
set shift 0.135
set channel [expr {$ynmos + 1.2}]
set ypmos [expr {$channel + $pitch * ($tracks - 1) + 1.2}]
foreach section $sections {
    set index 0
    foreach net $order($section) {
        set y [expr {$channel + $pitch * $index}]
        if {$net ne "-"} {
            if {[info exists track($net)] && $track($net) != $y} {
                error "$net sits on two tracks"
            }
            set track($net) $y
            set pins($net) {}
        }
        incr index
    }
}

# gates rise on Metal4 and sources and drains on Metal2, which keeps the coupling between
# a device's own terminals low; contacts sit 0.22 um from the gate, the poly contact
# 0.3 um so that its M1 clears theirs, and with one poly contact the generator shifts
# the diffusion 0.135 um off the origin
set gap 0.6
set x 2.0
foreach section $sections {
    set start $x
    foreach {label kind w l drain gate source} $devices($section) {
        set half [expr {$l / 2.0 + 0.37}]
        set space [expr {$w < 0.5 ? 1.5 : $gap}]
        set x [expr {$x + $half + $space - $gap}]
        set key "$kind $w $l"
        if {![info exists made($key)]} {
            if {$kind eq "n"} {
                set made($key) [magic::gencell_makecell sg13g2::sg13_hv_nmos \
                    w $w l $l nf 1 topc 0 botc 1 gate_to_diffcont 0.22 gate_to_polycont 0.3]
            } else {
                set made($key) [magic::gencell_makecell sg13g2::sg13_hv_pmos \
                    w $w l $l nf 1 topc 1 botc 0 gate_to_diffcont 0.22 gate_to_polycont 0.3]
            }
        }
        if {$kind eq "n"} {
            set y [expr {$ynmos - $w / 2.0 - $shift}]
            set centre [expr {$y + $shift}]
            set poly [expr {$centre - $w / 2.0 - 0.3}]
            set reach 0.5
            set toward up
        } else {
            set y [expr {$ypmos + $w / 2.0 + $shift}]
            set centre [expr {$y - $shift}]
            set poly [expr {$centre + $w / 2.0 + 0.3}]
            set reach -0.5
            set toward down
        }
        place $made($key) $x $y
        if {$w < 0.5} {
            # a 0.3 um device alone gives 0.84 um of thick oxide, under the 0.86 um minimum;
            # a p+ island in the substrate above it widens the oxide
            rect hvpsd [expr {$x - $half}] [expr {$ynmos + 0.6}] [expr {$x + $half}] [expr {$ynmos + 1.1}]
        }
        set side [expr {$l / 2.0 + 0.22}]
        set drainside [expr {[lsearch $mirrored $section] < 0 ? -$side : $side}]
        foreach contact [list [expr {$x - $side}] [expr {$x + $side}]] {
            rect metal1 [expr {$contact - 0.1}] $centre [expr {$contact + 0.1}] [expr {$centre + $reach}]
        }
        rect metal2 [expr {$x - 0.115}] [expr {$poly - 0.2}] [expr {$x + 0.115}] [expr {$poly + 0.2}]
        rect metal2 [expr {$x - 0.115}] $poly [expr {$x + 0.115}] [expr {$poly - 0.9 * $reach}]
        if {$gate eq $drain} {
            # diode: gate to drain on Metal1, no riser of its own
            set tie [expr {$x + $drainside}]
            rect metal1 [expr {min($tie, $x) - 0.1}] [expr {$poly - 0.105}] [expr {max($tie, $x)}] [expr {$poly + 0.105}]
            rect metal1 [expr {$tie - 0.1}] $centre [expr {$tie + 0.1}] $poly
        } else {
            square via2 $x $poly 0.1
            rect metal3 [expr {$x - 0.15}] [expr {$poly - 0.25}] [expr {$x + 0.15}] [expr {$poly + 0.25}]
            square via3 $x $poly 0.1
            lappend pins($gate) [list $x $poly $toward metal4]
        }
        lappend pins($drain) [list [expr {$x + $drainside}] $centre $toward metal2]
        lappend pins($source) [list [expr {$x - $drainside}] $centre $toward metal2]
        set xdevice($label) $x
        set end [expr {$x + $half}]
        set x [expr {$end + $space}]
    }
    set span($section) [list $start $end]
}
set xend [expr {$x + 1.4}]

# substrate and well ties
set ytap [expr {$ynmos - 5.0 - 0.3 - 1.2}]
rect hvptap 0 $ytap $xend [expr {$ytap + 0.5}]
rect hvptapc 0.2 [expr {$ytap + 0.17}] [expr {$xend - 0.2}] [expr {$ytap + 0.33}]
rect metal1 0.1 [expr {$ytap + 0.1}] [expr {$xend - 0.1}] [expr {$ytap + 0.4}]
square via1 0.6 [expr {$ytap + 0.25}] 0.1
lappend pins(VSS) [list 0.6 [expr {$ytap + 0.25}] up metal2]

set ytie [expr {$ypmos + 4.0 + 0.3 + 1.2}]
rect hvntap 0 $ytie $xend [expr {$ytie + 0.5}]
rect hvntapc 0.2 [expr {$ytie + 0.17}] [expr {$xend - 0.2}] [expr {$ytie + 0.33}]
rect metal1 0.1 [expr {$ytie + 0.1}] [expr {$xend - 0.1}] [expr {$ytie + 0.4}]
square via1 1.2 [expr {$ytie + 0.25}] 0.1
lappend pins(VDDA) [list 1.2 [expr {$ytie + 0.25}] down metal2]
rect nwell -1.0 [expr {$ypmos - 1.0}] [expr {$xend + 1.0}] [expr {$ytie + 1.5}]

# capacitor array over the switches: dummies left, right and above C1a and C1b
set cap [magic::gencell_makecell sg13g2::cap_cmim w 8.11 l 8.11]
set plate 4.655
set inner 3.855
set cpitch 10.4
set xmid [expr {([lindex $span(c1a) 0] + [lindex $span(c1b) 1]) / 2.0}]
set yedge [expr {$ytie + 0.5 + 4.0}]
set ylow [expr {$yedge + $plate}]
set yhigh [expr {$ylow + $cpitch}]
foreach column {0 1 2 3} {
    set xcap($column) [expr {$xmid + ($column - 1.5) * $cpitch}]
    place $cap $xcap($column) $ylow
    place $cap $xcap($column) $yhigh
}

# C1a and C1b: top plate down on TopMetal1, bottom plate down on Metal5
# The top plate drops between its own precharge and swap switches, where no other gate rises
# beside it. A complement gate next to it would put its whole swing onto the plate after the
# swap has opened, and that charge is lost at the precharge.
foreach {column sign top bottom swap precharge} {1 -1 a1a b1a sa1 pa1 2 1 a1b b1b sa2 pa2} {
    set xtop [expr {($xdevice($swap) + $xdevice($precharge)) / 2.0}]
    set xbottom [expr {$xcap($column) + $sign * 2.0}]
    rect metal6 [expr {$xtop - 1.0}] [expr {$yedge - 3.6}] [expr {$xtop + 1.0}] $ylow
    rect metal5 [expr {$xtop - 1.0}] [expr {$yedge - 3.6}] [expr {$xtop + 1.0}] [expr {$yedge - 1.6}]
    square via5 $xtop [expr {$yedge - 2.3}] 0.31
    square via4 $xtop [expr {$yedge - 3.3}] 0.1
    lappend pins($top) [list $xtop [expr {$yedge - 3.3}] down metal4]
    rect metal5 [expr {$xbottom - 0.5}] [expr {$yedge - 2.6}] [expr {$xbottom + 0.5}] $yedge
    square via4 $xbottom [expr {$yedge - 2.3}] 0.1
    lappend pins($bottom) [list $xbottom [expr {$yedge - 2.3}] down metal4]
}

# dummies: plates tied to each other and to VSS
foreach {left right} {0 1 1 2 2 3} {
    rect metal5 [expr {$xcap($left) + $plate}] [expr {$yhigh - 1.5}] [expr {$xcap($right) - $plate}] [expr {$yhigh + 1.5}]
    rect metal6 [expr {$xcap($left) + 3.0}] [expr {$yhigh - 1.0}] [expr {$xcap($right) - 3.0}] [expr {$yhigh + 1.0}]
    square via5 [expr {($xcap($left) + $xcap($right)) / 2.0}] $yhigh 0.31
}
foreach column {0 3} {
    set xc $xcap($column)
    rect metal5 [expr {$xc - 1.5}] [expr {$ylow + $plate}] [expr {$xc + 1.5}] [expr {$yhigh - $plate}]
    rect metal6 [expr {$xc - 1.0}] [expr {$ylow + 3.0}] [expr {$xc + 1.0}] [expr {$yhigh - 3.0}]
    square via5 $xc [expr {($ylow + $yhigh) / 2.0}] 0.31
}
rect metal5 [expr {$xcap(0) - 0.5}] [expr {$yedge - 2.6}] [expr {$xcap(0) + 0.5}] $yedge
square via4 $xcap(0) [expr {$yedge - 2.3}] 0.1
lappend pins(VSS) [list $xcap(0) [expr {$yedge - 2.3}] down metal4]

# channel: a Metal3 track per net, risers on Metal2 and Metal4
foreach net [array names pins] {
    set ty $track($net)
    set xs {}
    foreach pin $pins($net) {
        lassign $pin px py toward layer
        lappend xs $px
        if {$toward eq "up"} {
            rect $layer [expr {$px - 0.1}] [expr {$py - 0.15}] [expr {$px + 0.1}] [expr {$ty + 0.15}]
        } else {
            rect $layer [expr {$px - 0.1}] [expr {$ty - 0.15}] [expr {$px + 0.1}] [expr {$py + 0.15}]
        }
        square [expr {$layer eq "metal2" ? "via2" : "via3"}] $px $ty 0.1
    }
    set xs [lsort -real $xs]
    set from [expr {[lindex $xs 0] - 0.15}]
    set to [expr {[lindex $xs end] + 0.15}]
    if {![info exists taken($ty)]} {
        set taken($ty) {}
    }
    foreach {other left right} $taken($ty) {
        if {$from < $right + 0.3 && $to > $left - 0.3} {
            error "tracks of $net and $other overlap"
        }
    }
    lappend taken($ty) $net $from $to
    rect metal3 $from [expr {$ty - 0.1}] $to [expr {$ty + 0.1}]
    set xlabel($net) [expr {$from + 0.02}]
}

# Magic's hierarchical thick-oxide output disagrees between the devices and the top cell,
# so the core is written flat
select top cell
flatten -nolabels core1
load core1

# ports on the tracks, in the order of the .subckt line
set ports {S OUT VREFL VREFH R EV S1A S1AB S1B S1BB P1A P1AB P1B P1BB IDISC VDDA VSS}
set number 1
foreach net $ports {
    box values [um $xlabel($net)] [um [expr {$track($net) - 0.1}]] [um $xlabel($net)] [um [expr {$track($net) + 0.1}]]
    label $net FreeSans 0.2 0 0 0 c metal3
    port make $number
    incr number
}

# plate nets named, not ports
foreach net {a1a a1b b1a b1b} {
    box values [um $xlabel($net)] [um [expr {$track($net) - 0.1}]] [um $xlabel($net)] [um [expr {$track($net) + 0.1}]]
    label $net FreeSans 0.2 0 0 0 c metal3
}

select top cell
file mkdir build/layout
gds write build/layout/core1.gds
puts "core1 written"
quit -noprompt
