# ----------------------------------------------------------------------------
# kabsar_comp.tcl: layout of the trimmed dynamic comparator (kabsar_comp)
# ----------------------------------------------------------------------------
# Hand-written. Places the kit's own Magic device generators (sg13_lv_nmos,
# sg13_lv_pmos, cap_cmim) and wires them with painted rectangles; there is no
# router. Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/kabsar_comp.tcl
# It writes build/layout/kabsar_comp.mag and the generated device cells beside it.
#
# Floorplan, bottom to top, mirrored about x = 0 (outp side left, outn side right):
#   trim banks and integration capacitors (MIM between Metal5 and TopMetal1)
#   bank switches, bottom-plate resets, output resets and the clock inverter's nMOS
#   preamplifier input pair: dummy, A, B, B, A, dummy in one n-well (ABBA)
#   preamplifier tail, then the StrongARM latch (nMOS row, gate channel, pMOS row)
#   SR hold latch
# Layers: Metal1 inside devices and for rails, Metal2 horizontal, Metal3 vertical,
# Metal4 for the bank exits, Metal5 bottom plates, TopMetal1 top plates.

set out_dir build/layout
file mkdir $out_dir
cellname create kabsar_comp
load kabsar_comp
box 0 0 0 0

# ---- Side of the axis: every x below is written for the left (outp) side and
# mirrored by S. S = 1 draws the left side, S = -1 its mirror image.
set S 1
proc X {x} { return [expr {$::S * $x}] }

# A rectangle in um, corners in any order, x mirrored by S
proc r {layer x1 y1 x2 y2} {
    set a [X $x1]; set b [X $x2]
    if {$a > $b} { set t $a; set a $b; set b $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box ${a}um ${y1}um ${b}um ${y2}um
    paint $layer
}
# Wires: vertical (x, y1..y2) and horizontal (y, x1..x2), width w
proc wv {layer x y1 y2 {w 0.26}} { set h [expr {$w / 2.0}]; r $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2 }
proc wh {layer y x1 x2 {w 0.30}} { set h [expr {$w / 2.0}]; r $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}] }

# Vias: a cut area of 0.26 um (0.22 um for Via1, so that a 0.26 um Metal1 column
# encloses it on both sides) that gives one cut in the GDS, with pads on both
# metals of at least the minimum area of 0.144 um2. Metal1 pads run vertically
# (0.26 x 0.40), as the contact columns do; Metal2 and Metal4 pads horizontally
# (0.50 x 0.30), as their tracks do; Metal3 pads vertically.
proc padh {layer x y} { r $layer [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}] }
proc padv {layer x y} { r $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] }
proc cut {layer x y {h 0.13}} { r $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
proc v1 {x y} {
    r metal1 [expr {$x - 0.13}] [expr {$y - 0.20}] [expr {$x + 0.13}] [expr {$y + 0.20}]
    padh metal2 $x $y; cut via1 $x $y 0.11
}
proc v2 {x y} { padh metal2 $x $y; padv metal3 $x $y; cut via2 $x $y }
proc v3 {x y} { padv metal3 $x $y; padh metal4 $x $y; cut via3 $x $y }
proc v4 {x y} { padh metal4 $x $y; padh metal5 $x $y; cut via4 $x $y }
# TopVia1: 0.62 um cut area, TopMetal1 at its minimum width of 1.64 um
proc v5 {x y} {
    r metal5 [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$y + 0.36}]
    r metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    r via5   [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}
# Stack from Metal1 to Metal3 at one point
proc v12 {x y} { v1 $x $y; v2 $x $y }

# ---- Devices from the kit's generators
# Gate contacts on one side only (the bottom, or the top when flipped), fingers'
# gates joined in Metal1, no vias of the generator's own: the wiring below does that.
set mosopt {topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0}
proc dev {name type w l nf x y {flip 0}} {
    global mosopt S
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf {*}$mosopt]
    if {$flip} { set o [expr {$S > 0 ? "v" : "180"}] } else { set o [expr {$S > 0 ? "0" : "h"}] }
    load kabsar_comp
    getcell $cell $o child 0 0 parent [X $x]um ${y}um
    identify $name
    set ::dev($name) [list $w $l $nf $x $y $flip]
}
# Geometry of a generated device (topc 0, botc 1), in unmirrored coordinates, as
# the generator draws it about the cell's origin: contacts at a pitch of l + 0.38 um
# (0.19 um from each gate edge to a contact's centre); the diffusion 0.095 um
# above the origin's centre line, its contacts' Metal1 0.07 um inside it at the
# far end and 0.165 um in at the gate side; the gate contacts' Metal1 0.045 to
# 0.205 um beyond the diffusion. A device under 0.3 um wide gets wider diffusion
# at its contacts, which then sit 0.285 um from the gate.
# x of source/drain contact k (0 at the left) for nf fingers
proc cx {name k} {
    lassign $::dev($name) w l nf x y flip
    if {$w < 0.3} { return [expr {$x + ($k == 0 ? -0.285 : 0.285)}] }
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}
# y range of the Metal1 over the source/drain contacts
proc cy {name} {
    lassign $::dev($name) w l nf x y flip
    if {$w < 0.3} { set lo 0.055; set hi 0.215 } else {
        set lo [expr {-$w / 2.0 + 0.165}]; set hi [expr {$w / 2.0 + 0.025}] }
    if {$flip} { return [list [expr {$y - $hi}] [expr {$y - $lo}]] }
    return [list [expr {$y + $lo}] [expr {$y + $hi}]]
}
# y range of the Metal1 over the gate contacts
proc gy {name} {
    lassign $::dev($name) w l nf x y flip
    if {$w < 0.3} { set lo -0.315; set hi -0.155 } else {
        set lo [expr {-$w / 2.0 - 0.205}]; set hi [expr {-$w / 2.0 - 0.045}] }
    if {$flip} { return [list [expr {$y - $hi}] [expr {$y - $lo}]] }
    return [list [expr {$y + $lo}] [expr {$y + $hi}]]
}
# Metal1 from contact k of a device to y (the column is extended, not narrowed)
proc cto {name k yt} {
    lassign [cy $name] lo hi
    set x [cx $name $k]
    if {$yt > $hi} { wv metal1 $x $lo $yt } elseif {$yt < $lo} { wv metal1 $x $yt $hi }
}
# Metal1 stub from the gate contacts at the device's centre to y
proc gto {name yt} {
    lassign $::dev($name) w l nf x y flip
    lassign [gy $name] lo hi
    if {$yt > $hi} { wv metal1 $x $lo $yt } else { wv metal1 $x $yt $hi }
}

# Substrate tie rail (p+ with contacts) and n-well tie rail, Metal1 over each
proc ptap {x1 x2 y} {
    r psd [expr {$x1}] [expr {$y - 0.20}] [expr {$x2}] [expr {$y + 0.20}]
    r psc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    r metal1 [expr {$x1}] [expr {$y - 0.25}] [expr {$x2}] [expr {$y + 0.25}]
}
proc ntap {x1 x2 y} {
    r nsd [expr {$x1}] [expr {$y - 0.20}] [expr {$x2}] [expr {$y + 0.20}]
    r nsc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    r metal1 [expr {$x1}] [expr {$y - 0.25}] [expr {$x2}] [expr {$y + 0.25}]
}

# ---- Port labels on metal in the top cell
proc pin {name layer x y} {
    set a [X $x]
    box ${a}um ${y}um ${a}um ${y}um
    label $name c $layer
    port make
}

# ============================================================================
# Row heights (um)
# ============================================================================
set Ys   16.0    ;# switch row (nMOS, gates down, vss rail above)
set Yrs  17.4    ;# its rail
set Yp   22.3    ;# input pair row (pMOS, gates down)
set Yt   26.5    ;# preamplifier tail
set Yc   26.6    ;# tail cut, its gate contacts level with the tail's
set Yrp  27.5    ;# n-well rail of the pair row (vdd)
set Yrn  28.7    ;# substrate rail of the latch's nMOS row (vss)
set Yn   30.7    ;# latch nMOS row (flipped: gates up)
set Yq   35.65   ;# latch pMOS row (gates down)
set Yrq  37.55   ;# its n-well rail (vdd)
set Ysp  38.75   ;# SR latch pMOS row (flipped: gates up)
set Ysn  41.7    ;# SR latch nMOS row (gates down)
set Yrt  42.65   ;# its substrate rail (vss)

# Straps and tracks of the input pair row
set ycs  [expr {$Yp + 3.15}]   ;# common source (Metal1)
set yop  [expr {$Yp - 0.8}]    ;# outp drain strap (Metal2)
set yon  [expr {$Yp + 0.8}]    ;# outn drain strap
set yinp [expr {$Yp - 3.4}]    ;# inp gate track, to the A devices
set yinn [expr {$Yp - 4.0}]    ;# inn gate track, to the B devices
# Drain level of the latch's pMOS row, between the row and its rail
set Ydz  [expr {$Yq + 1.0}]

# Tracks of the latch's gate channel (Metal2). ln and lp lie between two clk
# tracks, so that each has the same neighbours and the same load.
set T2 32.35   ;# outp (left), outn (right)
set T1 32.90   ;# clk
set T3 33.45   ;# ln
set T4 34.00   ;# lp
set T5 34.55   ;# clk
# Tracks over the latch's nMOS row
set Ttl [expr {$Yn - 0.37}]   ;# tl, and the via level of ln and sn
set Tdn [expr {$Yn + 0.16}]   ;# dn
# Tracks of the SR latch's channel
set La 39.80   ;# qb
set Lb 40.35   ;# q
set Lc 40.90   ;# sn (left), sp (right)
# Bank switches: gate tracks below the row
set Tck [expr {$Ys - 1.45}]   ;# clkb
set Ttp [expr {$Ys - 2.10}]   ;# trim bit pads
set Tbr [expr {$Ys + 0.23}]   ;# drain bridges of each bit's switch and reset

# ============================================================================
# Capacitor cells and the unit grid of the trim banks
# ============================================================================
# cap_surround 0: the contact area is the whole MIM, so Magic's output puts the
# 0.42 um TopVia1 in it with the 0.36 um enclosure (a 1.14 um MIM holds one)
set cunit [magic::gencell_makecell sg13g2::cap_cmim w 1.14 l 1.15 wmin 1.14 lmin 1.14 cap_surround 0]
set cint [magic::gencell_makecell sg13g2::cap_cmim w 4.9 l 4.9]
load kabsar_comp
# centre of unit site c (0 at the inner end) in row rw, left side
proc ux {c} { return [expr {-9.27 - 3.39 * $c}] }
proc uy {rw} { return [expr {1.17 + 3.39 * $rw}] }

# ============================================================================
# Both halves
# ============================================================================
foreach S {1 -1} {
    set sd [expr {$S > 0 ? "p" : "n"}]      ;# p side (outp) or n side (outn)

    # ------------------------------------------------------------------------
    # Trim bank: 4 rows of 11 unit sites at a pitch of 3.39 um (the kit's unit
    # with its 1.64 um TopMetal1 pad and the TopMetal1 space). Column 0 (inner)
    # and 10 (outer) are dummies, as are the spare sites at columns 8 and 9.
    # Bits by column: 1-4 bit 4 (16), 5-6 bit 3 (8), 7 bit 2 (4), 8 rows 2-3
    # bit 1 (2), 9 row 3 bit 0 (1). Every dummy has both plates on the
    # preamplifier output, so it is a shorted device.
    # ------------------------------------------------------------------------
    # Island of each site: a bit, or d0 (inner dummies) or d10 (the outer
    # dummies with the spare sites)
    set site {}
    for {set rw 0} {$rw < 4} {incr rw} {
        for {set c 0} {$c <= 10} {incr c} {
            if {$c == 0} { set b d0 } elseif {$c == 10} { set b d10 } elseif {$c <= 4} { set b 4 } \
            elseif {$c <= 6} { set b 3 } elseif {$c == 7} { set b 2 } \
            elseif {$c == 8} { set b [expr {$rw >= 2 ? 1 : "d10"}] } \
            else { set b [expr {$rw == 3 ? 0 : "d10"}] }
            dict set site $c,$rw $b
        }
    }
    for {set rw 0} {$rw < 4} {incr rw} {
        for {set c 0} {$c <= 10} {incr c} {
            getcell $cunit child 0 0 parent [X [ux $c]]um [uy $rw]um
            identify xc${sd}_${c}_${rw}
        }
    }
    # Bottom plates (Metal5) of the same bit joined across each gap
    for {set rw 0} {$rw < 4} {incr rw} {
        for {set c 0} {$c <= 10} {incr c} {
            set b [dict get $site $c,$rw]
            if {$c < 10} {
                set bn [dict get $site [expr {$c + 1}],$rw]
                if {$bn eq $b} {
                    r metal5 [expr {[ux $c] - 1.17}] [expr {[uy $rw] - 0.5}] [expr {[ux [expr {$c + 1}]] + 1.17}] [expr {[uy $rw] + 0.5}]
                }
            }
            if {$rw < 3} {
                set bn [dict get $site $c,[expr {$rw + 1}]]
                if {$bn eq $b} {
                    r metal5 [expr {[ux $c] - 0.5}] [expr {[uy $rw] + 1.17}] [expr {[ux $c] + 0.5}] [expr {[uy [expr {$rw + 1}]] - 1.17}]
                }
            }
        }
    }
    # Top plates: a TopMetal1 strip over each row, joined by spines at both ends
    for {set rw 0} {$rw < 4} {incr rw} {
        r metal6 [expr {[ux 10] - 2.9}] [expr {[uy $rw] - 0.85}] [expr {[ux 0] + 0.85}] [expr {[uy $rw] + 0.85}]
    }
    r metal6 -8.91 [expr {[uy 0] - 0.85}] -7.25 14.22
    r metal6 [expr {[ux 10] - 2.9}] [expr {[uy 0] - 0.85}] [expr {[ux 10] - 1.26}] [expr {[uy 3] + 0.85}]
    # Dummy islands to the top plates: the inner column below row 0 (TopMetal1
    # filled to the spine, so that it leaves no notch), the outer island beside row 0
    r metal5 [expr {[ux 0] - 0.5}] -2.12 [expr {[ux 0] + 0.5}] 0.0
    v5 [ux 0] -1.3
    r metal6 [expr {[ux 0] - 0.82}] -2.12 -7.25 [expr {[uy 0] - 0.85}]
    r metal5 [expr {[ux 10] - 2.5}] [expr {[uy 0] - 0.5}] [ux 10] [expr {[uy 0] + 0.5}]
    v5 [expr {[ux 10] - 2.08}] [uy 0]

    # Integration capacitor: 4.9 um square beside the bank, bottom plate to vss
    getcell $cint child 0 0 parent [X -4.0]um 6.255um
    identify xci$sd
    # its top plate: TopMetal1 over the whole MIM (the generator draws none at
    # this size), filled to the spine
    r metal6 -8.91 [expr {6.255 - 2.45}] -1.55 [expr {6.255 + 2.45}]
    # its bottom plate up to the switch row's rail
    r metal5 -4.3 9.0 -3.7 14.0
    v4 -4.0 13.75; v3 -4.0 13.75; v2 -4.0 13.75; v1 -4.0 13.75
    wv metal1 -4.0 13.75 $Yrs

    # Output node: TopMetal1 spine to Metal3 at x = -12.5
    v5 -8.09 13.4
    r metal5 -9.6 13.1 -8.09 13.7
    v4 -9.4 13.4
    wh metal4 13.4 -12.5 -9.4 0.4
    v3 -12.5 13.4
    wv metal3 -12.5 13.4 $T2 0.30

    # ------------------------------------------------------------------------
    # Bank switches (nMOS, gates down): each bit's switch to vss on its trim
    # input, and a minimum reset to vss on clkb, drains joined on Metal2
    # ------------------------------------------------------------------------
    set bits {4 {1.2 2 -16.5 -18.0 -16.05} 3 {1.2 1 -27.0 -28.3 -26.22} 2 {0.6 1 -32.5 -33.8 -33.0}
              1 {0.3 1 -36.0 -37.3 -36.39} 0 {0.15 1 -39.4 -41.0 -39.78}}
    foreach {b spec} $bits {
        lassign $spec w nf xs xr xe
        dev xns$sd$b sg13_lv_nmos $w 0.13 $nf $xs $Ys
        dev xnr$sd$b sg13_lv_nmos 0.15 0.13 1 $xr $Ys
        # drains: the outer contacts of the switch, the inner contact of the reset
        set dks [expr {$nf == 2 ? {0 2} : {0}}]
        set xd {}
        foreach k $dks { lappend xd [cx xns$sd$b $k]; cto xns$sd$b $k [expr {$Tbr + 0.2}] }
        set xrd [cx xnr$sd$b 1]
        cto xnr$sd$b 1 [expr {$Tbr + 0.2}]
        foreach xx [concat $xd $xrd] { v1 $xx $Tbr }
        set xs_all [concat $xd $xrd $xe]
        wh metal2 $Tbr [tcl::mathfunc::min {*}$xs_all] [tcl::mathfunc::max {*}$xs_all]
        v2 $xe $Tbr
        wv metal3 $xe 13.4 $Tbr 0.30
        # exit of the bit's bottom plates from the top row
        r metal5 [expr {$xe - 0.3}] [expr {[uy 3] + 1.0}] [expr {$xe + 0.3}] 13.7
        v4 $xe 13.4; v3 $xe 13.4
        # sources up to the rail
        cto xns$sd$b 1 $Yrs
        cto xnr$sd$b 0 $Yrs
        # gates: the switch to its trim pad, the reset to the clkb track
        gto xns$sd$b [expr {$Ttp - 0.2}]
        v1 $xs $Ttp
        pin t$sd$b metal2 $xs $Ttp
        gto xnr$sd$b [expr {$Tck - 0.2}]
        v1 $xr $Tck
    }
    # output reset (nMOS 0.5/0.13) beside the output's Metal3
    dev xnr$sd sg13_lv_nmos 0.5 0.13 1 -11.0 $Ys
    cto xnr$sd 0 [expr {$Tbr + 0.2}]
    v1 [cx xnr$sd 0] $Tbr
    wh metal2 $Tbr -12.5 [cx xnr$sd 0]
    v2 -12.5 $Tbr
    cto xnr$sd 1 $Yrs
    gto xnr$sd [expr {$Tck - 0.2}]
    v1 -11.0 $Tck

    # ------------------------------------------------------------------------
    # Input pair row: dummy, A, B on this side (A drives outn, B outp). Each is
    # half of one input device: 6 fingers of 5/0.25 um.
    # ------------------------------------------------------------------------
    dev xd$sd sg13_lv_pmos 5 0.25 2 -10.0 $Yp
    dev xa$sd sg13_lv_pmos 5 0.25 6 -6.75 $Yp
    dev xb$sd sg13_lv_pmos 5 0.25 6 -2.25 $Yp
    # sources (even contacts) up to the common-source strap
    foreach d [list xa$sd xb$sd] {
        foreach k {0 2 4 6} { cto $d $k [expr {$ycs + 0.2}] }
    }
    # drains (odd contacts) to their strap: B at outp's level, A at outn's
    foreach k {1 3 5} {
        v1 [cx xb$sd $k] $yop
        v1 [cx xa$sd $k] $yon
    }
    # gates: A to inp (upper track), B to inn (lower track)
    gto xa$sd [expr {$yinp - 0.2}]; v1 -6.75 $yinp
    gto xb$sd [expr {$yinn - 0.2}]; v1 -2.25 $yinn
    # dummy: every terminal to vdd
    foreach k {0 1 2} { cto xd$sd $k $Yrp }
    lassign [gy xd$sd] glo ghi
    r metal1 -11.33 $glo -9.6 $ghi
    wv metal1 -11.2 $glo $Yrp

    # ------------------------------------------------------------------------
    # Latch nMOS row (flipped: gates up), from the axis: tail (shared, drawn
    # once below), input device, cross-coupled device, output inverter nMOS
    # ------------------------------------------------------------------------
    set nin [expr {$S > 0 ? "xnip" : "xnin"}]
    set ncr [expr {$S > 0 ? "xncn" : "xncp"}]
    set nio [expr {$S > 0 ? "xnon" : "xnop"}]
    dev $nin sg13_lv_nmos 2.0 0.4 2 -2.2 $Yn 1
    dev $ncr sg13_lv_nmos 1.0 0.13 1 -4.2 $Yn 1
    dev $nio sg13_lv_nmos 0.3 0.13 1 -5.7 $Yn 1
    # input device: outer contacts tl, centre the drain (dn)
    v1 [cx $nin 0] $Ttl; v1 [cx $nin 2] $Ttl
    v1 [cx $nin 1] $Tdn
    # cross-coupled device: left contact ln (to Metal3), right contact dn
    v1 [cx $ncr 1] $Tdn
    v12 [cx $ncr 0] $Ttl
    # output inverter: left contact vss, right contact sn (to Metal3)
    cto $nio 0 $Yrn
    lassign [cy $nio] lo hi
    wv metal1 [cx $nio 1] [expr {$Ttl - 0.2}] $hi
    v12 [cx $nio 1] $Ttl

    # Latch pMOS row (gates down), from the axis: clock inverter pMOS (drawn
    # once below), dn precharge, ln precharge, cross-coupled pMOS, inverter pMOS
    set ppd [expr {$S > 0 ? "xpdn" : "xpdp"}]
    set ppr [expr {$S > 0 ? "xprn" : "xprp"}]
    set pcr [expr {$S > 0 ? "xpcn" : "xpcp"}]
    set pio [expr {$S > 0 ? "xpon" : "xpop"}]
    dev $ppd sg13_lv_pmos 0.5 0.13 1 -1.5 $Yq
    dev $ppr sg13_lv_pmos 0.5 0.13 1 -3.0 $Yq
    dev $pcr sg13_lv_pmos 1.0 0.13 1 -4.5 $Yq
    dev $pio sg13_lv_pmos 0.6 0.13 1 -6.0 $Yq
    # dn precharge: left contact dn, right vdd
    cto $ppd 0 [expr {$Ydz + 0.2}]; v12 [cx $ppd 0] $Ydz
    wv metal3 [cx $ppd 0] $Tdn $Ydz 0.30
    v2 [cx $ppd 0] $Tdn
    wh metal2 $Tdn [cx $ncr 1] [cx $ppd 0]
    cto $ppd 1 $Yrq
    # ln precharge and cross-coupled pMOS: ln on the left of the precharge and
    # the right of the cross-coupled device
    cto $ppr 0 [expr {$Ydz + 0.2}]; v1 [cx $ppr 0] $Ydz
    cto $pcr 1 [expr {$Ydz + 0.2}]; v1 [cx $pcr 1] $Ydz
    cto $ppr 1 $Yrq
    cto $pcr 0 $Yrq
    wh metal2 $Ydz [cx $ncr 0] [cx $ppr 0]
    v2 [cx $ncr 0] $Ydz
    wv metal3 [cx $ncr 0] $Ttl $Ydz 0.30
    v2 [cx $ncr 0] [expr {$S > 0 ? $T3 : $T4}]
    # output inverter pMOS: right contact sn, left vdd
    cto $pio 1 [expr {$Ydz + 0.2}]; v1 [cx $pio 1] $Ydz
    wh metal2 $Ydz [cx $pio 1] [cx $nio 1]
    v2 [cx $nio 1] $Ydz
    cto $pio 0 $Yrq
    wv metal3 [cx $nio 1] $Ttl $Lc 0.30
    v2 [cx $nio 1] $Lc

    # Gate channel
    # precharge gates to clk
    gto $ppd [expr {$T5 - 0.2}]; v1 -1.5 $T5
    gto $ppr [expr {$T5 - 0.2}]; v1 -3.0 $T5
    # input device gate to this side's output
    gto $nin [expr {$T2 + 0.2}]; v1 -2.2 $T2
    wh metal2 $T2 -12.5 -2.2
    v2 -12.5 $T2
    # cross-coupled gates (the other side's node) joined by a jumper at -4.35
    lassign [gy $ncr] lo hi
    lassign [gy $pcr] lo2 hi2
    wv metal1 -4.35 $lo $hi2
    # inverter gates (this side's node) joined by a jumper at -5.85
    lassign [gy $nio] lo hi
    lassign [gy $pio] lo2 hi2
    wv metal1 -5.85 $lo $hi2
    if {$S > 0} {
        # ln (T3): left inverter jumper to the right cross-coupled jumper
        v1 -5.85 $T3
        # lp (T4): left cross-coupled jumper
        v1 -4.35 $T4
    } else {
        v1 -5.85 $T4
        v1 -4.35 $T3
    }

    # ------------------------------------------------------------------------
    # SR latch (NOR pair). Left: qb half, right: q half.
    # ------------------------------------------------------------------------
    set p1 [expr {$S > 0 ? "xpb1" : "xpq1"}]
    set p2 [expr {$S > 0 ? "xpb2" : "xpq2"}]
    set n1 [expr {$S > 0 ? "xnb1" : "xnq1"}]
    set n2 [expr {$S > 0 ? "xnb2" : "xnq2"}]
    dev $p1 sg13_lv_pmos 0.8 0.13 1 -2.4 $Ysp 1
    dev $p2 sg13_lv_pmos 0.8 0.13 1 -1.2 $Ysp 1
    dev $n1 sg13_lv_nmos 0.3 0.13 1 -2.4 $Ysn
    dev $n2 sg13_lv_nmos 0.3 0.13 1 -1.2 $Ysn
    # pMOS: p1 left vdd, right u; p2 left u, right the output
    cto $p1 0 $Yrq
    lassign [cy $p1] lo hi
    r metal1 [cx $p1 1] [expr {$lo + 0.05}] [cx $p2 0] [expr {$lo + 0.35}]
    v12 [cx $p2 1] [expr {$hi - 0.25}]
    # nMOS: n1 left vss, right the output; n2 left the output, right vss
    cto $n1 0 $Yrt
    cto $n2 1 $Yrt
    lassign [cy $n1] lo hi
    foreach d [list $n1 $n2] k {1 0} {
        wv metal1 [cx $d $k] $lo [expr {$hi + 0.3}]
        v1 [cx $d $k] [expr {$hi + 0.12}]
    }
    wh metal2 [expr {$hi + 0.12}] [cx $n1 1] [cx $n2 0]
    v2 -1.8 [expr {$hi + 0.12}]
    # gate jumpers: p1/n1 at -2.4 (this side's s node), p2/n2 at -1.2 (the
    # other output)
    lassign [gy $p1] lo hi
    lassign [gy $n1] lo2 hi2
    wv metal1 -2.4 $lo $hi2
    wv metal1 -1.2 $lo $hi2
    v1 -2.4 $Lc
    wh metal2 $Lc [cx $nio 1] -2.4
    # outputs to the channel: Metal3 from the pMOS drain and the nMOS drains
    if {$S > 0} { set yo $La; set yi $Lb } else { set yo $Lb; set yi $La }
    lassign [cy $p2] lo hi
    wv metal3 [cx $p2 1] [expr {$hi - 0.25}] $yo 0.30
    v2 [cx $p2 1] $yo
    lassign [cy $n1] lo3 hi3
    wv metal3 -1.8 $yo [expr {$hi3 + 0.12}] 0.30
    v2 -1.8 $yo
    # the other output reaches this side's p2/n2 jumper at -1.2
    v1 -1.2 $yi
}
set S 1

# ============================================================================
# Across the axis
# ============================================================================
# Switch-row rail, clkb track, and the pair straps
ptap -41.6 41.6 $Yrs
wh metal2 $Tck -41.2 41.2
# clock inverter nMOS on the axis: left contact clkb, right vss
dev xnck sg13_lv_nmos 0.3 0.13 1 0 $Ys
lassign [cy xnck] lo hi
wv metal1 [cx xnck 0] $lo [expr {$Tbr + 0.2}]
v12 [cx xnck 0] $Tbr
wh metal2 $Tbr [cx xnck 0] 0
cto xnck 1 $Yrs
gto xnck [expr {$Ys - 1.0}]
v1 0 [expr {$Ys - 0.8}]
wh metal2 [expr {$Ys - 0.8}] 0 0.8
v2 0.8 [expr {$Ys - 0.8}]
pin clk metal3 0.8 [expr {$Ys - 0.8}]
# clkb on Metal3 along the axis, from the clkb track to the pMOS of the clock inverter
v2 0 $Tck
v2 0 $Tbr
# clk on Metal3 beside it, up to the latch's channel
wv metal3 0.8 [expr {$Ys - 0.8}] $T1 0.30
v2 0.8 $T1

# Pair row: straps and tracks
wh metal1 $ycs -8.77 8.77 0.40
wh metal2 $yop -12.7 8.21 0.40
wh metal2 $yon -8.21 12.7 0.40
v2 -12.5 $yop
v2 12.5 $yon
wh metal2 $yinp -11.5 7.0
wh metal2 $yinn -7.0 11.5
pin inp metal2 -11.3 $yinp
pin inn metal2 11.3 $yinn
r nwell -11.6 [expr {$Yp - 2.9}] 11.6 [expr {$Yrp + 0.55}]
# the tap stops short of the tail cuts, whose pSD reaches the rail
foreach {x1 x2} {-11.0 -9.3 -7.1 7.1 9.3 11.0} { ntap $x1 $x2 $Yrp }
# the rail's Metal1 runs on to the dummies' gate ties
wh metal1 $Yrp -11.33 11.33 0.50
pin vdd metal1 -11.0 $Yrp
pin vss metal1 -41.0 $Yrs
# Tail on the axis, gate clkb: its contacts go to the tail cut on each side
dev xptl sg13_lv_pmos 0.5 1.3 1 0 $Yt
lassign [gy xptl] lo hi
r metal1 -0.2 [expr {$hi - 0.3}] 0.2 $hi
v12 0 [expr {$hi - 0.15}]
wv metal3 0 $Tck $Ydz 0.30

# Tail cut (pMOS, gates down) at each end of the tail's row, gate on the s node
# of its side. Inner contact to the tail, outer contact to cs on the left and
# to vdd on the right. Both sit clear of a tail ten times as long. The gate
# leaves inward in Metal1 under the inner contact, because a via at the gate
# would sit too close to the contacts.
foreach S {1 -1} {
    set pcut [expr {$S > 0 ? "xpsn" : "xpsp"}]
    dev $pcut sg13_lv_pmos 0.7 0.13 1 -8.2 $Yc
    r metal1 [cx $pcut 1] [expr {$Yt - 0.05}] [cx xptl 0] [expr {$Yt + 0.25}]
    if {$S > 0} {
        v1 [cx $pcut 0] [expr {$Yt + 0.095}]
        wv metal2 [cx $pcut 0] $ycs [expr {$Yt + 0.095}] 0.40
        v1 [cx $pcut 0] $ycs
    } else {
        cto $pcut 0 $Yrp
    }
    lassign [gy $pcut] lo hi
    set yg [expr {$hi - 0.15}]
    r metal1 -8.2 [expr {$hi - 0.3}] -7.2 $hi
    v1 -7.2 $yg
    wh metal2 $yg -7.2 [cx xnon 1]
    v2 [cx xnon 1] $yg
    wv metal3 [cx xnon 1] $yg $Ttl 0.30
}
set S 1

# vss straps (Metal3) from the switch rail to the latch's nMOS rail
foreach x {-8.0 8.0} {
    v12 $x $Yrs; v12 $x $Yrn
    wv metal3 $x $Yrs $Yrn 0.30
}
# vdd straps from the pair's rail to the latch's pMOS rail
foreach x {-7.0 7.0} {
    v12 $x $Yrp; v12 $x $Yrq
    wv metal3 $x $Yrp $Yrq 0.30
}
# vss straps from the latch's nMOS rail to the SR latch's rail
foreach x {-3.6 3.6} {
    v12 $x $Yrn; v12 $x $Yrt
    wv metal3 $x $Yrn $Yrt 0.30
}

# Latch nMOS row: rail, tail on the axis (centre contact tl, outer vss)
ptap -8.3 8.3 $Yrn
dev xntl sg13_lv_nmos 1.0 0.13 2 0 $Yn 1
cto xntl 0 $Yrn
cto xntl 2 $Yrn
v1 0 $Ttl
wh metal2 $Ttl [cx xnip 0] [expr {-[cx xnip 0]}]
# tail gate and clock inverter pMOS gate: one jumper on the axis, to the clk track
dev xpck sg13_lv_pmos 0.6 0.13 1 0 $Yq
lassign [gy xntl] lo hi
lassign [gy xpck] lo2 hi2
wv metal1 0 $lo $hi2
v1 0 $T1; v1 0 $T5
wh metal2 $T1 -6.1 6.1
wh metal2 $T5 -6.1 6.1
# clock inverter pMOS: left clkb (to the axis Metal3), right vdd
cto xpck 0 [expr {$Yq + 1.2}]
v1 [cx xpck 0] $Ydz
wh metal2 $Ydz [cx xpck 0] 0
v2 0 $Ydz
cto xpck 1 $Yrq
# ln and lp tracks across the axis
wh metal2 $T3 -5.85 4.35
wh metal2 $T4 -4.35 5.85
# latch pMOS and SR pMOS: one n-well and a rail between the rows
r nwell -7.5 [expr {$Yq - 1.0}] 7.5 [expr {$Ysp + 0.85}]
ntap -7.2 7.2 $Yrq
ptap -3.9 3.9 $Yrt
# SR channel: qb and q tracks, output port
wh metal2 $La -1.8 1.2
wh metal2 $Lb -1.2 1.8
pin q metal2 1.5 $Lb

# ---- Write
cd $out_dir
writeall force
# make layout looks for this line: Magic exits 0 even when the script stops early
puts "kabsar_comp: layout written"
quit -noprompt
