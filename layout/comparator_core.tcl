# ---------------------------------------------------------------------------
# comparator_core.tcl  draws the comparator core from the kit's devices
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#   layout/comparator_core.tcl
# writes build/layout/comparator_core.mag and build/layout/comparator_core.gds.
#
# Analog rows: every device finger is one nf=1 device from the kit's
# generator. Rows run left to right about x = 0; a row's right half mirrors
# its left half, so each P-side net has an N-side twin with the same wiring.
# Each row has a channel of gate tracks below it and a channel of source/drain
# tracks above it (metal2), reached by metal1 stubs; vertical metal3 spines
# join a net's tracks. The upper input pair row is drawn upside down, so both
# pair rows' drains meet in one channel, with the loads and the injection
# pair in the row just below. Wires are of minimum width.
# Logic row: the EQ delay chain, its gates and the SR stage's output NANDs
# drawn as one standard-cell style row (N under P, gates joined through a
# local-interconnect channel), so that each stage-to-stage node is a micron
# or two of li.

# ------------------------------- sizes --------------------------------------
# Taken from build/xschem/comparator_core.spice. W is the device's total
# width; each finger is one nf=1 device of width W/fingers.
# device   model          W      L     fingers  drain    gate     source
set devices {
  MTAIL1   pfet_01v8      4      1     1        TAIL     VBP      VDD
  MTAIL2   pfet_01v8      4      1     1        TAIL     VBP      VDD
  MTAIL3   pfet_01v8      4      1     1        TAIL     VBP      VDD
  MTAIL4   pfet_01v8      4      1     1        TAIL     VBP      VDD
  MINP     pfet_01v8      96     0.18  16       ON       INP      TAIL
  MINN     pfet_01v8      96     0.18  16       OP       INN      TAIL
  MLOADP   nfet_01v8      7.5    1     2        OP       OP       VSS
  MLOADN   nfet_01v8      7.5    1     2        ON       ON       VSS
  MFBP     nfet_01v8      5.2    1     2        OP       ON       VSS
  MFBN     nfet_01v8      5.2    1     2        ON       OP       VSS
  MRST     nfet_01v8      1      0.15  1        OP       PR       ON
  MINJP    nfet_01v8      18     0.25  4        IP       ON       VSS
  MINJN    nfet_01v8      18     0.25  4        IN       OP       VSS
  MSTP     nfet_01v8      0.42   0.15  1        LP       EN       IP
  MSTN     nfet_01v8      0.42   0.15  1        LN       EN       IN
  MDUP     nfet_01v8      0.42   0.15  1        VDD      ENB      IP
  MDUN     nfet_01v8      0.42   0.15  1        VDD      ENB      IN
  MTAIL    nfet_01v8      0.75   0.3   1        T        EN       VSS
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
  MNDLY1   nfet_01v8      0.42   0.9   1        D1       EN       VSS
  MPDLY1   pfet_01v8      0.42   0.9   1        D1       EN       VDD
  MNDLY2   nfet_01v8      0.42   0.9   1        D2       D1       VSS
  MPDLY2   pfet_01v8      0.42   0.9   1        D2       D1       VDD
  MNDLY3   nfet_01v8      0.42   0.9   1        D3       D2       VSS
  MPDLY3   pfet_01v8      0.42   0.9   1        D3       D2       VDD
  MNDLY4   nfet_01v8      0.42   0.9   1        D4       D3       VSS
  MPDLY4   pfet_01v8      0.42   0.9   1        D4       D3       VDD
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
  MNAPR    nfet_01v8      0.42   0.15  1        PR       EN       VSS
  MNBPR    nfet_01v8      0.42   0.15  1        PR       DB       VSS
  MPAPR    pfet_01v8      0.84   0.15  1        PR_mid   EN       VDD
  MPBPR    pfet_01v8      0.84   0.15  1        PR       DB       PR_mid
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
# drain of a P-side finger and of its N-side twin both face outward. A device
# named on both sides has one finger each side of the axis (common centroid).
# "dummy" is a finger sized as its neighbour, tied off to the row's rail.
# Latch block: every device on LP and LN in two rows just above the logic
# row that drives EQ and EQB, the P row drawn upside down on the N row's
# source/drain channel. Latch halves are mirrored (one side each). The SR
# stage's P-side inputs (MDETP, MGATP, MPULP, MHOLDP) sit right of the axis,
# by the other gates on LP, so that each LP track runs on one side only.
# MTAIL, one finger, shares the centre with MEQN.
# row        kind   left                                  centre  right
set rows {
  logic      logic  {}                                    {}      {}
  latch_n    n  {dummy MGATN MDUP MSTP MDETN MXNP MEQDP} {MEQN MTAIL} {MEQDN MXNN MDETP MSTN MDUN MGATP dummy}
  latch_p    p^ {dummy MHOLDN MPREP MPULN MXPP MEQDPP}    {MEQP}        {MEQDPN MXPN MPULP MPREN MHOLDP dummy}
  loads      n  {dummy MINJP MINJN MFBP MLOADP MLOADN MFBN} {MRST}  {MFBN MLOADN MLOADP MFBP MINJN MINJP dummy}
  pair_lower p  {dummy MINP MINN}                          {}      {MINN MINP dummy}
  pair_upper p^ {dummy MINN MINP}                          {}      {MINP MINN dummy}
  tail       p  {dummy MTAIL1 MTAIL2}                      {}      {MTAIL3 MTAIL4 dummy}
}

# Logic row, left to right: one column a gate, its N device under its P
# device. A name ending in ~ puts the drain on the left, else the source.
# Neighbours that meet on one net (and one width) share that diffusion.
# column: N device   P device
set logic {
  MNENB~   MPENB~
  MNDLY1   MPDLY1
  MNDLY2~  MPDLY2~
  MNDLY3   MPDLY3
  MNDLY4~  MPDLY4~
  MNDLY5   MPDLY5
  MSKN     MSKP
  MNDLY6~  MPDLY6~
  MNBEQ    MPBEQ
  MNAEQ    MPAEQ~
  MNAPR    MPAPR
  MNBPR~   MPBPR
  MNAEQB   MPAEQB
  MNBEQB~  MPBEQB
  MNBQ     MPBQ
  MNAQ     MPAQ~
  MNBQB    MPBQB
  MNAQB    MPAQB~
}

# ------------------------------- nets ---------------------------------------
# Track order in a channel, first nearest the devices' own side. A "|" is a
# shield track of the row's rail, so that each twin pair has the same
# neighbours; nets not named here follow in alphabetical order.
set track_order {VSS VDD | OP ON | LP LN | IP IN | INP INN | XP XN | SETB RSTB |
                 DOUT DOUTB | T TAIL EN ENB EQ PR EQB VBP}
# Quiet nets: an empty track and an empty spine slot each side, as their
# load sets the latch's regeneration time.
set quiet {LP LN}
# Metal3 spines join a net's tracks. Twin pairs take slots mirrored about
# x = 0 (P side left); centre nets take x = 0, or a mirrored pair of slots;
# the rails run at both outer edges; any other net takes the free slot
# nearest its own devices.
set twins   {OP ON  LP LN  INP INN  DOUT DOUTB  IP IN  XN XP  RSTB SETB}
set centred {EQ EN TAIL EQB}
set edges   {VSS VDD}
# Labels: the ports, and inner nets that benches probe (flat names).
set ports {INP INN VBP EN LP LN EQ DOUT DOUTB VDD VSS}
set probes {OP OP  ON ON  TAIL xpre_tail}
# Spines that run to the core's top edge, where the lines arrive.
set to_top {INP INN}

# ------------------------------- rules --------------------------------------
set unit_gap   0.30   ;# between fingers of one flavour
set flavour_gap 0.80  ;# between lvt and standard fingers (implant edges)
set track_w    0.14   ;# metal2 track
set track_p    0.46
set stub_w     0.14   ;# metal1 stub
set spine_w    0.30   ;# metal3 spine
set spine_p    0.70
set out_dir    build/layout
# logic row
set lc_gap     0.08   ;# gate edge to contact edge (0.055 rule; room for gate pads)
set lc_end     0.08   ;# diffusion past an end contact
set lc_island  0.34   ;# between diffusion islands
set lc_track   0.45   ;# li track pitch in the channel between N and P
set lc_rail    0.55   ;# diffusion edge to rail tap centre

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
    # The generator reads the box in internal units. Metal1 covers only the
    # top tenth of each source/drain stripe (li carries the rest): full
    # stripes doubled the drain-to-source coupling of the input pair.
    units internal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
                  w $w l $l nf 1 m 1 guard 0 topc 0 botc 1 viasrc -10 viadrn -10]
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
foreach {n p} $logic {
    foreach name [list $n $p] { set places([string trimright $name ~]) 1 }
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
    global track_order quiet
    set list {}
    foreach net [concat $track_order | [lsort $nets]] {
        if {$net eq "|"} {
            if {[llength $list] && [lindex $list end] ni {| VSS VDD}} {lappend list |}
        } elseif {$net in $nets && $net ni $list} {
            lappend list $net
        }
    }
    if {[lindex $list end] eq "|"} {set list [lrange $list 0 end-1]}
    # An empty slot each side of a quiet net.
    set out {}
    foreach net $list {
        if {$net in $quiet} {
            if {[lindex $out end] ne "-"} {lappend out -}
            lappend out $net -
        } elseif {$net eq "|" && [lindex $out end] eq "-"} {
            continue
        } else {
            lappend out $net
        }
    }
    return $out
}

# ------------------------------- logic row ----------------------------------
# One standard-cell style row: VSS tap rail, N devices, a channel of li
# tracks (gate contacts, metal1 drops from the contacts), P devices, VDD tap
# rail. Nets that leave the row rise on metal1 over a VDD contact or a long
# gate; returns those terminals for the channel above, and the row's extent.
proc logic_row {y0 outside} {
    global logic device lc_gap lc_end lc_island lc_track lc_rail
    set cols {}
    foreach {nn pn} $logic {
        set col {}
        foreach name [list $nn $pn] {
            set d [dict get $device [string trimright $name ~]]
            if {[string match *~ $name]} {
                set lr [list [dict get $d d] [dict get $d s]]
            } else {
                set lr [list [dict get $d s] [dict get $d d]]
            }
            lappend col [dict create w [dict get $d w] l [dict get $d l] g [dict get $d g] \
                left [lindex $lr 0] right [lindex $lr 1]]
        }
        lappend cols $col
    }
    # Places along x: contacts (side net x w), gates (x N P), islands.
    set x 0.0; set contacts {}; set gates {}; set islands {}
    set prev ""
    foreach col $cols {
        set share [expr {$prev ne ""}]
        if {$share} {
          foreach a $prev b $col {
            if {[dict get $a right] ne [dict get $b left] || [dict get $a w] != [dict get $b w]} {set share 0}
          }
        }
        if {$share} {
            set x [expr {$x + $lc_gap}]
        } else {
            if {$prev ne ""} {
                set x [expr {$x + $lc_gap}]
                foreach a $prev side {n p} {lappend contacts [list $side [dict get $a right] [expr {$x + 0.085}] [dict get $a w]]}
                set x [expr {$x + 0.17 + $lc_end}]
                foreach a $prev side {n p} {lappend islands [list $side $start $x [dict get $a w]]}
                set x [expr {$x + $lc_island}]
            }
            set start $x
            set x [expr {$x + $lc_end}]
        }
        foreach a $col side {n p} {lappend contacts [list $side [dict get $a left] [expr {$x + 0.085}] [dict get $a w]]}
        set x [expr {$x + 0.17 + $lc_gap}]
        set l [expr {max([dict get [lindex $col 0] l], [dict get [lindex $col 1] l])}]
        lappend gates [list [expr {$x + $l / 2.0}] {*}$col]
        set x [expr {$x + $l}]
        set prev $col
    }
    set x [expr {$x + $lc_gap}]
    foreach a $prev side {n p} {lappend contacts [list $side [dict get $a right] [expr {$x + 0.085}] [dict get $a w]]}
    set x [expr {$x + 0.17 + $lc_end}]
    foreach a $prev side {n p} {lappend islands [list $side $start $x [dict get $a w]]}
    set shift [grid [expr {-$x / 2.0}]]
    set xl $shift; set xr [expr {$shift + $x}]

    # Gap terminals: net x kind (pc, pcn, pcp, n, p); rail contacts apart.
    set wn 0.0; set wp 0.0
    foreach is $islands {
        lassign $is side x1 x2 w
        if {$side eq "n"} {set wn [expr {max($wn, $w)}]} else {set wp [expr {max($wp, $w)}]}
    }
    set terms {}; set railx {n {} p {}}
    foreach c $contacts {
        lassign $c side net cx w
        set cx [expr {$cx + $shift}]
        if {$net eq ($side eq "n" ? "VSS" : "VDD")} {
            dict lappend railx $side $cx
        } else {
            lappend terms [list $net $cx $side]
        }
    }
    set longx {}
    foreach g $gates {
        lassign $g gx a b
        set gx [expr {$gx + $shift}]
        if {[dict get $a g] eq [dict get $b g]} {
            lappend terms [list [dict get $a g] $gx pc]
        } else {
            lappend terms [list [dict get $a g] $gx pcn] [list [dict get $b g] $gx pcp]
        }
        if {min([dict get $a l], [dict get $b l]) >= 0.6} {lappend longx $gx}
    }
    set count {}
    foreach t $terms {dict incr count [lindex $t 0]}
    set nets {}
    dict for {net k} $count {
        if {$k > 1 || $net in $outside || $net in {VDD VSS}} {lappend nets $net}
    }
    # Risers: nets that leave the row, and gate ties to the rails.
    set rise {}
    foreach net $nets {
        if {$net eq "VDD"} {dict set rise $net [dict get $railx p]
        } elseif {$net eq "VSS"} {dict set rise $net [dict get $railx n]
        } elseif {$net in $outside} {dict set rise $net [concat [dict get $railx p] $longx]}
    }
    set bad {}
    for {set try 0} {$try < 200} {incr try} {
        # Each riser takes the free place nearest its net's terminals.
        set taken {}; set at {}
        foreach net [dict keys $rise] {
            set xs {}
            foreach t $terms {if {[lindex $t 0] eq $net} {lappend xs [lindex $t 1]}}
            set mid [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
            set best ""
            foreach cx [dict get $rise $net] {
                if {"$net $cx" in $bad || $cx in $taken} continue
                if {$best eq "" || abs($cx - $mid) < abs($best - $mid)} {set best $cx}
            }
            if {$best eq ""} {error "logic row: no place for the riser of $net"}
            lappend taken $best; dict set at $net $best
        }
        # Tracks: VDD ties lowest, VSS ties highest, the rest packed by span.
        set spans {}
        foreach net $nets {
            set xs {}
            foreach t $terms {if {[lindex $t 0] eq $net} {lappend xs [lindex $t 1]}}
            if {[dict exists $at $net]} {lappend xs [dict get $at $net]}
            lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        set track {}; set ends {}
        if {"VDD" in $nets} {dict set track VDD 0; lappend ends 1e9}
        foreach s [lsort -real -index 1 $spans] {
            lassign $s net lo hi
            if {$net in {VDD VSS}} continue
            set k 0
            while {$k < [llength $ends] && [lindex $ends $k] > $lo - 0.6} {incr k}
            if {$k == [llength $ends]} {lappend ends $hi} else {lset ends $k $hi}
            dict set track $net $k
        }
        if {"VSS" in $nets} {dict set track VSS [llength $ends]; lappend ends 1e9}
        set ntracks [llength $ends]
        set y_vss [expr {$y0 + 0.3}]
        set y_ntop [expr {$y_vss + $lc_rail + $wn}]
        set y_pbot [expr {$y_ntop + 1.0 + ($ntracks - 1) * $lc_track}]
        set y_vdd [expr {$y_pbot + $wp + $lc_rail}]
        set top [expr {$y_vdd + 0.4}]
        # Metal1 columns: net x y1 y2 riser.
        set m1 {}
        foreach t $terms {
            lassign $t net cx kind
            if {$net ni $nets} continue
            set ty [expr {$y_ntop + 0.5 + [dict get $track $net] * $lc_track}]
            if {$kind eq "n"} {lappend m1 [list $net $cx [expr {$y_ntop - 0.29}] [expr {$ty + 0.145}] 0]}
            if {$kind eq "p"} {lappend m1 [list $net $cx [expr {$ty - 0.145}] [expr {$y_pbot + 0.29}] 0]}
        }
        dict for {net cx} $at {
            set ty [expr {$y_ntop + 0.5 + [dict get $track $net] * $lc_track}]
            switch $net {
                VSS {lappend m1 [list $net $cx $y_vss [expr {$ty + 0.145}] 1]}
                VDD {lappend m1 [list $net $cx [expr {$ty - 0.145}] $y_vdd 1]}
                default {lappend m1 [list $net $cx [expr {$ty - 0.145}] $top 1]}
            }
        }
        set clash ""
        foreach a $m1 {
            foreach b $m1 {
                lassign $a na xa a1 a2 ra; lassign $b nb xb b1 b2 rb
                if {$na eq $nb || abs($xa - $xb) >= 0.38} continue
                if {$a1 > $b2 + 0.15 || $b1 > $a2 + 0.15} continue
                if {$ra} {set clash "$na $xa"} elseif {$rb} {set clash "$nb $xb"} else {
                    error "logic row: $na and $nb meet at x = $xa"
                }
            }
        }
        if {$clash eq ""} break
        lappend bad $clash
    }
    if {$clash ne ""} {error "logic row: risers do not fit"}

    # Draw: diffusion, poly, li, contacts, metal1.
    foreach is $islands {
        lassign $is side x1 x2 w
        set x1 [expr {$x1 + $shift}]; set x2 [expr {$x2 + $shift}]
        if {$side eq "n"} {rect ndiff $x1 [expr {$y_ntop - $w}] $x2 $y_ntop
        } else {rect pdiff $x1 $y_pbot $x2 [expr {$y_pbot + $w}]}
    }
    foreach g $gates {
        lassign $g gx a b
        set gx [expr {$gx + $shift}]
        set tn [expr {$y_ntop + 0.5 + [dict get $track [dict get $a g]] * $lc_track}]
        set tp [expr {$y_ntop + 0.5 + [dict get $track [dict get $b g]] * $lc_track}]
        set hn [expr {[dict get $a l] / 2.0}]; set hp [expr {[dict get $b l] / 2.0}]
        rect poly [expr {$gx - $hn}] [expr {$y_ntop - [dict get $a w] - 0.13}] [expr {$gx + $hn}] [expr {$tn + 0.165}]
        rect poly [expr {$gx - $hp}] [expr {$tp - 0.165}] [expr {$gx + $hp}] [expr {$y_pbot + [dict get $b w] + 0.13}]
        foreach ty [lsort -unique [list $tn $tp]] {
            set h [expr {max($hn, $hp, 0.135)}]
            rect poly [expr {$gx - $h}] [expr {$ty - 0.165}] [expr {$gx + $h}] [expr {$ty + 0.165}]
            rect pc [expr {$gx - 0.085}] [expr {$ty - 0.085}] [expr {$gx + 0.085}] [expr {$ty + 0.085}]
        }
    }
    foreach c $contacts {
        lassign $c side net cx w
        set cx [expr {$cx + $shift}]
        if {$side eq "n"} {
            set c1 [expr {$y_ntop - $w + 0.06}]; set c2 [expr {$y_ntop - 0.06}]
            set l1 [expr {$net eq "VSS" ? $y_vss : $c1 - 0.08}]; set l2 [expr {$c2 + 0.08}]
            set type ndc; set m [list [expr {$c2 - 0.17}] $c2]
        } else {
            set c1 [expr {$y_pbot + 0.06}]; set c2 [expr {$y_pbot + $w - 0.06}]
            set l1 [expr {$c1 - 0.08}]; set l2 [expr {$net eq "VDD" ? $y_vdd : $c2 + 0.08}]
            set type pdc; set m [list $c1 [expr {$c1 + 0.17}]]
        }
        rect li [expr {$cx - 0.085}] $l1 [expr {$cx + 0.085}] $l2
        rect $type [expr {$cx - 0.085}] $c1 [expr {$cx + 0.085}] $c2
        if {$net in $nets && $net ni {VDD VSS}} {
            rect mcon [expr {$cx - 0.085}] [lindex $m 0] [expr {$cx + 0.085}] [lindex $m 1]
        }
    }
    foreach s $spans {
        lassign $s net lo hi
        set ty [expr {$y_ntop + 0.5 + [dict get $track $net] * $lc_track}]
        rect li [expr {$lo - 0.165}] [expr {$ty - 0.085}] [expr {$hi + 0.165}] [expr {$ty + 0.085}]
    }
    foreach c $m1 {
        lassign $c net cx y1 y2
        rect m1 [expr {$cx - 0.115}] $y1 [expr {$cx + 0.115}] $y2
        set ty [expr {$y_ntop + 0.5 + [dict get $track $net] * $lc_track}]
        rect mcon [expr {$cx - 0.085}] [expr {$ty - 0.085}] [expr {$cx + 0.085}] [expr {$ty + 0.085}]
    }

    # Rails, well, and the terminals that the channel above joins.
    set out {}
    tap_rail n [expr {$xl - 0.3}] [expr {$xr + 0.3}] $y_vss [list [expr {$xl - 1.0}] [expr {$xr + 1.0}]]
    foreach vx [list [expr {$xl - 0.9}] [expr {$xr + 0.9}]] {
        rect m1 [expr {$vx - 0.13}] [expr {$y_vss - 0.145}] [expr {$vx + 0.13}] $top
        lappend out [list VSS $vx $top up]
    }
    set cuts {}
    dict for {net cx} $at {
        if {$net ni {VDD VSS}} {lappend cuts $cx; lappend out [list $net $cx $top up]}
    }
    foreach seg [tap_rail p [expr {$xl - 0.3}] [expr {$xr + 0.3}] $y_vdd {} $cuts] {
        lassign $seg a b
        if {$b - $a > 0.8} {lappend out [list VDD [expr {($a + $b) / 2.0}] [expr {$y_vdd + 0.1}] up]}
    }
    rect nwell [expr {$xl - 0.6}] [expr {$y_pbot - 0.3}] [expr {$xr + 0.6}] [expr {$y_vdd + 0.45}]
    return [dict create terminals $out top $top nwell_top [expr {$y_vdd + 0.45}] \
        left [expr {$xl - 1.1}] right [expr {$xr + 1.1}]]
}

# A rail: tap diffusion and li from x1 to x2, metal1 over it from m1 ends
# (default x1, x2) broken at the cuts; returns the metal1 pieces.
proc tap_rail {kind x1 x2 y ends {cuts {}}} {
    if {$kind eq "n"} {set contact psc; set diff psd} else {set contact nsc; set diff nsd}
    rect $diff $x1 [expr {$y - 0.125}] $x2 [expr {$y + 0.125}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    if {$ends eq ""} {set ends [list $x1 $x2]}
    set pieces {}; set a [lindex $ends 0]
    foreach c [lsort -real $cuts] {
        lappend pieces [list $a [expr {$c - 0.4}]]
        set a [expr {$c + 0.4}]
    }
    lappend pieces [list $a [lindex $ends 1]]
    set out {}
    foreach p $pieces {
        lassign $p a b
        if {$b - $a < 0.4} continue
        rect m1 $a [expr {$y - 0.145}] $b [expr {$y + 0.145}]
        rect mcon [expr {max($a, $x1 + 0.12) + 0.06}] [expr {$y - 0.085}] [expr {min($b, $x2 - 0.12) - 0.06}] [expr {$y + 0.085}]
        lappend out $p
    }
    return $out
}

# Place the rows; record each terminal as net, x and the channel it joins.
set y 0.0
set channel 0
set nwell_top ""
set shields {}
set in_logic {}
foreach {n p} $logic {lappend in_logic [string trimright $n ~] [string trimright $p ~]}
set outside $ports
dict for {name d} $device {
    if {$name ni $in_logic} {lappend outside [dict get $d d] [dict get $d g] [dict get $d s]}
}
foreach {row kind left centre right} $rows {
    if {$kind eq "logic"} {
        set r [logic_row $y $outside]
        set sd_channel $channel; incr channel
        set terminals($sd_channel) [dict get $r terminals]
        set sd_nets {}
        foreach t [dict get $r terminals] {lappend sd_nets [lindex $t 0]}
        set sd_nets [in_order [lsort -unique $sd_nets]]
        set i 0
        foreach net $sd_nets {
            set ty [expr {[dict get $r top] + 0.75 + $i * $track_p}]
            if {$net eq "|"} {lappend shields [list $ty VSS]} elseif {$net eq "-"} {} else {dict set track $sd_channel $net $ty}
            incr i
        }
        set nwell_top [dict get $r nwell_top]
        lappend extent_left [dict get $r left]
        lappend extent_right [dict get $r right]
        set y [expr {[dict get $r top] + 0.75 + ($i - 1) * $track_p + 0.8}]
        continue
    }
    # A kind ending in ^ is drawn upside down on the row below's
    # source/drain channel, its gate channel above it.
    set flip [string match *^ $kind]
    set kind [string trimright $kind ^]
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
    if {$flip} {lappend gate_nets $rail}
    set gate_nets [in_order [lsort -unique $gate_nets]]
    set sd_nets [in_order [lsort -unique $sd_nets]]

    if {$flip} {
        # Source/drain tracks stacked on the row below's, in mirrored order,
        # so that no stub of one row crosses a stub of the other; the two
        # channels' innermost net, if the same, shares one track.
        set last_net ""; set last_y -1e9
        dict for {net ty} [dict get $track $sd_channel] {
            if {$ty > $last_y} {set last_net $net; set last_y $ty}
        }
        set up_channel $channel; incr channel
        set i 0
        foreach net [lreverse $sd_nets] {
            if {$i == 0 && $net eq $last_net} {
                dict set track $up_channel $net $last_y
                continue
            }
            incr i
            set ty [expr {$last_y + $i * $track_p}]
            if {$net eq "|"} {lappend shields [list $ty $rail]} elseif {$net eq "-"} {} else {dict set track $up_channel $net $ty}
        }
        set gate_channel $channel; incr channel
        set row_y [expr {$last_y + $i * $track_p + 0.65}]
    } else {
        # Gate channel below the row, nearest track last.
        set gate_channel $channel; incr channel
        set i 0
        foreach net [lreverse $gate_nets] {
            set ty [expr {$y + 0.3 + $i * $track_p}]
            if {$net eq "|"} {lappend shields [list $ty $rail]} elseif {$net eq "-"} {} else {dict set track $gate_channel $net $ty}
            incr i
        }
        set row_y [expr {$y + 0.3 + ($i - 1) * $track_p + 0.65}]
    }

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
        set sx [dict get $c sx]
        if {$flip} {
            # Mirror in y about the cell's own box, then set it back in place.
            upsidedown
            lassign [select bbox] bx1 by1
            move [grid [expr {$x - $bx1}]]um [grid [expr {$row_y - $by1}]]um
            set base [expr {[grid $row_y] + [dict get $c height] + [dict get $c y1]}]
            set stripe_end [expr {$base - [dict get $c stripe_hi]}]
            lappend terminals($gate_channel) [list $g $origin [expr {$base - [dict get $c gate_y]}] up]
            lappend terminals($up_channel) [list $d [expr {$origin - $sx}] $stripe_end down]
            lappend terminals($up_channel) [list $s [expr {$origin + $sx}] $stripe_end down]
        } else {
            set lift [expr {[grid $row_y] - [dict get $c y1]}]
            set stripe_top [expr {$lift + [dict get $c stripe_hi]}]
            lappend terminals($gate_channel) [list $g $origin [expr {$lift + [dict get $c gate_y]}] down]
            lappend pending [list $d [expr {$origin - $sx}] $stripe_top]
            lappend pending [list $s [expr {$origin + $sx}] $stripe_top]
        }
        set top [expr {max($top, [grid $row_y] + [dict get $c height])}]
        set x [expr {$x + [dict get $c width]}]
    }
    set row_right $x

    set tap_y [expr {$top + 0.3}]
    set tap_left [expr {$row_left - 0.6}]
    set tap_right [expr {$row_right + 0.6}]
    tap_strip $kind $tap_left $tap_right $tap_y
    if {$flip} {
        # Tap strip, then the gate channel above the row, nearest track first.
        foreach xt [list [expr {$tap_left + 0.085}] [expr {$tap_right - 0.085}]] {
            lappend terminals($gate_channel) [list $rail $xt $tap_y up]
        }
        set i 0
        foreach net $gate_nets {
            set ty [expr {$tap_y + 0.75 + $i * $track_p}]
            if {$net eq "|"} {lappend shields [list $ty $rail]} elseif {$net eq "-"} {} else {dict set track $gate_channel $net $ty}
            incr i
        }
        if {$kind eq "p"} {
            if {$nwell_top eq ""} {set nwell_top $row_y}
            rect nwell [expr {$tap_left - 0.4}] $nwell_top [expr {$tap_right + 0.4}] [expr {$tap_y + 0.45}]
            set nwell_top [expr {$tap_y + 0.45}]
        } else {
            set nwell_top ""
        }
        lappend extent_left $tap_left
        lappend extent_right $tap_right
        set y [expr {$tap_y + 0.75 + ($i - 1) * $track_p + 0.8}]
        continue
    }

    # The source/drain channel above the row.
    set sd_channel $channel; incr channel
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
        if {$net eq "|"} {lappend shields [list $ty $rail]} elseif {$net eq "-"} {} else {dict set track $sd_channel $net $ty}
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
    set q [expr {$p in $quiet}]
    set k [expr {1 + $q}]
    while {1} {
        set ok 1
        foreach j [expr {$q ? [list [expr {$k - 1}] $k [expr {$k + 1}]] : [list $k]}] {
            if {![free $j [span_of $p]] || ![free -$j [span_of $n]]} {set ok 0}
        }
        if {$ok} break
        incr k
    }
    take $p -$k [expr {-$k * $spine_p}]
    take $n $k [expr {$k * $spine_p}]
    if {$q} {
        foreach j [list [expr {$k - 1}] [expr {$k + 1}]] {
            lappend used(-$j) [span_of $p]
            lappend used($j) [span_of $n]
        }
    }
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
        # Via pads are taller than a track: join pads closer than a spacing.
        set xs [lsort -real $xs]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.7} {rect m2 $a [expr {$ty - 0.14}] $b [expr {$ty + 0.14}]}
        }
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
