# Adaptor P0 layout

# Coordinates are in um and snapped to Magic's 5 nm grid.
units microns
snap internal
drc off

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# vertical metal1 wire of width 0.3 from y1 to y2 at x
proc wire1 {x y1 y2} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# via1 or via2 centred at x y
proc via {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# ports are numbered in the schematic's order
set port_order {avdd avss in_term term_gate g_sample g_hold out_elem out_s out_l1 vbp vbp_term vcp vcn}

proc port_label {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make [expr {[lsearch $::port_order $name] + 1}]
}

# Draw one device cell with the kit's generator and note its terminals
proc device_cell {name kind w l} {
    load $name -force
    box values 0 0 0 0
    set parameters [sg13g2::${kind}_defaults]
    foreach {key value} [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate 0 polycov 40 doports 1] {
        dict set parameters $key $value
    }
    sg13g2::${kind}_draw $parameters
    foreach terminal {D G S} {
        findlabel $terminal
        lassign [box values] x1 y1 x2 y2
        set ::pin($name,$terminal) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    select top cell
    set ::bbox($name) [box values]
    select area [dict get {sg13_hv_nmos hvndiff sg13_hv_pmos hvpdiff} $kind]
    set ::diffusion($name) [select bbox]
    select clear
    save $name
}

# length along x of a cell's diffusion, which sets the unit pitch
proc diffusion_length {name} {
    lassign $::diffusion($name) x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

device_cell nunit sg13_hv_nmos 0.3 12
device_cell punit sg13_hv_pmos 0.4 7.5
foreach width {20 7.43 3.71} {
    set tag [string map {. p} $width]
    device_cell ncas$tag sg13_hv_nmos $width 2
    device_cell pcas$tag sg13_hv_pmos $width 2
}

load adaptor_parallel -force

# Common-centroid assignment of a cols x rows array. The single unit takes the centre,
# the two 13-unit copies take three units each around it with zero sum, and every other
# unit has its twin mirrored through the centre. Pairs are dealt along a serpentine by
# largest remaining share, so each copy spreads over the array.
proc centroid_plan {cols rows single triple_a triple_b counts} {
    set hc [expr {($cols - 1) / 2}]
    set hr [expr {($rows - 1) / 2}]
    set plan [dict create]
    dict set plan 0,0 $single
    foreach {i j} {1 0 -1 1 0 -1} {dict set plan $i,$j $triple_a}
    foreach {i j} {-1 0 1 -1 0 1} {dict set plan $i,$j $triple_b}

    set half {}
    for {set j 0} {$j <= $hr} {incr j} {
        set columns {}
        for {set i -$hc} {$i <= $hc} {incr i} {lappend columns $i}
        if {$j % 2} {set columns [lreverse $columns]}
        foreach i $columns {
            if {$j == 0 && $i <= 0} continue
            if {[dict exists $plan $i,$j]} continue
            lappend half [list $i $j]
        }
    }

    set total 0
    dict for {type pairs} $counts {incr total $pairs; set dealt($type) 0}
    if {$total != [llength $half]} {error "centroid_plan: $total pairs for [llength $half] places"}
    set step 0
    foreach place $half {
        incr step
        set best ""
        dict for {type pairs} $counts {
            set lag [expr {$step * double($pairs) / $total - $dealt($type)}]
            if {$best eq "" || $lag > $best_lag + 1e-9} {set best $type; set best_lag $lag}
        }
        incr dealt($best)
        lassign $place i j
        dict set plan $i,$j $best
        dict set plan [expr {-$i}],[expr {-$j}] $best
    }
    return $plan
}

# Draw a unit array with a dummy ring and one routing channel above every row.
# Tracks run in metal2, each row's drains and gates rise to them in metal1, and the
# sources share one metal1 column per array column. Returns the track heights by net.
proc unit_array {cell cols rows x0 y0 pitch_x pitch_y plan types rail tracks track_pitch tap xleft} {
    global pin bbox
    set hc [expr {($cols + 1) / 2}]
    set hr [expr {($rows + 1) / 2}]
    lassign $pin($cell,D) dx dy
    lassign $pin($cell,G) gx gy
    lassign $pin($cell,S) sx sy
    set top [lindex $bbox($cell) 3]
    set channel_base [expr {$top + 2.0}]
    set placed {}

    for {set j -$hr} {$j <= $hr} {incr j} {
        set y [expr {$y0 + ($j + $hr) * $pitch_y}]
        for {set i -$hc} {$i <= $hc} {incr i} {
            set x [expr {$x0 + ($i + $hc) * $pitch_x}]
            if {[dict exists $plan $i,$j]} {
                set type [dict get $plan $i,$j]
                lassign [dict get $types $type] drain gate
            } else {
                set type dummy
                lassign [list $rail $rail] drain gate
            }
            box values [grid $x] [grid $y] [grid $x] [grid $y]
            getcell $cell child 0 0 parent [grid $x] [grid $y]
            lappend placed [list $i $j $type]

            set ydrain [expr {$y + $channel_base + [lsearch $tracks $drain] * $track_pitch}]
            set ygate [expr {$y + $channel_base + [lsearch $tracks $gate] * $track_pitch}]
            wire1 [expr {$x + $dx}] [expr {$y + $dy}] [expr {$ydrain + 0.2}]
            via via1 [expr {$x + $dx}] $ydrain
            wire1 [expr {$x + $gx}] [expr {$y + $gy}] [expr {$ygate + 0.2}]
            via via1 [expr {$x + $gx}] $ygate
            set yrail [expr {$y + $channel_base + [lsearch $tracks $rail] * $track_pitch}]
            via via1 [expr {$x + $sx}] $yrail
        }

        # Tap strip over each row, contacted under the first drain column (a dummy's, so on
        # the rail) and by a row of contacts in every unit from beside the gate column to
        # the source column. Contacts under the source columns alone leave a whole pitch
        # bare, which breaks LU.d1 (6 um) once units are longer than about 10 um. These
        # rows keep the strip within reach of a contact for units up to about 20 um.
        lassign $tap diff contact
        set ystrip [expr {$y + $top + 0.5}]
        rect $diff [expr {$x0 + $dx - 0.35}] $ystrip \
            [expr {$x0 + 2 * $hc * $pitch_x + $sx + 0.35}] [expr {$ystrip + 0.6}]
        rect $contact [expr {$x0 + $dx - 0.15}] [expr {$ystrip + 0.15}] \
            [expr {$x0 + $dx + 0.15}] [expr {$ystrip + 0.45}]
        for {set i -$hc} {$i <= $hc} {incr i} {
            set x [expr {$x0 + ($i + $hc) * $pitch_x}]
            rect $contact [expr {$x + $gx + 0.55}] [expr {$ystrip + 0.15}] \
                [expr {$x + $sx + 0.15}] [expr {$ystrip + 0.45}]
        }

        # tracks of this row's channel
        set xright [expr {$x0 + 2 * $hc * $pitch_x + [lindex $bbox($cell) 2]}]
        foreach net $tracks {
            set yt [expr {$y + $channel_base + [lsearch $tracks $net] * $track_pitch}]
            rect metal2 $xleft [expr {$yt - 0.2}] $xright [expr {$yt + 0.2}]
            dict lappend ::track_heights $net $yt
        }
    }

    # source columns from the bottom row to the top channel's rail track
    set ybottom [expr {$y0 + $sy}]
    set ytop [expr {$y0 + 2 * $hr * $pitch_y + $channel_base + [lsearch $tracks $rail] * $track_pitch + 0.2}]
    for {set i -$hc} {$i <= $hc} {incr i} {
        set x [expr {$x0 + ($i + $hc) * $pitch_x + $sx}]
        wire1 $x [expr {$ybottom - $::source_drop}] $ytop
    }
    return $placed
}

# metal3 straps that join one net's tracks on the array's left side
proc straps {nets xfirst} {
    set k 0
    foreach net $nets {
        set x [expr {$xfirst + $k * 1.0}]
        set heights [lsort -real [dict get $::track_heights $net]]
        rect metal3 [expr {$x - 0.2}] [expr {[lindex $heights 0] - 0.2}] \
            [expr {$x + 0.2}] [expr {[lindex $heights end] + 0.2}]
        foreach yt $heights {via via2 $x $yt}
        set ::strap_x($net) $x
        incr k
    }
}

# tap ring of width 1 um, contacted on the listed sides
proc tap_ring {diff contact x1 y1 x2 y2 sides} {
    rect $diff $x1 $y1 $x2 [expr {$y1 + 1.0}]
    rect $diff $x1 [expr {$y2 - 1.0}] $x2 $y2
    rect $diff $x1 $y1 [expr {$x1 + 1.0}] $y2
    rect $diff [expr {$x2 - 1.0}] $y1 $x2 $y2
    foreach side $sides {
        switch $side {
            bottom {set box [list [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y1 + 0.7}]]}
            top    {set box [list [expr {$x1 + 0.3}] [expr {$y2 - 0.7}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]]}
            left   {set box [list [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x1 + 0.7}] [expr {$y2 - 0.3}]]}
            right  {set box [list [expr {$x2 - 0.7}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]]}
        }
        rect $contact {*}$box
        lassign $box bx1 by1 bx2 by2
        rect metal1 [expr {$bx1 - 0.1}] [expr {$by1 - 0.1}] [expr {$bx2 + 0.1}] [expr {$by2 + 0.1}]
    }
}

# Contact a side that wires cross with small pads that keep clear of those wires
proc tap_pads {contact x1 x2 y crossings} {
    set x [expr {$x1 + 0.5}]
    while {$x < $x2 - 0.5} {
        set clear 1
        foreach xc $crossings {if {abs($x - $xc) < 1.0} {set clear 0}}
        if {$clear} {
            rect $contact [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            rect metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            set x [expr {$x + 8.0}]
        } else {
            set x [expr {$x + 0.5}]
        }
    }
}

# Place a cascode row with its bottoms level at ybase; each entry is cell, drain,
# source, x. Returns each device's pins in the top cell.
proc cascode_row {devices ybase} {
    global pin bbox
    set pins {}
    foreach device $devices {
        lassign $device cell drain source x
        set y [expr {$ybase - [lindex $bbox($cell) 1]}]
        box values [grid $x] [grid $y] [grid $x] [grid $y]
        getcell $cell child 0 0 parent [grid $x] [grid $y]
        set entry [list $drain $source]
        foreach terminal {D G S} {
            lassign $pin($cell,$terminal) px py
            lappend entry [expr {$x + $px}] [expr {$y + $py}]
        }
        lappend entry [expr {$y + [lindex $bbox($cell) 3]}]
        lappend pins $entry
    }
    return $pins
}

# Floorplan, bottom to top: NMOS array, NMOS cascodes, output channel, PMOS
# cascodes, PMOS array. Both arrays and both cascode rows share one centre line.
set track_pitch 0.9
set track_heights [dict create]

# Array sizes: units inside a ring of dummies, NMOS 9 x 15 and PMOS 15 x 9. The
# pitches follow the unit length, with 0.92 um (NMOS) and 0.72 um (PMOS) between the
# diffusions of neighbouring units.
set n_cols 9
set n_rows 15
set n_pitch_x [expr {[diffusion_length nunit] + 0.92}]
set n_pitch_y 9.2
set n_span [expr {($n_cols + 1) * $n_pitch_x}]
set p_cols 15
set p_rows 9
set p_pitch_x [expr {[diffusion_length punit] + 0.72}]
set p_pitch_y 9.1
set p_span [expr {($p_cols + 1) * $p_pitch_x}]

# Frame both arrays by the wider one, out to the ends of its tap strips. The rings
# keep about 1 um clear on the right and leave room for the metal3 straps on the left.
set n_x0 0.0
set center_x [expr {$n_x0 + $n_span / 2.0}]
set reach [expr {max($n_span / 2.0 + [lindex $pin(nunit,S) 0], \
    $p_span / 2.0 + [lindex $pin(punit,S) 0]) + 0.35}]
set ring_left [expr {$center_x - $reach - 10.36}]
set ring_right [expr {$center_x + $reach + 2.06}]
set track_left [expr {$ring_left + 0.3}]
set strap_left [expr {$ring_left + 2.1}]

# NMOS unit array
# The holding gate lies beside the rail and the sampling gate beside a cascode source,
# because either gate floats for half a cycle and takes up what couples into it.
set n_tracks {g_hold avss term_n term_gate elem_n s_n l1_n g_sample}
set n_types [dict create \
    MT {term_n term_gate} MUE {elem_n term_gate} MA {elem_n g_sample} \
    MUS {s_n term_gate} MXS {s_n g_hold} MUL {l1_n term_gate} MXL {l1_n g_hold}]
set n_plan [centroid_plan $n_cols $n_rows MUS MUE MA \
    [dict create MT 35 MUE 5 MA 5 MXS 6 MUL 1 MXL 12]]
set n_y0 0.0
set source_drop 2.3
set n_placed [unit_array nunit $n_cols $n_rows $n_x0 $n_y0 $n_pitch_x $n_pitch_y \
    $n_plan $n_types avss $n_tracks $track_pitch {hvpsd hvpsc} $track_left]
straps {g_hold term_n term_gate elem_n s_n l1_n g_sample} $strap_left

# NMOS cascodes above the array's top channel
set n_top_channel [lindex [lsort -real [dict get $track_heights [lindex $n_tracks end]]] end]
set cascode_x [list [expr {$center_x - 36}] [expr {$center_x - 12}] \
    [expr {$center_x + 12}] [expr {$center_x + 36}]]
set n_cascodes [cascode_row [list \
    [list ncas7p43 out_elem elem_n [lindex $cascode_x 0]] \
    [list ncas20 in_term term_n [lindex $cascode_x 1]] \
    [list ncas3p71 out_s s_n [lindex $cascode_x 2]] \
    [list ncas7p43 out_l1 l1_n [lindex $cascode_x 3]]] [expr {$n_top_channel + 1.5}]]
set n_cascode_top 0
foreach device $n_cascodes {
    lassign $device drain source dx dy gx gy sx sy top
    set n_cascode_top [expr {max($n_cascode_top, $top)}]
    set yt [lindex [lsort -real [dict get $track_heights $source]] end]
    wire1 $sx [expr {$yt - 0.2}] $sy
    via via1 $sx $yt
}

# NMOS ring: the top side stays uncontacted, since the cascode drains and gates cross it
set n_ring [list $ring_left [expr {$n_y0 - 2.9}] $ring_right [expr {$n_cascode_top + 2.0}]]
tap_ring hvpsd hvpsc {*}$n_ring {bottom left right}
set crossings {}
foreach device $n_cascodes {lappend crossings [lindex $device 2] [lindex $device 4]}
tap_pads hvpsc [expr {[lindex $n_ring 0] + 1.0}] [expr {[lindex $n_ring 2] - 1.0}] \
    [expr {[lindex $n_ring 3] - 0.5}] $crossings
foreach yt [dict get $track_heights avss] {
    via via1 [expr {[lindex $n_ring 0] + 0.5}] $yt
    via via1 [expr {[lindex $n_ring 2] - 0.5}] $yt
}

# output channel
set out_tracks {vcn in_term out_elem out_s out_l1}
set out_base [expr {[lindex $n_ring 3] + 1.2}]
set out_left [expr {[lindex $n_ring 0]}]
set out_right [expr {[lindex $n_ring 2]}]
foreach net $out_tracks {
    set yt [expr {$out_base + [lsearch $out_tracks $net] * $track_pitch}]
    rect metal2 $out_left [expr {$yt - 0.2}] $out_right [expr {$yt + 0.2}]
    set out_y($net) $yt
}
foreach device $n_cascodes {
    lassign $device drain source dx dy gx gy sx sy top
    wire1 $gx $gy [expr {$out_y(vcn) + 0.2}]
    via via1 $gx $out_y(vcn)
}

# PMOS cascodes above the output channel, under their own channel
set p_ring_bottom [expr {$out_y(out_l1) + 2.2}]
set p_cascode_base [expr {$p_ring_bottom + 2.6}]
set p_cascodes [cascode_row [list \
    [list pcas7p43 out_elem bal_elem [lindex $cascode_x 0]] \
    [list pcas20 in_term term_p [lindex $cascode_x 1]] \
    [list pcas3p71 out_s bal_s [lindex $cascode_x 2]] \
    [list pcas7p43 out_l1 bal_l1 [lindex $cascode_x 3]]] $p_cascode_base]
set p_cascode_top 0
foreach device $p_cascodes {set p_cascode_top [expr {max($p_cascode_top, [lindex $device 8])}]}

# PMOS channel under the array, for the cascode sources and vcp
set p_low_tracks {term_p bal_elem bal_s bal_l1 vcp}
set p_low_base [expr {$p_cascode_top + 0.8}]
foreach net $p_low_tracks {
    set p_low_y($net) [expr {$p_low_base + [lsearch $p_low_tracks $net] * $track_pitch}]
}

# drains of each cascode pair meet in the output channel
foreach n_device $n_cascodes p_device $p_cascodes {
    lassign $n_device drain source ndx ndy
    lassign $p_device drain source pdx pdy pgx pgy psx psy
    wire1 $ndx $ndy $pdy
    via via1 $ndx $out_y($drain)
    wire1 $psx $psy [expr {$p_low_y($source) + 0.2}]
    via via1 $psx $p_low_y($source)
    wire1 $pgx $pgy [expr {$p_low_y(vcp) + 0.2}]
    via via1 $pgx $p_low_y(vcp)
}

# PMOS unit array
set p_tracks {avdd term_p bal_elem bal_s bal_l1 vbp_term vbp}
set p_types [dict create \
    MTP {term_p vbp_term} MBELEM {bal_elem vbp} MBUELEM {bal_elem vbp_term} \
    MBS {bal_s vbp} MBUS {bal_s vbp_term} MBL1 {bal_l1 vbp} MBUL1 {bal_l1 vbp_term}]
set p_plan [centroid_plan $p_cols $p_rows MBUS MBUELEM MBELEM \
    [dict create MTP 35 MBUELEM 5 MBELEM 5 MBS 6 MBUL1 1 MBL1 12]]
set p_x0 [expr {$center_x - $p_span / 2.0}]
set p_y0 [expr {$p_low_y(vcp) + 1.6}]
set source_drop 0
set p_placed [unit_array punit $p_cols $p_rows $p_x0 $p_y0 $p_pitch_x $p_pitch_y \
    $p_plan $p_types avdd $p_tracks $track_pitch {hvnsd hvnsc} $track_left]
set p_right [expr {$p_x0 + $p_span + [lindex $bbox(punit) 2]}]
foreach net $p_low_tracks {
    rect metal2 $track_left [expr {$p_low_y($net) - 0.2}] $p_right [expr {$p_low_y($net) + 0.2}]
    if {$net ne "vcp"} {dict lappend track_heights $net $p_low_y($net)}
}
straps {term_p bal_elem bal_s bal_l1 vbp_term vbp} $strap_left

# PMOS ring and well: the bottom side stays uncontacted, since the cascode drains cross it
set p_top [lindex [lsort -real [dict get $track_heights vbp]] end]
set p_ring [list $ring_left $p_ring_bottom $ring_right [expr {$p_top + 1.5}]]
tap_ring hvnsd hvnsc {*}$p_ring {top left right}
set crossings {}
foreach device $p_cascodes {lappend crossings [lindex $device 2]}
tap_pads hvnsc [expr {[lindex $p_ring 0] + 1.0}] [expr {[lindex $p_ring 2] - 1.0}] \
    [expr {[lindex $p_ring 1] + 0.5}] $crossings
rect nwell [expr {[lindex $p_ring 0] - 1.0}] [expr {[lindex $p_ring 1] - 1.0}] \
    [expr {[lindex $p_ring 2] + 1.0}] [expr {[lindex $p_ring 3] + 1.0}]
foreach yt [dict get $track_heights avdd] {
    via via1 [expr {[lindex $p_ring 0] + 0.5}] $yt
}

# ports
set left [lindex $n_ring 0]
port_label avss metal1 [expr {$left + 0.2}] [expr {[lindex $n_ring 1] + 2}] [expr {$left + 0.8}] [expr {[lindex $n_ring 1] + 3}]
port_label avdd metal1 [expr {$left + 0.2}] [expr {[lindex $p_ring 3] - 3}] [expr {$left + 0.8}] [expr {[lindex $p_ring 3] - 2}]
foreach net {term_gate g_sample g_hold vbp_term vbp} {
    set heights [lsort -real [dict get $track_heights $net]]
    set yl [lindex $heights 0]
    port_label $net metal3 [expr {$strap_x($net) - 0.2}] $yl [expr {$strap_x($net) + 0.2}] [expr {$yl + 0.4}]
}
foreach net $out_tracks {
    port_label $net metal2 [expr {$out_left + 0.2}] [expr {$out_y($net) - 0.2}] [expr {$out_left + 1.2}] [expr {$out_y($net) + 0.2}]
}
port_label vcp metal2 [expr {$ring_left + 0.5}] [expr {$p_low_y(vcp) - 0.2}] [expr {$ring_left + 1.5}] [expr {$p_low_y(vcp) + 0.2}]

# Write the placement, then the cells and a GDS
set report [open adaptor_parallel.placement w]
foreach entry [concat $n_placed $p_placed] {puts $report $entry}
close $report
select top cell
puts "adaptor_parallel: [box width] x [box height] um"
save adaptor_parallel
gds write adaptor_parallel.gds
quit -noprompt
