# patro_core: bias, error amplifier and pass device of PATRO, drawn as one cell
# Run by Magic in batch from the Makefile, in build/layout; it writes patro_core.gds there.

# One rectangle of a layer, corners in um
proc core_rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Pass device of patro_core: MP with its sense copies MS, MBS, MQS and MKS in one PMOS finger row

proc pass_cut {layer x y} {
    core_rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# The generator draws at the origin of the edit cell, so each device shape gets its own cell.
proc pass_device {x top nf w} {
    set name pass_mos[string map {. p} ${nf}x$w]
    if {[cellname list exists $name] == 0} {
        cellname create $name
        pushstack $name
        box values 0 0 0 0
        set p [sg13g2::sg13_hv_pmos_defaults]
        dict set p w $w
        dict set p l 0.5
        dict set p nf $nf
        dict set p topc 1
        dict set p botc 0
        dict set p conn_gates 1
        dict set p viagate 0
        dict set p doports 0
        sg13g2::sg13_hv_pmos_draw $p
        popstack
    }

    # rows aligned on the diffusion top, so every gate contact sits on one line
    set y [format %.3fum [expr {$top + 0.095 - $w / 2.0}]]
    getcell $name child 0 0 parent [format %.3fum $x] $y
}

proc pass_draw {x0 y0} {
    set pitch 0.88
    set first [expr {$x0 + 14.5}]
    set last 189
    set right [expr {$first + $last * $pitch}]
    set top [expr {$y0 + 44.0}]

    # vertical plan
    set diffBottom [expr {$y0 + 12.5}]
    set diffTop [expr {$diffBottom + 9.2}]
    set vinTop [expr {$y0 + 11.8}]
    set barBottom [expr {$diffTop + 0.14}]
    set barTop [expr {$diffTop + 0.74}]
    set vgBottom [expr {$diffTop + 0.5}]
    set vgTop [expr {$diffTop + 2.1}]
    set voutBottom [expr {$y0 + 24.6}]
    set voutTop [expr {$y0 + 35.0}]
    set pinBottom [expr {$top - 2.5}]
    set pinVia [expr {$top - 1.3}]

    # islands: first stripe, fingers, finger width, net of each stripe
    set mpLeft {}
    for {set n 4} {$n <= 79} {incr n} {
        lappend mpLeft [expr {$n % 2 ? "vout" : "vin"}]
    }
    set mpRight {}
    for {set n 110} {$n <= 185} {incr n} {
        lappend mpRight [expr {$n % 2 ? "vin" : "vout"}]
    }
    set dummy {dummy dummy dummy}
    # The copies sit at the centre of MP to track its gradients, MS split around MBS for a
    # common centroid. Dummies keep the edge fingers of MP and of the copies in like surroundings.
    # MQS and MKS are single 6.9 um fingers, as in the amplifier netlist.
    set islands [list \
        0 2 9.2 $dummy \
        4 75 9.2 $mpLeft \
        81 2 9.2 $dummy \
        85 1 6.9 {q5 vin} \
        88 3 9.2 {ms sd ms sd} \
        93 3 9.2 {bc mbs bc mbs} \
        98 3 9.2 {sd ms sd ms} \
        103 1 6.9 {vin ks} \
        106 2 9.2 $dummy \
        110 75 9.2 $mpRight \
        187 2 9.2 $dummy]

    # copies: bar level, or none for a stripe that runs straight to its pin
    set level {sd 1 ms 2 bc 3 mbs 4 q5 0 ks 0}
    set riser {q5 85 ms 88 sd 91 bc 95 mbs 98 ks 104}
    # The mbs riser reuses the track of sd stripe 98, which stops at the first bar.
    set pinNets {}
    foreach {net n} $riser {
        dict set pinNets $n $net
    }

    # devices and stripes
    set stripes {}
    foreach {n0 nf w nets} $islands {
        pass_device [expr {$first + ($n0 + $nf / 2.0) * $pitch}] $diffTop $nf $w
        set n $n0
        foreach net $nets {
            set x [expr {$first + $n * $pitch}]
            lappend stripes $net $x
            if {$net in {vin dummy}} {
                core_rect m2 [expr {$x - 0.1}] [expr {$vinTop - 0.3}] [expr {$x + 0.1}] [expr {$diffTop - $w + 0.5}]
            } elseif {$net eq "vout"} {
                core_rect m2 [expr {$x - 0.1}] [expr {$diffTop - 0.5}] [expr {$x + 0.1}] [expr {$voutBottom + 0.5}]
            } elseif {[dict exists $pinNets $n] && [dict get $pinNets $n] eq $net} {
                core_rect m2 [expr {$x - 0.1}] [expr {$diffTop - 0.5}] [expr {$x + 0.1}] [expr {$pinVia + 0.2}]
            } else {
                set via [expr {$voutBottom + 0.5 + ([dict get $level $net] - 1) * 1.8}]
                core_rect m2 [expr {$x - 0.1}] [expr {$diffTop - 0.5}] [expr {$x + 0.1}] [expr {$via + 0.2}]
            }
            if {$net eq "dummy"} {
                core_rect m1 [expr {$x - 0.15}] [expr {$diffTop - 0.25}] [expr {$x + 0.15}] [expr {$barBottom + 0.2}]
            }
            incr n
        }
    }

    # gate bars
    # The dummy bars are tied to their own stripes, so dummy gates sit at vin.
    foreach {from to} {0 2 4 79 81 83 85 104 106 108 110 185 187 189} {
        core_rect m1 [expr {$first + $from * $pitch - 0.15}] $barBottom \
            [expr {$first + $to * $pitch + 0.15}] $barTop
    }

    # gate strap
    # vg drops to the bar at every MP source stripe and in the gaps between copies.
    set taps {86 87 92 97 102 103}
    foreach {net x} $stripes {
        if {$net eq "vin"} {
            lappend taps [expr {round(($x - $first) / $pitch)}]
        }
    }
    foreach n [lsort -integer -unique $taps] {
        set x [expr {$first + $n * $pitch}]
        core_rect m2 [expr {$x - 0.15}] [expr {$diffTop + 0.24}] [expr {$x + 0.15}] [expr {$diffTop + 1.04}]
        pass_cut via1 $x [expr {$diffTop + 0.39}]
        pass_cut via2 $x [expr {$diffTop + 0.84}]
    }
    core_rect m3 [expr {$first - 0.5}] $vgBottom [expr {$right + 0.5}] $vgTop
    set vgX [expr {$first + 82 * $pitch}]
    core_rect m3 [expr {$vgX - 1.0}] $vgBottom [expr {$vgX + 1.0}] $top

    # copy bars and pins
    set pins {}
    foreach net {sd ms bc mbs} {
        set xs {}
        foreach {name x} $stripes {
            if {$name eq $net} {lappend xs $x}
        }
        set via [expr {$voutBottom + 0.5 + ([dict get $level $net] - 1) * 1.8}]
        if {$net eq "mbs"} {
            set x [expr {$first + 98 * $pitch}]
            lappend xs $x
            core_rect m2 [expr {$x - 0.1}] [expr {$via - 0.2}] [expr {$x + 0.1}] [expr {$pinVia + 0.2}]
        }
        set xs [lsort -real $xs]
        core_rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$via - 0.5}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$via + 0.5}]
        foreach x $xs {
            pass_cut via2 $x $via
        }
    }
    foreach {net n} $riser {
        set x [expr {$first + $n * $pitch}]
        pass_cut via2 $x $pinVia
        core_rect m3 [expr {$x - 0.5}] $pinBottom [expr {$x + 0.5}] $top
        lappend pins $net [list [expr {$x - 0.5}] $pinBottom [expr {$x + 0.5}] $top]
    }
    lappend pins vg [list [expr {$vgX - 1.0}] $pinBottom [expr {$vgX + 1.0}] $top]

    # vout strap
    # M2 and M3 over each half of MP, M4 and M5 across the whole row joining the halves.
    foreach {from to} {5 79 110 184} {
        set x1 [expr {$first + $from * $pitch - 0.3}]
        set x2 [expr {$first + $to * $pitch + 0.3}]
        foreach layer {m2 m3 via2 via3} inset {0 0 0.1 0.1} {
            core_rect $layer [expr {$x1 + $inset}] [expr {$voutBottom + $inset}] \
                [expr {$x2 - $inset}] [expr {$voutTop - $inset}]
        }
    }
    set voutRight [expr {$first + 184 * $pitch + 0.3}]
    foreach layer {m4 m5 via4} inset {0 0 0.1} {
        core_rect $layer [expr {$x0 + 13.5 + $inset}] [expr {$voutBottom + $inset}] \
            [expr {$voutRight - $inset}] [expr {$voutTop - $inset}]
    }
    core_rect m3 [expr {$voutRight - 10.0}] $voutBottom $voutRight $top
    lappend pins vout [list [expr {$voutRight - 10.0}] $pinBottom $voutRight $top]

    # vin strap and riser
    # vin leaves at the left end and vout at the right, so every finger sees about the same strap length.
    foreach layer {m2 m3 m4 m5 via2 via3 via4} inset {0 0 0 0 0.1 0.1 0.1} {
        core_rect $layer [expr {$x0 + 1.0 + $inset}] [expr {$y0 + 1.0 + $inset}] \
            [expr {$right + 0.5 - $inset}] [expr {$vinTop - $inset}]
    }
    foreach layer {m3 m4 m5 via3 via4} inset {0 0 0 0.1 0.1} {
        core_rect $layer [expr {$x0 + 1.0 + $inset}] [expr {$y0 + 1.0 + $inset}] \
            [expr {$x0 + 12.0 - $inset}] [expr {$voutTop - $inset}]
    }
    core_rect m3 [expr {$x0 + 1.0}] [expr {$y0 + 1.0}] [expr {$x0 + 12.0}] $top
    lappend pins vin [list [expr {$x0 + 1.0}] $pinBottom [expr {$x0 + 12.0}] $top]

    # well tie
    # One tie row under the whole array keeps every P+ finger within 11 um of it (LU.a).
    set tieBottom [expr {$y0 + 10.2}]
    core_rect hvnsd [expr {$first - 0.2}] $tieBottom [expr {$right + 0.2}] [expr {$tieBottom + 0.7}]
    core_rect hvnsc [expr {$first - 0.1}] [expr {$tieBottom + 0.1}] [expr {$right + 0.1}] [expr {$tieBottom + 0.6}]
    core_rect m1 [expr {$first - 0.2}] $tieBottom [expr {$right + 0.2}] [expr {$tieBottom + 0.7}]
    core_rect via1 [expr {$first - 0.1}] [expr {$tieBottom + 0.25}] [expr {$right + 0.1}] [expr {$tieBottom + 0.45}]
    core_rect nwell [expr {$first - 0.9}] [expr {$y0 + 9.5}] [expr {$right + 0.9}] [expr {$diffTop + 0.8}]

    return [dict create outline [list $x0 $y0 [expr {$right + 2.18}] $top] pins $pins]
}

# Bias part of patro_core

# Square via of one cut, centred on (x, y)
proc bias_via {layer x y} {
    core_rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Horizontal tie, diffusion 0.6 um tall, centred on y
proc bias_tap {type x1 x2 y} {
    core_rect ${type}sd $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    core_rect ${type}sc [expr {$x1 + 0.12}] [expr {$y - 0.18}] [expr {$x2 - 0.12}] [expr {$y + 0.18}]
}

# Vertical tie, diffusion 0.6 um wide, centred on x
proc bias_tap_vertical {type x y1 y2} {
    core_rect ${type}sd [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    core_rect ${type}sc [expr {$x - 0.18}] [expr {$y1 + 0.12}] [expr {$x + 0.18}] [expr {$y2 - 0.12}]
}

# Tie to supply column
proc bias_stack {x1 x2 y} {
    core_rect via1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    core_rect via2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# One kit device, gate contact on top, lower-left corner of its active area
# at (x, yb). Returns the active width, the x of every source/drain stripe
# and the top of the gate pad.
#
# We leave out the generator's source, drain and gate vias, because their
# Metal2 islands fail M2.d. The generator centres the device with its gate
# contact, so the active area sits 0.095 um below the cell origin.
proc bias_device {name type w l nf x yb} {
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf \
        topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]
    set pitch [expr {$l + 0.38}]
    set width [expr {$nf * $pitch + 0.3}]
    set cx [expr {$x + $width / 2.0}]
    set cy [expr {$yb + $w / 2.0 + 0.095}]
    box [format %.3fum $cx] [format %.3fum $cy] [format %.3fum $cx] [format %.3fum $cy]
    getcell $cell child 0 0
    identify bias_$name

    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$x + 0.15 + $k * $pitch}]
    }
    return [list $width $stripes [expr {$yb + $w + 0.30}]]
}

proc bias_draw {x0 y0} {
    set right [expr {$x0 + 90.0}]

    # Each row lists its devices left to right (name, type, w and l of one
    # finger, fingers, net of the even stripes, gate, net of the odd stripes,
    # supply if not the row's own), then the tracks of the channel below the
    # devices and of the channel above. Nets in one brace share a track.
    set rows {}

    # Beta multiplier, start-up and rdy copies (NMOS)
    # MNB sits in the middle of MNA1 to MNA4 so the mirror shares one gradient.
    lappend rows N {
        {MNC    sg13_hv_nmos 0.8 2   1 icmp      nbias      vss}
        {MNA1   sg13_hv_nmos 1   2   1 rsrc      nbias      pbias}
        {MNA2   sg13_hv_nmos 1   2   1 pbias     nbias      rsrc}
        {MNB    sg13_hv_nmos 1   2   1 vss       nbias      nbias}
        {MNA3   sg13_hv_nmos 1   2   1 rsrc      nbias      pbias}
        {MNA4   sg13_hv_nmos 1   2   1 pbias     nbias      rsrc}
        {MND    sg13_hv_nmos 1   2   1 rsrc      nbias      det}
        {MNOFF  sg13_hv_nmos 1   0.6 1 vss       enb_hv     nbias}
        {MNDOFF sg13_hv_nmos 0.5 0.6 1 vss       enb_hv     det}
        {MNKD   sg13_hv_nmos 1   2   1 vss       sense      sense}
        {MNSS   sg13_hv_nmos 1   2   1 vss       sense      start_x}
        {MNF    sg13_hv_nmos 1.5 2   1 vss       sense      start_flag}
        {MNFOFF sg13_hv_nmos 0.5 0.6 1 vss       start_off  start_flag}
        {MNXOFF sg13_hv_nmos 0.5 0.6 1 vss       start_off  start_x}
        {MNXD   sg13_hv_nmos 1   2   1 vss       start_x    start_x}
        {MNS    sg13_hv_nmos 4   2   1 vss       start_x    pbias}
    } {icmp pbias rsrc nbias det sense start_x start_flag} {
        nbias enb_hv sense start_off start_x
    }

    # Beta multiplier and copies (PMOS)
    # MPA and MPB are split in two and placed A B B A for a common centroid.
    lappend rows P {
        {MPOFF  sg13_hv_pmos 1   0.5 1 vin       en_hv      pbias}
        {MPA_1  sg13_hv_pmos 1   4   1 vin       pbias      pbias}
        {MPB_1  sg13_hv_pmos 1   4   1 vin       pbias      nbias}
        {MPB_2  sg13_hv_pmos 1   4   1 nbias     pbias      vin}
        {MPA_2  sg13_hv_pmos 1   4   1 pbias     pbias      vin}
        {MPKS   sg13_hv_pmos 1   0.5 1 vin       rdy        sense_mid}
        {MPK    sg13_hv_pmos 2   4   1 sense_mid pbias      sense}
        {MPD    sg13_hv_pmos 2   13  1 vin       pbias      det}
        {MCLA   sg13_hv_pmos 2   4   1 vin       latch_a    vin}
        {MCSF   sg13_hv_pmos 2   4   1 vin       start_flag vin}
    } {pbias nbias sense_mid sense det} {
        en_hv pbias rdy latch_a start_flag
    }

    # Start-up and rdy gates (PMOS)
    lappend rows P {
        {MPS1   sg13_hv_pmos 0.5 0.5 1 vin       enb_hv     start_mid}
        {MPS2   sg13_hv_pmos 0.5 20  1 start_mid rdy        start_x}
        {MPF1   sg13_hv_pmos 0.5 0.5 1 vin       enb_hv     flag_mid}
        {MPF2   sg13_hv_pmos 0.5 20  1 flag_mid  rdy        start_flag}
        {MPX    sg13_hv_pmos 0.5 0.5 1 vin       start_flag start_n}
        {MPO1   sg13_hv_pmos 0.5 0.5 1 vin       rdy_n      start_off}
        {MPO2   sg13_hv_pmos 0.5 0.5 1 start_off en_hv      vin}
        {MPR1   sg13_hv_pmos 0.5 0.5 1 vin       det        rdy_n}
        {MPR2   sg13_hv_pmos 1   0.5 1 rdy_n     start_n    vin}
        {MPR3   sg13_hv_pmos 1   0.5 1 vin       en_hv      rdy_n}
        {MPR4   sg13_hv_pmos 3   0.5 2 vin       rdy_n      rdy}
    } {{start_mid flag_mid} start_x start_flag start_n start_off rdy_n rdy} {
        enb_hv rdy start_flag rdy_n en_hv det start_n
    }

    # Start-up and rdy gates, level shifter, vdd_lo detector, outputs (NMOS)
    lappend rows N {
        {MNX    sg13_hv_nmos 0.5 0.6 1 vss       start_flag start_n}
        {MNO1   sg13_hv_nmos 0.5 0.6 1 start_off rdy_n      off_mid}
        {MNO2   sg13_hv_nmos 0.5 0.6 1 off_mid   en_hv      vss}
        {MNR1   sg13_hv_nmos 1   0.6 1 rdy_n     det        rdy_mid1}
        {MNR2   sg13_hv_nmos 1.5 0.6 1 rdy_mid1  start_n    rdy_mid2}
        {MNR3   sg13_hv_nmos 1.5 0.6 1 rdy_mid2  en_hv      vss}
        {MNR4   sg13_hv_nmos 3   0.6 1 vss       rdy_n      rdy}
        {MNLO   sg13_hv_nmos 1   0.6 1 vss       en         enb_lo}
        {MNLA   sg13_hv_nmos 2.5 0.6 4 vss       en         latch_a}
        {MNLB   sg13_hv_nmos 3   0.6 2 vss       enb_lo     latch_b}
        {MNLF   sg13_hv_nmos 1   0.6 1 latch_b   lo_bad     vss}
        {MCLB   sg13_hv_nmos 2   4   1 vss       latch_b    vss}
        {MNU1   sg13_hv_nmos 1   1   1 vss       vdd_lo     lo_miss}
        {MNU2   sg13_hv_nmos 1   0.6 1 vss       lo_miss    lo_ok}
        {MNU3   sg13_hv_nmos 0.5 0.6 1 vss       lo_ok      lo_bad}
        {MNE1   sg13_hv_nmos 2   0.6 1 vss       latch_a    en_hv}
        {MNE2   sg13_hv_nmos 2   0.6 1 en_hv     lo_bad     vss}
        {MNB2   sg13_hv_nmos 4   0.6 1 vss       lo_ok      enb_mid}
        {MNB1   sg13_hv_nmos 4   0.6 1 enb_mid   latch_b    enb_hv}
    } {
        start_n start_off {off_mid rdy_mid1 rdy_mid2 enb_mid} rdy_n rdy enb_lo
        latch_a latch_b lo_miss lo_ok lo_bad en_hv enb_hv
    } {
        start_flag rdy_n en_hv det start_n en enb_lo lo_bad latch_b vdd_lo
        lo_miss lo_ok latch_a
    }

    # Level shifter, vdd_lo detector, outputs (PMOS)
    # MPLO has its bulk on vdd_lo, so it gets a well of its own.
    lappend rows P {
        {MPLO   sg13_hv_pmos 2   0.5 1 vdd_lo    en         enb_lo  vdd_lo}
        {MPU1   sg13_hv_pmos 0.3 40  1 vin       vdd_lo     lo_miss}
        {MPUH   sg13_hv_pmos 0.5 10  1 lo_miss   lo_ok      vin}
        {MPU2   sg13_hv_pmos 0.5 2   1 vin       lo_miss    lo_ok}
        {MPU3   sg13_hv_pmos 1   0.5 1 vin       lo_ok      lo_bad}
        {MPLA   sg13_hv_pmos 1   2   1 vin       latch_b    latch_a}
        {MPLB   sg13_hv_pmos 0.5 2   1 latch_b   latch_a    vin}
        {MPE1   sg13_hv_pmos 4   0.5 2 vin       lo_bad     en_mid}
        {MPE2   sg13_hv_pmos 4   0.5 2 en_hv     latch_a    en_mid}
        {MPB1   sg13_hv_pmos 4   0.5 1 vin       latch_b    enb_hv}
        {MPB2   sg13_hv_pmos 4   0.5 1 enb_hv    lo_ok      vin}
    } {lo_miss lo_ok lo_bad latch_a latch_b en_mid en_hv enb_hv enb_lo vdd_lo} {
        vdd_lo en lo_miss lo_ok latch_b latch_a lo_bad
    }

    # Metal3 column of every net that leaves its channel, x from the left
    # edge. The pins sit right of the resistor, so no column crosses it.
    set columns {
        rsrc 3.76 nbias 17.5 enb_lo 21.0 start_n 33.5 sense 36.0 rdy_n 38.0
        det 41.5 start_x 44.0 start_off 46.0 start_flag 47.0
        pbias 49.0 en 51.0 rdy 53.0 vdd_lo 55.0 icmp 57.0 enb_hv 59.0 en_hv 61.0
        latch_a 63.0 lo_ok 64.5 lo_bad 66.0 latch_b 67.5 lo_miss 69.0
    }
    set pin_nets {vdd_lo en en_hv enb_hv rdy pbias icmp}

    set segments [dict create]
    set landings [dict create]

    # Bias resistor
    # Six units side by side, a dummy at each end tied to vss, R1 to R4 in
    # series through Metal1 at alternate ends.
    set rx [expr {$x0 + 25.0}]
    set ry [expr {$y0 + 8.0}]
    set cell [magic::gencell_makecell sg13g2::rppd w 1 l 42 nx 6 bar 0 doports 0]

    # Magic writes rppd without EXTBlock, so we give the array its block as a
    # mask hint (all its poly grown by 0.18 um, in the array's own frame).
    pushstack $cell
    set units [units]
    units microns
    property MASKHINTS_EXTBLOCK "-4.38 -21.61 4.38 21.61"
    units {*}$units
    popstack

    box [format %.3fum $rx] [format %.3fum $ry] [format %.3fum $rx] [format %.3fum $ry]
    getcell $cell 90 child 0 0
    identify bias_R
    set head_left [expr {$rx - 21.24}]
    set head_right [expr {$rx + 21.24}]
    for {set k 0} {$k < 6} {incr k} {
        set unit($k) [expr {$ry - 3.7 + 1.48 * $k}]
    }
    foreach {side a b} {right 1 2 left 2 3 right 3 4 left 4 5} {
        set hx [expr {$side eq "left" ? $head_left : $head_right}]
        core_rect m1 [expr {$hx - 0.145}] $unit($a) [expr {$hx + 0.145}] $unit($b)
    }
    foreach k {0 5} {
        core_rect m1 [expr {$rx - 22.0}] [expr {$unit($k) - 0.15}] \
            [expr {$head_left + 0.1}] [expr {$unit($k) + 0.15}]
        core_rect m1 [expr {$head_right - 0.1}] [expr {$unit($k) - 0.15}] \
            [expr {$rx + 22.0}] [expr {$unit($k) + 0.15}]
    }
    bias_via via2 $head_left $unit(1)
    dict lappend landings rsrc $unit(1)
    core_rect via1 [expr {$rx - 22.14}] [expr {$ry - 1.0}] [expr {$rx - 21.84}] [expr {$ry + 1.0}]
    core_rect via2 [expr {$rx - 22.14}] [expr {$ry - 1.0}] [expr {$rx - 21.84}] [expr {$ry + 1.0}]

    # Rows
    # Every row has its tie at the bottom, a channel for sources and drains
    # under the devices and one for the gates above them.
    set y [expr {$y0 + 14.0}]
    foreach {kind devices lower upper} $rows {
        if {$kind eq "N"} {
            set supply vss
        } else {
            set supply vin
            set y [expr {$y + 0.9}]
        }
        set tap $y
        set low [dict create]
        set high [dict create]
        set i 0
        foreach track $lower {
            foreach net $track {
                dict set low $net [expr {$tap + 0.8 + $i * 0.6}]
            }
            incr i
        }
        set yb [expr {$tap + 0.8 + ($i - 1) * 0.6 + 0.65}]

        # Devices
        set x [expr {$x0 + 4.0}]
        set devtop $yb
        set placed {}
        set wells {}
        set well_start [expr {$x - 1.0}]
        foreach device $devices {
            lassign $device name type w l nf even gate odd own
            if {$own eq ""} {
                set own $supply
            }
            lassign [bias_device $name $type $w $l $nf $x $yb] width stripes padtop
            lappend placed [list $own $gate $stripes $padtop $even $odd $nf]
            set devtop [expr {max($devtop, $padtop)}]
            set x [expr {$x + $width + 1.0}]
            if {$own ne $supply} {
                lappend wells [list $own $well_start $x]
                set x [expr {$x + 3.5}]
                set well_start [expr {$x - 1.0}]
            }
        }
        set row_right [expr {$x - 1.0}]
        if {$kind eq "N"} {
            lappend wells [list $supply $well_start [expr {$row_right + 1.0}]]
        } else {
            lappend wells [list $supply $well_start [expr {$right - 0.1}]]
        }

        set i 0
        foreach track $upper {
            foreach net $track {
                dict set high $net [expr {$devtop + 0.6 + $i * 0.6}]
            }
            incr i
        }
        set row_top [expr {$devtop + 0.6 + ($i - 1) * 0.6 + 0.15}]

        # Stubs
        # Diode-connected devices also get their drain stripe tied straight
        # to the gate pad.
        foreach device $placed {
            lassign $device own gate stripes padtop even odd nf
            set k 0
            foreach sx $stripes {
                set net [expr {$k % 2 ? $odd : $even}]
                if {$net eq $own} {
                    core_rect m1 [expr {$sx - 0.13}] $tap [expr {$sx + 0.13}] [expr {$yb + 0.2}]
                } else {
                    set ty [dict get $low $net]
                    core_rect m1 [expr {$sx - 0.13}] [expr {$ty - 0.15}] [expr {$sx + 0.13}] [expr {$yb + 0.2}]
                    bias_via via1 $sx $ty
                    dict lappend segments "$net $ty" $sx
                }
                if {$net eq $gate && $nf == 1} {
                    core_rect m1 [expr {$sx - 0.13}] [expr {$padtop - 0.4}] [expr {$sx + 0.13}] $padtop
                }
                incr k
            }
            set gx [expr {([lindex $stripes 0] + [lindex $stripes end]) / 2.0}]
            set ty [dict get $high $gate]
            core_rect m1 [expr {$gx - 0.13}] [expr {$padtop - 0.1}] [expr {$gx + 0.13}] [expr {$ty + 0.15}]
            bias_via via1 $gx $ty
            dict lappend segments "$gate $ty" $gx
        }

        # Tie ring around the NMOS, wells and ties under the PMOS
        # The vdd_lo tie of MPLO reaches its column in Metal2 along the tie.
        if {$kind eq "N"} {
            set ring_top [expr {$row_top + 0.8}]
            set ring_right [expr {$row_right + 1.5}]
            bias_tap p [expr {$x0 + 0.5}] $ring_right $tap
            bias_tap p [expr {$x0 + 0.5}] $ring_right $ring_top
            bias_tap_vertical p [expr {$x0 + 0.8}] [expr {$tap - 0.3}] [expr {$ring_top + 0.3}]
            bias_tap_vertical p [expr {$ring_right - 0.3}] [expr {$tap - 0.3}] [expr {$ring_top + 0.3}]
            bias_stack [expr {$x0 + 0.6}] [expr {$x0 + 2.6}] $tap
            bias_stack [expr {$x0 + 0.6}] [expr {$x0 + 2.6}] $ring_top
            set y [expr {$ring_top + 1.5}]
        } else {
            foreach well $wells {
                lassign $well net wx1 wx2
                core_rect nwell $wx1 [expr {$tap - 0.9}] $wx2 [expr {$devtop + 0.4}]
                bias_tap n [expr {$wx1 + 0.5}] [expr {$wx2 - 0.5}] $tap
                if {$net eq $supply} {
                    bias_stack [expr {$right - 2.6}] [expr {$right - 0.6}] $tap
                } else {
                    bias_via via1 [expr {$wx1 + 1.0}] $tap
                    dict lappend segments "$net $tap" [expr {$wx1 + 1.0}]
                }
            }
            set y [expr {$row_top + 1.0}]
        }
    }
    set top [expr {$y0 + ceil(($y - $y0) * 2.0) / 2.0}]

    # Tracks in Metal2
    set spans {}
    dict for {key xs} $segments {
        lassign $key net ty
        if {[dict exists $columns $net]} {
            set cx [expr {$x0 + [dict get $columns $net]}]
            lappend xs $cx
            bias_via via2 $cx $ty
            dict lappend landings $net $ty
        }
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.15}]
        set x2 [expr {max([lindex $xs end] + 0.15, $x1 + 0.6)}]
        foreach span $spans {
            lassign $span other oy ox1 ox2
            if {abs($oy - $ty) < 0.01 && $x1 < $ox2 + 0.3 && $ox1 < $x2 + 0.3} {
                error "bias: $net and $other overlap on the track at $ty"
            }
        }
        lappend spans [list $net $ty $x1 $x2]
        core_rect m2 $x1 [expr {$ty - 0.15}] $x2 [expr {$ty + 0.15}]
    }

    # Columns and pins in Metal3
    set pinboxes [dict create]
    set bars {}
    dict for {net cx} $columns {
        set cx [expr {$x0 + $cx}]
        set ys [lsort -real [dict get $landings $net]]
        set y1 [expr {[lindex $ys 0] - 0.15}]
        set y2 [expr {[lindex $ys end] + 0.15}]
        if {$net in $pin_nets} {
            set y1 $y0
        }
        foreach bar $bars {
            lassign $bar other ox oy1 oy2
            if {abs($ox - $cx) < 1.0 && $y1 < $oy2 && $oy1 < $y2} {
                error "bias: columns of $net and $other are too close"
            }
        }
        lappend bars [list $net $cx $y1 $y2]
        core_rect m3 [expr {$cx - 0.15}] $y1 [expr {$cx + 0.15}] $y2
        if {$net in $pin_nets} {
            dict set pinboxes $net [list [expr {$cx - 0.5}] $y0 [expr {$cx + 0.5}] [expr {$y0 + 2.0}]]
        }
    }
    dict set pinboxes vss [list $x0 $y0 [expr {$x0 + 3.0}] [expr {$y0 + 2.0}]]
    dict set pinboxes vin [list [expr {$right - 3.0}] $y0 $right [expr {$y0 + 2.0}]]
    core_rect m3 $x0 $y0 [expr {$x0 + 3.0}] [expr {$top - 1.0}]
    core_rect m3 [expr {$right - 3.0}] $y0 $right [expr {$top - 1.0}]

    set pins {}
    dict for {net pin} $pinboxes {
        core_rect m3 {*}$pin
        set rounded {}
        foreach value $pin {
            lappend rounded [expr {round($value * 1000.0) / 1000.0}]
        }
        dict set pins $net $rounded
    }
    set outline {}
    foreach value [list $x0 $y0 $right $top] {
        lappend outline [expr {round($value * 1000.0) / 1000.0}]
    }
    return [dict create outline $outline pins $pins]
}

# Error amplifier of patro_core: devices, Cm, Cf and the ramp capacitor

proc ea_g {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc ea_rect {layer x1 y1 x2 y2} {
    box values [ea_g $x1]um [ea_g $y1]um [ea_g $x2]um [ea_g $y2]um
    paint $layer
}

proc ea_via1 {x y} {
    box values [ea_g [expr {$x - 0.1}]]um [ea_g [expr {$y - 0.1}]]um \
        [ea_g [expr {$x + 0.1}]]um [ea_g [expr {$y + 0.1}]]um
    sg13g2::via1_draw horz
}

proc ea_via2 {x y} {
    box values [ea_g [expr {$x - 0.1}]]um [ea_g [expr {$y - 0.1}]]um \
        [ea_g [expr {$x + 0.1}]]um [ea_g [expr {$y + 0.1}]]um
    sg13g2::via2_draw
}

# Metal5 down to Metal3, with pads large enough for M4.d
proc ea_stack3 {x y} {
    ea_rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    box values [ea_g [expr {$x - 0.1}]]um [ea_g [expr {$y - 0.1}]]um \
        [ea_g [expr {$x + 0.1}]]um [ea_g [expr {$y + 0.1}]]um
    sg13g2::via3_draw
    box values [ea_g [expr {$x - 0.1}]]um [ea_g [expr {$y - 0.1}]]um \
        [ea_g [expr {$x + 0.1}]]um [ea_g [expr {$y + 0.1}]]um
    sg13g2::via4_draw
    ea_rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    ea_rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

# Generator cell, made once per parameter set
proc ea_cell {kind args} {
    set parameters [magic::gencell_defaults $kind sg13g2 [dict create {*}$args]]
    set name ${kind}_[magic::get_gencell_hash $parameters]
    if {[cellname list exists $name] == 0} {
        magic::gencell_makecell sg13g2::$kind {*}$args
    }
    return $name
}

proc ea_place {cell instance x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [ea_g $x]um [ea_g $y]um
    identify ea_$instance
}

# One row of devices centred on yc. Every source, drain and gate is brought
# up as a vertical Metal2 line from lo to hi, so any Metal3 track of the
# band can reach it. Returns {connections right_edge}.
proc ea_row {devices xstart yc lo hi gap} {
    set connections {}
    set edge $xstart
    foreach device $devices {
        lassign $device name kind w l nf conn stripes gates
        if {$kind eq "r"} {
            set xc [expr {$edge + $gap + $l / 2.0 + 0.61}]
            set cell [ea_cell rppd w $w l $l bar 0 guard 0]

            # Magic leaves EXTBlock out of the GDS, so the cell carries it as
            # a mask hint: all its poly grown by 0.18 um, in its own frame.
            pushstack $cell
            units microns
            set bx [expr {$w / 2.0 + 0.18}]
            set by [expr {$l / 2.0 + 0.61}]
            property MASKHINTS_EXTBLOCK "-$bx -$by $bx $by"
            units internal
            popstack

            ea_place $cell $name $xc $yc 90
            set head [expr {$l / 2.0 + 0.24}]
            foreach net $stripes x [list [expr {$xc - $head}] [expr {$xc + $head}]] {
                set x [ea_g $x]
                ea_rect m2 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
                lappend connections $net $x
            }
            set edge [expr {$xc + $l / 2.0 + 0.61 + $gap}]
            continue
        }
        set pitch [expr {$l + 0.38}]
        set s0 [expr {$edge + $gap + 0.15}]
        set xc [expr {$s0 + $nf * $pitch / 2.0}]
        set generator [expr {$kind eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
        set cell [ea_cell $generator w $w l $l nf $nf conn_gates $conn viagate 0 botc 0]
        ea_place $cell $name $xc $yc
        set ybottom [expr {$yc - $w / 2.0}]

        # Source and drain Metal1 runs 0.3 um below the diffusion, which
        # keeps the contacts of narrow devices above the M1.d area.
        for {set k 0} {$k <= $nf} {incr k} {
            set x [ea_g [expr {$s0 + $k * $pitch}]]
            ea_rect m1 [expr {$x - 0.15}] [expr {$ybottom - 0.3}] [expr {$x + 0.15}] [expr {$ybottom + 0.1}]
            ea_rect m2 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
            lappend connections [lindex $stripes $k] $x
        }
        set ygate [expr {$yc + $w / 2.0 + 0.22}]
        if {$conn} {
            set fingers [list [expr {$nf / 2}]]
        } else {
            set fingers {}
            for {set k 0} {$k < $nf} {incr k} {lappend fingers $k}
        }
        foreach k $fingers {
            set x [ea_g [expr {$s0 + ($k + 0.5) * $pitch}]]
            set net [lindex $gates [expr {$conn ? 0 : $k}]]
            ea_via1 $x $ygate
            ea_rect m1 [expr {$x - 0.3}] [expr {$ygate - 0.105}] [expr {$x + 0.3}] [expr {$ygate + 0.105}]
            ea_rect m2 [expr {$x - 0.1}] [expr {min($lo, $ygate - 0.15)}] \
                [expr {$x + 0.1}] [expr {max($hi, $ygate + 0.15)}]
            lappend connections $net $x
        }
        set edge [expr {$s0 + $nf * $pitch + 0.15}]
    }
    return [list $connections $edge]
}

# Tie ring on the centre line x1 y1 x2 y2: substrate (p) or well (n)
proc ea_ring {type x1 y1 x2 y2} {
    set rules [dict merge $sg13g2::ruleset [dict create \
        plus_diff_type hv${type}sd plus_contact_type hv${type}sc \
        sub_type [expr {$type eq "n" ? "nwell" : "psub"}] \
        guard_sub_surround 0 full_metal 1 diff_width 0.4]]
    box values [ea_g [expr {($x1 + $x2) / 2.0}]]um [ea_g [expr {($y1 + $y2) / 2.0}]]um \
        [ea_g [expr {($x1 + $x2) / 2.0}]]um [ea_g [expr {($y1 + $y2) / 2.0}]]um
    sg13g2::guard_ring [ea_g [expr {$x2 - $x1}]] [ea_g [expr {$y2 - $y1}]] $rules
}

# Metal3 track from the via list {x ...} at height y, one via per point
proc ea_track {y points} {
    set points [lsort -real $points]
    ea_rect m3 [expr {[lindex $points 0] - 0.25}] [expr {$y - 0.15}] \
        [expr {[lindex $points end] + 0.25}] [expr {$y + 0.15}]
    foreach x $points {ea_via2 $x $y}
}

# Tracks of one band: levels is {net y ...}; ties are extra via points
# (ring crossings), spines the field lines. Returns the spine taps.
proc ea_band {connections levels spines ties} {
    set taps {}
    dict for {net y} $levels {
        set points {}
        foreach {name x} [concat $connections $ties] {
            if {$name eq $net} {lappend points $x}
        }
        if {[dict exists $spines $net]} {
            lappend points [dict get $spines $net]
            lappend taps $net $y
        }
        if {[llength $points] > 1} {ea_track $y $points}
    }
    return $taps
}

# Ring to track: Via1 and a Metal2 pad large enough for M2.d
proc ea_tie {x y} {
    ea_via1 $x $y
    ea_rect m2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
}

proc ea_draw {x0 y0} {
    # The kit's via procedures read the box in internal units
    set saved_units [units]
    units internal

    # Diffusion to diffusion between devices of a row
    set gap 0.8

    # NMOS row, left of the field
    set nmos_left {
        {MVR n 2 6 1 0 {vr vss} {vr}}
        {MB n 5 2 1 0 {vbr vss} {vbr}}
        {MR n 1 2 4 1 {sr vss su vss sr} {vbr}}
        {MON n 5.4 0.6 4 0 {vg vss pu vss vg} {x xu xu x}}
        {MXD1 n 10.8 0.6 1 0 {x sr} {x}}
        {MXU1 n 10.8 0.6 1 0 {xu su} {xu}}
        {MXU2 n 10.8 0.6 1 0 {su xu} {xu}}
        {MXD2 n 10.8 0.6 1 0 {sr x} {x}}
        {M3 n 16 6 4 1 {d3 vss n1 vss d3} {d3}}
        {MSW n 1 0.6 1 0 {n1 v1} {rdy}}
        {MRN n 1 0.6 1 0 {ramp inn} {rdyb}}
        {M5 n 16 1 4 0 {pu t5 vg t5 pu} {v1 vr vr v1}}
    }

    # NMOS row, right of the field
    set nmos_right {
        {MQN n 16 2 4 1 {q5 vss t5 vss q5} {q5}}
        {MHG n 2 0.6 1 0 {v1 hf} {rdyb}}
        {MF n 4 0.6 1 0 {vin hf} {hg}}
        {MFD n 4 0.6 1 0 {hg hn} {hg}}
        {MHN n 2 6 2 1 {hn vss hf} {hn}}
        {MIN n 0.5 0.6 1 0 {rdyb vss} {rdy}}
        {MKN1 n 1 2 1 0 {ks vss} {ks}}
        {MKN2 n 12.5 2 2 1 {kick vss kick} {ks}}
        {MKD n 3 0.6 1 0 {kick vss} {kick}}
        {MK n 20 0.6 12 1 {vg vss vg vss vg vss vg vss vg vss vg vss vg} {kick}}
        {MPD n 0.3 4 1 0 {vcm vss} {enb_hv}}
        {RS r 1 3.6 0 0 {vin ms} {}}
        {RBS r 1 7.2 0 0 {vin mbs} {}}
    }

    # PMOS row on vin, right of the field
    set pmos_right {
        {MT p 0.8 8 1 0 {tail vin} {pbias}}
        {MSE p 8 0.5 1 0 {tail sc} {enb_hv}}
        {MSC p 12 2 2 1 {sc sd sc} {pbias}}
        {MBC p 12 2 1 0 {vbr bc} {pbias}}
        {MBP p 0.4 8 1 0 {vbr vin} {pbias}}
        {MVP p 2 4 1 0 {vr vin} {pbias}}
        {MQP p 0.8 4 1 0 {q5 vin} {pbias}}
        {M6 p 8 1 4 1 {pu vin vg vin pu} {pu}}
        {MHV p 10 0.5 2 1 {vg vin vg} {rdy}}
        {MHS p 2 0.5 1 0 {hs vin} {rdy}}
        {MHP p 2 4 1 0 {hg hs} {pbias}}
        {MIP p 1 0.5 1 0 {rdyb vin} {rdy}}
        {MRP p 0.8 4 1 0 {ramp vin} {pbias}}
        {MKP p 2 4 1 0 {kick vin} {pbias}}
    }

    # Input pair and replicas, two rows of nine units (two fingers each)
    # between end dummies; A = M1, B = M2, C = M2B, a b c their replicas.
    # M1, M2 and M2B sit on one centroid in x and on the same row split.
    set unit_drain {A d3 B n1 C n1 a x b xu c xu}
    set unit_gate {A inn B inp C ramp a inn b inp c ramp}
    set pair_rows {{A B C B A C A B C} {C B A c a b C B A}}

    set pair_devices {}
    foreach units $pair_rows row {upper lower} {
        set stripes {tail tail}
        set gates {tail}
        foreach unit $units {
            lappend stripes [dict get $unit_drain $unit] tail
            lappend gates [dict get $unit_gate $unit] [dict get $unit_gate $unit]
        }
        lappend stripes tail
        lappend gates tail
        lappend pair_devices [list [list MP_$row p 9.6 2 20 0 $stripes $gates]]
    }

    # Field of vertical Metal2 spines between the two halves, pins below.
    # The input pair rows and the PMOS row reuse track heights, so every
    # input pair net lies left of tail and ramp, and those left of all
    # nets of the PMOS row.
    set field_order {d3 inp n1 inn x xu tail ramp vg pu rdy rdyb q5 v1 vss
        vbr vin vr ks vcm hg enb_hv kick ms mbs pbias sd bc}
    set pin_width {vin 3.0 vss 3.0 vg 2.0 vcm 2.0 inp 1.0 inn 1.0 rdy 1.0
        q5 1.0 ks 1.0 enb_hv 1.0 ms 1.0 mbs 1.0 pbias 1.0 sd 1.0 bc 1.0}

    # Track heights, bottom up
    set nmos_levels {vss vg pu t5 v1 vr rdy rdyb d3 n1 x xu sr su vbr ramp
        inn q5 hg hn hf vin ks kick vcm enb_hv ms mbs}
    set pair_levels {tail inn d3 inp n1 ramp x xu}
    set pmos_levels {vin pbias tail sc sd enb_hv vbr bc vr q5 pu vg hs rdy
        hg rdyb ramp kick}

    # Vertical plan
    set pitch 0.7
    set y_nmos [expr {$y0 + 15.4}]
    set y_lower [expr {$y0 + 38.0}]
    set y_upper [expr {$y_lower + 16 * $pitch}]
    set y_pmos [expr {$y_lower + 6.5 * $pitch}]

    set nmos_y {}
    set k 0
    foreach net $nmos_levels {
        dict set nmos_y $net [ea_g [expr {$y_nmos + ($k - 13.5) * $pitch}]]
        incr k
    }
    set nmos_lo [expr {$y_nmos - 9.8}]
    set nmos_hi [expr {$y_nmos + 9.8}]
    foreach row {upper lower} yc [list $y_upper $y_lower] {
        set levels {}
        set k 0
        foreach net $pair_levels {
            dict set levels $net [ea_g [expr {$yc + ($k - 4) * $pitch}]]
            incr k
        }
        dict set pair_y $row $levels
        dict set pair_lo $row [expr {$yc - 3.15}]
        dict set pair_hi $row [expr {$yc + 2.45}]
        dict set pair_c $row $yc
    }
    set pmos_y {}
    set k -2
    foreach net $pmos_levels {
        dict set pmos_y $net [ea_g [expr {$y_lower + $k * $pitch}]]
        incr k
    }
    set pmos_lo [expr {$y_lower - 1.75}]
    set pmos_hi [expr {$y_lower + 10.85}]

    # Left half: NMOS row and input pair
    set ring_left [expr {$x0 + 1.2}]
    set start [expr {$ring_left + 1.2 - $gap}]
    lassign [ea_row $nmos_left $start $y_nmos $nmos_lo $nmos_hi $gap] nl_conn nl_edge
    set nl_ring [list $ring_left [expr {$y_nmos - 11.6}] [expr {$nl_edge + 1.2}] [expr {$y_nmos + 11.6}]]
    foreach row {upper lower} device $pair_devices {
        lassign [ea_row $device $start [dict get $pair_c $row] [dict get $pair_lo $row] \
            [dict get $pair_hi $row] $gap] connections pl_edge
        dict set pair_conn $row $connections
    }
    set pl_ring [list $ring_left [expr {$y_lower - 6.4}] [expr {$pl_edge + 1.2}] [expr {$y_upper + 6.4}]]

    # Field
    set field_left [expr {max([lindex $nl_ring 2], [lindex $pl_ring 2]) + 1.2}]
    set x $field_left
    set last_pin -1e9
    set spines {}
    set pins {}
    foreach net $field_order {
        set width [expr {$net in {vin vss} ? 1.0 : 0.3}]
        set xs [expr {$x + $width / 2.0}]
        if {[dict exists $pin_width $net]} {
            set pw [dict get $pin_width $net]
            set xs [expr {max($xs, $last_pin + 1.0 + $pw / 2.0)}]
            set xs [ea_g $xs]
            set last_pin [expr {$xs + $pw / 2.0}]
            dict set pins $net [list [ea_g [expr {$xs - $pw / 2.0}]] $y0 \
                [ea_g [expr {$xs + $pw / 2.0}]] [expr {$y0 + 2.0}]]
        }
        dict set spines $net [ea_g $xs]
        dict set spine_width $net $width
        set x [expr {$xs + $width / 2.0 + 0.5}]
    }
    set field_right [expr {max($x, $last_pin) + 0.7}]

    # Right half: NMOS row and PMOS row
    set ring_right [expr {$field_right + 0.15}]
    set start [expr {$ring_right + 1.2 - $gap}]
    lassign [ea_row $nmos_right $start $y_nmos $nmos_lo $nmos_hi $gap] nr_conn nr_edge
    set nr_ring [list $ring_right [expr {$y_nmos - 11.6}] [expr {$nr_edge + 1.2}] [expr {$y_nmos + 11.6}]]
    lassign [ea_row $pmos_right $start $y_pmos $pmos_lo $pmos_hi $gap] pr_conn pr_edge
    set pr_ring [list $ring_right [expr {$y_lower - 3.05}] [expr {$pr_edge + 1.2}] [expr {$y_lower + 12.15}]]

    # Tie rings and wells
    ea_ring p {*}$nl_ring
    ea_ring p {*}$nr_ring
    foreach ring [list $pl_ring $pr_ring] {
        ea_ring n {*}$ring
        lassign $ring rx1 ry1 rx2 ry2
        ea_rect nwell [expr {$rx1 - 0.9}] [expr {$ry1 - 0.9}] [expr {$rx2 + 0.9}] [expr {$ry2 + 0.9}]
    }

    # Tracks, with the supply of each ring tied where its track crosses it
    set taps {}
    set ties [list vss [lindex $nl_ring 0] vss [lindex $nl_ring 2] \
        vss [lindex $nr_ring 0] vss [lindex $nr_ring 2]]
    lappend taps {*}[ea_band [concat $nl_conn $nr_conn] $nmos_y $spines $ties]
    set tie_points [list [lindex $ties 1] [lindex $ties 3] [lindex $ties 5] [lindex $ties 7]]
    foreach x $tie_points {ea_tie $x [dict get $nmos_y vss]}
    foreach row {upper lower} {
        set ties [list tail [lindex $pl_ring 0] tail [lindex $pl_ring 2]]
        lappend taps {*}[ea_band [dict get $pair_conn $row] [dict get $pair_y $row] $spines $ties]
        foreach x [list [lindex $pl_ring 0] [lindex $pl_ring 2]] {
            ea_tie $x [dict get $pair_y $row tail]
        }
    }
    set ties [list vin [lindex $pr_ring 0] vin [lindex $pr_ring 2]]
    lappend taps {*}[ea_band $pr_conn $pmos_y $spines $ties]
    foreach x [list [lindex $pr_ring 0] [lindex $pr_ring 2]] {
        ea_tie $x [dict get $pmos_y vin]
    }

    # Capacitors
    # Five units each for CM and CF, CR alone at the end of the lower row.
    # Units of one capacitor are joined on their Metal5 bottom plates, and
    # every CM and CF top plate is vcm, joined on TopMetal1.
    set cm 28.26
    set cf 27.06
    set cr 23.0
    set cap_gap 2.6
    set columns [list $cm $cm $cm $cf $cf $cr]
    set lower_units {CM CM CM CF CF CR}
    set upper_units {CM CM CF CF CF {}}
    set y_zone [expr {max([lindex $pl_ring 3], [lindex $pr_ring 3]) + 1.6}]
    set zone_levels {vcm v1 vg ramp vss}
    set zone_y {}
    set k 4
    foreach net $zone_levels {
        dict set zone_y $net [ea_g [expr {$y_zone + $k * 0.8}]]
        incr k -1
    }
    set plate_bottom [expr {[dict get $zone_y vcm] + 2.6}]
    set y_cap_lower [ea_g [expr {$plate_bottom + $cm / 2.0 + 0.6}]]
    set y_cap_upper [ea_g [expr {$y_cap_lower + $cm + $cap_gap}]]
    set column_left [expr {$x0 + 12.0}]
    set column_x {}
    foreach size $columns {
        lappend column_x [ea_g [expr {$column_left + $size / 2.0}]]
        set column_left [expr {$column_left + $size + $cap_gap}]
    }
    set units {}
    foreach row_units [list $lower_units $upper_units] yc [list $y_cap_lower $y_cap_upper] row {0 1} {
        foreach unit $row_units xc $column_x column {0 1 2 3 4 5} {
            if {$unit eq ""} continue
            set size [dict get [list CM $cm CF $cf CR $cr] $unit]
            set cell [ea_cell cap_cmim w $size l $size]
            ea_place $cell C${unit}_${row}${column} $xc $yc
            dict set units $row,$column [list $unit $xc $yc $size]
        }
    }
    dict for {key unit} $units {
        lassign [split $key ,] row column
        lassign $unit name xc yc size
        foreach {other_row other_column} [list $row [expr {$column + 1}] [expr {$row + 1}] $column] {
            if {![dict exists $units $other_row,$other_column]} continue
            lassign [dict get $units $other_row,$other_column] other_name ox oy other_size
            if {$name eq "CR" || $other_name eq "CR"} continue
            if {$other_row == $row} {
                set bx1 [expr {$xc + $size / 2.0 - 1.0}]
                set bx2 [expr {$ox - $other_size / 2.0 + 1.0}]
                set by1 [expr {$yc - 1.5}]
                set by2 [expr {$yc + 1.5}]
            } else {
                set bx1 [expr {$xc - 1.5}]
                set bx2 [expr {$xc + 1.5}]
                set by1 [expr {$yc + $size / 2.0 - 1.0}]
                set by2 [expr {$oy - $other_size / 2.0 + 1.0}]
            }
            ea_rect m6 $bx1 $by1 $bx2 $by2
            if {$name eq $other_name} {ea_rect m5 $bx1 $by1 $bx2 $by2}
        }
    }

    # Plate taps down to the zone below the capacitors
    set plate_taps [list \
        v1 bottom [lindex $column_x 1] $cm \
        vcm top [lindex $column_x 2] $cm \
        vg bottom [lindex $column_x 3] $cf \
        ramp top [expr {[lindex $column_x 5] - 5.0}] $cr \
        vss bottom [expr {[lindex $column_x 5] + 5.0}] $cr]
    foreach {net plate xt size} $plate_taps {
        set yt [dict get $zone_y $net]
        set edge [expr {$y_cap_lower - $size / 2.0}]
        if {$plate eq "bottom"} {
            ea_rect m5 [expr {$xt - 0.6}] [expr {$yt - 0.6}] [expr {$xt + 0.6}] $edge
        } else {
            ea_rect m6 [expr {$xt - 1.0}] [expr {$yt - 0.4}] [expr {$xt + 1.0}] [expr {$edge + 1.0}]
            ea_rect m5 [expr {$xt - 0.6}] [expr {$yt - 0.6}] [expr {$xt + 0.6}] [expr {$yt + 1.6}]
            box values [ea_g [expr {$xt - 0.31}]]um [ea_g [expr {$yt + 0.69}]]um \
                [ea_g [expr {$xt + 0.31}]]um [ea_g [expr {$yt + 1.31}]]um
            sg13g2::via5_draw
        }
        ea_stack3 $xt $yt
        set xs [dict get $spines $net]
        ea_rect m3 [expr {min($xt, $xs) - 0.25}] [expr {$yt - 0.15}] \
            [expr {max($xt, $xs) + 0.25}] [expr {$yt + 0.15}]
        ea_via2 $xs $yt
        lappend taps $net $yt
    }

    # Pins and spines
    dict for {net rect} $pins {
        lassign $rect px1 py1 px2 py2
        ea_rect m3 $px1 $py1 $px2 $py2
        set xs [dict get $spines $net]
        if {[dict get $spine_width $net] > 0.5} {
            foreach dx {-0.25 0.25} {
                foreach dy {0.5 1.0 1.5} {ea_via2 [expr {$xs + $dx}] [expr {$py1 + $dy}]}
            }
        } else {
            ea_via2 $xs [expr {$py1 + 1.0}]
        }
        lappend taps $net [expr {$py1 + 0.5}] $net [expr {$py1 + 1.5}]
    }
    dict for {net xs} $spines {
        set ys {}
        foreach {name y} $taps {
            if {$name eq $net} {lappend ys $y}
        }
        if {[llength $ys] < 2} {
            error "spine $net has [llength $ys] taps"
        }
        set ys [lsort -real $ys]
        set half [expr {[dict get $spine_width $net] / 2.0}]
        ea_rect m2 [expr {$xs - $half}] [expr {[lindex $ys 0] - 0.25}] \
            [expr {$xs + $half}] [expr {[lindex $ys end] + 0.25}]
    }

    # Outline
    set right [expr {max([lindex $nr_ring 2], [lindex $pr_ring 2], $column_left - $cap_gap) + 1.0}]
    set top [expr {$y_cap_upper + $cm / 2.0 + 1.0}]
    units {*}$saved_units
    return [list outline [list $x0 $y0 [ea_g $right] [ea_g $top]] pins $pins]
}

# ---------------------------------------------------------------------------
# Core: the three parts, the channel between them and the ports

# Metal3 to Metal5 pad with both cuts, centred on x, y
proc core_stack {x y} {
    foreach layer {m3 m4 m5} { core_rect $layer [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] }
    foreach layer {via3 via4} { core_rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] }
}

# Metal3 to Metal4 pad, or Metal4 to Metal5 pad
proc core_via {via low high x y} {
    foreach layer [list $low $high] { core_rect $layer [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] }
    core_rect $via [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc core_centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

# Channel: one Metal4 track per net. Pins of the pass device below rise on Metal3;
# pins of the amplifier and bias above come down on Metal5, so no two nets share
# a layer anywhere in the channel except on their own tracks.
proc core_channel {bottom top tracks below above} {
    set y [expr {$bottom + 2.0}]
    foreach {net width} $tracks {
        set y [expr {$y + $width / 2.0}]
        set xs {}
        foreach {name rect} $below {
            if {$name ne $net} continue
            set x [core_centre $rect]
            lassign $rect x1 y1 x2 y2
            core_rect m3 $x1 $y2 $x2 [expr {$y + 0.5}]
            core_via via3 m3 m4 $x $y
            lappend xs $x
        }
        foreach {name rect} $above {
            if {$name ne $net} continue
            set x [core_centre $rect]
            lassign $rect x1 y1 x2 y2
            core_rect m3 $x1 [expr {$top - 1.5}] $x2 $top
            core_stack $x [expr {$top - 1.0}]
            core_rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$top - 1.0}]
            core_via via4 m4 m5 $x $y
            lappend xs $x
        }
        if {[llength $xs] < 2} { error "core_channel: net $net has [llength $xs] pins" }
        set xs [lsort -real $xs]
        core_rect m4 [expr {[lindex $xs 0] - 0.5}] [expr {$y - $width / 2.0}] \
            [expr {[lindex $xs end] + 0.5}] [expr {$y + $width / 2.0}]
        set y [expr {$y + $width / 2.0 + 1.0}]
    }
    if {$y > $top - 2.5} { error "core_channel: tracks reach [format %.2f $y], above the pins at $top" }
}

proc core_label {name rect} {
    lassign $rect x1 y1 x2 y2
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c m3
    select area label
    port make
    select clear
}

proc core_draw {} {
    # floor plan: pass device at the bottom, channel, bias and amplifier side by side above
    set channel 34.0
    set pass [pass_draw 90.0 0.0]
    set passTop [lindex [dict get $pass outline] 3]
    set upper [expr {$passTop + $channel}]
    set bias [bias_draw 0.0 $upper]
    set amp [ea_draw 95.0 $upper]

    set below [dict get $pass pins]
    set above [concat [dict get $bias pins] [dict get $amp pins]]

    # the amplifier's vcm is the core's vout
    set above [string map {vcm vout} $above]

    # track order from the pass device up; widths in um
    set tracks {vin 2.0 vout 2.0 vg 1.0 q5 0.8 ms 0.8 sd 0.8 bc 0.8 mbs 0.8 ks 0.8 vss 2.0 pbias 0.8 enb_hv 0.8 rdy 0.8}
    core_channel $passTop $upper $tracks $below $above

    # ports, on the pins of the parts
    set ports [dict create \
        vin [dict get $pass pins vin] \
        vout [dict get $pass pins vout] \
        vss [dict get $bias pins vss] \
        vref [dict get $amp pins inp] \
        fb [dict get $amp pins inn] \
        vdd_lo [dict get $bias pins vdd_lo] \
        en [dict get $bias pins en] \
        en_hv [dict get $bias pins en_hv] \
        enb_hv [dict get $bias pins enb_hv] \
        rdy [dict get $bias pins rdy] \
        icmp [dict get $bias pins icmp]]
    dict for {name rect} $ports { core_label $name $rect }
}

drc off
cellname rename (UNNAMED) patro_core
load patro_core
core_draw
select top cell
puts "patro_core: [box size]"
writeall force
gds write patro_core.gds
quit -noprompt
