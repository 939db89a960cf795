# The input core: chop_in with its capacitors and rest devices, and the input pair with its tail.
# The resistors are the kit's KLayout PCells (layout/res_cells.py), read with 'gds readonly true'
# so that their EXTBlock and nSD layers reach the GDS. No router: every wire is written out below.
#
# Matching written out (coordinates in um; x = 0 is the axis between the two inputs):
#  - the input chopper is mirror-symmetric about x = 0 with ip (inp's side) on the left and in
#    (inn's side) on the right: M1 (ip->g1, gate ga) mirrors M2 (in->g2, ga) and M3 (ip->g2, gb)
#    mirrors M4 (in->g1, gb). ga, gb, cm are each symmetric about the axis, so ip and in see the
#    same wiring to every clock and gate node. g1 and g2 swap sides at the axis (one crossing:
#    g1 over it on Metal4, g2 under it on Metal2, the same shape mirrored);
#  - the coupling caps C1 (ga) and C2 (gb) sit on the axis, their top plates reached along it;
#  - the pair is a 2 x 10 checkerboard (g1 / g2 units alternate along each row and between the
#    rows) with a dummy at each row end: common centroid, and mirror-symmetric with g1 <-> g2;
#  - R_s and C_s (R2, C4 on ip; R3, C5 on in) are mirror images.
# Asymmetric by the circuit itself: R_sense (R1, inn -> cm) and C3 on the right; the rest devices
# MR1, MR2 (both sources on in) at the right end of the switch row, two shorted dummies at its
# left end in their place; their NMOS halves MR9, MR10 right of the well at the ends of the in, g1
# and g2 tracks, two shorted NMOS dummies at the left ends in their place; MR5 to MR8 (gr) on the
# right. The clamps M5 (drain ga) and M6 (drain
# gb) are a mirrored pair 2.2 um either side of the axis.

set root [pwd]
set out $root/build/layout
file mkdir $out
cd $out
file delete -force front.mag front.gds
gds readonly true
gds rescale false
gds read res_cells.gds
load front -quiet
snap internal

proc um {v} { return "${v}um" }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# horizontal and vertical wires of width w centred on a line
proc hw {layer y x1 x2 {w 0.4}} { rect $layer $x1 [expr {$y - $w/2.}] $x2 [expr {$y + $w/2.}] }
proc vw {layer x y1 y2 {w 0.4}} { rect $layer [expr {$x - $w/2.}] $y1 [expr {$x + $w/2.}] $y2 }
# a via centred at x y: the Magic contact type (cut plus its least surround) inside square pads of
# both metals that surround it by 0.08 (the kit asks 0.05 in one direction)
array set VIA {via1 {metal1 metal2 0.26 0.42} via2 {metal2 metal3 0.26 0.42} via3 {metal3 metal4 0.26 0.42}
               via4 {metal4 metal5 0.26 0.42} via5 {metal5 metal6 0.62 1.7}}
proc sq {layer x y s} {
    set h [expr {$s/2.}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
proc via {type x y} {
    global VIA
    lassign $VIA($type) lo hi cut pad
    sq $lo $x $y [expr {$type eq "via5" ? 0.9 : $pad}]
    sq $hi $x $y $pad
    sq $type $x $y $cut
}
# stacked vias from metal a to metal b (1..5) at x y
proc stack {x y a b} {
    for {set m $a} {$m < $b} {incr m} { via via$m $x $y }
}
# Metal2 terminal at (x, ydev) to a Metal3 track at ytrack: a Metal2 riser and one via2 (the riser
# passes under other Metal3 tracks without touching them)
proc rise2 {x ydev ytrack {w 0.2}} {
    vw metal2 $x [expr {min($ydev,$ytrack)}] [expr {max($ydev,$ytrack)}] $w
    via via2 $x $ytrack
}
# Metal2 terminal at (x, ydev) to a Metal3 track at ytrack over Metal4 (crosses Metal3 tracks)
proc rise4 {x ydev ytrack} {
    stack $x $ydev 2 4
    vw metal4 $x [expr {min($ydev,$ytrack)}] [expr {max($ydev,$ytrack)}]
    via via3 $x $ytrack
}

# One generator call a device kind; every unit is an instance of that cell, placed by its origin.
proc defdev {kind args} {
    box 0 0 0 0
    magic::gencell sg13g2::[lindex $args 0] tmp_$kind {*}[lrange $args 1 end]
    select cell tmp_$kind
    set cd [lindex [instance list celldef] 0]
    delete
    return $cd
}
proc put {cd x y {orient ""}} {
    if {$orient eq ""} {
        getcell $cd child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cd $orient child 0 0 parent [um $x] [um $y]
    }
    select clear
}

# Device kinds (the schematic's sizes; each unit is one finger):
#   SW  switch unit 1/0.45 (M1..M4 are four each; also MR1, MR2, MR5): gate contact below
#   CLP clamp 1/0.45 (M5, M6): gate contact above
#   RL  rest pull 0.5/4 (MR3, MR4): gate contact below
#   NL  hv NMOS 0.5/5 (MR6, MR7): gate contact above
#   NS  hv NMOS 1/0.45 (MR8, MR9, MR10): as SW, gate contact below
#   PU  pair unit 20/2: M1, M2 are ten each (200 um, ng 10 in the schematic)
#   T3  tail source unit 8/4 (M3: four), T4 tail cascode unit 8/1 (M4: four)
set SW  [defdev SW  sg13_hv_pmos w 1 l 0.45 nf 1 topc 0 botc 1]
set CLP [defdev CLP sg13_hv_pmos w 1 l 0.45 nf 1 topc 1 botc 0]
set RL  [defdev RL  sg13_hv_pmos w 0.5 l 4 nf 1 topc 0 botc 1]
set NL  [defdev NL  sg13_hv_nmos w 0.5 l 5 nf 1 topc 1 botc 0]
set NS  [defdev NS  sg13_hv_nmos w 1 l 0.45 nf 1 topc 0 botc 1]
set PU  [defdev PU  sg13_hv_pmos w 20 l 2 nf 1 topc 1 botc 0]
set T3  [defdev T3  sg13_hv_pmos w 8 l 4 nf 1 topc 1 botc 0]
set T4  [defdev T4  sg13_hv_pmos w 8 l 1 nf 1 topc 1 botc 0]
set C13 [defdev C13 cap_cmim w 13 l 13]
set C7  [defdev C7  cap_cmim w 7 l 7]
set C29 [defdev C29 cap_cmim w 29 l 29]

# ---------------------------------------------------------------------------------------------
# Switch row (n-well on cm), centred at y = 0. Unit pitch 2.6; the innermost units at +-4.3
# leave the axis free for the g1/g2 crossing. SW unit: D stripe x-0.415, S stripe x+0.415 (Metal2,
# y -0.375..0.565), gate pad (x, -0.625).
set P 2.6
set yio 2.0 ;# ip (left half) and in (right half)
set yga_t 3.0 ;# left: g1, right: g2
set ygb_t 4.0 ;# left: g2, right: g1
set yga -2.0
set ygb -3.0
set ycm -4.0
set yce -5.0 ;# chop_en (rest devices' gates)
for {set k 0} {$k < 8} {incr k} {
    set xl [expr {-(4.3 + $P*$k)}]
    set xr [expr {4.3 + $P*$k}]
    put $SW $xl 0
    put $SW $xr 0
    # outer terminals: ip (left), in (right)
    rise2 [expr {$xl-0.415}] 0.5 $yio
    rise2 [expr {$xr+0.415}] 0.5 $yio
    if {$k < 4} {
        # M3 (left: ip -> g2, gate gb) and M4 (right: in -> g1, gate gb)
        rise2 [expr {$xl+0.415}] 0.5 $ygb_t
        rise2 [expr {$xr-0.415}] 0.5 $ygb_t
        rise2 $xl -0.5 $ygb 0.23
        rise2 $xr -0.5 $ygb 0.23
    } else {
        # M1 (left: ip -> g1, gate ga) and M2 (right: in -> g2, gate ga)
        rise2 [expr {$xl+0.415}] 0.5 $yga_t
        rise2 [expr {$xr-0.415}] 0.5 $yga_t
        rise2 $xl -0.5 $yga 0.23
        rise2 $xr -0.5 $yga 0.23
    }
}
set xend [expr {4.3 + $P*7}]           ;# 22.5, the outermost switch units
# Right end: MR1 (g1 <- in, gate chop_en) and MR2 (g2 <- in); left end: two dummies on cm.
set xmr1 [expr {$xend + $P}]
set xmr2 [expr {$xend + 2*$P}]
put $SW $xmr1 0
put $SW $xmr2 0
rise2 [expr {$xmr1+0.415}] 0.5 $yio
rise2 [expr {$xmr2+0.415}] 0.5 $yio
rise2 [expr {$xmr1-0.415}] 0.5 $ygb_t   ;# g1 on the right half's upper track
rise2 [expr {$xmr2-0.415}] 0.5 $yga_t   ;# g2 on the right half's lower track
rise2 $xmr1 -0.5 $yce 0.23
rise2 $xmr2 -0.5 $yce 0.23
hw metal3 $yce [expr {$xmr1-0.3}] 28.8
foreach xd [list [expr {-$xmr1}] [expr {-$xmr2}]] {
    put $SW $xd 0
    # drain, source and gate all on cm: a Metal2 bar over the stripes, the gate riser to the cm track
    hw metal2 0.75 [expr {$xd-0.515}] [expr {$xd+0.515}] 0.3
    vw metal2 [expr {$xd-0.415}] 0.5 0.9 0.2
    vw metal2 [expr {$xd+0.415}] 0.5 0.9 0.2
    rise2 $xd -0.5 $ycm 0.23
    rise4 [expr {$xd-0.415}] 0.1 $ycm
}
# MR9 (g1 <- in) and MR10 (g2 <- in), gates chop_en_b: hv NMOS outside the well, on the tracks'
# right ends; two NMOS dummies on vssa at the left ends in their place (their ties come with MR8).
set xn9 35.8
set xn10 38.4
set xtr 39.3 ;# the tracks' ends
set yng -2.5 ;# chop_en_b to MR9 and MR10
put $NS $xn9 0
put $NS $xn10 0
rise2 [expr {$xn9-0.415}] 0.5 $ygb_t    ;# g1 on the right half's upper track
rise2 [expr {$xn10-0.415}] 0.5 $yga_t   ;# g2 on the right half's lower track
rise2 [expr {$xn9+0.415}] 0.5 $yio
rise2 [expr {$xn10+0.415}] 0.5 $yio
rise2 $xn9 -0.5 $yng 0.23
rise2 $xn10 -0.5 $yng 0.23
hw metal3 $yng [expr {$xn9-0.3}] [expr {$xn10+0.3}]
foreach xd [list [expr {-$xn9}] [expr {-$xn10}]] {
    # drain, source and gate on the tie below: a Metal2 bar over the stripes and down its left side
    hw metal2 0.75 [expr {$xd-1.05}] [expr {$xd+0.515}] 0.3
    vw metal2 [expr {$xd-0.415}] 0.5 0.9 0.2
    vw metal2 [expr {$xd+0.415}] 0.5 0.9 0.2
    vw metal2 [expr {$xd-0.95}] -4.1 0.9 0.2
    vw metal2 $xd -4.1 -0.5 0.23
    via via1 [expr {$xd-0.95}] -4.1
    via via1 $xd -4.1
}
# Tracks over the row (Metal3)
set xio_in 3.3
# (each as long as its mirror image: the left half's run over the dummies)
hw metal3 $yio -$xtr -$xio_in
hw metal3 $yio $xio_in $xtr
hw metal3 $yga_t -$xtr -1.0
hw metal3 $ygb_t -$xtr -1.0
hw metal3 $yga_t 1.0 $xtr
hw metal3 $ygb_t 1.0 $xtr
# the crossing: g1 from the left lower track to the right upper one over Metal4; g2 from the right
# lower track to the left upper one over Metal2 (the same path mirrored)
via via3 -1.0 $yga_t
vw metal4 -1.0 $yga_t $ygb_t
hw metal4 $ygb_t -1.0 1.0
via via3 1.0 $ygb_t
via via2 1.0 $yga_t
vw metal2 1.0 $yga_t $ygb_t
hw metal2 $ygb_t -1.0 1.0
via via2 -1.0 $ygb_t
# Tracks under the row: ga, gb (both end 0.3 um short of g1's and g2's Metal4 at +-24), cm
hw metal3 $yga -23.5 23.5
hw metal3 $ygb -23.5 23.5
hw metal3 $ycm -31.0 31.0

# Clamp row at y = -7: MR3, M5 | M6, MR4 mirrored; MR5 (gr) to the right.
set yc -7.0
# M5: drain (outer stripe) ga, gate gb, source cm; M6 the mirror image with ga <-> gb.
put $CLP -2.2 $yc
put $CLP 2.2 $yc
rise4 -2.615 [expr {$yc-0.1}] $yga
rise4 2.615 [expr {$yc-0.1}] $ygb
rise2 -2.2 [expr {$yc+0.5}] $ygb 0.23
rise2 2.2 [expr {$yc+0.5}] $yga 0.23
rise4 -1.785 [expr {$yc-0.1}] $ycm
rise4 1.785 [expr {$yc-0.1}] $ycm
# MR3 (ga -> cm, gate gr) and MR4 (gb -> cm): RL unit, D stripe x-2.19, S stripe x+2.19 (y -0.125..0.315),
# gate pad (x, -0.375)
set ygr -10.0
set yceb -11.0 ;# chop_en_b
put $RL -6.5 $yc
put $RL 6.5 $yc
rise4 -8.69 [expr {$yc+0.2}] $yga
rise4 8.69 [expr {$yc+0.2}] $ygb
rise4 -4.31 [expr {$yc+0.2}] $ycm
rise4 4.31 [expr {$yc+0.2}] $ycm
rise2 -6.5 [expr {$yc-0.3}] $ygr 0.23
rise2 6.5 [expr {$yc-0.3}] $ygr 0.23
# MR5: gr <- cm, gate chop_en_b (SW unit)
set xmr5 12.0
put $SW $xmr5 $yc
rise4 [expr {$xmr5-0.415}] [expr {$yc+0.1}] $ygr
rise4 [expr {$xmr5+0.415}] [expr {$yc+0.1}] $ycm
rise2 $xmr5 [expr {$yc-0.5}] $yceb 0.23
hw metal3 $ygr -6.8 27.7

# The cm well and its tap ring (cm)
proc well {x1 y1 x2 y2} { rect nwell $x1 $y1 $x2 $y2 }
# a tie strip: hv tap diffusion, its contacts 0.12 inside, and Metal1 over it (diff hvnsd with
# contacts hvnsc ties a well; hvpsd with hvpsc ties the substrate)
proc tapstrip {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    rect metal1 $x1 $y1 $x2 $y2
}
# a ring of such strips 0.6 wide (in a well: its outer edge 0.7 inside the well's edge)
proc tapring {diff cont x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+0.6}]  $x1 [expr {$y2-0.6}] $x2 $y2 \
                            $x1 $y1 [expr {$x1+0.6}] $y2  [expr {$x2-0.6}] $y1 $x2 $y2] {
        tapstrip $diff $cont $a $b $c $d
    }
}
proc ntapring {x1 y1 x2 y2} { tapring hvnsd hvnsc $x1 $y1 $x2 $y2 }
well -32.0 -10.1 32.0 2.6
ntapring -31.3 -9.4 31.3 1.9
# the ring to the cm track on both sides
foreach x {-31.0 31.0} { stack $x $ycm 1 3 }

# MR6, MR7 (gr -> gn -> vssa, gates chop_en_b): hv NMOS outside the wells, NL unit: D stripe x-2.69,
# S stripe x+2.69 (y -0.315..0.125), gate pad above (x, 0.375; Metal2 -2.39..2.39)
set yn -14.0
put $NL 15.0 $yn
put $NL 21.0 $yn
rise4 12.31 [expr {$yn-0.25}] $ygr
hw metal2 [expr {$yn-0.25}] 17.59 18.41 0.3         ;# gn: MR6's source to MR7's drain
rise2 15.0 [expr {$yn+0.4}] $yceb 0.23
rise2 21.0 [expr {$yn+0.4}] $yceb 0.23
hw metal3 $yceb [expr {$xmr5-0.3}] 21.3

# MR8 (gr <- cm, gate chop_en): NS unit below the well, source up to gr, drain up to the well's tie
# ring (cm), gate down and round to the chop_en track
set xn8 27.0
put $NS $xn8 $yn
rise2 [expr {$xn8+0.415}] [expr {$yn+0.5}] $ygr
vw metal2 [expr {$xn8-0.415}] [expr {$yn+0.5}] -9.1 0.2
via via1 [expr {$xn8-0.415}] -9.1
vw metal2 $xn8 -15.3 [expr {$yn-0.5}] 0.23
hw metal2 -15.3 [expr {$xn8-0.115}] 28.615 0.3
vw metal2 28.5 -15.3 $yce 0.23
via via2 28.5 $yce
# chop_en_b over Metal5 to MR9 and MR10 (Metal3 at x = 34 carries cm down, Metal4 at x = 24 g2)
stack 19.6 $yceb 3 5
hw metal5 $yceb 19.6 37.1
stack 37.1 $yceb 3 5
vw metal3 37.1 $yceb $yng
# a substrate tie under MR9, MR10 and under their dummies (no n+ more than 20 um from a tie, LU.b):
# the right one down to the vssa line at y = -16, the left one along to the ring
foreach sgn {-1 1} {
    tapstrip hvpsd hvpsc [expr {$sgn > 0 ? 34.8 : -40.0}] -4.4 [expr {$sgn > 0 ? 40.0 : -34.8}] -3.8
}
vw metal1 39.7 -16.0 -3.8 0.3
hw metal1 -4.1 -73.8 -40.0 0.3

# ---------------------------------------------------------------------------------------------
# Coupling caps on the axis: C1 (top plate ga, bottom plate ca) and C2 (gb; cb). C13: Metal5 plate
# +-7.1, TopMetal1 plate +-6.3. ga leaves C1 straight up the axis; gb leaves C2 downwards, along
# Metal5 to +-10.8 and up on Metal4 either side (between switch units 2 and 3, 13 um inside g1's and
# g2's runs at +-24) to the gb track, which stops short of those runs as ga's does. A clock gate that
# couples more into g1 than into g2, or ga otherwise than gb, hands charge from one input to the
# other each period (design failures, entries 35 and 40). Extracted: ga 0.176 / 0.172 fF into g1 / g2,
# gb 0.115 / 0.115 fF.
put $C13 0 -20.0
put $C13 0 -38.0
rect metal6 -0.85 -13.7 0.85 -11.0
via via5 0 -11.0
via via4 0 -11.0
vw metal4 0 -11.0 $yga
via via3 0 $yga
rect metal6 -0.85 -48.0 0.85 -44.3
via via5 0 -48.0
hw metal5 -48.0 -10.8 10.8 0.6
foreach x {-10.8 10.8} {
    via via4 $x -48.0
    vw metal4 $x -48.0 $ygb
    via via3 $x $ygb
}

# ---------------------------------------------------------------------------------------------
# R_s and C_s: C4 (ip) four 29 um squares on the left, C5 (in) their mirror image on the right;
# top plates (TopMetal1) joined plate to plate, bottom plates (Metal5) joined and taken to vssa.
set csx {19.0 50.4}
set csy {22.0 53.4}
foreach sgn {-1 1} {
    foreach x $csx { foreach y $csy { put $C29 [expr {$sgn*$x}] $y } }
    set xa [expr {$sgn*19.0}]
    set xb [expr {$sgn*50.4}]
    # TopMetal1 joints (2 um wide) and Metal5 joints across the gaps
    foreach y $csy {
        hw metal6 $y $xa $xb 2.0
        hw metal5 $y $xa $xb 2.0
    }
    foreach x [list $xa $xb] {
        vw metal6 $x 22.0 53.4 2.0
        vw metal5 $x 22.0 53.4 2.0
    }
    # ip / in: down from the inner lower plate to the switch row's track at x = -+13.4 (between
    # units 3 and 4)
    set xv [expr {$sgn*13.4}]
    rect metal6 [expr {$xv-0.85}] 5.2 [expr {$xv+0.85}] 7.7
    via via5 $xv 5.2
    via via4 $xv 5.2
    vw metal4 $xv $yio 5.2
    via via3 $xv $yio
    # the bottom plates to the substrate ring (vssa) at x = -+73.8
    set xo [expr {$sgn*65.5}]
    set xr [expr {$sgn*73.8}]
    rect metal5 [expr {min($xo,$xr)}] 7.0 [expr {max($xo,$xr)}] 9.0
    stack $xr 8.0 1 5
}
# R2 (inp -> ip) and R3 (inn -> in): the r_s cell (terminals: Metal1 at y -0.28 and 15.28 about its
# origin, x 0.02..0.98), mirror images at x = -+68.5.
put r_s -69.0 30.0
put r_s 68.0 30.0
foreach sgn {-1 1} {
    set xt [expr {$sgn*68.5}]
    # the lower terminal to the outer lower plate's top plate
    set xp [expr {$sgn*64.7}]
    rect metal6 [expr {min($xp,$xt)}] 26.15 [expr {max($xp,$xt)}] 27.85
    stack $xt 27.0 1 6
    vw metal1 $xt 27.0 29.87
}

# ---------------------------------------------------------------------------------------------
# R_sense (R1, inn -> cm) and C3 (cm filter) on the right (inn's side).
# r_sense terminals: Metal1 at (0.25, -0.28) and (14.55, -0.28) about its origin.
put r_sense 56.0 -32.0
# inn: from R3's upper terminal down the right edge (Metal2 at x = 71.5) to R1
via via1 68.5 45.28
vw metal2 68.5 45.28 46.5
hw metal2 46.5 68.3 71.7
vw metal2 71.5 -33.5 46.5
hw metal2 -33.5 70.55 71.7
vw metal2 70.55 -33.5 -32.28
via via1 70.55 -32.28
# cm: R1's other terminal left to x = 34, up to the cm track (extended), and C3 on the way
stack 56.25 -32.28 1 3
vw metal3 56.25 -33.0 -32.28
hw metal3 -33.0 34.0 56.45
vw metal3 34.0 -40.2 $ycm
hw metal3 $ycm 31.0 34.2
put $C7 44.0 -45.0
rect metal6 43.15 -41.7 44.85 -40.2
via via5 44.0 -40.2
via via4 44.0 -40.2
via via3 44.0 -40.2
hw metal4 -40.2 34.0 44.0
via via3 34.0 -40.2
# C3's bottom plate to the ring
hw metal5 -45.0 48.1 73.8 2.0
stack 73.8 -45.0 1 5
# MR7's source to the ring (Metal1 at y = -16)
# a substrate tie under MR6 and MR7 (no n+ more than 20 um from a tie, LU.b), on the vssa line
tapstrip hvpsd hvpsc 11.9 -16.3 24.2 -15.7
sq metal2 23.69 -14.25 0.42
vw metal1 23.69 -16.0 -14.25 0.3
hw metal1 -16.0 23.54 73.8 0.3

# ---------------------------------------------------------------------------------------------
# Input pair (n-well on tail): two rows of twelve PU units at a 4 um pitch, g1 / g2 alternating
# along a row and between the rows, a dummy at each end (gate, drain, source on tail). PU unit: D
# stripe x-1.19, S stripe x+1.19 (Metal2, y -10.065..9.875), gate pad (x+-0.89, 9.98..10.27).
# Gate tracks above each row: g1 nearer the devices in the upper row, g2 in the lower row, so that
# the two gates see the same neighbours.
set ya -70.0
set rows [list $ya [expr {$ya-27.0}]]
set r 0
foreach y0 $rows {
    set yg1 [expr {$y0+($r == 0 ? 11.0 : 12.0)}]
    set yg2 [expr {$y0+($r == 0 ? 12.0 : 11.0)}]
    set yd1 [expr {$y0+5.0}]
    set yd2 [expr {$y0-5.0}]
    for {set i 0} {$i < 12} {incr i} {
        set x [expr {($i-5.5)*4.0}]
        put $PU $x $y0
        via via2 [expr {$x+1.19}] $y0                   ;# source on tail
        if {$i == 0 || $i == 11} {
            via via2 [expr {$x-1.19}] $y0               ;# dummy: drain and gate on tail too
            vw metal2 [expr {$x+1.19}] [expr {$y0+9.8}] [expr {$y0+10.27}] 0.2
            rect metal2 [expr {$x+0.89}] [expr {$y0+9.98}] [expr {$x+1.29}] [expr {$y0+10.27}]
            continue
        }
        if {($i % 2 == 1) == ($r == 0)} {
            via via2 [expr {$x-1.19}] $yd1              ;# M1 unit: drain d1, gate g1
            rise2 $x [expr {$y0+10.1}] $yg1 0.3
        } else {
            via via2 [expr {$x-1.19}] $yd2              ;# M2 unit: drain d2, gate g2
            rise2 $x [expr {$y0+10.1}] $yg2 0.3
        }
    }
    foreach yt [list $yg1 $yg2 $yd1 $yd2] { hw metal3 $yt -26.2 26.2 }
    hw metal3 $y0 -27.6 27.6
    incr r
}
# rows joined on Metal4: g1 at x = -24 (and up to the chopper's left lower track), g2 at +24 (up to
# the right lower track), d1 at -25, d2 at +25, tail at -+26 (down to the tail devices)
lassign $rows y1 y2
set yt -121.0
vw metal4 -24.0 [expr {$y2+12.0}] $yga_t
vw metal4 24.0 [expr {$y2+11.0}] $yga_t
foreach {x ylist} [list -24.0 [list $yga_t [expr {$y1+11}] [expr {$y2+12}]] \
                        24.0 [list $yga_t [expr {$y1+12}] [expr {$y2+11}]] \
                        -25.0 [list [expr {$y1+5}] [expr {$y2+5}]] \
                        25.0 [list [expr {$y1-5}] [expr {$y2-5}]] \
                        -26.0 [list $y1 $y2 $yt] 26.0 [list $y1 $y2 $yt]] {
    foreach y $ylist { via via3 $x $y }
}
vw metal4 -25.0 [expr {$y2+5}] [expr {$y1+5}]
vw metal4 25.0 [expr {$y2-5}] [expr {$y1-5}]
vw metal4 -26.0 $yt $y1
vw metal4 26.0 $yt $y1
well -28.4 [expr {$y2-13.2}] 28.4 [expr {$y1+13.0}]
ntapring -27.7 [expr {$y2-12.5}] 27.7 [expr {$y1+12.3}]
# a tap strip between the rows: no p+ in the well more than 20 um from a tie (LU.a)
set ys [expr {$y1-13.7}]
tapstrip hvnsd hvnsc -27.7 [expr {$ys-0.3}] 27.7 [expr {$ys+0.3}]
foreach x {-27.4 27.4} { foreach y $rows { stack $x $y 1 3 } }

# ---------------------------------------------------------------------------------------------
# Tail (n-well on vdda): M4 cascode units (T4, 8/1) at +-1.75, +-5.25, M3 source units (T3, 8/4)
# at +-10.5, +-17. T3: D x-2.19, S x+2.19; T4: D x-0.69, S x+0.69 (stripes y -4.065..3.875); gate
# pads at y 3.98..4.27.
set ytc [expr {$yt+2.0}]
set yvd [expr {$yt-2.0}]
set yvbp [expr {$yt+7.0}]
set yvbpc [expr {$yt+8.0}]
foreach x {-5.25 -1.75 1.75 5.25} {
    put $T4 $x $yt
    via via2 [expr {$x-0.69}] $yt       ;# drain: tail
    via via2 [expr {$x+0.69}] $ytc      ;# source: tc
    rise2 $x [expr {$yt+4.1}] $yvbpc 0.3
}
foreach x {-17.0 -10.5 10.5 17.0} {
    put $T3 $x $yt
    via via2 [expr {$x-2.19}] $ytc      ;# drain: tc
    via via2 [expr {$x+2.19}] $yvd      ;# source: vdda
    rise2 $x [expr {$yt+4.1}] $yvbp 0.3
}
hw metal3 $yt -26.2 26.2
foreach y [list $ytc $yvd] { hw metal3 $y -21.2 21.2 }
foreach y [list $yvbp $yvbpc] { hw metal3 $y -17.5 17.5 }
well -22.0 [expr {$yt-6.6}] 22.0 [expr {$yt+6.3}]
ntapring -21.3 [expr {$yt-5.9}] 21.3 [expr {$yt+5.6}]
foreach x {-21.0 21.0} { stack $x $yvd 1 3 }

# ---------------------------------------------------------------------------------------------
# Substrate ring (vssa) around the cell
tapring hvpsd hvpsc -74.1 [expr {$yt-9.0}] 74.1 70.5

# ---------------------------------------------------------------------------------------------
# Labels: the ports on metal in this cell (port order as the schematic's), then inner nets that
# the benches probe.
proc pin {name layer x y {port 1}} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$port} {
        port make
    }
}
# the shapes under labels that would otherwise lie only in a subcell
sq metal1 -68.5 45.28 0.3
sq metal5 6.7 -20.0 0.6
sq metal5 6.7 -38.0 0.6
pin vdda metal3 0 $yvd
pin vssa metal1 0 [expr {$yt-8.7}]
pin inp metal1 -68.5 45.28
pin inn metal1 68.5 45.28
pin ca metal5 6.7 -20.0
pin cb metal5 6.7 -38.0
pin ga metal3 20.0 $yga
pin gb metal3 20.0 $ygb
pin cm metal3 20.0 $ycm
pin d1 metal4 -25.0 [expr {$ya-8.0}]
pin d2 metal4 25.0 [expr {$ya-8.0}]
pin vbp metal3 0 $yvbp
pin vbpc metal3 0 $yvbpc
pin chop_en metal3 [expr {$xmr1+1.3}] $yce
pin chop_en_b metal3 20.0 $yceb
pin g1 metal4 -24.0 -20.0 0
pin g2 metal4 24.0 -20.0 0
pin tail metal3 0 $ya 0
pin ip metal3 -15.0 $yio 0
pin in metal3 15.0 $yio 0
pin gr metal3 0 $ygr 0

select top cell
save front
gds write front.gds
quit -noprompt
