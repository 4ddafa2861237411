# hb_sub layout

set out build/layout
file mkdir $out
cellname rename (UNNAMED) hb_sub
drc off
puts "hb_sub: placing devices"

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a kit nMOS with its lower-left corner at (x, y)
proc nmos {name x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_lv_nmos $name {*}$args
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

# Outline, from the generator's cells: a 2u/10u finger is 10.68 um wide, the four-finger row
# 41.82 um, a finger pitch 10.38 um, and the row's cell is 2.55 um high with row_y at its centre
set ring 0.40
set width 65.78
set height 16.70
set pair_x 11.98
set row_y 2.30
set pitch 10.38

# Place the lower pair as one row of four 2u/10u fingers, Mn1 Mn2 Mn2 Mn1, so that both
# centroids sit on the middle diffusion and a gradient along the row cancels. The diffusions
# from the left are A, VSS, B, VSS, A, and every gate is on IO2.
nmos pair $pair_x [expr {$row_y - 1.275}] w 2 l 10 nf 4 conn_gates 1 {*}$common
for {set k 0} {$k < 5} {incr k} {
    set column($k) [expr {$pair_x + 0.15 + $k * $pitch}]
}
set centre $column(2)

# Place a dummy finger at each end, so that the outer fingers see the same poly neighbours as
# the inner ones. Each has its own diffusion, so all its terminals go to VSS and LVS drops it.
nmos dummy_left [expr {$pair_x - 10.98}] [expr {$row_y - 1.275}] w 2 l 10 nf 1 {*}$common
nmos dummy_right [expr {$pair_x + 42.12}] [expr {$row_y - 1.275}] w 2 l 10 nf 1 {*}$common

# Place the cascodes, 2 x 10u/2u each, either side of the centre with the drain in the middle
set cascode_y 5.225
set mn3 [expr {$centre - 4.0}]
set mn4 [expr {$centre + 4.0}]
nmos Mn3 [expr {$mn3 - 2.53}] $cascode_y w 10 l 2 nf 2 conn_gates 1 {*}$common
nmos Mn4 [expr {$mn4 - 2.53}] $cascode_y w 10 l 2 nf 2 conn_gates 1 {*}$common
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

# Join Mn1's two drains under the row and take A up on Metal3
rect m2 [expr {$column(0) - 0.10}] 0.60 [expr {$column(4) + 0.10}] 0.90
foreach k {0 4} {
    rect m2 [expr {$column($k) - 0.10}] 0.60 [expr {$column($k) + 0.10}] $sd_bottom
}
rect via2 [expr {$column(0) - 0.10}] [expr {$row_y - 0.10}] [expr {$column(0) + 0.10}] [expr {$row_y + 0.10}]
rect m3 [expr {$column(0) - 0.15}] [expr {$row_y - 0.15}] [expr {$column(0) + 0.15}] 4.50
rect m3 [expr {$column(0) - 0.15}] 4.20 [expr {$mn3 + 2.53}] 4.50

# Take B up on Metal3 from the middle drain
rect via2 [expr {$centre - 0.10}] [expr {$row_y - 0.10}] [expr {$centre + 0.10}] [expr {$row_y + 0.10}]
rect m3 [expr {$centre - 0.15}] [expr {$row_y - 0.15}] [expr {$centre + 0.15}] 4.50
rect m3 [expr {$centre - 0.15}] 4.20 [expr {$mn4 + 2.53}] 4.50

# Bring the cascode sources down to the A and B tracks
foreach x [list [expr {$mn3 - 2.38}] [expr {$mn3 + 2.38}] [expr {$mn4 - 2.38}] [expr {$mn4 + 2.38}]] {
    rect m2 [expr {$x - 0.10}] 4.15 [expr {$x + 0.10}] [expr {$cascode_y + 0.25}]
    rect via2 [expr {$x - 0.10}] 4.25 [expr {$x + 0.10}] 4.45
}

# Run IO2 from Mn3's drain down to the pair's gates and up to the top edge
rect m2 [expr {$mn3 - 0.10}] [expr {$gate_bar - 0.05}] [expr {$mn3 + 0.10}] $height
rect m1 [expr {$mn3 - 0.15}] $gate_bar [expr {$mn3 + 0.15}] [expr {$gate_bar + 0.40}]
rect via1 [expr {$mn3 - 0.10}] [expr {$gate_bar + 0.05}] [expr {$mn3 + 0.10}] [expr {$gate_bar + 0.25}]

# Run OUT from Mn4's drain over the cascode gates to the top edge
rect m2 [expr {$mn4 - 0.10}] [expr {$cascode_y + 10.0}] [expr {$mn4 + 0.10}] $height

# Join the cascode gates and take VCN to the top edge
set cascode_gate [expr {$cascode_y + 10.32}]
rect m1 [expr {$mn3 + 2.38}] $cascode_gate [expr {$mn4 - 2.38}] [expr {$cascode_gate + 0.16}]
rect m1 [expr {$centre - 0.15}] $cascode_gate [expr {$centre + 0.15}] [expr {$cascode_gate + 0.40}]
rect via1 [expr {$centre - 0.10}] [expr {$cascode_gate + 0.05}] [expr {$centre + 0.10}] [expr {$cascode_gate + 0.25}]
rect m2 [expr {$centre - 0.10}] $cascode_gate [expr {$centre + 0.10}] $height

# Draw a bare VDD stub. No device uses VDD, but LVS wants every port of the schematic labelled.
rect m2 [expr {$mn3 - 4.10}] [expr {$height - 0.80}] [expr {$mn3 - 3.90}] $height

# Label the ports, and A and B for the bench's probes
set edge [expr {$height - 0.30}]
pin VDD m2 [expr {$mn3 - 4.10}] $edge [expr {$mn3 - 3.90}] $height 1
pin VSS m1 0.05 0.05 0.35 0.35 2
pin IO2 m2 [expr {$mn3 - 0.10}] $edge [expr {$mn3 + 0.10}] $height 3
pin OUT m2 [expr {$mn4 - 0.10}] $edge [expr {$mn4 + 0.10}] $height 4
pin VCN m2 [expr {$centre - 0.10}] $edge [expr {$centre + 0.10}] $height 5
pin A m3 [expr {$column(0) - 0.15}] 3.00 [expr {$column(0) + 0.15}] 3.30
pin B m3 [expr {$centre - 0.15}] 3.00 [expr {$centre + 0.15}] 3.30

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

# Write the cells and the GDS
cd $out
writeall force
gds write hb_sub.gds
puts "hb_sub: wrote $out/hb_sub.mag and $out/hb_sub.gds"
quit -noprompt
