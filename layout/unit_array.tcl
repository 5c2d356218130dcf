# ==============================================================================
# unit_array.tcl    Common-centroid unit array drawn in Magic
# ==============================================================================
# Each row holds half A of cell r, the switches of cell r and half B of cell
# 7-r, so every cell's halves are point-symmetric about the array centre.
# Wires run on fixed tracks: met1 across, met2 up and down.

file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag *.ext unit_array.gds]

# ------------------------------------------------------------------------------
# Drawing primitives, in um
# ------------------------------------------------------------------------------

proc q {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc via1 {x y} {
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Upper vias as 2 x 2 cut arrays in 1.1 um pads
proc via_stack {x y vias} {
    foreach via $vias {
        set metals [dict get {via2 {m2 m3} via3 {m3 m4}} $via]
        foreach metal $metals {
            rect $metal [expr {$x - 0.55}] [expr {$y - 0.55}] [expr {$x + 0.55}] [expr {$y + 0.55}]
        }
        rect $via [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
}

proc riser {x y1 y2} {
    rect m2 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# Tap strip along a track: diffusion, licon, li, mcon under the met1
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li    [expr {$x1 + 0.12}] [expr {$y - 0.17}] [expr {$x2 - 0.12}] [expr {$y + 0.17}]
    rect mcon  [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1    [expr {$x1 + 0.1}] [expr {$y - 0.16}] [expr {$x2 - 0.1}] [expr {$y + 0.16}]
}

# ------------------------------------------------------------------------------
# Devices from the kit's generators
# ------------------------------------------------------------------------------
# Gate contacts on the bottom only; the generator's met1 is probed back for
# the contact columns and the gate pad.

proc probe {x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    select area metal1
    set b [select bbox]
    select clear
    return [lmap v $b {expr {$v / 200.0}}]
}

proc device {name type params} {
    global shape
    load $name -silent
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        {guard 0 topc 0 botc 1} $params]
    sky130::sky130_fd_pr__${type}_draw $p
    set nf [dict get $p nf]
    set l  [dict get $p l]
    set pitch [expr {$l + 0.29}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {($i - $nf / 2.0) * $pitch}]
    }
    set c0 [lindex $columns 0]
    set column [probe [expr {$c0 - 0.01}] -10 [expr {$c0 + 0.01}] 10]
    set middle [expr {$c0 + $pitch / 2.0}]
    set gate   [probe [expr {$middle - 0.01}] -10 [expr {$middle + 0.01}] 10]
    dict set shape $name [dict create columns $columns nf $nf pitch $pitch \
        top [lindex $column 3] gate_low [lindex $gate 1] gate_high [lindex $gate 3] \
        width [expr {$nf * $pitch + 0.6}]]
}

device big       nfet_01v8 {w 4     l 20   nf 1}
device big_x     nfet_01v8 {w 4     l 20   nf 5}
device big_y     nfet_01v8 {w 4     l 20   nf 3}
device big_z     nfet_01v8 {w 4     l 20   nf 9}
device big_ten   nfet_01v8 {w 4     l 20   nf 10}
device diode     nfet_01v8 {w 4.77  l 20   nf 4}
device cascode_d nfet_01v8 {w 2.38  l 1    nf 2}
device cascode   nfet_01v8 {w 2     l 1    nf 1}
device sink      nfet_01v8 {w 1     l 20   nf 2}
device ncas      nfet_01v8 {w 0.5   l 20   nf 4}
device mirror    pfet_01v8 {w 1     l 4    nf 4}
device n_long    nfet_01v8 {w 0.42  l 1    nf 1}
device n_cal     nfet_01v8 {w 0.42  l 0.5  nf 1}
device n_min     nfet_01v8 {w 0.42  l 0.15 nf 1}
device p_long    pfet_01v8 {w 0.42  l 1    nf 1}
device p_min     pfet_01v8 {w 0.84  l 0.15 nf 1}
device p_narrow  pfet_01v8 {w 0.42  l 0.15 nf 1}
device p_one     pfet_01v8 {w 1     l 0.15 nf 1}
device p_wide    pfet_01v8 {w 2     l 0.15 nf 1}
device n_wide    nfet_01v8 {w 1     l 0.15 nf 1}
device n_sink    nfet_01v8 {w 2.4   l 1    nf 1}
device follower  nfet_01v8 {w 2     l 0.5  nf 13}

foreach {name size} {
    pole_top      25
    pole_bottom   27
    release_trim  3.2
} {
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $size l $size]]
}

load unit_array -silent

# ------------------------------------------------------------------------------
# Rows and tracks
# ------------------------------------------------------------------------------
# A row is a lower channel of gate tracks, the devices, and an upper channel
# of source and drain tracks. The substrate tap runs under vss, the first
# upper track, so every device lies within 15 um of it (LU.2).

# Cell rows and bias rows have their own tracks. Keep sel_nand and sel_on,
# the cell rows' top gate tracks, under the switches: they are too high to
# pass the 4/20 gate pads.

set row_height 36.2
set device_y   13.6
set tracks [dict create \
    cell,low  {iu_feed ntrim ncas q qb sel t0 t1 t2 t3 t4 q_bar qb_bar gate_p gate_n gate_dump
               en sel_nand sel_on} \
    cell,up   {vss mid source drain trim0 trim1 trim2 trim3 trim4 q_bar qb_bar gate_p gate_n gate_dump
               gate_p_stack gate_n_stack gate_dump_stack1 gate_dump_stack2 sel_nand_stack sel_nand
               sel_on b_mid b_trim0 b_trim4 outp outn cal_bus vdd} \
    bias,low  {iu_feed ntrim ncas pgate cal boost_bar boost join_bar join trim_sense} \
    bias,up   {vss trim_drain diode_source diode_mid iu_feed pgate ncas ntrim trim_sense boost_bar
               boost join_bar join follow_drain sink_drain pole vdd}]

proc row_base {row} {global row_height; return [expr {($row + 4) * $row_height}]}

proc track_y {row side net} {
    global tracks
    set base [row_base $row]
    set kind [expr {$row < -1 ? "bias" : "cell"}]
    set slot [lsearch -exact [dict get $tracks $kind,$side] $net]
    if {$slot < 0} {error "no $side track for $net in row $row"}
    if {$side eq "low"} {
        return [expr {$base + 0.6 + 0.6 * $slot}]
    }
    return [expr {$base + 17.2 + 0.6 * $slot}]
}

# Extend a track to x; tracks are painted once every row is wired
proc touch {row side net x} {
    global span
    set key "$row $side $net"
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] a b
        dict set span $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set span $key [list $x $x]
    }
}
set span [dict create]

proc tie {row side net x} {
    via1 $x [track_y $row $side $net]
    touch $row $side $net $x
}

# ------------------------------------------------------------------------------
# Placing and wiring one device
# ------------------------------------------------------------------------------
# terminals: a net for each contact column ("" for a stack node), then the
# gate net; a gate net of vss ties the gate up to the vss track (dummies).

proc place {name x row terminals gate} {
    global shape device_y
    set s [dict get $shape $name]
    set x0 [expr {$x + [dict get $s width] / 2.0}]
    set y0 [expr {[row_base $row] + $device_y}]
    box values 0 0 0 0
    getcell $name child 0 0 parent [q $x0]um [q $y0]um
    select clear

    set top [expr {$y0 + [dict get $s top] - 0.16}]
    foreach column [dict get $s columns] net $terminals {
        if {$net eq ""} continue
        set cx [expr {$x0 + $column}]
        via1 $cx $top
        set y [track_y $row up $net]
        riser $cx $top $y
        tie $row up $net $cx
    }

    set columns [dict get $s columns]
    set low  [expr {$y0 + [dict get $s gate_low]}]
    set high [expr {$y0 + [dict get $s gate_high]}]
    if {[dict get $s nf] > 1} {
        rect m1 [expr {$x0 + [lindex $columns 0] + 0.165}] $low \
                [expr {$x0 + [lindex $columns end] - 0.165}] $high
    }
    set gx [expr {$x0 + [lindex $columns 0] + [dict get $s pitch] / 2.0}]
    rect m1 [expr {$gx - 0.13}] [expr {$low - 0.46}] [expr {$gx + 0.13}] $high
    set gy [expr {$low - 0.3}]
    via1 $gx $gy
    if {$gate eq "vss"} {
        set y [track_y $row up vss]
    } else {
        set y [track_y $row low $gate]
    }
    riser $gx $gy $y
    tie $row [expr {$gate eq "vss" ? "up" : "low"}] $gate $gx
    return [expr {$x + [dict get $s width]}]
}

# Join a net's two channels at x
proc link {row net x} {
    set a [track_y $row low $net]
    set b [track_y $row up $net]
    riser $x $a $b
    tie $row low $net $x
    tie $row up  $net $x
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Supplies and bias run up the left edge; the outputs run up beside the
# switches, which keeps some 300 fF of wire off each of them. en shares its
# column with trim_drain, which stays in the bias rows.

set trunk_pitch 1.4
set trunk_rows  [dict create]
set trunk_at    [dict create]

foreach {net    column  first  last} {
         vss         0     -4     8
         vdd         1     -4     8
         ntrim       2     -4     8
         iu_feed     3     -4     8
         ncas        4     -4     8
         trim_drain  5     -4    -2
         en          5      0     8
         trim_sense  6     -4    -3
} {
    dict set trunk_at   $net [expr {4.0 + $trunk_pitch * $column}]
    dict set trunk_rows $net [list $first $last]
}
set dummy_x     [expr {4.0 + 7 * $trunk_pitch + 1.0}]
set a_x         [expr {$dummy_x + [dict get $shape big width] + 1.0}]
set a_width     [expr {[dict get $shape big_x width] + [dict get $shape big_y width] + [dict get $shape big width] + 2.0}]
set switch_x    [expr {$a_x + $a_width + 1.0}]
set switch_pitch 1.8

proc trunk_x {net} {
    global trunk_at
    return [dict get $trunk_at $net]
}

# ------------------------------------------------------------------------------
# Switch row of one cell
# ------------------------------------------------------------------------------
# name, device, drain, source, gate, in the schematic's terms

set switches {
    cascode       cascode  drain        source       ncas
    trim4_switch  n_long   source       trim4        t4
    trim3_switch  n_long   source       trim3        t3
    trim2_switch  n_long   source       trim2        t2
    trim1_switch  n_long   source       trim1        t1
    trim0_switch  n_long   source       trim0        t0
    q_invert_n    n_min    q_bar        vss          q
    qb_invert_n   n_min    qb_bar       vss          qb
    sel_nand_n1   n_min    sel_nand     sel_nand_stack sel
    sel_nand_n2   n_min    sel_nand_stack vss        en
    sel_invert_n  n_min    sel_on       vss          sel_nand
    gate_p_n1     n_min    gate_p       vss          q_bar
    gate_p_n2     n_min    gate_p       vss          sel_on
    gate_n_n1     n_min    gate_n       vss          qb_bar
    gate_n_n2     n_min    gate_n       vss          sel_on
    gate_dump_n1  n_min    gate_dump    vss          q
    gate_dump_n2  n_min    gate_dump    vss          qb
    gate_dump_n3  n_min    gate_dump    vss          sel_on
    switch_p      n_min    outp         drain        gate_p
    switch_n      n_min    outn         drain        gate_n
    switch_cal    n_cal    cal_bus      drain        sel_on
    switch_dump   n_min    vdd          drain        gate_dump
    pwell_end     {}       {}           {}           {}
    trim4_dump    p_long   vdd          trim4        t4
    trim3_dump    p_long   vdd          trim3        t3
    trim2_dump    p_long   vdd          trim2        t2
    trim1_dump    p_long   vdd          trim1        t1
    trim0_dump    p_long   vdd          trim0        t0
    q_invert_p    p_min    q_bar        vdd          q
    qb_invert_p   p_min    qb_bar       vdd          qb
    sel_nand_p1   p_narrow sel_nand     vdd          sel
    sel_nand_p2   p_narrow sel_nand     vdd          en
    sel_invert_p  p_min    sel_on       vdd          sel_nand
    gate_p_p1     p_min    gate_p_stack vdd          q_bar
    gate_p_p2     p_min    gate_p       gate_p_stack sel_on
    gate_n_p1     p_min    gate_n_stack vdd          qb_bar
    gate_n_p2     p_min    gate_n       gate_n_stack sel_on
    gate_dump_p1  p_min    gate_dump_stack1 vdd      q
    gate_dump_p2  p_min    gate_dump_stack2 gate_dump_stack1 qb
    gate_dump_p3  p_min    gate_dump    gate_dump_stack2 sel_on
}

# Well over the PMOS from x1 to x2, its tap along the top within 15 um of
# every PMOS (LU.3), tied to vdd beyond the last device
proc well {row x1 x2 tap_y} {
    global device_y
    set y0 [expr {[row_base $row] + $device_y}]
    set y  [expr {$y0 + $tap_y}]
    rect nwell $x1 [expr {$y0 - 2.4}] [expr {$x2 + 1.0}] [expr {$y + 0.7}]
    tap n [expr {$x1 + 0.5}] [expr {$x2 + 0.5}] $y
    set tx [expr {$x2 + 0.1}]
    via1 $tx $y
    riser $tx $y [track_y $row up vdd]
    tie $row up vdd $tx
}

# Line of small devices from x. Nets that are both drain and gate are linked
# first, then come the NMOS and the PMOS in their well. Fingers alternate
# drain and source.
proc strip {row x links devices tap_y} {
    global shape switch_pitch
    foreach net $links {
        link $row $net $x
        set x [expr {$x + 0.8}]
    }
    set x [expr {$x + 0.6}]
    foreach {name kind drain source gate} $devices {
        if {$kind eq {}} {
            set well_x [expr {$x + 0.6}]
            set x [expr {$x + 2.0}]
            continue
        }
        set nf [dict get $shape $kind nf]
        set terminals [lrange [lrepeat $nf $drain $source] 0 $nf]
        set next [place $kind $x $row $terminals $gate]
        set x [expr {max($next, $x + $switch_pitch)}]
    }
    well $row $well_x $x $tap_y
    return $x
}

proc switch_row {row} {
    global switches switch_x
    set links {q_bar qb_bar gate_p gate_n gate_dump sel_nand sel_on}
    return [expr {[strip $row $switch_x $links $switches 1.6] + 3.0}]
}

# ------------------------------------------------------------------------------
# Cell rows
# ------------------------------------------------------------------------------

set c2_x 0
for {set row 0} {$row < 8} {incr row} {
    place big $dummy_x $row {vss vss} vss
    set x [place big_x $a_x $row {trim1 "" "" "" vss trim4} ntrim]
    set x [place big_y [expr {$x + 1.0}] $row {trim2 "" vss trim3} ntrim]
    place big [expr {$x + 1.0}] $row {mid source} iu_feed
    set c2_x [switch_row $row]
}
foreach net {outp outn cal_bus} column {0 1 2} {
    dict set trunk_at   $net [expr {$c2_x + $trunk_pitch * $column}]
    dict set trunk_rows $net {0 8}
}
set c2_x [expr {$c2_x + 3 * $trunk_pitch}]
set b_x [expr {$c2_x + 24 * 1.0 + 2.0}]
for {set row 0} {$row < 8} {incr row} {
    set x [place big $b_x $row {b_mid vss} iu_feed]
    set x [place big_z [expr {$x + 1.0}] $row {b_trim0 "" "" "" "" "" "" "" vss b_trim4} ntrim]
    set right_x [place big [expr {$x + 1.0}] $row {vss vss} vss]
}

# Halves B of cell k sit in row 7-k; each net joins on its own riser
for {set cell 0} {$cell < 8} {incr cell} {
    foreach net {mid trim0 trim4} {
        set x [expr {$c2_x + 1.0 + 3 * $cell + [lsearch {mid trim0 trim4} $net]}]
        set y1 [track_y $cell up $net]
        set y2 [track_y [expr {7 - $cell}] up b_$net]
        rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.16}]
        tie $cell up $net $x
        tie [expr {7 - $cell}] up b_$net $x
    }
}

# ------------------------------------------------------------------------------
# Dummy rows
# ------------------------------------------------------------------------------

foreach row {-1 8} {
    set ten [dict get $shape big_ten width]
    place big_ten $dummy_x $row [lrepeat 11 vss] vss
    place big_ten [expr {($b_x + $right_x - $ten) / 2.0}] $row [lrepeat 11 vss] vss
}

# ------------------------------------------------------------------------------
# Bias rows: trim diode, then array diode, cascode and trim bias
# ------------------------------------------------------------------------------

set row -2
set chain [lrange [lrepeat 6 trim_drain vss] 0 10]
set x [place big_ten $dummy_x $row $chain ntrim]
place big_ten [expr {$x + 1.0}] $row $chain ntrim

set row -3
set x [place diode $dummy_x $row {vss diode_mid diode_source diode_mid vss} iu_feed]
set x [place cascode_d [expr {$x + 1.0}] $row {iu_feed diode_source iu_feed} ncas]
set x [place sink [expr {$x + 1.0}] $row {pgate "" vss} iu_feed]
set x [place ncas [expr {$x + 1.0}] $row {ncas "" "" "" vss} ncas]
link $row pgate [expr {$x + 1.0}]
set well_x [expr {$x + 2.0}]
set x [place mirror [expr {$x + 3.0}] $row {pgate vdd ncas vdd trim_sense} pgate]
well $row $well_x [expr {$x + 0.5}] 2.0

# ------------------------------------------------------------------------------
# Boost row: cal inverters, join switches, follower, sink and pole capacitor
# ------------------------------------------------------------------------------

set boost {
    boost_invert_n  n_min    boost_bar    vss          cal
    boost_n         n_min    boost        vss          boost_bar
    join_invert_n   n_min    join_bar     vss          boost_bar
    join_n          n_min    join         vss          join_bar
    join_switch     n_min    ntrim        trim_sense   join
    shift           n_cal    trim_sense   trim_drain   trim_sense
    shift_bypass    n_min    trim_sense   trim_drain   join
    follow          follower follow_drain ntrim        trim_sense
    sink            n_sink   ntrim        sink_drain   iu_feed
    sink_switch     n_wide   sink_drain   vss          boost
    pwell_end       {}       {}           {}           {}
    boost_invert_p  p_min    boost_bar    vdd          cal
    boost_p         p_min    boost        vdd          boost_bar
    join_invert_p   p_min    join_bar     vdd          boost_bar
    join_p          p_min    join         vdd          join_bar
    follow_switch   p_wide   follow_drain vdd          boost_bar
    pole_switch     p_one    trim_sense   pole         boost_bar
}

set row -4
set x [strip $row $dummy_x {boost_bar boost join_bar join trim_sense} $boost 2.0]

# Put the capacitors over the row's empty end, where nothing else uses met3
# or met4. Each top plate leaves on met4 for a met3 island 1.8 um from its
# bottom plate (capm.11 asks 1.34), each bottom plate on a met3 tab. Both
# drop on met2 to the row's tracks.
proc capacitor {name size x row top bottom} {
    set cap_x [expr {$x + 3.85 + $size / 2.0}]
    set cap_y [expr {[row_base $row] + 18.2}]
    box values 0 0 0 0
    getcell $name child 0 0 parent [q $cap_x]um [q $cap_y]um
    select clear

    set top_x [expr {$cap_x - $size / 2.0 - 3.3}]
    rect m4 $top_x [expr {$cap_y + 0.3}] [expr {$cap_x - $size / 2.0 + 2.0}] [expr {$cap_y + 1.7}]
    via_stack $top_x [expr {$cap_y + 1.0}] via3
    rect m3 [expr {$top_x - 0.55}] [expr {$cap_y - 1.55}] [expr {$top_x + 0.55}] [expr {$cap_y + 1.55}]
    via_stack $top_x [expr {$cap_y - 1.0}] via2
    riser $top_x [expr {$cap_y - 1.0}] [track_y $row up $top]
    tie $row up $top $top_x

    set bottom_x [expr {$cap_x + $size / 2.0 + 3.0}]
    rect m3 [expr {$cap_x + $size / 2.0}] [expr {$cap_y - 0.55}] $bottom_x [expr {$cap_y + 0.55}]
    via_stack $bottom_x $cap_y via2
    riser $bottom_x $cap_y [track_y $row up $bottom]
    tie $row up $bottom $bottom_x
    return [expr {$bottom_x + 0.55}]
}

# Release capacitor first, which keeps ntrim's track short
set x [capacitor release_trim 3.2 [expr {$x + 4.15}] $row ntrim boost]
set x [capacitor pole_top     25  [expr {$x + 2.0}]  $row pole  vdd]
capacitor        pole_bottom  27  [expr {$x + 2.0}]  $row pole  vss

# ------------------------------------------------------------------------------
# Trunks, port wires and tracks
# ------------------------------------------------------------------------------

# The output trunks stop above the bias rows, whose devices pass under them
set top [row_base 9]
dict for {net rows} $trunk_rows {
    lassign $rows first last
    set x [trunk_x $net]
    rect m2 [expr {$x - 0.2}] [row_base $first] [expr {$x + 0.2}] [row_base [expr {$last + 1}]]
}

# Global nets reach their trunk on every row where they are used
foreach key [dict keys $span] {
    lassign $key row side net
    if {[dict exists $trunk_at $net]} {tie $row $side $net [trunk_x $net]}
}

# Port wires to the left edge; the reference cell's inputs are tied off
for {set row 0} {$row < 8} {incr row} {
    foreach net {q qb sel t0 t1 t2 t3 t4} {
        if {![dict exists $span "$row low $net"]} continue
        if {$row == 7 && $net ne "sel"} {
            set rail [expr {$net eq "t4" ? "vdd" : "vss"}]
            tie $row low $net [trunk_x $rail]
            rect m2 [expr {[trunk_x $rail] - 0.2}] [expr {[track_y $row low $net] - 0.16}] \
                    [expr {[trunk_x $rail] + 0.2}] [expr {[track_y $row low $net] + 0.16}]
        } else {
            touch $row low $net 0.5
        }
    }
}
touch -4 low cal 0.5

# Substrate taps under every vss track, from edge to edge
for {set row -4} {$row <= 8} {incr row} {
    touch $row up vss 1.0
    touch $row up vss [expr {$right_x + 1.0}]
}

dict for {key extent} $span {
    lassign $key row side net
    lassign $extent a b
    set y [track_y $row $side $net]
    rect m1 [expr {$a - 0.13}] [expr {$y - 0.16}] [expr {$b + 0.13}] [expr {$y + 0.16}]
    if {$side eq "up" && $net eq "vss"} {tap p [expr {$a - 0.13}] [expr {$b + 0.13}] $y}
}

# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------

proc port_label {name x y layer} {
    box values [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $name c $layer
}

foreach net {vdd vss iu_feed outp outn cal_bus en} {
    port_label $net [trunk_x $net] [expr {$top - 0.5}] metal2
}
port_label cal 0.5 [track_y -4 low cal] metal1
for {set row 0} {$row < 8} {incr row} {
    set bits {t0 t1 t2 t3 t4}
    port_label sel$row 0.5 [track_y $row low sel] metal1
    if {$row == 7} continue
    port_label q$row  0.5 [track_y $row low q]  metal1
    port_label qb$row 0.5 [track_y $row low qb] metal1
    for {set bit 0} {$bit < 5} {incr bit} {
        port_label trim[expr {5 * $row + $bit}] 0.5 [track_y $row low t$bit] metal1
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
drc catchup
puts "drc_count = [drc list count total]"
writeall force
gds write unit_array.gds
quit -noprompt
