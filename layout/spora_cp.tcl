# ==============================================================================
#  spora_cp.tcl             charge pump layout, Magic batch script
# ==============================================================================
# Run from build/layout with the kit's magicrc (make layout):
#   magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc spora_cp.tcl
# Every device's type, size and nets come from the schematic's netlist. This file
# holds only the placement and the wiring scheme. Coordinates are in Magic
# internal units of 5 nm.

units internal
drc off
undo disable
set topcell spora_cp
set netlist ../netlist/spora_cp.spice

# ------------------------------------------------------------------------------
#  Floorplan
# ------------------------------------------------------------------------------
# Matched arrays: name, strips, devices. The devices of one array share their
# source, bulk and unit size, and are spread over the strips in common
# centroid, two units to a drain column, with a dummy at each strip end.

set arrays {
    AN   {11  {MNM MNS MNM0 MNC MWPF}}
    AP   { 5  {MPM MPS MPM0 MWF}}
    AWN  { 5  {MNW MWN0}}
    AWP  { 5  {MPW MWP0}}
    FMN  { 4  {MFMN1 MFMN2}}
    FMP  { 2  {MFMP1 MFMP2}}
    FWN  { 1  {MFWN1 MFWN2}}
    FWP  { 1  {MFWP1 MFWP2}}
}

# Rows, bottom first. An entry is a device in a ring of its own, a braced
# group of devices in one ring, @NAME for the next strip of an array, or a
# resistor (braced resistors have their segments interleaved). A leading !
# turns a device or strip upside down, so that its gates face down.

set rows {
    {@AN @AWN}
    {@AN @AWN}
    {@AN @AWN}
    {@AN @AWN}
    {@AN @AWN}
    {@AN}
    {@AN @AWP}
    {@AN @AWP}
    {@AN @AWP}
    {@AN @AWP}
    {@AN @AWP}
    {{!MNMC !MNSC !MNM0C !MNCC} {MNB MNB4 MNB5 MNCB MNCBW}}
    {{MNWV MNWD} {MNMV} {MNSD MNSV} {MNMD}
     {!MGV2P !MGD2P !MG1P1 !MG1P2 !MG1PE !MG2P1 !MG2P2 !MG2PE !MIUP}
     {!MGV2N !MGD2N !MG1N1 !MG1N2 !MG1NE !MG2N1 !MG2N2 !MG2NE !MIUN} {!MWN0C !MNWC}
     {MA3 MA4} {MA1 MA2} {MD1 MD2 MD5 MD7 MD8} {MD3 MD4 MD6 MD9 MD10} MCR {MPB MPB2 MPB3 MPB5 MPCB MPCBW MAT}}
    {{!MGV3P MHV4P MW1P !MW5P} {!MGV3N MHV4N MW1N !MW5N} {!MW7N MW2N MHD4N !MGD3N} {!MW7P MW2P MHD4P !MGD3P}
     {!MW3N1 !MW3N2 !MW4N1 !MW4N2 MW6N1 MW6N2 MW8N1 MW8N2 MIWN MWNO MWPS MWPX}
     {!MW3P1 !MW3P2 !MW4P1 !MW4P2 MW6P1 MW6P2 MW8P1 MW8P2 MIWP MWPO MWFS MWFX} @FMP @FWN}
    {{!MPWV !MPWD} {!MPMV} {!MPSD !MPSV} {!MPMD}
     {MHV2P MHV3P MHD2P MHD3P MH1P1 MH1P2 MH1PE MH2P1 MH2P2 MH2PE MIDP}
     {MHV2N MHV3N MHD2N MHD3N MH1N1 MH1N2 MH1NE MH2N1 MH2N2 MH2NE MIDN}
     {MFMNT MFWNT MFMDN MFMMN MFWDN MFWMN} @FMP {MFWD1 MFWD2 MFWMA MFWMB MFWOD MFWO2}}
    {{MPMC MPSC MPM0C} {MS0C MS1C MS2C MS3C MS1S MS2S MS3S}
     {MWP0C MPWC} {MCGA MPX MS0 MS1 MS2 MS3}}
    {!@AP {MFMD1 MFMD2 MFMMA MFMMB MFMOD MFMO2} {MFMO1 MFMX MFWO1 MFWX}}
    {!@AP @FMN}
    {!@AP @FMN {MFMPT MFWPT}}
    {!@AP @FMN @FWP}
    {!@AP @FMN}
    {{RD1 RD2} RR {RCN RCNW} {RCP RCPW} RISO {RFMD1 RFMD2} {RFMMA RFMMB} {RFMDN RFMMN} {RFMO1 RFMX}
     RFMOX RFMZ {RFWD1 RFWD2} {RFWMA RFWMB} {RFWDN RFWMN} {RFWO1 RFWX} RFWOX RFWZ
     {MFMCOX MFWCOX}}
}

# MIM capacitors lie over the named array, left to right, with their
# terminals on the tracks below and above it.
set capacitors {
    CFMC  AN
    CFWC  AN
    CDU   AP
    CDW   AP
}

# ------------------------------------------------------------------------------
#  Wiring classes and widths
# ------------------------------------------------------------------------------
# Sensitive lines keep 2 um from switching lines in every channel and between
# trunks. Switching lines are every gate net of the short-channel devices.

set rails     {vdd vss}
set heavy     {vctrl dump wdump pwa pwm nwa nwm}
set sensitive {vctrl vctrlf dump wdump vcp vcn vcpw vcnw vpm vnm vwp vwn vr vx ga ad ta ibias vnb}

proc track_width {net} {
    if {$net in $::rails} {return 200}
    if {$net in $::heavy} {return 120}
    return 40
}

proc trunk_width {net} {
    if {$net in $::rails} {return 600}
    if {$net in $::heavy} {return 160}
    return 60
}

set cell_gap   160
set resistor_gap 100
set group_gap  260
set clear      140
set ring_width 120
set well_over  60
set spacing    60
set apart      400
set margin     60
set segment    8000

# ------------------------------------------------------------------------------
#  Devices from the netlist
# ------------------------------------------------------------------------------

proc microns {text} {
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> number suffix]} {
        error "unparsed number $text"
    }
    set scale [dict get {"" 1e6 m 1e3 u 1.0 n 1e-3 p 1e-6} [string tolower $suffix]]
    return [expr {$number * $scale}]
}

set file [open $netlist]
set lines {}
foreach line [split [read $file] \n] {
    if {[string index $line 0] eq "+" && [llength $lines]} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
close $file

set table [dict create]
set ports {}
set inside 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        set inside [expr {[lindex $words 1] eq $topcell}]
        if {$inside} {set ports [lrange $words 2 end]}
        continue
    }
    if {$first eq ".ends"} {set inside 0}
    if {!$inside || [string index $first 0] ne "x"} {continue}
    set at [lsearch -regexp $words {^(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)$}]
    if {$at < 0} {error "unknown device: $line"}
    set values [dict create ng 1]
    foreach word [lrange $words [expr {$at + 1}] end] {
        lassign [split $word =] key value
        dict set values [string tolower $key] $value
    }
    set name [string range [lindex $words 0] 1 end]
    set nets [lrange $words 1 [expr {$at - 1}]]
    set w [microns [dict get $values w]]
    set l [microns [dict get $values l]]
    switch [lindex $words $at] {
        sg13_lv_nmos {dict set table $name [list n $w $l [dict get $values ng] $nets]}
        sg13_lv_pmos {dict set table $name [list p $w $l [dict get $values ng] $nets]}
        rppd         {dict set table $name [list r $w $l 1 [lrange $nets 0 1]]}
        cap_cmim     {dict set table $name [list c $w $l 1 $nets]}
    }
}
if {![dict size $table]} {error "no devices of $topcell in $netlist"}

proc device {name} {
    if {![dict exists $::table $name]} {error "device $name is placed but not in the netlist"}
    return [dict get $::table $name]
}

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# switching class: gate nets of the short-channel devices
set switching {up dn wide en}
foreach name [dict keys $table] {
    lassign [device $name] kind w l count nets
    if {$kind in {n p} && $l < 0.2} {lappend switching [lindex $nets 1]}
}
foreach port $ports {if {[string match scale* $port]} {lappend switching $port}}
set switching [lsort -unique [lmap net $switching {
    expr {$net in $rails || $net in $sensitive ? [continue] : $net}
}]]

proc net_class {net} {
    if {$net in $::sensitive} {return sensitive}
    if {$net in $::switching} {return switching}
    return neutral
}

proc clash {a b} {
    expr {[lsort [list $a $b]] eq {sensitive switching}}
}

# ------------------------------------------------------------------------------
#  Array patterns
# ------------------------------------------------------------------------------
# Units pair up on a shared drain column. Pair slots are filled in mirrored
# couples about the array centre, closest first, with the devices taken in
# turn by their share. A device with an odd number of pairs puts one in the
# centre slot or shares a couple with another. An odd unit sits at a strip
# end, where its dummy is tied to its own drain.

proc array_plan {array} {
    lassign [dict get $::arrays $array] strips members
    set first [device [lindex $members 0]]
    lassign $first kind w0 l0 n0 nets0
    set source [lindex $nets0 2]
    set bulk [lindex $nets0 3]
    set finger [snap [expr {$w0 / $n0}]]
    set pairs [dict create]
    set singles {}
    set gate [dict create]
    set drain [dict create]
    foreach name $members {
        lassign [device $name] k w l count nets
        lassign $nets d g s b
        if {$k ne $kind || $s ne $source || $b ne $bulk || [snap [expr {$w / $count}]] != $finger || $l != $l0} {
            error "array $array: $name differs in kind, source, bulk or unit size"
        }
        dict set pairs $name [expr {$count / 2}]
        if {$count % 2} {lappend singles $name}
        dict set gate $name $g
        dict set drain $name $d
    }

    # slots per strip: odd when an odd device wants the centre
    set odd [lsort -command [list by_value $pairs] [lmap name $members {
        expr {[dict get $pairs $name] % 2 ? $name : [continue]}
    }]]
    # A device of one pair that cannot have the centre is split into two
    # units at mirrored strip ends, so that a pair of such devices reads ABBA.
    set doubles {}
    foreach name [lrange $odd [expr {$strips % 2}] end] {
        if {[dict get $pairs $name] == 1} {
            lappend doubles $name
            dict set pairs $name 0
        }
    }
    set odd [lmap name $odd {expr {$name in $doubles ? [continue] : $name}}]
    set total [tcl::mathop::+ {*}[dict values $pairs]]
    # The centre slot is taken only if it costs less than a slot per strip.
    set plain [expr {$total + [llength $odd] % 2}]
    set per [expr {($plain + $strips - 1) / $strips}]
    set centre 0
    if {[llength $odd] && $strips % 2} {
        set wanted [expr {$total + ([llength $odd] - 1) % 2}]
        set odd_per [expr {($wanted + $strips - 1) / $strips}]
        if {$odd_per % 2 == 0} {incr odd_per}
        if {$odd_per == $per || ($odd_per - $per) * $strips < $strips} {
            set per $odd_per
            set centre 1
        }
    }

    # couples by distance from the centre
    set pitch_x [expr {2 * ($l0 + 0.38)}]
    set pitch_y [expr {$finger + 4.0}]
    set couples {}
    set middle {}
    for {set r 0} {$r < $strips} {incr r} {
        for {set p 0} {$p < $per} {incr p} {
            set mr [expr {$strips - 1 - $r}]
            set mp [expr {$per - 1 - $p}]
            set dx [expr {($p - ($per - 1) / 2.0) * $pitch_x}]
            set dy [expr {($r - ($strips - 1) / 2.0) * $pitch_y}]
            if {$r == $mr && $p == $mp} {
                set middle [list $r $p]
            } elseif {$r * $per + $p < $mr * $per + $mp} {
                lappend couples [list [expr {$dx * $dx + $dy * $dy}] $r $p $mr $mp]
            }
        }
    }
    set couples [lsort -real -index 0 $couples]

    set slot [dict create]
    set left $pairs
    if {$centre} {
        set name [lindex $odd 0]
        dict set slot $middle $name
        dict incr left $name -1
        set odd [lrange $odd 1 end]
    } elseif {[llength $middle]} {
        dict set slot $middle ~
    }
    set next 0
    while {[llength $odd]} {
        lassign [lindex $couples $next] distance r p mr mp
        set a [lindex $odd 0]
        set b [expr {[llength $odd] > 1 ? [lindex $odd 1] : "~"}]
        dict set slot [list $r $p] $a
        dict set slot [list $mr $mp] $b
        dict incr left $a -1
        if {$b ne "~"} {dict incr left $b -1}
        set odd [lrange $odd 2 end]
        incr next
    }
    set quota [dict create]
    foreach name $members {dict set quota $name [expr {[dict get $left $name] / 2}]}
    set count [tcl::mathop::+ {*}[dict values $quota]]
    set given [dict create]
    foreach name $members {dict set given $name 0}
    for {set k 0} {$k < $count} {incr k} {
        set best ""
        foreach name $members {
            set lag [expr {[dict get $quota $name] * ($k + 1.0) / $count - [dict get $given $name]}]
            if {[dict get $given $name] < [dict get $quota $name] && ($best eq "" || $lag > $most)} {
                set best $name
                set most $lag
            }
        }
        lassign [lindex $couples $next] distance r p mr mp
        dict set slot [list $r $p] $best
        dict set slot [list $mr $mp] $best
        dict incr given $best
        incr next
    }

    # units at strip ends, in mirrored pairs from the centre strip outward
    set rc [expr {$strips / 2}]
    set ends {}
    for {set d 0} {$d <= $rc} {incr d} {
        set low [expr {$rc - $d}]
        set high [expr {$strips - 1 - $low}]
        lappend ends [list $low left] [list $high right]
        if {$d} {lappend ends [list $high left] [list $low right]}
    }
    set tail [dict create]
    set units {}
    foreach name $doubles {lappend units $name $name}
    foreach name $units end [lrange $ends 0 [expr {[llength $units] - 1}]] {
        dict set tail $end $name
    }
    set spare [lrange $ends [llength $units] end]
    foreach name $singles end [lrange $spare 0 [expr {[llength $singles] - 1}]] {
        dict set tail $end $name
    }

    # strips: column nets and finger gates
    set plan {}
    set longest 0
    for {set r 0} {$r < $strips} {incr r} {
        if {[dict exists $tail [list $r left]]} {
            set name [dict get $tail [list $r left]]
            set columns [list [dict get $drain $name] [dict get $drain $name] $source]
            set gates [list [dict get $drain $name] [dict get $gate $name]]
        } else {
            set columns [list $source $source]
            set gates [list $source]
        }
        for {set p 0} {$p < $per} {incr p} {
            set name ~
            if {[dict exists $slot [list $r $p]]} {set name [dict get $slot [list $r $p]]}
            if {$name eq "~"} {
                lappend columns $source $source
                lappend gates $source $source
            } else {
                lappend columns [dict get $drain $name] $source
                lappend gates [dict get $gate $name] [dict get $gate $name]
            }
        }
        if {[dict exists $tail [list $r right]]} {
            set name [dict get $tail [list $r right]]
            lappend columns [dict get $drain $name] [dict get $drain $name]
            lappend gates [dict get $gate $name] [dict get $drain $name]
        } else {
            lappend columns $source
            lappend gates $source
        }
        lappend plan [list $columns $gates]
        set longest [expr {max($longest, [llength $gates])}]
    }
    set strips_out {}
    foreach strip $plan {
        lassign $strip columns gates
        while {[llength $gates] < $longest} {
            lappend gates [lindex $columns end]
            lappend columns [lindex $columns end]
        }
        lappend strips_out [list $columns $gates]
    }
    return [list $kind $finger $l0 $bulk $strips_out]
}

proc by_value {values a b} {
    expr {[dict get $values $a] - [dict get $values $b]}
}

# ------------------------------------------------------------------------------
#  Device cells
# ------------------------------------------------------------------------------
# One cell for each distinct size, named after it. The kit's own gencell
# names come from a short hash that two sizes here share, so the cells are
# created by name and drawn with the kit's generator procedures. Rings are
# drawn for whole groups further down, never by the generator.

array set made {}
proc make_cell {key} {
    global made
    if {[info exists made($key)]} {return $made($key)}
    lassign $key kind width length count
    set cell [string map {. p " " x} "cp_${kind}_${width}_${length}_${count}"]
    switch $kind {
        n - p {set device [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
           set options [list w $width l $length nf $count m 1 guard 0 topc 1 botc 0 viasrc +40 viadrn +40]}
        r {set device rppd
           set options [list w $width l $length nx 1 snake 0 bar 0 guard 0 m 1]}
        c {set device cap_cmim
           set options [list w $width l $length nx [lindex $count 0] ny [lindex $count 1] m 1]}
    }
    set parameters [magic::gencell_defaults $device sg13g2 [dict create {*}$options]]
    if {$kind in {n p}} {
        # short gates side by side: one poly bar, or their contacts touch (M1.b)
        if {$length < 0.3 && $count > 1} {dict set parameters conn_gates 1}
        # narrow fingers: the gate via is moved up out of the dogbone (M2.b)
        if {$width < 1} {dict set parameters viagate 0}
    }
    box values 0 0 0 0
    suspendall
    cellname create $cell
    pushstack $cell
    # the resistor and capacitor procedures end on one popbox too many
    catch {sg13g2::${device}_draw $parameters}
    property library sg13g2
    property gencell $device
    property parameters $parameters
    popstack
    resumeall
    set made($key) $cell
    return $cell
}

# ------------------------------------------------------------------------------
#  Items
# ------------------------------------------------------------------------------
# An item is one placed cell: instance, cell key, nets by terminal (c k for
# column k, g k for finger k, t k for a resistor or capacitor end), the group
# that shares its ring, and whether it is upside down.

proc interleave {names} {
    # segments of matched resistors in a mirrored order: the first half is
    # dealt by share and repeated backwards, an odd segment in the middle
    set counts {}
    foreach name $names {
        lassign [device $name] kind w l
        lappend counts [expr {int(ceil($l * 200.0 / $::segment))}]
    }
    set halves [lmap count $counts {expr {$count / 2}}]
    set total [tcl::mathop::+ {*}$halves]
    set first {}
    set placed [lrepeat [llength $names] 0]
    for {set k 0} {$k < $total} {incr k} {
        set best -1
        for {set i 0} {$i < [llength $names]} {incr i} {
            set lag [expr {[lindex $halves $i] * ($k + 0.5) / $total - [lindex $placed $i]}]
            if {[lindex $placed $i] < [lindex $halves $i] && ($best < 0 || $lag > $most)} {
                set best $i
                set most $lag
            }
        }
        lappend first [lindex $names $best]
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    set middle {}
    foreach name $names count $counts {
        if {$count % 2} {lappend middle $name}
    }
    return [concat $first $middle [lreverse $first]]
}

set strip_next [dict create]
set plans [dict create]
foreach array [dict keys $arrays] {dict set strip_next $array 0}

set items {}
set serial 0
set group_serial 0
foreach row $rows {
    set placed {}
    foreach entry $row {
        set group "g[incr group_serial]"
        if {[string match @* $entry] || [string match !@* $entry]} {
            set flip [string match !* $entry]
            set array [string trimleft $entry !@]
            if {![dict exists $plans $array]} {dict set plans $array [array_plan $array]}
            lassign [dict get $plans $array] kind finger length bulk strips
            set index [dict get $strip_next $array]
            dict incr strip_next $array
            lassign [lindex $strips $index] columns gates
            set nets [dict create]
            for {set k 0} {$k < [llength $columns]} {incr k} {dict set nets "c $k" [lindex $columns $k]}
            for {set k 0} {$k < [llength $gates]} {incr k} {dict set nets "g $k" [lindex $gates $k]}
            lappend placed [list "${array}_$index" [list $kind $finger $length [llength $gates]] $nets $array $flip $bulk]
            continue
        }
        set first [string trimleft [lindex $entry 0] !]
        set kind [lindex [device $first] 0]
        if {$kind eq "r"} {
            # Straight segments in series, joined at alternate ends: Magic
            # does not read its own snake rppd back from GDS.
            set order [interleave [lmap name $entry {string trimleft $name !}]]
            set done [dict create]
            set bottom [dict create]
            foreach name $order {
                lassign [device $name] kind width length count nets
                set segments [expr {int(ceil($length * 200.0 / $segment))}]
                set key [list r $width [snap [expr {double($length) / $segments}]] 1]
                dict incr done $name
                set i [dict get $done $name]
                if {$i == 1} {dict set bottom $name [lindex $nets 0]}
                set from [dict get $bottom $name]
                set next [expr {$i == $segments ? [lindex $nets 1] : "$name.$i"}]
                if {$i % 2} {
                    set ends [dict create "t 0" $next "t 1" $from]
                } else {
                    set ends [dict create "t 0" $from "t 1" $next]
                }
                dict set bottom $name $next
                lappend placed [list "${name}_[incr serial]" $key $ends $group 0 ""]
            }
            continue
        }
        foreach member $entry {
            set flip [string match !* $member]
            set name [string trimleft $member !]
            lassign [device $name] kind width length count nets
            if {$kind ni {n p}} {error "$name in a MOS group"}
            lassign $nets d g s b
            set nets [dict create]
            for {set k 0} {$k <= $count} {incr k} {dict set nets "c $k" [expr {$k % 2 ? $s : $d}]}
            for {set k 0} {$k < $count} {incr k} {dict set nets "g $k" $g}
            set key [list $kind [snap [expr {$width / $count}]] $length $count]
            lappend placed [list "${name}_[incr serial]" $key $nets $group $flip $b]
        }
    }
    lappend items $placed
}

dict for {array spec} $arrays {
    lassign $spec strips members
    if {[dict get $strip_next $array] != $strips} {
        error "array $array has $strips strips but [dict get $strip_next $array] are placed"
    }
}

# every device placed once
set seen [dict create]
foreach row $items {
    foreach item $row {
        regexp {^(.*)_[0-9]+$} [lindex $item 0] -> base
        dict set seen $base 1
    }
}
dict for {array spec} $arrays {
    foreach name [lindex $spec 1] {dict set seen $name 1}
}
foreach {name array} $capacitors {dict set seen $name 1}
foreach name [dict keys $table] {
    if {![dict exists $seen $name]} {error "device $name is not placed"}
}

set cap_items {}
foreach {name array} $capacitors {
    lassign [device $name] kind width length count nets
    set units [expr {int(ceil($width / 25.0))}]
    set across [expr {int(ceil($length / 25.0))}]
    set key [list c [snap [expr {$width / $units}]] [snap [expr {$length / $across}]] [list $units $across]]
    lappend cap_items [list "${name}_[incr serial]" $key [dict create "t 0" [lindex $nets 0] "t 1" [lindex $nets 1]] $array]
}

foreach row $items {
    foreach item $row {make_cell [lindex $item 1]}
}
foreach item $cap_items {make_cell [lindex $item 1]}
writeall force

# ------------------------------------------------------------------------------
#  Cell geometry from the saved views
# ------------------------------------------------------------------------------
# Each cell is read back from its .mag file: its extent without wells, and
# the Metal2 pads of its terminals (connected via1 and metal2 pieces).

proc read_cell {cell} {
    set scale 2
    set layer ""
    set shapes {}
    set extent {}
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale 1 2} $line]} {set scale 1}
        if {[regexp {^<< (\S+) >>} $line -> layer]} {continue}
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set rect [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                          [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
            if {$layer ni {checkpaint nwell}} {
                set extent [merge_box $extent $rect]
                lappend shapes $layer $rect
            }
        }
    }
    close $file
    return [list $extent $shapes]
}

proc merge_box {a b} {
    if {$a eq ""} {return $b}
    return [list [expr {min([lindex $a 0], [lindex $b 0])}] [expr {min([lindex $a 1], [lindex $b 1])}] \
                 [expr {max([lindex $a 2], [lindex $b 2])}] [expr {max([lindex $a 3], [lindex $b 3])}]]
}

proc touch {a b} {
    expr {[lindex $a 0] <= [lindex $b 2] && [lindex $b 0] <= [lindex $a 2] &&
          [lindex $a 1] <= [lindex $b 3] && [lindex $b 1] <= [lindex $a 3]}
}

# bounding boxes of the connected groups of the given layers
proc groups {shapes layers} {
    set rects {}
    foreach {layer rect} $shapes {
        if {$layer in $layers} {lappend rects $rect}
    }
    set rects [lsort -integer -index 0 $rects]
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {set parent($i) $i}
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $rects $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $rects $j]
            if {[lindex $b 0] > [lindex $a 2]} {break}
            if {[touch $a $b]} {
                set ri $i
                while {$parent($ri) != $ri} {set ri $parent($ri)}
                set rj $j
                while {$parent($rj) != $rj} {set rj $parent($rj)}
                if {$ri != $rj} {set parent($rj) $ri}
            }
        }
    }
    set boxes [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set r $i
        while {$parent($r) != $r} {set r $parent($r)}
        if {[dict exists $boxes $r]} {
            dict set boxes $r [merge_box [dict get $boxes $r] [lindex $rects $i]]
        } else {
            dict set boxes $r [lindex $rects $i]
        }
    }
    return [lsort -integer -index 0 [dict values $boxes]]
}

# terminals of a cell: {terminal direction x1 x2 y layer pad}, relative to the cell
array set geometry {}
proc cell_terminals {key} {
    global geometry made
    if {[info exists geometry($key)]} {return $geometry($key)}
    set cell $made($key)
    lassign [read_cell $cell] extent shapes
    set kind [lindex $key 0]
    set terminals {}
    set extras {}
    switch $kind {
        n - p {
            set pads [groups $shapes {metal2 via1}]
            if {[lindex $key 1] < 1} {
                foreach contact [groups $shapes {polycont}] {
                    lassign $contact x1 y1 x2 y2
                    if {$y1 < 0} {continue}
                    set xc [expr {($x1 + $x2) / 2}]
                    lappend extras [list metal1 [list [expr {$xc - 30}] [expr {$y2 - 10}] [expr {$xc + 30}] [expr {$y2 + 76}]]]
                    lappend extras [list via1 [list [expr {$xc - 20}] [expr {$y2 + 26}] [expr {$xc + 20}] [expr {$y2 + 66}]]]
                    lappend extras [list metal2 [list [expr {$xc - 20}] [expr {$y2 + 16}] [expr {$xc + 20}] [expr {$y2 + 76}]]]
                    lappend pads [list [expr {$xc - 20}] [expr {$y2 + 16}] [expr {$xc + 20}] [expr {$y2 + 66}]]
                    set extent [merge_box $extent [list [expr {$xc - 30}] $y2 [expr {$xc + 30}] [expr {$y2 + 76}]]]
                }
            }
            set gates {}
            set columns {}
            foreach pad [lsort -integer -index 0 $pads] {
                lassign $pad x1 y1 x2 y2
                if {$y1 > 0} {lappend gates $pad} else {lappend columns $pad}
            }
            set count [lindex $key 3]
            if {[llength $columns] != $count + 1} {error "$cell: [llength $columns] columns for $count fingers"}
            set k 0
            foreach pad $gates {
                lassign $pad x1 y1 x2 y2
                set xc [expr {($x1 + $x2) / 2}]
                if {[lindex $key 2] < 0.3 && $count > 1} {
                    # joined short gates: the stub covers the whole bar and its notches
                    lappend terminals [list "g 0" up $x1 $x2 [expr {$y2 - 10}] m2]
                } else {
                    lappend terminals [list "g $k" up [expr {$xc - 20}] [expr {$xc + 20}] [expr {$y2 - 10}] m2]
                }
                incr k
            }
            set k 0
            foreach pad $columns {
                lassign $pad x1 y1 x2 y2
                lappend terminals [list "c $k" down $x1 $x2 [expr {$y1 + 10}] m2]
                incr k
            }
        }
        r {
            # top end first, then bottom end
            set pads [lsort -integer -decreasing -index 1 [groups $shapes {metal2 via1}]]
            lassign [lindex $pads 0] x1 y1 x2 y2
            set xc [expr {($x1 + $x2) / 2}]
            lappend terminals [list "t 0" up [expr {$xc - 20}] [expr {$xc + 20}] [expr {$y2 - 10}] m2 [lindex $pads 0]]
            lassign [lindex $pads 1] x1 y1 x2 y2
            set xc [expr {($x1 + $x2) / 2}]
            lappend terminals [list "t 1" down [expr {$xc - 20}] [expr {$xc + 20}] [expr {$y1 + 10}] m2 [lindex $pads 1]]
        }
        c {
            # top plate: Metal6 tab up, TopVia1 onto a Metal5 pad, via4 beside it
            set top {}
            foreach {layer rect} $shapes {
                if {$layer in {metal6 mimcapcontact} && ($top eq "" || [lindex $rect 3] > [lindex $top 3])} {
                    set top $rect
                }
            }
            set y2 [lindex $top 3]
            set left {}
            set right {}
            foreach {layer rect} $shapes {
                if {$layer in {metal6 mimcapcontact} && [lindex $rect 3] == $y2} {
                    set left [expr {$left eq "" ? [lindex $rect 0] : min($left, [lindex $rect 0])}]
                    set right [expr {$right eq "" ? [lindex $rect 2] : max($right, [lindex $rect 2])}]
                }
            }
            # The array's columns are joined only here, by a bar across their
            # tabs 1.7 um clear of the plates (TM1.b notch, MIM.e).
            foreach {layer rect} $shapes {
                if {$layer in {metal6 mimcapcontact} && [lindex $rect 3] == $y2} {
                    lappend extras [list metal6 [list [lindex $rect 0] [expr {$y2 - 50}] [lindex $rect 2] [expr {$y2 + 130}]]]
                }
            }
            lappend extras [list metal6 [list $left [expr {$y2 + 120}] $right [expr {$y2 + 448}]]]
            set xc [expr {([lindex $top 0] + [lindex $top 2]) / 2}]
            lappend extras [list metal6 [list [expr {$xc - 164}] [expr {$y2 + 120}] [expr {$xc + 164}] [expr {$y2 + 900}]]]
            lappend extras [list metal5 [list [expr {$xc - 100}] [expr {$y2 + 540}] [expr {$xc + 500}] [expr {$y2 + 800}]]]
            lappend extras [list via5 [list [expr {$xc - 62}] [expr {$y2 + 580}] [expr {$xc + 62}] [expr {$y2 + 760}]]]
            lappend extras [list via4 [list [expr {$xc + 380}] [expr {$y2 + 650}] [expr {$xc + 420}] [expr {$y2 + 690}]]]
            lappend terminals [list "t 0" up [expr {$xc + 370}] [expr {$xc + 430}] [expr {$y2 + 670}] m4]
            set extent [merge_box $extent [list [expr {$xc - 164}] $y2 [expr {$xc + 500}] [expr {$y2 + 900}]]]
            # bottom plate: Metal5 tab down to a via4
            set bottom {}
            foreach {layer rect} $shapes {
                if {$layer eq "metal5" && ($bottom eq "" || [lindex $rect 1] < [lindex $bottom 1])} {
                    set bottom $rect
                }
            }
            set y1 [lindex $bottom 1]
            set left {}
            set right {}
            foreach {layer rect} $shapes {
                if {$layer eq "metal5" && [lindex $rect 1] == $y1} {
                    set left [expr {$left eq "" ? [lindex $rect 0] : min($left, [lindex $rect 0])}]
                    set right [expr {$right eq "" ? [lindex $rect 2] : max($right, [lindex $rect 2])}]
                }
            }
            foreach {layer rect} $shapes {
                if {$layer eq "metal5" && [lindex $rect 1] == $y1} {
                    lappend extras [list metal5 [list [lindex $rect 0] [expr {$y1 - 80}] [lindex $rect 2] [expr {$y1 + 5}]]]
                }
            }
            # bar 0.65 um below the plates (M5.f)
            lappend extras [list metal5 [list $left [expr {$y1 - 340}] $right [expr {$y1 - 70}]]]
            set xc [expr {([lindex $bottom 0] + [lindex $bottom 2]) / 2}]
            lappend extras [list metal5 [list [expr {$xc - 100}] [expr {$y1 - 500}] [expr {$xc + 100}] [expr {$y1 - 70}]]]
            lappend extras [list via4 [list [expr {$xc - 20}] [expr {$y1 - 480}] [expr {$xc + 20}] [expr {$y1 - 440}]]]
            lappend terminals [list "t 1" down [expr {$xc - 30}] [expr {$xc + 30}] [expr {$y1 - 460}] m4]
            set extent [merge_box $extent [list [expr {$xc - 100}] [expr {$y1 - 500}] [expr {$xc + 100}] $y1]]
        }
    }
    set geometry($key) [list $extent $terminals $extras]
    return $geometry($key)
}

# geometry of a placed cell, upside down if flipped: extent and terminals
proc oriented {key flip} {
    lassign [cell_terminals $key] extent terminals extras
    if {!$flip} {return [list $extent $terminals $extras]}
    lassign $extent x1 y1 x2 y2
    set turned {}
    foreach terminal $terminals {
        lassign $terminal which direction a b y layer pad
        set direction [expr {$direction eq "up" ? "down" : "up"}]
        if {$pad ne ""} {
            lassign $pad p1 q1 p2 q2
            set pad [list $p1 [expr {-$q2}] $p2 [expr {-$q1}]]
        }
        lappend turned [list $which $direction $a $b [expr {-$y}] $layer $pad]
    }
    set moved {}
    foreach extra $extras {
        lassign $extra layer rect
        lassign $rect p1 q1 p2 q2
        lappend moved [list $layer [list $p1 [expr {-$q2}] $p2 [expr {-$q1}]]]
    }
    return [list [list $x1 [expr {-$y2}] $x2 [expr {-$y1}]] $turned $moved]
}

# ------------------------------------------------------------------------------
#  Placement in x
# ------------------------------------------------------------------------------
# Cells of a group sit side by side; a group with a ring keeps its margin
# on both sides. A group over several rows (an array) starts where every one
# of its rows is free.

set nrows [llength $items]
set ring_margin [expr {$clear + $ring_width}]
set group_rows [dict create]
set group_bulk [dict create]
set group_kind [dict create]
for {set k 0} {$k < $nrows} {incr k} {
    foreach item [lindex $items $k] {
        lassign $item instance key nets group flip bulk
        if {![dict exists $group_rows $group] || $k ni [dict get $group_rows $group]} {
            dict lappend group_rows $group $k
        }
        dict set group_bulk $group $bulk
        dict set group_kind $group [lindex $key 0]
    }
}
dict for {group rows_of} $group_rows {
    set sorted [lsort -integer $rows_of]
    if {[lindex $sorted end] - [lindex $sorted 0] != [llength $sorted] - 1} {
        error "group $group is not on consecutive rows"
    }
}

for {set k 0} {$k < $nrows} {incr k} {
    set cursor($k) 0
    set queue($k) {}
    foreach item [lindex $items $k] {
        if {[lindex $item 3] ni $queue($k)} {lappend queue($k) [lindex $item 3]}
    }
}
set group_x [dict create]
set group_width [dict create]
set placed_cells [dict create]
set progress 1
while {$progress} {
    set progress 0
    for {set k 0} {$k < $nrows} {incr k} {
        if {![llength $queue($k)]} {continue}
        set group [lindex $queue($k) 0]
        set ready 1
        foreach r [dict get $group_rows $group] {
            if {[lindex $queue($r) 0] ne $group} {set ready 0}
        }
        if {!$ready} {continue}
        set progress 1
        set ringed [expr {[dict get $group_kind $group] in {n p}}]
        set inset [expr {$ringed ? $ring_margin : 0}]
        set start 0
        foreach r [dict get $group_rows $group] {set start [expr {max($start, $cursor($r))}]}
        set widest 0
        foreach r [dict get $group_rows $group] {
            set x [expr {$start + $inset}]
            set first 1
            foreach other [lindex $items $r] {
                if {[lindex $other 3] ne $group} {continue}
                lassign [oriented [lindex $other 1] [lindex $other 4]] extent
                lassign $extent ex1 ey1 ex2 ey2
                if {!$first} {incr x [expr {[lindex $other 1 0] eq "r" ? $resistor_gap : $cell_gap}]}
                set first 0
                dict set placed_cells [lindex $other 0] [list [expr {$x - $ex1}] $r]
                set x [expr {$x + $ex2 - $ex1}]
            }
            set widest [expr {max($widest, $x + $inset - $start)}]
        }
        dict set group_x $group $start
        dict set group_width $group $widest
        foreach r [dict get $group_rows $group] {
            set cursor($r) [expr {$start + $widest + $group_gap}]
            set queue($r) [lrange $queue($r) 1 end]
        }
    }
}
for {set k 0} {$k < $nrows} {incr k} {
    if {[llength $queue($k)]} {error "row $k: groups [join $queue($k)] cannot be placed in order"}
}
set widest 0
for {set k 0} {$k < $nrows} {incr k} {set widest [expr {max($widest, $cursor($k))}]}

# row heights from the cells, bottom aligned
for {set k 0} {$k < $nrows} {incr k} {
    set row_height($k) 0
    foreach item [lindex $items $k] {
        lassign [oriented [lindex $item 1] [lindex $item 4]] extent
        lassign $extent ex1 ey1 ex2 ey2
        set row_height($k) [expr {max($row_height($k), $ey2 - $ey1)}]
    }
}

# ------------------------------------------------------------------------------
#  Stubs
# ------------------------------------------------------------------------------
# Channel k lies below row k. Its lower half holds the tracks reached upward
# from row k-1 (gates, top plates), its upper half the tracks reached
# downward from row k (sources, drains, resistor ends, bottom plates).

set stubs {}
for {set k 0} {$k <= $nrows} {incr k} {
    set lower($k) {}
    set upper($k) {}
}
set bridges [dict create]

proc add_stub {k channel direction net x1 x2 y layer instance} {
    lappend ::stubs [list $k $channel $direction $net $x1 $x2 $y $layer $instance]
    if {$direction eq "up"} {
        if {$net ni $::lower($channel)} {lappend ::lower($channel) $net}
    } else {
        if {$net ni $::upper($channel)} {lappend ::upper($channel) $net}
    }
}

for {set k 0} {$k < $nrows} {incr k} {
    foreach item [lindex $items $k] {
        lassign $item instance key nets group flip bulk
        lassign [oriented $key $flip] extent terminals extras
        lassign [dict get $placed_cells $instance] ox
        set ey1 [lindex $extent 1]
        foreach terminal $terminals {
            lassign $terminal which direction x1 x2 y layer pad
            set net [dict get $nets $which]
            if {[string first . $net] > 0} {
                lassign $pad px1 py1 px2 py2
                dict lappend bridges $net [list [expr {$ox + $px1}] [expr {$py1 - $ey1}] \
                                               [expr {$ox + $px2}] [expr {$py2 - $ey1}] $k $direction $layer $instance \
                                               [expr {$ox + $x1}] [expr {$ox + $x2}] [expr {$y - $ey1}]]
                continue
            }
            set channel [expr {$direction eq "up" ? $k + 1 : $k}]
            add_stub $k $channel $direction $net [expr {$ox + $x1}] [expr {$ox + $x2}] [expr {$y - $ey1}] $layer $instance
        }
    }
}

# Resistor joints between neighbours are Metal2 bars; the others go through
# the channel like any net.
set bars {}
dict for {net pads} $bridges {
    lassign [lindex $pads 0] ax1 ay1 ax2 ay2 k direction layer instance sx1 sx2 sy
    lassign [lindex $pads 1] bx1 by1 bx2 by2
    set near 1
    foreach row [lindex $items $k] {
        lassign [dict get $placed_cells [lindex $row 0]] ox
        if {[lindex $row 1 0] eq "r" && $ox > min($ax2, $bx2) && $ox < max($ax1, $bx1)} {set near 0}
    }
    if {$near} {
        lappend bars [list $k [expr {min($ax1, $bx1)}] $ay1 [expr {max($ax2, $bx2)}] $ay2]
        continue
    }
    foreach pad $pads {
        lassign $pad px1 py1 px2 py2 k direction layer instance sx1 sx2 sy
        set channel [expr {$direction eq "up" ? $k + 1 : $k}]
        add_stub $k $channel $direction $net $sx1 $sx2 $sy $layer $instance
    }
}

# Capacitors over arrays: packed left to right, their terminals on the
# channels below and above the array.
set cap_x [dict create]
foreach item $cap_items {
    lassign $item instance key nets array
    set group ""
    dict for {g rows_of} $group_rows {
        foreach row [lindex $items [lindex $rows_of 0]] {
            if {[lindex $row 3] eq $array && $group eq ""} {set group $array}
        }
    }
    if {$group eq ""} {error "capacitor $instance over unknown array $array"}
    if {![dict exists $cap_x $array]} {dict set cap_x $array [expr {[dict get $group_x $array] + $ring_margin}]}
    lassign [cell_terminals $key] extent terminals extras
    lassign $extent ex1 ey1 ex2 ey2
    set ox [expr {[dict get $cap_x $array] - $ex1}]
    dict set cap_x $array [expr {$ox + $ex2 + $group_gap}]
    set rows_of [lsort -integer [dict get $group_rows $array]]
    dict set placed_cells $instance [list $ox cap $array]
    foreach terminal $terminals {
        lassign $terminal which direction x1 x2 y layer
        set channel [expr {$direction eq "up" ? [lindex $rows_of end] + 1 : [lindex $rows_of 0]}]
        add_stub cap $channel $direction [dict get $nets $which] [expr {$ox + $x1}] [expr {$ox + $x2}] $y $layer $instance
    }
}

# Ring ties: via1 and a Metal2 stub to the bulk track, at the first place
# along the bottom or top edge clear of the stubs in that half-channel.
proc free_spot {channel side x1 x2} {
    set busy {}
    foreach stub $::stubs {
        lassign $stub sk c direction net sx1 sx2
        if {$c == $channel && $direction eq $side} {lappend busy [list $sx1 $sx2]}
    }
    set x [expr {$x1 + 20}]
    while {$x < $x2 - 60} {
        set moved 0
        foreach span $busy {
            lassign $span a b
            if {$x < $b + 50 && $x + 40 > $a - 50} {
                set x [expr {$b + 50}]
                set moved 1
            }
        }
        if {!$moved} {return $x}
    }
    return ""
}

set ties {}
dict for {group rows_of} $group_rows {
    if {[dict get $group_kind $group] ni {n p}} {continue}
    set rows_of [lsort -integer $rows_of]
    set x1 [dict get $group_x $group]
    set x2 [expr {$x1 + [dict get $group_width $group]}]
    set bulk [dict get $group_bulk $group]
    set bottom [lindex $rows_of 0]
    set top [lindex $rows_of end]
    # the side where the bulk net has a track already comes first
    set sides [list [list $bottom $bottom down [expr {-$clear - $ring_width / 2}]] \
                    [list $top [expr {$top + 1}] up [expr {$row_height($top) + $clear + $ring_width / 2}]]]
    if {$bulk ni $upper($bottom) && $bulk in $lower([expr {$top + 1}])} {set sides [lreverse $sides]}
    set x ""
    foreach side $sides {
        lassign $side k channel direction y
        set x [free_spot $channel $direction $x1 $x2]
        if {$x ne ""} {break}
    }
    if {$x eq ""} {error "no place for the ring tie of group $group"}
    add_stub $k $channel $direction $bulk $x [expr {$x + 40}] $y m2 "ring_$group"
    lappend ties [list $group $k $x $y]
}

# ------------------------------------------------------------------------------
#  Trunks
# ------------------------------------------------------------------------------
# Nets in more than one half-channel get a Metal4 trunk at the median of
# their stubs, moved to the nearest place that clears the other trunks and
# the capacitor stubs over the channels that it spans.

set reach [dict create]
set centres [dict create]
set extent_of [dict create]
foreach stub $stubs {
    lassign $stub k channel direction net x1 x2 y layer instance
    set key "$channel,$direction,$net"
    if {[dict exists $reach $key]} {
        lassign [dict get $reach $key] lo hi
        dict set reach $key [list [expr {min($lo, $x1)}] [expr {max($hi, $x2)}]]
    } else {
        dict set reach $key [list $x1 $x2]
    }
    dict lappend centres $net [expr {($x1 + $x2) / 2}]
    if {[dict exists $extent_of $net]} {
        lassign [dict get $extent_of $net] lo hi
        dict set extent_of $net [list [expr {min($lo, $channel)}] [expr {max($hi, $channel)}]]
    } else {
        dict set extent_of $net [list $channel $channel]
    }
}

set halves [dict create]
for {set k 0} {$k <= $nrows} {incr k} {
    foreach net [concat $lower($k) $upper($k)] {dict incr halves $net}
}
set taken {}
foreach stub $stubs {
    lassign $stub k channel direction net x1 x2 y layer
    if {$layer eq "m4"} {
        set array [lindex [dict get $placed_cells [lindex $stub 8]] 2]
        set rows_of [lsort -integer [dict get $group_rows $array]]
        lappend taken [list $x1 $x2 [lindex $rows_of 0] [expr {[lindex $rows_of end] + 1}] [net_class $net]]
    }
}
set wanted {}
dict for {net count} $halves {
    if {$count > 1} {
        set xs [lsort -integer [dict get $centres $net]]
        lappend wanted [list $net [lindex $xs [expr {[llength $xs] / 2}]]]
    }
}

# trunks of the widest nets first, then by position
set order [lsort -command {apply {{a b} {
    set wa [trunk_width [lindex $a 0]]
    set wb [trunk_width [lindex $b 0]]
    expr {$wa != $wb ? $wb - $wa : [lindex $a 1] - [lindex $b 1]}
}}} $wanted]
set trunk [dict create]
set block_right $widest
foreach item $order {
    lassign $item net x
    set w [trunk_width $net]
    lassign [dict get $extent_of $net] c1 c2
    set class [net_class $net]
    set blocks {}
    foreach span $taken {
        lassign $span a b t1 t2 other
        if {$t2 < $c1 || $t1 > $c2} {continue}
        set gap [expr {[clash $class $other] ? $apart : 100}]
        lappend blocks [list [expr {$a - $gap - $w}] [expr {$b + $gap}]]
    }
    # nearest free left edge to the wanted one
    set want [expr {$x - $w / 2}]
    set candidates [list $want]
    foreach block $blocks {lappend candidates {*}$block}
    set best ""
    foreach c $candidates {
        if {$c < -300} {continue}
        set free 1
        foreach block $blocks {
            lassign $block a b
            if {$c > $a && $c < $b} {set free 0; break}
        }
        if {$free && ($best eq "" || abs($c - $want) < abs($best - $want))} {set best $c}
    }
    dict set trunk $net [expr {$best + $w / 2}]
    lappend taken [list $best [expr {$best + $w}] $c1 $c2 $class]
    set block_right [expr {max($block_right, $best + $w)}]
}
set block_right [expr {$block_right + 300}]

# x extent of a track: its stubs and, if it has one, its trunk; rails run
# across the block to the substrate ring
proc span {k direction net} {
    if {$net in $::rails} {return [list -500 [expr {$::block_right + 500}]]}
    lassign [dict get $::reach "$k,$direction,$net"] lo hi
    set lo [expr {$lo - 60}]
    set hi [expr {$hi + 60}]
    if {[dict exists $::trunk $net]} {
        set tx [dict get $::trunk $net]
        set half [expr {[trunk_width $net] / 2 + 60}]
        set lo [expr {min($lo, $tx - $half)}]
        set hi [expr {max($hi, $tx + $half)}]
    }
    return [list $lo $hi]
}

# ------------------------------------------------------------------------------
#  Channels
# ------------------------------------------------------------------------------
# Tracks of one half-channel are packed left edge first: nets whose spans do
# not overlap share a line, unless one is sensitive and the other switching.
# Lines are stacked switching first in the lower half and last in the upper
# one, so sensitive lines sit at the outer edges, and a sensitive line next
# to a switching one keeps 2 um.

proc line_class {members} {
    set classes [lsort -unique [lmap net $members {net_class $net}]]
    if {"switching" in $classes} {return switching}
    if {"sensitive" in $classes} {return sensitive}
    return neutral
}

proc pack {k direction nets} {
    set spans {}
    foreach net $nets {lappend spans [concat $net [span $k $direction $net]]}
    set lines {}
    foreach item [lsort -integer -index 1 $spans] {
        lassign $item net lo hi
        set placed 0
        for {set i 0} {$i < [llength $lines]} {incr i} {
            lassign [lindex $lines $i] end height members
            if {$lo > $end + 100 && ![clash [net_class $net] [line_class $members]]} {
                lset lines $i [list $hi [expr {max($height, [track_width $net])}] [concat $members $net]]
                set placed 1
                break
            }
        }
        if {!$placed} {lappend lines [list $hi [track_width $net] [list $net]]}
    }
    set rank {sensitive 0 neutral 1 switching 2}
    if {$direction eq "down"} {set rank {switching 0 neutral 1 sensitive 2}}
    return [lsort -command [list apply {{rank a b} {
        expr {[dict get $rank [line_class [lindex $a 2]]] - [dict get $rank [line_class [lindex $b 2]]]}
    }} $rank] $lines]
}

# A rail reached from both sides of a channel takes one line between the two
# halves. Two such rails are stacked only if no stub to the upper one meets
# a stub to the lower one.
proc crossing {k lower_rail upper_rail} {
    set rising {}
    set falling {}
    foreach stub $::stubs {
        lassign $stub sk channel direction net x1 x2
        if {$channel != $k} {continue}
        if {$direction eq "up" && $net eq $upper_rail} {lappend rising [list $x1 $x2]}
        if {$direction eq "down" && $net eq $lower_rail} {lappend falling [list $x1 $x2]}
    }
    foreach a $rising {
        foreach b $falling {
            if {[lindex $a 0] < [lindex $b 1] + 50 && [lindex $b 0] < [lindex $a 1] + 50} {return 1}
        }
    }
    return 0
}

# ring space a row needs above and below it
proc ring_space {k side} {
    set space 0
    foreach item [lindex $::items $k] {
        lassign $item instance key nets group
        if {[dict get $::group_kind $group] ni {n p}} {continue}
        set rows_of [lsort -integer [dict get $::group_rows $group]]
        if {($side eq "below" && [lindex $rows_of 0] == $k) || ($side eq "above" && [lindex $rows_of end] == $k)} {
            set extra [expr {[dict get $::group_kind $group] eq "p" ? $::well_over : 0}]
            set space [expr {max($space, $::ring_margin + $extra)}]
        }
    }
    return $space
}

proc inner {k} {
    # channel k lies inside a ring: both rows hold a strip of one group
    if {$k == 0 || $k >= $::nrows} {return 0}
    foreach item [lindex $::items $k] {
        set group [lindex $item 3]
        if {[dict get $::group_kind $group] in {n p} && [expr {$k - 1}] in [dict get $::group_rows $group]} {return 1}
    }
    return 0
}

set y 0
set rungs {}
for {set k 0} {$k <= $nrows} {incr k} {
    set middle [lmap net $rails {expr {$net in $lower($k) && $net in $upper($k) ? $net : [continue]}}]
    if {[llength $middle] == 2} {
        if {![crossing $k vss vdd]} {
            set middle {vss vdd}
        } elseif {![crossing $k vdd vss]} {
            set middle {vdd vss}
        } else {
            set middle {vss}
        }
    }
    set stack {}
    foreach line [pack $k up [lmap net $lower($k) {expr {$net in $middle ? [continue] : $net}}]] {
        lappend stack [concat up $line]
    }
    foreach net $middle {lappend stack [list both 0 [track_width $net] $net]}
    foreach line [pack $k down [lmap net $upper($k) {expr {$net in $middle ? [continue] : $net}}]] {
        lappend stack [concat down $line]
    }
    set needed [expr {2 * $margin}]
    set previous ""
    foreach line $stack {
        lassign $line direction end height members
        set class [line_class $members]
        if {$previous ne ""} {incr needed [expr {[clash $previous $class] ? $apart : $spacing}]}
        incr needed $height
        set previous $class
    }
    set below [expr {$k > 0 ? [ring_space [expr {$k - 1}] above] : 0}]
    set above [expr {$k < $nrows ? [ring_space $k below] : 0}]
    set rings [expr {$below + $above + ($below && $above ? $group_gap : 0)}]
    if {[inner $k]} {set rings [expr {max($rings, 2 * $clear + $ring_width)}]}
    set height [expr {max($needed, $rings, 2 * $margin)}]
    set ty [expr {$y + ($height - $needed) / 2 + $margin}]
    set tracks($k) {}
    set previous ""
    foreach line $stack {
        lassign $line direction end lineheight members
        set class [line_class $members]
        if {$previous ne ""} {incr ty [expr {[clash $previous $class] ? $apart : $spacing}]}
        foreach net $members {lappend tracks($k) $net [expr {$ty + $lineheight / 2}] $direction}
        incr ty $lineheight
        set previous $class
    }
    if {[inner $k]} {lappend rungs [list $k [expr {$y + $height / 2}]]}
    set channel_base($k) $y
    set y [expr {$y + $height}]
    if {$k < $nrows} {
        set row_base($k) $y
        set y [expr {$y + $row_height($k)}]
    }
}
set block_top $y
foreach net [dict keys $trunk] {
    set ys {}
    for {set k 0} {$k <= $nrows} {incr k} {
        foreach {name ty direction} $tracks($k) {
            if {$name eq $net} {lappend ys $ty}
        }
    }
    dict set halves $net $ys
}

# ------------------------------------------------------------------------------
#  Drawing
# ------------------------------------------------------------------------------

load $topcell -silent
units internal

proc paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc cap_origin {instance} {
    lassign [dict get $::placed_cells $instance] ox tag array
    set rows_of [lsort -integer [dict get $::group_rows $array]]
    set bottom $::row_base([lindex $rows_of 0])
    set top [expr {$::row_base([lindex $rows_of end]) + $::row_height([lindex $rows_of end])}]
    foreach item $::cap_items {
        if {[lindex $item 0] eq $instance} {set key [lindex $item 1]}
    }
    lassign [lindex [cell_terminals $key] 0] ex1 ey1 ex2 ey2
    return [list $ox [expr {($bottom + $top - $ey1 - $ey2) / 2}]]
}

# instances and their own additions
set cell_area 0.0
set cap_area 0.0
proc place {instance key flip px py} {
    box values 0 0 0 0
    if {$flip} {
        getcell $::made($key) v child 0 0 parent $px $py
    } else {
        getcell $::made($key) child 0 0 parent $px $py
    }
    identify $instance
    lassign [oriented $key $flip] extent terminals extras
    foreach extra $extras {
        lassign $extra layer rect
        lassign $rect x1 y1 x2 y2
        paint_box $layer [expr {$px + $x1}] [expr {$py + $y1}] [expr {$px + $x2}] [expr {$py + $y2}]
    }
    lassign $extent x1 y1 x2 y2
    return [expr {($x2 - $x1) * ($y2 - $y1) * 25e-6}]
}

set group_box [dict create]
for {set k 0} {$k < $nrows} {incr k} {
    foreach item [lindex $items $k] {
        lassign $item instance key nets group flip
        lassign [dict get $placed_cells $instance] ox
        lassign [oriented $key $flip] extent
        set py [expr {$row_base($k) - [lindex $extent 1]}]
        set cell_area [expr {$cell_area + [place $instance $key $flip $ox $py]}]
    }
}
foreach item $cap_items {
    lassign $item instance key
    lassign [cap_origin $instance] ox oy
    set cap_area [expr {$cap_area + [place $instance $key 0 $ox $oy]}]
}

foreach bar $bars {
    lassign $bar k x1 y1 x2 y2
    paint_box metal2 $x1 [expr {$row_base($k) + $y1}] $x2 [expr {$row_base($k) + $y2}]
}

# stubs with their vias
set landed [dict create]
foreach stub $stubs {
    lassign $stub k channel direction net x1 x2 y layer instance
    set ty {}
    foreach {name track_y track_direction} $tracks($channel) {
        if {$name eq $net && $track_direction in [list $direction both]} {set ty $track_y}
    }
    if {$k eq "cap"} {
        lassign [cap_origin $instance] ox oy
        set y [expr {$oy + $y}]
    } else {
        set y [expr {$row_base($k) + $y}]
    }
    set ya [expr {min($y - ($layer eq "m4" ? 30 : 0), $ty - 30)}]
    set yb [expr {max($y + ($layer eq "m4" ? 30 : 0), $ty + 30)}]
    set xc [expr {($x1 + $x2) / 2}]
    if {$layer eq "m2"} {
        paint_box metal2 $x1 $ya $x2 $yb
        # Stubs from both sides of a shared rail may land side by side: they
        # are joined in Metal2 and share one via.
        set near ""
        foreach via [dict get [dict merge [dict create "$channel,$net" {}] $landed] "$channel,$net"] {
            lassign $via vx vy
            if {$vy == $ty && abs($vx - $xc) < 120} {set near $vx}
        }
        if {$near ne ""} {
            paint_box metal2 [expr {min($near, $xc) - 20}] [expr {$ty - 30}] [expr {max($near, $xc) + 20}] [expr {$ty + 30}]
        } else {
            paint_box via2 [expr {$xc - 20}] [expr {$ty - 20}] [expr {$xc + 20}] [expr {$ty + 20}]
            dict lappend landed "$channel,$net" [list $xc $ty]
        }
    } else {
        paint_box metal4 $x1 $ya $x2 $yb
        paint_box via3 [expr {$xc - 20}] [expr {$ty - 20}] [expr {$xc + 20}] [expr {$ty + 20}]
    }
}

# tracks, trunks and their vias
set labelled {}
for {set k 0} {$k <= $nrows} {incr k} {
    foreach {net ty direction} $tracks($k) {
        set w [track_width $net]
        lassign [span $k $direction $net] lo hi
        paint_box metal3 $lo [expr {$ty - $w / 2}] $hi [expr {$ty + $w / 2}]
        if {[dict exists $trunk $net]} {
            set tx [dict get $trunk $net]
            set vw [expr {max(40, [trunk_width $net] - 40)}]
            set vh [expr {max(40, $w - 40)}]
            paint_box via3 [expr {$tx - $vw / 2}] [expr {$ty - $vh / 2}] [expr {$tx + $vw / 2}] [expr {$ty + $vh / 2}]
        }
        if {$net in $ports && $net ni $labelled} {
            set lx [expr {$net in $rails ? $lo + 600 : $lo}]
            box values $lx [expr {$ty - $w / 2}] [expr {$lx + 100}] [expr {$ty + $w / 2}]
            label $net c metal3
            port make
            lappend labelled $net
        }
    }
}
foreach net [dict keys $trunk] {
    set ys [dict get $halves $net]
    set tx [dict get $trunk $net]
    set tw [trunk_width $net]
    set w [track_width $net]
    set ylo [expr {[tcl::mathfunc::min {*}$ys] - $w / 2 - 40}]
    set yhi [expr {[tcl::mathfunc::max {*}$ys] + $w / 2 + 40}]
    paint_box metal4 [expr {$tx - $tw / 2}] $ylo [expr {$tx + $tw / 2}] $yhi
}
foreach port $ports {
    if {$port ni $labelled} {error "port $port has no track"}
}

# ------------------------------------------------------------------------------
#  Rings
# ------------------------------------------------------------------------------
# One tap ring around each group, with a rung through every channel inside
# it, so that no device lies more than 20 um from a tap (LU.a, LU.b). PMOS
# groups sit in one n-well each.

proc paint_tap {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "p" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$kind eq "p" ? "nsubdiffcont" : "psubdiffcont"}]
    paint_box $diff $x1 $y1 $x2 $y2
    paint_box $cont [expr {$x1 + 30}] [expr {$y1 + 30}] [expr {$x2 - 30}] [expr {$y2 - 30}]
    paint_box metal1 [expr {$x1 + 20}] [expr {$y1 + 20}] [expr {$x2 - 20}] [expr {$y2 - 20}]
}

dict for {group rows_of} $group_rows {
    set kind [dict get $group_kind $group]
    if {$kind ni {n p}} {continue}
    set rows_of [lsort -integer $rows_of]
    set k1 [lindex $rows_of 0]
    set k2 [lindex $rows_of end]
    set x1 [dict get $group_x $group]
    set x2 [expr {$x1 + [dict get $group_width $group]}]
    set y1 [expr {$row_base($k1) - $ring_margin}]
    set y2 [expr {$row_base($k2) + $row_height($k2) + $ring_margin}]
    set w $ring_width
    paint_tap $kind $x1 $y1 $x2 [expr {$y1 + $w}]
    paint_tap $kind $x1 [expr {$y2 - $w}] $x2 $y2
    paint_tap $kind $x1 $y1 [expr {$x1 + $w}] $y2
    paint_tap $kind [expr {$x2 - $w}] $y1 $x2 $y2
    foreach rung $rungs {
        lassign $rung k ry
        if {$k > $k1 && $k <= $k2} {
            paint_tap $kind $x1 [expr {$ry - $w / 2}] $x2 [expr {$ry + $w / 2}]
        }
    }
    if {$kind eq "p"} {
        paint_box nwell [expr {$x1 - $well_over}] [expr {$y1 - $well_over}] [expr {$x2 + $well_over}] [expr {$y2 + $well_over}]
    }
    dict set group_box $group [list $x1 $y1 $x2 $y2]
}
foreach tie $ties {
    lassign $tie group k x y
    set y [expr {$row_base($k) + $y}]
    paint_box metal1 [expr {$x - 20}] [expr {$y - 40}] [expr {$x + 60}] [expr {$y + 40}]
    paint_box via1 $x [expr {$y - 20}] [expr {$x + 40}] [expr {$y + 20}]
    paint_box metal2 $x [expr {$y - 80}] [expr {$x + 40}] [expr {$y + 80}]
}

# ------------------------------------------------------------------------------
#  Substrate ring
# ------------------------------------------------------------------------------
# A p+ ring around the block, tied to every vss rail that reaches it.

set rx1 -700
set ry1 -700
set rx2 [expr {$block_right + 700}]
set ry2 [expr {$block_top + 700}]
foreach side [list \
        [list $rx1 $ry1 $rx2 [expr {$ry1 + 200}]] \
        [list $rx1 [expr {$ry2 - 200}] $rx2 $ry2] \
        [list $rx1 $ry1 [expr {$rx1 + 200}] $ry2] \
        [list [expr {$rx2 - 200}] $ry1 $rx2 $ry2]] {
    lassign $side x1 y1 x2 y2
    paint_box psubdiff $x1 $y1 $x2 $y2
    paint_box psubdiffcont [expr {$x1 + 60}] [expr {$y1 + 60}] [expr {$x2 - 60}] [expr {$y2 - 60}]
}
for {set k 0} {$k <= $nrows} {incr k} {
    foreach {net ty direction} $tracks($k) {
        if {$net ne "vss"} {continue}
        foreach x [list [expr {$rx1 + 100}] [expr {$rx2 - 100}]] {
            paint_box metal3 [expr {min($x, -500) - 100}] [expr {$ty - 100}] [expr {max($x, $block_right + 500) + 100}] [expr {$ty + 100}]
            paint_box metal2 [expr {$x - 80}] [expr {$ty - 80}] [expr {$x + 80}] [expr {$ty + 80}]
            paint_box via2 [expr {$x - 20}] [expr {$ty - 20}] [expr {$x + 20}] [expr {$ty + 20}]
            paint_box via1 [expr {$x - 20}] [expr {$ty - 20}] [expr {$x + 20}] [expr {$ty + 20}]
            paint_box metal1 [expr {$x - 80}] [expr {$ty - 80}] [expr {$x + 80}] [expr {$ty + 80}]
        }
    }
}

# ------------------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------------------

# track list for review: channel, half, net, y, x from, x to (um)
set file [open $topcell.tracks w]
for {set k 0} {$k <= $nrows} {incr k} {
    foreach {net ty direction} $tracks($k) {
        lassign [span $k $direction $net] lo hi
        puts $file [format "%2d %-4s %-10s %9.3f %9.3f %9.3f" $k $direction $net \
                        [expr {$ty * 0.005}] [expr {$lo * 0.005}] [expr {$hi * 0.005}]]
    }
}
dict for {net tx} $trunk {
    puts $file [format "trunk %-10s %9.3f" $net [expr {$tx * 0.005}]]
}
close $file

# array patterns for review: columns and gates of every strip
set file [open $topcell.arrays w]
dict for {array plan} $plans {
    lassign $plan kind finger length bulk strips
    set k 0
    foreach strip $strips {
        lassign $strip columns gates
        puts $file "$array strip $k columns: $columns"
        puts $file "$array strip $k gates:   $gates"
        incr k
    }
}
close $file

# cells for review: instance, row, x, width, height (um)
set file [open $topcell.cells w]
for {set k 0} {$k < $nrows} {incr k} {
    foreach item [lindex $items $k] {
        lassign $item instance key nets group flip
        lassign [oriented $key $flip] extent
        lassign $extent x1 y1 x2 y2
        lassign [dict get $placed_cells $instance] ox
        puts $file [format "%-12s %2d %8.3f %8.3f %8.3f" $instance $k [expr {($ox + $x1) * 0.005}] \
                        [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
    }
}
close $file

# rows for review: channel height below, row height, row width (um)
set file [open $topcell.rows w]
for {set k 0} {$k < $nrows} {incr k} {
    puts $file [format "%2d %8.3f %8.3f %8.3f" $k [expr {($row_base($k) - $channel_base($k)) * 0.005}] \
                    [expr {$row_height($k) * 0.005}] [expr {$cursor($k) * 0.005}]]
}
close $file

set block_area [expr {($rx2 - $rx1) * ($ry2 - $ry1) * 25e-6}]
puts [format "layout: block %.1f by %.1f um, %.0f um2" [expr {($rx2 - $rx1) * 0.005}] \
          [expr {($ry2 - $ry1) * 0.005}] $block_area]
puts [format "layout: device cells %.0f um2 (MOS and resistors), MIM cells %.0f um2 over the arrays" \
          $cell_area $cap_area]
puts [format "layout: block over device cells %.2f, over device and MIM cells %.2f" \
          [expr {$block_area / $cell_area}] [expr {$block_area / ($cell_area + $cap_area)}]]

# make layout writes the GDS from the saved views in a second Magic run,
# because writing it from the cells painted here crashed Magic 8.3 on the
# larger mirror units.
save $topcell
quit -noprompt
