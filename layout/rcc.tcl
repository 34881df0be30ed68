# rcc: the replica chopped comparator, drawn from the kit's device generators.
# make layout, or from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rcc.tcl
# reads build/layout/comp.mag and writes build/layout/rcc.mag and its device cells.
#
# Floor plan (y up): the six MIM units at the bottom (Cr1 Cr2 Cl Cs Cr3 Cr4), the PMOS row,
# a channel of horizontal metal3 tracks (one a net), the NMOS row, a metal1 vss band, a
# metal1 vdd band, the two comparators upside down (xsense, and xreplica flipped about the
# axis as well, pin edges facing each other, inputs next to the channel) and a metal1 vss
# band on top. Every device terminal leaves its row on a metal2 column to its net's track;
# comparator pins and capacitor plates reach their tracks on metal4 columns. The chopper
# sits under the axis in mirrored order.

set here [file dirname [file normalize [info script]]]
source [file join $here place_rcc.tcl]
set build [file normalize [file join $here .. build layout]]
cd $build

# ---------------------------------------------------------------- drawing

proc um {v} { return "[rccgeo::snap $v]um" }

proc pbox {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# pads of each metal around a via, half sizes (um); contacts, half sizes
array set padh {1 0.16 2 0.2 3 0.2 4 0.2}
array set cuth {1 0.13 2 0.14 3 0.16}
set metal {0 locali 1 metal1 2 metal2 3 metal3 4 metal4}

# vias from metal level a up to level b at (x, y)
proc vias {x y a b} {
    global padh cuth metal
    for {set l $a} {$l <= $b} {incr l} {
        set h $padh($l)
        # a metal3 pad off a track needs the minimum area of metal3
        if {$l == 3 && $a < 3 && $b > 3} { set h 0.26 }
        pbox [dict get $metal $l] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set l $a} {$l < $b} {incr l} {
        set h $cuth($l)
        pbox via$l [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# wire widths: metal2 columns, metal3 tracks, metal4 columns
set w2 0.3
set w3 0.4
set w4 0.4
set pitch3 0.8

# ------------------------------------------------------------- devices

# one device cell for each kind; its terminals read back from the .mag the generator wrote
# a device cell from the kit's generator, written to the layout folder; returns its
# name and the text of its .mag file
proc generated {device args} {
    box 0 0 0 0
    magic::gencell $device gen_tmp {*}$args
    set def [instance list celldef gen_tmp]
    select cell gen_tmp
    delete
    writeall force $def
    set f [open $def.mag]
    set text [read $f]
    close $f
    return [list $def $text]
}

proc mos_kind {type w l gateside} {
    global kinds
    set key "$type $w $l $gateside"
    if {[info exists kinds($key)]} { return $kinds($key) }
    set top [expr {$gateside eq "top"}]
    lassign [generated sky130::sky130_fd_pr__$type w $w l $l nf 1 m 1 \
        guard 1 glc 1 grc 1 gtc 1 gbc 1 topc $top botc [expr {1 - $top}] \
        full_metal 1 viasrc 100 viadrn 100 viagate 100] def text
    set terms [rccgeo::mos_terms [rccgeo::mag_rects $text metal1] $gateside]
    set tap [expr {[string match n* $type] ? "psubdiff" : "nsubdiff"}]
    set ring [rccgeo::bbox [concat [rccgeo::mag_rects $text $tap] \
                                   [rccgeo::mag_rects $text ${tap}cont]]]
    set conts [lsort -real -index 3 [rccgeo::mag_rects $text ${tap}cont]]
    lassign [lindex $conts end] - cy1 - cy2
    set kinds($key) [dict create def $def terms $terms ring $ring side [expr {$cy2 - $cy1}] \
                         type $type]
    return $kinds($key)
}

proc cap_kind {} {
    global capkind
    if {[info exists capkind]} { return $capkind }
    lassign [generated sky130::sky130_fd_pr__cap_mim_m3_1 w 17.5 l 17.5 nx 1 ny 1] def text
    set m4 [rccgeo::merge_groups [rccgeo::mag_rects $text metal4]]
    # the top plate is the widest metal4 group, the bottom-plate strip the other one
    set m4 [lsort -real -index 0 $m4]
    set capkind [dict create def $def top [lindex $m4 0] bottom [lindex $m4 end] \
                     plate [rccgeo::bbox [rccgeo::mag_rects $text metal3]]]
    return $capkind
}

# device list: name type w l (the schematic's sizes)
set devices {
    Mbias  nfet_01v8 2    1
    Mboff  nfet_01v8 0.42 0.15
    Mienp  pfet_01v8 0.84 0.15
    Mienn  nfet_01v8 0.42 0.15
    Miphp  pfet_01v8 0.84 0.15
    Miphn  nfet_01v8 0.42 0.15
    Miphbp pfet_01v8 0.84 0.15
    Miphbn nfet_01v8 0.42 0.15
    Mc1n   nfet_01v8 0.42 0.15
    Mc1p   pfet_01v8 0.42 0.15
    Mc2n   nfet_01v8 0.42 0.15
    Mc2p   pfet_01v8 0.42 0.15
    Mc3n   nfet_01v8 0.42 0.15
    Mc3p   pfet_01v8 0.42 0.15
    Mc4n   nfet_01v8 0.42 0.15
    Mc4p   pfet_01v8 0.42 0.15
    Mc5n   nfet_01v8 0.42 0.15
    Mc5p   pfet_01v8 0.42 0.15
    Mc6n   nfet_01v8 0.42 0.15
    Mc6p   pfet_01v8 0.42 0.15
    Mc7n   nfet_01v8 0.42 0.15
    Mc7p   pfet_01v8 0.42 0.15
    Mc8n   nfet_01v8 0.42 0.15
    Mc8p   pfet_01v8 0.42 0.15
    Mtie   nfet_01v8 0.42 0.15
    Mupn   nfet_01v8 0.42 0.15
    Mupp   pfet_01v8 0.42 0.15
    Mdumpn nfet_01v8 0.42 0.15
    Mdumpp pfet_01v8 0.42 0.15
    Mshrn  nfet_01v8 0.42 0.15
    Mshrp  pfet_01v8 0.42 0.15
    Mpren  nfet_01v8 0.42 0.15
    Mprep  pfet_01v8 0.42 0.15
    Mhsn   nfet_01v8 0.42 0.15
    Mhsp   pfet_01v8 0.42 0.15
    Mhln   nfet_01v8 0.42 0.15
    Mhlp   pfet_01v8 0.42 0.15
}

# columns, left to right: {NMOS PMOS mirrored}; "-" leaves a row empty. The chopper
# (c1 Mboff c2 c3 c4 | c8 c7 c6 Mtie c5) is mirrored about the axis: position i from the
# axis on the left holds the sensing switch whose replica counterpart sits at position i
# on the right (rccgeo::mirrored_order), Mboff standing opposite Mtie.
set chopper_left {c1 boff c2 c3 c4}
set counterpart {c1 c5 boff tie c2 c6 c3 c7 c4 c8}
set chopper [rccgeo::mirrored_order $chopper_left $counterpart]
set colmos {
    c1 {Mc1n Mc1p} c2 {Mc2n Mc2p} c3 {Mc3n Mc3p} c4 {Mc4n Mc4p}
    c5 {Mc5n Mc5p} c6 {Mc6n Mc6p} c7 {Mc7n Mc7p} c8 {Mc8n Mc8p}
    boff {Mboff -} tie {Mtie -}
}
set outer_left  {{Mbias - 0} {Mienn Mienp 0} {Miphn Miphp 0} {Miphbn Miphbp 0}}
set outer_right {{Mupn Mupp 1} {Mdumpn Mdumpp 1} {Mshrn Mshrp 1} {Mpren Mprep 1}
                 {Mhsn Mhsp 1} {Mhln Mhlp 1}}

# ----------------------------------------------------------- connections
# One line for each terminal. left/right are the two diffusion strips (source and drain
# are interchangeable), gate the poly; tie draws the body tie of the device's guard
# ring onto its row's rail (NMOS to vss, PMOS to vdd). rcc has no dummy devices.

set terms {}
proc term {dev which net} { global terms; lappend terms [list $dev $which $net] }
set ties {}
proc tie {dev} { global ties; lappend ties $dev }

# bias diode and its switch-off
term Mbias left  vss
term Mbias gate  ib
term Mbias right ib
tie  Mbias
term Mboff left  ib
term Mboff gate  enb
term Mboff right vss
tie  Mboff
# inverters: en -> enb, ph -> phn, phb -> phbn
term Mienn left  vss
term Mienn gate  en
term Mienn right enb
tie  Mienn
term Mienp left  vdd
term Mienp gate  en
term Mienp right enb
tie  Mienp
term Miphn left  vss
term Miphn gate  ph
term Miphn right phn
tie  Miphn
term Miphp left  vdd
term Miphp gate  ph
term Miphp right phn
tie  Miphp
term Miphbn left  vss
term Miphbn gate  phb
term Miphbn right phbn
tie  Miphbn
term Miphbp left  vdd
term Miphbp gate  phb
term Miphbp right phbn
tie  Miphbp
# chopper, sensing half (outer strip to the ramp or V_TH, inner strip to the input)
term Mc1n left  vc1
term Mc1n gate  phb
term Mc1n right sp
tie  Mc1n
term Mc1p left  vc1
term Mc1p gate  phbn
term Mc1p right sp
tie  Mc1p
term Mc2n left  vth
term Mc2n gate  ph
term Mc2n right sp
tie  Mc2n
term Mc2p left  vth
term Mc2p gate  phn
term Mc2p right sp
tie  Mc2p
term Mc3n left  vth
term Mc3n gate  phb
term Mc3n right sn
tie  Mc3n
term Mc3p left  vth
term Mc3p gate  phbn
term Mc3p right sn
tie  Mc3p
term Mc4n left  vc2
term Mc4n gate  ph
term Mc4n right sn
tie  Mc4n
term Mc4p left  vc2
term Mc4p gate  phn
term Mc4p right sn
tie  Mc4p
# chopper, replica half, mirrored: outer strip on the right
term Mc5n right vc2
term Mc5n gate  rw2
term Mc5n left  rp
tie  Mc5n
term Mc5p right vc2
term Mc5p gate  rw2b
term Mc5p left  rp
tie  Mc5p
term Mc6n right vth
term Mc6n gate  ph
term Mc6n left  rp
tie  Mc6n
term Mc6p right vth
term Mc6p gate  phn
term Mc6p left  rp
tie  Mc6p
term Mc7n right vth
term Mc7n gate  phb
term Mc7n left  rn
tie  Mc7n
term Mc7p right vth
term Mc7p gate  phbn
term Mc7p left  rn
tie  Mc7p
term Mc8n right vc1
term Mc8n gate  rw1
term Mc8n left  rn
tie  Mc8n
term Mc8p right vc1
term Mc8p gate  rw1b
term Mc8p left  rn
tie  Mc8p
term Mtie left  vss
term Mtie gate  enb
term Mtie right rp
tie  Mtie
# threshold-advance loop
term Mupn left  icp
term Mupn gate  up
term Mupn right cs
tie  Mupn
term Mupp left  icp
term Mupp gate  upb
term Mupp right cs
tie  Mupp
term Mdumpn left  icp
term Mdumpn gate  upb
term Mdumpn right vref
tie  Mdumpn
term Mdumpp left  icp
term Mdumpp gate  up
term Mdumpp right vref
tie  Mdumpp
term Mshrn left  cs
term Mshrn gate  shr
term Mshrn right vth
tie  Mshrn
term Mshrp left  cs
term Mshrp gate  shrb
term Mshrp right vth
tie  Mshrp
# Mpre's cs strip on the right, away from its PMOS gate column: preb's column runs the
# whole channel and would couple 1.4 fF onto cs against 0.3 fF from pre
term Mpren left  vref
term Mpren gate  pre
term Mpren right cs
tie  Mpren
term Mprep left  vref
term Mprep gate  preb
term Mprep right cs
tie  Mprep
term Mhsn left  cs
term Mhsn gate  enb
term Mhsn right vref
tie  Mhsn
term Mhsp left  cs
term Mhsp gate  en
term Mhsp right vref
tie  Mhsp
term Mhln left  vth
term Mhln gate  enb
term Mhln right vref
tie  Mhln
term Mhlp left  vth
term Mhlp gate  en
term Mhlp right vref
tie  Mhlp

# comparator pins: instance pin net
set pins {}
proc pin {inst p net} { global pins; lappend pins [list $inst $p $net] }
pin xsense   en  en
pin xsense   nb  ib
pin xsense   inp sp
pin xsense   inn sn
pin xsense   out s
pin xreplica en  en
pin xreplica nb  ib
pin xreplica inp rp
pin xreplica inn rn
pin xreplica out r

# capacitors, left to right: name top-plate net (bottom plates on vss). C_L left of C_S,
# under the chopper that shares vth; C_S right, under the loop's switches, its only load
set caps {XCr1 vref XCr2 vref XCl vth XCs cs XCr3 vref XCr4 vref}

# channel tracks, bottom (PMOS side) to top (NMOS side); a|b shares one row, a on the
# left half and b on the right; "-" is an empty row. The quiet analog nets lie together at
# the bottom (vth between vdd and vref). The ramps run from the left edge to the chopper
# and all that they carry adds to the integrators' capacitors: vc1 lies between cs and
# icp, which stop short of it, and vc2 between empty rows. The comparator inputs lie at
# the top, under the NMOS row next to the comparators' inputs, so that the inputs' metal4
# columns are short, and the comparator outputs above them; the rows beside them hold
# nothing over their stretches (shrb and r start right of rp, s ends left of sp), so no
# shield is needed. The replica chopper's gate lines rw2 and rw2b share the rows of ph
# and phb, which end left of where they start. Which of the loop's gate lines couples
# onto cs and vth, and by how much, sets a charge that each period leaves on C_S and C_L
# (doc/design_notes.rst): pre, preb, shr and shrb keep their order, each beside its
# complement; up shares the row of ib, low in the channel, so that Mup's NMOS gate column
# runs beside its cs strip about as far as upb's column does.
set tracks {vdd vth vref cs vc1 icp - vc2 - vss ib|up en enb phn ph|rw2 phb|rw2b phbn
            rw1 rw1b upb pre preb shr shrb sp|rp sn|rn s|r}
# ports: name, edge where its label sits
set ports {vdd left vss left en left vc1 left vc2 left vref left ib left icp right
           ph left phb left rw1 right rw1b right rw2 right rw2b right up right upb right
           pre right preb right shr right shrb right s left r right}
set portorder {vdd vss en vc1 vc2 vref ib icp ph phb rw1 rw1b rw2 rw2b up upb pre preb
               shr shrb s r}

# ------------------------------------------------------------ comparator

# the box of a label of comp, internal units; error when comp has no such label
proc find_comp_label {name} {
    box -7 -7 -7 -7
    findlabel $name
    set b [box values]
    if {$b eq {-7 -7 -7 -7}} { error "comp has no label $name" }
    return $b
}

load comp
select top cell
lassign [box values] cx1 cy1 cx2 cy2
# the cell's declared outline where it has one (a pin's via may stand out of it)
if {![catch {property FIXED_BBOX} fb] && [llength $fb] == 4} {
    lassign $fb cx1 cy1 cx2 cy2
}
set compw [expr {($cx2 - $cx1) / 200.0}]
set comph [expr {($cy2 - $cy1) / 200.0}]
set compll [list [expr {$cx1 / 200.0}] [expr {$cy1 / 200.0}]]
# pins and rails, relative to comp's lower left corner
set comppins [dict create]
foreach p {en nb inp inn out} {
    lassign [find_comp_label $p] a b c d
    if {abs(($c - $cx2) / 200.0) > 0.001} { error "comp pin $p does not touch the right edge" }
    dict set comppins $p [list $compw [expr {($b + $d) / 400.0 - $cy1 / 200.0}]]
}
foreach p {vss vdd} {
    lassign [find_comp_label $p] a b c d
    set rail($p) [expr {($b + $d) / 400.0 - $cy1 / 200.0}]
}
if {$rail(vss) > 0.5 * $comph || $rail(vdd) < 0.5 * $comph} {
    error "comp's vss rail is not at its bottom or its vdd rail not at its top"
}
# both comparators stand upside down, so that their inputs, near comp's top, face the
# channel and their metal4 columns are short: pins and rails as placed
set comppins [rccgeo::flip_pins_y $comppins $comph]
foreach p {vss vdd} { set rail($p) [expr {$comph - $rail($p)}] }

# always from an empty cell: a rcc.mag left by an earlier run would be painted over
file delete -force rcc.mag
load rcc

# ------------------------------------------------------------ x placement (axis at 0)

# exits of a device placed at x: list of {which x}
proc exits {kind x} {
    set ring [dict get $kind ring]
    set g [dict get $kind terms gate]
    return [list left [expr {$x + [lindex $ring 0] - 0.525}] \
                 gate [expr {$x + ([lindex $g 0] + [lindex $g 2]) / 2.0}] \
                 right [expr {$x + [lindex $ring 2] + 0.525}]]
}

foreach {name type w l} $devices {
    set side [expr {[string match n* $type] ? "bottom" : "top"}]
    set kind($name) [mos_kind $type $w $l $side]
}

# the x extent of a column's exits when its NMOS sits at 0 and its PMOS at +-0.7
proc column_extent {n p mirrored} {
    global kind
    set xs {}
    if {$n ne "-"} { foreach {k x} [exits $kind($n) 0] { lappend xs $x } }
    if {$p ne "-"} {
        set off [expr {$mirrored ? -0.7 : 0.7}]
        foreach {k x} [exits $kind($p) $off] { lappend xs $x }
    }
    set xs [lsort -real $xs]
    return [list [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]]
}

set colgap 0.4
# chopper, left half from the axis outwards, mirrored on the right
set colx [dict create]
set edge -0.6
foreach c [lreverse $chopper_left] {
    lassign [dict get $colmos $c] n p
    lassign [column_extent $n $p 0] e1 e2
    set x [expr {$edge - $e2}]
    dict set colx $c [list $x $n $p 0]
    set edge [expr {$x + $e1 - $colgap}]
    set cc [dict get $counterpart $c]
    lassign [dict get $colmos $cc] n2 p2
    dict set colx $cc [list [expr {-$x}] $n2 $p2 1]
}
set leftedge $edge
set rightedge [expr {-$edge}]
foreach col [lreverse $outer_left] {
    lassign $col n p m
    lassign [column_extent $n $p $m] e1 e2
    set x [expr {$leftedge - $e2}]
    dict set colx $n [list $x $n $p $m]
    set leftedge [expr {$x + $e1 - $colgap}]
}
foreach col $outer_right {
    lassign $col n p m
    lassign [column_extent $n $p $m] e1 e2
    set x [expr {$rightedge - $e1}]
    dict set colx $n [list $x $n $p $m]
    set rightedge [expr {$x + $e2 + $colgap}]
}
if {![rccgeo::order_is_mirrored $chopper $counterpart]} { error "chopper order is not mirrored" }

# device x positions
dict for {c v} $colx {
    lassign $v x n p m
    if {$n ne "-"} { set devx($n) $x }
    if {$p ne "-"} { set devx($p) [expr {$x + ($m ? -0.7 : 0.7)}] }
}

# power columns just outside the rows
set pwrx_l [expr {$leftedge - 0.6}]
set pwrx_r [expr {$rightedge + 0.6}]

# comparators: a gap of five metal4 columns each side of the axis, 3.5 um apart, so that
# neighbouring pins' columns (inp beside inn and nb) couple little
set m4pitch 3.5
set gaph [expr {1.0 + 5 * $m4pitch}]
# capacitors
set ck [cap_kind]
set plate [dict get $ck plate]
set capw [expr {[lindex $plate 2] - [lindex $plate 0]}]
set capgap 1.5
set capx {}
set ncap [expr {[llength $caps] / 2}]
for {set i 0} {$i < $ncap} {incr i} {
    # origin x of each unit so that the plates sit symmetrically about the axis
    set pl [expr {($i - $ncap / 2.0) * ($capw + $capgap) + $capgap / 2.0}]
    lappend capx [expr {$pl - [lindex $plate 0]}]
}
set capedge [expr {$ncap / 2.0 * ($capw + $capgap)}]

set half [expr {max($gaph + $compw, -$pwrx_l, $pwrx_r, $capedge) + 2.5}]
set half [expr {ceil($half)}]
set X0 $half
set W [expr {2 * $half}]

# ------------------------------------------------------------ y placement

# capacitors: a metal3 vss strip under the bottom plates
set ystrip1 0.5
set capy [expr {$ystrip1 + 1.0 - [lindex $plate 1]}]
set captop [expr {$capy + [lindex $plate 3]}]

# PMOS row: ring bottoms on one line, the vdd rail along them
set yprail [expr {$captop + 3.0}]
set ptop -1e9
foreach {name type w l} $devices {
    if {![string match p* $type]} continue
    set k $kind($name)
    set devy($name) [expr {$yprail - [lindex [dict get $k ring] 1]}]
    set gy [expr {$devy($name) + [lindex [dict get $k ring] 3] + 0.45}]
    set ptop [expr {max($ptop, $gy + 0.2)}]
}
# channel
set ntracks [llength $tracks]
set ytrack0 [expr {$ptop + 0.9}]
set trky [dict create]
set shields {}
set i 0
foreach t $tracks {
    set y [expr {$ytrack0 + $i * $pitch3}]
    foreach net [split $t |] {
        # "-" leaves the row empty
        if {$net eq "-"} continue
        # a supply's second row is a shield across the whole cell
        if {[dict exists $trky $net]} { lappend shields $net $y } else { dict set trky $net $y }
    }
    incr i
}
set ytrackN [expr {$ytrack0 + ($ntracks - 1) * $pitch3}]
# NMOS row: ring tops on one line
set maxring 0
foreach {name type w l} $devices {
    if {![string match n* $type]} continue
    set r [dict get $kind($name) ring]
    set maxring [expr {max($maxring, [lindex $r 3] - [lindex $r 1])}]
}
set ynrail [expr {$ytrackN + 0.9 + 0.2 + 0.45 + $maxring}]
foreach {name type w l} $devices {
    if {![string match n* $type]} continue
    set devy($name) [expr {$ynrail - [lindex [dict get $kind($name) ring] 3]}]
}
# the vss band over the NMOS rings, then a vdd band under the comparators' vdd rails
set yvss2 [expr {$ynrail + 0.3}]
set ycomp [expr {$ynrail + 1.6}]
set ytop [expr {$ycomp + $comph + 1.5}]

# ------------------------------------------------------------ draw: devices

set m2wires {}
set m4wires {}
set m3wires {}
# terminal exits, by device and terminal: {x y}
foreach {name type w l} $devices {
    set k $kind($name)
    set x [expr {$X0 + $devx($name)}]
    set y $devy($name)
    getcell [dict get $k def] child 0 0 parent [um $x] [um $y]
    identify $name
    set t [dict get $k terms]
    set ring [dict get $k ring]
    set isn [string match n* $type]
    foreach {which ex} [exits $k $x] {
        set r [dict get $t $which]
        lassign $r a b c d
        if {$which eq "gate"} {
            # poly contact pad on to a via beyond the ring, on the channel's side
            if {$isn} {
                set ey [expr {$y + [lindex $ring 1] - 0.45}]
                pbox metal1 [expr {$x + $a}] $ey [expr {$x + $c}] [expr {$y + $d}]
            } else {
                set ey [expr {$y + [lindex $ring 3] + 0.45}]
                pbox metal1 [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] $ey
            }
        } else {
            # diffusion strip: a metal1 jog sideways out of the ring at its middle
            set ey [expr {$y + ($b + $d) / 2.0}]
            if {$which eq "left"} {
                pbox metal1 $ex [expr {$ey - 0.13}] [expr {$x + $c}] [expr {$ey + 0.13}]
            } else {
                pbox metal1 [expr {$x + $a}] [expr {$ey - 0.13}] $ex [expr {$ey + 0.13}]
            }
        }
        vias $ex $ey 1 2
        set exitpos($name,$which) [list $ex $ey]
    }
}

# body ties: contacts on the ring side that faces away from the channel
proc draw_tie {name} {
    global kind devx devy X0 type_of
    set k $kind($name)
    set x [expr {$X0 + $devx($name)}]
    set y $devy($name)
    lassign [dict get $k ring] r1 r2 r3 r4
    set s [dict get $k side]
    set hw [expr {min(0.6, ($r3 - $r1) / 2.0 - 0.4)}]
    if {[string match n* [dict get $k type]]} {
        pbox mcon [expr {$x - $hw}] [expr {$y + $r4 - $s}] [expr {$x + $hw}] [expr {$y + $r4}]
    } else {
        pbox mcon [expr {$x - $hw}] [expr {$y + $r2}] [expr {$x + $hw}] [expr {$y + $r2 + $s}]
    }
}
foreach d $ties { draw_tie $d }

# rails and wells
set nx1 1e9; set nx2 -1e9; set px1 1e9; set px2 -1e9; set pytop -1e9; set nybot 1e9
foreach {name type w l} $devices {
    set x [expr {$X0 + $devx($name)}]
    lassign [dict get $kind($name) ring] r1 r2 r3 r4
    if {[string match n* $type]} {
        set nx1 [expr {min($nx1, $x + $r1)}]; set nx2 [expr {max($nx2, $x + $r3)}]
        set nybot [expr {min($nybot, $devy($name) + $r2)}]
        set nside [dict get $kind($name) side]
    } else {
        set px1 [expr {min($px1, $x + $r1)}]; set px2 [expr {max($px2, $x + $r3)}]
        set pytop [expr {max($pytop, $devy($name) + $r4)}]
        set pside [dict get $kind($name) side]
    }
}
pbox nwell [expr {$px1 - 0.4}] [expr {$yprail - 0.4}] [expr {$px2 + 0.4}] [expr {$pytop + 0.4}]
pbox pwell [expr {$nx1 - 0.4}] [expr {$nybot - 0.4}] [expr {$nx2 + 0.4}] [expr {$ynrail + 0.4}]
# vdd rail under the PMOS rings, vss band over the NMOS rings
pbox metal1 [expr {$pwrx_l + $X0 - 0.3}] [expr {$yprail - 0.3}] \
    [expr {$pwrx_r + $X0 + 0.3}] [expr {$yprail + $pside + 0.06}]
pbox metal1 0 [expr {$ynrail - $nside - 0.06}] $W $yvss2
# vdd band under the comparators up to the middle of their vdd rail, vss band over them
# from the middle of their vss rail
set yvdd1 [expr {$yvss2 + 0.45}]
set yvdd2 [expr {$ycomp + $rail(vdd)}]
pbox metal1 0 $yvdd1 $W $yvdd2
pbox metal1 0 [expr {$ycomp + $rail(vss)}] $W $ytop

# ------------------------------------------------------------ draw: comparators

set xs0 [expr {$X0 - $gaph - $compw}]
lassign $compll llx lly
set yct [expr {$ycomp + $comph}]
getcell comp child [um $llx] [um $lly] parent [um $xs0] [um $yct] v
identify xsense
getcell comp child [um $llx] [um $lly] parent [um [expr {$X0 + $gaph + $compw}]] [um $yct] 180
identify xreplica
set placed(xsense)   [rccgeo::place_pins $comppins $compw $xs0 $ycomp 0]
set placed(xreplica) [rccgeo::place_pins $comppins $compw [expr {$X0 + $gaph}] $ycomp 1]
if {![rccgeo::pins_mirrored $placed(xsense) $placed(xreplica) $X0]} {
    error "xsense and xreplica pins are not mirror images"
}
# metal4 column of each pin, from the comparator's edge towards the axis: the output
# outermost, then en and nb, so that the static en lies between the output's column and
# the inputs' columns
set i 0
foreach p {out en nb inp inn} {
    set pincol($p) [expr {$gaph - 0.5 - $i * $m4pitch}]
    incr i
}
set routes {}
foreach pr $pins {
    lassign $pr inst p net
    lassign [dict get $placed($inst) $p] px py
    set sgn [expr {$inst eq "xsense" ? -1 : 1}]
    set colxx [expr {$X0 + $sgn * $pincol($p)}]
    set ty [dict get $trky $net]
    # metal2 stub from the pin edge into the gap, vias to metal4, metal4 down to the track
    set a [expr {min($px, $colxx)}]
    set b [expr {max($px, $colxx)}]
    pbox metal2 $a [expr {$py - 0.15}] $b [expr {$py + 0.15}]
    lappend m2wires [list $net $a [expr {$py - 0.2}] $b [expr {$py + 0.2}]]
    vias $colxx $py 2 4
    pbox metal4 [expr {$colxx - $w4 / 2}] $ty [expr {$colxx + $w4 / 2}] $py
    lappend m4wires [list $net [expr {$colxx - 0.2}] [expr {$ty - 0.2}] [expr {$colxx + 0.2}] [expr {$py + 0.2}]]
    vias $colxx $ty 3 4
    lappend conn($net) $colxx
    dict set routes $inst,$p [list [list $px $py] [list $colxx $py] [list $colxx $ty]]
}
foreach p {en nb inp inn out} {
    rccgeo::check_equal_routes $p [dict get $routes xsense,$p] [dict get $routes xreplica,$p]
}

# ------------------------------------------------------------ draw: capacitors

set i 0
foreach {cname net} $caps {
    set x [expr {$X0 + [lindex $capx $i]}]
    getcell [dict get $ck def] child 0 0 parent [um $x] [um $capy]
    identify $cname
    lassign [dict get $ck top] t1 t2 t3 t4
    set cxm [expr {$x + ($t1 + $t3) / 2.0}]
    set ty [dict get $trky $net]
    pbox metal4 [expr {$cxm - 0.5}] [expr {$capy + $t4 - 0.5}] [expr {$cxm + 0.5}] $ty
    lappend m4wires [list $net [expr {$cxm - 0.5}] [expr {$capy + $t4}] [expr {$cxm + 0.5}] [expr {$ty + 0.2}]]
    vias $cxm $ty 3 4
    lappend conn($net) $cxm
    incr i
}
set plate [dict get $ck plate]
pbox metal3 [expr {$X0 + [lindex $capx 0] + [lindex $plate 0]}] $ystrip1 \
    [expr {$X0 + [lindex $capx end] + [lindex $plate 2]}] [expr {$capy + [lindex $plate 1] + 0.5}]
# bottom plates to the vss track from the outer two units' plate strips
foreach i [list 0 [expr {$ncap - 1}]] {
    set x [expr {$X0 + [lindex $capx $i]}]
    lassign [dict get $ck bottom] b1 b2 b3 b4
    set bx [expr {$x + ($b1 + $b3) / 2.0}]
    set ty [dict get $trky vss]
    pbox metal4 [expr {$bx - 0.2}] [expr {$capy + $b4 - 0.2}] [expr {$bx + 0.2}] $ty
    lappend m4wires [list vss [expr {$bx - 0.2}] [expr {$capy + $b4}] [expr {$bx + 0.2}] [expr {$ty + 0.2}]]
    vias $bx $ty 3 4
    lappend conn(vss) $bx
}

# ------------------------------------------------------------ draw: power columns

foreach px [list [expr {$X0 + $pwrx_l}] [expr {$X0 + $pwrx_r}]] {
    # vss band down to the vss track (metal2), vdd rail up to the vdd track (metal2)
    set yb [expr {$ynrail - $nside / 2.0}]
    vias $px $yb 1 2
    pbox metal2 [expr {$px - $w2 / 2}] [dict get $trky vss] [expr {$px + $w2 / 2}] $yb
    lappend m2wires [list vss [expr {$px - 0.2}] [dict get $trky vss] [expr {$px + 0.2}] $yb]
    vias $px [dict get $trky vss] 2 3
    foreach {net y} $shields {
        if {$net ne "vss" || $y < [dict get $trky vss]} { error "shield $net at $y not on the vss column" }
        vias $px $y 2 3
    }
    set yr [expr {$yprail + $pside / 2.0}]
    vias $px $yr 1 2
    pbox metal2 [expr {$px - $w2 / 2}] $yr [expr {$px + $w2 / 2}] [dict get $trky vdd]
    lappend m2wires [list vdd [expr {$px - 0.2}] $yr [expr {$px + 0.2}] [dict get $trky vdd]]
    vias $px [dict get $trky vdd] 2 3
    lappend conn(vss) $px
    lappend conn(vdd) $px
}
# the top vss band and the vdd band under the comparators down the outer edges to their
# tracks (metal4)
foreach {vx net yb} [list 1.0 vss [expr {$ytop - 0.75}] [expr {$W - 1.0}] vss [expr {$ytop - 0.75}] \
                         2.0 vdd [expr {($yvdd1 + $yvdd2) / 2.0}] \
                         [expr {$W - 2.0}] vdd [expr {($yvdd1 + $yvdd2) / 2.0}]] {
    vias $vx $yb 1 4
    set ty [dict get $trky $net]
    pbox metal4 [expr {$vx - $w4 / 2}] [expr {$ty - 0.2}] [expr {$vx + $w4 / 2}] $yb
    lappend m4wires [list $net [expr {$vx - 0.2}] [expr {$ty - 0.2}] [expr {$vx + 0.2}] [expr {$yb + 0.2}]]
    vias $vx $ty 3 4
    lappend conn($net) $vx
}

# ------------------------------------------------------------ draw: device columns

foreach tr $terms {
    lassign $tr dev which net
    if {![info exists exitpos($dev,$which)]} { error "no terminal $which on $dev" }
    if {![dict exists $trky $net]} { error "no track for net $net" }
    lassign $exitpos($dev,$which) ex ey
    set ty [dict get $trky $net]
    set ww [expr {$net in {sp sn rp rn cs vth vc1 vc2} ? 0.16 : $w2}]
    pbox metal2 [expr {$ex - $ww / 2}] [expr {min($ey, $ty)}] [expr {$ex + $ww / 2}] [expr {max($ey, $ty)}]
    lappend m2wires [list $net [expr {$ex - 0.2}] [expr {min($ey, $ty) - 0.2}] \
                         [expr {$ex + 0.2}] [expr {max($ey, $ty) + 0.2}]]
    vias $ex $ty 2 3
    lappend conn($net) $ex
}

# ------------------------------------------------------------ draw: tracks and ports

array set portedge $ports
foreach net [dict keys $trky] {
    if {![info exists conn($net)]} { error "net $net has a track but no connection" }
    set xs [lsort -real $conn($net)]
    set a [expr {[lindex $xs 0] - 0.2}]
    set b [expr {[lindex $xs end] + 0.2}]
    if {[info exists portedge($net)]} {
        if {$portedge($net) eq "left"} { set a 0 } else { set b $W }
    }
    set ty [dict get $trky $net]
    pbox metal3 $a [expr {$ty - $w3 / 2}] $b [expr {$ty + $w3 / 2}]
    lappend m3wires [list $net $a [expr {$ty - $w3 / 2}] $b [expr {$ty + $w3 / 2}]]
    set span($net) [list $a $b]
}
foreach {net y} $shields {
    pbox metal3 0 [expr {$y - $w3 / 2}] $W [expr {$y + $w3 / 2}]
    lappend m3wires [list $net 0 [expr {$y - $w3 / 2}] $W [expr {$y + $w3 / 2}]]
}
rccgeo::check_wires $m2wires 0.14
rccgeo::check_wires $m3wires 0.3
rccgeo::check_wires $m4wires 0.3
# the sensing and replica inputs span mirrored stretches of their rows
foreach {a b} {sp rp sn rn s r} {
    lassign $span($a) a1 a2
    lassign $span($b) b1 b2
    if {abs([rccgeo::mirror_x $a1 $X0] - $b2) > 0.001 || abs([rccgeo::mirror_x $a2 $X0] - $b1) > 0.001} {
        error "tracks of $a and $b are not mirror images: $span($a) $span($b)"
    }
}

set idx 1
foreach p $portorder {
    if {$p eq "vdd"} {
        box 0 [um $yvdd1] [um 0.5] [um $yvdd2]
        label vdd w metal1
    } elseif {$p eq "vss"} {
        box 0 [um [expr {$ynrail - $nside}]] [um 0.5] [um $yvss2]
        label vss w metal1
    } else {
        set ty [dict get $trky $p]
        if {$portedge($p) eq "left"} {
            box 0 [um [expr {$ty - $w3 / 2}]] [um 0.5] [um [expr {$ty + $w3 / 2}]]
            label $p w metal3
        } else {
            box [um [expr {$W - 0.5}]] [um [expr {$ty - $w3 / 2}]] [um $W] [um [expr {$ty + $w3 / 2}]]
            label $p e metal3
        }
    }
    port make $idx
    incr idx
}

# inner nets named on their tracks, for probes in the extracted netlist
foreach net {enb phn phbn sp sn rp rn vth cs} {
    lassign $span($net) a b
    set ty [dict get $trky $net]
    box [um $a] [um [expr {$ty - $w3 / 2}]] [um [expr {$a + 0.4}]] [um [expr {$ty + $w3 / 2}]]
    label $net w metal3
}

select top cell
puts "rcc: [format %.2f $W] um x [format %.2f $ytop] um"
save rcc
# a GDS for the picture in doc/ (scripts/layout_png.py)
gds write rcc.gds
quit -noprompt
