# sizes: total width and length in um, fingers
array set size {
    top     {0.15 0.13 1}
    bot     {1.0  0.13 1}
    switch  {1.0  0.13 1}
    source  {3.0  0.5  3}
    reset   {0.3  0.13 1}
    sensep  {0.15 0.5  1}
    sensen  {1.0  0.13 1}
    hitp    {0.6  0.13 1}
    hitn    {0.3  0.13 1}
    write   {0.6  0.13 1}
    setn    {0.5  0.13 1}
    clrn    {0.5  0.13 1}
    keepp   {0.15 0.13 1}
    keepn   {0.15 0.13 1}
    keepbp  {0.15 0.13 1}
    keepbn  {0.15 0.13 1}
    outp    {0.6  0.13 1}
    outn    {0.3  0.13 1}
    enp     {1.2  0.13 1}
    enn     {0.6  0.13 1}
    rcpa    {2.0  0.13 1}
    rcpb    {2.0  0.13 1}
    rcna    {1.0  0.13 1}
    rcnb    {1.0  0.13 1}
    mlp     {4.0  0.13 2}
    mln     {2.5  0.13 1}
    dnpa    {0.6  0.13 1}
    dnpb    {0.6  0.13 1}
    dnna    {0.3  0.13 1}
    dnnb    {0.3  0.13 1}
}

# periphery rows, {size gate left right}, chained where a node is shared
set match_row_rows {
    {p {{source vbp vdds feed} {switch mloff feed ml}}}
    {n {{reset mloff ml vss} {sensen vss vss vss dummy} {sensen ml vss sense} {sensen vss vss vss dummy} {hitn sense vss hit}}}
    {p {{sensep vdd vdd vdd dummy} {sensep ml vdd sense} {sensep vdd vdd vdd dummy} {hitp sense vdd hit}}}
    {n {{write en vss wr} {setn hit wr holdb}}}
    {n {{clrn sense wr hold} {keepbn holdb hold vss} {keepn hold vss holdb}}}
    {p {{keepbp holdb hold vdd} {keepp hold vdd holdb}}}
    {n {{outn holdb vss match}}}
    {p {{outp holdb vdd match}}}
}

# tracks bottom up, shared by nets in rows apart
set match_row_tracks {{ml en} {hit match} {vbp hold} {vdds} {feed holdb} {wr} {sense mloff}}

set ml_delay_rows {
    {n {{enn evalb en vss} {rcna evalb vss race} {rcnb dhit race vss}}}
    {p {{enp evalb en vddn} {mlp race vddn mloff}}}
    {n {{mln race mloff vss} {dnna evalb vss done} {dnnb race done vss}}}
    {p {{rcpa evalb vdd rcm} {rcpb dhit rcm race}}}
    {p {{dnpa evalb vdd dnm} {dnpb race dnm done}}}
}
set ml_delay_tracks {{dhit} {evalb} {en} {race} {mloff} {done} {vddn}}

set bits 16
set bit_pitch 4.0
set track_pitch 0.6

# drawing primitives, um on the 5 nm grid
proc um {value} {
    format %.3fum [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc around {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc pin {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

proc finger {key {dummy ""}} {
    lassign $::size($key) width length count
    if {$dummy ne ""} {
        return [list [expr {$width / $count}] $length 1]
    }
    list [expr {$width / $count}] $length $count
}

proc gate_pad {x y length {metal_width 0.22} {metal_height 0.44} {via 1}} {
    around poly $x $y [expr {max(0.3, $length)}] 0.3
    around pc $x $y 0.16 0.16
    around metal1 $x $y $metal_width $metal_height
    if {$via} {
        around via1 $x $y 0.2 0.2
    }
}

proc ports_of {cell} {
    set file [open netlist/$cell.spice]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    regexp -line "^\\.subckt $cell (.*)$" $text -> ports
    return $ports
}

# compare stack
proc compare_stack {xc} {
    lassign [finger top] w_top l_top
    lassign [finger bot] w_bot l_bot
    if {$w_bot > 1.06 || $w_top > 1.06} {
        error "compare devices wider than 1.06 um do not fit the storage cell's pitch"
    }
    set half_top [expr {$w_top / 2.0}]
    set half_bot [expr {$w_bot / 2.0}]

    set reach [expr {max(0.08, min($half_bot - 0.07, 0.4))}]
    set source 0.56
    rect ndiff [expr {$xc - max($half_bot, $reach + 0.07)}] $source [expr {$xc + max($half_bot, $reach + 0.07)}] [expr {$source + 0.3}]
    rect ndc [expr {$xc - $reach}] [expr {$source + 0.07}] [expr {$xc + $reach}] [expr {$source + 0.23}]
    rect metal1 [expr {$xc - $reach}] 0.2 [expr {$xc + $reach}] [expr {$source + 0.28}]

    set bottom_gate [expr {$source + 0.37}]
    set top_gate [expr {$bottom_gate + $l_bot + 0.3}]
    set drain [expr {$top_gate + $l_top + 0.14}]
    rect ndiff [expr {$xc - $half_bot}] $source [expr {$xc + $half_bot}] [expr {$bottom_gate + $l_bot + 0.23}]
    rect ndiff [expr {$xc - $half_top}] [expr {$top_gate - 0.23}] [expr {$xc + $half_top}] $drain
    rect poly [expr {$xc - 0.9}] $bottom_gate [expr {$xc + $half_bot + 0.18}] [expr {$bottom_gate + $l_bot}]
    rect poly [expr {$xc - $half_top - 0.18}] $top_gate [expr {$xc + 0.9}] [expr {$top_gate + $l_top}]
    gate_pad [expr {$xc - 0.75}] [expr {$bottom_gate + $l_bot / 2.0}] $l_bot 0.3 0.32
    gate_pad [expr {$xc + 0.75}] [expr {$top_gate + $l_top / 2.0}] $l_top 0.3 0.32

    set reach [expr {max(0.08, $half_top - 0.07)}]
    set ml [expr {max($top_gate + $l_top / 2.0 + 0.34, $drain + 0.21)}]
    around ndiff $xc [expr {$drain + 0.15}] [expr {max($w_top, 0.3)}] 0.3
    rect ndc [expr {$xc - $reach}] [expr {$drain + 0.07}] [expr {$xc + $reach}] [expr {$drain + 0.23}]
    rect metal1 [expr {$xc - $reach}] [expr {$drain + 0.02}] [expr {$xc + $reach}] $ml
    return $ml
}

# diffusion islands of a row
proc islands {entries} {
    set result {}
    set nodes {}
    set gates {}
    foreach entry $entries {
        lassign $entry key gate left right dummy
        lassign [finger $key $dummy] width length count
        set chain {}
        for {set i 0} {$i <= $count} {incr i} {
            lappend chain [expr {$i % 2 ? $right : $left}]
        }
        if {[llength $nodes] && [lindex $nodes end] ne [lindex $chain 0] && [lindex $nodes end] eq [lindex $chain end]} {
            set chain [lreverse $chain]
        }
        if {[llength $nodes] && [lindex $nodes end] eq [lindex $chain 0]} {
            lappend nodes {*}[lrange $chain 1 end]
        } else {
            if {[llength $nodes]} {
                lappend result [list $nodes $gates]
            }
            set nodes $chain
            set gates {}
        }
        for {set i 0} {$i < $count} {incr i} {
            lappend gates [list $gate $width $length]
        }
    }
    lappend result [list $nodes $gates]
}

# a node needs no contact when it is its net's only one and lies between two gates
proc contacted {nodes index} {
    if {$index == 0 || $index == [llength $nodes] - 1} {
        return 1
    }
    expr {$::uses([lindex $nodes $index]) > 1}
}

proc band_height {rows} {
    set height 0.3
    foreach island $rows {
        foreach gate [lindex $island 1] {
            set height [expr {max($height, [lindex $gate 1])}]
        }
    }
    return $height
}

# one island, rail nets straight to their rail
proc draw_island {band island x yc rail rail_pad} {
    lassign $island nodes gates
    if {$band eq "n"} {
        lassign {ndiff ndc 1} diffusion contact side
    } else {
        lassign {pdiff pdc -1} diffusion contact side
    }
    set centers {}
    set lefts {}
    set center [expr {$x + 0.15}]
    for {set i 0} {$i < [llength $gates]} {incr i} {
        lappend centers $center
        set left [expr {[contacted $nodes $i] ? $center + 0.35 : $center + 0.15}]
        lappend lefts $left
        set right [expr {$left + [lindex $gates $i 2]}]
        set center [expr {[contacted $nodes [expr {$i + 1}]] ? $right + 0.35 : $right + 0.15}]
    }
    lappend centers $center

    for {set i 0} {$i < [llength $gates]} {incr i} {
        lassign [lindex $gates $i] net width length
        set left [lindex $lefts $i]
        set right [expr {$left + $length}]
        set start [expr {[contacted $nodes $i] ? [lindex $centers $i] : $left - 0.23}]
        set end [expr {[contacted $nodes [expr {$i + 1}]] ? [lindex $centers [expr {$i + 1}]] : $right + 0.23}]
        rect $diffusion $start [expr {$yc - $width / 2.0}] $end [expr {$yc + $width / 2.0}]
        set near [expr {$yc - $side * ($width / 2.0 + 0.18)}]
        set far [expr {$yc + $side * ($width / 2.0 + 0.18)}]
        rect poly $left $near $right $far
        if {$net eq $rail} {
            rect poly $left $near $right $rail_pad
            gate_pad [expr {($left + $right) / 2.0}] $rail_pad $length 0.22 0.44 0
            rect metal1 [expr {($left + $right) / 2.0 - 0.11}] $rail_pad [expr {($left + $right) / 2.0 + 0.11}] [expr {$rail_pad - $side * 0.5}]
        } else {
            lappend ::terminals($net) [list gate $band $left $right [expr {$yc + $side * $width / 2.0}]]
        }
    }

    for {set i 0} {$i < [llength $nodes]} {incr i} {
        if {![contacted $nodes $i]} {
            continue
        }
        set net [lindex $nodes $i]
        set center [lindex $centers $i]
        set widths {}
        foreach j [list [expr {$i - 1}] $i] {
            if {$j >= 0 && $j < [llength $gates]} {
                lappend widths [lindex $gates $j 1]
            }
        }
        set cut [expr {max(0.16, [tcl::mathfunc::min {*}$widths] - 0.14)}]
        around $diffusion $center $yc 0.3 [expr {$cut + 0.14}]
        around $contact $center $yc 0.16 $cut
        set low [expr {$yc - $cut / 2.0}]
        set high [expr {$yc + $cut / 2.0}]
        if {$net eq $rail} {
            set edge [expr {$side > 0 ? $high + 0.05 : $low - 0.05}]
            rect metal1 [expr {$center - 0.08}] $edge [expr {$center + 0.08}] [expr {$rail_pad - $side * 0.5}]
        } else {
            set edge [expr {$side > 0 ? $low - 0.05 : $high + 0.05}]
            lappend ::terminals($net) [list node $band $center $center $edge]
        }
    }
    return [expr {$center + 0.15}]
}

# one net on its metal2 track
proc route {net y} {
    set xs {}
    foreach terminal $::terminals($net) {
        lassign $terminal kind band left right edge
        set x [expr {($left + $right) / 2.0}]
        lappend xs $x
        if {$kind eq "gate"} {
            rect poly $left $edge $right $y
            gate_pad $x $y [expr {$right - $left}]
        } else {
            rect metal1 [expr {$x - 0.08}] $edge [expr {$x + 0.08}] $y
            around metal1 $x $y 0.22 0.3
            around via1 $x $y 0.2 0.2
        }
    }
    # a net with one terminal still needs the metal2 minimum area
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    rect metal2 $left [expr {$y - 0.12}] [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $left + 0.6)}] [expr {$y + 0.12}]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# track plan, one more track for each net left out
proc channel_tracks {islands plan} {
    set found {}
    foreach island $islands {
        lassign $island nodes gates
        foreach gate $gates {
            lappend found [lindex $gate 0]
        }
        for {set i 0} {$i < [llength $nodes]} {incr i} {
            if {[contacted $nodes $i]} {
                lappend found [lindex $nodes $i]
            }
        }
    }
    set found [lsearch -all -inline -not -regexp [lsort -unique $found] {^(vdd|vss)$}]
    set tracks {}
    foreach planned $plan {
        set nets [lmap net $planned {expr {$net in $found ? $net : [continue]}}]
        if {[llength $nets]} {
            lappend tracks $nets
        }
    }
    foreach net $found {
        if {$net ni [concat {*}$tracks]} {
            lappend tracks [list $net]
        }
    }
    return $tracks
}

# periphery between the rails
proc periphery {x rows plan} {
    array unset ::uses
    array unset ::terminals
    set placed {}
    foreach band {n p} {
        set all($band) {}
    }
    foreach row $rows {
        lassign $row band entries
        foreach island [islands $entries] {
            lappend placed [list $band $island]
            lappend all($band) $island
        }
    }
    foreach island [concat $all(n) $all(p)] {
        lassign $island nodes gates
        foreach net $nodes {
            incr ::uses($net)
        }
        foreach gate $gates {
            incr ::uses([lindex $gate 0])
        }
    }
    set channel [channel_tracks [concat $all(n) $all(p)] $plan]

    set n_height [band_height $all(n)]
    set p_height [band_height $all(p)]
    set n_bottom 0.79
    set first [expr {$n_bottom + $n_height + 0.25}]
    set p_bottom [expr {$first + ([llength $channel] - 1) * $::track_pitch + 0.25}]
    set p_top [expr {$p_bottom + $p_height}]
    set rail [expr {$p_top + 0.59}]

    set end $x
    set previous ""
    set wells {}
    foreach item $placed {
        lassign $item band island
        if {$previous ne "" && $band ne $previous} {
            set end [expr {$end + 0.6}]
        }
        set start $end
        if {$band eq "n"} {
            set end [draw_island n $island $start [expr {$n_bottom + $n_height / 2.0}] vss 0.57]
        } else {
            set end [draw_island p $island $start [expr {$p_bottom + $p_height / 2.0}] vdd [expr {$p_top + 0.22}]]
            if {$previous eq "p"} {
                lset wells end 1 $end
            } else {
                lappend wells [list $start $end]
            }
        }
        set end [expr {$end + 0.4}]
        set previous $band
    }
    set end [expr {$end - 0.4}]

    foreach well $wells {
        lassign $well left right
        rect nwell [expr {$left - 0.31}] [expr {$p_bottom - 0.31}] [expr {$right + 0.31}] [expr {$rail + 0.39}]
        rect nsd [expr {$left - 0.07}] [expr {$rail - 0.15}] [expr {$right + 0.07}] [expr {$rail + 0.15}]
        rect nsc $left [expr {$rail - 0.08}] $right [expr {$rail + 0.08}]
    }
    rect metal1 [expr {$x - 0.2}] [expr {$rail - 0.2}] [expr {$end + 0.2}] [expr {$rail + 0.2}]

    set tracks {}
    set y $first
    foreach nets $channel {
        set taken {}
        foreach net $nets {
            lassign [route $net $y] left right
            foreach span $taken {
                if {$left < [lindex $span 1] + 0.9 && $right > [lindex $span 0] - 0.9} {
                    error "$net runs into [lindex $span 2] on their shared track"
                }
            }
            lappend taken [list $left $right $net]
            dict set tracks $net [list $y $left $right]
        }
        set y [expr {$y + $::track_pitch}]
    }
    list $end $rail $tracks
}

proc substrate {x1 x2} {
    rect psd [expr {$x1 + 0.05}] 0.05 [expr {$x2 - 0.05}] 0.35
    rect psc [expr {$x1 + 0.12}] 0.12 [expr {$x2 - 0.12}] 0.28
    rect metal1 $x1 0 $x2 0.4
}

proc label_ports {cell places} {
    set index 0
    foreach port $::ports($cell) {
        incr index
        if {![dict exists $places $port]} {
            error "$cell: port $port has no place in the drawing"
        }
        pin $port {*}[dict get $places $port] $index
    }
}

proc finish {cell} {
    select top cell
    drc check
    drc catchup
    puts "$cell: [drc listall count total] Magic DRC areas"
    foreach {rule places} [drc listall why] {
        puts "  $rule: [llength $places] at [lindex $places 0]"
    }
    save $cell
    gds write $cell

}

proc match_row {} {
    file delete match_row.mag match_row.gds
    load match_row
    set places {}

    set ml 0
    for {set bit 0} {$bit < $::bits} {incr bit} {
        set xc [expr {$bit * $::bit_pitch + 1.0}]
        set ml [compare_stack $xc]
        compare_stack [expr {$xc + 2.0}]
    }
    set top [expr {$ml + 0.5}]
    for {set bit 0} {$bit < $::bits} {incr bit} {
        set xc [expr {$bit * $::bit_pitch + 1.0}]
        foreach {name x} [list s0_$bit [expr {$xc - 0.75}] sl$bit [expr {$xc + 0.75}] s1_$bit [expr {$xc + 1.25}] slb$bit [expr {$xc + 2.75}]] {
            rect metal2 [expr {$x - 0.12}] 0 [expr {$x + 0.12}] $top
            dict set places $name [list metal2 $x [expr {$top - 0.2}]]
        }
    }

    set array_end [expr {$::bits * $::bit_pitch}]
    lassign [periphery [expr {$array_end + 1.2}] $::match_row_rows $::match_row_tracks] end rail tracks

    set jog [expr {$array_end + 0.4}]
    lassign [dict get $tracks ml] ml_track ml_left
    rect metal1 0 $ml [expr {$jog + 0.15}] [expr {$ml + 0.3}]
    around via1 $jog [expr {$ml + 0.15}] 0.2 0.2
    rect metal2 [expr {$jog - 0.12}] [expr {min($ml, $ml_track - 0.12)}] [expr {$jog + 0.12}] [expr {max($ml + 0.3, $ml_track + 0.12)}]
    rect metal2 [expr {$jog - 0.12}] [expr {$ml_track - 0.12}] $ml_left [expr {$ml_track + 0.12}]
    dict set places ml [list metal1 0.3 [expr {$ml + 0.15}]]

    substrate 0 [expr {$end + 0.4}]
    dict set places vss [list metal1 0.06 0.2]
    dict set places vdd [list metal1 [expr {$array_end + 1.06}] $rail]
    foreach net {match hit vbp mloff en vdds} {
        lassign [dict get $tracks $net] y left
        dict set places $net [list metal2 [expr {$left - 0.15}] $y]
    }
    label_ports match_row $places
    finish match_row
}

proc ml_delay {} {
    file delete ml_delay.mag ml_delay.gds
    load ml_delay
    lassign [periphery 0.4 $::ml_delay_rows $::ml_delay_tracks] end rail tracks
    substrate 0 [expr {$end + 0.4}]
    set places [dict create vss [list metal1 0.06 0.2] vdd [list metal1 0.26 $rail]]
    foreach net {dhit evalb mloff done en vddn} {
        lassign [dict get $tracks $net] y left
        dict set places $net [list metal2 [expr {$left - 0.15}] $y]
    }
    label_ports ml_delay $places
    finish ml_delay
}

if {[catch {
    foreach cell {match_row ml_delay} {
        set ports($cell) [ports_of $cell]
    }
    file mkdir build/layout
    cd build/layout
    drc style drc(full)
    match_row
    ml_delay
} message]} {
    puts stderr "core.tcl: $message"
    exit 1
}
quit -noprompt
