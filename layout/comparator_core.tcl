# ---------------------------------------------------------------------------
# comparator_core.tcl  draws the comparator core from the kit's devices
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#   layout/comparator_core.tcl
# writes build/layout/comparator_core.mag and build/layout/comparator_core.gds.
#
# Analog rows (preamp and preamp2): every device finger is one nf=1 device
# from the kit's generator. Each row is drawn as its left half and that
# half's mirror image about x = 0 with every net exchanged for its twin, so
# OP's wiring is ON's mirrored. Each row has a channel of gate tracks below
# it and a channel of source/drain tracks above it (metal2), reached by
# metal1 stubs; a twin pair's tracks change sides at x = 0. Vertical metal3
# spines join a net's tracks. Folded rows are drawn upside down, so that two
# rows' source/drain channels meet. Wires are of minimum width.
# Latch block: the injection pair, equalizers, steering and hold switches,
# latch and the SR stage's inputs, drawn by hand in strips about x = 0
# (latch_block below); LP and LN stay on local interconnect and poly.
# Logic row: the EQ pulse generator and the SR stage's output NANDs drawn as
# one standard-cell style row (N under P, gates joined through a
# local-interconnect channel), so that each stage-to-stage node is a micron
# or two of li.

# ------------------------------- sizes --------------------------------------
# Taken from build/xschem/comparator_core.spice. W is the device's total
# width; each finger is one nf=1 device of width W/fingers (the latch
# block's devices too, which latch_block draws by hand from these sizes).
# device   model          W      L     fingers  drain    gate     source
set devices {
  MTAIL1   pfet_01v8      2      0.5     1        TAIL     VBP      VDD
  MTAIL2   pfet_01v8      2      0.5     1        TAIL     VBP      VDD
  MTAIL3   pfet_01v8      2      0.5     1        TAIL     VBP      VDD
  MTAIL4   pfet_01v8      2      0.5     1        TAIL     VBP      VDD
  MINP     pfet_01v8      96     0.18  16       ON       INP      TAIL
  MINN     pfet_01v8      96     0.18  16       OP       INN      TAIL
  MNEP     pfet_01v8      48     0.18  8        OP       INP      OP
  MNEN     pfet_01v8      48     0.18  8        ON       INN      ON
  MLOADP   nfet_01v8_lvt  7.5    1     2        OP       OP       VSS
  MLOADN   nfet_01v8_lvt  7.5    1     2        ON       ON       VSS
  MFBP     nfet_01v8_lvt  5.2    1     2        OP       ON       VSS
  MFBN     nfet_01v8_lvt  5.2    1     2        ON       OP       VSS
  MRST     nfet_01v8      2      0.15  2        OP       PR       ON
  M2TAIL1  pfet_01v8      2      0.5     1        TAIL2    VBP      VDD
  M2TAIL2  pfet_01v8      2      0.5     1        TAIL2    VBP      VDD
  M2INP    pfet_01v8      24     0.18  8        ON2      OP       TAIL2
  M2INN    pfet_01v8      24     0.18  8        OP2      ON       TAIL2
  M2LOADP  nfet_01v8      3.75   1     2        OP2      OP2      VSS
  M2LOADN  nfet_01v8      3.75   1     2        ON2      ON2      VSS
  M2FBP    nfet_01v8      2.6    1     2        OP2      ON2      VSS
  M2FBN    nfet_01v8      2.6    1     2        ON2      OP2      VSS
  M2RST    nfet_01v8      2      0.15  2        OP2      PR       ON2
  MINJP    nfet_01v8      18     0.25  4        IP       ON2      VSS
  MINJN    nfet_01v8      18     0.25  4        IN       OP2      VSS
  MSTP     nfet_01v8      0.42   0.15  1        LP       EN       IP
  MSTN     nfet_01v8      0.42   0.15  1        LN       EN       IN
  MDUP     nfet_01v8      0.42   0.15  1        VDD      ENB      IP
  MDUN     nfet_01v8      0.42   0.15  1        VDD      ENB      IN
  MEQIP    nfet_01v8      0.42   0.15  1        IP       ENB      IM
  MEQIN    nfet_01v8      0.42   0.15  1        IN       ENB      IM
  MEQN     nfet_01v8_lvt  2.52   0.15  1        LP       EQ       LN
  MEQDP    nfet_01v8_lvt  1.9    0.15  1        LP       EQB      LP
  MEQDN    nfet_01v8_lvt  1.9    0.15  1        LN       EQB      LN
  MEQP     pfet_01v8_lvt  1.68   0.35  1        LP       EQB      LN
  MEQDPP   pfet_01v8_lvt  1.26   0.35  1        LP       EQ       LP
  MEQDPN   pfet_01v8_lvt  1.26   0.35  1        LN       EQ       LN
  MPREP    pfet_01v8      0.42   0.15  1        LP       EN       VDD
  MPREN    pfet_01v8      0.42   0.15  1        LN       EN       VDD
  MTAIL    nfet_01v8      0.75   0.3   1        T        EN       VSS
  MXNP     nfet_01v8      4      0.3   4        LP       LN       T
  MXNN     nfet_01v8      4      0.3   4        LN       LP       T
  MXPP     pfet_01v8      8      0.3   4        LP       LN       VDD
  MXPN     pfet_01v8      8      0.3   4        LN       LP       VDD
  MDETP    nfet_01v8      0.84   0.15  1        XP       LP       LN
  MDETN    nfet_01v8      0.84   0.15  1        XN       LN       LP
  MGATP    nfet_01v8      0.84   0.15  1        SETB     EN       XP
  MGATN    nfet_01v8      0.84   0.15  1        RSTB     EN       XN
  MPULP    pfet_01v8      0.42   0.15  1        SETB     LP       VDD
  MPULN    pfet_01v8      0.42   0.15  1        RSTB     LN       VDD
  MHOLDP   pfet_01v8      0.42   0.15  1        SETB     EN       VDD
  MHOLDN   pfet_01v8      0.42   0.15  1        RSTB     EN       VDD
  MNENB    nfet_01v8      0.42   0.15  1        ENB      EN       VSS
  MPENB    pfet_01v8      0.84   0.15  1        ENB      EN       VDD
  MNDLY1   nfet_01v8      0.42   0.8   1        D1       EN       VSS
  MPDLY1   pfet_01v8      0.42   0.8   1        D1       EN       VDD
  MNDLY2   nfet_01v8      0.42   0.8   1        D2       D1       VSS
  MPDLY2   pfet_01v8      0.42   0.8   1        D2       D1       VDD
  MNDLY3   nfet_01v8      0.42   0.8   1        D3       D2       VSS
  MPDLY3   pfet_01v8      0.42   0.8   1        D3       D2       VDD
  MNDLY4   nfet_01v8      0.42   0.8   1        D4       D3       VSS
  MPDLY4   pfet_01v8      0.42   0.8   1        D4       D3       VDD
  MNDLY5   nfet_01v8      0.84   0.15  1        DB       D4       VSS
  MPDLY5   pfet_01v8      1.68   0.15  1        DB       D4       VDD
  MNDLY6   nfet_01v8      0.42   0.15  1        D        DB       VSS
  MPDLY6   pfet_01v8      0.84   0.15  1        D        DB       VDD
  MSKN     nfet_01v8      0.42   0.15  1        DBS      VDD      DB
  MSKP     pfet_01v8      0.84   0.15  1        DBS      VSS      DB
  MNAEQ    nfet_01v8      0.84   0.15  1        EQ       EN       EQ_mid
  MNBEQ    nfet_01v8      0.84   0.15  1        EQ_mid   D        VSS
  MPAEQ    pfet_01v8      0.84   0.15  1        EQ       EN       VDD
  MPBEQ    pfet_01v8      0.84   0.15  1        EQ       D        VDD
  MNAEQB   nfet_01v8      0.84   0.15  1        EQB      ENB      VSS
  MNBEQB   nfet_01v8      0.84   0.15  1        EQB      DBS      VSS
  MPAEQB   pfet_01v8      5      0.15  1        EQB_mid  ENB      VDD
  MPBEQB   pfet_01v8      5      0.15  1        EQB      DBS      EQB_mid
  MNAPR    nfet_01v8      0.42   0.15  1        PR       EN       VSS
  MNBPR    nfet_01v8      0.42   0.15  1        PR       DB       VSS
  MPAPR    pfet_01v8      0.84   0.15  1        PR_mid   EN       VDD
  MPBPR    pfet_01v8      0.84   0.15  1        PR       DB       PR_mid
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
# Bottom to top. Each row lists its left half, outer end first; the right
# half is drawn as its mirror image about x = 0, each finger replaced by its
# twin (MINP by MINN, OP by ON), so every P-side net and its N-side twin have
# the same wiring mirrored. The first stage's pair lies in two rows, each
# device in four places, two on each side (a 2 x 2 common centroid); the
# second stage's pair is one row, BAAB BAAB, common centroid along it; the
# loads interleave. The neutralizers (MNEP, MNEN) stand at the outer ends of
# the first pair's rows, inside its end dummies, MNEP on OP's (left) side in
# both rows, in the pair's well and at its finger size. Each device's
# fingers are shared out evenly over its places; fingers of one device side
# by side share a source or drain.
# "dummy" is a finger sized as its inner neighbour, tied off to the row's
# rail. The PR switches stand outside the loads rows' end dummies.
# Kind n or p; ^ draws the row upside down on the source/drain channel of
# the row below; = puts the row's gate channel together with the upside-down
# row's below it (the second pair's gates and the first loads' are OP and
# ON).
# The latch block sits just above the logic row that drives EQ and EQB.
# row         kind   left half, outer end first
# Drawn by the latch block (latch_block below), one finger width each.
set block_devices {MINJP MINJN MSTP MSTN MDUP MDUN MEQIP MEQIN MEQN MEQDP MEQDN
                   MEQP MEQDPP MEQDPN MPREP MPREN MTAIL MXNP MXNN MXPP MXPN
                   MDETP MDETN MGATP MGATN MPULP MPULN MHOLDP MHOLDN}
set rows {
  logic       logic  {}
  latch       block  {}
  loads2      n      {M2RST dummy M2LOADP M2FBP M2LOADN M2FBN}
  tail2       p      {dummy M2TAIL1}
  pair2       p^     {dummy M2INN M2INP M2INP M2INN M2INN M2INP M2INP M2INN}
  loads       n      {MRST dummy MLOADP MFBP MLOADN MFBN}
  pair_lower  p      {dummy MNEP MINP MINN}
  pair_upper  p^     {dummy MNEP MINN MINP}
  tail        p      {dummy MTAIL1 MTAIL2}
}
# Twins other than by a P or N ending (a device with no twin is its own).
set device_twins {MTAIL1 MTAIL4  MTAIL2 MTAIL3  M2TAIL1 M2TAIL2}
# Net twins; every other net is its own.
set net_twins {OP ON  OP2 ON2  INP INN  LP LN  IP IN  XP XN  SETB RSTB  DOUT DOUTB}

# Logic row, left to right: one column a gate, its N device under its P
# device. A name ending in ~ puts the drain on the left, else the source.
# Neighbours that meet on one net (and one width) share that diffusion.
# column: N device   P device
set logic {
  MNDLY1   MPDLY1
  MNDLY2~  MPDLY2~
  MNDLY3   MPDLY3
  MNDLY4~  MPDLY4~
  MNDLY5   MPDLY5
  MSKN     MSKP
  MNDLY6~  MPDLY6~
  MNBQB    MPBQB
  MNAQB    MPAQB~
  MNAQ~    MPAQ
  MNBQ~    MPBQ~
  MNBEQ    MPBEQ
  MNAEQ    MPAEQ~
  MNAPR    MPAPR
  MNBPR~   MPBPR
  MNAEQB   MPAEQB
  MNBEQB~  MPBEQB
  MNENB~   MPENB~
}

# ------------------------------- nets ---------------------------------------
# Track order in a channel, first nearest the devices' own side. A "|" is a
# shield track of the row's rail, so that each twin pair has the same
# neighbours; nets not named here follow in alphabetical order.
set track_order {VSS VDD | OP ON | OP2 ON2 | INP INN | SETB RSTB |
                 DOUT DOUTB | TAIL TAIL2 EN ENB EQ PR EQB VBP}
# Rows whose gate channel takes two nets in the other order: VBP above the
# tail rows' VDD track, which shields the lines from the bias.
set swap_gate_tracks {tail {VDD VBP}  tail2 {VDD VBP}}
# In an analog row's channels a twin pair's tracks swap places at x = 0
# (the P net nearer on the left, the N net on the right), so that each half
# of the one is the mirror image of the other's other half; the N net
# crosses over on metal3, and rows leave a gap about the axis for it.
set centre_gap 2.0
set cross_x    0.45
# A rail or other net with spines at both edges runs a track across the
# core only where its terminals come this near the axis on both sides.
set join_x     4.0
# Metal3 spines join a net's tracks. Twin pairs take slots mirrored about
# x = 0 (P side left); centre nets take x = 0, or a mirrored pair of slots;
# the rails run at both outer edges; any other net takes the free slot
# nearest its own devices.
set twins   {OP ON  OP2 ON2  INP INN  DOUT DOUTB  SETB RSTB}
# First slots tried: OP2 and ON2 reach the injection pair's gates from
# outside the latch block, clear of LP and LN and of the EQ and EN spines on
# the axis (each femtofarad from EQ kicks the pair's gates at release); SETB
# and RSTB come down over the SR stage's drains in the latch block.
set spine_from {OP 9  INP 7  OP2 2  SETB 7}
set centred {EQ EN TAIL TAIL2 EQB}
set edges   {VSS VBP VDD PR}
# Labels: the ports, and inner nets that benches probe (flat names); the
# noise bench holds EQB from outside, so it names it even under a layout fault.
set ports {INP INN VBP EN LP LN EQ DOUT DOUTB VDD VSS}
set probes {OP OP  ON ON  OP2 OP2  ON2 ON2  TAIL xpre_tail  TAIL2 xpre2_tail  EQB EQB}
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
        height [expr {$y2 - $y1}] sx $sx stripe_hi $stripe_hi gate_y [expr {($gate_lo + $gate_hi) / 2.0}] \
        gate_h [expr {$gate_hi - $gate_lo}]]
    load comparator_core
    return $cache($key)
}

# Space from one finger's cell to the next: a finger of the same device
# kind and gate whose left stripe is on its neighbour's right-stripe net shares that
# source or drain (the cells overlap by one diffusion stripe), as in a
# multi-finger device; otherwise the gap of the rules above.
proc finger_step {prev f} {
    global unit_gap flavour_gap
    lassign $prev pm pw pl pd pg ps
    lassign $f model w l d g s
    if {$pm eq $model && $pw == $w && $pl == $l && $ps eq $d && $pg eq $g && $d ni {VDD VSS}} {
        set c [finger_cell $model $w $l]
        return [expr {2 * [dict get $c sx] - [dict get $c width]}]
    }
    return [expr {$pm eq $model ? $unit_gap : $flavour_gap}]
}

foreach {a b} $net_twins { set twin_net($a) $b; set twin_net($b) $a }
proc mirror_net {name} {
    global twin_net
    if {[info exists twin_net($name)]} {return $twin_net($name)}
    return $name
}
proc device_of {name} {
    global device
    return [dict get $device $name]
}
proc finger_w {name} {
    set d [device_of $name]
    return [grid [expr {[dict get $d w] / double([dict get $d fingers])}]]
}
proc twin_device {name} {
    global device_twins
    if {[dict exists $device_twins $name]} {return [dict get $device_twins $name]}
    foreach {a b} $device_twins { if {$b eq $name} {return $a} }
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
foreach {row kind left} $rows {
    foreach name $left {
        if {$name ne "dummy"} {incr places($name); incr places([twin_device $name])}
    }
}
foreach {n p} $logic {
    foreach name [list $n $p] { set places([string trimright $name ~]) 1 }
}
foreach name [dict keys $device] {
    if {$name in $block_devices} continue
    set fingers [dict get $device $name fingers]
    if {$places($name) == 0 || $fingers % $places($name) != 0} {
        error "$name: $fingers fingers do not share out over $places($name) places"
    }
}

# Fingers of a row's left half, outer end first: name model w l, the nets
# of the finger's left stripe, gate and right stripe. Counted from the axis,
# the first finger faces its drain outward and each next one turns about, so
# that fingers of one device side by side share a stripe; the rows' orders
# give a device and its twin as many fingers each way.
proc row_fingers {kind left} {
    global device places
    set rail [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set list {}
    foreach name $left {
        if {$name eq "dummy"} {lappend list dummy; continue}
        set d [dict get $device $name]
        set count [expr {[dict get $d fingers] / $places($name)}]
        set w [grid [expr {[dict get $d w] / double([dict get $d fingers])}]]
        for {set i 0} {$i < $count} {incr i} {
            lappend list [list $name [dict get $d model] $w [dict get $d l] [dict get $d d] [dict get $d g] [dict get $d s]]
        }
    }
    set n [llength $list]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $list $i] eq "dummy" || ($n - 1 - $i) % 2 == 0} continue
        lassign [lindex $list $i] name model w l a g b
        lset list $i [list $name $model $w $l $b $g $a]
    }
    for {set i [expr {[llength $list] - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $list $i] ne "dummy"} continue
        set near [lindex $list [expr {$i + 1}]]
        lset list $i [list dummy {*}[lrange $near 1 3] $rail $rail $rail]
    }
    return $list
}

# The mirror twin of a finger: the twin device, its stripes' nets mirrored
# and exchanged.
proc twin_finger {f} {
    lassign $f name model w l a g b
    set twin [expr {$name eq "dummy" ? "dummy" : [twin_device $name]}]
    return [list $twin $model $w $l [mirror_net $b] [mirror_net $g] [mirror_net $a]]
}

# Fingers of a whole row, left to right, each with the x of its cell's left
# edge: the left half ends centre_gap / 2 left of the axis, and the right
# half is its mirror image.
proc place_row {kind left} {
    global centre_gap
    set half [row_fingers $kind $left]
    set x [expr {-$centre_gap / 2.0}]
    set placed {}
    set next ""
    foreach f [lreverse $half] {
        set c [finger_cell {*}[lrange $f 1 3]]
        if {$next ne ""} {
            set x [expr {$x - [finger_step [lrange $f 1 end] [lrange $next 1 end]]}]
        }
        set x [expr {$x - [dict get $c width]}]
        set placed [linsert $placed 0 [list $f [grid $x]]]
        set next $f
    }
    set row $placed
    foreach p [lreverse $placed] {
        lassign $p f x
        set c [finger_cell {*}[lrange $f 1 3]]
        lappend row [list [twin_finger $f] [grid [expr {-$x - [dict get $c width]}]]]
    }
    return $row
}

# A device and its twin have their drains to the same side equally often;
# the log gives each device's finger count each way and centroid.
proc check_row {row} {
    global device
    set out {}
    foreach p $row {
        lassign $p f x
        lassign $f name model w l a g b
        if {$name eq "dummy"} continue
        set c [finger_cell $model $w $l]
        dict incr out "$name [expr {$a eq [dict get $device $name d] ? {drain-left} : {drain-right}}]"
        dict lappend sum $name [expr {$x + [dict get $c width] / 2.0}]
    }
    dict for {name xs} $sum {
        set twin [twin_device $name]
        set same 1
        foreach t {d g s} {
            if {[dict get $device $twin $t] ne [dict get $device $name $t]} {set same 0}
        }
        if {$same} continue
        foreach way {drain-left drain-right} {
            set m [expr {[dict exists $out "$name $way"] ? [dict get $out "$name $way"] : 0}]
            set n [expr {[dict exists $out "$twin $way"] ? [dict get $out "$twin $way"] : 0}]
            if {$m != $n} {error "$name has $m fingers $way, its twin $twin $n"}
        }
        set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        puts "device $name: [llength $xs] fingers, centroid x = [format %.3f $mean] um"
    }
}

# With shield_rails, a rail also takes a shield between it and the next
# net (the latch block's channels, whose twin tracks do not swap sides).
proc in_order {nets {shield_rails 0}} {
    global track_order
    set list {}
    foreach net [concat $track_order | [lsort $nets]] {
        if {$net eq "|"} {
            set after [expr {$shield_rails ? {|} : {| VSS VDD}}]
            if {[llength $list] && [lindex $list end] ni $after} {lappend list |}
        } elseif {$net in $nets && $net ni $list} {
            lappend list $net
        }
    }
    if {[lindex $list end] eq "|"} {set list [lrange $list 0 end-1]}
    # A free place between a twin pair's tracks ("_"): side by side they
    # coupled 10 fF.
    global twin_net
    set out {}
    foreach net $list {
        if {[llength $out] && [info exists twin_net($net)] && [lindex $out end] eq $twin_net($net)} {
            lappend out _
        }
        lappend out $net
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

# ------------------------------- latch block --------------------------------
# Every device of eq_latch and the SR stage's inputs, drawn by hand about
# x = 0 as six diffusion strips, bottom to top: the injection pair (BBAA
# BBAA, end dummies, the hold-up switches past them), equalizer N (with the
# EN switches to IP and IN and the injection-node equalizer), the tail
# switch, latch N (interdigitated, end dummies, the SR detector past them),
# latch P (the same, the SR pull-up and hold switch past them) and
# equalizer P (with the precharge). LP and LN stay on local interconnect and
# poly, each the other's mirror image; the other nets reach the channel
# below (terminals down) or above (terminals up) on metal1, or a spine where
# they stand (taps).

# One strip of gates and contacts, mirrored about x = 0, bottom edge at y0.
# centre: {c NET}, {g NET W L FLAVOUR} or {gap X} (two strips, their inner
# edges at -X and X); side, from the axis outward: {c NET},
# {g NET W L FLAVOUR} and {sp GAP} (the next step's gap). Where two gates of
# unequal width share a contact, the wider part of the diffusion stops short
# of the narrower gate's poly. Gate poly ends 0.13 past the diffusion; the
# wiring is drawn by hand. Returns the contacts {net x y1 y2} and the gates
# {net x y1 y2}.
proc strip {kind y0 centre side {gap 0.08}} {
    set x 0.0
    set left {}
    set mid {}
    if {[lindex $centre 0] eq "c"} {
        set mid [list [list c [lindex $centre 1] 0.0]]
        set x 0.085
    } elseif {[lindex $centre 0] eq "gap"} {
        set x [lindex $centre 1]
    } else {
        set mid [list [list g {*}[lrange $centre 1 4] 0.0]]
        set x [expr {[lindex $centre 3] / 2.0}]
    }
    set step $gap
    foreach it $side {
        switch [lindex $it 0] {
            sp { set step [lindex $it 1]; continue }
            c {
                set x [expr {$x + $step}]
                lappend left [list c [lindex $it 1] [expr {-($x + 0.085)}]]
                set x [expr {$x + 0.17}]
            }
            g {
                set l [lindex $it 3]
                set x [expr {$x + $step}]
                lappend left [list g {*}[lrange $it 1 4] [expr {-($x + $l / 2.0)}]]
                set x [expr {$x + $l}]
            }
        }
        set step $gap
    }
    set all [concat [lreverse $left] $mid]
    foreach e $left {
        if {[lindex $e 0] eq "c"} {
            lappend all [list c [mirror_net [lindex $e 1]] [expr {-[lindex $e 2]}]]
        } else {
            lappend all [list g [mirror_net [lindex $e 1]] {*}[lrange $e 2 4] [expr {-[lindex $e 5]}]]
        }
    }
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set contacts {}; set gates {}
    set n [llength $all]
    for {set i 0} {$i < $n} {incr i} {
        set e [lindex $all $i]
        if {[lindex $e 0] eq "g"} {
            lassign $e - net w l flavour gx
            set h [expr {$l / 2.0}]
            rect $diff [expr {$gx - $h}] $y0 [expr {$gx + $h}] [expr {$y0 + $w}]
            rect poly [expr {$gx - $h}] [expr {$y0 - 0.13}] [expr {$gx + $h}] [expr {$y0 + $w + 0.13}]
            if {$flavour eq "lvt"} {
                rect [expr {$kind eq "n" ? "nfetlvt" : "pfetlvt"}] [expr {$gx - $h}] $y0 [expr {$gx + $h}] [expr {$y0 + $w}]
            }
            lappend gates [list $net $gx $y0 [expr {$y0 + $w}]]
            continue
        }
        lassign $e - net cx
        set a [expr {$i > 0 ? [lindex $all [expr {$i - 1}]] : ""}]
        set b [expr {$i < $n - 1 ? [lindex $all [expr {$i + 1}]] : ""}]
        if {[lindex $a 0] ne "g"} {set a ""}
        if {[lindex $b 0] ne "g"} {set b ""}
        set x1 [expr {$a ne "" ? [lindex $a 5] + [lindex $a 3] / 2.0 : $cx - 0.165}]
        set x2 [expr {$b ne "" ? [lindex $b 5] - [lindex $b 3] / 2.0 : $cx + 0.165}]
        set wa [expr {$a ne "" ? [lindex $a 2] : ""}]
        set wb [expr {$b ne "" ? [lindex $b 2] : ""}]
        set ws {}
        foreach w [list $wa $wb] { if {$w ne ""} {lappend ws $w} }
        set narrow [tcl::mathfunc::min {*}$ws]
        rect $diff $x1 $y0 $x2 [expr {$y0 + $narrow}]
        if {$wa ne "" && $wb ne "" && $wa != $wb} {
            if {$wa > $wb} {
                rect $diff $x1 $y0 [expr {$x2 - 0.075}] [expr {$y0 + $wa}]
            } else {
                rect $diff [expr {$x1 + 0.075}] $y0 $x2 [expr {$y0 + $wb}]
            }
        }
        # A contact between unequal gates runs the wider gate's full width,
        # clear of the narrower gate's poly by its gap less 0.075.
        set c1 [expr {$y0 + 0.06}]; set c2 [expr {$y0 + [tcl::mathfunc::max {*}$ws] - 0.06}]
        rect $cont [expr {$cx - 0.085}] $c1 [expr {$cx + 0.085}] $c2
        rect li [expr {$cx - 0.085}] [expr {$c1 - 0.08}] [expr {$cx + 0.085}] [expr {$c2 + 0.08}]
        lappend contacts [list $net $cx [expr {$c1 - 0.08}] [expr {$c2 + 0.08}]]
    }
    return [dict create contacts $contacts gates $gates]
}

# Poly contact with its li pad, centred at (x, y); the pad runs on 0.08
# past the contact along x (h) or along y (v).
proc pc_at {x y {dir h}} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$dir eq "h"} {set a 0.165; set b 0.085} else {set a 0.085; set b 0.165}
    rect li [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}
# li to metal1, centred at (x, y); via1_at joins metal1 to metal2.
proc mcon_at {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}
# Wires by centre line: li 0.17, poly 0.15, metal2 0.14 wide.
proc li_wire {x1 y1 x2 y2} {
    rect li [expr {min($x1, $x2) - 0.085}] [expr {min($y1, $y2) - 0.085}] \
            [expr {max($x1, $x2) + 0.085}] [expr {max($y1, $y2) + 0.085}]
}
proc poly_wire {x1 y1 x2 y2} {
    rect poly [expr {min($x1, $x2) - 0.075}] [expr {min($y1, $y2) - 0.075}] \
              [expr {max($x1, $x2) + 0.075}] [expr {max($y1, $y2) + 0.075}]
}
proc m2_wire {x1 y1 x2 y2} {
    rect m2 [expr {min($x1, $x2) - 0.07}] [expr {min($y1, $y2) - 0.07}] \
            [expr {max($x1, $x2) + 0.07}] [expr {max($y1, $y2) + 0.07}]
}

# Both halves of a piece of wiring: draw it as given (P side, x < 0) and
# mirrored about x = 0.
proc both {cmd args} {
    $cmd {*}$args
    set m {}
    foreach {x y} $args { lappend m [expr {-$x}] $y }
    $cmd {*}$m
}

# x of the k-th gate or contact of a net left of the axis, nearest first.
proc gate_x {strip net {k 0}} {
    set xs {}
    foreach g [dict get $strip gates] {
        if {[lindex $g 0] eq $net && [lindex $g 1] < -0.001} {lappend xs [lindex $g 1]}
    }
    return [lindex [lsort -real -decreasing $xs] $k]
}
proc contact_x {strip net {k 0}} {
    set xs {}
    foreach c [dict get $strip contacts] {
        if {[lindex $c 0] eq $net && [lindex $c 1] < 0.001} {lappend xs [lindex $c 1]}
    }
    return [lindex [lsort -real -decreasing $xs] $k]
}

# The latch's interdigitated strip, one side from the axis outward: A, B
# fingers of width w and length l (A: gate LN, drain LP; B: gate LP, drain
# LN), AABB, the sources on net src, then an end dummy with its gate on dg.
proc latch_side {w l src dg} {
    set g0 [list g LN $w $l std]
    set g1 [list g LP $w $l std]
    return [list {sp 0.13} $g0 {sp 0.13} {c LP} {sp 0.13} $g0 {sp 0.13} [list c $src] \
        {sp 0.13} $g1 {sp 0.13} {c LN} {sp 0.13} $g1 {sp 0.13} [list c $src] \
        {sp 0.13} [list g $dg $w $l std] {sp 0.13} [list c $src]]
}
# A poly contact with its li pad along y, and its mirror image.
proc mpc {x y} {
    pc_at $x $y v
    pc_at [expr {-$x}] $y v
}
# A rectangle and its mirror image about x = 0.
proc mrect {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}
# li top of the k-th contact of a net left of the axis, nearest first.
proc contact_top {strip net {k 0}} {
    set cs {}
    foreach c [dict get $strip contacts] {
        if {[lindex $c 0] eq $net && [lindex $c 1] < 0.001} {lappend cs $c}
    }
    return [lindex [lsort -real -decreasing -index 1 $cs] $k 3]
}
# Draws the block with its VSS tap's centre at y0; returns the terminals
# that the channels below and above join, the taps (net, x, y of a via1 that
# a metal2 jog joins to the net's nearest spine), and the block's extent.
proc latch_block {y0} {
    # finger widths and lengths from the device table
    foreach {var name} {w_inj MINJP w_sw MSTP w_du MDUP w_eqi MEQIP w_eqn MEQN w_eqd MEQDP
                        w_eqp MEQP w_eqpd MEQDPP w_pre MPREP w_tail MTAIL w_xf MXNP w_xpf MXPP
                        w_sr MDETP w_gat MGATP w_pu MPULP w_hold MHOLDP} {
        set $var [finger_w $name]
    }
    set l_inj [dict get [device_of MINJP] l]
    set l_sw [dict get [device_of MSTP] l]
    set l_tail [dict get [device_of MTAIL] l]
    set l_x [dict get [device_of MXNP] l]
    set down {}; set up {}; set taps {}

    # ---- injection pair: one strip, BBAA BBAA, drains up, gates paired
    # below each drain; an end dummy each side on VSS, and past it the
    # hold-up switch MDUN (MDUP on the right)
    set yj [expr {$y0 + 1.4}]
    set inj [list g ON2 $w_inj $l_inj std]
    set jn  [list g OP2 $w_inj $l_inj std]
    set J [strip n $yj {c VSS} [list \
        $inj {c IP} $inj {c VSS} $jn {c IN} $jn {c VSS} \
        [list g VSS $w_inj $l_inj std] {c VSS} \
        {sp 0.45} {c IN} [list g ENB $w_du $l_sw std] {c VDD}]]
    set j_top [expr {$yj + $w_inj}]
    # gates of each drain's two fingers joined below it, contacted there
    set y_u [expr {$yj - 0.45}]
    foreach c [dict get $J contacts] {
        lassign $c net cx
        if {$net ni {IP IN} || abs($cx) > -[contact_x $J VSS 3]} continue
        set gates {}
        foreach g [dict get $J gates] {
            if {abs([lindex $g 1] - $cx) < 0.4} {lappend gates $g}
        }
        if {[llength $gates] != 2} {error "injection pair: drain at $cx has [llength $gates] gates"}
        lassign [lsort -real [list [lindex $gates 0 1] [lindex $gates 1 1]]] ga gb
        rect poly [expr {$ga - $l_inj / 2}] [expr {$y_u - 0.165}] [expr {$gb + $l_inj / 2}] [expr {$yj - 0.13}]
        pc_at $cx $y_u v
        mcon_at $cx $y_u
        lappend ugates([lindex $gates 0 0]) $cx
    }
    # each net's two gate contacts on metal1 down to a metal2 bar of its own
    # below the strip (ON2's the nearer), which joins the net's spine on its
    # side
    foreach net {ON2 OP2} yb [list [expr {$y_u - 0.4}] [expr {$y_u - 0.8}]] {
        foreach x $ugates($net) {
            rect m1 [expr {$x - 0.115}] $yb [expr {$x + 0.115}] $y_u
            via1_at $x $yb
        }
        set xs [lsort -real $ugates($net)]
        m2_wire [lindex $xs 0] $yb [lindex $xs end] $yb
        set xt [expr {$net eq "ON2" ? [lindex $xs end] : [lindex $xs 0]}]
        lappend taps [list $net $xt $yb]
    }
    # sources down to the tap; each end dummy's gate to its outer source
    foreach c [dict get $J contacts] {
        lassign $c net cx y1
        if {$net eq "VSS"} {li_wire $cx [expr {$y1 + 0.1}] $cx $y0}
    }
    set xd [gate_x $J VSS]
    set xs [contact_x $J VSS 3]
    mrect poly [expr {$xd - 0.135}] $y_u [expr {$xd + 0.135}] [expr {$yj - 0.13}]
    mpc $xd $y_u
    mrect li [expr {$xs - 0.085}] [expr {$y_u - 0.165}] [expr {[contact_x $J VSS 2] + 0.085}] [expr {$y_u + 0.165}]
    # hold-up switch: gate jogged in under its IN contact, VDD straight down
    set x_hin [contact_x $J IN 1]
    set x_hg [gate_x $J ENB]
    set x_hv [contact_x $J VDD]
    both poly_wire $x_hg [expr {$yj - 0.13}] $x_hg $y_u
    mrect poly [expr {$x_hg - 0.075}] [expr {$y_u - 0.165}] [expr {$x_hin + 0.135}] [expr {$y_u + 0.165}]
    mpc $x_hin $y_u
    both mcon_at $x_hin $y_u
    lappend down [list ENB $x_hin $y_u] [list ENB [expr {-$x_hin}] $y_u]
    both mcon_at $x_hv [expr {$yj + 0.21}]
    lappend down [list VDD $x_hv [expr {$yj + 0.21}]] [list VDD [expr {-$x_hv}] [expr {$yj + 0.21}]]

    # ---- equalizer N strip: MEQN in the centre, its dummies, the EN switch
    # MSTP to IP and, outermost, the injection-node equalizer MEQIP to IM
    set y_ip [expr {$j_top + 0.35}]
    set y_in [expr {$y_ip + 0.45}]
    set y_im [expr {$y_in + 0.45}]
    set yd [expr {$y_im + 1.4}]
    set D [strip n $yd [list g EQ $w_eqn 0.15 lvt] [list \
        {sp 0.18} {c LP} {sp 0.18} [list g EQB $w_eqd 0.15 lvt] {sp 0.18} {c LP} \
        {sp 0.2} [list g EN $w_sw $l_sw std] {c IP} [list g ENB $w_eqi $l_sw std] {c IM}]]
    set d_top [expr {$yd + $w_eqn}]
    # IP and IN: the injection drains, the hold-up switch and MSTP's
    # contact on metal1 bars above the injection strip
    foreach net {IP IN} y [list $y_ip $y_in] {
        set xs {}
        foreach c [dict get $J contacts] {
            lassign $c cnet cx - cy2
            if {$cnet ne $net} continue
            li_wire $cx [expr {$cy2 - 0.1}] $cx $y
            mcon_at $cx $y
            lappend xs $cx
        }
        # MSTP's contact stands over an injection drain of the other net:
        # its li steps inward at the IM bar's height on the way down
        foreach c [dict get $D contacts] {
            lassign $c cnet cx cy1
            if {$cnet ne $net} continue
            set xj [expr {$cx < 0 ? $cx + 0.32 : $cx - 0.32}]
            li_wire $cx [expr {$cy1 + 0.1}] $cx $y_im
            li_wire $cx $y_im $xj $y_im
            li_wire $xj $y_im $xj $y
            mcon_at $xj $y
            lappend xs $xj
        }
        rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] [expr {$y - 0.115}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.115}] [expr {$y + 0.115}]
    }
    # IM: both outer contacts on a metal1 bar across
    set x_im [contact_x $D IM]
    both li_wire $x_im [expr {$yd + 0.1}] $x_im $y_im
    both mcon_at $x_im $y_im
    rect m1 [expr {$x_im - 0.115}] [expr {$y_im - 0.115}] [expr {-$x_im + 0.115}] [expr {$y_im + 0.115}]
    # terminals that the channel below takes beside the injection strip
    # (the tail's VSS and ENB), a micron apart, outward from x_e0
    set x_e0 [expr {[contact_x $J VDD] - 0.6}]
    # EQB: each dummy's gate down to a contact, onto the EQB spine
    set xq [gate_x $D EQB]
    set y_eqb [expr {$yd - 0.45}]
    both poly_wire $xq [expr {$yd - 0.13}] $xq $y_eqb
    mpc $xq $y_eqb
    both mcon_at $xq $y_eqb
    both via1_at $xq $y_eqb
    lappend taps [list EQB $xq $y_eqb] [list EQB [expr {-$xq}] $y_eqb]
    # ENB: MEQIP's gate down and out past IM, on metal2 beside the
    # injection strip
    set xe [gate_x $D ENB]
    set x_ec [expr {$x_im - 0.35}]
    set y_enb [expr {$yd - 0.9}]
    both poly_wire $xe [expr {$yd - 0.13}] $xe $y_eqb
    both poly_wire $xe $y_eqb $x_ec $y_eqb
    mpc $x_ec $y_eqb
    both mcon_at $x_ec $y_eqb
    mrect m1 [expr {$x_ec - 0.115}] $y_enb [expr {$x_ec + 0.115}] $y_eqb
    both via1_at $x_ec $y_enb
    set x_edge2 [expr {$x_e0 - 1.0}]
    both m2_wire $x_ec $y_enb $x_edge2 $y_enb
    both via1_at $x_edge2 $y_enb
    lappend down [list ENB $x_edge2 $y_enb] [list ENB [expr {-$x_edge2}] $y_enb]
    # LP: the strip's two contacts to a bar above it
    set y_lpbar [expr {$d_top + 0.3}]
    set x_in [contact_x $D LP 0]; set x_out [contact_x $D LP 1]
    both li_wire $x_in [expr {$d_top - 0.1}] $x_in $y_lpbar
    both li_wire $x_out [expr {[contact_top $D LP 1] - 0.1}] $x_out $y_lpbar
    both li_wire $x_out $y_lpbar $x_in $y_lpbar
    # EQ: MEQN's gate down to a contact on the EQ spine
    set y_eqc $y_eqb
    poly_wire 0 [expr {$yd - 0.13}] 0 $y_eqc
    pc_at 0 $y_eqc v
    mcon_at 0 $y_eqc
    via1_at 0 $y_eqc
    lappend taps [list EQ 0.0 $y_eqc]

    # ---- tail switch, upright on the axis: source to a VSS bar out to the
    # edges, drain to the T bar under the latch N strip
    set yt [expr {$y_lpbar + 0.28}]
    # W = 0.75 across, L along y, a contact row at each end
    set t_top [expr {$yt + 2 * (0.23 + 0.21) + $l_tail}]
    set tg [expr {($yt + $t_top) / 2.0}]
    set lt [expr {$l_tail / 2.0}]
    set wt [expr {$w_tail / 2.0}]
    rect ndiff -$wt $yt $wt $t_top
    rect ndc -0.29 [expr {$yt + 0.06}] 0.29 [expr {$yt + 0.23}]
    rect li -0.29 [expr {$yt - 0.02}] 0.29 [expr {$yt + 0.31}]
    rect ndc -0.29 [expr {$t_top - 0.23}] 0.29 [expr {$t_top - 0.06}]
    rect li -0.29 [expr {$t_top - 0.31}] 0.29 [expr {$t_top + 0.02}]
    foreach x {-0.2 0.2} {
        mcon_at $x [expr {$yt + 0.145}]
        mcon_at $x [expr {$t_top - 0.145}]
    }
    set y_vss [expr {$yt + 0.145}]
    rect m1 $x_e0 [expr {$y_vss - 0.115}] [expr {-$x_e0}] [expr {$y_vss + 0.115}]
    lappend down [list VSS $x_e0 $y_vss] [list VSS [expr {-$x_e0}] $y_vss]
    # the gate: one EN bar across, with MSTP's gates and the SR gates
    set y_en $tg
    rect poly [expr {-$wt - 0.13}] [expr {$tg - $lt}] [expr {$wt + 0.13}] [expr {$tg + $lt}]

    # ---- latch N strip: BBAA | BBAA with T between, an end dummy each side
    # on T, and past it the SR stage's detector and gate
    set ya [expr {$t_top + 0.35}]
    set a_top [expr {$ya + $w_xf}]
    set A [strip n $ya {c T} [concat [latch_side $w_xf $l_x T DUMMY] \
        {{sp 0.45} {c LN}} [list [list g LP $w_sr $l_sw std] {c XP} [list g EN $w_gat $l_sw std] {c SETB}]]]
    # T: every source to a metal1 bar below, the tail's drain on it
    set y_T [expr {$ya - 0.2}]
    set xs_T {}
    foreach c [dict get $A contacts] {
        lassign $c net cx y1
        if {$net ne "T"} continue
        if {abs($cx) < 0.001} {
            # the centre contact straight down into the tail's drain
            li_wire $cx [expr {$y1 + 0.1}] $cx [expr {$t_top - 0.1}]
            continue
        }
        li_wire $cx [expr {$y1 + 0.1}] $cx $y_T
        mcon_at $cx $y_T
        lappend xs_T $cx
    }
    rect m1 [tcl::mathfunc::min {*}$xs_T] [expr {$y_T - 0.115}] [tcl::mathfunc::max {*}$xs_T] [expr {$y_T + 0.115}]
    rect m1 -0.315 [expr {$t_top - 0.29}] 0.315 $y_T
    # end dummies' gates to their outer T contact
    set xd [gate_x $A DUMMY]
    set xo [contact_x $A T 3]
    set y_dg [expr {$ya - 0.3}]
    mrect poly [expr {$xd - $l_x / 2}] $y_dg [expr {$xd + $l_x / 2}] $ya
    mpc $xd $y_dg
    both li_wire $xd $y_dg $xo $y_dg
    both li_wire $xo $y_dg $xo $y_T
    # LP down from the latch to the equalizer's bar
    set x_lp [contact_x $A LP 0]
    both li_wire $x_lp [expr {$ya + 0.1}] $x_lp $y_lpbar

    # ---- latch P strip: the same columns, VDD between, and past the end
    # dummy the SR stage's pull-up and hold switch
    set y1 [expr {$a_top + 0.42}]
    set y2 [expr {$y1 + 0.45}]
    set yb [expr {$y2 + 0.33}]
    set b_top [expr {$yb + $w_xpf}]
    set B [strip p $yb {c VDD} [concat [latch_side $w_xpf $l_x VDD VDD] \
        [list {sp 0.13} [list g LP $w_pu $l_sw std] {c SETB} [list g EN $w_hold $l_sw std] {c VDD}]]]

    # ---- cross-coupling between the strips: gate columns run on from
    # strip to strip; LP on li at y1 to the gates on LP, LN at y2
    foreach g [dict get $A gates] {
        lassign $g net gx
        if {$net ni {LP LN} || abs($gx) > 3} continue
        rect poly [expr {$gx - 0.15}] [expr {$a_top + 0.1}] [expr {$gx + 0.15}] [expr {$yb - 0.1}]
    }
    # on each side the two gates of one net side by side joined at their
    # net's level; the inner pair contacted, and joined on li to the drain
    # column (the outer pair's own contact joins the far column)
    foreach net {LP LN} y [list $y1 $y2] {
        set gs {}; set cs {}
        foreach g [dict get $A gates] {
            if {[lindex $g 0] eq $net && abs([lindex $g 1]) < 3} {lappend gs [lindex $g 1]}
        }
        foreach c [dict get $A contacts] {
            if {[lindex $c 0] eq $net && abs([lindex $c 1]) < 3} {lappend cs [lindex $c 1]}
        }
        set gs [lsort -real $gs]
        foreach {a b} $gs {
            poly_wire $a $y $b $y
        }
        # the inner gate of each pair contacted; li from it to the nearest
        # drain column of the net
        foreach {a b} $gs {
            foreach gx [list $a $b] {
                set near ""
                foreach cx $cs {
                    if {$near eq "" || abs($cx - $gx) < abs($near - $gx)} {set near $cx}
                }
                if {abs($near - $gx) < 1.2} {
                    pc_at $gx $y v
                    li_wire $gx $y $near $y
                }
            }
        }
        foreach cx $cs {
            li_wire $cx [expr {$a_top - 0.1}] $cx [expr {$yb + 0.1}]
        }
    }
    # SR detector MDETP: source on LN (li at y2 out to it), gate on LP (the
    # LP bar at y1 out to it), and the pull-up MPULP's gate on the same bar
    set x_dl [contact_x $A LN 1]
    set x_dg [gate_x $A LP 2]
    set x_pg [gate_x $B LP 2]
    set x_bl [gate_x $A LP 1]
    both li_wire $x_dl [expr {[contact_top $A LN 1] - 0.1}] $x_dl $y2
    both li_wire $x_dl $y2 [contact_x $A LN 0] $y2
    both poly_wire $x_dg [expr {$ya + $w_sr + 0.13}] $x_dg $y1
    both poly_wire $x_pg [expr {$yb - 0.13}] $x_pg $y1
    both poly_wire $x_bl $y1 [expr {min($x_dg, $x_pg)}] $y1
    # SETB: the detector gate's drain and the pull-up's drain on metal1,
    # straight onto the SETB spine
    set x_sa [contact_x $A SETB]
    set x_sb [contact_x $B SETB]
    set y_sa [expr {$ya + $w_sr - 0.1}]
    set y_sb [expr {$yb + 0.25}]
    set y_s [expr {($y2 + $yb) / 2.0}]
    both mcon_at $x_sa $y_sa
    both mcon_at $x_sb $y_sb
    mrect m1 [expr {$x_sa - 0.115}] $y_sa [expr {$x_sa + 0.115}] $y_s
    mrect m1 [expr {$x_sb - 0.115}] $y_s [expr {$x_sb + 0.115}] $y_sb
    mrect m1 [expr {$x_sa - 0.115}] [expr {$y_s - 0.115}] [expr {$x_sb + 0.115}] [expr {$y_s + 0.115}]
    both via1_at $x_sa $y_s
    lappend taps [list SETB $x_sa $y_s] [list RSTB [expr {-$x_sa}] $y_s]
    # EN: the SR gate down to the EN bar, contacted over MSTP's gate onto
    # the EN spines
    set x_ga [gate_x $A EN]
    both poly_wire $x_ga [expr {$ya - 0.13}] $x_ga $y_en
    both poly_wire [gate_x $D EN] [expr {$yd + $w_sw + 0.13}] [gate_x $D EN] $y_en
    poly_wire $x_ga $y_en [expr {-$x_ga}] $y_en
    set x_enc [gate_x $D EN]
    mpc $x_enc $y_en
    both mcon_at $x_enc $y_en
    both via1_at $x_enc $y_en
    lappend taps [list EN $x_enc $y_en] [list EN [expr {-$x_enc}] $y_en]

    # ---- VDD of the P strip: each source's top on a metal1 bar
    set y_vdd [expr {$b_top - 0.25}]
    set xs_V {}
    foreach c [dict get $B contacts] {
        lassign $c net cx - cy2
        if {$net ne "VDD"} continue
        if {$cy2 < $y_vdd} {li_wire $cx [expr {$cy2 - 0.1}] $cx $y_vdd}
        mcon_at $cx $y_vdd
        lappend xs_V $cx
    }
    rect m1 [tcl::mathfunc::min {*}$xs_V] [expr {$y_vdd - 0.115}] [tcl::mathfunc::max {*}$xs_V] [expr {$y_vdd + 0.115}]
    # end dummies' gates to their outer VDD contact, above the strip
    set xd [gate_x $B VDD]
    set xo [contact_x $B VDD 3]
    set y_pd [expr {$b_top + 0.35}]
    mrect poly [expr {$xd - $l_x / 2}] $b_top [expr {$xd + $l_x / 2}] $y_pd
    mpc $xd $y_pd
    both li_wire $xd $y_pd $xo $y_pd
    both li_wire $xo $y_pd $xo [expr {$b_top - 0.1}]

    # ---- equalizer P strip: MEQP in the centre, its dummies, the precharge
    set yf [expr {$b_top + 1.05}]
    set F [strip p $yf [list g EQB $w_eqp 0.35 lvt] [list \
        {sp 0.18} {c LP} {sp 0.18} [list g EQ $w_eqpd 0.35 lvt] {sp 0.18} {c LP} \
        {sp 0.2} [list g EN $w_pre $l_sw std] {c VDD}]]
    set f_top [expr {$yf + $w_eqp}]
    set y_fbar [expr {$yf - 0.25}]
    set x_fin [contact_x $F LP 0]; set x_fout [contact_x $F LP 1]
    both li_wire $x_fin [expr {$yf + 0.1}] $x_fin $y_fbar
    both li_wire $x_fout [expr {$yf + 0.1}] $x_fout $y_fbar
    both li_wire $x_fout $y_fbar $x_fin $y_fbar
    both li_wire $x_lp [expr {$b_top - 0.1}] $x_lp $y_fbar
    # EN: the hold switch's gate up to MPREP's on a bar between the strips
    set x_ho [gate_x $B EN]; set x_pre [gate_x $F EN]
    set y_enbar [expr {$b_top + 0.8}]
    both poly_wire $x_ho [expr {$yb + $w_hold + 0.13}] $x_ho $y_enbar
    both poly_wire $x_ho $y_enbar $x_pre $y_enbar
    both poly_wire $x_pre $y_enbar $x_pre [expr {$yf - 0.13}]
    # gates above the strip: EQB in the centre, EQ each side, EN outside
    set y_pc [expr {$f_top + 0.35}]
    rect poly -0.175 [expr {$f_top + 0.1}] 0.175 $y_pc
    pc_at 0 $y_pc; mcon_at 0 $y_pc
    lappend up [list EQB 0.0 $y_pc]
    set xd [gate_x $F EQ]
    both poly_wire $xd [expr {$yf + $w_eqpd + 0.13}] $xd $y_pc
    both pc_at $xd $y_pc
    both mcon_at $xd $y_pc
    lappend up [list EQ $xd $y_pc] [list EQ [expr {-$xd}] $y_pc]
    set x_enp [expr {$x_pre + 0.17}]
    both poly_wire $x_pre [expr {$yf + $w_pre + 0.13}] $x_pre [expr {$y_pc - 0.2}]
    both poly_wire $x_pre [expr {$y_pc - 0.2}] $x_enp [expr {$y_pc - 0.2}]
    both poly_wire $x_enp [expr {$y_pc - 0.2}] $x_enp $y_pc
    pc_at $x_enp $y_pc v
    pc_at [expr {-$x_enp}] $y_pc v
    both mcon_at $x_enp $y_pc
    lappend up [list EN $x_enp $y_pc] [list EN [expr {-$x_enp}] $y_pc]
    set y_tap [expr {$f_top + 0.9}]
    both li_wire [contact_x $F VDD] [expr {$yf + 0.3}] [contact_x $F VDD] $y_tap

    # ---- taps, well, and VDD from the P strip's bar to the tap
    set xl [expr {$x_e0 - 2.6}]
    tap_strip n $xl [expr {-$xl}] $y0
    tap_strip p $xl [expr {-$xl}] $y_tap
    set x_vb [expr {[tcl::mathfunc::min {*}$xs_V] - 0.5}]
    mrect m1 [expr {$x_vb - 0.115}] [expr {$y_vdd - 0.115}] [tcl::mathfunc::min {*}$xs_V] [expr {$y_vdd + 0.115}]
    mrect m1 [expr {$x_vb - 0.115}] [expr {$y_vdd - 0.115}] [expr {$x_vb + 0.115}] $y_tap
    both mcon_at $x_vb $y_tap
    foreach x [list [expr {$xl + 0.085}] [expr {-$xl - 0.085}]] {
        lappend down [list VSS $x $y0]
        lappend up [list VDD $x $y_tap]
    }
    rect nwell [expr {$xl - 0.4}] [expr {$yb - 0.35}] [expr {-$xl + 0.4}] [expr {$y_tap + 0.45}]

    return [dict create down $down up $up top [expr {$y_tap + 0.45}] \
        left [expr {$xl - 0.4}] right [expr {-$xl + 0.4}] taps $taps \
        lp [list $x_lp [expr {$a_top + 0.2}]]]
}

# Nets that the latch block takes from the channel below and the one above.
set latch_down {VSS VDD ENB}
set latch_up   {VDD EQ EQB EN}

# Tracks of one channel, the first at base and each next one a pitch up; a
# "|" is a shield of the rail. Returns the last track's y.
proc lay_tracks {ch nets base rail} {
    global track shields track_p
    set i 0
    foreach net $nets {
        set ty [expr {$base + $i * $track_p}]
        if {$net eq "|"} {lappend shields [list $ty $rail]} elseif {$net ne "_"} {dict set track $ch $net $ty}
        incr i
    }
    return [expr {$base + ($i - 1) * $track_p}]
}

# Place the rows; record each terminal as net, x and the channel it joins.
set y 0.0
set channel 0
set analog_channels {}
set block_taps {}
set nwell_top ""
set shields {}
set in_logic {}
foreach {n p} $logic {lappend in_logic [string trimright $n ~] [string trimright $p ~]}
set outside [concat $ports $latch_down $latch_up]
dict for {name d} $device {
    if {$name ni $in_logic} {lappend outside [dict get $d d] [dict get $d g] [dict get $d s]}
}
set kinds {}
foreach {row kind left} $rows {lappend kinds $kind}
set row_index -1
set open_gate ""
foreach {row kind left} $rows {
    incr row_index
    set next_kind [lindex $kinds [expr {$row_index + 1}]]
    if {$kind eq "logic"} {
        set r [logic_row $y $outside]
        set sd_channel $channel; incr channel
        set terminals($sd_channel) [dict get $r terminals]
        set sd_nets {}
        foreach t [dict get $r terminals] {lappend sd_nets [lindex $t 0]}
        set sd_nets [in_order [lsort -unique $sd_nets]]
        set last_track [lay_tracks $sd_channel $sd_nets [expr {[dict get $r top] + 0.75}] VSS]
        set nwell_top [dict get $r nwell_top]
        lappend extent_left [dict get $r left]
        lappend extent_right [dict get $r right]
        set y [expr {$last_track + 0.8}]
        continue
    }
    if {$kind eq "block"} {
        # Channel below, the block, and a channel above for its upper strips.
        set gate_channel $channel; incr channel
        set block_y [expr {[lay_tracks $gate_channel [lreverse [in_order $latch_down 1]] [expr {$y + 0.3}] VSS] + 0.8}]
        set r [latch_block $block_y]
        lappend block_taps {*}[dict get $r taps]
        foreach t [dict get $r down] {lappend terminals($gate_channel) [list {*}$t down]}
        set sd_channel $channel; incr channel
        foreach t [dict get $r up] {lappend terminals($sd_channel) [list {*}$t up]}
        foreach side {down up} list [list $latch_down $latch_up] {
            set nets {}
            foreach t [dict get $r $side] {lappend nets [lindex $t 0]}
            if {[lsort -unique $nets] ne [lsort -unique $list]} {
                error "latch block: terminals $side on [lsort -unique $nets], not on $list"
            }
        }
        set last_track [lay_tracks $sd_channel [in_order $latch_up] [expr {[dict get $r top] + 0.3}] VDD]
        set label_at(LP) [list locali {*}[dict get $r lp]]
        set label_at(LN) [list locali [expr {-[lindex [dict get $r lp] 0]}] [lindex [dict get $r lp] 1]]
        set nwell_top ""
        lappend extent_left [dict get $r left]
        lappend extent_right [dict get $r right]
        set y [expr {$last_track + 0.8}]
        continue
    }
    # A kind ending in ^ is drawn upside down on the row below's
    # source/drain channel, its gate channel above it.
    set flip [string match *^ $kind]
    set shares_gate [string match *= $kind]
    set kind [string trimright $kind ^=]
    set placed [place_row $kind $left]
    check_row $placed
    set rail [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set gate_nets {}; set sd_nets [list $rail]
    foreach p $placed {
        lassign [lindex $p 0] - model w l d g s
        lappend gate_nets $g; lappend sd_nets $d $s
    }
    if {$flip} {lappend gate_nets $rail}
    set gate_nets [in_order [lsort -unique $gate_nets]]
    if {[dict exists $swap_gate_tracks $row]} {
        lassign [dict get $swap_gate_tracks $row] a b
        set ia [lsearch $gate_nets $a]; set ib [lsearch $gate_nets $b]
        lset gate_nets $ia $b; lset gate_nets $ib $a
    }
    set sd_nets [in_order [lsort -unique $sd_nets]]

    if {$flip} {
        # Source/drain tracks stacked on the row below's, in mirrored order,
        # so that no stub of one row crosses a stub of the other; the two
        # channels' innermost net, if the same, shares one track.
        set last_net ""; set last_y -1e9
        dict for {net ty} [dict get $track $sd_channel] {
            if {$ty > $last_y} {set last_net $net; set last_y $ty}
        }
        set up_channel $channel; incr channel; lappend analog_channels $up_channel
        set i 0
        foreach net [lreverse $sd_nets] {
            if {$i == 0 && $net eq $last_net} {
                dict set track $up_channel $net $last_y
                continue
            }
            incr i
            set ty [expr {$last_y + $i * $track_p}]
            if {$net eq "|"} {lappend shields [list $ty $rail]} elseif {$net ne "_"} {dict set track $up_channel $net $ty}
        }
        set gate_channel $channel; incr channel; lappend analog_channels $gate_channel
        set row_y [expr {$last_y + $i * $track_p + 0.65}]
    } elseif {$shares_gate} {
        # One gate channel with the upside-down row below: its rail nearest
        # it, this row's rail nearest this row.
        lassign $open_gate gate_channel below_nets below_rail base
        set nets {}
        foreach net [concat $below_nets $gate_nets] {
            if {$net ni [list $rail $below_rail | _]} {lappend nets $net}
        }
        set nets [concat $below_rail [in_order [lsort -unique $nets]] $rail]
        set row_y [expr {[lay_tracks $gate_channel $nets $base $rail] + 0.65}]
        set open_gate ""
    } else {
        # Gate channel below the row, nearest track last.
        set gate_channel $channel; incr channel; lappend analog_channels $gate_channel
        set row_y [expr {[lay_tracks $gate_channel [lreverse $gate_nets] [expr {$y + 0.3}] $rail] + 0.65}]
    }

    set row_left [lindex $placed 0 1]
    set top $row_y; set last_end ""
    foreach p $placed {
        lassign $p f x
        lassign $f - model w l d g s
        set c [finger_cell $model $w $l]
        set shared [expr {$last_end ne "" && $x < $last_end - 0.001}]
        set last_end [expr {$x + [dict get $c width]}]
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
            set gate_at [expr {$base - [dict get $c gate_y]}]
            lappend terminals($gate_channel) [list $g $origin $gate_at up]
            lappend terminals($up_channel) [list $d [expr {$origin - $sx}] $stripe_end down]
            lappend terminals($up_channel) [list $s [expr {$origin + $sx}] $stripe_end down]
        } else {
            set lift [expr {[grid $row_y] - [dict get $c y1]}]
            set stripe_top [expr {$lift + [dict get $c stripe_hi]}]
            set gate_at [expr {$lift + [dict get $c gate_y]}]
            lappend terminals($gate_channel) [list $g $origin $gate_at down]
            lappend pending [list $d [expr {$origin - $sx}] $stripe_top]
            lappend pending [list $s [expr {$origin + $sx}] $stripe_top]
        }
        # Fingers that share a stripe share a gate: one bar joins their gate
        # contacts, which stand closer than the contact spacing.
        if {$shared} {
            set h [expr {[dict get $c gate_h] / 2.0}]
            rect m1 $last_origin [expr {$gate_at - $h}] $origin [expr {$gate_at + $h}]
            rect li $last_origin [expr {$gate_at - 0.085}] $origin [expr {$gate_at + 0.085}]
            rect poly $last_origin [expr {$gate_at - 0.165}] $origin [expr {$gate_at + 0.165}]
        }
        set last_origin $origin
        set top [expr {max($top, [grid $row_y] + [dict get $c height])}]
        set x [expr {$x + [dict get $c width]}]
    }
    set row_right $x

    set tap_y [expr {$top + 0.3}]
    set tap_left [expr {$row_left - 0.6}]
    set tap_right [expr {$row_right + 0.6}]
    tap_strip $kind $tap_left $tap_right $tap_y
    # The channel above the row: a flipped row's gate channel, else its
    # source/drain channel; nearest track first, the rail's taps at both ends.
    if {$flip} {
        set above $gate_channel
        set above_nets $gate_nets
    } else {
        set sd_channel $channel; incr channel; lappend analog_channels $sd_channel
        foreach t $pending {
            lappend terminals($sd_channel) [list {*}$t up]
        }
        set pending {}
        set above $sd_channel
        set above_nets $sd_nets
        # The upside-down row above shares the last track; its via pads
        # keep a free place from this row's next track.
        if {[string match *^ $next_kind] && [lindex $above_nets end-1] ni {| _}} {
            set above_nets [linsert $above_nets end-1 _]
        }
    }
    foreach xt [list [expr {$tap_left + 0.085}] [expr {$tap_right - 0.085}]] {
        lappend terminals($above) [list $rail $xt $tap_y up]
    }
    if {$flip && [string match *= $next_kind]} {
        # The row above lays this gate channel with its own.
        set open_gate [list $above $above_nets $rail [expr {$tap_y + 0.75}]]
        set last_track [expr {$tap_y + 0.75 - 0.8}]
    } else {
        set last_track [lay_tracks $above $above_nets [expr {$tap_y + 0.75}] $rail]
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
    set y [expr {$last_track + 0.8}]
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
# Contacts in the latch block that join a net's spine on metal2 where they
# stand (taps): the spine reaches down or up to them.
foreach t $block_taps {
    lassign $t net x ty
    lappend spans($net) $ty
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
# Twin crossings, and the metal3 they take about x = 0: no spine passes
# there.
set crossings {}
foreach ch [lsort -unique -integer $analog_channels] {
    foreach {p n} $twins {
        if {![dict exists $track $ch $p] || ![dict exists $track $ch $n]} continue
        set yp [dict get $track $ch $p]; set yn [dict get $track $ch $n]
        if {abs(abs($yp - $yn) - 2 * $track_p) > 0.001} {error "$p and $n: tracks not a place apart in channel $ch"}
        lappend crossings [list $ch $p $n]
        set swapped($ch,$p) $n; set swapped($ch,$n) $p
        # The net that crosses over on metal3 takes turns, P net and N net.
        set bridge($ch,$p) [expr {[incr bridges($p)] % 2 == 0}]
        set bridge($ch,$n) [expr {!$bridge($ch,$p)}]
        lappend spans($p) $yn; lappend spans($n) $yp
        foreach slot {-1 0 1} {
            lappend used($slot) [list [expr {min($yp, $yn) - 0.2}] [expr {max($yp, $yn) + 0.2}]]
        }
    }
}
set needed {}
foreach net [array names spans] {
    if {[llength [lsort -unique -real $spans($net)]] > 1 || $net in $to_top} {lappend needed $net}
}
foreach {p n} $twins {
    if {$p ni $needed} continue
    set k [expr {[dict exists $spine_from $p] ? [dict get $spine_from $p] : 1}]
    while {![free -$k [span_of $p]] || ![free $k [span_of $n]]} {incr k}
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

# Tracks, stubs and vias. Of a swapped twin pair, each half of a net's
# track takes its own y; the P net jogs across on metal2 at x = 0, the N net
# crosses over it on metal3 between x = -cross_x and cross_x.
# Each net with spines at both edges runs across the core at least in the
# channel where its terminals come nearest the axis.
foreach net $edges {
    set best ""
    foreach ch [dict keys $track] {
        if {![dict exists $track $ch $net]} continue
        foreach t $terminals($ch) {
            if {[lindex $t 0] ne $net} continue
            if {$best eq "" || abs([lindex $t 1]) < [lindex $best 1]} {set best [list $ch [expr {abs([lindex $t 1])}]]}
        }
    }
    if {$best ne ""} {set join_channel($net,[lindex $best 0]) 1}
}
proc draw_track {net ty xs {lo ""} {hi ""}} {
    global track_w
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$lo ne ""} {set x1 $lo}
    if {$hi ne ""} {set x2 $hi}
    rect m2 $x1 [expr {$ty - $track_w / 2}] $x2 [expr {$ty + $track_w / 2}]
    # Via pads are taller than a track: join pads closer than a spacing.
    set xs [lsort -real $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.7} {rect m2 $a [expr {$ty - 0.14}] $b [expr {$ty + 0.14}]}
    }
    return [list $x1 $x2]
}
foreach ch [lsort -integer [dict keys $track]] {
    foreach net [dict keys [dict get $track $ch]] {
        set ty [dict get $track $ch $net]
        set ys [list $ty $ty]
        if {[info exists swapped($ch,$net)]} {
            set ys [list $ty [dict get $track $ch $swapped($ch,$net)]]
        }
        set xs {{} {}}
        foreach t $terminals($ch) {
            lassign $t tnet tx tyy dir
            if {$tnet ne $net} continue
            set side [expr {$tx > 0}]
            set y [lindex $ys $side]
            lset xs $side [concat [lindex $xs $side] $tx]
            if {$dir eq "up"} {
                rect m1 [expr {$tx - $stub_w / 2}] [expr {$tyy - 0.1}] [expr {$tx + $stub_w / 2}] $y
            } else {
                rect m1 [expr {$tx - $stub_w / 2}] $y [expr {$tx + $stub_w / 2}] [expr {$tyy + 0.1}]
            }
            via1_at $tx $y
            lappend pads($y) $tx
        }
        foreach y [array names pads] {
            set xs1 [lsort -real $pads($y)]
            foreach a [lrange $xs1 0 end-1] b [lrange $xs1 1 end] {
                if {$b - $a < 0.6} {rect m1 $a [expr {$y - 0.18}] $b [expr {$y + 0.18}]}
            }
        }
        array unset pads
        # A net with a spine at each edge takes each half of its track to the
        # spine on its own side, and leaves out a half with no terminal,
        # unless its terminals come within join_x of the axis on both sides.
        set halves [expr {$net in $edges}]
        if {$halves && ([info exists join_channel($net,$ch)] || [llength [lindex $xs 0]] && [llength [lindex $xs 1]]
            && [tcl::mathfunc::max {*}[lindex $xs 0]] > -$join_x
            && [tcl::mathfunc::min {*}[lindex $xs 1]] < $join_x)} {
            set halves 0
            set joined($net) 1
        }
        if {[info exists spine($net)]} {
            foreach sp $spine($net) {
                set sx [lindex $sp 0]
                set side [expr {$sx > 0}]
                if {$halves && ![llength [lindex $xs $side]]} continue
                lset xs $side [concat [lindex $xs $side] $sx]
                via2_at $sx [lindex $ys $side]
            }
        }
        if {$halves} {
            foreach side {0 1} {
                if {[llength [lindex $xs $side]]} {
                    lassign [draw_track $net $ty [lindex $xs $side]] x1 x2
                }
            }
        } elseif {![info exists swapped($ch,$net)]} {
            lassign [draw_track $net $ty [concat {*}$xs]] x1 x2
        } else {
            lassign $ys yl yr
            set pnet [expr {!$bridge($ch,$net)}]
            set c [expr {$pnet ? -0.07 : $cross_x}]
            if {[llength [lindex $xs 0]] && [llength [lindex $xs 1]]} {
                lassign [draw_track $net $yl [lindex $xs 0] "" [expr {-$c}]] x1
                draw_track $net $yr [lindex $xs 1] $c
                if {$pnet} {
                    rect m2 -0.07 [expr {min($yl, $yr) - 0.07}] 0.07 [expr {max($yl, $yr) + 0.07}]
                } else {
                    via2_at -$c $yl
                    via2_at $c $yr
                    rect m3 [expr {-$c - 0.19}] [expr {min($yl, $yr) - 0.19}] [expr {$c + 0.19}] [expr {max($yl, $yr) + 0.19}]
                }
                set x2 [expr {$x1 + 0.4}]
            } else {
                set side [expr {[llength [lindex $xs 1]] > 0}]
                lassign [draw_track $net [lindex $ys $side] [lindex $xs $side]] x1 x2
                set ty [lindex $ys $side]
            }
            set ty $yl
        }
        if {![info exists label_at($net)]} {
            set label_at($net) [list m2 [expr {($x1 + $x2) / 2}] $ty]
        }
    }
}

foreach net $edges {
    if {![info exists joined($net)]} {error "$net: no track joins its two spines"}
}
foreach t $block_taps {
    lassign $t net x ty
    set best ""
    foreach sp $spine($net) {
        lassign $sp sx lo hi
        if {$lo <= $ty && $ty <= $hi && ($best eq "" || abs($sx - $x) < abs($best - $x))} {set best $sx}
    }
    if {$best eq "" || abs($best - $x) > 3.0} {error "latch block: no $net spine near x = $x over y = $ty"}
    m2_wire $x $ty $best $ty
    via2_at $best $ty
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
