# hb_sub layout

set out build/layout
file mkdir $out
cellname rename (UNNAMED) hb_sub_draw
drc off
puts "hb_sub: placing devices"

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a kit device
proc device {name type x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$args
}

proc nmos {name x y args} {device $name sg13_lv_nmos $x $y {*}$args}
proc pmos {name x y args} {device $name sg13_lv_pmos $x $y {*}$args}

# Draw a via with pads
proc via {cut below above x y} {
    rect $below [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect $above [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Draw centred wires
proc hwire {layer x1 x2 y {w 0.3}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

# Label a net or port
proc pin {name layer x1 y1 x2 y2 {index ""}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$index ne ""} {port make $index}
}

# Set the MOS options
# The gate bars stay on Metal1, because with via1 the generator's Metal2 gate bar comes 0.15 um from
# the source and drain Metal2 (M2.b).
set common {topc 1 botc 0 viagate 0 doports 0}
set bare {topc 1 botc 0 viagate 0 doports 0 guard 0 viasrc 0 viadrn 0}

# Set the outline and the row
# The generator draws a 2u/10u finger 10.68 um wide at a pitch of 10.38 um, and the row 2.55 um high
# about row_y.
set ring 0.40
set width 65.78
set height 44.50
set pair_x 11.98
set row_y 2.30
set pitch 10.38

# Place the pair as Mn1 Mn2 Mn2 Mn1
# The diffusions from the left are IO2, VSS, B, VSS and IO2.
nmos pair $pair_x [expr {$row_y - 1.275}] w 2 l 10 nf 4 {*}$common
for {set k 0} {$k < 5} {incr k} {
    set column($k) [expr {$pair_x + 0.15 + $k * $pitch}]
}
set centre $column(2)

# Place the end dummies on VSS
# All its terminals are on VSS, so LVS drops it.
nmos dummy_left [expr {$pair_x - 10.98}] [expr {$row_y - 1.275}] w 2 l 10 nf 1 {*}$common
nmos dummy_right [expr {$pair_x + 42.12}] [expr {$row_y - 1.275}] w 2 l 10 nf 1 {*}$common

# Place the output cascode
set cascode_y 5.225
set mn4 57.0
nmos Mn4 [expr {$mn4 - 2.53}] $cascode_y w 10 l 2 nf 2 conn_gates 1 {*}$common

# Place the amplifier's PMOS
set pw_x 27.6
pmos Mp4 $pw_x 31.6 w 0.5 l 30 nf 1 {*}$bare
pmos Mp3 $pw_x 34.29 w 0.5 l 15 nf 1 {*}$bare
pmos Mp1 46.0 34.2 w 2 l 1 nf 1 {*}$bare
pmos Mp2 50.0 34.2 w 2 l 1 nf 1 {*}$bare

# Place the NMOS row
set nrow 25.0
nmos Mn6 28.0 $nrow w 1 l 4 nf 1 {*}$bare
nmos Mn5 34.0 $nrow w 1 l 4 nf 1 {*}$bare
nmos Mn8 40.0 $nrow w 2 l 4 nf 1 {*}$bare
nmos Mn7 46.0 $nrow w 1 l 4 nf 1 {*}$bare

# Place Rc and Rd
set rc_x 1.3
set rd_x 15.0
set res_y 19.0
device Rc rppd $rc_x $res_y w 0.5 l 22.5 nx 12 m 1 bar 0 guard 0 doports 0
device Rd rppd $rd_x $res_y w 0.5 l 23.1 nx 5 m 1 bar 0 guard 0 doports 0

# Place Cc over the row
device Cc cap_cmim 0.9 0.9 w 15.4 l 15.4 doports 0
puts "hb_sub: wiring"

# Draw the substrate guard ring
set top [expr {$height - $ring}]
set right [expr {$width - $ring}]
rect psd 0 0 $width $ring
rect psd 0 $top $width $height
rect psd 0 0 $ring $height
rect psd $right 0 $width $height
rect psc 0.12 0.12 [expr {$width - 0.12}] 0.28
rect psc 0.12 [expr {$height - 0.28}] [expr {$width - 0.12}] [expr {$height - 0.12}]
rect psc 0.12 0.12 0.28 [expr {$height - 0.12}]
rect psc [expr {$width - 0.28}] 0.12 [expr {$width - 0.12}] [expr {$height - 0.12}]
rect m1 0.05 0.05 [expr {$width - 0.05}] 0.35
rect m1 0.05 [expr {$height - 0.35}] [expr {$width - 0.05}] [expr {$height - 0.05}]
rect m1 0.05 0.05 0.35 [expr {$height - 0.05}]
rect m1 [expr {$width - 0.35}] 0.05 [expr {$width - 0.05}] [expr {$height - 0.05}]

# Drop the sources to the ring
set sd_bottom [expr {$row_y - 1.0}]
set dummy_columns [list [expr {$column(0) - 10.98}] [expr {$column(0) - 0.60}] \
    [expr {$column(4) + 0.60}] [expr {$column(4) + 10.98}]]
foreach x [list $column(1) $column(3) {*}$dummy_columns] {
    rect m1 [expr {$x - 0.15}] 0.05 [expr {$x + 0.15}] $sd_bottom
}

# Tie the dummy gates to their outer diffusion
set gate_bar [expr {$row_y + 1.045}]
rect m1 1.00 [expr {$row_y + 0.80}] 1.50 [expr {$gate_bar + 0.16}]
rect m1 [expr {$width - 1.50}] [expr {$row_y + 0.80}] [expr {$width - 1.00}] [expr {$gate_bar + 0.16}]

# Join Mn1's drains (IO2)
rect m2 [expr {$column(0) - 0.10}] 0.60 [expr {$column(4) + 0.10}] 0.90
foreach k {0 4} {
    rect m2 [expr {$column($k) - 0.10}] 0.60 [expr {$column($k) + 0.10}] $sd_bottom
}

# Join the outer gates (G)
set g_bus 4.10
foreach x {17.0 49.0} {
    rect m1 [expr {$x - 0.2}] $gate_bar [expr {$x + 0.2}] [expr {$gate_bar + 0.55}]
    via via1 m1 m2 $x [expr {$gate_bar + 0.35}]
    rect m2 [expr {$x - 0.2}] [expr {$gate_bar + 0.15}] [expr {$x + 0.2}] [expr {$g_bus + 0.2}]
    via via2 m2 m3 $x $g_bus
}
hwire m3 16.5 49.5 $g_bus

# Join the inner gates (GC)
rect m1 [expr {$centre - 0.23}] $gate_bar [expr {$centre + 0.23}] [expr {$gate_bar + 0.55}]
via via1 m1 m2 $centre [expr {$gate_bar + 0.35}]
set gc_y 18.45
vwire m2 $centre [expr {$gate_bar + 0.15}] [expr {$gc_y + 0.15}]
hwire m2 [expr {$rd_x + 0.07}] [expr {$centre + 0.15}] $gc_y
rect m2 [expr {$rd_x + 0.07}] [expr {$gc_y - 0.15}] [expr {$rd_x + 0.43}] [expr {$res_y + 0.375}]

# Route B up the right edge
set b_x 62.45
via via2 m2 m3 $centre 1.55
vwire m3 $centre 0.55 1.75
hwire m3 [expr {$centre - 0.15}] [expr {$b_x + 0.15}] 0.70
vwire m3 $b_x 0.55 37.60

# Bring Mn4's sources to B
set s_left [expr {$mn4 - 2.38}]
set s_right [expr {$mn4 + 2.38}]
hwire m2 [expr {$s_left - 0.10}] [expr {$b_x + 0.20}] 4.75
foreach x [list $s_left $s_right] {
    rect m2 [expr {$x - 0.10}] 4.60 [expr {$x + 0.10}] [expr {$cascode_y + 0.40}]
}
via via2 m2 m3 $b_x 4.75

# Route OUT up the right edge
set out_x 64.15
vwire m2 $mn4 [expr {$cascode_y + 10.0}] 17.55 0.2
hwire m2 [expr {$mn4 - 0.10}] [expr {$out_x + 0.20}] 17.40
via via2 m2 m3 $out_x 17.40
vwire m3 $out_x 17.20 $height

# Join VC (Mn4, Mp4, Mn7)
set vc_x 60.40
set cascode_gate [expr {$cascode_y + 10.32}]
rect m1 57.80 $cascode_gate 58.20 [expr {$cascode_gate + 0.55}]
via via1 m1 m2 58.0 [expr {$cascode_gate + 0.35}]
hwire m2 57.80 [expr {$vc_x + 0.20}] [expr {$cascode_gate + 0.35}] 0.4
via via2 m2 m3 $vc_x [expr {$cascode_gate + 0.35}]
vwire m3 $vc_x [expr {$cascode_gate + 0.15}] 32.36
set mp4_drain [expr {$pw_x + 30.84}]
via via1 m1 m2 $mp4_drain 32.16
hwire m2 [expr {$mp4_drain - 0.20}] [expr {$vc_x + 0.20}] 32.16 0.4
via via2 m2 m3 $vc_x 32.16
via via1 m1 m2 50.53 25.68
vwire m2 50.53 25.48 29.20
hwire m2 50.33 [expr {$vc_x + 0.20}] 29.05
via via2 m2 m3 $vc_x 29.05
rect m1 50.20 25.48 50.66 26.48

# Join VS (Mn7, Mn8)
rect m1 44.40 25.25 46.28 25.60
rect m1 44.20 26.90 44.66 27.48

# Join D (Mp1, Mn5, Mn6)
via via1 m1 m2 47.84 36.00
via via2 m2 m3 47.84 36.00
vwire m3 47.84 28.20 36.20
hwire m2 38.33 48.04 28.35
via via2 m2 m3 47.84 28.35
via via1 m1 m2 38.53 25.68
vwire m2 38.53 25.48 28.50 0.4
rect m1 38.20 25.48 38.66 26.48
rect m1 32.30 26.32 34.40 26.48

# Join G on a trunk
set g_x 24.05
vwire m3 $g_x [expr {$g_bus - 0.15}] 42.95
via via1 m1 m2 32.53 25.68
vwire m2 32.53 25.48 29.30 0.4
hwire m2 [expr {$g_x - 0.20}] 32.73 29.15
via via2 m2 m3 $g_x 29.15
via via1 m1 m2 51.84 36.00
via via2 m2 m3 51.84 36.00
vwire m3 51.84 35.80 38.85
via via2 m2 m3 51.84 38.65
hwire m2 [expr {$g_x - 0.20}] 52.04 38.65
via via2 m2 m3 $g_x 38.65
set rd_end [expr {$rd_x + 4 * 0.98 + 0.25}]
rect m2 [expr {$rd_end - 0.18}] [expr {$res_y + 23.585}] [expr {$g_x + 0.20}] [expr {$res_y + 23.955}]
via via2 m2 m3 $g_x [expr {$res_y + 23.77}]
rect m5 17.0 3.50 19.60 4.60
via via4 m4 m5 19.10 4.10
hwire m4 18.90 20.20 4.10 0.6
via via3 m3 m4 19.90 4.10

# Join T (Mp3, Mp1, Mp2)
foreach x {43.44 46.46 50.46} {
    via via1 m1 m2 $x 34.85
}
hwire m2 43.24 50.66 34.85 0.4

# Route IO2 to Rc and Mp1
set rc_last [expr {$rc_x + 11 * 0.98 + 0.25}]
vwire m2 $column(0) [expr {$sd_bottom - 0.1}] [expr {$res_y + 0.375}] 0.2
rect m2 [expr {$column(0) - 0.10}] [expr {$res_y + 0.005}] [expr {$rc_last + 0.18}] [expr {$res_y + 0.375}]
via via2 m2 m3 $column(0) 17.00
vwire m3 $column(0) 16.80 21.30
via via3 m3 m4 $column(0) 21.10
set io2_x 45.05
hwire m4 [expr {$column(0) - 0.20}] [expr {$io2_x + 0.20}] 21.10 0.4
via via3 m3 m4 $io2_x 21.10
vwire m3 $io2_x 20.90 $height
via via2 m2 m3 $io2_x 37.45
hwire m2 [expr {$io2_x - 0.20}] 47.35 37.45
rect m1 46.95 36.65 47.35 37.65
via via1 m1 m2 47.15 37.45

# Route B to Mp2
hwire m2 50.95 [expr {$b_x + 0.20}] 37.45
rect m1 50.95 36.65 51.35 37.65
via via1 m1 m2 51.15 37.45
via via2 m2 m3 $b_x 37.45

# Link resistor segments in series
proc link_segments {x0 y_bottom y_top count} {
    for {set k 0} {$k < $count - 1} {incr k} {
        set y [expr {$k % 2 == 0 ? $y_top : $y_bottom}]
        rect m2 [expr {$x0 + 0.98 * $k + 0.07}] $y [expr {$x0 + 0.98 * ($k + 1) + 0.43}] [expr {$y + 0.37}]
    }
}
link_segments $rc_x [expr {$res_y + 0.005}] [expr {$res_y + 22.985}] 12
link_segments $rd_x [expr {$res_y + 0.005}] [expr {$res_y + 23.585}] 5

# Route Z to Cc
rect m2 [expr {$rc_x + 0.07}] 17.80 [expr {$rc_x + 0.43}] [expr {$res_y + 0.375}]
hwire m2 [expr {$rc_x + 0.07}] 5.20 18.10 0.6
via via2 m2 m3 5.00 18.10
hwire m3 4.80 6.80 18.10 0.6
via via3 m3 m4 6.60 18.10
hwire m4 6.40 8.80 18.10 0.6
via via4 m4 m5 8.60 18.10
rect m5 6.00 17.80 9.20 20.60
rect via5 6.80 19.40 7.42 20.02
rect m6 6.30 15.00 8.00 20.50

# Tie Mp3 and Mp4
rect m1 26.90 31.98 [expr {$pw_x + 0.59}] 32.34
rect m1 26.90 34.67 [expr {$pw_x + 0.59}] 35.03
rect m1 29.35 32.55 29.75 32.95
via via1 m1 m2 29.55 32.75
rect m1 29.35 35.24 29.75 35.64
via via1 m1 m2 29.55 35.44
vwire m2 29.55 32.55 35.64 0.4
via via2 m2 m3 29.55 32.75
vwire m3 29.55 23.70 32.95
via via2 m2 m3 29.55 23.90
via via1 m1 m2 29.55 23.90

# Draw the NMOS substrate tie
rect psd 27.50 23.40 52.00 24.40
rect psc 27.70 23.82 51.80 23.98
rect m1 27.50 23.40 [expr {$width - 0.05}] 24.40
foreach x {28.15 34.15 40.15} {
    rect m1 [expr {$x - 0.13}] 24.30 [expr {$x + 0.13}] 25.40
}

# Draw the PMOS well and its VDD ring
set nw_x1 26.0
set nw_x2 61.0
set nw_y1 30.0
set nw_y2 41.0
rect nwell [expr {$nw_x1 - 0.24}] [expr {$nw_y1 - 0.24}] [expr {$nw_x2 + 0.24}] [expr {$nw_y2 + 0.24}]
foreach {a b c d} [list $nw_x1 $nw_y1 $nw_x2 [expr {$nw_y1 + 1}] \
                        $nw_x1 [expr {$nw_y2 - 1}] $nw_x2 $nw_y2 \
                        $nw_x1 $nw_y1 [expr {$nw_x1 + 1}] $nw_y2 \
                        [expr {$nw_x2 - 1}] $nw_y1 $nw_x2 $nw_y2] {
    rect nsd $a $b $c $d
    rect m1 $a $b $c $d
}
rect nsc [expr {$nw_x1 + 0.35}] [expr {$nw_y1 + 0.35}] [expr {$nw_x2 - 0.35}] [expr {$nw_y1 + 0.65}]
rect nsc [expr {$nw_x1 + 0.35}] [expr {$nw_y2 - 0.65}] [expr {$nw_x2 - 0.35}] [expr {$nw_y2 - 0.35}]
rect nsc [expr {$nw_x1 + 0.35}] [expr {$nw_y1 + 0.35}] [expr {$nw_x1 + 0.65}] [expr {$nw_y2 - 0.35}]
rect nsc [expr {$nw_x2 - 0.65}] [expr {$nw_y1 + 0.35}] [expr {$nw_x2 - 0.35}] [expr {$nw_y2 - 0.35}]

# Flatten the cell
select top cell
flatten hb_sub
load hb_sub

# Draw a bare VCN stub
# Nothing uses VCN, but LVS wants every port of the schematic labelled.
vwire m2 35.0 [expr {$height - 0.80}] $height 0.2

# Label the ports and probes
set edge [expr {$height - 0.30}]
pin VDD m1 $nw_x1 [expr {$nw_y2 - 1}] [expr {$nw_x1 + 1}] $nw_y2 1
pin VSS m1 0.05 0.05 0.35 0.35 2
pin IO2 m3 [expr {$io2_x - 0.15}] $edge [expr {$io2_x + 0.15}] $height 3
pin OUT m3 [expr {$out_x - 0.15}] $edge [expr {$out_x + 0.15}] $height 4
pin VCN m2 34.90 $edge 35.10 $height 5
pin B m3 [expr {$b_x - 0.15}] 10.00 [expr {$b_x + 0.15}] 10.30
pin G m3 [expr {$g_x - 0.15}] 10.00 [expr {$g_x + 0.15}] 10.30

# Write the cell and the GDS
# This comes before Magic's rule check, whose CIF style drops the resistors' pSD.
gds write $out/hb_sub.gds
save $out/hb_sub.mag
puts "hb_sub: wrote $out/hb_sub.mag and $out/hb_sub.gds"

# Count Magic's own rule errors
select top cell
drc on
drc style drc(full)
drc check
drc catchup
puts "hb_sub: [box width] x [box height] um, [drc list count total] errors in Magic's rules"
foreach {rule boxes} [drc listall why] {
    puts "  $rule: [llength $boxes]"
}

# Magic writes no EXTBlock over the rppd bodies, so tools/extblock.py adds it to the GDS.
puts "hb_sub: done"
quit -noprompt
