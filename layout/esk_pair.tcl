# esk_pair layout

set root [file normalize [file dirname [info script]]/..]

# Netlist and output folders, the project's unless the environment names others
proc folder {variable default} {
    if {[info exists ::env($variable)] && $::env($variable) ne ""} { return [file normalize $::env($variable)] }
    return $default
}
set leaves [folder ESK_NETLIST $root/build/netlist]
set levels [folder ESK_SPICE $root/spice]
set build [folder ESK_LAYOUT $root/build/layout]
puts "layout: leaves from $leaves, levels from $levels, output in $build"
set pcells $build/pcells
file mkdir $pcells

# Track, column and spacing sizes (um)
set track_pitch 0.6
set column_pitch 0.5
set group_gap 2.5
set chunk_gap 0.7
set row_width 62.0
set slice_gap 4.0

# Ring band: the driver's ring nets cross the pair on Metal3 lines between its two rows, so that
# the token wires stay a pitch long and away from the hold nodes. Slots from the bottom, each
# {slice port}; channel B's token output leaves on channel A's TIN slot, so that pairs abut.
set ring_ports {TIN TPREV TCLR RST RSTB T}
set band_channel 1
set band_pitch 1.2
set band_order {{a TCLR} {a TPREV} {a TIN} {a T} {a RST} {a RSTB}}

# Keep the PCells' own layers (EXTBlock, pins) in the written GDS
gds readonly true

proc q {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# Read one subcircuit's device and instance lines
proc read_subckt {file name} {
    set handle [open $file]
    set lines {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    set inside 0
    set ports {}
    set elements {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {[string match ".ends*" $first]} break
        if {[string index $first 0] ne "x"} continue
        set params {}
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] > 0} {
                lappend params {*}[split [string tolower $word] =]
            } else {
                lappend nodes $word
            }
        }
        lappend elements [list [lindex $words 0] [lindex $nodes end] [lrange $nodes 0 end-1] $params]
    }
    if {!$inside} { error "no subcircuit $name in $file" }
    return [list $ports $elements]
}

# Flatten a subcircuit into kit devices: {name model nets params}
proc flatten {name prefix mapping} {
    global sources
    lassign [read_subckt $sources($name) $name] ports elements
    set devices {}
    foreach element $elements {
        lassign $element instance model nodes params
        set nets {}
        foreach node $nodes {
            if {[dict exists $mapping $node]} {
                lappend nets [dict get $mapping $node]
            } else {
                lappend nets $prefix$node
            }
        }
        if {[info exists sources($model)]} {
            lassign [read_subckt $sources($model) $model] inner_ports inner
            set inner_map {}
            foreach port $inner_ports net $nets { dict set inner_map $port $net }
            lappend devices {*}[flatten $model $prefix${instance}_ $inner_map]
        } elseif {$model eq "cparasitic"} {
            puts "layout: $prefix$instance is an estimated wire load; the drawn wires replace it"
        } else {
            lappend devices [list $prefix$instance $model $nets $params]
        }
    }
    return $devices
}

set sources(esk_pair) $levels/esk_pair.spice
set sources(esk_ch) $levels/esk_ch.spice
foreach leaf {esk_drv esk_sf esk_tdac} {
    set sources($leaf) $leaves/$leaf.spice
    if {![file exists $sources($leaf)]} { error "no netlist $sources($leaf); run make netlist" }
}

# Split the pair into two slices of one driver and one channel
lassign [read_subckt $sources(esk_pair) esk_pair] pair_ports pair_elements
set slice_map(a) {}
set slice_map(b) {}
set slice_devices {}
foreach element $pair_elements {
    lassign $element instance model nodes params
    set slice [string index [string tolower $instance] end]
    if {$model eq "esk_ch"} { set channel_of($slice) $instance }
    lassign [read_subckt $sources($model) $model] ports -
    set local {}
    foreach port $ports node $nodes {
        dict set local $port $port
        dict set slice_map($slice) $port $node
    }
    if {$slice eq "a"} {
        set prefix [expr {$model eq "esk_drv" ? "D_" : ""}]
        lappend slice_devices {*}[flatten $model $prefix $local]
    }
}
puts "layout: [llength $slice_devices] devices a slice"

proc device {name} {
    global slice_devices
    foreach candidate $slice_devices {
        if {[string equal -nocase [lindex $candidate 0] $name]} { return $candidate }
    }
    error "no device $name in the netlists"
}

proc um {value} {
    if {[regexp {^([-0-9.eE+]+)u$} $value -> number]} { return $number }
    if {[regexp {^([-0-9.eE+]+)n$} $value -> number]} { return [expr {$number / 1000.0}] }
    return [expr {$value * 1e6}]
}

# Make one PCell with KLayout, or take the one already made
proc pcell {kind spec flip} {
    global pcells loaded
    regsub -all {[^A-Za-z0-9]} "${kind}_${spec}_$flip" _ key
    set gds $pcells/$key.gds
    set shapes $pcells/$key.txt
    if {![file exists $shapes]} {
        exec env KLAYOUT_PATH=$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz \
            -rd device=$kind -rd spec=$spec -rd name=$key -rd out=$gds -rd shapes=$shapes -rd flip=$flip \
            -r $::root/layout/pcell.py >@ stdout 2>@ stderr
    }
    if {![info exists loaded($key)]} {
        gds read $gds
        set loaded($key) 1
    }
    set handle [open $shapes]
    set listing {}
    foreach line [split [string trim [read $handle]] \n] { lappend listing $line }
    close $handle
    return [list $key $listing]
}

proc shapes_on {listing layer} {
    set found {}
    foreach line $listing {
        if {[lindex $line 0] eq $layer} { lappend found [lrange $line 1 4] }
    }
    return [lsort -real -index 0 $found]
}

proc bounds {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach b $boxes {
        lassign $b a c d e
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $c)}]
        set x2 [expr {max($x2, $d)}]; set y2 [expr {max($y2, $e)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Cut a device into PCell chunks of at most a row's width
proc chunks {dev flip limit} {
    lassign $dev name model nets params
    set kind [string map {sg13_lv_nmos nmos sg13_lv_pmos pmos cap_cmim cmim} $model]
    if {$kind in {cmim rppd}} {
        set w [um [dict get $params w]]
        set l [um [dict get $params l]]
        set spec [expr {$kind eq "rppd" ? "w=${w}u,l=${l}u,b=0" : "w=${w}u,l=${l}u"}]
        return [list [list $spec 1]]
    }
    set w [um [dict get $params w]]
    set l [um [dict get $params l]]
    set ng [expr {[dict exists $params ng] ? int([dict get $params ng]) : 1}]
    set m [expr {[dict exists $params m] ? int([dict get $params m]) : 1}]
    set finger [expr {double($w) / $ng}]
    set per [expr {max(1, int(($limit - 1.0) / ($l + 0.45)))}]
    set total [expr {$ng * $m}]
    set list {}
    while {$total > 0} {
        set take [expr {min($per, $total)}]
        lappend list [list "w=[q [expr {$finger * $take}]]u,l=${l}u,ng=$take" $take]
        set total [expr {$total - $take}]
    }
    return $list
}

# Dummies at the ends of the follower and current-source rows: two fingers of the device beside
# them, every terminal on one net, so that LVS drops them
proc dummy {name beside net} {
    global slice_devices
    lassign [device $beside] - model - params
    set ng [expr {[dict exists $params ng] ? int([dict get $params ng]) : 1}]
    set finger [expr {double([um [dict get $params w]]) / $ng}]
    set size [list w [q [expr {2 * $finger}]]u l [dict get $params l] ng 2]
    lappend slice_devices [list $name $model [list $net $net $net $net] $size]
    return $name
}

# Rows of the slice, bottom to top: {kind {group ...}}; a group is {well bulk flip names}
set stage {D_XMBN D_XMBRN D_XMBP D_XMBRP}
set driver_n {}
set driver_p {}
set stage_n {}
set stage_p {}
foreach dev $slice_devices {
    set name [lindex $dev 0]
    if {![string match D_* $name]} continue
    set nmos [expr {[lindex $dev 1] eq "sg13_lv_nmos"}]
    if {[string toupper $name] in $stage} {
        if {$nmos} { lappend stage_n $name } else { lappend stage_p $name }
    } elseif {$nmos} {
        lappend driver_n $name
    } else {
        lappend driver_p $name
    }
}
set placed {}
proc take {names} {
    global placed
    foreach name $names { lappend placed [string toupper $name] }
    return $names
}
set plan {}
lappend plan [list sub VSS 0 [take $driver_n] sub VSS 0 [take $stage_n]]
lappend plan [list nwell VDD 0 [take $driver_p] nwell VDD 0 [take $stage_p]]
lappend plan [list mirror [list sub VSS [take {XCP XMDP XMSP}] {}] [list sub VSS [take {XMSN XMDN XCN}] {}]]
lappend plan [list mirror [list nwell SP [take XSFP_XMSF] {XSFP_XMSF SP}] [list nwell SN [take XSFN_XMSF] {XSFN_XMSF SN}]]
lappend plan [list mirror [list nwell VDD [take XSFP_XMCS] {XSFP_XMCS VDD}] [list nwell VDD [take XSFN_XMCS] {XSFN_XMCS VDD}]]
lappend plan [list mirror [list sub VSS [take {XSFP_XMPD XSFP_XRS}] {}] [list sub VSS [take {XSFN_XRS XSFN_XMPD}] {}]]
lappend plan [list mirror [list sub VSS [take XDAC_XMENP] {}] [list sub VSS [take XDAC_XMENN] {}]]
set dac_switches {}
set dac_units {}
set dac_p {}
set others_n {}
set others_p {}
foreach dev $slice_devices {
    set name [string toupper [lindex $dev 0]]
    if {$name in $placed} continue
    if {[string match XDAC_XMU* $name]} {
        lappend dac_units $name
    } elseif {[lindex $dev 1] eq "sg13_lv_pmos" && [lindex $dev 2 3] eq "XDAC_sidep"} {
        lappend dac_p $name
    } elseif {[string match XDAC_* $name] && [lindex $dev 1] eq "sg13_lv_nmos"} {
        lappend dac_switches $name
    } elseif {[lindex $dev 1] eq "sg13_lv_pmos"} {
        lappend others_p $name
    } else {
        lappend others_n $name
    }
}
lappend plan [list sub VSS 0 [concat $dac_switches $others_n]]
lappend plan [list sub VSS 0 $dac_units]
lappend plan [list nwell XDAC_sidep 0 $dac_p]
if {[llength $others_p]} {
    puts "layout: pmos devices with no planned place: $others_p"
    lappend plan [list nwell VDD 0 $others_p]
}

# PCell of a chunk and its width
proc sized {dev kind spec flip} {
    lassign [pcell $kind $spec $flip] key listing
    lassign [bounds [concat [shapes_on $listing 1] [shapes_on $listing 5] [shapes_on $listing 67]]] bx1 - bx2 -
    return [list $key $listing [expr {$bx2 - $bx1}]]
}

# Lay members left to right from x: {dev kind spec} becomes {dev kind key listing x}
proc lay {members x flip} {
    set placed {}
    set previous ""
    foreach member $members {
        lassign $member dev kind spec
        if {$previous ne ""} {
            set x [expr {$x + ($kind eq "cmim" || $previous eq "cmim" ? 1.5 : $::chunk_gap)}]
        }
        set previous $kind
        lassign [sized $dev $kind $spec $flip] key listing width
        lappend placed [list $dev $kind $key $listing $x]
        set x [expr {$x + $width}]
    }
    return [list $placed $x]
}

# Chunks of the named devices, each {dev kind spec}
proc members_of {names flip limit} {
    set members {}
    foreach name $names {
        set dev [device $name]
        set kind [string map {sg13_lv_nmos nmos sg13_lv_pmos pmos cap_cmim cmim} [lindex $dev 1]]
        foreach chunk [chunks $dev $flip $limit] { lappend members [list $dev $kind [lindex $chunk 0]] }
    }
    return $members
}

# A mirrored row: the N half is the P half's mirror image, chunk for chunk. Long halves wrap onto
# new rows together, and every row gets its own dummies at both ends.
set dummy_count 0
proc mirrored_rows {left right} {
    global row_width chunk_gap group_gap dummy_count
    lassign $left p_well p_bulk p_names p_dummy
    lassign $right n_well n_bulk n_names n_dummy
    set half [expr {$row_width / 2.0 - 1.0}]
    set p_members [members_of $p_names 0 $half]
    set n_members [lreverse [members_of [lreverse $n_names] 1 $half]]
    if {[llength $p_members] != [llength $n_members]} { error "the halves of $p_names and $n_names differ" }

    # split the P half into lines that fit half a row, with room for a dummy
    set lines {}
    set line {}
    set width 0.0
    set room [expr {$half - ([llength $p_dummy] ? 2.0 : 0.0)}]
    foreach member $p_members {
        lassign $member dev kind spec
        set size [lindex [sized $dev $kind $spec 0] 2]
        if {[llength $line] && $width + $chunk_gap + $size > $room} {
            lappend lines $line
            set line {}
            set width 0.0
        }
        set width [expr {$width + ([llength $line] ? $chunk_gap : 0.0) + $size}]
        lappend line $member
    }
    lappend lines $line
    set rows {}
    set index 0
    foreach line $lines {
        set count [llength $line]
        set p_line [lrange $p_members $index [expr {$index + $count - 1}]]
        set n_line [lrange $n_members end-[expr {$index + $count - 1}] end-$index]
        incr index $count
        if {[llength $p_dummy]} {
            incr dummy_count
            set p_line [concat [members_of [list [dummy DUMMY_${dummy_count}P {*}$p_dummy]] 0 $half] $p_line]
            lappend n_line {*}[members_of [list [dummy DUMMY_${dummy_count}N {*}$n_dummy]] 1 $half]
        }
        lassign [lay $p_line 0.0 0] p_placed x
        lassign [lay $n_line [expr {$x + $chunk_gap + $group_gap}] 1] n_placed -
        lappend rows [list [list $p_well $p_bulk 0 $p_placed] [list $n_well $n_bulk 1 $n_placed]]
    }
    return $rows
}

# Place a row's groups left to right, wrapping long groups onto new rows
set rows {}
foreach entry $plan {
    if {[lindex $entry 0] eq "mirror"} {
        lappend rows {*}[mirrored_rows [lindex $entry 1] [lindex $entry 2]]
        continue
    }
    set row {}
    set x 0.0
    foreach {well bulk flip names} $entry {
        if {![llength $names]} continue
        set group [list $well $bulk $flip {}]
        set members {}
        foreach name $names {
            set dev [device $name]
            set kind [string map {sg13_lv_nmos nmos sg13_lv_pmos pmos cap_cmim cmim} [lindex $dev 1]]
            foreach chunk [chunks $dev $flip $row_width] {
                lappend members [list $dev $kind [lindex $chunk 0]]
            }
        }
        set start $x
        set previous ""
        foreach member $members {
            lassign $member dev kind spec
            if {$previous ne ""} {
                set x [expr {$x + ($kind eq "cmim" || $previous eq "cmim" ? 1.5 : $::chunk_gap)}]
            }
            set previous $kind
            lassign [pcell $kind $spec $flip] key listing
            lassign [bounds [concat [shapes_on $listing 1] [shapes_on $listing 5] [shapes_on $listing 67]]] bx1 by1 bx2 by2
            set width [expr {$bx2 - $bx1}]
            if {$kind ne "cmim" && $x > $start && $x + $width > $row_width} {
                lappend row $group
                lappend rows $row
                set row {}
                set group [list $well $bulk $flip {}]
                set x 0.0
                set start 0.0
            }
            set members_now [lindex $group 3]
            lappend members_now [list $dev $kind $key $listing $x]
            lset group 3 $members_now
            set x [expr {$x + $width}]
        }
        lappend row $group
        set x [expr {$x + $::chunk_gap + $::group_gap}]
    }
    if {[llength $row]} { lappend rows $row }
}
set guarded {}
foreach row $rows {
    set names {}
    foreach group $row { foreach member [lindex $group 3] { lappend names [string toupper [lindex $member 0 0]] } }
    lappend guarded [expr {"XMSP" in $names}]
}
puts "layout: [llength $rows] rows"
foreach row $rows {
    puts "layout: row [lmap group $row {lmap member [lindex $group 3] {lindex $member 0 0}}]"
}

# Slice width from the widest row, with room for the guard ring
proc member_end {member} {
    lassign $member dev kind key listing x
    lassign [bounds [shapes_on $listing [expr {$kind eq "cmim" ? 67 : 1}]]] left - right -
    return [expr {$x + $right - $left}]
}
set widest 0.0
foreach row $rows {
    foreach group $row {
        foreach member [lindex $group 3] { set widest [expr {max($widest, [member_end $member])}] }
    }
}

# Move a group's members right by a distance
proc shifted {group distance} {
    lset group 3 [lmap member [lindex $group 3] {lset member 4 [expr {[lindex $member 4] + $distance}]}]
    return $group
}

# The channel's axis lies where the widest mirrored row centres itself, on the 5 nm grid
set axis [expr {$widest / 2.0}]
set centres {}
for {set k 0} {$k < [llength $rows]} {incr k} {
    set row [lindex $rows $k]
    if {[llength $row] != 2 || ![lindex $row 1 2]} continue
    set left_end [tcl::mathfunc::max {*}[lmap member [lindex $row 0 3] {member_end $member}]]
    set right_start [tcl::mathfunc::min {*}[lmap member [lindex $row 1 3] {lindex $member 4}]]
    dict set centres $k [expr {($left_end + $right_start) / 2.0}]
    set axis [expr {max($axis, [dict get $centres $k])}]
}
set axis [q $axis]

# Centre every mirrored row on the axis, so that both halves see the same feed and columns
dict for {k centre} $centres {
    set shift [expr {$axis - $centre}]
    lset rows $k [lmap group [lindex $rows $k] {shifted $group $shift}]
    puts "layout: mirrored row $k moved by [q $shift] um"
}

# Centre the driver's output stage on the axis under the switches, so that the S wire is short.
# The driver's other devices part around it, the later ones moving past it.
set gap [expr {$chunk_gap + $group_gap}]
for {set k 0} {$k < 2} {incr k} {
    set row [lindex $rows $k]
    if {[llength $row] != 2 || [string toupper [lindex $row 1 3 0 0 0]] ni $stage} continue
    lassign $row others group
    set first [tcl::mathfunc::min {*}[lmap member [lindex $group 3] {lindex $member 4}]]
    set last [tcl::mathfunc::max {*}[lmap member [lindex $group 3] {member_end $member}]]
    set start [expr {max(0.0, $axis - ($last - $first) / 2.0)}]
    set end [expr {$start + $last - $first}]
    set left {}
    set right {}
    foreach member [lindex $others 3] {
        if {![llength $right] && [member_end $member] <= $start - $gap} { lappend left $member } else { lappend right $member }
    }
    set moved [list [shifted $group [expr {$start - $first}]]]
    if {[llength $left]} { set moved [linsert $moved 0 [lreplace $others 3 3 $left]] }
    if {[llength $right]} {
        set shift [expr {$end + $gap - [lindex $right 0 4]}]
        lappend moved [shifted [lreplace $others 3 3 $right] $shift]
    }
    lset rows $k $moved
    puts "layout: output stage of row $k at x = [q $start] um, [llength $right] driver chunks after it"
}

# Slice width once every row is in place
set widest 0.0
foreach row $rows {
    foreach group $row {
        foreach member [lindex $group 3] { set widest [expr {max($widest, [member_end $member])}] }
    }
}
set slice_right [expr {max($widest + 1.5, 2.0 * $axis + 2.0)}]
set pitch [expr {$slice_right + $slice_gap}]
puts "layout: channel axis at x = $axis um"

# Cell of one slice
load esk_pair_slice -force
select top cell
delete
box 0 0 0 0

set row_base {}
set max_x 0.0

# First pass: row heights from the PCells
set heights {}
foreach row $rows {
    set top 0.0
    foreach group $row {
        foreach member [lindex $group 3] {
            lassign $member dev kind key listing x
            if {$kind eq "cmim"} continue
            set active [bounds [shapes_on $listing 1]]
            if {$kind eq "rppd"} { set active [bounds [shapes_on $listing 5]] }
            set metal [bounds [shapes_on $listing 8]]
            set height [expr {max([lindex $active 3] - [lindex $active 1] + 0.5, [lindex $metal 3] - [lindex $active 1] + 0.1)}]
            set top [expr {max($top, $height)}]
        }
    }
    if {[lindex $guarded [llength $heights]]} { set top [expr {$top + 0.8}] }
    lappend heights $top
}

# Nets of the P and N halves, in pairs
set mirrored {HP HN SP SN OUTP OUTN XSFP_drain XSFN_drain}
set thick {OUTP OUTN}

# The inputs reach both halves, through the switches and their cross-coupled replicas, so their
# tracks run the channel's width side by side instead of sharing one split at the axis
set crossing {INP INN}

# Put each P net's track next to its N partner's
proc pair_order {nets} {
    global mirrored crossing
    set partners [concat $crossing $mirrored]
    set ordered {}
    foreach net $nets {
        if {$net in $ordered} continue
        lappend ordered $net
        set index [lsearch -exact $partners $net]
        if {$index >= 0} {
            set partner [lindex $partners [expr {$index ^ 1}]]
            if {$partner in $nets && $partner ni $ordered} { lappend ordered $partner }
        }
    }
    return $ordered
}

# Tracks of each channel: channel k lies below row k and holds row k-1's up pins and row k's down pins
proc pin_nets {row direction} {
    set nets {}
    foreach group $row {
        lassign $group well bulk flip members
        if {$direction eq "down" && $bulk ni $nets} { lappend nets $bulk }
        foreach member $members {
            lassign $member dev kind key listing x
            lassign $dev name model terminals
            if {$kind in {nmos pmos}} {
                lassign $terminals drain gate source
                set wanted [expr {$direction eq "down" ? [list $source $drain] : [list $gate]}]
            } elseif {$kind eq "rppd"} {
                set wanted [expr {$direction eq "down" ? [list [lindex $terminals 0]] : [list [lindex $terminals 1]]}]
            } else {
                set wanted [expr {$direction eq "down" ? [list [lindex $terminals 1] [lindex $terminals 0]] : {}}]
            }
            foreach net $wanted { if {$net ni $nets} { lappend nets $net } }
        }
    }
    return $nets
}

set y 0.0
set channels {}
for {set k 0} {$k <= [llength $rows]} {incr k} {
    set up_nets [expr {$k > 0 ? [pin_nets [lindex $rows [expr {$k - 1}]] up] : {}}]
    set down_nets [expr {$k < [llength $rows] ? [pin_nets [lindex $rows $k] down] : {}}]
    set tracks {}
    set ty [expr {$y + 0.5}]
    if {$k == $band_channel} {
        set band {}
        foreach slot $band_order {
            lappend band $ty
            set ty [expr {$ty + $band_pitch}]
        }
    }
    set up_nets [pair_order $up_nets]
    set down_nets [pair_order $down_nets]

    # put the switch gate's track next to the row that it serves, so that its stubs and column are short
    if {"S" in $up_nets} { set up_nets [linsert [lsearch -all -inline -not -exact $up_nets S] 0 S] }
    if {"S" in $down_nets} { set down_nets [concat [lsearch -all -inline -not -exact $down_nets S] S] }
    foreach direction {up down} {
        set shared {}
        foreach net [set ${direction}_nets] {
            # a P net and its N partner share one track, split at the axis, with free tracks on either side
            set index [lsearch -exact $mirrored $net]
            set partner [expr {$index >= 0 ? [lindex $mirrored [expr {$index ^ 1}]] : ""}]
            if {$partner ne "" && [dict exists $shared $partner]} {
                lappend tracks [list $net [dict get $shared $partner] $direction]
                continue
            }
            if {$partner ne "" && [llength $tracks]} { set ty [expr {$ty + $track_pitch}] }
            lappend tracks [list $net $ty $direction]
            dict set shared $net $ty
            set ty [expr {$ty + $track_pitch}]
            if {$partner ne ""} { set ty [expr {$ty + $track_pitch}] }
        }
    }
    lappend channels $tracks
    set y [expr {$ty + 1.2}]
    if {$k < [llength $rows]} {
        set base [expr {$y + 0.1}]
        lappend row_base $base
        set y [expr {$base + [lindex $heights $k]}]
    }
}
set slice_top $y

proc track_y {channel net direction} {
    global channels
    foreach track [lindex $channels $channel] {
        if {[lindex $track 0] eq $net && [lindex $track 2] eq $direction} { return [lindex $track 1] }
    }
    error "no track for $net in channel $channel"
}

# Record a stub from a pin to its track
proc stub {channel net x y layer direction} {
    global stubs
    lappend stubs [list $channel $net $x $y $layer $direction]
}
set stubs {}
set chunk_count {}

# Second pass: place the devices and draw their local wiring
for {set k 0} {$k < [llength $rows]} {incr k} {
    set base [lindex $row_base $k]
    set row [lindex $rows $k]
    foreach group $row {
        lassign $group well bulk flip members
        set gx1 1e9
        set gx2 -1e9
        set top $base
        foreach member $members {
            lassign $member dev kind key listing x
            lassign $dev name model terminals
            if {$kind eq "cmim"} {
                lassign [bounds [shapes_on $listing 67]] mx1 my1 mx2 my2
                set ox [expr {$x - $mx1}]
                set oy [expr {$base - 0.2 - $my1}]
            } else {
                set reference [expr {$kind eq "rppd" ? 5 : 1}]
                lassign [bounds [shapes_on $listing $reference]] ax1 ay1 ax2 ay2
                set ox [expr {$x - $ax1}]
                set oy [expr {$base - $ay1}]
                set gx1 [expr {min($gx1, $x)}]
                set gx2 [expr {max($gx2, $x + $ax2 - $ax1)}]
                set top [expr {max($top, $base + $ay2 - $ay1)}]
            }

            # place the PCell with its origin at (ox, oy)
            box [q $ox]um [q $oy]um [q $ox]um [q $oy]um
            getcell $key child 0 0
            # name the instance as in the schematic, with a chunk number where a device is split
            set use [regsub {^D_} $name ""]
            if {[dict exists $chunk_count $name]} {
                dict incr chunk_count $name
                set use ${use}_[dict get $chunk_count $name]
            } else {
                dict set chunk_count $name 1
            }
            identify $use

            if {$kind in {nmos pmos}} {
                lassign $terminals drain gate source
                set stripes [shapes_on $listing 8]
                set count [llength $stripes]
                set index 0
                foreach stripe $stripes {
                    lassign $stripe sx1 sy1 sx2 sy2
                    set local [expr {$flip ? $count - 1 - $index : $index}]
                    set net [expr {$local % 2 ? $drain : $source}]
                    set xc [expr {$ox + ($sx1 + $sx2) / 2.0}]
                    rect metal1 [expr {$xc - 0.08}] [expr {$base - 0.5}] [expr {$xc + 0.08}] [expr {$oy + $sy1 + 0.1}]
                    rect metal1 [expr {$xc - 0.105}] [expr {$base - 0.5}] [expr {$xc + 0.105}] [expr {$base - 0.2}]
                    rect via1 [expr {$xc - 0.1}] [expr {$base - 0.45}] [expr {$xc + 0.1}] [expr {$base - 0.25}]
                    stub $k $net $xc [expr {$base - 0.35}] m2 down
                    incr index
                }

                # tie the fingers with a poly bar and contact it over the middle finger
                set fingers [shapes_on $listing 5]
                lassign [bounds $fingers] px1 py1 px2 py2
                set middle [lindex $fingers [expr {[llength $fingers] / 2}]]
                set xc [expr {$ox + ([lindex $middle 0] + [lindex $middle 2]) / 2.0}]
                set atop [expr {$oy + $ay2}]
                set yc [expr {$atop + 0.29}]
                rect poly [expr {min($ox + $px1, $xc - 0.15)}] [expr {$atop + 0.07}] [expr {max($ox + $px2, $xc + 0.15)}] [expr {$atop + 0.45}]
                rect pc [expr {$xc - 0.08}] [expr {$yc - 0.08}] [expr {$xc + 0.08}] [expr {$yc + 0.08}]
                rect metal1 [expr {$xc - 0.15}] [expr {$yc - 0.105}] [expr {$xc + 0.15}] [expr {$yc + 0.215}]
                rect via1 [expr {$xc - 0.1}] [expr {$yc - 0.1}] [expr {$xc + 0.1}] [expr {$yc + 0.1}]
                stub [expr {$k + 1}] $gate $xc $yc m2 up
            } elseif {$kind eq "rppd"} {
                set pads [lsort -real -index 1 [shapes_on $listing 8]]
                foreach pad $pads net [lrange $terminals 0 1] channel [list $k [expr {$k + 1}]] direction {down up} {
                    lassign $pad sx1 sy1 sx2 sy2
                    set xc [expr {$ox + ($sx1 + $sx2) / 2.0}]
                    set yc [expr {$oy + ($sy1 + $sy2) / 2.0}]
                    rect via1 [expr {$xc - 0.1}] [expr {$yc - 0.1}] [expr {$xc + 0.1}] [expr {$yc + 0.1}]
                    stub $channel $net $xc $yc m2 $direction
                }
            } else {
                # hold capacitor: top plate out through TopVia1, bottom plate through Via4
                lassign $terminals plus minus
                lassign [bounds [shapes_on $listing 126]] tx1 ty1 tx2 ty2
                lassign [bounds [shapes_on $listing 67]] mx1 my1 mx2 my2
                set plate_bottom [expr {$oy + $my1}]
                if {$flip} {
                    set px [expr {$ox + $tx2 - 1.06}]
                    set nx [expr {$ox + $mx1 + 2.0}]
                } else {
                    set px [expr {$ox + $tx1 + 1.06}]
                    set nx [expr {$ox + $mx2 - 2.0}]
                }
                set vy [expr {$plate_bottom - 1.2}]
                rect metal6 [expr {$px - 0.82}] [expr {$vy - 0.63}] [expr {$px + 0.82}] [expr {$oy + $ty1 + 1.0}]
                rect metal5 [expr {$px - 0.36}] [expr {$vy - 0.36}] [expr {$px + 0.36}] [expr {$vy + 0.36}]
                rect via5 [expr {$px - 0.31}] [expr {$vy - 0.31}] [expr {$px + 0.31}] [expr {$vy + 0.31}]
                rect via4 [expr {$px - 0.1}] [expr {$vy - 0.1}] [expr {$px + 0.1}] [expr {$vy + 0.1}]
                rect metal4 [expr {$px - 0.105}] [expr {$vy - 0.145}] [expr {$px + 0.105}] [expr {$vy + 0.145}]
                stub $k $plus $px $vy m4 down
                set ny [expr {$plate_bottom + 0.3}]
                rect via4 [expr {$nx - 0.1}] [expr {$ny - 0.1}] [expr {$nx + 0.1}] [expr {$ny + 0.1}]
                rect metal4 [expr {$nx - 0.105}] [expr {$ny - 0.145}] [expr {$nx + 0.105}] [expr {$ny + 0.145}]
                stub $k $minus $nx $ny m4 down
            }
        }

        # tap strip below the group, with its well
        set tap [expr {$well eq "sub" ? "psd" : "nsd"}]
        set contact [expr {$well eq "sub" ? "psc" : "nsc"}]
        rect $tap $gx1 [expr {$base - 1.2}] $gx2 [expr {$base - 0.84}]
        rect $contact [expr {$gx1 + 0.1}] [expr {$base - 1.1}] [expr {$gx2 - 0.1}] [expr {$base - 0.94}]
        rect metal1 [expr {$gx1 + 0.05}] [expr {$base - 1.1}] [expr {$gx2 - 0.05}] [expr {$base - 0.94}]

        # the tap's via sits at the group's outer end, on the right in a mirrored group
        set tx [expr {$flip ? $gx2 + 0.6 : $gx1 - 0.6}]
        rect metal1 [expr {min($tx - 0.2, $gx1 + 0.05)}] [expr {$base - 1.125}] [expr {max($tx + 0.2, $gx2 - 0.05)}] [expr {$base - 0.915}]
        rect via1 [expr {$tx - 0.1}] [expr {$base - 1.12}] [expr {$tx + 0.1}] [expr {$base - 0.92}]
        stub $k $bulk $tx [expr {$base - 1.02}] m2 down
        if {$well eq "nwell"} {
            set outer [expr {$flip ? 0.45 : 1.2}]
            rect nwell [expr {$gx1 - $outer}] [expr {$base - 1.45}] [expr {$gx2 + 1.65 - $outer}] [expr {$top + 0.35}]
        }
        set max_x [expr {max($max_x, $gx2)}]
    }

    # guard ring around the switches and hold capacitors
    if {[lindex $guarded $k]} {
        set rx1 1e9
        set rx2 -1e9
        foreach group $row {
            foreach member [lindex $group 3] {
                lassign $member dev kind key listing x
                set reference [expr {$kind eq "cmim" ? 67 : 1}]
                lassign [bounds [shapes_on $listing $reference]] bx1 - bx2 -
                set rx1 [expr {min($rx1, $x)}]
                set rx2 [expr {max($rx2, $x + $bx2 - $bx1)}]
            }
        }
        set rx1 [expr {$rx1 - 1.6}]
        set rx2 [expr {$rx2 + 1.0}]
        set ry1 [expr {$base - 1.2}]
        set ry2 [expr {$base + [lindex $heights $k] - 0.24}]
        foreach side [list [list $rx1 $ry1 $rx2 [expr {$ry1 + 0.36}]] [list $rx1 [expr {$ry2 - 0.36}] $rx2 $ry2] \
                [list $rx1 $ry1 [expr {$rx1 + 0.36}] $ry2] [list [expr {$rx2 - 0.36}] $ry1 $rx2 $ry2]] {
            lassign $side a b c d
            rect psd $a $b $c $d
            rect psc [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
            rect metal1 [expr {$a + 0.05}] [expr {$b + 0.1}] [expr {$c - 0.05}] [expr {$d - 0.1}]
        }
        set max_x [expr {max($max_x, $rx2)}]
    }
}

# Nets with more than one track, or that leave the slice, get a Metal4 column
# Only ports that leave the pair run their columns to the slice's top edge
set external {}
foreach {port net} $slice_map(a) { if {$net in $pair_ports && $port ni $ring_ports} { lappend external $port } }
set net_tracks {}
set net_xs {}
set occupied {}
foreach s $stubs {
    lassign $s channel net x y layer direction
    set ty [track_y $channel $net $direction]
    if {![dict exists $net_tracks $net] || $ty ni [dict get $net_tracks $net]} { dict lappend net_tracks $net $ty }
    dict lappend net_xs $net $x
    if {$layer eq "m4"} { lappend occupied [list $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]] }
}
if {$max_x > $slice_right - 0.5} { error "the slice's rows reach past its edge" }

# The switch gate's column runs up the axis between the input feeds, so that both switches see the same wire
proc place_axis {net} {
    global columns occupied axis
    dict set columns $net $axis
    lappend occupied [list $axis {*}[column_span $net] 1.0]
}

# Other columns go as near the middle of their pins as a free place allows
proc free {x lo hi {clear 0.5}} {
    global occupied
    foreach taken $occupied {
        lassign $taken ox olo ohi oclear
        if {$oclear eq ""} { set oclear 0.5 }
        if {abs($x - $ox) < max($clear, $oclear) - 1e-6 && $lo < $ohi + 0.5 && $olo < $hi + 0.5} { return 0 }
    }
    return 1
}
proc column_span {net} {
    global net_tracks external slice_top ring_ports band
    set ys [dict get $net_tracks $net]
    if {$net in $ring_ports} { lappend ys [lindex $band 0] [lindex $band end] }
    set lo [expr {$net eq "VSS" ? 0.0 : [tcl::mathfunc::min {*}$ys]}]
    set hi [expr {$net in $external ? $slice_top : [tcl::mathfunc::max {*}$ys]}]
    return [list $lo $hi]
}

# Feed columns sit so that the pair's feeds meet on its centre line
set feed_nets {INP INN CK CKB}
set columns {}
foreach net $feed_nets offset {-1.2 1.2 -3.6 3.6} {
    set x [expr {$axis + $offset}]
    if {![free $x 0.0 [tcl::mathfunc::max {*}[dict get $net_tracks $net]]]} { error "no room for the feed column of $net" }
    dict set columns $net $x
    set ys [dict get $net_tracks $net]
    lappend occupied [list $x 0.0 [tcl::mathfunc::max {*}$ys]]
}

# A VSS column parts each clock feed from its input feed. Side by side, CK and CKB kicked INP and INN
# in opposite directions at every clock edge, and the switch that opened during the kick held it as
# an offset (4.4 mV at tt in the macro).
set feed_shield_top [tcl::mathfunc::max {*}[dict get $net_tracks CK] {*}[dict get $net_tracks CKB]]
set feed_shields {}
foreach offset {-2.4 2.4} {
    set x [expr {$axis + $offset}]
    if {![free $x 0.0 $feed_shield_top]} { error "no room for the feed shield at x = [q $x] um" }
    lappend feed_shields $x
    lappend occupied [list $x 0.0 $feed_shield_top]
}

place_axis S
set twins {}

# The P and N halves' nets take columns mirrored about the channel's axis, first and with room on either side
set order [concat [lmap net $mirrored {expr {[dict exists $net_tracks $net] ? $net : [continue]}}] VSS VDD]
foreach net [dict keys $net_tracks] { if {$net ni $order} { lappend order $net } }
foreach net $order {
    set ys [dict get $net_tracks $net]
    if {$net in $feed_nets || [dict exists $columns $net]} continue
    if {[llength $ys] < 2 && $net ni $external && $net ni $ring_ports} continue
    lassign [column_span $net] lo hi
    set partner ""
    set index [lsearch -exact $mirrored $net]
    if {$index >= 0} {
        set partner [lindex $mirrored [expr {$index ^ 1}]]
        lassign [column_span $partner] partner_lo partner_hi
    } elseif {$net in {VDD VSS}} {
        # supplies take a twin column on the mirror image, so that the halves cross the same supply wires
        set partner $net
        lassign [list $lo $hi] partner_lo partner_hi
    }
    set xs [lsort -real [dict get $net_xs $net]]
    set want [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $column_pitch) * $column_pitch}]
    set clear [expr {$partner in [list "" $net] ? 0.5 : $net in $thick ? 2.0 : 3.0}]
    set side [expr {$want < $axis ? -1.0 : 1.0}]
    set found ""
    for {set step 0} {$step < 400 && $found eq ""} {incr step} {
        foreach x [list [expr {$want + $step * $column_pitch}] [expr {$want - $step * $column_pitch}]] {
            if {$found ne "" || $x <= -1.0 || $x >= $slice_right || ![free $x $lo $hi $clear]} continue
            if {$partner eq ""} {
                set found $x
                continue
            }
            # a half's column stays on its own side of the axis, so that its track does not reach the other half
            if {$partner ne $net && ($x - $axis) * $side < $clear} continue
            set image [expr {2.0 * $axis - $x}]
            if {abs($image - $x) >= 2.0 * $clear && $image > -1.0 && $image < $slice_right && [free $image $partner_lo $partner_hi $clear]} {
                set found $x
            }
        }
    }
    if {$found eq ""} { error "no room for the column of $net" }
    dict set columns $net $found
    lappend occupied [list $found $lo $hi $clear]
    if {$partner eq $net} {
        dict set twins $net [expr {2.0 * $axis - $found}]
        lappend occupied [list [expr {2.0 * $axis - $found}] $lo $hi $clear]
    } elseif {$partner ne ""} {
        dict set columns $partner [expr {2.0 * $axis - $found}]
        lappend occupied [list [expr {2.0 * $axis - $found}] $partner_lo $partner_hi $clear]
    }
}
set slice_width $pitch

# Draw the stubs, the tracks and the columns
set spans {}
foreach s $stubs {
    lassign $s channel net x y layer direction
    set ty [track_y $channel $net $direction]
    set lo [expr {min($y, $ty) - 0.145}]
    set hi [expr {max($y, $ty) + 0.145}]
    if {$layer eq "m2"} {
        rect metal2 [expr {$x - 0.105}] $lo [expr {$x + 0.105}] $hi
        rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    } else {
        rect metal4 [expr {$x - 0.105}] $lo [expr {$x + 0.105}] $hi
        rect via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    }
    set key "$channel $ty $net"
    if {![dict exists $spans $key]} { dict set spans $key [list $x $x] }
    lassign [dict get $spans $key] a b
    dict set spans $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}
# Run both input tracks of a channel over the same span. A track that stops at its last stub passes
# under one half's hold-node stubs and not the other's, which leaves a differential feed-through from
# the input to the held voltage.
set crossing_span {}
dict for {key span} $spans {
    lassign $key channel ty net
    if {$net ni $crossing} continue
    lassign $span a b
    if {[dict exists $crossing_span $channel]} {
        lassign [dict get $crossing_span $channel] lo hi
        set a [expr {min($a, $lo)}]
        set b [expr {max($b, $hi)}]
    }
    dict set crossing_span $channel [list $a $b]
}
foreach key [dict keys $spans] {
    lassign $key channel ty net
    if {$net in $crossing} { dict set spans $key [dict get $crossing_span $channel] }
}

set column_span {}
dict for {key span} $spans {
    lassign $key channel ty net
    lassign $span a b
    if {[dict exists $columns $net]} {
        set cxs [list [dict get $columns $net]]
        if {[dict exists $twins $net]} { lappend cxs [dict get $twins $net] }
        foreach cx $cxs {
            set a [expr {min($a, $cx)}]
            set b [expr {max($b, $cx)}]
            rect via3 [expr {$cx - 0.1}] [expr {$ty - 0.1}] [expr {$cx + 0.1}] [expr {$ty + 0.1}]
        }
        if {![dict exists $column_span $net]} { dict set column_span $net [list $ty $ty] }
        lassign [dict get $column_span $net] lo hi
        dict set column_span $net [list [expr {min($lo, $ty)}] [expr {max($hi, $ty)}]]
    }
    # keep Metal3's minimum area on short tracks
    set b [expr {max($b, $a + 0.45)}]
    rect metal3 [expr {$a - 0.145}] [expr {$ty - 0.105}] [expr {$b + 0.145}] [expr {$ty + 0.105}]
}
dict for {net span} $column_span {
    lassign $span lo hi
    if {$net in $feed_nets} { set lo 0.0 } elseif {$net in $external} { set hi $slice_top }
    if {$net in $ring_ports} {
        set lo [expr {min($lo, [lindex $band 0])}]
        set hi [expr {max($hi, [lindex $band end])}]
    }
    if {$net eq "VSS"} { set lo 0.0 }
    set cxs [list [dict get $columns $net]]
    if {[dict exists $twins $net]} { lappend cxs [dict get $twins $net] }
    if {$net in $thick} {
        # outputs climb to TopMetal1 at their track and leave on it, clear of the DAC's wires below
        set cx [lindex $cxs 0]
        rect metal4 [expr {$cx - 0.21}] [expr {$lo - 0.36}] [expr {$cx + 0.21}] [expr {$lo + 0.36}]
        rect via4 [expr {$cx - 0.1}] [expr {$lo - 0.1}] [expr {$cx + 0.1}] [expr {$lo + 0.1}]
        rect metal5 [expr {$cx - 0.36}] [expr {$lo - 0.36}] [expr {$cx + 0.36}] [expr {$lo + 0.36}]
        rect via5 [expr {$cx - 0.31}] [expr {$lo - 0.31}] [expr {$cx + 0.31}] [expr {$lo + 0.31}]
        rect metal6 [expr {$cx - 0.82}] [expr {$lo - 0.63}] [expr {$cx + 0.82}] $slice_top

        # Metal5 under the output ties to the VSS column on its own side, so that the DAC's wires below
        # do not load one output more than the other
        set ground [lindex [lsort -real -index 0 [lmap x [list [dict get $columns VSS] [dict get $twins VSS]] {
            expr {($x - $axis) * ($cx - $axis) > 0 ? [list [expr {abs($x - $cx)}] $x] : [continue]}}]] 0 1]
        rect metal5 [expr {$cx - 1.2}] [expr {$lo + 1.0}] [expr {$cx + 1.2}] $slice_top
        set strap [expr {$slice_top - 1.0}]
        rect metal5 [expr {min($cx, $ground) - 0.21}] [expr {$strap - 0.21}] [expr {max($cx, $ground) + 0.21}] [expr {$strap + 0.21}]
        rect via4 [expr {$ground - 0.1}] [expr {$strap - 0.1}] [expr {$ground + 0.1}] [expr {$strap + 0.1}]
        continue
    }
    foreach cx $cxs {
        rect metal4 [expr {$cx - 0.105}] [expr {$lo - 0.145}] [expr {$cx + 0.105}] [expr {$hi + 0.145}]
    }
}
puts "layout: slice [q $slice_width] x [q $slice_top] um, [dict size $columns] columns"

# Pair: slice B is slice A moved by one pitch
load esk_pair -force
select top cell
delete
box 0 0 0 0
getcell esk_pair_slice child 0 0
identify slice_a
box [q $slice_width]um 0 [q $slice_width]um 0
getcell esk_pair_slice child 0 0 parent [q $slice_width]um 0
identify slice_b

# Feeds run below the slices, clear of every other wire, and the other pair nets above them
set taps {}
foreach slice {a b} offset [list 0.0 $slice_width] {
    dict for {port net} $slice_map($slice) {
        if {$port in $ring_ports} continue
        if {![dict exists $columns $port]} {
            if {$net in $pair_ports} { error "port $net of slice $slice has no wire in the layout" }
            continue
        }
        dict lappend taps $net [expr {$offset + [dict get $columns $port]}]
    }
}
set feed_y -3.0
set shields {-1.5}
set line_y [expr {$slice_top + 1.0}]
set lines {}
set singles {}
foreach net [concat $feed_nets [dict keys $taps]] {
    if {[dict exists $lines $net] || [dict exists $singles $net]} continue
    set xs [lsort -real -unique [dict get $taps $net]]
    if {$net ni $pair_ports && [llength $xs] < 2} continue
    if {[llength $xs] == 1} {
        dict set singles $net [lindex $xs 0]
        continue
    }
    if {$net in $feed_nets} {
        set y $feed_y
        if {$net ne [lindex $feed_nets end]} { lappend shields [expr {$y - 1.2}] }
        set feed_y [expr {$feed_y - 2.4}]
        set from 0.0
    } else {
        set y $line_y
        set line_y [expr {$line_y + $track_pitch}]
        set from $slice_top
    }
    set a [lindex $xs 0]
    set b [lindex $xs end]
    foreach x $xs {
        rect metal4 [expr {$x - 0.105}] [expr {min($y, $from) - 0.145}] [expr {$x + 0.105}] [expr {max($y, $from) + 0.145}]
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    rect metal3 [expr {$a - 0.145}] [expr {$y - 0.105}] [expr {$b + 0.145}] [expr {$y + 0.105}]
    dict set lines $net [list $a $b $y]
}
set edge [expr {$feed_y + $track_pitch - 0.5}]

# Ring band lines: a slot a net, inputs of channel A leave on the left edge, channel B's token output
# on the right, and nets that both channels take (RST, RSTB) on both. A ring port tied to a supply
# inside the pair has no slot and stops the script.
set left_edge -1.0
set right_edge [expr {$slice_width + $slice_right + 1.0}]
set slot_of {}
foreach slot $band_order y $band {
    lassign $slot slice port
    set net [dict get $slice_map($slice) $port]
    if {![dict exists $slot_of $net]} { dict set slot_of $net $y }
}
dict set slot_of [dict get $slice_map(b) T] [dict get $slot_of [dict get $slice_map(a) TIN]]
set band_lines {}
foreach slice {a b} offset [list 0.0 $slice_width] {
    foreach port $ring_ports {
        set net [dict get $slice_map($slice) $port]
        if {![dict exists $slot_of $net]} { error "ring net $net of slice $slice has no slot in the band" }
        set x [expr {$offset + [dict get $columns $port]}]
        dict lappend band_lines $net [list $slice $port $x]
    }
}
dict for {net taps} $band_lines {
    set y [dict get $slot_of $net]
    set xs [lmap tap $taps {lindex $tap 2}]
    set ports [lmap tap $taps {string cat [lindex $tap 0] : [lindex $tap 1]}]
    foreach x $xs { rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
    set a [tcl::mathfunc::min {*}$xs]
    set b [tcl::mathfunc::max {*}$xs]
    if {"a:T" in $ports} {
        set label_x $a
    } elseif {"b:T" in $ports} {
        set b $right_edge
        set label_x [expr {$b - 0.45}]
    } else {
        set a $left_edge
        set label_x $a
        if {[llength [lsearch -all -glob $ports b:*]]} { set b $right_edge }
    }
    rect metal3 [expr {$a - 0.145}] [expr {$y - 0.105}] [expr {$b + 0.145}] [expr {$y + 0.105}]
    box [q [expr {$label_x - 0.145}]]um [q [expr {$y - 0.105}]]um [q [expr {$label_x + 0.3}]]um [q [expr {$y + 0.105}]]um
    label $net c metal3
    puts "layout: ring line $net at y = [q $y] um from x = [q $a] to [q $b] um"
}

# Shield the feeds from the slices and from each other with VSS lines centred on the entries, so that
# both halves of a feed see the same neighbours
set centre [expr {$axis + $pitch / 2.0}]
foreach shield_y $shields {
    rect metal3 [expr {$centre - $pitch + 1.0}] [expr {$shield_y - 0.3}] [expr {$centre + $pitch - 1.0}] [expr {$shield_y + 0.3}]
}
foreach offset [list 0.0 $slice_width] {
    set x [expr {$offset + [dict get $columns VSS]}]
    rect metal4 [expr {$x - 0.105}] [expr {[lindex $shields end] - 0.145}] [expr {$x + 0.105}] 0.0
    foreach shield_y $shields {
        rect via3 [expr {$x - 0.1}] [expr {$shield_y - 0.1}] [expr {$x + 0.1}] [expr {$shield_y + 0.1}]
    }

    # run the shields between clock and input columns from the lowest feed up past the clock tracks
    foreach shield_x $feed_shields {
        set x [expr {$offset + $shield_x}]
        rect metal4 [expr {$x - 0.105}] [expr {[lindex $shields end] - 0.145}] [expr {$x + 0.105}] [expr {$feed_shield_top + 0.145}]
        foreach shield_y $shields {
            rect via3 [expr {$x - 0.1}] [expr {$shield_y - 0.1}] [expr {$x + 0.1}] [expr {$shield_y + 0.1}]
        }
    }
}
set top_edge [expr {$line_y + 1.0}]

# Feeds enter on the pair's centre line, halfway between their taps in A and B. The macro's vias land
# on that point from above, so that no wire crosses one half of a feed and not the other.
dict for {net line} $lines {
    lassign $line a b ly
    if {$net in $feed_nets} {
        set x [expr {($a + $b) / 2.0}]
        box [q [expr {$x - 0.3}]]um [q [expr {$ly - 0.105}]]um [q [expr {$x + 0.3}]]um [q [expr {$ly + 0.105}]]um
        label $net c metal3
    } else {
        box [q [expr {$a - 0.145}]]um [q [expr {$ly - 0.105}]]um [q [expr {$a + 0.3}]]um [q [expr {$ly + 0.105}]]um
        label $net c metal3
    }
}

# Nets of one column leave at the top edge
set thick_ports [lmap slice {a b} {lmap port $thick {dict get $slice_map($slice) $port}}]
dict for {net x} $singles {
    if {$net in [concat {*}$thick_ports]} {
        rect metal6 [expr {$x - 0.82}] $slice_top [expr {$x + 0.82}] $top_edge
        box [q [expr {$x - 0.82}]]um [q [expr {$top_edge - 1.64}]]um [q [expr {$x + 0.82}]]um [q $top_edge]um
        label $net c metal6
        continue
    }
    rect metal4 [expr {$x - 0.105}] $slice_top [expr {$x + 0.105}] $top_edge
    box [q [expr {$x - 0.105}]]um [q [expr {$top_edge - 0.3}]]um [q [expr {$x + 0.105}]]um [q $top_edge]um
    label $net c metal4
}

# Label the switch gates and hold nodes that benches probe, with the schematic's names
foreach slice {a b} offset [list 0.0 $slice_width] {
    foreach {local name} [list S [dict get $slice_map($slice) S] HP $channel_of($slice)/HP HN $channel_of($slice)/HN] {
        set x [expr {$offset + [dict get $columns $local]}]
        set y [lindex [dict get $column_span $local] 0]
        box [q [expr {$x - 0.105}]]um [q $y]um [q [expr {$x + 0.105}]]um [q [expr {$y + 0.3}]]um
        label $name c metal4
    }
}

# Check that every port is drawn
foreach net $pair_ports {
    set found [expr {[dict exists $lines $net] || [dict exists $singles $net] || [dict exists $band_lines $net]}]
    if {!$found} { error "port $net is not drawn" }
}
puts "layout: pair pitch [q $slice_width] um, feeds enter at x = [q [expr {$axis + $pitch / 2.0 - 3.6}]] to [q [expr {$axis + $pitch / 2.0 + 3.6}]] um"

# Write the GDS
select top cell
gds write $build/esk_pair.gds
puts "layout: wrote $build/esk_pair.gds"
quit -noprompt
