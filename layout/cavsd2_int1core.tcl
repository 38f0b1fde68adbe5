set gds_out build/layout/cavsd2_int1core.gds
drc off
cellname rename (UNNAMED) cavsd2_int1core

# SIZES
# OTA1 groups: width a side, length, fingers a side (a multiple of 4 where
# the group is interdigitated)
array set ota {
    tail {325.6 2 16}
    pair {560 1 28}
    sink {1258.4 3 48}
    casn {330 1 16}
    top  {269.5 3 16}
    casp {1650 1 76}
}
set tgate_n {16 0.15}
set tgate_p {16 0.35}
set nswitch {4 0.15}
set cmfb_n {1 0.15}
set cmfb_p {2 0.35}
set unit_cap {13.99 13.99}
set load_cap {13.99 13.99}
set sense_cap {13.99 13.99}
set refresh_cap {13.99 13.99}
set boot_cap {12.5 12.5}

# Bootstrapped switch, one row of nf = 1 devices:
# name model w l  drain gate source body  exits of drain gate source body
set swboot {
    mhead   p 1    1.5  vddlow vss     vdd     vdd  s n n n
    mbleed  n 0.42 16   vddlow vddlow  vsshigh vss  s s s n
    mfoot   n 0.42 4    vsshigh vddlow vss     vss  s s n n
    mdecap  n 8    8    vss    vddlow  vss     vss  n s n n
    mdecaph p 4    4    vdd    vsshigh vdd     vdd  n s n n
    menbn   n 0.5  0.15 enb    en      vsshigh vss  s n s n
    menbp   p 1    0.15 enb    en      vddlow  vdd  s n s n
    mclkn   n 1    0.15 clkinv clk     vsshigh vss  s n s n
    mclkp   p 1    0.15 clkinv clk     vddlow  vdd  s n s n
    mckn1   n 1    0.15 ck     clkinv  vss     vss  s s n n
    mckn2   n 1    0.15 ck     enb     vss     vss  s s n n
    mckp1   p 2    0.15 cks    enb     vddlow  vdd  s s s n
    mckp2   p 2    0.15 ck     clkinv  cks     vdd  s s s n
    mdlyp   p 1    0.15 starve clkinv  vddlow  vdd  s s s n
    mdlyr   p 1    0.5  ckd    vss     starve  vdd  s n s n
    mdlyn   n 0.42 0.15 ckd    clkinv  vss     vss  s s n n
    mdlycn  n 2    2    vss    ckd     vss     vss  n s n n
    mdlycp  p 2    2    vddlow ckd     vddlow  vdd  s s s n
    mrln1   n 1    0.15 rel    ckd     rels    vss  s s s n
    mrln2   n 1    0.15 rels   ck      vss     vss  s s n n
    mrlp1   p 0.42 0.15 rel    ck      vddlow  vdd  s s s n
    mrlp2   p 2    0.15 rel    ckd     vddlow  vdd  s s s n
    mckbn   n 1    0.15 ckb    ck      vss     vss  s s n n
    mckbp   p 2    0.15 ckb    ck      vddlow  vdd  s s s n
    mchg    p 2    0.15 vddlow gate    top     top  s s s s
    mbot    n 6    0.15 bot    rel     vss     vss  s s n n
    mtop    p 4    0.15 top    ctl     gate    top  s s s s
    mctlp   p 1    0.15 top    gate    ctl     top  s s s s
    mctln   n 1    0.15 ctl    ck      bot     vss  s s s n
    mctlg   n 1    0.15 ctl    gate    bot     vss  s s s n
    min     n 2    0.15 vin    gate    bot     vss  n s s n
    mcas    n 4    0.15 gate   vddlow  mid     vss  s s s n
    moff    n 1    0.15 mid    ckb     vss     vss  s s n n
    msw     n 10   0.15 vin    gate    vout    vss  n s n n
}

# RULES AND PITCHES
set track_pitch 0.8
set track_width 0.4
set chan_margin 1.4
set dev_gap 1.6
set riser_pitch 1.2
set cap_gap_x 3.6
set cap_gap_y 2.0
set model(n) sky130_fd_pr__nfet_01v8
set model(p) sky130_fd_pr__pfet_01v8
set model(nl) sky130_fd_pr__nfet_01v8_lvt
set model(pl) sky130_fd_pr__pfet_01v8_lvt
set model(c) sky130_fd_pr__cap_mim_m3_1

# DRAWING PRIMITIVES
proc g {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}

# Finger widths are kept to 10 nm so that every half width is on the grid.
proc finger {w nf} {return [format %.2f [expr {round(100.0 * $w / $nf) / 100.0}]]}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc pad {layer x y hx hy} {rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]}

# m1 pad orientation: v keeps the long enclosure above and below, h beside
proc via1 {x y {m1 v}} {
    if {$m1 eq "v"} {pad m1 $x $y 0.13 0.16} else {pad m1 $x $y 0.16 0.13}
    pad m2 $x $y 0.13 0.16
    pad via1 $x $y 0.13 0.13
}
proc via2 {x y} {pad m2 $x $y 0.185 0.185; pad m3 $x $y 0.25 0.25; pad via2 $x $y 0.14 0.14}
proc via3 {x y} {pad m3 $x $y 0.25 0.25; pad m4 $x $y 0.2 0.2; pad via3 $x $y 0.16 0.16}
proc via4 {x y} {pad m4 $x $y 0.6 0.6; pad m5 $x $y 0.8 0.8; pad via4 $x $y 0.59 0.59}

# Stack from a stub layer down to the metal1 track
proc land {layer x y} {
    switch $layer {
        m5 {via4 $x $y; via3 $x $y; via2 $x $y; via1 $x $y h}
        m4 {via3 $x $y; via2 $x $y; via1 $x $y h}
        m3 {via2 $x $y; via1 $x $y h}
        m2 {via1 $x $y h}
    }
}

set half_width(m2) 0.13
set half_width(m3) 0.2
set half_width(m4) 0.2
set half_width(m5) 1.0
set spacing(m2) 0.14
set spacing(m3) 0.3
set spacing(m4) 0.3
set spacing(m5) 1.6

# Vertical wires are logged so that two nets on one layer that come too close
# are reported before DRC is run.
set verticals {}
proc vertical {layer x y1 y2 net} {
    global half_width verticals
    set hw $half_width($layer)
    rect $layer [expr {$x - $hw}] $y1 [expr {$x + $hw}] $y2
    lappend verticals [list $layer $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $net $hw]
}
proc landing_pads {layer x y net} {
    global verticals
    set below {m5 {m4 m3 m2} m4 {m3 m2} m3 {m2} m2 {}}
    foreach sub [dict get $below $layer] {
        set hw [dict get {m4 0.6 m3 0.25 m2 0.185} $sub]
        lappend verticals [list $sub $x [expr {$y - $hw}] [expr {$y + $hw}] $net $hw]
    }
}

proc check_verticals {} {
    global verticals spacing
    set count 0
    set n [llength $verticals]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $verticals $i] la xa ya1 ya2 na ha
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $verticals $j] lb xb yb1 yb2 nb hb
            if {$la ne $lb || $na eq $nb} continue
            if {abs($xa - $xb) >= $ha + $hb + $spacing($la) - 0.001} continue
            if {$ya2 + $spacing($la) <= $yb1 || $yb2 + $spacing($la) <= $ya1} continue
            puts "CLASH $la $na at [g $xa] ([g $ya1]..[g $ya2]) with $nb at [g $xb] ([g $yb1]..[g $yb2])"
            incr count
        }
    }
    puts "vertical clashes: $count"
}

# CHANNELS
# Every connection ends on a metal1 track of the channel above or below its
# row. Tracks are listed from the top; nets in one entry share a track and
# must not overlap.
proc track_y {chan net} {
    global track
    if {![info exists track($chan,$net)]} {error "no track for $net in $chan"}
    return $track($chan,$net)
}

proc connect {chan net layer x y} {
    global reach
    set yt [track_y $chan $net]
    vertical $layer $x $y [expr {$yt + ($y > $yt ? -0.2 : 0.2)}] $net
    land $layer $x $yt
    landing_pads $layer $x $yt $net
    lappend reach($chan,$net) $x
}

# DEVICES
# gencell fails on a second cell with the same parameters, so each gets a tag
proc generate {inst type settings} {
    global model geom
    box values 0 0 0 0
    eval magic::gencell sky130::$model($type) $inst $settings tag [array size geom]
    set def [instance list celldef $inst]
    set bb [box values]
    if {$type eq "c"} {
        set ox [expr {([lindex $bb 0] + [lindex $bb 2]) / 400.0}]
        set oy [expr {([lindex $bb 1] + [lindex $bb 3]) / 400.0}]
        set rx 0; set ry 0
    } else {
        set fb [cellname property $def FIXED_BBOX]
        set ox [expr {-[lindex $fb 0] / 200.0}]
        set oy [expr {-[lindex $fb 1] / 200.0}]
        set rx [expr {([lindex $fb 2] - [lindex $fb 0]) / 400.0}]
        set ry [expr {([lindex $fb 3] - [lindex $fb 1]) / 400.0}]
    }
    set geom($inst) [list $ox $oy $rx $ry \
        [expr {[lindex $bb 0] / 200.0 - $ox}] [expr {[lindex $bb 1] / 200.0 - $oy}] \
        [expr {[lindex $bb 2] / 200.0 - $ox}] [expr {[lindex $bb 3] / 200.0 - $oy}]]
}

proc move_to {name x y} {
    global geom
    lassign $geom($name) ox oy
    select cell $name
    set dx [g [expr {$x - $ox}]]
    set dy [g [expr {$y - $oy}]]
    if {$dx >= 0} {move e ${dx}um} else {move w [g [expr {-$dx}]]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [g [expr {-$dy}]]um}
    select clear
    lset geom($name) 0 $x
    lset geom($name) 1 $y
}

# A transistor: stripes lists the nets of the nf + 1 source and drain
# stripes from the left, gates the nets of the nf gates ("=" for a dummy whose
# gate is tied to its outer stripe), exits the side (n or s) on which each net
# leaves, with the key "body" for the guard ring.
proc mos {name kind w l stripes gates body exits} {
    set nf [llength $gates]
    set width [finger $w $nf]
    generate $name $kind [list w $width l $l nf $nf guard 1]
    return [list mos $name $kind $width $l $stripes $gates $body $exits]
}

proc mim {name w l top bottom exits} {
    generate $name c [list w $w l $l]
    return [list mim $name c $w $l $top $bottom $exits]
}

proc mos1 {name kind size d gate s body exits} {
    lassign $size w l
    lassign $exits ed eg es eb
    return [mos $name $kind $w $l [list $d $s] [list $gate] $body [list $d $ed $s $es $gate $eg body $eb]]
}

# ABBA in units of two fingers that share a drain, a dummy finger at each end
proc abba {name kind size a b s gate_a gate_b body exits} {
    lassign $size w l fingers
    set stripes [list $s $s]
    set gates [list =]
    for {set unit 0} {$unit < $fingers} {incr unit} {
        set side [expr {($unit % 4 == 0 || $unit % 4 == 3) ? "a" : "b"}]
        lappend stripes [set $side] $s
        lappend gates [set gate_$side] [set gate_$side]
    }
    lappend stripes $s
    lappend gates =
    set width [finger $w $fingers]
    generate $name $kind [list w $width l $l nf [llength $gates] guard 1]
    return [list mos $name $kind $width $l $stripes $gates $body $exits]
}

proc plain {name kind size d gate s body exits} {
    lassign $size w l fingers
    set stripes {}
    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend stripes [expr {$i % 2 ? $s : $d}]
        lappend gates $gate
    }
    lappend stripes [expr {$fingers % 2 ? $s : $d}]
    set width [finger $w $fingers]
    generate $name $kind [list w $width l $l nf $fingers guard 1]
    return [list mos $name $kind $width $l $stripes $gates $body $exits]
}

proc far_from {candidates taken} {
    set best [lindex $candidates 0]
    set best_distance -1
    foreach x $candidates {
        set d 1e9
        foreach t $taken {set d [expr {min($d, abs($x - $t))}]}
        if {$d > $best_distance + 0.001} {set best $x; set best_distance $d}
    }
    return $best
}

proc strap_mos {spec above below} {
    global geom
    lassign $spec type name kind w l stripes gates body exits
    lassign $geom($name) cx cy rx ry
    set nf [llength $gates]
    set pitch [expr {$l + 0.29}]
    set gtp [expr {[string index $kind 0] eq "p" ? 0.32 : 0.275}]
    set chx [expr {max($l / 2.0 - 0.02, 0.145)}]
    set row(n) [expr {$cy + $w / 2.0 + $gtp}]
    set row(s) [expr {$cy - $w / 2.0 - $gtp}]
    set chan(n) $above
    set chan(s) $below
    for {set i 0} {$i <= $nf} {incr i} {lappend sx [expr {$cx + ($i - $nf / 2.0) * $pitch}]}
    for {set i 0} {$i < $nf} {incr i} {lappend gx [expr {$cx + ($i + 0.5 - $nf / 2.0) * $pitch}]}
    set taken(n) {}
    set taken(s) {}

    # dummy gates to their outer stripes
    foreach i [list 0 [expr {$nf - 1}]] stripe [list 0 $nf] {
        if {[lindex $gates $i] ne "="} continue
        set xs [lindex $sx $stripe]
        set xg [lindex $gx $i]
        rect m1 [expr {$xs - 0.115}] [expr {$cy + $w / 2.0 - 0.3}] [expr {$xs + 0.115}] [expr {$row(n) + 0.115}]
        rect m1 $xs [expr {$row(n) - 0.115}] [expr {$xg + ($xg > $xs ? $chx : -$chx)}] [expr {$row(n) + 0.115}]
    }

    # gate rows: segments of one net, with the via on the segment or, for a
    # plain device, beyond its first stripe
    set segments {}
    set start 0
    for {set i 1} {$i <= $nf} {incr i} {
        if {$i == $nf || [lindex $gates $i] ne [lindex $gates $start]} {
            if {[lindex $gates $start] ne "="} {lappend segments [list $start [expr {$i - 1}] [lindex $gates $start]]}
            set start $i
        }
    }
    set plain [expr {[llength $segments] == 1 && [lindex $gates 0] ne "="}]
    foreach side {n s} {
        foreach segment $segments {
            lassign $segment first last net
            set x1 [expr {[lindex $gx $first] - $chx}]
            set x2 [expr {[lindex $gx $last] + $chx}]
            if {[dict get $exits $net] eq $side} {
                if {$plain} {
                    set xv [expr {[lindex $sx 0] - 0.5}]
                    set x1 [expr {$xv - 0.16}]
                } else {
                    set xv [expr {([lindex $gx $first] + [lindex $gx $last]) / 2.0}]
                }
                rect m1 $x1 [expr {$row($side) - 0.115}] $x2 [expr {$row($side) + 0.115}]
                via1 $xv $row($side) h
                connect $chan($side) $net m2 $xv $row($side)
                lappend taken($side) $xv
            } elseif {$plain} {
                if {$x2 - $x1 < 0.6} {set x1 [expr {($x1 + $x2) / 2.0 - 0.3}]; set x2 [expr {$x1 + 0.6}]}
                rect m1 $x1 [expr {$row($side) - 0.115}] $x2 [expr {$row($side) + 0.115}]
            }
        }
    }

    # source and drain bars, one level a net, the nets leaving north on top
    set bars {}
    foreach side {n s} {
        foreach net [lsort -unique $stripes] {
            if {[dict get $exits $net] eq $side && [lsearch $bars $net] < 0} {lappend bars $net}
        }
    }
    # multi-finger devices keep their bars clear of the gate row vias above them
    set levels [llength $bars]
    set inset [expr {$nf > 1 ? 0.3 : 0.16}]
    set top [expr {$cy + $w / 2.0 - $inset}]
    set step [expr {$levels > 1 ? ($w - 2 * $inset) / ($levels - 1) : 0}]
    set flat [expr {$levels > 1 && $step < 0.46}]
    # a single finger may take both bars out on one side, since its two
    # stripes are a gate length apart
    if {$flat && ($nf > 1 || $levels > 2)} {
        error "$name: $levels source and drain levels do not fit in w = $w"
    }
    set k 0
    foreach net $bars {
        set y [expr {$flat || $levels == 1 ? $cy : $top - $k * $step}]
        set side [dict get $exits $net]
        set xs {}
        for {set i 0} {$i <= $nf} {incr i} {
            if {[lindex $stripes $i] eq $net} {lappend xs [lindex $sx $i]}
        }
        foreach x $xs {via1 $x $y v}
        rect m2 [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.13}] [expr {$y + 0.16}]
        set crossing [expr {!$flat && (($side eq "n" && $k > 0) || ($side eq "s" && $k < $levels - 1))}]
        set x [far_from $xs $taken($side)]
        if {$crossing} {
            via2 $x $y
            connect $chan($side) $net m3 $x $y
        } else {
            connect $chan($side) $net m2 $x $y
        }
        lappend taken($side) $x
        incr k
    }

    # guard ring tap on its right side
    set side [dict get $exits body]
    set xr [expr {$cx + $rx}]
    pad mcon $xr $cy 0.085 0.085
    pad m1 $xr $cy 0.145 0.145
    via1 $xr $cy v
    connect $chan($side) $body m2 $xr $cy
}

proc strap_mim {spec above below} {
    global geom
    lassign $spec type name kind w l top bottom exits
    lassign $geom($name) cx cy
    set hx [expr {$w / 2.0 + 0.93}]
    set chan(n) $above
    set chan(s) $below
    connect $chan([dict get $exits top]) $top m4 [expr {$cx - $hx + 1.2}] $cy
    connect $chan([dict get $exits bottom]) $bottom m3 [expr {$cx + $hx - 1.2}] $cy
}

# NETLIST BY ROW
# Rows from the bottom; each row lies between the channels named beside it.
set rows {}

set devices {}
foreach side {p n} {
    set vin [expr {$side eq "p" ? "vinp" : "vinn"}]
    set vout [expr {$side eq "p" ? "ap" : "an"}]
    foreach {name kind w l d gate s body ed eg es eb} $swboot {
        set map [list vin $vin vout $vout clk p1 clkb p1b en en vdd vdd vss vss]
        foreach pin {d gate s body} {
            set net [set $pin]
            set $pin [expr {[dict exists $map $net] ? [dict get $map $net] : "boot${side}_$net"}]
        }
        lappend devices [mos1 x${side}_$name $kind [list $w $l] $d $gate $s $body [list $ed $eg $es $eb]]
    }
    lappend devices [mim x${side}_cb {*}$boot_cap boot${side}_top boot${side}_bot {top s bottom s}]
}
lappend rows [list C5 C4b $devices]

set devices {}
foreach side {p n} {
    set out [expr {$side eq "p" ? "outp" : "outn"}]
    set a cmfb_a$side
    set b cmfb_b$side
    lappend devices \
        [mos1 x${side}_sharen nl $cmfb_n $out p1 $a vss {n s s n}] \
        [mos1 x${side}_sharep pl $cmfb_p $out p1b $a vdd {n s s n}] \
        [mos1 x${side}_sharectl nl $cmfb_n cmc p1 $b vss {n s s n}] \
        [mos1 x${side}_chargen nl $cmfb_n vcm p2 $a vss {n s s n}] \
        [mos1 x${side}_chargep pl $cmfb_p vcm p2b $a vdd {n s s n}] \
        [mos1 x${side}_chargectl nl $cmfb_n vbn p2 $b vss {n s s n}] \
        [mim x${side}_sense {*}$sense_cap $out cmc {top n bottom n}] \
        [mim x${side}_refresh {*}$refresh_cap $a $b {top s bottom s}]
}
foreach {name a b on onb} {
    calp vcm ap cp cpb   caln vcm an cp cpb
    dacpp vrefp ap rp rpb   dacpn vrefn ap rn rnb
    dacnp vrefn an rp rpb   dacnn vrefp an rn rnb
} {
    lappend devices \
        [mos1 x${name}_n nl $tgate_n $a $on $b vss {n s s n}] \
        [mos1 x${name}_p pl $tgate_p $a $onb $b vdd {n s s n}]
}
lappend rows [list C4a C3 $devices]

lappend rows [list C3 C2 [list \
    [abba xtop p $ota(top) topp topn vdd vbp vbp vdd {topp s topn s vdd s vbp n body s}] \
    [plain xcaspp p $ota(casp) outp vbpc topp vdd {outp n vbpc s topp s body s}] \
    [plain xcaspn p $ota(casp) outn vbpc topn vdd {outn n vbpc s topn s body s}] \
    [mim xloadd {*}$load_cap outp outn {top s bottom s}] \
    [mim xloadd2 {*}$load_cap outp outn {top s bottom s}] \
    [mim xloadp {*}$load_cap outp vss {top s bottom s}] \
    [mim xloadn {*}$load_cap outn vss {top s bottom s}] \
]]

lappend rows [list C2 C1 [list \
    [abba xsink n $ota(sink) foldp foldn vss cmc cmc vss {foldp n foldn n vss s cmc s body s}] \
    [plain xcasnp n $ota(casn) outp vbnc foldp vss {foldp n outp s vbnc s body s}] \
    [plain xcasnn n $ota(casn) outn vbnc foldn vss {foldn n outn s vbnc s body s}] \
]]

lappend rows [list C1 C0 [list \
    [mos1 xholdp nl $nswitch bp p1a vcmi vss {n s s s}] \
    [mos1 xsump nl $nswitch bp p2a sump vss {n s n s}] \
    [abba xpair pl $ota(pair) foldn foldp tail sumn sump tail {foldn s foldp s tail s sumn n sump n body s}] \
    [mos1 xsumn nl $nswitch bn p2a sumn vss {n s n s}] \
    [mos1 xholdn nl $nswitch bn p1a vcmi vss {n s s s}] \
    [plain xtail p $ota(tail) tail vbp vdd vdd {tail s vbp s vdd s body s}] \
]]

set channels {
    C5 {bootp_vddlow bootn_vddlow bootp_vsshigh bootn_vsshigh bootp_enb bootn_enb
        bootp_cks bootn_cks bootp_ck bootn_ck bootp_ckb bootn_ckb bootp_ckd bootn_ckd
        bootp_rels bootn_rels bootp_rel bootn_rel bootp_top bootn_top bootp_ctl bootn_ctl
        bootp_bot bootn_bot bootp_mid bootn_mid bootp_gate bootn_gate
        bootp_clkinv bootn_clkinv bootp_starve bootn_starve}
    C4b {vss vdd en p1 p1b vinp vinn ap an}
    C4a {p1 p1b p2 p2b ap an cp cpb rp rpb rn rnb cmfb_ap cmfb_bp cmfb_an cmfb_bn}
    C3 {topp topn vbpc vdd outp outn cmc vcm vbn vrefp vrefn vss}
    C2 {vbp outp outn vbnc cmc vss}
    C1 {vdd vss vbp tail vcmi p1a p2a foldn foldp}
    C0 {outp outn ap an vss sumn sump bp bn}
}
set shared_tracks {
    C5 {{bootp_vddlow bootn_vddlow} {bootp_vsshigh bootn_vsshigh} {bootp_enb bootn_enb}
        {bootp_cks bootn_cks} {bootp_ck bootn_ck} {bootp_ckb bootn_ckb} {bootp_ckd bootn_ckd}
        {bootp_rels bootn_rels} {bootp_rel bootn_rel} {bootp_top bootn_top} {bootp_ctl bootn_ctl}
        {bootp_bot bootn_bot} {bootp_mid bootn_mid} {bootp_gate bootn_gate}
        {bootp_clkinv bootn_clkinv} {bootp_starve bootn_starve}}
}
set risers {vss vdd outp outn ap an cmc vbp p1 p1b}

# PLACEMENT
# Channels and rows are stacked from y = 0 upwards; devices in a row are
# packed from x = 0 and share the row's centre line.
proc chan_tracks {name} {
    global channels shared_tracks
    if {[dict exists $shared_tracks $name]} {return [dict get $shared_tracks $name]}
    set list {}
    foreach net [dict get $channels $name] {lappend list [list $net]}
    return $list
}

set y 0.0
set order {}
foreach r $rows {
    if {[lindex $order end] ne [lindex $r 0]} {lappend order [lindex $r 0]}
    lappend order $r [lindex $r 1]
}
foreach item $order {
    if {[llength $item] == 1} {
        set tracks [chan_tracks $item]
        set height [expr {2 * $chan_margin + ([llength $tracks] - 1) * $track_pitch}]
        set yt [expr {$y + $height - $chan_margin}]
        foreach entry $tracks {
            foreach net $entry {set track($item,$net) $yt}
            set yt [expr {$yt - $track_pitch}]
        }
        set chan_box($item) [list $y [expr {$y + $height}]]
        set y [expr {$y + $height}]
        continue
    }
    lassign $item below above specs
    set low 0; set high 0
    foreach spec $specs {
        lassign $geom([lindex $spec 1]) ox oy rx ry x1 y1 x2 y2
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
    }
    set yc [expr {$y - $low}]
    set x 0.0
    foreach spec $specs {
        set name [lindex $spec 1]
        lassign $geom($name) ox oy rx ry x1 y1 x2 y2
        set xc [expr {$x - $x1}]
        move_to $name $xc $yc
        set x [expr {$xc + $x2 + $dev_gap}]
    }
    set y [expr {$yc + $high}]
}
set array_base $y

# STRAPS
foreach r $rows {
    lassign $r below above specs
    foreach spec $specs {
        strap_[lindex $spec 0] $spec $above $below
    }
}

# CAPACITOR ARRAY
# Core of 6 x 4 units in a ring of dummies. Ci1 fills columns 0 and 5 (p)
# and 1 and 4 (n); Cs1 is a checkerboard in columns 2 and 3. Bottom plates
# go to metal3 lines in the column gaps, top plates to metal5 lines over
# the columns.
lassign $unit_cap cap_w cap_l
set hx [expr {$cap_w / 2.0 + 0.93}]
set hy [expr {$cap_l / 2.0 + 0.2}]
set pitch_x [expr {2 * $hx + $cap_gap_x}]
set pitch_y [expr {2 * $hy + $cap_gap_y}]
set array_x 0.0
set array_y [expr {$array_base + $cap_gap_y + $hy}]
set pattern {
    {ci_p ci_n cs_p cs_n ci_n ci_p}
    {ci_p ci_n cs_n cs_p ci_n ci_p}
    {ci_p ci_n cs_p cs_n ci_n ci_p}
    {ci_p ci_n cs_n cs_p ci_n ci_p}
}
set plates {ci_p {sump outp} ci_n {sumn outn} cs_p {bp ap} cs_n {bn an}}
set bottom_gap {0 1 {cs_p 2 cs_n 3} {cs_n 3 cs_p 4} 5 6}
set top_lines {0 {sump} 1 {sumn} 2 {bp bn} 3 {bn bp} 4 {sumn} 5 {sump}}

proc unit_xy {col row} {
    global array_x array_y pitch_x pitch_y hx
    return [list [expr {$array_x + $hx + ($col + 1) * $pitch_x}] [expr {$array_y + ($row + 1) * $pitch_y}]]
}
proc gap_x {gap} {
    global pitch_x hx cap_gap_x
    return [expr {[lindex [unit_xy $gap 0] 0] - $hx - $cap_gap_x / 2.0}]
}

set count 0
for {set row -1} {$row <= 4} {incr row} {
    for {set col -1} {$col <= 6} {incr col} {
        set core [expr {$row >= 0 && $row <= 3 && $col >= 0 && $col <= 5}]
        set name [expr {$core ? "xunit_${col}_$row" : "xdummy_[incr count]"}]
        generate $name c [list w $cap_w l $cap_l]
        move_to $name {*}[unit_xy $col $row]
    }
}

set line_top [expr {[lindex [unit_xy 0 3] 1] + $hy}]
set gap_nets {}
for {set row 0} {$row <= 3} {incr row} {
    for {set col 0} {$col <= 5} {incr col} {
        set group [lindex $pattern $row $col]
        lassign [dict get $plates $group] top bottom
        lassign [unit_xy $col $row] x y
        set choice [lindex $bottom_gap $col]
        set gap [expr {[llength $choice] > 1 ? [dict get $choice $group] : $choice}]
        set gx [gap_x $gap]
        rect m3 [expr {$gx + ($gx < $x ? -0.5 : 0.5)}] [expr {$y - $hy + 0.5}] [expr {$x + ($gx < $x ? -$hx : $hx)}] [expr {$y + $hy - 0.5}]
        dict set gap_nets $gap $bottom
        set nets [dict get $top_lines $col]
        set xt [expr {$x - 0.73}]
        if {[llength $nets] > 1} {set xt [expr {$xt + ([lsearch $nets $top] ? 3.2 : -3.2)}]}
        via4 $xt $y
    }
}
dict for {gap net} $gap_nets {
    set gx [gap_x $gap]
    rect m3 [expr {$gx - 0.5}] [expr {$array_base - 0.5}] [expr {$gx + 0.5}] $line_top
    connect C0 $net m3 $gx $array_base
}
for {set col 0} {$col <= 5} {incr col} {
    set nets [dict get $top_lines $col]
    set x [expr {[lindex [unit_xy $col 0] 0] - 0.73}]
    foreach net $nets offset [expr {[llength $nets] > 1 ? {-3.2 3.2} : {0}}] {
        set xt [expr {$x + $offset}]
        rect m5 [expr {$xt - 1.0}] [expr {$array_base - 1.0}] [expr {$xt + 1.0}] $line_top
        connect C0 $net m5 $xt $array_base
    }
}

# Dummies: each top plate is shorted to its bottom plate, and the ring is one
# metal4 loop tied to vss.
set ring {}
for {set col -1} {$col <= 6} {incr col} {lappend ring [list $col -1]}
for {set row 0} {$row <= 4} {incr row} {lappend ring [list 6 $row]}
for {set col 5} {$col >= -1} {incr col -1} {lappend ring [list $col 4]}
for {set row 3} {$row >= 0} {incr row -1} {lappend ring [list -1 $row]}
foreach cell $ring {
    lassign [unit_xy {*}$cell] x y
    rect m4 [expr {$x + 5.5}] [expr {$y - 2}] [expr {$x + 7.8}] [expr {$y + 2}]
}
foreach a $ring b [concat [lrange $ring 1 end] [lrange $ring 0 0]] {
    lassign [unit_xy {*}$a] xa ya
    lassign [unit_xy {*}$b] xb yb
    if {$ya == $yb} {
        rect m4 [expr {min($xa, $xb)}] [expr {$ya - 2}] [expr {max($xa, $xb)}] [expr {$ya + 2}]
    } else {
        rect m4 [expr {$xa - 3}] [expr {min($ya, $yb)}] [expr {$xa + 1}] [expr {max($ya, $yb)}]
    }
}
lassign [unit_xy -1 -1] x y
connect C0 vss m4 [expr {$x - 4}] $y

# RISERS AND TRACKS
set x [expr {-$riser_pitch}]
foreach net $risers {
    set ys {}
    foreach chan [dict keys $channels] {
        if {[info exists track($chan,$net)]} {
            lappend ys $track($chan,$net)
            via1 $x $track($chan,$net) h
            lappend reach($chan,$net) $x
        }
    }
    set ys [lsort -real $ys]
    vertical m2 $x [expr {[lindex $ys 0] - 0.16}] [expr {[lindex $ys end] + 0.16}] $net
    set x [expr {$x - $riser_pitch}]
}

foreach key [array names reach] {
    lassign [split $key ,] chan net
    set xs [lsort -real $reach($key)]
    set y $track($chan,$net)
    rect m1 [expr {[lindex $xs 0] - 0.4}] [expr {$y - $track_width / 2}] [expr {[lindex $xs end] + 0.4}] [expr {$y + $track_width / 2}]
    set extent($chan,$net) [list [lindex $xs 0] [lindex $xs end]]

    # landings of one net closer than a stub pitch share one metal2 pad
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 1.0 && $b > $a} {rect m2 $a [expr {$y - 0.185}] $b [expr {$y + 0.185}]}
    }
}
foreach key [array names track] {
    if {![info exists reach($key)]} {puts "unused track $key"}
}
dict for {chan list} $shared_tracks {
    foreach entry $list {
        set spans {}
        foreach net $entry {if {[info exists extent($chan,$net)]} {lappend spans [concat $extent($chan,$net) $net]}}
        set spans [lsort -real -index 0 $spans]
        for {set i 1} {$i < [llength $spans]} {incr i} {
            if {[lindex $spans $i 0] - [lindex $spans [expr {$i - 1}] 1] < 1.2} {puts "TRACK OVERLAP $chan $entry"}
        }
    }
}
check_verticals

# LABELS
# Ports, then the inner nets that benches probe, under the names that the
# extracted netlist gives them, so that they keep those names under a fault.
set labels {}
foreach net {vinp vinn outp outn vrefp vrefn vcm vcmi p1 p1b p1a p2 p2b p2a rp rpb rn rnb
    cp cpb en foldp foldn vbp vbpc vbnc vbn vdd vss ap bp an bn sump sumn} {
    lappend labels $net $net
}
lappend labels cmc cmc
foreach net {enb ck cks ckb ckd rel rels top bot gate ctl mid vddlow vsshigh clkinv starve} {
    lappend labels xbootp_$net bootp_$net
}
foreach {text net} $labels {
    set found 0
    foreach chan [dict keys $channels] {
        if {[info exists extent($chan,$net)] && !$found} {
            set x [expr {[lindex $extent($chan,$net) 0] - 0.2}]
            set y $track($chan,$net)
            box values [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
            label $text c metal1
            set found 1
        }
    }
    if {!$found} {puts "NO LABEL for $net"}
}

select top cell
set bb [box values]
puts [format "cell size %.2f x %.2f um" [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]]
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
