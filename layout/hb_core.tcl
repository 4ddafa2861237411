# hb_core layout

# Run from the project root, as make layouts does. Sizes are in um.

file mkdir build/layout
load hb_core_draw
puts "hb_core: placing devices"

proc um {v} {format %.3fum $v}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Place a kit device
proc device {name type x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$type $name {*}$args
}

# Place a PMOS by its Activ corner
proc pmos {name ax ay w l nf topc} {
    set dy [expr {$topc ? 0.31 : 0.37}]
    device $name sg13_lv_pmos [expr {$ax - 0.31}] [expr {$ay - $dy}] \
        w $w l $l nf $nf m 1 guard 0 topc $topc botc [expr {1 - $topc}] \
        viasrc 0 viadrn 0 viagate 0 conn_gates 0 doports 0
}

# Fill a bus with a via
proc via_at {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
}

# Draw a 1 um tap ring
proc ring {diff cont x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 1}] \
                            $x1 [expr {$y2 - 1}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 1}] $y2 \
                            [expr {$x2 - 1}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect m1 $a $b $c $d
    }
    set h 0.15
    rect $cont [expr {$x1 + 0.5 - $h}] [expr {$y1 + 0.5 - $h}] [expr {$x2 - 0.5 + $h}] [expr {$y1 + 0.5 + $h}]
    rect $cont [expr {$x1 + 0.5 - $h}] [expr {$y2 - 0.5 - $h}] [expr {$x2 - 0.5 + $h}] [expr {$y2 - 0.5 + $h}]
    rect $cont [expr {$x1 + 0.5 - $h}] [expr {$y1 + 0.5 - $h}] [expr {$x1 + 0.5 + $h}] [expr {$y2 - 0.5 + $h}]
    rect $cont [expr {$x2 - 0.5 - $h}] [expr {$y1 + 0.5 - $h}] [expr {$x2 - 0.5 + $h}] [expr {$y2 - 0.5 + $h}]
}

proc nwell_ring {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.24}] [expr {$y1 - 0.24}] [expr {$x2 + 0.24}] [expr {$y2 + 0.24}]
    ring nsd nsc $x1 $y1 $x2 $y2
}

# Set the unit pitches
set pitch 1.98
set unit_dx 19.8
set dummy_dx 3.96
set gate_l 1.6

# Set the drain bus heights
array set bus_d {A 1.5 B 8.5 C 15.5 D 18.5}

# Set the link columns
array set link_x {D 172.62 C 173.62 B 174.62 A 175.62}

set x0 5.0

# Set the block's right edge
# It leaves room for Cx2c at the right end of the top band.
set right_x 225.2
set row_end [expr {$x0 + 2 * $dummy_dx + 8 * $unit_dx + 0.3}]

# Draw one common-centroid well
# The dict dev gives each letter its drain and gate nets, and y2 is the lower row's Activ bottom.
proc matched_well {tag y2 dev} {
    global pitch unit_dx dummy_dx gate_l bus_d link_x x0 row_end
    set y1 [expr {$y2 + 24.0}]
    set gb_lo [expr {$y2 + 20.9}]
    set ga_lo [expr {$y2 + 22.3}]
    array set gate_bus [list [lindex [dict get $dev A] 1] $ga_lo]
    foreach letter {A B C D} {
        set g [lindex [dict get $dev $letter] 1]
        if {![info exists gate_bus($g)]} {set gate_bus($g) $gb_lo}
    }

    # Draw the well and its ring
    set wy0 [expr {$y2 - 2.9}]
    set wy1 [expr {$y1 + 22.9}]
    nwell_ring 2.5 $wy0 177.62 $wy1

    # Add an n-tap strip between the rows
    # It keeps the rows' far edges within 20 um of a well tie (LU.a). Its contacts sit at the unit
    # boundaries and midpoints, clear of the gate stubs, no more than 12 um apart (LU.d).
    set ty [expr {$y2 + 21.7}]
    rect nsd 2.5 [expr {$ty - 0.5}] 177.62 [expr {$ty + 0.5}]
    for {set k 0} {$k <= 16} {incr k} {
        set tx [expr {$x0 + $dummy_dx + $k * $unit_dx / 2.0}]
        rect nsc [expr {$tx - 0.15}] [expr {$ty - 0.15}] [expr {$tx + 0.15}] [expr {$ty + 0.15}]
        rect m1 [expr {$tx - 0.25}] [expr {$ty - 0.15}] [expr {$tx + 0.25}] [expr {$ty + 0.15}]
    }

    set upper {A B C D D C B A}
    set lower {D C B A A B C D}
    foreach row {lower upper} ay [list $y2 $y1] topc {1 0} {
        set order [set $row]

        # Place the end dummies
        pmos ${tag}_${row}_dl $x0 $ay 20 $gate_l 2 $topc
        pmos ${tag}_${row}_dr [expr {$x0 + $dummy_dx + 8 * $unit_dx}] $ay 20 $gate_l 2 $topc

        # Place the units on one diffusion
        for {set k 0} {$k < 8} {incr k} {
            pmos ${tag}_${row}_u$k [expr {$x0 + $dummy_dx + $k * $unit_dx}] $ay 20 $gate_l 10 $topc
        }

        # Draw the outer VDD bus
        if {$topc} {
            set vb_lo [expr {$ay - 1.4}]; set vb_hi [expr {$ay - 0.4}]
            set s_lo $vb_lo; set s_hi [expr {$ay + 0.07}]
        } else {
            set vb_lo [expr {$ay + 20.4}]; set vb_hi [expr {$ay + 21.4}]
            set s_lo [expr {$ay + 19.93}]; set s_hi $vb_hi
        }
        rect m1 $x0 $vb_lo 176.1 $vb_hi
        set nstrips [expr {int(round(($row_end - $x0 - 0.3) / $pitch)) + 1}]
        for {set j 0} {$j < $nstrips} {incr j} {
            set sx [expr {$x0 + 0.15 + $j * $pitch}]
            set in_dummy [expr {$j <= 2 || $j >= $nstrips - 3}]
            if {$in_dummy || ($j - 2) % 2 == 0} {
                rect m1 [expr {$sx - 0.13}] $s_lo [expr {$sx + 0.13}] $s_hi
            }
        }
        rect via1 175.2 [expr {$vb_lo + 0.05}] 175.9 [expr {$vb_hi - 0.05}]
        rect m2 175.0 $vb_lo 182.2 $vb_hi
        rect via1 181.4 [expr {$vb_lo + 0.05}] 182.0 [expr {$vb_hi - 0.05}]

        # Tie the dummy gates to VDD
        foreach dx [list $x0 [expr {$x0 + $dummy_dx + 8 * $unit_dx}]] side {l r} {
            if {$topc} {set gy1 [expr {$ay + 19.93}]; set gy2 [expr {$ay + 20.40}]
            } else {set gy1 [expr {$ay - 0.40}]; set gy2 [expr {$ay + 0.07}]}
            set gl [expr {$dx + 0.36}]
            set gr [expr {$dx + 2 * $pitch - 0.06}]
            if {$topc} {rect m1 $gl [expr {$ay + 20.14}] $gr $gy2} else {rect m1 $gl $gy1 $gr [expr {$ay - 0.14}]}
            if {$side eq "l"} {
                rect m1 [expr {$dx + 0.02}] $gy1 $gl $gy2
            } else {
                rect m1 $gr $gy1 [expr {$dx + 2 * $pitch + 0.28}] $gy2
            }
        }

        # Run the drain buses
        foreach letter {A B C D} {
            set bc [expr {$ay + $bus_d($letter)}]
            set bus($row,$letter) $bc
            rect m2 $x0 [expr {$bc - 0.4}] [expr {$link_x(A) + 0.25}] [expr {$bc + 0.4}]
        }

        for {set k 0} {$k < 8} {incr k} {
            set letter [lindex $order $k]
            set ax [expr {$x0 + $dummy_dx + $k * $unit_dx}]
            set bc $bus($row,$letter)

            # Join odd (drain) strips to the bus
            foreach j {1 3 5 7 9} {
                via_at via1 [expr {$ax + 0.15 + $j * $pitch}] [expr {$bc - 0.4}] [expr {$bc + 0.4}]
            }

            # Join the gates to the gate bus
            # The two rows' stubs are offset 3 um either way so that they never meet.
            set glo $gate_bus([lindex [dict get $dev $letter] 1])
            set ghi [expr {$glo + 0.8}]
            set cx [expr {$ax + $unit_dx / 2 + 0.15}]
            if {$topc} {
                rect m1 [expr {$ax + 0.36}] [expr {$ay + 20.14}] [expr {$ax + $unit_dx - 0.06}] [expr {$ay + 20.40}]
                set sx [expr {$cx + 3}]
                rect m1 [expr {$sx - 0.25}] [expr {$ay + 20.14}] [expr {$sx + 0.25}] $ghi
            } else {
                rect m1 [expr {$ax + 0.36}] [expr {$ay - 0.40}] [expr {$ax + $unit_dx - 0.06}] [expr {$ay - 0.14}]
                set sx [expr {$cx - 3}]
                rect m1 [expr {$sx - 0.25}] $glo [expr {$sx + 0.25}] [expr {$ay - 0.14}]
            }
            via_at via1 $sx $glo $ghi
        }
    }

    # Run the gate buses to the trunks
    rect m2 [expr {$x0 + 0.5}] $ga_lo 178.8 [expr {$ga_lo + 0.8}]
    rect m2 [expr {$x0 + 0.5}] $gb_lo 180.0 [expr {$gb_lo + 0.8}]
    set trunk_x($ga_lo) 178.5
    set trunk_x($gb_lo) 179.7
    foreach g [list $ga_lo $gb_lo] {
        rect via2 [expr {$trunk_x($g) - 0.2}] [expr {$g + 0.2}] [expr {$trunk_x($g) + 0.2}] [expr {$g + 0.6}]
    }

    # Link the rows' drain buses
    foreach letter {A B C D} {
        set x $link_x($letter)
        set drain [lindex [dict get $dev $letter] 0]
        set lo [expr {$bus(lower,$letter) - 0.4}]
        set hi [expr {$bus(upper,$letter) + 0.4}]
        if {$drain eq "VDD"} {
            set lo [expr {$y2 - 1.4}]
            set hi [expr {$y1 + 21.4}]
        }
        rect m1 [expr {$x - 0.25}] $lo [expr {$x + 0.25}] $hi
        foreach row {lower upper} {
            via_at via1 $x [expr {$bus($row,$letter) - 0.4}] [expr {$bus($row,$letter) + 0.4}]
        }
        if {[info exists gate_bus($drain)]} {
            via_at via1 $x $gate_bus($drain) [expr {$gate_bus($drain) + 0.8}]
        }
    }

    set exits {}
    foreach row {lower upper} {
        foreach letter {A B C D} {lappend exits $row,$letter $bus($row,$letter)}
    }
    return $exits
}

# Draw the BX and BY wells
# BX moves with input 1 and BY is fixed, so each group gets a well of its own.
set bx_y2 5.4
set by_y2 58.2
set bx [matched_well bx $bx_y2 [dict create A {D3 G2} B {D4 G2} C {D5 G6} D {VDD G6}]]
set by [matched_well by $by_y2 [dict create A {D1 G2} B {D7 G6} C {D2 G2} D {D6 G6}]]
array set bx_exit $bx
array set by_exit $by

# Run the G2 and G6 trunks up to the pull-ups
set g2_x 178.5
set g6_x 179.7
rect m3 [expr {$g2_x - 0.3}] [expr {$bx_y2 + 22.3}] [expr {$g2_x + 0.3}] 156.37
rect m3 [expr {$g6_x - 0.3}] [expr {$bx_y2 + 20.9}] [expr {$g6_x + 0.3}] 113.2

# Tie the substrate between the wells
rect psd 1.0 53.3 177.6 54.3
rect m1 1.0 53.3 177.6 54.3
rect psc 1.2 53.65 177.45 53.95

puts "hb_core: placing cascodes and the Ix mirror"

# Draw the cascode well
nwell_ring 181.2 2.5 195.7 105.1

set cax 183.5
set cpitch 1.38

# Place a cascode on a drain bus
proc cascode {name ye out_x} {
    global cax cpitch
    set ay [expr {$ye - 1.5}]
    pmos $name $cax $ay 5 1 4 1
    foreach j {0 2 4} {via_at via1 [expr {$cax + 0.15 + $j * $cpitch}] [expr {$ye - 0.4}] [expr {$ye + 0.4}]}
    rect m2 172.2 [expr {$ye - 0.4}] [expr {$cax + 5.8}] [expr {$ye + 0.4}]

    # Run the drain to its trunk
    set yd [expr {$ye + 2.0}]
    foreach j {1 3} {via_at via1 [expr {$cax + 0.15 + $j * $cpitch}] [expr {$yd - 0.4}] [expr {$yd + 0.4}]}
    rect m2 [expr {$cax + 1.2}] [expr {$yd - 0.4}] [expr {$out_x + 0.3}] [expr {$yd + 0.4}]
    rect via2 [expr {$out_x - 0.2}] [expr {$yd - 0.2}] [expr {$out_x + 0.2}] [expr {$yd + 0.2}]

    # Join the gates to VCP
    set gt [expr {$ay + 5}]
    rect m1 [expr {$cax + 0.36}] [expr {$gt + 0.14}] [expr {$cax + 5.46}] [expr {$gt + 0.40}]
    rect via1 [expr {$cax + 0.5}] [expr {$gt + 0.17}] [expr {$cax + 5.3}] [expr {$gt + 0.37}]
    rect m2 [expr {$cax + 0.36}] [expr {$gt + 0.07}] 190.8 [expr {$gt + 0.47}]
    rect via2 190.3 [expr {$gt + 0.07}] 190.7 [expr {$gt + 0.47}]
    return [expr {$gt + 0.47}]
}

set vcp_x 190.5
set io1_x 191.7
set io2_x 192.9
set x1_x 196.8
set ib2_x 194.95
set x2_x 199.4
cascode mc3 $bx_exit(upper,A) $io2_x
cascode mc4 $bx_exit(upper,B) $x1_x
cascode mc5 $bx_exit(upper,C) $io1_x
cascode mc1 $by_exit(upper,A) $io1_x
cascode mc7 $by_exit(upper,B) $io2_x

# Take mc6 from the lower D bus
# The upper D bus sits only 3 um above C, too close for a second cascode.
cascode mc6 $by_exit(lower,D) $x2_x
set vcp_top [cascode mc2 $by_exit(upper,C) $ib2_x]

# Run the VCP, IO1 and IO2 trunks
rect m3 [expr {$vcp_x - 0.3}] [expr {$bx_exit(upper,A) + 3.5}] [expr {$vcp_x + 0.3}] $vcp_top
rect m3 [expr {$io1_x - 0.3}] [expr {$bx_exit(upper,C) + 1.6}] [expr {$io1_x + 0.3}] [expr {$by_exit(upper,A) + 2.4}]
rect m3 [expr {$io2_x - 0.3}] [expr {$bx_exit(upper,A) + 1.6}] [expr {$io2_x + 0.3}] [expr {$by_exit(upper,B) + 2.4}]

# Run the IB2 and X2 trunks up to the followers
rect m3 [expr {$ib2_x - 0.3}] [expr {$by_exit(upper,C) + 1.6}] [expr {$ib2_x + 0.3}] 110.4
rect m3 [expr {$x2_x - 0.3}] [expr {$by_exit(lower,D) + 1.6}] [expr {$x2_x + 0.3}] 134.4

# Place the Ix mirror
set mpitch 2.38
foreach name {mpx1 mpx2} ay {5.0 17.5} {
    pmos $name $cax $ay 10 2 4 1
    set ys [expr {$ay + 1.4}]
    foreach j {0 2 4} {via_at via1 [expr {$cax + 0.15 + $j * $mpitch}] [expr {$ys - 0.4}] [expr {$ys + 0.4}]}
    rect m2 181.2 [expr {$ys - 0.4}] 195.7 [expr {$ys + 0.4}]
    via_at via1 181.7 [expr {$ys - 0.4}] [expr {$ys + 0.4}]
    via_at via1 195.2 [expr {$ys - 0.4}] [expr {$ys + 0.4}]
    set yd($name) [expr {$ay + 6.4}]
    foreach j {1 3} {via_at via1 [expr {$cax + 0.15 + $j * $mpitch}] [expr {$yd($name) - 0.4}] [expr {$yd($name) + 0.4}]}
    set gt [expr {$ay + 10}]
    rect m1 [expr {$cax + 0.36}] [expr {$gt + 0.14}] [expr {$cax + 9.46}] [expr {$gt + 0.40}]
    rect via1 [expr {$cax + 0.5}] [expr {$gt + 0.17}] [expr {$cax + 9.3}] [expr {$gt + 0.37}]
    rect m2 [expr {$cax + 0.36}] [expr {$gt + 0.07}] [expr {$cax + 9.46}] [expr {$gt + 0.47}]
    rect via2 190.3 [expr {$gt + 0.07}] 190.7 [expr {$gt + 0.47}]
    set gtop($name) [expr {$gt + 0.47}]
}
rect m2 [expr {$cax + 1.5}] [expr {$yd(mpx1) - 0.4}] [expr {$cax + 8.0}] [expr {$yd(mpx1) + 0.4}]
rect via2 190.3 [expr {$yd(mpx1) - 0.2}] 190.7 [expr {$yd(mpx1) + 0.2}]
rect m3 190.2 [expr {$yd(mpx1) - 0.4}] 190.8 $gtop(mpx2)

# Run BX between the rings
rect m2 176.62 [expr {$yd(mpx2) - 0.4}] 199.2 [expr {$yd(mpx2) + 0.4}]
via_at via1 177.12 [expr {$yd(mpx2) - 0.4}] [expr {$yd(mpx2) + 0.4}]
via_at via1 198.7 [expr {$yd(mpx2) - 0.4}] [expr {$yd(mpx2) + 0.4}]

puts "hb_core: placing mp8, Rz and Cx1"

# Place mp8 in its own well
nwell_ring 198.2 16.0 205.26 30.5
set m8x 200.2
set m8y 18.0
pmos mp8 $m8x $m8y 10 1 2 1
foreach j {0 2} {
    set sx [expr {$m8x + 0.15 + $j * $cpitch}]
    rect m1 [expr {$sx - 0.13}] 16.5 [expr {$sx + 0.13}] [expr {$m8y + 0.07}]
}
set sx [expr {$m8x + 0.15 + $cpitch}]
via_at via1 $sx 20.0 20.8
rect m2 [expr {$sx - 0.3}] 20.0 $right_x 20.8
via_at via1 [expr {$right_x - 0.5}] 20.0 20.8
set gt [expr {$m8y + 10}]
rect m1 [expr {$m8x + 0.36}] [expr {$gt + 0.14}] [expr {$m8x + 2.70}] [expr {$gt + 0.40}]
rect via1 [expr {$m8x + 0.5}] [expr {$gt + 0.17}] [expr {$m8x + 2.5}] [expr {$gt + 0.37}]
rect m2 [expr {$x1_x - 0.3}] [expr {$gt + 0.07}] [expr {$m8x + 2.70}] [expr {$gt + 0.47}]
rect via2 [expr {$x1_x - 0.2}] [expr {$gt + 0.07}] [expr {$x1_x + 0.2}] [expr {$gt + 0.47}]

# Place Rz in four segments
set rzx 199.7
set rzy 32.0
device rz rppd $rzx $rzy w 0.5 l 39 nx 4 m 1 bar 0 guard 0 doports 0
set pb_lo [expr {$rzy + 0.005}]
set pb_hi [expr {$rzy + 0.375}]
set pt_lo [expr {$rzy + 39.485}]
set pt_hi [expr {$rzy + 39.855}]
proc pad_x {k side} {
    global rzx
    expr {$rzx + 0.98 * $k + ($side eq "l" ? 0.07 : 0.43)}
}
rect m2 [pad_x 0 l] $pt_lo [pad_x 1 r] $pt_hi
rect m2 [pad_x 1 l] $pb_lo [pad_x 2 r] $pb_hi
rect m2 [pad_x 2 l] $pt_lo [pad_x 3 r] $pt_hi

# Run the X1 trunk
rect m2 [expr {$x1_x - 0.3}] $pb_lo [pad_x 0 r] $pb_hi
rect via2 [expr {$x1_x - 0.2}] [expr {$pb_lo + 0.085}] [expr {$x1_x + 0.2}] [expr {$pb_hi - 0.085}]
rect m3 [expr {$x1_x - 0.3}] [expr {$gt + 0.07}] [expr {$x1_x + 0.3}] [expr {$bx_exit(upper,B) + 2.4}]

# Climb from a Metal3 end at (x, y) to a TopMetal1 pad reaching up to top
proc rise {x y top} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.5}] [expr {$y - 0.4}] [expr {$x + 0.5}] [expr {$y + 2.2}]
    rect via4 [expr {$x - 0.2}] [expr {$y + 1.6}] [expr {$x + 0.2}] [expr {$y + 2.0}]
    rect m5 [expr {$x - 0.5}] [expr {$y + 1.4}] [expr {$x + 2.4}] [expr {$y + 4.0}]
    rect via5 [expr {$x + 1.1}] [expr {$y + 2.5}] [expr {$x + 1.72}] [expr {$y + 3.12}]
    rect m6 [expr {$x + 0.7}] [expr {$y + 2.0}] [expr {$x + 2.4}] $top
}

# Run XC up to Cx1
set xc_x 204.0
rect m2 [pad_x 3 l] $pb_lo [expr {$xc_x + 0.3}] $pb_hi
rect via2 [expr {$xc_x - 0.2}] [expr {$pb_lo + 0.085}] [expr {$xc_x + 0.2}] [expr {$pb_hi - 0.085}]
rect m3 [expr {$xc_x - 0.3}] $pb_lo [expr {$xc_x + 0.3}] 71.8
rise $xc_x 71.4 78.0

# Place Cx1 over the cascodes
set cx 183.2
set cy 76.9
device cx1 cap_cmim $cx $cy w 27 l 27 doports 0

# Drop the bottom plate to VDD
rect m5 181.2 103.9 183.4 105.1
rect via4 181.5 104.4 181.9 104.8
rect m4 181.3 104.25 182.9 104.95
rect via3 182.3 104.4 182.7 104.8
rect m3 182.1 104.25 183.7 104.95
rect via2 183.1 104.4 183.5 104.8
rect m2 182.9 104.25 184.5 104.95
rect via1 183.9 104.4 184.3 104.8

# Place Cx2a and Cx2b under Cx1
# 29 um a side, just inside the cmim generator's 30 um limit; the schematic has the same pieces.
foreach name {cx2a cx2b} cy0 {3.0 34.2} {
    device $name cap_cmim 180.6 $cy0 w 29 l 29 doports 0
}
rect m5 180.6 33.2 210.8 34.2
rect m6 208.3 31.0 210.0 36.0

# Drop their bottom plates to the Ix mirror's VDD line
rect via4 181.5 6.2 181.9 6.6
rect m4 181.3 6.05 182.9 6.75
rect via3 182.3 6.2 182.7 6.6
rect m3 182.1 6.05 183.7 6.75
rect via2 183.1 6.2 183.5 6.6

puts "hb_core: placing the pull-ups, followers, Cb2 and Cx2c"

# Tie the substrate below the band
rect psd 0.0 106.6 $right_x 107.6
rect m1 0.0 106.6 $right_x 107.6
rect psc 0.35 106.95 [expr {$right_x - 0.35}] 107.25

# Place a row of pull-up units
# Gates and drains share one net, so one Metal2 band carries both and runs on to x_end.
proc pullup_row {name ay units topc x_end} {
    global pitch unit_dx gate_l x0
    set row_end [expr {$x0 + $units * $unit_dx + 0.3}]
    for {set k 0} {$k < $units} {incr k} {
        pmos ${name}_u$k [expr {$x0 + $k * $unit_dx}] $ay 20 $gate_l 10 $topc
    }
    if {$topc} {
        set vb_lo [expr {$ay - 1.4}]; set vb_hi [expr {$ay - 0.4}]
        set s_lo $vb_lo; set s_hi [expr {$ay + 0.07}]
        set gy [expr {$ay + 20.14}]; set band_lo [expr {$ay + 17.9}]; set tap [expr {$ay + 17.95}]
    } else {
        set vb_lo [expr {$ay + 20.4}]; set vb_hi [expr {$ay + 21.4}]
        set s_lo [expr {$ay + 19.93}]; set s_hi $vb_hi
        set gy [expr {$ay - 0.40}]; set band_lo [expr {$ay - 0.47}]; set tap [expr {$ay + 1.15}]
    }

    # Draw the VDD bus and tap the drains
    rect m1 $x0 $vb_lo $row_end $vb_hi
    for {set j 0} {$j <= $units * 10} {incr j} {
        set sx [expr {$x0 + 0.15 + $j * $pitch}]
        if {$j % 2 == 0} {
            rect m1 [expr {$sx - 0.13}] $s_lo [expr {$sx + 0.13}] $s_hi
        } else {
            via_at via1 $sx $tap [expr {$tap + 0.9}]
        }
    }

    # Join the gates to the band
    set gx1 [expr {$x0 + 0.36}]
    set gx2 [expr {$x0 + $units * $unit_dx - 0.06}]
    rect m1 $gx1 $gy $gx2 [expr {$gy + 0.26}]
    rect via1 [expr {$gx1 + 0.14}] [expr {$gy + 0.03}] [expr {$gx2 - 0.14}] [expr {$gy + 0.23}]
    rect m2 $x0 $band_lo $x_end [expr {$band_lo + 2.57}]
}

# Draw the pull-up well
# Mu6 fills the lower row and Mu2 the left half of the upper one; the two rings share an edge, so the
# well is one L on BY.
nwell_ring 2.5 108.6 166.2 134.0
nwell_ring 2.5 133.0 87.0 158.4

# Place Mu6 and Mu2
# 20 um fingers at L = 1.6 um like the core, ten to a unit: Mu6 is 8 units, Mu2 is 4. Mu6 has its gates
# below and Mu2 above, so both VDD buses face the shared tap edge.
pullup_row mu6 111.1 8 0 182.9
pullup_row mu2 135.9 4 1 [expr {$g2_x + 0.3}]
rect via2 [expr {$g2_x - 0.2}] 154.9 [expr {$g2_x + 0.2}] 155.3

# Feed VDD up from the BY well's outer bus
# Each Metal3 spine also drops the Cb2 bottom plates and reaches Mu2's bus as well.
foreach sx {20.0 50.0 80.0} top {135.5 135.5 135.5} {
    rect m2 [expr {$sx - 0.3}] 102.6 [expr {$sx + 0.3}] 104.2
    rect via1 [expr {$sx - 0.1}] 102.7 [expr {$sx + 0.1}] 103.5
    rect via2 [expr {$sx - 0.2}] 103.6 [expr {$sx + 0.2}] 104.0
    rect m3 [expr {$sx - 0.3}] 103.5 [expr {$sx + 0.3}] 131.5
    rect via2 [expr {$sx - 0.2}] 131.0 [expr {$sx + 0.2}] 131.4
    rect m2 [expr {$sx - 0.3}] 130.9 [expr {$sx + 0.3}] $top
    via_at via1 $sx 131.5 132.5
    if {$top > 134.5} {via_at via1 $sx 134.5 135.5}
    rect via3 [expr {$sx - 0.2}] 124.8 [expr {$sx + 0.2}] 125.2
    rect m4 [expr {$sx - 0.5}] 124.6 [expr {$sx + 0.5}] 126.2
    rect via4 [expr {$sx - 0.2}] 125.6 [expr {$sx + 0.2}] 126.0
}

# Tie the pull-up well to BY
foreach tx {35.0 65.0} {
    rect m2 [expr {$tx - 0.3}] 104.1 [expr {$tx + 0.3}] 109.6
    via_at via1 $tx 104.1 105.1
    via_at via1 $tx 108.6 109.6
}

# Place a follower and join its gates on Metal2
proc follower {name ax ay nf topc} {
    global cpitch
    pmos $name $ax $ay 20 1 $nf $topc
    set gy [expr {$topc ? $ay + 20.14 : $ay - 0.40}]
    set gx2 [expr {$ax + $nf * $cpitch - 0.06}]
    rect m1 [expr {$ax + 0.36}] $gy $gx2 [expr {$gy + 0.26}]
    rect via1 [expr {$ax + 0.5}] [expr {$gy + 0.03}] [expr {$gx2 - 0.14}] [expr {$gy + 0.23}]
    rect m2 [expr {$ax + 0.36}] [expr {$gy - 0.07}] $gx2 [expr {$gy + 0.33}]
}

# Find a follower strip's centre
proc strip_x {ax j} {
    global cpitch
    expr {$ax + 0.15 + $j * $cpitch}
}

# Place Mf6 in its own G6 well
# 100 um as five 20 um fingers. Its sources and ring sit on the Mu6 band, which is G6 already.
nwell_ring 171.7 108.6 182.9 133.6
follower mf6 173.7 111.1 5 1
foreach j {0 2 4} {via_at via1 [strip_x 173.7 $j] 111.15 112.05}
foreach rx {172.2 182.4} {via_at via1 $rx 111.0 112.9}
rect via2 [expr {$g6_x - 0.2}] 112.5 [expr {$g6_x + 0.2}] 112.9

# Run Mf6's gate to X2
rect m2 174.1 131.17 174.7 134.5
rect m2 174.1 133.9 [expr {$x2_x + 0.3}] 134.5
rect via2 [expr {$x2_x - 0.2}] 134.0 [expr {$x2_x + 0.2}] 134.4

# Place Mf2 in its own G2 well
# 40 um as two 20 um fingers
nwell_ring 185.2 108.6 192.26 133.6
follower mf2 187.2 111.1 2 0
rect m2 [expr {$g2_x - 0.3}] 125.0 192.26 125.8
foreach j {0 2} {via_at via1 [strip_x 187.2 $j] 125.0 125.8}
foreach rx {185.7 191.76} {via_at via1 $rx 125.0 125.8}
rect via2 [expr {$g2_x - 0.2}] 125.2 [expr {$g2_x + 0.2}] 125.6

# Run both drains to VSS
rect m2 173.7 120.6 189.1 121.4
foreach j {1 3 5} {via_at via1 [strip_x 173.7 $j] 120.6 121.4}
via_at via1 [strip_x 187.2 1] 120.6 121.4
rect via2 176.5 120.8 176.9 121.2
rect m3 176.4 106.8 177.0 121.4
rect via2 176.5 106.9 176.9 107.3
rect m2 175.6 106.6 177.0 107.6
rect via1 175.8 106.65 176.0 107.55

# Run Mf2's gate to the IB2 trunk
rect m2 189.9 110.63 193.6 111.03
rect m2 193.2 107.4 193.6 111.03
rect m2 193.2 107.4 195.25 108.0
rect via2 194.75 107.5 195.15 107.9

# Place Cb2a to Cb2h in two rows over the band, clear of the matched rows
# IB2's eight squares fill four columns on the left. Cx2c, with no room left under Cx1, sits at the right
# end of the upper row, above the followers, where X2's strap reaches it.
set cap_y 105.8
set cap_dx 31.2
set row2_y [expr {$cap_y + $cap_dx}]
foreach name {cb2a cb2b cb2c cb2d cb2e cb2f cb2g cb2h} k {0 1 2 3 0 1 2 3} row {0 0 0 0 1 1 1 1} {
    device $name cap_cmim [expr {3.0 + $cap_dx * $k}] [expr {$cap_y + $cap_dx * $row}] w 29 l 29 doports 0
}
device cx2c cap_cmim 195.0 $row2_y w 29 l 29 doports 0

# Join the bottom plates into one VDD sheet
foreach k {0 1 2} {
    set gx [expr {33.2 + $cap_dx * $k}]
    rect m5 $gx $cap_y [expr {$gx + 1.0}] [expr {$row2_y + 30.2}]
}
rect m5 3.0 [expr {$cap_y + 30.2}] 196.0 $row2_y

# Join IB2's top plates
foreach k {0 1 2} {
    set gx [expr {33.2 + $cap_dx * $k}]
    foreach y [list $cap_y $row2_y] {
        rect m6 [expr {$gx - 1.2}] [expr {$y + 14.0}] [expr {$gx + 2.2}] [expr {$y + 16.0}]
    }
}
foreach k {0 1 2 3} {
    set bar_x [expr {17.0 + $cap_dx * $k}]
    rect m6 $bar_x [expr {$cap_y + 29.0}] [expr {$bar_x + 2.0}] [expr {$row2_y + 1.2}]
}

# Climb IB2 onto Cb2d
rise $ib2_x 110.0 114.0
rect m6 125.0 112.0 [expr {$ib2_x + 2.4}] 114.0

# Run X2 past Cx1 and climb onto a strap from Cx2b to Cx2c
# TopMetal1 beside a MIM plate needs 1.64 um (TM1.b); the strap keeps 11 um from Cx1's.
rect m3 [expr {$x2_x - 0.3}] 87.7 218.5 88.3
rise 218.2 88.0 92.0
rect m6 218.9 60.0 220.6 [expr {$row2_y + 2.0}]
rect m6 208.7 60.0 220.6 62.0

# Draw the substrate guard ring
ring psd psc 0.0 0.0 $right_x [expr {$row2_y + 30.2}]

puts "hb_core: flattening and labelling"
select top cell
flatten hb_core
load hb_core

# Label the ports
proc port_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make
}
port_label VDD m1 181.3 60.0
port_label VSS m1 0.1 60.0
port_label IB2 m3 $ib2_x 104.0
port_label X2 m3 $x2_x 104.0
port_label BX m1 2.6 12.9
port_label BY m1 2.6 65.7
port_label X1 m3 $x1_x 33.0
port_label IX m3 190.5 15.0
port_label VCP m3 $vcp_x 60.0
port_label IO1 m3 $io1_x 60.0
port_label IO2 m3 $io2_x 60.0

select top cell
puts "hb_core: bounding box [box values]"
gds write build/layout/hb_core.gds
save build/layout/hb_core.mag

# Magic writes no EXTBlock over the rppd bodies, so tools/extblock.py adds it to the GDS.
puts "hb_core: wrote build/layout/hb_core.mag and build/layout/hb_core.gds"
quit -noprompt
