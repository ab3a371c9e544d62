# culmen_bq2 and its OTA drawn from the kit's device generators (make layout)

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
snap internal
box 0 0 1um 1um
set UNIT [expr {double([lindex [box values] 2])}]

# ---------------------------------------------------------------------------------------
# netlists

proc read_subckt {file name} {
    set fh [open $file]
    set lines {}
    foreach line [split [read $fh] "\n"] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $fh
    set inside 0
    set elements {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match "\\**" [lindex $words 0]]} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} { set inside 1; continue }
        if {!$inside} continue
        if {$first eq ".ends"} break
        if {![string match "x*" $first]} continue
        set nets {}
        set model ""
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[string first "=" $word] > 0} {
                lassign [split $word "="] key value
                dict set params $key $value
            } elseif {$model eq "" && ([string match "sky130_*" $word] || [string match "culmen_*" $word])} {
                set model $word
            } elseif {$model eq ""} {
                lappend nets $word
            }
        }
        dict set elements [string range [lindex $words 0] 1 end] \
            [dict create nets $nets model $model params $params]
    }
    return $elements
}

# value of a parameter, with {expressions} of the subcircuit's own parameters
proc param_value {text vars} {
    set text [string trim $text "{}'"]
    dict for {key value} $vars {
        set text [regsub -all "\\m$key\\M" $text $value]
    }
    return [expr "double($text)"]
}

set ota [read_subckt [file join $root cells culmen_ota.spice] culmen_ota]
set bank [read_subckt [file join $root cells culmen_trimbank.spice] culmen_trimbank]
set bq2 [read_subckt [file join $root cells culmen_bq2.spice] culmen_bq2]

# ---------------------------------------------------------------------------------------
# painting, in um on the 5 nm grid

proc g {value} { return [expr {round($value * 200.0) / 200.0}] }
# a device width: the generators centre a device, so they draw it on the 10 nm grid
proc gw {value} { return [expr {round($value * 100.0) / 100.0}] }

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum [g $x0]] [format %.3fum [g $y0]] [format %.3fum [g $x1]] [format %.3fum [g $y1]]
    paint $layer
}

# via1 0.32 square: 0.085 of metal 1 and 2 round the cut
proc via1 {x y} { rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }
proc via2 {x y} { rect via2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}] }
proc via3 {x y} { rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }

proc instance_box {name} {
    global UNIT
    select cell $name
    set values [box values]
    select clear
    set result {}
    foreach value $values { lappend result [expr {$value / $UNIT}] }
    return $result
}

# ---------------------------------------------------------------------------------------
# elements of a row: each returns its size and its terminals {net side x y}, from the
# lower-left corner (x, y) of its place

set instance_count 0
proc new_name {prefix} {
    global instance_count
    incr instance_count
    return "${prefix}_$instance_count"
}

# a generated device with its lower-left corner at (x, y): its box, and the centre and
# size of its place
proc generate {prefix model x y args} {
    set name [new_name $prefix]
    box [format %.3fum [g $x]] [format %.3fum [g $y]] [format %.3fum [g $x]] [format %.3fum [g $y]]
    magic::gencell sky130::$model $name {*}$args
    lassign [instance_box $name] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    return [list $x0 $y0 $x1 $y1 $cx $cy [expr {2.0 * ($cx - $x)}] [expr {2.0 * ($cy - $y)}]]
}

# MOS of one finger, gate contacts at both ends: source and drain strips at +-(L/2 + 0.145),
# the lower gate pad 0.16 um (NMOS) or 0.205 um (PMOS) below the diffusion. Turned over
# ("mos_turned"), its source and drain leave downward and its gate from the upper pad.
proc mos {model w l source gate drain tap x y {turned 0}} {
    set extra {}
    if {$tap ne ""} { set extra {viagl 100} }
    set w [gw $w]
    lassign [generate m $model $x $y w $w l [g $l] nf 1 {*}$extra] - - - - cx cy width height
    set strip [expr {[g $l] / 2.0 + 0.145}]
    set top [expr {$cy + $w / 2.0}]
    set pad [expr {[string match "*pfet*" $model] ? 0.205 : 0.16}]
    set bottom [expr {$cy - $w / 2.0 - $pad}]
    # under L = 0.5 the unused gate pad's metal 1 (L - 0.04 by 0.23) is short of met1.6's
    # 0.083 um2, so it is drawn 0.3 high, toward the guard ring (local interconnect only)
    if {[g $l] < 0.5} {
        set py [expr {$turned ? $bottom - 0.3 : $top + $pad}]
        rect metal1 [expr {$cx - 0.155}] $py [expr {$cx + 0.155}] [expr {$py + 0.3}]
    }
    # source and drain vias at the diffusion's end; under L = 0.21 their columns would stand
    # closer than 0.5, where one's via2 (0.37) keeps 0.14 from the other's metal 2, so each
    # moves outward on a metal-1 jog, no nearer than needed to a tapped guard ring's metal
    set sy [expr {$turned ? $cy - $w / 2.0 + 0.16 : $top - 0.16}]
    set reach $strip
    if {$strip < 0.25} {
        set reach 0.25
        rect metal1 [expr {$cx - $reach}] [expr {$sy - 0.16}] [expr {$cx - $strip}] [expr {$sy + 0.16}]
        rect metal1 [expr {$cx + $strip}] [expr {$sy - 0.16}] [expr {$cx + $reach}] [expr {$sy + 0.16}]
    }
    set sd [expr {$turned ? "down" : "up"}]
    set terminals [list [list $source $sd [expr {$cx - $reach}] $sy] [list $drain $sd [expr {$cx + $reach}] $sy]]
    if {$turned} {
        lappend terminals [list $gate up $cx [expr {$top + $pad + 0.16}]]
    } else {
        lappend terminals [list $gate down $cx [expr {$bottom - 0.16}]]
    }
    if {$tap ne ""} {
        lappend terminals [list $tap up $x [expr {$cy + $height / 2.0 - 0.2}]]
    }
    return [list $width $height $terminals]
}
proc mos_turned {model w l source gate drain tap x y} {
    return [mos $model $w $l $source $gate $drain $tap $x $y 1]
}

# NMOS T switch: one generated device of two fingers in series (nf 2), so its halves are
# matched and share the midpoint's diffusion. Its ends (source left, drain right) and the
# midpoint leave upward from strips L + 0.29 apart; the two lower gate pads are joined in
# metal 1 and leave downward from between them.
proc tee {model w l source gate drain mid tap x y} {
    set extra {}
    if {$tap ne ""} { set extra {viagl 100} }
    set w [gw $w]
    lassign [generate m $model $x $y w $w l [g $l] nf 2 {*}$extra] - - - - cx cy width height
    set pitch [expr {[g $l] + 0.29}]
    set top [expr {$cy + $w / 2.0}]
    set bottom [expr {$cy - $w / 2.0 - 0.16}]
    set half [expr {$pitch / 2.0 + ([g $l] - 0.04) / 2.0}]
    rect metal1 [expr {$cx - $half}] [expr {$bottom - 0.23}] [expr {$cx + $half}] $bottom
    set terminals [list \
        [list $source up [expr {$cx - $pitch}] [expr {$top - 0.16}]] \
        [list $mid up $cx [expr {$top - 0.16}]] \
        [list $drain up [expr {$cx + $pitch}] [expr {$top - 0.16}]] \
        [list $gate down $cx [expr {$bottom - 0.16}]]]
    if {$tap ne ""} {
        lappend terminals [list $tap up $x [expr {$cy + $height / 2.0 - 0.2}]]
    }
    return [list $width $height $terminals]
}

# high-po resistor, its ends' metal-1 pads from l/2 to l/2 + 2.05
proc res {model l bottom top tap x y} {
    set extra {}
    if {$tap ne ""} { set extra {viagl 100} }
    lassign [generate r $model $x $y l [g $l] {*}$extra] - - - - cx cy width height
    set end [expr {[g $l] / 2.0 + 1.5}]
    set terminals [list [list $top up $cx [expr {$cy + $end}]] [list $bottom down $cx [expr {$cy - $end}]]]
    if {$tap ne ""} {
        lappend terminals [list $tap up $x [expr {$cy + $height / 2.0 - 0.2}]]
    }
    return [list $width $height $terminals]
}

# MIM square of side w with its lower-left corner at (x, y): metal 3 (the bottom plate)
# spans w + 1.86 by w + 0.4 from there, the capm w by w from (x + 0.2, y + 0.2). The top
# plate leaves by a metal-4 tab to a metal-3 island 1.25 um below the plate in column
# "lane", the bottom plate by a metal-3 tab. Other metal 3 keeps 1.2 um from a capm grown
# by 0.14 (capm.2b_a). Metal 4 and its vias cover only a strip 2% of w wide (at least
# 0.32 um) at the plate's left edge, because Magic's extraction counts the metal-3 to
# metal-4 overlap under the plate on top of the MIM model.
set COVER +2
proc mim {w top bot lane with_bot x y} {
    global COVER
    lassign [generate c sky130_fd_pr__cap_mim_m3_1 $x $y w [g $w] l [g $w] wmax 0 lmax 0 \
        ccov $COVER] x0 y0 x1 y1
    # the instance box is the metal 3 of the plate
    set px $x0
    set py $y0
    set strip [expr {$px + 0.4 + max(0.6, ([g $w] - 0.4) * abs($COVER) / 100.0) / 2.0}]
    set tx [expr {$px + 2.3 + 0.8 * $lane}]
    rect metal4 [expr {$strip - 0.3}] [expr {$py - 1.75}] [expr {$strip + 0.3}] [expr {$py + 0.8}]
    rect metal4 [expr {$strip - 0.3}] [expr {$py - 1.75}] [expr {$tx + 0.3}] [expr {$py - 1.25}]
    rect metal3 [expr {$tx - 0.3}] [expr {$py - 2.6}] [expr {$tx + 0.3}] [expr {$py - 1.25}]
    via3 $tx [expr {$py - 1.5}]
    set terminals [list [list $top down $tx [expr {$py - 2.3}] metal3]]
    if {$with_bot} {
        set bx [expr {$px + 5.8}]
        rect metal3 [expr {$bx - 0.3}] [expr {$py - 1.3}] [expr {$bx + 0.3}] [expr {$py + 0.1}]
        lappend terminals [list $bot down $bx [expr {$py - 1.0}] metal3]
    }
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}] $terminals]
}

# ---------------------------------------------------------------------------------------
# rows, channels and spines

# A cell is built from rows of elements, placed left to right "gap" apart ("lift" raises a
# MIM row so its tabs clear the channel below, "above" keeps the channel above 1.2 um from
# its capm). Every terminal leaves its element as a straight metal-2 column, up for
# drains, sources, resistor tops and taps, down for gates, resistor bottoms and MIM
# plates, and ends on a metal-3 track of its net in the channel between two rows. Tracks
# on the same side of a channel share a height where their spans keep 1 um apart. A net
# with tracks in several channels, or a port, also has a metal-4 spine, most at the cell's
# left edge; a port's tracks run on to the edge, where the level above meets them. A row can
# also be one placed cell ("macro"), whose ports are met by stubs from the spines; "flip"
# turns it upside down.

# a row's elements from (x, y): their terminals, the row's height and its right end
proc place_row {row x_start y} {
    set gap [dict get $row gap]
    set lift [dict get $row lift]
    set above [dict get $row above]
    set x $x_start
    set height 0.0
    set terminals {}
    # runs of PMOS: {x0 x1 height} each
    set wells {}
    set in_well 0
    foreach element [dict get $row elements] {
        lassign [{*}[lindex $element 1] $x [expr {$y + $lift}]] width h element_terminals
        lappend terminals {*}$element_terminals
        if {[string match "*pfet*" [lindex $element 1 1]]} {
            if {!$in_well} { lappend wells [list $x $x 0.0] }
            lassign [lindex $wells end] w0 - wh
            lset wells end [list $w0 [expr {$x + $width}] [expr {max($wh, $h + $lift + $above)}]]
            set in_well 1
        } else {
            set in_well 0
        }
        set x [expr {$x + $width + $gap}]
        set height [expr {max($height, $h + $lift + $above)}]
    }
    # one nwell under each run of PMOS, so the run's one tapped guard ring biases every device
    foreach well $wells {
        lassign $well w0 w1 wh
        rect nwell [expr {$w0 - 0.6}] [expr {$y - 0.6}] [expr {$w1 + 0.6}] [expr {$y + $wh + 0.6}]
    }
    return [list $terminals $height $x]
}

proc build {cell rows ports {quiet {}}} {
    set n [llength $rows]

    # each row drawn once in a scratch cell, apart from the others: the x of its columns, up
    # and down by net
    load build_probe
    set row_up {}
    set row_down {}
    set probe_y 0.0
    set widths {}
    set net_x [dict create]
    foreach row $rows {
        set probe_y [expr {$probe_y + 500.0}]
        set up [dict create]
        set down [dict create]
        if {[dict exists $row macro]} {
            lassign [dict get [lindex [dict get $row macro] 3] bbox] lx0 ly0 lx1 ly1
            lappend widths [expr {$lx1 - $lx0}]
        } else {
            lassign [place_row $row 0.0 $probe_y] terminals height x
            lappend widths [expr {$x - [dict get $row gap]}]
            foreach terminal $terminals {
                lassign $terminal net side x
                if {$side eq "up"} { dict lappend up $net $x } else { dict lappend down $net $x }
                dict lappend net_x $net $x
            }
        }
        lappend row_up $up
        lappend row_down $down
    }
    load $cell
    cellname delete build_probe

    # channel k lies below row k: its lower tracks take row k-1's up columns, its upper
    # tracks row k's down columns. A net on both sides has one track between them, unless
    # its up columns would come near its own down columns or those of such a track below it.
    set channels {}
    for {set k 0} {$k <= $n} {incr k} {
        set lower [expr {$k > 0 ? [lindex $row_up [expr {$k - 1}]] : {}}]
        set upper [expr {$k < $n ? [lindex $row_down $k] : {}}]
        set shared {}
        dict for {net xs} $lower {
            if {![dict exists $upper $net]} continue
            set clear 1
            foreach a $xs {
                foreach b [dict get $upper $net] { if {abs($a - $b) > 0.01 && abs($a - $b) < 0.8} { set clear 0 } }
                foreach other $shared {
                    foreach b [dict get $upper $other] { if {abs($a - $b) < 0.8} { set clear 0 } }
                }
            }
            if {$clear} { lappend shared $net }
        }
        lappend channels [list $lower $shared $upper]
    }

    # each net's reach: channel k counts as 2k, a placed cell in row k as 2k + 1
    set track_count [dict create]
    set reach [dict create]
    set k 0
    foreach channel $channels {
        lassign $channel lower shared upper
        foreach net [lsort -unique [concat [dict keys $lower] [dict keys $upper]]] {
            dict incr track_count $net [expr {$net in $shared ? 1 : [dict exists $lower $net] + [dict exists $upper $net]}]
            dict lappend reach $net [expr {2 * $k}]
        }
        incr k
    }
    set k 0
    foreach row $rows {
        if {[dict exists $row macro]} {
            dict for {port net} [lindex [dict get $row macro] 2] {
                dict incr track_count $net
                dict lappend reach $net [expr {2 * $k + 1}]
            }
        }
        incr k
    }
    set spines {}
    dict for {net count} $track_count {
        if {$count > 1 || $net in $ports} {
            set ks [dict get $reach $net]
            lappend spines [list $net [tcl::mathfunc::min {*}$ks] [tcl::mathfunc::max {*}$ks]]
        }
    }

    # A net whose columns lie mostly in the right half of the rows it passes, none of them
    # the widest, and is neither a port nor quiet, has its spine just right of those rows,
    # so tracks from both sides can share a height.
    set width [tcl::mathfunc::max {*}$widths]
    set right_side {}
    set right_x 0.0
    foreach spine $spines {
        lassign $spine net lo hi
        if {$net in $ports || $net in $quiet} continue
        set passed 0.0
        for {set k [expr {$lo / 2}]} {2 * $k + 1 <= $hi} {incr k} {
            set passed [expr {max($passed, [lindex $widths $k])}]
        }
        # its tracks run from its leftmost column rightward, so the spine may not stand left
        # of that column (a net whose two tracks lie in one channel passes no row)
        set xs [dict get $net_x $net]
        set passed [expr {max($passed, [tcl::mathfunc::min {*}$xs])}]
        if {$passed < $width - 1.0 && [tcl::mathop::+ {*}$xs] > $passed / 2.0 * [llength $xs]} {
            lappend right_side $net
            set right_x [expr {max($right_x, $passed)}]
        }
    }

    # spines whose reaches do not meet share a column; virtual grounds ("quiet") take the
    # columns nearest the rows, 2 um clear of any other, and share one only with a virtual
    # ground a whole row or channel apart
    set spine_x [dict create]
    set ends {}
    foreach spine [lsort -integer -index 1 $spines] {
        lassign $spine net lo hi
        if {$net in $quiet || $net in $right_side} continue
        set column 0
        while {$column < [llength $ends] && [lindex $ends $column] >= $lo} { incr column }
        if {$column == [llength $ends]} { lappend ends $hi } else { lset ends $column $hi }
        dict set spine_x $net [expr {1.0 + 0.7 * $column}]
    }
    set x [expr {1.0 + 0.7 * [llength $ends]}]
    set ends {}
    foreach spine [lsort -integer -index 1 $spines] {
        lassign $spine net lo hi
        if {$net ni $quiet} continue
        set column 0
        while {$column < [llength $ends] && [lindex $ends $column] >= $lo - 1} { incr column }
        if {$column == [llength $ends]} { lappend ends $hi } else { lset ends $column $hi }
        dict set spine_x $net [expr {$x + 1.6 + 2.4 * $column}]
    }
    set x [expr {$x + 2.4 * [llength $ends]}]
    set x_start [expr {$x + 1.6}]
    set ends {}
    foreach spine [lsort -integer -index 1 $spines] {
        lassign $spine net lo hi
        if {$net ni $right_side} continue
        set column 0
        while {$column < [llength $ends] && [lindex $ends $column] >= $lo} { incr column }
        if {$column == [llength $ends]} { lappend ends $hi } else { lset ends $column $hi }
        dict set spine_x $net [expr {$x_start + $right_x + 1.0 + 0.7 * $column}]
    }
    set spines [dict keys $spine_x]

    # track heights in each channel: lower side, shared tracks, upper side
    set layouts {}
    foreach channel $channels {
        lassign $channel lower shared upper
        set offsets [dict create]
        set y 0.4
        foreach side {up both down} group [list $lower $shared $upper] {
            set spans {}
            foreach net [expr {$side eq "both" ? $group : [dict keys $group]}] {
                if {$side ne "both" && $net in $shared} continue
                set xs [expr {$side eq "both" ? [concat [dict get $lower $net] [dict get $upper $net]] \
                    : [dict get $group $net]}]
                set left [tcl::mathfunc::min {*}$xs]
                set right [tcl::mathfunc::max {*}$xs]
                if {$net in $right_side} {
                    set right 1e9
                } elseif {[dict exists $spine_x $net] || $net in $ports} {
                    set left -1e9
                }
                lappend spans [list $net $left $right]
            }
            if {$side ne "both"} { set spans [lsort -real -index 1 $spans] }
            set ends {}
            foreach span $spans {
                lassign $span net left right
                set slot 0
                while {$side ne "both" && $slot < [llength $ends] && [lindex $ends $slot] + 1.0 > $left} { incr slot }
                if {$side eq "both"} { set slot [llength $ends] }
                if {$slot == [llength $ends]} { lappend ends $right } else { lset ends $slot $right }
                foreach key [expr {$side eq "both" ? {up down} : $side}] {
                    dict set offsets "$key $net" [expr {$y + 0.2 + 0.7 * $slot}]
                }
            }
            set y [expr {$y + 0.7 * [llength $ends]}]
        }
        lappend layouts [list $offsets [expr {$y + 0.4}]]
    }

    set tracks [dict create]
    set columns {}
    set track_span [dict create]

    # place rows and channels bottom up
    set y 0.0
    set x_end $x_start
    set pending_up {}
    for {set k 0} {$k <= $n} {incr k} {
        lassign [lindex $layouts $k] offsets height
        set channel_y $y
        dict for {key offset} $offsets { dict set tracks "[lindex $key 1] [expr {$y + $offset}]" 1 }
        # the previous row's up columns end here
        foreach terminal $pending_up {
            lassign $terminal net side x ty layer
            lappend columns [list $net $x $ty [expr {$y + [dict get $offsets "up $net"]}] $layer]
        }
        set y [expr {$y + $height}]
        if {$k == $n} break
        set row [lindex $rows $k]
        set pending_up {}
        if {[dict exists $row macro]} {
            lassign [dict get $row macro] macro_cell name portmap info flip
            box [format %.3fum [g $x_start]] [format %.3fum [g $y]] [format %.3fum [g $x_start]] [format %.3fum [g $y]]
            getcell $macro_cell
            identify $name
            if {$flip} { upsidedown }
            lassign [instance_box $name] x0 y0 x1 y1
            select cell $name
            move [format %.3fum [g [expr {$x_start - $x0}]]] [format %.3fum [g [expr {$y - $y0}]]]
            select clear
            lassign [instance_box $name] x0 y0 x1 y1
            lassign [dict get $info bbox] lx0 ly0 lx1 ly1
            dict for {port net} $portmap {
                set py [dict get $info port_y $port]
                set ty [expr {$flip ? $y0 + $ly1 - $py : $y0 + $py - $ly0}]
                dict set tracks "$net $ty" 1
                dict lappend track_span "$net $ty" [expr {$x0 - $lx0 + 0.3}]
            }
            set x_end [expr {max($x_end, $x1)}]
            set y $y1
            continue
        }
        lassign [place_row $row $x_start $y] terminals row_height x
        foreach terminal $terminals {
            lassign $terminal net side tx ty layer
            if {$side eq "up"} {
                lappend pending_up $terminal
            } else {
                lappend columns [list $net $tx $ty [expr {$channel_y + [dict get $offsets "down $net"]}] $layer]
            }
        }
        set x_end [expr {max($x_end, $x)}]
        set y [expr {$y + $row_height}]
    }
    set tracks [dict keys $tracks]

    # metal-2 columns, from a via on the terminal (metal 1, or metal 3 for a MIM) to the track
    foreach column $columns {
        lassign $column net x y0 y1 layer
        rect metal2 [expr {$x - 0.16}] [expr {min($y0, $y1) - 0.16}] [expr {$x + 0.16}] [expr {max($y0, $y1) + 0.16}]
        if {$layer eq "metal3"} { via2 $x $y0 } else { via1 $x $y0 }
        via2 $x $y1
        dict lappend track_span "$net $y1" $x
    }

    # metal-3 tracks, from the spine (or the cell's edge for a port) to the farthest column
    set port_y [dict create]
    foreach track $tracks {
        lassign $track net ty
        set xs [dict get $track_span "$net $ty"]
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        if {$net in $right_side} {
            set sx [dict get $spine_x $net]
            set left [expr {min($left, $sx)}]
            set right [expr {max($right, $sx)}]
            via3 $sx $ty
        } elseif {[dict exists $spine_x $net]} {
            set left [dict get $spine_x $net]
            via3 $left $ty
        }
        if {$net in $ports} {
            set left 0.2
            if {![dict exists $port_y $net]} { dict set port_y $net $ty }
        }
        rect metal3 [expr {$left - 0.2}] [expr {$ty - 0.2}] [expr {$right + 0.2}] [expr {$ty + 0.2}]
    }

    # metal-4 spines
    foreach net $spines {
        set ys {}
        foreach track $tracks { if {[lindex $track 0] eq $net} { lappend ys [lindex $track 1] } }
        set sx [dict get $spine_x $net]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y1 [expr {max([tcl::mathfunc::max {*}$ys] + 0.2, $y0 + 0.8)}]
        rect metal4 [expr {$sx - 0.2}] $y0 [expr {$sx + 0.2}] $y1
        if {$net in $quiet} { puts [format "%s: spine of %s %.1f um" $cell $net [expr {$y1 - $y0}]] }
    }
    # port labels on the spines
    set index 0
    foreach net $ports {
        set sx [dict get $spine_x $net]
        set ty [dict get $port_y $net]
        box [format %.3fum [g [expr {$sx - 0.2}]]] [format %.3fum [g [expr {$ty - 0.2}]]] \
            [format %.3fum [g [expr {$sx + 0.2}]]] [format %.3fum [g [expr {$ty + 0.2}]]]
        label $net c metal4
        port make [incr index]
    }

    set ys {}
    foreach track $tracks { lappend ys [lindex $track 1] }
    return [dict create port_y $port_y spine_x $spine_x y_top [expr {$y + 1.0}] \
        y_ports [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]]
}

# ---------------------------------------------------------------------------------------
# row elements: {{net side ...} {call without the place}}

proc supply_of {model} { return [expr {[string match "*pfet*" $model] ? "vdd" : "vss"}] }

proc e_mos {model w l source gate drain {tap ""}} {
    set nets [list $source up $drain up $gate down]
    if {$tap ne ""} { lappend nets $tap up }
    return [list $nets [list mos $model $w $l $source $gate $drain $tap]]
}

proc e_mos_turned {model w l source gate drain {tap ""}} {
    set nets [list $source down $drain down $gate up]
    if {$tap ne ""} { lappend nets $tap up }
    return [list $nets [list mos_turned $model $w $l $source $gate $drain $tap]]
}

proc e_tee {model w l source gate drain mid {tap ""}} {
    set nets [list $source up $mid up $drain up $gate down]
    if {$tap ne ""} { lappend nets $tap up }
    return [list $nets [list tee $model $w $l $source $gate $drain $mid $tap]]
}

proc e_res {model l bottom top {tap ""}} {
    set nets [list $bottom down $top up]
    if {$tap ne ""} { lappend nets $tap up }
    return [list $nets [list res $model $l $bottom $top $tap]]
}

# an empty place w wide, to keep a run of PMOS and its nwell clear of NMOS beside it
proc space {w x y} { return [list $w 0.0 {}] }
proc e_space {w} { return [list {} [list space $w]] }

proc e_mim {w top bot} {
    return [list [list $top down $bot down] [list mim $w $top $bot 0 1]]
}

# a bank's unit MIMs, "levels" high, filled column by column from the most significant bit.
# Every unit's top plate (its switch node) leaves in its own column, one lane per level;
# the bottom plates are the bank's shared node, joined in metal 3 up each column and
# brought down once per column. The 3.8 um between units holds a top plate's island.
proc mim_grid {w shared units levels x y} {
    set gap 3.8
    set pitch_x [expr {[g $w] + 1.86 + 1.4}]
    set pitch_y [expr {[g $w] + 0.4 + $gap}]
    set terminals {}
    set i 0
    foreach top $units {
        set column [expr {$i / $levels}]
        set level [expr {$i % $levels}]
        set ux [expr {$x + $column * $pitch_x}]
        set uy [expr {$y + $level * $pitch_y}]
        lassign [mim $w $top $shared $level [expr {$level == 0}] $ux $uy] width height unit_terminals
        lappend terminals {*}$unit_terminals
        if {$level > 0} {
            rect metal3 [expr {$ux + [g $w] + 1.0}] [expr {$uy - $gap}] [expr {$ux + [g $w] + 1.86}] $uy
        }
        incr i
    }
    set columns [expr {($i + $levels - 1) / $levels}]
    return [list [expr {$columns * $pitch_x - 1.4}] [expr {$levels * $pitch_y - $gap}] $terminals]
}

proc e_grid {w shared units levels} {
    set nets [list $shared down]
    foreach unit $units { lappend nets $unit down }
    return [list $nets [list mim_grid $w $shared $units $levels]]
}

# a trim bank's devices and unit MIMs, from the culmen_trimbank cell: nets of the
# instance's internal nodes are prefixed with its name. Each bit k has a T switch of two
# natives on its gate t_k (from its unit to a midpoint, and from there to bot), a native
# that holds the midpoint at vcm on the bit's complement, the inverter that makes it, and
# the PMOS that parks the unit on top while the bit is off. They are told apart by their
# type and nets; each kind comes as a dict from the bit's gate to a row item.
proc bank_parts {instance} {
    global bank
    set map [dict create]
    foreach port {top bot vdd vss vcm t3 t2 t1 t0} net [dict get $instance nets] { dict set map $port $net }
    set prefix [dict get $instance name]
    set params [dict get $instance params]
    set vars [dict create wu [dict get $params wu] lu [dict get $params lu]]
    foreach kind {halves holds tee hold invn invp park} { set $kind [dict create] }
    set units {}
    dict for {name element} $bank {
        set nets {}
        foreach net [dict get $element nets] {
            lappend nets [expr {[dict exists $map $net] ? [dict get $map $net] : "${prefix}_$net"}]
        }
        set model [dict get $element model]
        if {[string match "*cap_mim*" $model]} {
            lappend units [lindex $nets 0]
            continue
        }
        set p [dict get $element params]
        lassign [dict get $element nets] drain gate source
        set bit [expr {[regexp {^t[0-9]$} $gate] ? $gate : ""}]
        set size [list [param_value [dict get $p w] $vars] [param_value [dict get $p l] $vars]]
        set m [expr {[dict exists $p m] ? int([param_value [dict get $p m] $vars]) : 1}]
        set item [list $model {*}$size [lindex $nets 2] [lindex $nets 1] [lindex $nets 0]]
        if {$bit ne "" && [string match "*pfet*" $model] && "top" in [list $drain $source]} {
            dict set park $bit [list mos {*}$item]
        } elseif {$bit ne "" && [string match "*nvt*" $model]} {
            dict lappend halves $bit [list $drain $source $item $m]
        } elseif {$bit ne "" && $source in {vdd vss}} {
            dict set inv[expr {$source eq "vdd" ? "p" : "n"}] $bit [list mos_turned {*}$item]
        } elseif {$bit eq "" && [string match "*nvt*" $model] && $source eq "vcm"} {
            dict set holds $drain [list mos {*}$item]
        } else {
            error "culmen_trimbank: $name is neither a T switch, a midpoint hold, an inverter nor a park device"
        }
    }
    # each T: a half on bot and a half on the unit, of one size, meeting at the midpoint
    dict for {bit pair} $halves {
        set inner [lsearch -all -inline -regexp $pair {^(bot \S+|\S+ bot) }]
        set outer [lsearch -all -inline -not -regexp $pair {^(bot \S+|\S+ bot) }]
        lassign [lindex $inner 0] d s item m
        set mid [expr {$d eq "bot" ? $s : $d}]
        lassign [lindex $outer 0] unit other outer_item outer_m
        if {$unit eq $mid} { set unit $other }
        if {[llength $inner] != 1 || [llength $outer] != 1 || $mid ni [lrange [lindex $outer 0] 0 1] ||
            [lrange $item 0 2] ne [lrange $outer_item 0 2] || $m != $outer_m || ![dict exists $holds $mid]} {
            error "culmen_trimbank: the switch on $bit is not two equal natives in series from its unit to bot, held at its midpoint"
        }
        lassign $item model w l
        dict set tee $bit [list tee $model $w $l "${prefix}_$unit" [dict get $map $bit] [dict get $map bot] "${prefix}_$mid"]
        dict set hold $bit [dict get $holds $mid]
    }
    foreach kind {tee hold invn invp park} {
        set gates [lsort [dict keys [set $kind]]]
        if {$gates ne {t0 t1 t2 t3}} { error "culmen_trimbank: $kind on gates $gates, not one a bit" }
    }
    # most significant bit first
    set units [lsort -decreasing -command unit_order $units]
    return [dict create tee $tee hold $hold invn $invn invp $invp park $park units $units \
        shared [dict get $map top] w [param_value [dict get $params wu] $vars]]
}
proc unit_order {a b} { return [string compare $a $b] }

# named instance of a netlist, with its name
proc named {netlist name} {
    set element [dict get $netlist $name]
    dict set element name $name
    return $element
}

# a row from tokens: a device name takes one unit (its width split evenly over its
# tokens), "d" a dummy sized as its right neighbour ("dl" as its left one, and the last
# as its left); of bank NAME, "NAME:k" one finger of bit k's T switch, "NAME:hk" its
# midpoint hold, "NAME:nk" and "NAME:qk" its inverter's NMOS and PMOS, "NAME:pk" its park
proc device_row {netlist tokens {banks {}}} {
    set counts [dict create]
    foreach token $tokens { dict incr counts $token }
    set elements {}
    set resolved {}
    set segment [dict create]
    set resistor_tops {}
    foreach token $tokens {
        if {$token in {d dl}} { lappend resolved $token; continue }
        if {[string match "*:*" $token]} {
            lassign [split $token ":"] bank_name bit
            regexp {^([a-z]?)(\d+)$} $bit -> letter bit
            set kind [dict get {"" tee h hold n invn q invp p park} $letter]
            if {![dict exists $banks $bank_name $kind t$bit]} { error "bank $bank_name has no $kind on t$bit" }
            lappend resolved [dict get $banks $bank_name $kind t$bit]
            continue
        }
        set element [dict get $netlist $token]
        set model [dict get $element model]
        set p [dict get $element params]
        set n [dict get $counts $token]
        if {[string match "*res_*" $model]} {
            # series segments: the ends alternate between the channels
            lassign [dict get $element nets] a b
            set k [expr {[dict exists $segment $token] ? [dict get $segment $token] : 0}]
            dict set segment $token [expr {$k + 1}]
            set lo [expr {$k == 0 ? $a : "${token}_s$k"}]
            set hi [expr {$k == $n - 1 ? $b : "${token}_s[expr {$k + 1}]"}]
            if {$k % 2} { lassign [list $hi $lo] lo hi }
            # the solver's segments in series turn over in turn, so their joints stay in one channel
            if {$n == 1 && $lo in $resistor_tops} { lassign [list $hi $lo] lo hi }
            lappend resistor_tops $hi
            lappend resolved [list res $model [expr {[dict get $p l] / double($n)}] $lo $hi]
        } else {
            lassign [dict get $element nets] drain gate source body
            lappend resolved [list mos $model [expr {[dict get $p w] / double($n)}] [dict get $p l] $source $gate $drain]
        }
    }
    set last [expr {[llength $resolved] - 1}]
    set i 0
    foreach item $resolved {
        set tap [expr {$i == 0}]
        if {$item in {d dl}} {
            set step [expr {$i == $last || $item eq "dl" ? -1 : 1}]
            set j [expr {$i + $step}]
            while {[lindex $resolved $j] in {d dl}} { incr j $step }
            set item [lindex $resolved $j]
            set supply [supply_of [lindex $item 1]]
            if {[lindex $item 0] eq "res"} {
                set item [lreplace $item 3 4 $supply $supply]
            } else {
                set item [concat [lrange $item 0 3] [lrepeat [expr {[llength $item] - 4}] $supply]]
            }
        }
        set kind [lindex $item 0]
        set args [lrange $item 1 end]
        if {$tap} { lappend args [supply_of [lindex $item 1]] }
        lappend elements [e_$kind {*}$args]
        incr i
    }
    return $elements
}

# devices stand 0.7 um apart: guard rings of unequal height do not overlap, and nwells merge
proc row {elements {gap 0.7} {lift 0.0} {above ""}} {
    if {$above eq ""} { set above $lift }
    return [dict create elements $elements gap $gap lift $lift above $above]
}

proc repeat {count args} {
    set out {}
    for {set i 0} {$i < $count} {incr i} { lappend out {*}$args }
    return $out
}

# ---------------------------------------------------------------------------------------
# culmen_ota

# The park PMOS of a bank stand in their own nwell right of its switches, this far from
# them: the switches' guard rings are 3.3 V diffusion, 0.825 um from a 1.8 V nwell
# (hvi.5), and the nwell reaches 0.6 past the PMOS's own ring, across the 0.7 um gap
set PARK_SPACE 0.75

# a bank's devices in a row, each group most significant bit first: the inverters' NMOS,
# in one nwell the inverters' PMOS and the park PMOS (dummies at the ends), then the T
# switches from the given tokens and the midpoint holds. The inverters come first, so the
# bit lines that reach their gates from above end early and leave room for the midpoints.
proc bank_devices {netlist banks name switches} {
    global PARK_SPACE
    set bits {3 2 1 0}
    return [concat \
        [device_row $netlist [lmap k $bits { string cat $name :n $k }] $banks] \
        [list [e_space $PARK_SPACE]] \
        [device_row $netlist [concat [lmap k $bits { string cat $name :q $k }] \
            d [lmap k $bits { string cat $name :p $k }] d] $banks] \
        [list [e_space $PARK_SPACE]] \
        [device_row $netlist [concat $switches [lmap k $bits { string cat $name :h $k }]] $banks]]
}

# a bank's MIM row: the fixed capacitor beside the bank's units, "levels" high
proc mim_row {netlist banks fixed bank levels} {
    lassign [dict get $netlist $fixed nets] top bot
    set parts [dict get $banks $bank]
    return [row [list [e_mim [dict get $netlist $fixed params w] $top $bot] \
        [e_grid [dict get $parts w] [dict get $parts shared] [dict get $parts units] $levels]] 1.4 3.0 1.0]
}

load culmen_ota
set ota_banks [dict create \
    TBP [bank_parts [named $ota TBP]] \
    TBN [bank_parts [named $ota TBN]]]
# each Miller bank's devices right below its units
set ota_rows [list \
    [row [device_row $ota {d MBI MBN MBL1 MBL0 MBL2 MLS MTAIL MTAIL MGI MTAIL MBG MTAIL MTAIL MRD MFT d}]] \
    [row [concat [device_row $ota {d M6P M6N MF6 M6N M6P d MC1 MC2 MC2 MC1 MC1 MC2 MC2 MC1 dl}] \
        [device_row $ota [list d {*}[repeat 5 M1 M2 M2 M1] d MF1 MF2 MF2 MF1 d]]]] \
    [row [device_row $ota {d MI1 MI2 MI2 MI1 MPI MI1 MI2 MI2 MI1 d MBP MPN MBLP d}]] \
    [row [concat [device_row $ota [list d {*}[repeat 5 M5P M5N M5N M5P] d]] \
        [device_row $ota {d M3A M3B M4A M4B M4B M4A M3B M3A d MR1 MR2 d MF3 MF5 MF4 d}]]] \
    [row [concat [device_row $ota [list d RZP RZN d {*}[repeat 8 RSP] {*}[repeat 8 RSN] d]] \
        [bank_devices $ota $ota_banks TBP \
            [list d {*}[repeat 8 TBP:3] {*}[repeat 4 TBP:2] {*}[repeat 2 TBP:1] TBP:0 d]]]] \
    [mim_row $ota $ota_banks CCP TBP 3] \
    [row [bank_devices $ota $ota_banks TBN \
        [list d {*}[repeat 8 TBN:3] {*}[repeat 4 TBN:2] {*}[repeat 2 TBN:1] TBN:0 d]]] \
    [mim_row $ota $ota_banks CCN TBN 3]]
set ota_ports {vdd vss inp inn outp outn vcm ibg ib t3 t2 t1 t0}
set ota_info [build culmen_ota $ota_rows $ota_ports {inp inn}]
select top cell
set ota_bbox {}
foreach value [box values] { lappend ota_bbox [expr {$value / $UNIT}] }
dict set ota_info bbox $ota_bbox
dict set ota_info height [expr {[lindex $ota_bbox 3] - [lindex $ota_bbox 1]}]

# ---------------------------------------------------------------------------------------
# culmen_bq2

load culmen_bq2
set bq2_banks [dict create]
foreach name {B1p B1n B2p B2n} { dict set bq2_banks $name [bank_parts [named $bq2 $name]] }

# a bank's switches, most significant bit first, dummies at the ends
proc switch_tokens {name} {
    return [list d {*}[repeat 8 $name:3] {*}[repeat 4 $name:2] {*}[repeat 2 $name:1] $name:0 d]
}

# the solver's resistor segments of the given resistors, each p segment beside its n twin,
# dummies at the ends
proc resistor_tokens {netlist bases} {
    set tokens d
    dict for {name element} $netlist {
        if {[string match "*res_high_po*" [dict get $element model]] &&
            [regexp {^(r\w+)p_(\d+)$} $name -> base k] && $base in $bases} {
            lappend tokens $name ${base}n_$k
        }
    }
    return [lappend tokens d]
}

proc ota_row {name flip} {
    global bq2 ota_ports ota_info
    set portmap [dict create]
    foreach port $ota_ports net [dict get $bq2 $name nets] { dict set portmap $port $net }
    return [dict create macro [list culmen_ota X$name $portmap $ota_info $flip]]
}

# Each integrator's amplifier sits next to its own switches and capacitors, and each bank's
# switches right below its units, so a virtual ground reaches only its amplifier's inputs,
# one or two rows of switches and resistor ends, and its fixed MIM. X1 is turned upside
# down to bring its inputs near its top.
set bq2_rows [list \
    [ota_row 1 1] \
    [row [concat [device_row $bq2 [resistor_tokens $bq2 {rin rq r12}]] \
        [bank_devices $bq2 $bq2_banks B1p [switch_tokens B1p]]]] \
    [mim_row $bq2 $bq2_banks C1p B1p 4] \
    [row [bank_devices $bq2 $bq2_banks B1n [switch_tokens B1n]]] \
    [mim_row $bq2 $bq2_banks C1n B1n 4] \
    [row [concat [device_row $bq2 [resistor_tokens $bq2 {r21}]] \
        [bank_devices $bq2 $bq2_banks B2n [switch_tokens B2n]]]] \
    [mim_row $bq2 $bq2_banks C2n B2n 4] \
    [row [bank_devices $bq2 $bq2_banks B2p [switch_tokens B2p]]] \
    [mim_row $bq2 $bq2_banks C2p B2p 4] \
    [ota_row 2 0]]
set bq2_ports {vdd vss inp inn outp outn vcm ib1 ib2 ibg1 ibg2 t3 t2 t1 t0}
set bq2_info [build culmen_bq2 $bq2_rows $bq2_ports {ap an bp bn}]

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "culmen_bq2: %.1f x %.1f um" [expr {($x1 - $x0) / $UNIT}] [expr {($y1 - $y0) / $UNIT}]]

cd $out
writeall force
gds write culmen_bq2.gds
quit -noprompt
