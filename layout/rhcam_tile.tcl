set output [expr {[info exists env(TILE_GDS)] ? $env(TILE_GDS) : "build/gds/rhcam_tile.gds"}]

set half 2.7
set width [expr {2 * $half}]
set left -0.075
set words 4
set bits 4

# row heights
set yn 1.45
set pb [expr {$yn + 2.32}]
set pt [expr {$pb + 0.42}]
set cb [expr {$pt + 1.135}]
set ct [expr {$cb + 1.0}]
set height [expr {$ct + 0.87}]

set ox 0.0
set storage {}

proc rect {layer x1 y1 x2 y2} {
    global ox
    box [format %.3fum [expr {$ox + $x1}]] [format %.3fum $y1] \
        [format %.3fum [expr {$ox + $x2}]] [format %.3fum $y2]
    paint $layer
}

# diffusion of a storage node, kept for the homologous distance
proc storage {layer name x1 y1 x2 y2} {
    global ox storage
    rect $layer $x1 $y1 $x2 $y2
    lappend storage [list $name $ox [expr {$ox + $x1}] $y1 [expr {$ox + $x2}] $y2]
}

# poly contact with its pad, poly overlap 0.05 across and 0.08 along y
proc polycontact {x y} {
    rect poly [expr {$x - 0.05}] [expr {$y - 0.08}] [expr {$x + 0.22}] [expr {$y + 0.25}]
    rect locali $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.255}]
    rect pcontact $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc mcon {x y} {
    rect viali $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc via {x y} {
    rect metal1 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$y + 0.26}]
    rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$y + 0.26}]
    rect via1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.26}]
}

# a label needs paint of its own layer in the same cell
proc tag {name layer x y} {
    rect $layer [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
}

# A cell is two identical halves side by side, x holding d and dn1 and y holding
# d1 and dn. Node a is on the left of a half and node b on the right, so each
# node faces its homologous node one half pitch away.
proc half {a b compare_a compare_b} {
    global yn pb pt cb ct

    # diffusion rows and access tongues
    storage ndiff a 0.46 $yn 0.87 [expr {$yn + 1.0}]
    rect ndiff 0.87 $yn 1.45 [expr {$yn + 1.0}]
    storage ndiff b 1.45 $yn 1.86 [expr {$yn + 1.0}]
    storage ndiff a 0.375 [expr {$yn - 1.385}] 0.795 $yn
    storage ndiff b 1.525 [expr {$yn - 1.015}] 1.945 $yn
    storage pdiff a 0.46 $pb 0.87 $pt
    rect pdiff 0.87 $pb 1.45 $pt
    storage pdiff b 1.45 $pb 1.86 $pt

    # compare row, search devices on a narrower band along the top
    rect ndiff 0.225 $cb 0.91 $ct
    rect ndiff 1.94 $cb 2.625 $ct
    rect ndiff 0.91 [expr {$cb + 0.5}] 1.94 $ct

    # node names for the benches' probes and strikes
    tag $a locali 0.605 [expr {$pb + 0.6}]
    tag $b locali 1.715 [expr {$pb + 0.6}]
    tag $compare_a locali 0.80 [expr {$ct - 0.145}]
    tag $compare_b locali 2.05 [expr {$ct - 0.145}]

    # nmos pull-downs, gate1 from the other half's b, gate2 from a
    rect poly 0.87 [expr {$yn - 0.13}] 1.02 [expr {$yn + 1.44}]
    polycontact 0.86 [expr {$yn + 1.19}]
    rect poly 1.30 [expr {$yn - 0.13}] 1.45 [expr {$yn + 1.98}]
    polycontact 1.29 [expr {$yn + 1.73}]
    rect locali 0.52 [expr {$yn + 1.73}] 1.46 [expr {$yn + 1.90}]

    # pmos pull-ups, gate1 from b, gate2 from the other half's a
    rect poly 0.87 [expr {$pb - 0.13}] 1.02 [expr {$pt + 0.485}]
    polycontact 0.86 [expr {$pt + 0.235}]
    rect locali 0.86 [expr {$pt + 0.235}] 2.35 [expr {$pt + 0.405}]
    rect poly 1.30 [expr {$pb - 0.13}] 1.45 [expr {$pt + 1.025}]
    polycontact 1.29 [expr {$pt + 0.775}]

    # compare gates, a on the left stack and b on the right
    rect poly 0.51 [expr {$pt + 0.695}] 0.66 [expr {$ct + 0.13}]
    polycontact 0.50 [expr {$pt + 0.775}]
    rect poly 2.19 [expr {$pt + 0.155}] 2.34 [expr {$ct + 0.13}]
    polycontact 2.18 [expr {$pt + 0.235}]

    # search gates, sln on the a stack and sl on the b stack
    rect poly 0.985 [expr {$cb + 0.37}] 1.285 [expr {$ct + 0.50}]
    polycontact 1.05 [expr {$ct + 0.25}]
    rect poly 1.565 [expr {$cb + 0.37}] 1.865 [expr {$ct + 0.50}]
    polycontact 1.63 [expr {$ct + 0.25}]
    rect locali 1.63 [expr {$ct + 0.25}] 1.80 [expr {$ct + 0.79}]

    # diffusion contacts
    foreach {type x y} [list \
        ndcontact 0.52 [expr {$yn + 0.79}] ndcontact 1.075 [expr {$yn + 0.06}] \
        ndcontact 1.63 [expr {$yn + 0.79}] ndcontact 0.50 [expr {$yn - 1.325}] \
        ndcontact 1.65 [expr {$yn - 0.955}] \
        pdcontact 0.52 [expr {$pb + 0.125}] pdcontact 1.075 [expr {$pb + 0.125}] \
        pdcontact 1.63 [expr {$pb + 0.125}] \
        ndcontact 0.285 [expr {$cb + 0.07}] ndcontact 1.34 [expr {$cb + 0.79}] \
        ndcontact 2.41 [expr {$cb + 0.07}] \
        ndcontact 0.715 [expr {$ct - 0.23}] ndcontact 1.965 [expr {$ct - 0.23}]] {
        rect $type $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    }

    # compare nodes carry a contact only so that their names reach the
    # extracted netlist, because diffusion labels are lost on reading the GDS
    rect locali 0.63 [expr {$ct - 0.23}] 0.97 [expr {$ct - 0.06}]
    rect locali 1.88 [expr {$ct - 0.23}] 2.22 [expr {$ct - 0.06}]

    # node links and contact overlaps
    rect locali 0.52 [expr {$yn + 0.705}] 0.69 [expr {$pt + 1.025}]
    rect locali 1.63 [expr {$yn + 0.705}] 1.80 [expr {$pt + 0.405}]
    rect locali 0.50 [expr {$yn - 1.41}] 0.67 [expr {$yn - 1.07}]
    rect locali 1.65 [expr {$yn - 1.04}] 1.82 [expr {$yn - 0.70}]
    foreach {x y} [list 1.075 [expr {$yn + 0.06}] 1.075 [expr {$pb + 0.125}] \
        0.285 [expr {$cb + 0.07}] 1.34 [expr {$cb + 0.79}] 2.41 [expr {$cb + 0.07}]] {
        rect locali [expr {$x - 0.08}] $y [expr {$x + 0.25}] [expr {$y + 0.17}]
    }

    # supply, match-line, bitline and search-line contacts to metal1
    foreach {x y} [list 1.075 [expr {$yn + 0.06}] 1.075 [expr {$pb + 0.125}] \
        0.285 [expr {$cb + 0.07}] 1.34 [expr {$cb + 0.79}] 2.41 [expr {$cb + 0.07}] \
        0.50 [expr {$yn - 1.325}] 1.65 [expr {$yn - 0.955}] \
        1.05 [expr {$ct + 0.25}] 1.63 [expr {$ct + 0.62}]] {
        mcon $x $y
    }
}

cellname rename (UNNAMED) rhcam_cell

set hx $left
set hy [expr {$left + $half}]
set ox $hx
half d dn1 cd cdn1
set ox $hy
half d1 dn cd1 cdn
set ox 0.0

# word line, poly across the access tongues with one strap contact
rect poly 0 [expr {$yn - 0.64}] $width [expr {$yn - 0.34}]
rect locali 2.28 [expr {$yn - 0.56}] 2.61 [expr {$yn - 0.39}]
rect pcontact 2.36 [expr {$yn - 0.56}] 2.53 [expr {$yn - 0.39}]
mcon 2.36 [expr {$yn - 0.56}]

# substrate and well taps between the halves
rect nwell 0 [expr {$pb - 0.25}] $width [expr {$pt + 0.25}]
rect psubstratepdiff 2.24 [expr {$yn - 0.055}] 2.65 [expr {$yn + 0.355}]
rect psubstratepcontact 2.36 [expr {$yn + 0.065}] 2.53 [expr {$yn + 0.235}]
rect nsubstratendiff 2.24 [expr {$pb + 0.005}] 2.65 [expr {$pb + 0.415}]
rect nsubstratencontact 2.36 [expr {$pb + 0.125}] 2.53 [expr {$pb + 0.295}]
foreach y [list [expr {$yn + 0.065}] [expr {$pb + 0.125}]] {
    rect locali 2.28 $y 2.61 [expr {$y + 0.17}]
    mcon 2.36 $y
}

# metal1 rails across the cell
rect metal1 0 [expr {$yn - 0.59}] $width [expr {$yn - 0.36}]
rect metal1 0 [expr {$yn - 0.015}] $width [expr {$yn + 0.305}]
rect metal1 0 [expr {$pb + 0.05}] $width [expr {$pb + 0.37}]
rect metal1 0 [expr {$cb + 0.04}] $width [expr {$cb + 0.27}]
rect metal1 0 [expr {$cb + 0.70}] $width [expr {$cb + 1.02}]

# bitline and search-line stubs joining the halves
rect metal1 [expr {$hx + 0.44}] [expr {$yn - 1.355}] [expr {$hy + 0.73}] [expr {$yn - 1.125}]
rect metal1 [expr {$hx + 1.59}] [expr {$yn - 0.985}] [expr {$hy + 1.88}] [expr {$yn - 0.755}]
rect metal1 [expr {$hx + 0.99}] [expr {$ct + 0.22}] [expr {$hy + 1.28}] [expr {$ct + 0.45}]
rect metal1 [expr {$hx + 1.57}] [expr {$ct + 0.59}] [expr {$hy + 1.86}] [expr {$ct + 0.82}]

# interlock between the halves
# x gate1 from y b on a lower track, y gate1 from x b
rect metal1 [expr {$hx + 0.80}] [expr {$yn + 0.76}] [expr {$hy + 1.86}] [expr {$yn + 0.99}]
rect metal1 [expr {$hx + 0.80}] [expr {$yn + 0.76}] [expr {$hx + 1.09}] [expr {$yn + 1.39}]
rect metal1 [expr {$hx + 1.57}] [expr {$yn + 1.16}] [expr {$hy + 1.09}] [expr {$yn + 1.39}]
foreach {x y} [list [expr {$hx + 0.86}] [expr {$yn + 1.19}] [expr {$hy + 0.86}] [expr {$yn + 1.19}] \
    [expr {$hx + 1.63}] [expr {$yn + 1.19}] [expr {$hy + 1.63}] [expr {$yn + 0.79}]] {
    mcon $x $y
}
# y gate2 from x a on a lower track, x gate2 from y a
rect metal1 [expr {$hx + 0.46}] [expr {$pt + 0.375}] [expr {$hy + 1.52}] [expr {$pt + 0.605}]
rect metal1 [expr {$hy + 1.23}] [expr {$pt + 0.375}] [expr {$hy + 1.52}] [expr {$pt + 0.975}]
rect metal1 [expr {$hx + 1.23}] [expr {$pt + 0.745}] [expr {$hy + 0.75}] [expr {$pt + 0.975}]
foreach {x y} [list [expr {$hx + 1.29}] [expr {$pt + 0.775}] [expr {$hy + 1.29}] [expr {$pt + 0.775}] \
    [expr {$hx + 0.52}] [expr {$pt + 0.405}] [expr {$hy + 0.52}] [expr {$pt + 0.775}]] {
    mcon $x $y
}

# metal2 columns with their vias
set columns [dict create bl 0.8 sln 1.45 vss 2.15 vdd 2.85 sl 3.7 bln 4.25]
dict for {name x} $columns {
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $height
}
via 0.8 [expr {$yn - 1.385}]
via 4.25 [expr {$yn - 1.03}]
via 1.45 [expr {$ct + 0.19}]
via 3.7 [expr {$ct + 0.59}]
via 2.15 [expr {$yn + 0.015}]
via 2.15 [expr {$cb + 0.73}]
via 2.85 [expr {$pb + 0.08}]

# homologous distance, d to d1 (node a) and dn1 to dn (node b), edge to edge
set homologous 1e9
foreach first $storage {
    foreach second $storage {
        lassign $first name1 half1 ax1 ay1 ax2 ay2
        lassign $second name2 half2 bx1 by1 bx2 by2
        if {$name1 ne $name2 || $half1 >= $half2} continue
        set dx [expr {max(0.0, max($ax1, $bx1) - min($ax2, $bx2))}]
        set dy [expr {max(0.0, max($ay1, $by1) - min($ay2, $by2))}]
        set homologous [expr {min($homologous, hypot($dx, $dy))}]
    }
}
puts [format "homologous_um = %.3f" $homologous]
puts [format "cell_um = %.3f x %.3f" $width $height]

# tile, four words by four bits by abutment
# FIXED_BBOX takes units of 10 nm
proc boundary {x y} {
    property FIXED_BBOX [list 0 0 [expr {round($x / 0.01)}] [expr {round($y / 0.01)}]]
}
boundary $width $height
save rhcam_cell

cellname create rhcam_tile
load rhcam_tile
# named as in the schematic, so that probes reach the extracted nodes
for {set word 0} {$word < $words} {incr word} {
    for {set bit 0} {$bit < $bits} {incr bit} {
        set x [format %.3fum [expr {$bit * $width}]]
        set y [format %.3fum [expr {$word * $height}]]
        box $x $y $x $y
        getcell rhcam_cell
        identify xw${word}b${bit}
    }
}

# ports, labelled on a piece of their own metal in the top cell
set ox 0.0
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
pin vdd metal2 2.72 0 2.98 0.3
pin vss metal2 2.02 0 2.28 0.3
for {set word 0} {$word < $words} {incr word} {
    set base [expr {$word * $height}]
    pin wl$word metal1 0 [expr {$base + $yn - 0.59}] 0.3 [expr {$base + $yn - 0.36}]
}
# inner nodes named in the top cell as the extraction names them
foreach {name layer x y} [list d locali [expr {$hx + 0.605}] [expr {$pb + 0.6}] \
    dn1 locali [expr {$hx + 1.715}] [expr {$pb + 0.6}] \
    d1 locali [expr {$hy + 0.605}] [expr {$pb + 0.6}] \
    dn locali [expr {$hy + 1.715}] [expr {$pb + 0.6}] \
    cd locali [expr {$hx + 0.80}] [expr {$ct - 0.145}] cdn1 locali [expr {$hx + 2.05}] [expr {$ct - 0.145}] \
    cd1 locali [expr {$hy + 0.80}] [expr {$ct - 0.145}] cdn locali [expr {$hy + 2.05}] [expr {$ct - 0.145}]] {
    for {set word 0} {$word < $words} {incr word} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            tag xw${word}b${bit}_$name $layer [expr {$x + $bit * $width}] [expr {$y + $word * $height}]
        }
    }
}

for {set bit 0} {$bit < $bits} {incr bit} {
    set base [expr {$bit * $width}]
    foreach name {bl bln} {
        set x [expr {$base + [dict get $columns $name]}]
        pin $name$bit metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.3
    }
}
for {set bit 0} {$bit < $bits} {incr bit} {
    set base [expr {$bit * $width}]
    foreach name {sl sln} {
        set x [expr {$base + [dict get $columns $name]}]
        pin $name$bit metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.3
    }
}
for {set word 0} {$word < $words} {incr word} {
    set base [expr {$word * $height}]
    pin ml$word metal1 0 [expr {$base + $cb + 0.04}] 0.3 [expr {$base + $cb + 0.27}]
}

boundary [expr {$bits * $width}] [expr {$words * $height}]
select top cell
puts [format "tile_um = %.3f x %.3f" [expr {$bits * $width}] [expr {$words * $height}]]
drc style drc(full)
drc check
drc catchup
puts "magic_drc = [drc list count total]"
save rhcam_tile
file mkdir [file dirname $output]
gds write $output
quit -noprompt
