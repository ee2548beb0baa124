# ---------------------------------------------------------------------------
# comparator_core.tcl  draws the comparator core from the kit's devices
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#   layout/comparator_core.tcl
# writes build/layout/comparator_core.mag and build/layout/comparator_core.gds.
#
# Every device finger is one nf=1 device from the kit's generator. Rows run
# left to right about x = 0; a row's right half mirrors its left half, so each
# P-side net has an N-side twin with the same wiring. Each row has a channel of
# gate tracks below it and a channel of source/drain tracks above it (metal2),
# reached by metal1 stubs; vertical metal3 spines join a net's tracks.

# ------------------------------- sizes --------------------------------------
# Taken from build/xschem/comparator_core.spice. W is the device's total
# width; each finger is one nf=1 device of width W/fingers.
# device   model          W      L     fingers  drain    gate     source
set devices {
  MTAIL1   pfet_01v8      4      1     1        TAIL     VBP      VDD
  MTAIL2   pfet_01v8      4      1     1        TAIL     VBP      VDD
  MTAIL3   pfet_01v8      4      1     1        TAIL     VBP      VDD
  MTAIL4   pfet_01v8      4      1     1        TAIL     VBP      VDD
  MINP     pfet_01v8      48     0.18  8        ON       INP      TAIL
  MINN     pfet_01v8      48     0.18  8        OP       INN      TAIL
  MLOADP   nfet_01v8      3.75   0.5   1        OP       OP       VSS
  MLOADN   nfet_01v8      3.75   0.5   1        ON       ON       VSS
  MFBP     nfet_01v8      2.25   0.5   1        OP       ON       VSS
  MFBN     nfet_01v8      2.25   0.5   1        ON       OP       VSS
  MINJP    nfet_01v8      6      0.25  2        IP       ON       VSS
  MINJN    nfet_01v8      6      0.25  2        IN       OP       VSS
  MSTP     nfet_01v8      0.42   0.15  1        LP       EN       IP
  MSTN     nfet_01v8      0.42   0.15  1        LN       EN       IN
  MDUP     nfet_01v8      0.42   0.15  1        VDD      ENB      IP
  MDUN     nfet_01v8      0.42   0.15  1        VDD      ENB      IN
  MTAIL    nfet_01v8      1      0.3   2        T        EN       VSS
  MXNP     nfet_01v8      4      0.3   1        LP       LN       T
  MXNN     nfet_01v8      4      0.3   1        LN       LP       T
  MXPP     pfet_01v8      8      0.3   2        LP       LN       VDD
  MXPN     pfet_01v8      8      0.3   2        LN       LP       VDD
  MPREP    pfet_01v8      0.42   0.15  1        LP       EN       VDD
  MPREN    pfet_01v8      0.42   0.15  1        LN       EN       VDD
  MEQN     nfet_01v8_lvt  1.26   0.15  1        LP       EQ       LN
  MEQDP    nfet_01v8_lvt  0.95   0.15  1        LP       EQB      LP
  MEQDN    nfet_01v8_lvt  0.95   0.15  1        LN       EQB      LN
  MEQP     pfet_01v8_lvt  0.84   0.35  1        LP       EQB      LN
  MEQDPP   pfet_01v8_lvt  0.42   0.35  1        LP       EQ       LP
  MEQDPN   pfet_01v8_lvt  0.42   0.35  1        LN       EQ       LN
  MNENB    nfet_01v8      0.42   0.15  1        ENB      EN       VSS
  MPENB    pfet_01v8      0.84   0.15  1        ENB      EN       VDD
  MNDLY1   nfet_01v8      0.42   1.15  1        D1       EN       VSS
  MPDLY1   pfet_01v8      0.42   1.15  1        D1       EN       VDD
  MNDLY2   nfet_01v8      0.42   1.15  1        D2       D1       VSS
  MPDLY2   pfet_01v8      0.42   1.15  1        D2       D1       VDD
  MNDLY3   nfet_01v8      0.42   1.15  1        D3       D2       VSS
  MPDLY3   pfet_01v8      0.42   1.15  1        D3       D2       VDD
  MNDLY4   nfet_01v8      0.42   1.15  1        D4       D3       VSS
  MPDLY4   pfet_01v8      0.42   1.15  1        D4       D3       VDD
  MNDLY5   nfet_01v8      0.42   0.15  1        DB       D4       VSS
  MPDLY5   pfet_01v8      0.84   0.15  1        DB       D4       VDD
  MNDLY6   nfet_01v8      0.42   0.15  1        D        DB       VSS
  MPDLY6   pfet_01v8      0.84   0.15  1        D        DB       VDD
  MSKN     nfet_01v8      0.42   0.15  1        DBS      VDD      DB
  MSKP     pfet_01v8      0.84   0.15  1        DBS      VSS      DB
  MNAEQ    nfet_01v8      0.84   0.15  1        EQ       EN       EQ_mid
  MNBEQ    nfet_01v8      0.84   0.15  1        EQ_mid   D        VSS
  MPAEQ    pfet_01v8      0.84   0.15  1        EQ       EN       VDD
  MPBEQ    pfet_01v8      0.84   0.15  1        EQ       D        VDD
  MNAEQB   nfet_01v8      0.42   0.15  1        EQB      ENB      VSS
  MNBEQB   nfet_01v8      0.42   0.15  1        EQB      DBS      VSS
  MPAEQB   pfet_01v8      1.68   0.15  1        EQB_mid  ENB      VDD
  MPBEQB   pfet_01v8      1.68   0.15  1        EQB      DBS      EQB_mid
  MDETP    nfet_01v8      0.42   0.15  1        XP       LP       LN
  MGATP    nfet_01v8      0.42   0.15  1        SETB     EN       XP
  MHOLDP   pfet_01v8      0.42   0.15  1        SETB     EN       VDD
  MPULP    pfet_01v8      0.42   0.15  1        SETB     LP       VDD
  MDETN    nfet_01v8      0.42   0.15  1        XN       LN       LP
  MGATN    nfet_01v8      0.42   0.15  1        RSTB     EN       XN
  MHOLDN   pfet_01v8      0.42   0.15  1        RSTB     EN       VDD
  MPULN    pfet_01v8      0.42   0.15  1        RSTB     LN       VDD
  MNAQ     nfet_01v8      1.26   0.15  1        DOUT     SETB     Q_mid
  MNBQ     nfet_01v8      1.26   0.15  1        Q_mid    DOUTB    VSS
  MPAQ     pfet_01v8      0.84   0.15  1        DOUT     SETB     VDD
  MPBQ     pfet_01v8      0.84   0.15  1        DOUT     DOUTB    VDD
  MNAQB    nfet_01v8      0.84   0.15  1        DOUTB    RSTB     QB_mid
  MNBQB    nfet_01v8      0.84   0.15  1        QB_mid   DOUT     VSS
  MPAQB    pfet_01v8      0.84   0.15  1        DOUTB    RSTB     VDD
  MPBQB    pfet_01v8      0.84   0.15  1        DOUTB    DOUT     VDD
}

# ------------------------------- rows ---------------------------------------
# Bottom to top. Each device's fingers are shared out evenly over its places.
# Left, centre and right parts; the right part's fingers are mirrored, so the
# drain of a P-side finger and of its N-side twin both face outward.
# "dummy" is a finger sized as its neighbour, tied off to the row's rail.
# row        kind  left                                   centre  right
set rows {
  sr_n       n  {MDETP MGATP MNAQ MNBQ}                 {}      {MNBQB MNAQB MGATN MDETN}
  sr_p       p  {MPULP MHOLDP MPAQ MPBQ}                {}      {MPBQB MPAQB MHOLDN MPULN}
  eq_p       p  {MPENB MPDLY1 MPDLY2 MPDLY3 MPDLY4 MPDLY5 MPDLY6 MSKP
                 MPBEQ MPAEQ MPAEQB MPBEQB} {} {}
  eq_n       n  {MNENB MNDLY1 MNDLY2 MNDLY3 MNDLY4 MNDLY5 MNDLY6 MSKN
                 MNBEQ MNAEQ MNAEQB MNBEQB} {} {}
  loads      n  {dummy MFBP MLOADP}                     {}      {MLOADN MFBN dummy}
  latch_n    n  {dummy MDUP MSTP MINJP MXNP MTAIL MEQDP} {MEQN} {MEQDN MTAIL MXNN MINJN MSTN MDUN dummy}
  latch_p    p  {dummy MPREP MXPP MEQDPP}               {MEQP}  {MEQDPN MXPN MPREN dummy}
  pair_lower p  {dummy MINP MINN}                       {}      {MINN MINP dummy}
  pair_upper p  {dummy MINN MINP}                       {}      {MINP MINN dummy}
  tail       p  {dummy MTAIL1 MTAIL2}                   {}      {MTAIL3 MTAIL4 dummy}
}

# ------------------------------- nets ---------------------------------------
# Track order in a channel, first nearest the devices' own side. A "|" is a
# shield track of the row's rail, so that each twin pair has the same
# neighbours; nets not named here follow in alphabetical order.
set track_order {VSS VDD | OP ON | LP LN | IP IN | INP INN | XP XN | SETB RSTB |
                 DOUT DOUTB | T TAIL EN ENB EQ EQB VBP}
# Metal3 spines join a net's tracks. Twin pairs take slots mirrored about
# x = 0 (P side left); centre nets take x = 0, or a mirrored pair of slots;
# the rails run at both outer edges; any other net takes the free slot
# nearest its own devices, so the delay chain keeps short wires.
set twins   {OP ON  LP LN  INP INN  DOUT DOUTB}
set centred {EQ EQB EN ENB TAIL}
set edges   {VSS VDD}
# Labels: the ports, and inner nets that benches probe (flat names).
set ports {INP INN VBP EN LP LN EQ DOUT DOUTB VDD VSS}
set probes {OP OP  ON ON  TAIL xpre_tail}
# Spines that run to the core's top edge, where the lines arrive.
set to_top {INP INN}

# ------------------------------- rules --------------------------------------
set unit_gap   0.30   ;# between fingers of one flavour
set flavour_gap 0.80  ;# between lvt and standard fingers (implant edges)
set track_w    0.30   ;# metal2 track
set track_p    0.46
set stub_w     0.26   ;# metal1 stub
set spine_w    0.40   ;# metal3 spine
set spine_p    0.70
set out_dir    build/layout

# ------------------------------- helpers ------------------------------------
proc grid {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Metal1 stub to a metal2 track.
proc via1_at {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Metal2 track to a metal3 spine.
proc via2_at {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# A tap strip along a row: substrate (n row) or well (p row) contacts on
# local interconnect, with a metal1 pad at each end.
proc tap_strip {kind x1 x2 y} {
    if {$kind eq "n"} {set contact psc; set diff psd} else {set contact nsc; set diff nsd}
    rect $diff [expr {$x1 - 0.12}] [expr {$y - 0.125}] [expr {$x2 + 0.12}] [expr {$y + 0.125}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    foreach x [list [expr {$x1 + 0.085}] [expr {$x2 - 0.085}]] {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# One kit device of one finger; returns its cell and the places of its
# metal1 terminals, read back from the drawn cell.
proc finger_cell {model w l} {
    global cache
    set key "$model $w $l"
    if {[info exists cache($key)]} {return $cache($key)}
    # The generator reads the box in internal units.
    units internal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
                  w $w l $l nf 1 m 1 guard 0 topc 0 botc 1]
    units microns
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set sx [expr {$l / 2.0 + [dict get $sky130::ruleset gate_to_diffcont]}]
    box values ${sx}um ${y1}um ${sx}um ${y2}um
    box grow c 0.005um
    select clear; select area metal1
    lassign [select bbox] - stripe_lo - stripe_hi
    box values 0um ${y1}um 0um ${y2}um
    box grow c 0.005um
    select clear; select area metal1
    lassign [select bbox] - gate_lo - gate_hi
    select clear
    set cache($key) [dict create cell $cell x1 $x1 y1 $y1 width [expr {$x2 - $x1}] \
        height [expr {$y2 - $y1}] sx $sx stripe_hi $stripe_hi gate_y [expr {($gate_lo + $gate_hi) / 2.0}]]
    load comparator_core
    return $cache($key)
}

proc mirror_net {name} {
    if {[regexp {^(.*)P$} $name - stem]} {return ${stem}N}
    if {[regexp {^(.*)N$} $name - stem]} {return ${stem}P}
    return $name
}

# ------------------------------- draw ---------------------------------------
units microns
cellname create comparator_core
load comparator_core
drc off

foreach {name model w l fingers d g s} $devices {
    dict set device $name [dict create model $model w $w l $l fingers $fingers d $d g $g s $s]
    set places($name) 0
}
foreach {row kind left centre right} $rows {
    foreach name [concat $left $centre $right] {
        if {$name ne "dummy"} {incr places($name)}
    }
}
foreach name [dict keys $device] {
    set fingers [dict get $device $name fingers]
    if {$places($name) == 0 || $fingers % $places($name) != 0} {
        error "$name: $fingers fingers do not share out over $places($name) places"
    }
}

# Fingers of each row, left to right: model w l drain gate source.
proc row_fingers {kind left centre right} {
    global device places
    set rail [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set list {}
    foreach part {left centre right} flip {0 0 1} {
        foreach name [set $part] {
            if {$name eq "dummy"} {lappend list dummy; continue}
            set d [dict get $device $name]
            set count [expr {[dict get $d fingers] / $places($name)}]
            set w [expr {[dict get $d w] / double([dict get $d fingers])}]
            set nets [list [dict get $d d] [dict get $d g] [dict get $d s]]
            if {$flip} {set nets [lreverse $nets]}
            for {set i 0} {$i < $count} {incr i} {
                lappend list [list [dict get $d model] $w [dict get $d l] {*}$nets]
            }
        }
    }
    for {set i 0} {$i < [llength $list]} {incr i} {
        if {[lindex $list $i] ne "dummy"} continue
        set near [lindex $list [expr {$i == 0 ? 1 : $i - 1}]]
        lset list $i [list [lindex $near 0] [lindex $near 1] [lindex $near 2] $rail $rail $rail]
    }
    return $list
}

proc in_order {nets} {
    global track_order
    set list {}
    foreach net [concat $track_order | [lsort $nets]] {
        if {$net eq "|"} {
            if {[llength $list] && [lindex $list end] ni {| VSS VDD}} {lappend list |}
        } elseif {$net in $nets && $net ni $list} {
            lappend list $net
        }
    }
    if {[lindex $list end] eq "|"} {set list [lrange $list 0 end-1]}
    return $list
}

# Place the rows; record each terminal as net, x and the channel it joins.
set y 0.0
set channel 0
set nwell_top ""
set shields {}
foreach {row kind left centre right} $rows {
    set fingers [row_fingers $kind $left $centre $right]
    set rail [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set gate_nets {}; set sd_nets [list $rail]
    set width 0.0; set last ""
    foreach f $fingers {
        lassign $f model w l d g s
        set c [finger_cell $model $w $l]
        if {$last ne ""} {
            set width [expr {$width + ($model eq $last ? $unit_gap : $flavour_gap)}]
        }
        set width [expr {$width + [dict get $c width]}]
        set last $model
        lappend gate_nets $g; lappend sd_nets $d $s
    }
    set gate_nets [in_order [lsort -unique $gate_nets]]
    set sd_nets [in_order [lsort -unique $sd_nets]]

    # Gate channel below the row, nearest track last.
    set gate_channel $channel; incr channel
    set i 0
    foreach net [lreverse $gate_nets] {
        set ty [expr {$y + 0.3 + $i * $track_p}]
        if {$net eq "|"} {lappend shields [list $ty $rail]} else {dict set track $gate_channel $net $ty}
        incr i
    }
    set row_y [expr {$y + 0.3 + ($i - 1) * $track_p + 0.65}]

    set x [grid [expr {-$width / 2.0}]]
    set row_left $x
    set top $row_y; set last ""
    foreach f $fingers {
        lassign $f model w l d g s
        set c [finger_cell $model $w $l]
        if {$last ne ""} {
            set x [expr {$x + ($model eq $last ? $unit_gap : $flavour_gap)}]
        }
        set last $model
        box values [grid $x]um [grid $row_y]um [grid $x]um [grid $row_y]um
        getcell [dict get $c cell]
        set origin [expr {[grid $x] - [dict get $c x1]}]
        set lift [expr {[grid $row_y] - [dict get $c y1]}]
        set stripe_top [expr {$lift + [dict get $c stripe_hi]}]
        set sx [dict get $c sx]
        lappend terminals($gate_channel) [list $g $origin [expr {$lift + [dict get $c gate_y]}] down]
        lappend pending [list $d [expr {$origin - $sx}] $stripe_top]
        lappend pending [list $s [expr {$origin + $sx}] $stripe_top]
        set top [expr {max($top, [grid $row_y] + [dict get $c height])}]
        set x [expr {$x + [dict get $c width]}]
    }
    set row_right $x

    # Tap strip and the source/drain channel above the row.
    set sd_channel $channel; incr channel
    set tap_y [expr {$top + 0.3}]
    set tap_left [expr {$row_left - 0.6}]
    set tap_right [expr {$row_right + 0.6}]
    tap_strip $kind $tap_left $tap_right $tap_y
    foreach t $pending {
        lappend terminals($sd_channel) [list {*}$t up]
    }
    set pending {}
    foreach xt [list [expr {$tap_left + 0.085}] [expr {$tap_right - 0.085}]] {
        lappend terminals($sd_channel) [list $rail $xt $tap_y up]
    }
    set i 0
    foreach net $sd_nets {
        set ty [expr {$tap_y + 0.75 + $i * $track_p}]
        if {$net eq "|"} {lappend shields [list $ty $rail]} else {dict set track $sd_channel $net $ty}
        incr i
    }
    if {$kind eq "p"} {
        set well_bottom [expr {$nwell_top ne "" ? $nwell_top : $row_y}]
        rect nwell [expr {$tap_left - 0.4}] $well_bottom [expr {$tap_right + 0.4}] [expr {$tap_y + 0.45}]
        set nwell_top [expr {$tap_y + 0.45}]
    } else {
        set nwell_top ""
    }
    lappend extent_left $tap_left
    lappend extent_right $tap_right
    set y [expr {$tap_y + 0.75 + ($i - 1) * $track_p + 0.8}]
}
set core_top $y

# Spines: a net whose tracks lie in two or more channels, or that must reach
# the top edge. Slots are spine_p apart; a slot holds spines of disjoint
# heights.
set left_edge [expr {[tcl::mathfunc::min {*}$extent_left] - 1.0}]
set right_edge [expr {[tcl::mathfunc::max {*}$extent_right] + 1.0}]
foreach ch [dict keys $track] {
    foreach net [dict keys [dict get $track $ch]] {
        lappend spans($net) [dict get $track $ch $net]
    }
    foreach t $terminals($ch) { lappend reach([lindex $t 0]) [lindex $t 1] }
}
foreach shield $shields {
    lassign $shield ty rail
    lappend spans($rail) $ty
}
proc span_of {net} {
    global spans to_top core_top
    set lo [expr {[tcl::mathfunc::min {*}$spans($net)] - 0.2}]
    set hi [expr {[tcl::mathfunc::max {*}$spans($net)] + 0.2}]
    if {$net in $to_top} {set hi $core_top}
    return [list $lo $hi]
}
proc free {slot span} {
    global used
    lassign $span lo hi
    if {![info exists used($slot)]} {return 1}
    foreach taken $used($slot) {
        lassign $taken a b
        if {$lo < $b + 0.6 && $hi > $a - 0.6} {return 0}
    }
    return 1
}
proc take {net slot x} {
    global used spine spine_w
    set span [span_of $net]
    lappend used($slot) $span
    lappend spine($net) [list $x {*}$span]
    rect m3 [expr {$x - $spine_w / 2}] [lindex $span 0] [expr {$x + $spine_w / 2}] [lindex $span 1]
}
set needed {}
foreach net [array names spans] {
    if {[llength $spans($net)] > 1 || $net in $to_top} {lappend needed $net}
}
foreach {p n} $twins {
    if {$p ni $needed} continue
    set k 1
    while {![free $k [span_of $p]] || ![free -$k [span_of $n]]} {incr k}
    take $p -$k [expr {-$k * $spine_p}]
    take $n $k [expr {$k * $spine_p}]
}
foreach net $centred {
    if {$net ni $needed} continue
    if {[free 0 [span_of $net]]} {take $net 0 0.0; continue}
    set k 1
    while {![free $k [span_of $net]] || ![free -$k [span_of $net]]} {incr k}
    take $net -$k [expr {-$k * $spine_p}]
    take $net $k [expr {$k * $spine_p}]
}
foreach net $edges {
    set k 0
    while {![free L$k [span_of $net]] || ![free R$k [span_of $net]]} {incr k}
    take $net L$k [expr {$left_edge - $k * $spine_p}]
    take $net R$k [expr {$right_edge + $k * $spine_p}]
}
foreach net [lsort $needed] {
    if {[info exists spine($net)]} continue
    set sum 0.0
    foreach x $reach($net) { set sum [expr {$sum + $x}] }
    set home [expr {round($sum / [llength $reach($net)] / $spine_p)}]
    for {set d 0} {1} {incr d} {
        if {[free [expr {$home + $d}] [span_of $net]]} {set k [expr {$home + $d}]; break}
        if {[free [expr {$home - $d}] [span_of $net]]} {set k [expr {$home - $d}]; break}
    }
    take $net $k [expr {$k * $spine_p}]
}

# Tracks, stubs and vias.
foreach ch [lsort -integer [dict keys $track]] {
    foreach net [dict keys [dict get $track $ch]] {
        set ty [dict get $track $ch $net]
        set xs {}
        foreach t $terminals($ch) {
            lassign $t tnet tx tyy dir
            if {$tnet ne $net} continue
            lappend xs $tx
            if {$dir eq "up"} {
                rect m1 [expr {$tx - $stub_w / 2}] [expr {$tyy - 0.1}] [expr {$tx + $stub_w / 2}] $ty
            } else {
                rect m1 [expr {$tx - $stub_w / 2}] $ty [expr {$tx + $stub_w / 2}] [expr {$tyy + 0.1}]
            }
            via1_at $tx $ty
        }
        if {[info exists spine($net)]} {
            foreach sp $spine($net) {
                lappend xs [lindex $sp 0]
                via2_at [lindex $sp 0] $ty
            }
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        rect m2 $x1 [expr {$ty - $track_w / 2}] $x2 [expr {$ty + $track_w / 2}]
        if {![info exists label_at($net)]} {
            set label_at($net) [list m2 [expr {($x1 + $x2) / 2}] $ty]
        }
    }
}

# Shield tracks, from the rail's left spine to its right one.
foreach shield $shields {
    lassign $shield ty rail
    set xs {}
    foreach sp $spine($rail) {
        lappend xs [lindex $sp 0]
        via2_at [lindex $sp 0] $ty
    }
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - $track_w / 2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + $track_w / 2}]
}

# Labels on metal in the top cell: ports, then the probed inner nets.
proc place_label {text net} {
    global spine label_at
    if {[info exists spine($net)]} {
        lassign [lindex $spine($net) 0] xs lo hi
        box values [grid [expr {$xs - 0.1}]]um [grid [expr {$hi - 0.3}]]um [grid [expr {$xs + 0.1}]]um [grid [expr {$hi - 0.1}]]um
        label $text c m3
    } else {
        lassign $label_at($net) layer x y
        box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
        label $text c $layer
    }
}
set index 0
foreach net $ports {
    place_label $net $net
    port make [incr index]
}
foreach {net text} $probes { place_label $text $net }

select top cell
lassign [box values] x1 y1 x2 y2
puts "comparator_core: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um,\
 [format %.1f [expr {($x2 - $x1) * ($y2 - $y1)}]] um^2"

# Magic names a cell after the path it is saved to, so save from its folder.
file mkdir $out_dir
cd $out_dir
foreach cell [cellname list allcells] {
    if {[string match sky130_fd_pr__* $cell]} {
        load $cell
        save $cell
    }
}
load comparator_core
save comparator_core
gds write comparator_core.gds
quit -noprompt
