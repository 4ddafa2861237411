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

# Place a kit device with its lower-left corner at (x, y)
proc device {name type x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$args
}

proc nmos {name x y args} {device $name sg13_lv_nmos $x $y {*}$args}
proc pmos {name x y args} {device $name sg13_lv_pmos $x $y {*}$args}

# Draw a 0.2 um via centred on (x, y), with 0.4 um pads on both metals
proc via {cut below above x y} {
    rect $below [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect $above [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Draw horizontal and vertical wires of width w centred on a line
proc hwire {layer x1 x2 y {w 0.3}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

# Label a net on metal, as a port when it has an index
proc pin {name layer x1 y1 x2 y2 {index ""}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$index ne ""} {port make $index}
}

# Gate contacts on top only, and no via1 on them. With via1 the generator's gate bar on Metal2
# comes 0.15 um from the source and drain Metal2 (M2.b), so the gates stay on Metal1.
set common {topc 1 botc 0 viagate 0 doports 0}
set bare {topc 1 botc 0 viagate 0 doports 0 guard 0 viasrc 0 viadrn 0}

# Outline. A 2u/10u finger is 10.68 um wide, the four-finger row 41.82 um, a finger pitch
# 10.38 um, and the row's cell is 2.55 um high with row_y at its centre.
set ring 0.40
set width 65.78
set height 44.50
set pair_x 11.98
set row_y 2.30
set pitch 10.38

# Place the lower pair as one row of four 2u/10u fingers, Mn1 Mn2 Mn2 Mn1, so that both
# centroids sit on the middle diffusion and a gradient along the row cancels. The diffusions
# from the left are IO2, VSS, B, VSS, IO2. The gates stay apart: Mn2's go through Rd.
nmos pair $pair_x [expr {$row_y - 1.275}] w 2 l 10 nf 4 {*}$common
for {set k 0} {$k < 5} {incr k} {
    set column($k) [expr {$pair_x + 0.15 + $k * $pitch}]
}
set centre $column(2)

# Place a dummy finger at each end, so that the outer fingers see the same poly neighbours as
# the inner ones. Each has its own diffusion, so all its terminals go to VSS and LVS drops it.
nmos dummy_left [expr {$pair_x - 10.98}] [expr {$row_y - 1.275}] w 2 l 10 nf 1 {*}$common
nmos dummy_right [expr {$pair_x + 42.12}] [expr {$row_y - 1.275}] w 2 l 10 nf 1 {*}$common

# Place the output cascode, 2 x 10u/2u, right of the row with its drain (OUT) in the middle
set cascode_y 5.225
set mn4 57.0
nmos Mn4 [expr {$mn4 - 2.53}] $cascode_y w 10 l 2 nf 2 conn_gates 1 {*}$common

# Place the amplifier's PMOS in one well: the bias sources along the bottom, the pair above
set pw_x 27.6
pmos Mp4 $pw_x 31.6 w 0.5 l 30 nf 1 {*}$bare
pmos Mp3 $pw_x 34.29 w 0.5 l 15 nf 1 {*}$bare
pmos Mp1 46.0 34.2 w 2 l 1 nf 1 {*}$bare
pmos Mp2 50.0 34.2 w 2 l 1 nf 1 {*}$bare

# Place the amplifier's load and the bias diodes in one row below the well
set nrow 25.0
nmos Mn6 28.0 $nrow w 1 l 4 nf 1 {*}$bare
nmos Mn5 34.0 $nrow w 1 l 4 nf 1 {*}$bare
nmos Mn8 40.0 $nrow w 2 l 4 nf 1 {*}$bare
nmos Mn7 46.0 $nrow w 1 l 4 nf 1 {*}$bare

# Place Rc as twelve 22.5 um segments and Rd as five 23.1 um segments, in series by Metal2 links
set rc_x 1.3
set rd_x 15.0
set res_y 19.0
device Rc rppd $rc_x $res_y w 0.5 l 22.5 nx 12 m 1 bar 0 guard 0 doports 0
device Rd rppd $rd_x $res_y w 0.5 l 23.1 nx 5 m 1 bar 0 guard 0 doports 0

# Place Cc over the left end of the row; its Metal5 bottom plate is G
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

# Take the pair's sources and the dummies' diffusions down to the ring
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

# Join Mn1's two drains under the row: IO2
rect m2 [expr {$column(0) - 0.10}] 0.60 [expr {$column(4) + 0.10}] 0.90
foreach k {0 4} {
    rect m2 [expr {$column($k) - 0.10}] 0.60 [expr {$column($k) + 0.10}] $sd_bottom
}

# Join the outer fingers' gates on a Metal3 bus: G
set g_bus 4.10
foreach x {17.0 49.0} {
    rect m1 [expr {$x - 0.2}] $gate_bar [expr {$x + 0.2}] [expr {$gate_bar + 0.55}]
    via via1 m1 m2 $x [expr {$gate_bar + 0.35}]
    rect m2 [expr {$x - 0.2}] [expr {$gate_bar + 0.15}] [expr {$x + 0.2}] [expr {$g_bus + 0.2}]
    via via2 m2 m3 $x $g_bus
}
hwire m3 16.5 49.5 $g_bus

# Join the inner fingers' gates across the middle diffusion and take GC up on Metal2
rect m1 [expr {$centre - 0.23}] $gate_bar [expr {$centre + 0.23}] [expr {$gate_bar + 0.55}]
via via1 m1 m2 $centre [expr {$gate_bar + 0.35}]
set gc_y 18.45
vwire m2 $centre [expr {$gate_bar + 0.15}] [expr {$gc_y + 0.15}]
hwire m2 [expr {$rd_x + 0.07}] [expr {$centre + 0.15}] $gc_y
rect m2 [expr {$rd_x + 0.07}] [expr {$gc_y - 0.15}] [expr {$rd_x + 0.43}] [expr {$res_y + 0.375}]

# Take B from the middle drain down under the row and up the right edge on Metal3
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

# Run OUT from Mn4's drain up the right edge on Metal3
set out_x 64.15
vwire m2 $mn4 [expr {$cascode_y + 10.0}] 17.55 0.2
hwire m2 [expr {$mn4 - 0.10}] [expr {$out_x + 0.20}] 17.40
via via2 m2 m3 $out_x 17.40
vwire m3 $out_x 17.20 $height

# Join VC: Mn4's gate bar, Mp4's drain, Mn7's drain and gate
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

# Join VS: Mn7's source, Mn8's drain and gate
rect m1 44.40 25.25 46.28 25.60
rect m1 44.20 26.90 44.66 27.48

# Join D: Mp1's drain, Mn5's drain and gate, Mn6's gate
via via1 m1 m2 47.84 36.00
via via2 m2 m3 47.84 36.00
vwire m3 47.84 28.20 36.20
hwire m2 38.33 48.04 28.35
via via2 m2 m3 47.84 28.35
via via1 m1 m2 38.53 25.68
vwire m2 38.53 25.48 28.50 0.4
rect m1 38.20 25.48 38.66 26.48
rect m1 32.30 26.32 34.40 26.48

# Join G: the bus, Cc's bottom plate, Mn6's and Mp2's drains, Rd's far end, on a Metal3 trunk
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

# Join T: Mp3's drain and the pair's sources
foreach x {43.44 46.46 50.46} {
    via via1 m1 m2 $x 34.85
}
hwire m2 43.24 50.66 34.85 0.4

# Take IO2 to Rc, then along Metal4 and up to Mp1's gate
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

# Take B to Mp2's gate
hwire m2 50.95 [expr {$b_x + 0.20}] 37.45
rect m1 50.95 36.65 51.35 37.65
via via1 m1 m2 51.15 37.45
via via2 m2 m3 $b_x 37.45

# Link Rc's segments in series: ends at the bottom of the first (Z) and the last (IO2)
proc link_segments {x0 y_bottom y_top count} {
    for {set k 0} {$k < $count - 1} {incr k} {
        set y [expr {$k % 2 == 0 ? $y_top : $y_bottom}]
        rect m2 [expr {$x0 + 0.98 * $k + 0.07}] $y [expr {$x0 + 0.98 * ($k + 1) + 0.43}] [expr {$y + 0.37}]
    }
}
link_segments $rc_x [expr {$res_y + 0.005}] [expr {$res_y + 22.985}] 12
link_segments $rd_x [expr {$res_y + 0.005}] [expr {$res_y + 23.585}] 5

# Take Z from Rc's first segment up to Cc's top plate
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

# Tie the PMOS sources to the well ring, their gates to VSS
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

# Draw a substrate tie row under the NMOS on VSS, and drop their sources onto it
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

# Flatten, so that Magic sees each resistor's layers together with the EXTBlock added below
select top cell
flatten hb_sub
load hb_sub

# Draw a bare VCN stub. Nothing uses VCN, but LVS wants every port of the schematic labelled.
vwire m2 35.0 [expr {$height - 0.80}] $height 0.2

# Label the ports, and B and G for the bench's probes
set edge [expr {$height - 0.30}]
pin VDD m1 $nw_x1 [expr {$nw_y2 - 1}] [expr {$nw_x1 + 1}] $nw_y2 1
pin VSS m1 0.05 0.05 0.35 0.35 2
pin IO2 m3 [expr {$io2_x - 0.15}] $edge [expr {$io2_x + 0.15}] $height 3
pin OUT m3 [expr {$out_x - 0.15}] $edge [expr {$out_x + 0.15}] $height 4
pin VCN m2 34.90 $edge 35.10 $height 5
pin B m3 [expr {$b_x - 0.15}] 10.00 [expr {$b_x + 0.15}] 10.30
pin G m3 [expr {$g_x - 0.15}] 10.00 [expr {$g_x + 0.15}] 10.30

# Write the cell and the GDS before the rule check, whose CIF style drops the resistors' pSD
gds write $out/hb_sub.gds
save $out/hb_sub.mag
puts "hb_sub: wrote $out/hb_sub.mag and $out/hb_sub.gds"

# Run Magic's own rules as a quick look; the kit's deck in signoff is the check
select top cell
drc on
drc style drc(full)
drc check
drc catchup
puts "hb_sub: [box width] x [box height] um, [drc list count total] errors in Magic's rules"
foreach {rule boxes} [drc listall why] {
    puts "  $rule: [llength $boxes]"
}

# EXTBlock over the rppd bodies is added to the GDS by tools/extblock.py (make layouts)
puts "hb_sub: done"
quit -noprompt
