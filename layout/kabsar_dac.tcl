# ----------------------------------------------------------------------------
# kabsar_dac.tcl: layout of the binary capacitor array (kabsar_dac)
# ----------------------------------------------------------------------------
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/kabsar_dac.tcl
# Layers: Metal2 and Metal3 column lines, Metal4 via pads, vss plane and bottom-plate
# buses, Metal5 bottom plates, TopMetal1 top plates.

set out_dir build/layout
file mkdir $out_dir
cellname create kabsar_dac
load kabsar_dac
box 0 0 0 0

# ============================================================================
# Floorplan (um)
# ============================================================================
set N      32      ;# matrix side in units
set P      4.2     ;# unit pitch: 3.7 um Metal5 plate and a 0.5 um space, twice the
                    ;# 0.24 um wide-line space, which cut plate-to-plate coupling of bits
set Hplate 1.85    ;# half of the Metal5 plate
set Hpad   1.05    ;# half of the TopMetal1 pad that the generator draws
set Band   2.0     ;# vss band outside the ring
set Ylink  1.55    ;# via from a plate down to its column line, below the MIM
set Bus0   1.2     ;# first bus below the vss band
set Bpitch 0.9     ;# bus pitch
set Bwidth 0.4     ;# bus width

set nets {b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd}
set units {b9 512 b8 256 b7 128 b6 64 b5 32 b4 16 b3 8 b2 4 b1 2 b0 1 bd 1}

# Centre of site i or j (0 .. N-1 in the matrix, -1 and N in the ring)
proc sx {i} { return [expr {($i - ($::N - 1) / 2.0) * $::P}] }

proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc wv {layer x y1 y2 {w 0.26}} { set h [expr {$w / 2.0}]; r $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2 }
# Metal3 landing between a Via2 and a Via3 of a Metal2 line
proc m3pad {x y} { r metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] }
proc wh {layer y x1 x2 {w 0.30}} { set h [expr {$w / 2.0}]; r $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}] }
proc cut {layer x y {h 0.13}} { r $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
# TopVia1 with TopMetal1 at its minimum width of 1.64 um
proc v5 {x y} {
    r metal5 [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$y + 0.36}]
    r metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    r via5   [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}
proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# ============================================================================
# Bit of each unit
# ============================================================================
# Sites pair with their mirror through the centre, so every bit is a set of
# pairs and a linear gradient moves no weight. The 512 pairs of the upper half
# are numbered by interleaving the bits of x (column, 0 at the first column
# right of the centre) and y (row, 0 at the first row above the centre). A
# pair whose number has t trailing zeros belongs to bit 9 - t, so each bit is
# a regular lattice over the whole array. Pair 0 touches the centre and holds
# bit 0 (upper unit) and the dummy (lower unit).
# Rows are scrambled by bits 2 and 3 of x because a plain interleave puts only
# bits 9 and 8 in the outer rows. Those units face the vss ring and couple less
# to the top plate, which left bit 8 0.11 units light in the extracted layout.
proc bit_of {i j} {
    set half [expr {$::N / 2}]
    set lower [expr {$j < $half}]
    if {$lower} { set i [expr {$::N - 1 - $i}]; set j [expr {$::N - 1 - $j}] }
    set x [expr {$i ^ $half}]
    set y [expr {($j - $half) ^ (($x >> 2) & 3)}]
    set pair 0
    for {set b 0} {$b < 5} {incr b} {
        set pair [expr {$pair | ((($x >> $b) & 1) << (2 * $b)) | ((($y >> $b) & 1) << (2 * $b + 1))}]
    }
    if {$pair == 0} { return [expr {$lower ? "bd" : "b0"}] }
    set t 0
    while {!(($pair >> $t) & 1)} { incr t }
    return b[expr {9 - $t}]
}

# Every bit must have its unit count and, apart from b0 and bd, its centroid
# exactly at the centre
foreach net $nets { set count($net) 0; set sum_i($net) 0; set sum_j($net) 0 }
for {set i 0} {$i < $N} {incr i} {
    for {set j 0} {$j < $N} {incr j} {
        set net [bit_of $i $j]
        set site($i,$j) $net
        incr count($net)
        incr sum_i($net) [expr {2 * $i - ($N - 1)}]
        incr sum_j($net) [expr {2 * $j - ($N - 1)}]
    }
}
foreach {net n} $units {
    if {$count($net) != $n} { error "kabsar_dac: $net has $count($net) units, not $n" }
    if {$n > 1 && ($sum_i($net) != 0 || $sum_j($net) != 0)} { error "kabsar_dac: $net is off the centre" }
    puts [format "kabsar_dac: %-3s %4d units, centroid (%+.2f, %+.2f) um" $net $n \
        [expr {$sum_i($net) * $P / 2.0 / $n}] [expr {$sum_j($net) * $P / 2.0 / $n}]]
}

# ============================================================================
# Units
# ============================================================================
# guard 0 keeps the device a cap_cmim (guard 1 makes it a cap_rfcmim)
set unit [magic::gencell_makecell sg13g2::cap_cmim w 2.5 l 2.5 guard 0]
load kabsar_dac
for {set i -1} {$i <= $N} {incr i} {
    for {set j -1} {$j <= $N} {incr j} {
        getcell $unit child 0 0 parent [sx $i]um [sx $j]um
        if {$i < 0 || $j < 0 || $i == $N || $j == $N} {
            identify xr_${i}_${j}
        } else {
            identify xu_${i}_${j}
        }
    }
}

# ============================================================================
# Ring and vss band
# ============================================================================
# Metal5 and TopMetal1 are filled over the whole ring and a band outside it,
# so both plates of every ring unit are vss. TopVia1 joins the two in the
# band, clear of any MIM.
set lo    [expr {[sx -1] - $Hplate}]
set inner [expr {[sx 0] - $Hplate - 0.24}]
set outer [expr {$lo - $Band}]
set top_pad_in [expr {[sx 0] - $P + $Hpad}]
foreach side {-1 1} {
    # one horizontal and one vertical side
    set a [expr {$side < 0 ? $outer : -$outer}]
    set b [expr {$side < 0 ? $inner : -$inner}]
    r metal5 $outer $a [expr {-$outer}] $b
    r metal5 $a $outer $b [expr {-$outer}]
    set c [expr {$side < 0 ? $top_pad_in : -$top_pad_in}]
    r metal6 $outer $a [expr {-$outer}] $c
    r metal6 $a $outer $c [expr {-$outer}]
}
set mid [expr {$outer + $Band / 2.0}]
for {set i -1} {$i <= $N} {incr i} {
    foreach at [list $mid [expr {-$mid}]] {
        v5 [sx $i] $at
        v5 $at [sx $i]
    }
}

# ============================================================================
# Top plate
# ============================================================================
# A TopMetal1 strip over each row of pads, joined by spines over the first and
# last columns
for {set j 0} {$j < $N} {incr j} {
    r metal6 [expr {[sx 0] - $Hpad}] [expr {[sx $j] - $Hpad}] [expr {[sx [expr {$N - 1}]] + $Hpad}] [expr {[sx $j] + $Hpad}]
}
foreach i [list 0 [expr {$N - 1}]] {
    r metal6 [expr {[sx $i] - $Hpad}] [expr {[sx 0] - $Hpad}] [expr {[sx $i] + $Hpad}] [expr {[sx [expr {$N - 1}]] + $Hpad}]
}

# ============================================================================
# Bottom plates
# ============================================================================
# Each column carries one line for every net that it holds, under the plates,
# from that net's bus below the array up to its last unit. A Via4 and Via3
# stack (and a Via2 for a Metal2 line) in the plate's margin below the MIM
# drops each unit onto its line. Metal3 and Metal2 rather than Metal4 keep the
# lines further from the top plate where they cross the gaps between rows.
# Neighbouring lines alternate between Metal3 and Metal2, so that lines of one
# layer are 1.2 um apart: side by side on one layer at 0.6 um, the lines of
# different bits coupled about 1 pF to each other, which the reference
# recharges whenever two bits switch apart.
set ybus {}
set k 0
foreach net $nets {
    dict set ybus $net [expr {$outer - $Bus0 - $k * $Bpitch}]
    incr k
}
# A vss plane on Metal4 lies between the lines and the plates, joined to the
# ring's Metal5, with a hole round each via pad (cut where the pad is drawn),
# so that a line sees the top plate only there. Without it the lines coupled
# to the top plate through the gaps between plates, and bit 9, which has the
# least line a unit, came out 0.19 units light.
set plo [expr {[sx -1] - 0.6}]
r metal4 $plo $plo [expr {-$plo}] [expr {-$plo}]
for {set j 0} {$j <= $N} {incr j} {
    set y [expr {[sx $j] - $P / 2.0}]
    foreach i [list -1 $N] { cut via4 [sx $i] $y; cut via4 $y [sx $i] }
}
set xbus_lo [expr {$outer}]
set xbus_hi [expr {[sx [expr {$N - 1}]] + $Hplate}]

for {set i 0} {$i < $N} {incr i} {
    set here {}
    foreach net $nets {
        set top_j -1
        for {set j 0} {$j < $N} {incr j} {
            if {$site($i,$j) eq $net} { set top_j $j }
        }
        if {$top_j >= 0} { lappend here $net $top_j }
    }
    if {[llength $here] > 12} { error "kabsar_dac: column $i holds more than 6 nets" }

    # lines at 0.6 um within the column, clear of the next column's lines
    set slot 0
    foreach {net top_j} $here {
        set x [expr {[sx $i] - 1.5 + 0.6 * $slot}]
        set yb [dict get $ybus $net]
        # the line runs 0.12 um past its last via, so that the via has an endcap
        set lay [expr {$slot % 2 ? "metal2" : "metal3"}]
        wv $lay $x [expr {$yb - 0.2}] [expr {[sx $top_j] - $Ylink + 0.25}]
        if {$lay eq "metal2"} { m3pad $x $yb; cut via2 $x $yb }
        cut via3 $x $yb
        for {set j 0} {$j < $N} {incr j} {
            if {$site($i,$j) eq $net} {
                set y [expr {[sx $j] - $Ylink}]
                # the plane's hole: 0.24 um or more round the pad, and at least the
                # minimum width of plane left between the holes of neighbouring columns
                box [expr {$x - 0.49}]um [expr {$y - 0.45}]um [expr {$x + 0.49}]um [expr {$y + 0.45}]um
                erase metal4
                r metal4 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
                if {$lay eq "metal2"} { m3pad $x $y; cut via2 $x $y }
                cut via3 $x $y
                cut via4 $x $y
            }
        }
        incr slot
    }
}

# Buses on Metal4, ports at their left ends
foreach net $nets {
    set y [dict get $ybus $net]
    wh metal4 $y $xbus_lo $xbus_hi $Bwidth
    pin $net metal4 [expr {$xbus_lo + 0.3}] $y
}

# ============================================================================
# Ports
# ============================================================================
pin top metal6 [sx 0] [sx [expr {$N / 2}]]
pin vss metal6 $mid 0

# ---- Write
cd $out_dir
writeall force
# make layout looks for this line: Magic exits 0 even when the script stops early
puts "kabsar_dac: layout written"
quit -noprompt
