# Shared Magic procedures for Epitas layouts on IHP SG13G2
#
# Coordinates are microns in the cell being drawn. The scripts that
# epitas writes compute every position and only call these procedures.

namespace eval epitas {}

# Cell and output

proc epitas::start {cell} {
    drc off
    snap internal
    units microns
    load $cell -silent
    select top cell
    edit
}

proc epitas::write_gds {cell path} {
    load $cell
    select top cell
    file mkdir [file dirname $path]
    gds write $path
}

# Fail with a message and a non-zero exit code, so that make stops.
proc epitas::fail {message} {
    puts stderr "epitas: $message"
    exit 1
}

# Rectangles

proc epitas::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc epitas::box_microns {} {
    set values {}
    foreach value [box values] {
        lappend values [format %.3f $value]
    }
    return $values
}

# Kit device
#
# Draws one sg13_hv_nmos or sg13_hv_pmos from the kit's generator with the
# gate contacted only at the bottom or only at the top, sources and drains carried up to metal2
# and no gate via. The instance's bounding box lands with its lower-left
# corner at (x, y). Orientation N keeps the generator's drawing and FN mirrors
# it left to right.
proc epitas::device {name model x y width height {orient N} {finger_width 1.0} {length 0.5} {fingers 1} {gate bottom}} {
    if {[lsearch {sg13_hv_nmos sg13_hv_pmos} $model] < 0} {
        epitas::fail "device $name: model $model has no generator here"
    }
    set parameters [sg13g2::${model}_defaults]
    dict set parameters w $finger_width
    dict set parameters l $length
    dict set parameters nf $fingers
    dict set parameters m 1
    dict set parameters guard 0
    switch -- $gate {
        bottom {dict set parameters topc 0; dict set parameters botc 1}
        top {dict set parameters topc 1; dict set parameters botc 0}
        default {epitas::fail "device $name: gate contact $gate is not bottom or top"}
    }
    dict set parameters viagate 0
    dict set parameters viasrc 100
    dict set parameters viadrn 100
    dict set parameters conn_gates [expr {$fingers > 1 ? 1 : 0}]
    dict set parameters doports 0

    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$model $name {*}$parameters
    select cell $name
    if {$orient eq "FN"} {
        sideways
    } elseif {$orient ne "N"} {
        epitas::fail "device $name: orientation $orient is not N or FN"
    }
    epitas::land $name $x $y $width $height
}

# Kit resistor
#
# Draws one straight rppd unit from the kit's generator with its body
# vertical, single contacts ('bar 0', as CntB.h1 asks), no guard ring and a
# via1 with a metal2 pad on each head, where our stubs land. The box is the
# poly of the body and both heads.
proc epitas::resistor {name x y width height {body_width 0.5} {body_length 2.0}} {
    set parameters [sg13g2::rppd_defaults]
    dict set parameters w $body_width
    dict set parameters l $body_length
    dict set parameters m 1
    dict set parameters nx 1
    dict set parameters snake 0
    dict set parameters guard 0
    dict set parameters bar 0
    dict set parameters vias 1
    dict set parameters doports 0

    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::rppd $name {*}$parameters
    select cell $name
    epitas::land $name $x $y $width $height
}

# Kit MIM capacitor
#
# Draws one cap_cmim unit from the kit's generator: the MIM, the TopMetal1
# top plate over its contacts and the Metal5 bottom plate, which is the box.
# It must keep the generator's default of no guard ring, because 'guard 1'
# turns the unit into a cap_rfcmim.
proc epitas::capacitor {name x y width height {plate_width 2.0} {plate_length 2.0}} {
    set parameters [sg13g2::cap_cmim_defaults]
    dict set parameters w $plate_width
    dict set parameters l $plate_length
    dict set parameters nx 1
    dict set parameters ny 1
    dict set parameters upcontact 0
    dict set parameters doports 0

    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name {*}$parameters
    select cell $name
    epitas::land $name $x $y $width $height
}

# Moves the selected instance so that its box starts at (x, y), then
# compares the box with the one the placement assumed, because every route
# is computed from that model.
proc epitas::land {name x y width height} {
    lassign [epitas::box_microns] llx lly urx ury
    set dx [expr {$x - $llx}]
    set dy [expr {$y - $lly}]
    if {$dx != 0 || $dy != 0} {
        move by ${dx}um ${dy}um
    }
    lassign [epitas::box_microns] llx lly urx ury
    set drawn_width [expr {$urx - $llx}]
    set drawn_height [expr {$ury - $lly}]
    if {abs($drawn_width - $width) > 0.0015 || abs($drawn_height - $height) > 0.0015
            || abs($llx - $x) > 0.0015 || abs($lly - $y) > 0.0015} {
        epitas::fail "device $name: drawn box $llx $lly $urx $ury, expected $x $y\
            [expr {$x + $width}] [expr {$y + $height}]"
    }
    select clear
}

# Vias
#
# A cut of 0.2 um (the cut plus its 5 nm surround in Magic) centred at
# (x, y). Metal pads reach 0.05 um past the cut along the given direction
# (vertical or horizontal), as the one-direction enclosure rules ask.

proc epitas::via_pad {layer x y direction across along} {
    if {$direction eq "vertical"} {
        epitas::rect $layer [expr {$x - $across}] [expr {$y - $along}] \
            [expr {$x + $across}] [expr {$y + $along}]
    } else {
        epitas::rect $layer [expr {$x - $along}] [expr {$y - $across}] \
            [expr {$x + $along}] [expr {$y + $across}]
    }
}

proc epitas::via {cut x y {direction vertical}} {
    switch -- $cut {
        via1 {set lower m1; set upper m2; set lower_across 0.105}
        via2 {set lower m2; set upper m3; set lower_across 0.1}
        via3 {set lower m3; set upper m4; set lower_across 0.1}
        via4 {set lower m4; set upper m5; set lower_across 0.1}
        default {epitas::fail "no via $cut"}
    }
    epitas::via_pad $lower $x $y $direction $lower_across 0.15
    epitas::via_pad $upper $x $y $direction 0.1 0.15
    epitas::rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via1 and via2 stacked from metal1 to metal3, with a metal2 landing large
# enough for the minimum area rule (M2.d).
proc epitas::via_stack {x y} {
    epitas::rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    epitas::via via1 $x $y vertical
    epitas::via via2 $x $y vertical
}

# Arrays of cuts
#
# columns by rows of 0.19 um cuts of via1 to via4, 0.22 um apart and centred
# at (x, y), with both metals 0.05 um past the outer cuts on every side. More
# than three rows and columns would need 0.29 um between cuts (Vn.b1), so
# such an array is refused.
proc epitas::via_array {cut x y columns rows} {
    switch -- $cut {
        via1 {set lower m1; set upper m2}
        via2 {set lower m2; set upper m3}
        via3 {set lower m3; set upper m4}
        via4 {set lower m4; set upper m5}
        default {epitas::fail "no via $cut"}
    }
    if {![string is integer -strict $columns] || ![string is integer -strict $rows]
            || $columns < 1 || $rows < 1} {
        epitas::fail "$cut array of $columns by $rows cuts"
    }
    if {$columns > 3 && $rows > 3} {
        epitas::fail "$cut array of $columns by $rows cuts needs 0.29 um between cuts (Vn.b1)"
    }
    set pitch 0.41
    set half_width [expr {(0.19 + ($columns - 1) * $pitch) / 2.0 + 0.05}]
    set half_height [expr {(0.19 + ($rows - 1) * $pitch) / 2.0 + 0.05}]
    foreach layer [list $lower $upper] {
        epitas::rect $layer {*}[epitas::around $x $y $half_width $half_height]
    }
    foreach {cx cy} [epitas::grid $x $y $columns $rows $pitch] {
        epitas::rect $cut {*}[epitas::around $cx $cy 0.1 0.1]
    }
}

# A second row of via1 on an rppd head whose own row is at y, centred at
# row_y. Metal1 and metal2 span both rows, so that no notch is left between
# the generator's metal and the new row's.
proc epitas::head_row {x y row_y columns} {
    set half [expr {(0.19 + ($columns - 1) * 0.41) / 2.0 + 0.05}]
    set reach [expr {0.145 * ($row_y > $y ? 1 : -1)}]
    foreach layer {m1 m2} {
        epitas::rect $layer [format %.3f [expr {$x - $half}]] [expr {min($y, $row_y + $reach)}] \
            [format %.3f [expr {$x + $half}]] [expr {max($y, $row_y + $reach)}]
    }
    epitas::via_array via1 $x $row_y $columns 1
}

# Box of half width and half height around (x, y), on the 1 nm grid
proc epitas::around {x y half_width half_height} {
    set box {}
    foreach value [list [expr {$x - $half_width}] [expr {$y - $half_height}] \
            [expr {$x + $half_width}] [expr {$y + $half_height}]] {
        lappend box [format %.3f $value]
    }
    return $box
}

# Centres of columns by rows at the given pitch around (x, y)
proc epitas::grid {x y columns rows pitch} {
    set centres {}
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            lappend centres [expr {$x + ($column - ($columns - 1) / 2.0) * $pitch}] \
                [expr {$y + ($row - ($rows - 1) / 2.0) * $pitch}]
        }
    }
    return $centres
}

# Lead from a plate of a cap_cmim to its metal3 track at (x, y), running to
# the plate's centre height (to). The lead is width wide, and height is the
# track's width, which the pads on the track fill. A top plate's lead is
# TopMetal1 down to top_columns by top_rows TopVia1 on a Metal5 pad; a bottom
# plate's is a Metal5 tab. Arrays of via4 and via3 under it reach the track.
# The cuts must fit inside the lead, or the lead is refused.
proc epitas::plate_lead {plate x y to width height top_columns top_rows columns rows} {
    set away [expr {$to > $y ? -1 : 1}]
    set half [expr {$width / 2.0}]
    set pad [expr {$height / 2.0}]
    set span [expr {0.19 + ($columns - 1) * 0.41 + 0.1}]
    set depth [expr {0.19 + ($rows - 1) * 0.41 + 0.1}]
    if {$span > $width + 0.0005 || $depth > $height + 0.0005} {
        epitas::fail "$plate plate lead: $columns by $rows cuts do not fit in\
            $width by $height um"
    }
    switch -- $plate {
        top {
            # TopVia1 0.42 um wide and apart, TopMetal1 0.42 um and Metal5 0.1 um past it
            set cut_width [expr {0.42 + ($top_columns - 1) * 0.84}]
            set cut_height [expr {0.42 + ($top_rows - 1) * 0.84}]
            if {$top_columns < 1 || $top_rows < 1 || $cut_width + 0.84 > $width + 0.0005
                    || $cut_height + 0.2 > $height + 0.0005} {
                epitas::fail "top plate lead: $top_columns by $top_rows TopVia1 do not fit in\
                    $width by $height um"
            }
            set end [expr {$y + $away * ($cut_height / 2.0 + 0.42)}]
            epitas::rect m6 [expr {$x - $half}] [expr {min($to, $end)}] \
                [expr {$x + $half}] [expr {max($to, $end)}]
            epitas::rect m5 {*}[epitas::around $x $y $half $pad]
            foreach {cx cy} [epitas::grid $x $y $top_columns $top_rows 0.84] {
                epitas::rect via5 {*}[epitas::around $cx $cy 0.31 0.31]
            }
        }
        bottom {
            if {$top_columns != 0 || $top_rows != 0} {
                epitas::fail "bottom plate lead: a Metal5 tab takes no TopVia1"
            }
            set end [expr {$y + $away * $pad}]
            epitas::rect m5 [expr {$x - $half}] [expr {min($to, $end)}] \
                [expr {$x + $half}] [expr {max($to, $end)}]
        }
        default {epitas::fail "plate $plate is not top or bottom"}
    }
    epitas::rect m4 {*}[epitas::around $x $y $half $pad]
    epitas::via_array via4 $x $y $columns $rows
    epitas::via_array via3 $x $y $columns $rows
}

# Gate contact of a kit device: a metal1 landing on the gate contact
# (centre x, y) that reaches away from the diffusion, and a via1 in it, so
# that metal2 can leave downwards (bottom contact) or upwards (top contact).
proc epitas::gate_via {x y {direction down}} {
    if {$direction eq "down"} {
        set top [expr {$y + 0.08}]
        epitas::rect m1 [expr {$x - 0.13}] [expr {$top - 0.3}] [expr {$x + 0.13}] $top
        epitas::rect via1 [expr {$x - 0.1}] [expr {$top - 0.25}] [expr {$x + 0.1}] [expr {$top - 0.05}]
    } elseif {$direction eq "up"} {
        set bottom [expr {$y - 0.08}]
        epitas::rect m1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$bottom + 0.3}]
        epitas::rect via1 [expr {$x - 0.1}] [expr {$bottom + 0.05}] [expr {$x + 0.1}] [expr {$bottom + 0.25}]
    } else {
        epitas::fail "gate via direction $direction is not up or down"
    }
}

# Wires
#
# A straight wire of the given width between two points on one axis.
proc epitas::wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        epitas::rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2)}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2)}]
    } elseif {$y1 == $y2} {
        epitas::rect $layer [expr {min($x1, $x2)}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2)}] [expr {$y1 + $half}]
    } else {
        epitas::fail "wire $x1 $y1 $x2 $y2 is not straight"
    }
}

# Rings
#
# A closed tap ring whose outer edge is the box (x1, y1, x2, y2), with
# diffusion and metal1 of the given width. Kind p draws p+ substrate taps
# and kind n draws n+ taps for an n-well. Contacts run along the middle of
# each side and stop short of the corners, where the contact arrays of two
# sides would otherwise meet at an uneven pitch.
proc epitas::ring {kind x1 y1 x2 y2 width} {
    switch -- $kind {
        p {set diffusion hvpsd; set contact hvpsc}
        n {set diffusion hvnsd; set contact hvnsc}
        default {epitas::fail "ring kind $kind is not p or n"}
    }
    set ix1 [expr {$x1 + $width}]
    set iy1 [expr {$y1 + $width}]
    set ix2 [expr {$x2 - $width}]
    set iy2 [expr {$y2 - $width}]
    foreach side [list \
            [list $x1 $y1 $x2 $iy1] [list $x1 $iy2 $x2 $y2] \
            [list $x1 $y1 $ix1 $y2] [list $ix2 $y1 $x2 $y2]] {
        epitas::rect $diffusion {*}$side
        epitas::rect m1 {*}$side
    }

    set half [expr {$width / 2.0}]
    set corner [expr {$width + 0.4}]
    set cut 0.08
    set xa [expr {$x1 + $half}]
    set xb [expr {$x2 - $half}]
    set ya [expr {$y1 + $half}]
    set yb [expr {$y2 - $half}]
    foreach y [list $ya $yb] {
        epitas::rect $contact [expr {$x1 + $corner}] [expr {$y - $cut}] \
            [expr {$x2 - $corner}] [expr {$y + $cut}]
    }
    foreach x [list $xa $xb] {
        epitas::rect $contact [expr {$x - $cut}] [expr {$y1 + $corner}] \
            [expr {$x + $cut}] [expr {$y2 - $corner}]
    }
}

# A horizontal tap strip across a ring, outer box (x1, y1, x2, y2), joined
# to the ring's left and right sides in diffusion and metal1. Its contacts
# stop short of the ring as the ring's own do.
proc epitas::tap_strip {kind x1 y1 x2 y2 ring_width} {
    switch -- $kind {
        p {set diffusion hvpsd; set contact hvpsc}
        n {set diffusion hvnsd; set contact hvnsc}
        default {epitas::fail "tap strip kind $kind is not p or n"}
    }
    epitas::rect $diffusion $x1 $y1 $x2 $y2
    epitas::rect m1 $x1 $y1 $x2 $y2
    set middle [expr {($y1 + $y2) / 2.0}]
    set corner [expr {$ring_width + 0.4}]
    epitas::rect $contact [expr {$x1 + $corner}] [expr {$middle - 0.08}] \
        [expr {$x2 - $corner}] [expr {$middle + 0.08}]
}

proc epitas::nwell {x1 y1 x2 y2} {
    epitas::rect nwell $x1 $y1 $x2 $y2
}

# Port label
#
# Labels a metal rectangle in the top cell and makes it port number index.
proc epitas::port_label {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $index
    select clear
}
