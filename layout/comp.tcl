# comp.tcl: draws the comparator comp of rcc into build/layout/comp.mag from the kit's
# devices (Magic's sky130 generators) and wires drawn here. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comp.tcl
#
# Floor plan, bottom to top: vss rail over substrate taps; R1 (20 segments in series)
# beside the bias chain Mn0d..Mn0a; a row of substrate taps; the mirror row (M3/M4
# between dummies, then M5b, M5, Mo2); the n-well with the pair row (ABBAABBA between
# dummies, drains facing down onto the mirror, gates up) beside M6a, M6b, Mo1 and Men,
# whose drains face those of M5b, M5 and Mo2; the tail row (dummy, Mt, Mp0 in one
# diffusion, dummy); n-well taps under the vdd rail. Vertical wires are metal1,
# horizontal ones metal2 (metal1 for short steps). The ports en, nb, inp, inn and out
# are metal2 stubs on the right edge; nothing is drawn in metal3 or above.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout place.tcl]
file mkdir [file join $root build layout]
cd [file join $root build layout]

snap internal
cellname create comp
load comp
box 0 0 0 0

# ---------------------------------------------------------------- drawing primitives

proc um {v} {return "[place::snap $v]um"}

# paint one rectangle, corners in any order
proc R {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box [um $xa] [um $ya] [um $xb] [um $yb]
    paint $layer
}

# metal1 to metal2 via centred on (x, y)
proc via {x y} {
    R via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    R metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    R metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# horizontal metal2 wire and metal1 wires, 0.2 um wide (the kit's least is 0.14 um):
# narrow wires keep the capacitance of the high-impedance nets down; their ends reach
# the 0.32 um via landings
proc hm2 {y x1 x2} {R metal2 [expr {min($x1,$x2) - 0.16}] [expr {$y - 0.1}] [expr {max($x1,$x2) + 0.16}] [expr {$y + 0.1}]}
proc hm1 {y x1 x2} {R metal1 [expr {min($x1,$x2) - 0.13}] [expr {$y - 0.1}] [expr {max($x1,$x2) + 0.13}] [expr {$y + 0.1}]}
proc vm1 {x y1 y2} {R metal1 [expr {$x - 0.1}] [expr {min($y1,$y2) - 0.13}] [expr {$x + 0.1}] [expr {max($y1,$y2) + 0.13}]}

# a net that leaves the lower part of the cell at x = xb and enters the upper part at
# x = xt: metal1 up to level yj, across (metal2, or metal1 for a short step), metal1
# on up to yt
proc jog {xb yb xt yt yj} {
    if {abs($xb - $xt) < 0.001} {
        vm1 $xb $yb $yt
        return
    }
    vm1 $xb $yb $yj
    if {abs($xb - $xt) < 1.0} {
        hm1 $yj $xb $xt
    } else {
        via $xb $yj
        hm2 $yj $xb $xt
        via $xt $yj
    }
    vm1 $xt $yj $yt
}

# ---------------------------------------------------------------- kit devices

# make a device with the kit's generator, write it beside comp.mag and return its name
proc gen {type args} {
    set c [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    load $c
    save $c
    load comp
    return $c
}

# contacts of a generated device from its .mag file (0.005 um units): the diffusion
# contacts (sd) and the gate contacts (g), each sorted from left to right, the bounding
# box of its diffusion (act) and of everything (bb)
proc geom {c} {
    set f [open $c.mag]
    set layer ""
    set sd {}; set g {}; set act {}; set bb {}
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b cc d]} continue
        set r [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$cc * 0.005}] [expr {$d * 0.005}]]
        if {$layer eq "checkpaint"} continue
        set bb [bbox_add $bb $r]
        if {$layer in {ndiffc pdiffc}} {lappend sd $r}
        if {$layer eq "polycont"} {lappend g $r}
        if {[regexp {diff|fet|mos|polyres|polycontact} $layer]} {set act [bbox_add $act $r]}
        if {$layer eq "xpolycontact"} {lappend sd $r}
    }
    close $f
    return [dict create sd [lsort -real -index 0 $sd] g [lsort -real -index 0 $g] act $act bb $bb]
}
proc bbox_add {bb r} {
    if {$bb eq ""} {return $r}
    lassign $bb a b c d; lassign $r e f g h
    return [list [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$g)}] [expr {max($d,$h)}]]
}
proc shift {r dx dy} {
    lassign $r a b c d
    return [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
}

# place device cell c so that its diffusion's lower left corner is at (x, y); returns
# its contacts in the cell comp
proc put {name c x y} {
    set gm [geom $c]
    lassign [dict get $gm act] ax ay
    set ox [place::snap [expr {$x - $ax}]]
    set oy [place::snap [expr {$y - $ay}]]
    box 0 0 0 0
    getcell $c child 0 0 parent [um $ox] [um $oy]
    identify $name
    set out [dict create]
    foreach k {sd g} {
        set l {}
        foreach r [dict get $gm $k] {lappend l [shift $r $ox $oy]}
        dict set out $k $l
    }
    foreach k {act bb} {dict set out $k [shift [dict get $gm $k] $ox $oy]}
    return $out
}

# metal1 over diffusion contact j and over gate contact i
proc m1sd {d j} {
    lassign [lindex [dict get $d sd] $j] a b c e
    return [list [expr {$a - 0.03}] [expr {$b - 0.06}] [expr {$c + 0.03}] [expr {$e + 0.06}]]
}
proc m1g {d i} {
    lassign [lindex [dict get $d g] $i] a b c e
    return [list [expr {$a - 0.06}] [expr {$b - 0.03}] [expr {$c + 0.06}] [expr {$e + 0.03}]]
}
proc cx {r} {lassign $r a b c d; return [expr {($a + $c) / 2.0}]}
proc cy {r} {lassign $r a b c d; return [expr {($b + $d) / 2.0}]}

# extend diffusion contact j's metal1 to y (on the side away from the gate contacts)
proc sdto {d j y {v 0}} {
    lassign [m1sd $d $j] a b c e
    R metal1 $a [expr {min($b, $y)}] $c [expr {max($e, $y)}]
    if {$v} {via [cx [list $a $b $c $e]] $y}
}
# metal1 stub from gate contact i to y
proc gto {d i y {v 0}} {
    set r [m1g $d $i]
    set x [cx $r]
    R metal1 [expr {$x - 0.13}] [cy $r] [expr {$x + 0.13}] $y
    if {$v} {via $x $y}
}
# metal1 bar over the gate contacts i to j
proc gbar {d i j} {
    lassign [m1g $d $i] a b
    lassign [m1g $d $j] - - c e
    R metal1 $a $b $c $e
}
# the outer diffusion on one side (left or right) taken past the gate contacts in a
# metal1 wire 0.26 wide to y; returns the wire's centre x
proc edge {d side y} {
    set n [expr {[llength [dict get $d sd]] - 1}]
    if {$side eq "left"} {
        lassign [m1sd $d 0] a b c e
        lassign [m1g $d 0] ga
        set x2 [expr {min($a + 0.14, $ga - 0.14)}]
        set x1 [expr {$x2 - 0.26}]
        R metal1 $x1 $b $c $e
    } else {
        lassign [m1sd $d $n] a b c e
        lassign [m1g $d end] - - gc
        set x1 [expr {max($c - 0.14, $gc + 0.14)}]
        set x2 [expr {$x1 + 0.26}]
        R metal1 $a $b $x2 $e
    }
    R metal1 $x1 [expr {min($b, $y)}] $x2 [expr {max($e, $y)}]
    return [expr {($x1 + $x2) / 2.0}]
}
# metal1 over a whole dummy (its diffusions and gate), returns that box
proc cover {d} {
    set bb {}
    set n [llength [dict get $d sd]]
    for {set j 0} {$j < $n} {incr j} {set bb [bbox_add $bb [m1sd $d $j]]}
    for {set i 0} {$i < [llength [dict get $d g]]} {incr i} {set bb [bbox_add $bb [m1g $d $i]]}
    R metal1 {*}$bb
    return $bb
}

# a labelled port on metal (layer), numbered in the schematic's order
proc pin {name layer x1 y1 x2 y2 n} {
    R $layer $x1 $y1 $x2 $y2
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    label $name c $layer
    port make $n
}

# ---------------------------------------------------------------- devices
# sizes as in xschem/comp.sch; names of the generated cells follow their parameters

set up [list guard 0 topc 1 botc 0]   ;# gate contacts above the diffusion
set dn [list guard 0 topc 0 botc 1]   ;# gate contacts below the diffusion

# w is the width of one finger
# row N: load mirror M3 M4 (one diffusion d1 | vss | x) and the bias chain Mn0d..Mn0a
# (vss | n3 | n2 | n1 | pb), each with a dummy of its own size at both ends; M5b
# (vss | y2), M5 (y | vss | y) and Mo2 (vss | out) beside the mirror
set c_mir  [gen nfet_01v8_lvt w 1.5 l 2.5 nf 2 {*}$up]
set c_mird [gen nfet_01v8_lvt w 1.5 l 2.5 nf 1 {*}$up]
set c_bias [gen nfet_01v8 w 2 l 1 nf 4 {*}$up]
set c_biasd [gen nfet_01v8 w 2 l 1 nf 1 {*}$up]
# R1 in 20 segments of 8 um in series
set c_res  [gen res_high_po_0p35 w 0.35 l 8 nx 20 guard 0]
set c_m5b  [gen nfet_01v8_lvt w 0.42 l 0.9 nf 1 {*}$up]
set c_m5   [gen nfet_01v8_lvt w 0.42 l 0.9 nf 2 {*}$up]
set c_mo2  [gen nfet_01v8 w 0.5 l 0.15 nf 1 {*}$up]
# pair row: XM1 (A) and XM2 (B) in one row of 8 fingers of 6 um, and a dummy at each end
set c_pair [gen pfet_01v8_lvt w 6 l 1 nf 8 {*}$up]
set c_paird [gen pfet_01v8_lvt w 6 l 1 nf 1 {*}$up]
# beside the pair, over M5b, M5 and Mo2: M6a (vdd | y2), M6b (y | vdd | y), Mo1, Men
set c_m6a  [gen pfet_01v8 w 2 l 0.3 nf 1 {*}$dn]
set c_m6b  [gen pfet_01v8 w 2 l 0.3 nf 2 {*}$dn]
set c_men  [gen pfet_01v8 w 0.42 l 0.15 nf 1 {*}$dn]
set c_mo1  [gen pfet_01v8 w 1 l 0.15 nf 1 {*}$dn]
# tail row: a dummy, Mt (14 fingers of 2 um) and Mp0 in one diffusion
# (vdd vdd | tail vdd ... tail vdd | pb), and a dummy at the right end
set c_tail [gen pfet_01v8 w 2 l 0.5 nf 16 {*}$up]
set c_taild [gen pfet_01v8 w 2 l 0.5 nf 1 {*}$up]

# ---------------------------------------------------------------- bottom band
# R1 on the left, the bias chain on the right; diffusions start at y0

set y0 1.1
set RES [put res $c_res 1.2 $y0]
set heads [dict get $RES sd]
set nseg [expr {[llength $heads] / 2}]
set tops {}; set bots {}
for {set i 0} {$i < $nseg} {incr i} {
    set h [lsort -real -index 1 [lrange $heads [expr {2 * $i}] [expr {2 * $i + 1}]]]
    lappend bots [lindex $h 0]
    lappend tops [lindex $h 1]
}
# series links: bottoms of segments 0-1, 2-3, ..., tops of 1-2, 3-4, ...; the top of
# the first segment is d1, the top of the last is x
for {set i 0} {$i < $nseg - 1} {incr i} {
    set l [expr {$i % 2 ? $tops : $bots}]
    lassign [lindex $l $i] a b
    lassign [lindex $l [expr {$i + 1}]] - - c e
    set y [expr {($b + $e) / 2.0}]
    R metal1 [expr {$a + 0.05}] [expr {$y - 0.15}] [expr {$c - 0.05}] [expr {$y + 0.15}]
}
set h0 [lindex $tops 0]
set hn [lindex $tops end]
lassign [dict get $RES act] - - x_rr y_rt

set wb [list [place::width 1 1] [place::width 1 4] [place::width 1 1]]
lassign [place::row [expr {$x_rr + 1.2}] $wb {0.8 0.8}] x1 x2 x3
set BDL [put bdl $c_biasd $x1 $y0]
set BIAS [put bias $c_bias $x2 $y0]
set BDR [put bdr $c_biasd $x3 $y0]
set x_pb [place::snap [expr {$x3 + [lindex $wb 2] + 0.6}]]
set W [place::snap [expr {$x_pb + 0.9}]]
set xw [expr {$W - 0.16}]   ;# a metal2 wire's centre where its end meets the right edge

# vss rail with substrate taps under it
R metal1 0 0 $W 0.6
R psubdiff 0.2 0.13 [expr {$W - 0.2}] 0.47
R psubdiffcont 0.4 0.215 [expr {$W - 0.4}] 0.385
R locali 0.3 0.14 [expr {$W - 0.3}] 0.46
R viali 0.5 0.215 [expr {$W - 0.5}] 0.385

# bias chain: vss | n3 | n2 | n1 | pb, gates nb; its dummies tie to the rail
set y_nb [place::snap [expr {[lindex [dict get $BIAS bb] 3] + 0.5}]]
set y_pbl [place::snap [expr {$y_nb + 0.8}]]
sdto $BIAS 0 0.3
gbar $BIAS 0 3
gto $BIAS 1 $y_nb 1
hm2 $y_nb [cx [m1g $BIAS 1]] $xw
set x_pbb [edge $BIAS right $y_pbl]
via $x_pbb $y_pbl
hm2 $y_pbl $x_pbb $x_pb
via $x_pb $y_pbl
set bdl [cover $BDL]
lassign $bdl a b c e
R metal1 $a 0.3 $c $b
lassign [cover $BDR] a b c e
R metal1 $a 0.3 $c $b

# ---------------------------------------------------------------- mirror row
# M3/M4 with their dummies over R1, then M5b, M5, Mo2; a row of substrate taps under
# the mirror, and a metal2 vss bar over it that the bias chain's left dummy ties to the
# rail
set wm [list [place::width 2.5 1] [place::width 2.5 2] [place::width 2.5 1]]
lassign [place::row 1.2 $wm {0.8 0.8}] x1 x2 x3
set y_tb [place::snap [expr {$y_rt + 0.55}]]
set y_tt [place::snap [expr {$y_tb + 0.4}]]
set x_t2 [place::snap [expr {$x3 + [lindex $wm 2]}]]
R psubdiff 1.0 $y_tb $x_t2 $y_tt
R psubdiffcont 1.2 [expr {$y_tb + 0.115}] [expr {$x_t2 - 0.2}] [expr {$y_tt - 0.115}]
R locali 1.1 [expr {$y_tb + 0.02}] [expr {$x_t2 - 0.1}] [expr {$y_tt - 0.02}]
R viali 1.3 [expr {$y_tb + 0.115}] [expr {$x_t2 - 0.3}] [expr {$y_tt - 0.115}]
R metal1 1.0 $y_tb $x_t2 $y_tt
set y_mv [place::snap [expr {($y_tb + $y_tt) / 2.0}]]
set y_m  [place::snap [expr {$y_tt + 0.4}]]
set MDL [put mdl $c_mird $x1 $y_m]
set MIR [put mir $c_mir $x2 $y_m]
set MDR [put mdr $c_mird $x3 $y_m]
set x_xc [cx $hn]                      ;# R1's x end goes straight up here
set x_m5b [place::snap [expr {max($x_xc + 0.8, $x3 + [lindex $wm 2] + 1.0)}]]
# M5b (and M6a over it) right of the pair row, its right tail wire and inn's step
set x_m5b [place::snap [expr {max($x_m5b, 1.2 + 2 * [place::width 1 1] + [place::width 1 8] + 1.6 + 2.1)}]]
set M5B [put m5b $c_m5b $x_m5b $y_m]
set x_m5 [place::snap [expr {$x_m5b + [place::width 0.9 1] + 1.0}]]
set M5 [put m5 $c_m5 $x_m5 $y_m]
set x_mo2 [place::snap [expr {$x_m5 + [place::width 0.9 2] + 0.9}]]
set MO2 [put mo2 $c_mo2 $x_mo2 $y_m]

# metal2 levels between the mirror row and the pair: x, d1, tail (and out, en beside)
set y_lx  [place::snap [expr {[lindex [dict get $MIR bb] 3] + 1.3}]]
set y_ld1 [place::snap [expr {$y_lx + 0.8}]]
set y_lt  [place::snap [expr {$y_ld1 + 0.8}]]

set xs {}
foreach d [list $MDL $MDR] {
    lassign [cover $d] a b c e
    set x [expr {($a + $c) / 2.0}]
    vm1 $x $b $y_mv
    lappend xs $x
}
foreach {d j} [list $MIR 1 $M5B 0 $M5 1 $MO2 0] {
    sdto $d $j $y_mv
    lappend xs [cx [m1sd $d $j]]
}
lappend xs [expr {([lindex $bdl 0] + [lindex $bdl 2]) / 2.0}]
vm1 [lindex $xs end] [lindex $bdl 3] $y_mv
set xs [lsort -real $xs]
foreach x $xs {via $x $y_mv}
hm2 $y_mv [lindex $xs 0] [lindex $xs end]

# mirror: d1 | vss | x, gates d1; M3's drain joins its gate beside the diffusion
lassign [m1g $MIR 0] ga gb gc ge
set xe [edge $MIR left $ge]
R metal1 [expr {$xe - 0.13}] $gb $ga $ge
gbar $MIR 0 1
set x_mx [edge $MIR right $y_lx]
via $x_mx $y_lx
# M5b: vss | y2, gate d1; M5: y | vss | y, gates x; Mo2: vss | out, gate y; their
# drains go up to the PMOS over them
gto $M5B 0 $y_ld1 1
gbar $M5 0 1
gto $M5 0 $y_lx 1

# ---------------------------------------------------------------- pair row
set y_pd [place::snap [expr {$y_lt + 0.6}]]
set wp [list [place::width 1 1] [place::width 1 8] [place::width 1 1]]
lassign [place::row 1.2 $wp {0.8 0.8}] x1 x2 x3
set PDL [put pdl $c_paird $x1 $y_pd]
set PAIR [put pair $c_pair $x2 $y_pd]
set PDR [put pdr $c_paird $x3 $y_pd]
set x_rt [place::snap [expr {$x3 + [lindex $wp 2] + 0.6}]]
set x_j  [place::snap [expr {$x_rt + 0.7}]]

set y_inn [place::snap [expr {[lindex [m1g $PAIR 0] 3] + 0.5}]]
set y_inp [place::snap [expr {$y_inn + 1.0}]]
set y_ut  [place::snap [expr {$y_inp + 0.8}]]
set y_uv  [place::snap [expr {$y_ut + 0.8}]]
set y_innp [place::snap [expr {$y_inn + 4.0}]]

# strips down to tail, d1 and x; gates up to inp and inn, by the common-centroid order
set order ABBAABBA
set j 0
foreach n [place::strips $order] {
    sdto $PAIR $j [dict get [dict create dA $y_ld1 dB $y_lx S $y_lt] $n] 1
    incr j
}
set i 0
foreach f [place::fingers $order] {
    gto $PAIR $i [expr {$f eq "A" ? $y_inp : $y_inn}] 1
    incr i
}
# inp and inn: equal lengths of metal1 and metal2 from the gates to the right edge; the
# inn wire's step up at x_j, beside the tail row, makes up for its shorter gate stubs
set x_g0 [cx [m1g $PAIR 0]]
hm2 $y_inp $x_g0 $xw
hm2 $y_inn $x_g0 $x_j
via $x_j $y_inn
vm1 $x_j $y_inn $y_innp
via $x_j $y_innp
hm2 $y_innp $x_j $xw
set l1 {0 0}
foreach f [place::fingers $order] i {0 1 2 3 4 5 6 7} {
    set k [expr {$f eq "A" ? 0 : 1}]
    lset l1 $k [expr {[lindex $l1 $k] + ($f eq "A" ? $y_inp : $y_inn) - [cy [m1g $PAIR $i]]}]
}
lset l1 1 [expr {[lindex $l1 1] + $y_innp - $y_inn}]
puts [format "inp: metal1 %.2f um, metal2 %.2f um; inn: metal1 %.2f um, metal2 %.2f um" \
    [lindex $l1 0] [expr {$xw - $x_g0}] [lindex $l1 1] [expr {$xw - $x_g0}]]
# dummies to vdd
foreach d [list $PDL $PDR] {
    lassign [cover $d] a b c e
    set x [expr {($a + $c) / 2.0}]
    vm1 $x $e $y_uv
    via $x $y_uv
}
# the tail wire below the pair joins the one above it at both ends of the row
foreach x [list 0.45 $x_rt] {
    via $x $y_lt
    vm1 $x $y_lt $y_ut
    via $x $y_ut
}
hm2 $y_lt 0.45 $x_rt
# d1 and x below the pair, with R1's ends, M3/M4 and the gates of M5b and M5
hm1 [cy $h0] 0.45 [cx $h0]
vm1 0.45 [cy $h0] $y_ld1
via 0.45 $y_ld1
hm2 $y_ld1 0.45 [cx [m1g $M5B 0]]
vm1 $x_xc [cy $hn] $y_lx
via $x_xc $y_lx
hm2 $y_lx [expr {min($x_mx, [cx [m1sd $PAIR 2]])}] [cx [m1g $M5 0]]
# the mirror's gate wire leaves at a d1 strip of the pair, away from the x stubs
set gl [lindex [m1g $MIR 0] 0]
set gr [lindex [m1g $MIR 1] 2]
set x_md [cx [m1g $MIR 0]]
foreach j {0 4 8} {
    set x [cx [m1sd $PAIR $j]]
    if {$x > $gl + 0.2 && $x < $gr - 0.2} {set x_md $x}
}
R metal1 [expr {$x_md - 0.13}] [lindex [m1g $MIR 0] 1] [expr {$x_md + 0.13}] $y_ld1
via $x_md $y_ld1

# ---------------------------------------------------------------- M6a, M6b, Mo1, Men
# beside the pair, gate contacts down, each drain at an edge facing the NMOS drain
# below it: M6a over M5b (y2), M6b over M5 (y on both sides), Mo1 over Mo2 (out)
set y_ps [place::snap [expr {$y_pd + 1.0}]]
set x_m6a [place::snap [expr {$x_m5b + [place::width 0.9 1] - [place::width 0.3 1]}]]
set M6A [put m6a $c_m6a $x_m6a $y_ps]
set M6B [put m6b $c_m6b $x_m5 $y_ps]
set MO1 [put mo1 $c_mo1 $x_mo2 $y_ps]
set x_men [place::snap [expr {$x_mo2 + [place::width 0.15 1] + 1.0}]]
set MEN [put men $c_men $x_men $y_ps]
set y_j [place::snap [expr {$y_lt + 0.57}]]
set y_yl [place::snap [expr {[lindex [dict get $M6B act] 3] + 0.5}]]

# vdd strips up to the vdd wire
foreach {d j} [list $M6A 0 $M6B 1 $MO1 0 $MEN 1] {sdto $d $j $y_uv 1}
# y2: M5b's drain, M6a's drain and gate, M6b's gates (a metal2 step over M6b's left
# drain wire)
jog [edge $M5B right $y_j] $y_j [set x_y2 [edge $M6A right $y_j]] $y_j $y_j
lassign [m1g $M6A 0] ga gb gc ge
R metal1 $gc $gb $x_y2 $ge
gbar $M6B 0 1
set x_g6 [cx [m1sd $M6B 1]]
set y_g6 [expr {$gb - 0.35}]
R metal1 [expr {$x_g6 - 0.13}] $y_g6 [expr {$x_g6 + 0.13}] $ge
via $x_g6 $y_g6
hm2 $y_g6 $x_y2 $x_g6
via $x_y2 $y_g6
# y: both drains of M5 up to both drains of M6b, which meet Men's drain on a metal2
# wire over them; the gates of Mo1 and Mo2 hooked on beside
jog [edge $M5 left $y_j] $y_j [edge $M6B left $y_j] $y_j $y_j
set x_5r [edge $M5 right $y_j]
set x_6r [edge $M6B right $y_j]
jog $x_5r $y_j $x_6r $y_j $y_j
lassign [m1g $MO2 0] ga gb gc ge
R metal1 $x_5r $gb $gc $ge
lassign [m1g $MO1 0] ga gb gc ge
R metal1 $x_6r $gb $gc $ge
sdto $M6B 0 $y_yl 1
sdto $M6B 2 $y_yl 1
sdto $MEN 0 $y_yl 1
hm2 $y_yl [cx [m1sd $M6B 0]] [cx [m1sd $MEN 0]]
# out: Mo2's drain straight up to Mo1's, and on a metal2 wire to the right edge
set x_out [edge $MO2 right $y_j]
jog $x_out $y_j [edge $MO1 right $y_j] $y_j $y_j
via $x_out $y_lx
hm2 $y_lx $x_out $xw
# en: Men's gate down to a metal2 wire to the right edge
gto $MEN 0 $y_lt 1
hm2 $y_lt [cx [m1g $MEN 0]] $xw

# ---------------------------------------------------------------- tail row
set y_tl [place::snap [expr {$y_uv + 0.5}]]
set wt [list [place::width 0.5 16] [place::width 0.5 1]]
lassign [place::row 1.2 $wt {0.8}] x1 x2
set TAIL [put tail $c_tail $x1 $y_tl]
set TDR [put tdr $c_taild $x2 $y_tl]
set y_gt [lindex [m1g $TAIL 0] 3]
set y_rail [place::snap [expr {$y_gt + 0.45}]]
set H [place::snap [expr {$y_rail + 0.7}]]
# strips: vdd vdd | tail vdd ... tail vdd | pb; the dummy's gate and outer strip go up
# to the rail
edge $TAIL left $y_rail
gto $TAIL 0 $y_rail
for {set j 0} {$j <= 15} {incr j} {
    sdto $TAIL $j [expr {$j % 2 || $j == 0 ? $y_uv : $y_ut}] 1
}
hm2 $y_ut 0.45 $x_rt
gbar $TAIL 1 15
lassign [m1g $TAIL 15] ga gb gc ge
set x_pbt [edge $TAIL right $ge]
R metal1 $gc $gb [expr {$x_pbt + 0.13}] $ge
set y_pbt [cy [m1g $TAIL 15]]
via $x_pbt $y_pbt
hm2 $y_pbt $x_pbt $x_pb
via $x_pb $y_pbt
vm1 $x_pb $y_pbl $y_pbt
lassign [cover $TDR] a b c e
R metal1 $a $e $c $y_rail
hm2 $y_uv [cx [m1sd $TAIL 0]] [cx [m1sd $MEN 1]]

# vdd rail with n-well taps under it; the n-well covers the pair and everything above
R metal1 0 $y_rail $W $H
R nwell 0 [expr {$y_pd - 0.5}] $W $H
R nsubdiff 0.2 [expr {$y_rail + 0.12}] [expr {$W - 0.2}] [expr {$H - 0.2}]
R nsubdiffcont 0.4 [expr {$y_rail + 0.265}] [expr {$W - 0.4}] [expr {$H - 0.265}]
R locali 0.3 [expr {$y_rail + 0.14}] [expr {$W - 0.3}] [expr {$H - 0.14}]
R viali 0.5 [expr {$y_rail + 0.265}] [expr {$W - 0.5}] [expr {$H - 0.265}]

# ---------------------------------------------------------------- ports
pin vdd metal1 0 $y_rail $W $H 1
pin vss metal1 0 0 $W 0.6 2
set pw 0.32
set ports [list en $y_lt 3 nb $y_nb 4 inp $y_inp 5 inn $y_innp 6 out $y_lx 7]
foreach {name y n} $ports {
    pin $name metal2 [expr {$W - 0.5}] [expr {$y - $pw / 2}] $W [expr {$y + $pw / 2}] $n
}

# ---------------------------------------------------------------- write and check
select top cell
property FIXED_BBOX "0 0 [expr {round($W / 0.005)}] [expr {round($H / 0.005)}]"
puts "comp: [format %.2f $W] um x [format %.2f $H] um"
foreach {name y n} $ports {
    puts "pin $name metal2 at x = [format %.2f $W], y = [format %.3f $y]"
}
writeall force
drc style drc(full)
drc check
drc catchup
set errs [drc listall why]
set count 0
foreach {why boxes} $errs {
    incr count [llength $boxes]
    set l {}
    foreach b [lrange $boxes 0 9] {
        set u {}
        foreach v $b {lappend u [format %.3f [expr {$v * 0.005}]]}
        lappend l "([join $u { }])"
    }
    puts "drc: [llength $boxes] x $why: [join $l { }]"
}
puts "comp: $count Magic DRC errors"
quit -noprompt
