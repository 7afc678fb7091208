# ============================================================================
# model.tcl  model fit, stage comparison and SNDR hook
# ============================================================================

source [file join [file dirname [info script]] clockgen.tcl]
source [file join [file dirname [info script]] modelfit.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # block run: warm-up at zero, then (input mV, DAC level) pairs; two
    # conversions hold PH2 for 30 ns, where the OTA input gives the DC gain
    variable block_warmup 3
    variable block_steps {
        { 300  3}
        {-100 -1}
        {-300 -3}
        { 100  2}
        { 300  3}
        { -30 -1}
    }
    variable block_holds {3 30.3 5 30.3}

    # stage run: the judged full-scale step, conversion 2
    variable stage_warmup 2
    variable stage_levels {-300 300}

    # reads after the PH2 rise (ns)
    variable fast_reads {0.5 1.0 1.5 2.0 2.5 3.0 3.5 4.0 5.0 6.0 7.0 8.0 9.0 10.0 11.0 12.0 12.7}
    variable held_reads {14.0 16.0 18.0 20.0 22.0 24.0 27.0 30.0}
    variable read_ns 12.7

    # Flash sampling instant after the MDAC's (ns), the aperture bench's
    # figures with the schematic MDAC and flash and 240 fF units (single
    # signoff sim runs); the fit runs no ramp. The bench prints the worst
    # distance over the rows without its sign, so it is taken as a lag of
    # the flash.
    variable skew_ns {tt 0.213 ss_cold 0.243 ss_hot 0.172 ff_cold 0.229}

    # Input-referred noise (uV rms), the noise bench's estimate from .noise
    # with the extracted core and 240 fF units (single signoff sim runs). The
    # model's amplifier share is what remains beside its own kT/C estimate,
    # since the fit runs no .noise, so a change of the amplifier must be
    # carried here by hand.
    variable noise_uv {tt 151.25 ss_cold 139.32 ss_hot 167.03 ff_cold 135.03}

    # Cu, and beta from Cu and about 0.22 pF on each top plate (the OTA's
    # input gates, the wiring estimate and the top-plate switches), design
    # values
    variable unit_cap 240e-15
    variable beta 0.2

    # thresholds: preamplifier output at the strobe, interpolated between
    # two levels this far either side of each ideal threshold
    variable threshold_bracket_mv 8.0
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

proc model::environment {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set; run the bench through signoff"
        }
    }
    return $::env(SIGNOFF_DIR)
}

proc model::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Decision lines for one DAC level: UP4..UP6 count up, DN3..DN1 count down.
proc model::decisions {level} {
    set bits [dict create UP4 0 UP5 0 UP6 0 DN1 0 DN2 0 DN3 0]
    for {set unit 1} {$unit <= abs($level)} {incr unit} {
        if {$level > 0} {
            dict set bits UP[expr {3 + $unit}] 1
        } else {
            dict set bits DN[expr {4 - $unit}] 1
        }
    }
    return $bits
}

# The decisions change 2 ns into PH1, where P2 gates them off, and hold through
# PH2 as the flash's output latches would.
proc model::decision_sources {starts levels} {
    set lines [list "* frozen decisions, 500 ohm source"]
    foreach name {UP4 UP5 UP6 DN1 DN2 DN3} {
        set points [list "0 0"]
        set previous 0
        foreach start $starts level $levels {
            set bit [dict get [decisions $level] $name]
            if {$bit != $previous} {
                set at [expr {$start + 2.0}]
                lappend points [format "%.4fn %s" $at [expr {$previous ? "{vdd}" : "0"}]]
                lappend points [format "%.4fn %s" [expr {$at + 0.1}] [expr {$bit ? "{vdd}" : "0"}]]
                set previous $bit
            }
        }
        lappend lines "V$name ${name}_SRC 0 PWL([join $points {  }])"
        lappend lines "R$name ${name}_SRC $name 500"
    }
    return [join $lines \n]
}

# Period starts of the conversions from the generated source file.
proc model::conversion_times {path} {
    set text [measure::read_text $path]
    set starts {}
    set rises {}
    foreach {- kind index value} [regexp -all -inline -line {^\.csparam clock_(start|rise)_(\d+) = (\S+)} $text] {
        set ns [expr {$value * 1e9}]
        if {$kind eq "start"} { lappend starts $ns } else { lappend rises $ns }
    }
    return [list $starts $rises]
}

proc model::common_deck {title folder} {
    variable root
    return [join [list \
        $title \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include $root/ip/amp.spice" \
        ".include $root/benches/parts/refs.sp" \
        ".include $root/benches/parts/load.sp" \
        ".include $root/benches/parts/start.sp" \
        "" \
        "XSUPPLY      VDD  0 bench_supply" \
        "XREFS        VREFP VREFN VCM IBIAS VDD 0 bench_refs" \
        "XSUPPLY_NEXT VDD_NEXT 0 bench_supply" \
        "XCLK_NEXT    PH1 PH1E PH2 NP1 NP1B NP1E NP1EB NP2 NP2B NLAT NFRZ NFRZB VDD_NEXT 0 clocks" \
        "XLOAD        OUTP OUTN VCM NP2 NP2B VDD_NEXT 0 nextload" \
        ".options rshunt=1e12 trtol=20" \
        ".save v(OUTP) v(OUTN) v(XSTAGE.TOPP) v(XSTAGE.TOPN) v(TEMPERATURE_PROBE)" \
        ""] \n]
}

# Reads of one conversion, echoed as "tag conversion t_ns vdiff vcm vx". A
# failed measure keeps its old value, so each read starts at 1 kV, which the
# log reader refuses.
proc model::read_lines {tag conversion rise_ns times} {
    set lines {}
    foreach t $times {
        set at [format %.4fe-9 [expr {$rise_ns + $t}]]
        lappend lines "let read_d = 1e3" "let read_c = 1e3" "let read_x = 1e3"
        lappend lines "meas tran read_d find vdiff at=$at"
        lappend lines "meas tran read_c find vcm at=$at"
        lappend lines "meas tran read_x find vx at=$at"
        lappend lines "echo \"$tag $conversion $t \$&read_d \$&read_c \$&read_x\""
    }
    return $lines
}

# The start state holds its nodes through the initial operating point. With
# uic the kit's cap_cmim, whose plate sits behind 55 mohm to an internal node
# at 0 V, pulls every plate node off its .ic value at t = 0.
proc model::control {stop_ns reads} {
    set lines [list .control]
    if {$::env(SIGNOFF_TEMP) > 25} {
        lappend lines "alterparam start_hot = 1" "reset"
    }
    lappend lines [format "tran 100p %.4fn 0 400p" $stop_ns]
    lappend lines "let vdiff = v(outp) - v(outn)"
    lappend lines "let vcm = (v(outp) + v(outn)) / 2"
    lappend lines "let vx = v(xstage.topp) - v(xstage.topn)"
    lappend lines {*}$reads
    lappend lines "echo model_run_done" ".endc" ".end"
    return [join $lines \n]
}

proc model::write_block_deck {folder} {
    variable root
    variable block_warmup
    variable block_steps
    variable block_holds
    variable fast_reads
    variable held_reads

    set levels [lmap step $block_steps {lindex $step 0}]
    set dacs [lmap step $block_steps {lindex $step 1}]
    set sources [file join $folder block_sources.sp]
    clockgen::generate [dict create -output $sources -warmup $block_warmup -warmup_mv 0 \
        -levels $levels -hold $block_holds -ramp_ns 0 -p1_at_zero 0] "model.tcl block run"
    lassign [conversion_times $sources] starts rises

    # warm-up periods drive no decision
    set all_starts {}
    set all_dacs {}
    for {set period 0} {$period < $block_warmup} {incr period} {
        lappend all_starts [expr {$period * 25.0}]
        lappend all_dacs 0
    }
    lappend all_starts {*}$starts
    lappend all_dacs {*}$dacs
    write_file [file join $folder block_decisions.sp] [decision_sources $all_starts $all_dacs]\n

    set reads {}
    set conversion 0
    foreach rise $rises {
        incr conversion
        set times $fast_reads
        if {[dict exists $block_holds $conversion]} {
            lappend times {*}$held_reads
        }
        lappend reads {*}[read_lines block_read $conversion $rise $times]
    }
    # warm-up reads show the common mode settling
    for {set period 0} {$period < $block_warmup} {incr period} {
        lappend reads {*}[read_lines warm_read [expr {$period - $block_warmup}] [expr {$period * 25.0 + 11.0}] {12.7}]
    }
    set stop [expr {[lindex $rises end] + 13.3}]
    if {[dict exists $block_holds $conversion]} {
        set stop [expr {[lindex $rises end] + [dict get $block_holds $conversion] + 0.3}]
    }

    set deck [common_deck "model block run: amplifier and MDAC steps for the fit" $folder]
    append deck [join [list \
        ".include $root/benches/parts/model_block.sp" \
        ".include $sources" \
        ".include [file join $folder block_decisions.sp]" \
        "XSTAGE INP INN VREFP VREFN VCM IBIAS PH1 PH1E PH2 OUTP OUTN UP4 UP5 UP6 DN1 DN2 DN3 VDD 0 model_block" \
        "" [floating_plates] "" ""] \n]
    append deck [control $stop $reads]\n
    set path [file join $folder block.sp]
    write_file $path $deck
    return $path
}

# Plates that only switches reach float at the period start, where the
# operating point would put them at 0 V. The MDAC's bottom plates then rise
# by 0.6 V as PH1 opens, and their charge through the top plates into VCMI
# upsets the bias for several periods. Each gets its level after a PH2 with
# zero residue instead: MDAC and next-stage units at VCM, the next stage's
# top plates and comparator networks at VCM.
proc model::floating_plates {} {
    set lines [list "* floating plates at their levels after a zero residue"]
    foreach side {P N} {
        for {set unit 0} {$unit <= 3} {incr unit} {
            lappend lines ".ic v(XSTAGE.XMDAC.B$side$unit)=0.6"
        }
    }
    foreach side {XLP XLN} {
        foreach node {BU1 BU2 BU3 BU4 TOP} {
            lappend lines ".ic v(XLOAD.$side.$node)=0.6"
        }
        for {set k 1} {$k <= 6} {incr k} {
            lappend lines ".ic v(XLOAD.$side.XK$k.CI)=0.6 v(XLOAD.$side.XK$k.TOP)=0.6"
        }
    }
    return [join $lines \n]
}

# The flash's networks after PH2: input units at VCM, reference units at
# their references, top plates at VRST.
proc model::flash_plates {} {
    variable root
    set text [measure::read_text [file join $root benches parts start.sp]]
    if {![regexp -line {^\.ic v\(XSTAGE\.VRST\)\s*=\s*(\S.*)$} $text -> vrst]} {
        error "start.sp sets no VRST"
    }
    set wiring {
        1 {VREFN VREFN VREFN VREFP VREFP VCM}
        2 {VREFN VREFN VCM   VREFP VCM   VCM}
        3 {VREFN VCM   VCM   VCM   VCM   VCM}
        4 {VREFP VCM   VCM   VCM   VCM   VCM}
        5 {VREFP VREFP VCM   VREFN VCM   VCM}
        6 {VREFP VREFP VREFP VREFN VREFN VCM}
    }
    set level {VREFP 0.75 VREFN 0.45 VCM 0.6}
    set lines [list "* flash networks after PH2"]
    dict for {k references} $wiring {
        set comparator XSTAGE.XFLASH.XC$k
        lappend lines ".ic v($comparator.BIP)=0.6 v($comparator.BIN)=0.6"
        lappend lines ".ic v($comparator.TP)=$vrst v($comparator.TN)=$vrst"
        foreach node {B1P B2P B3P B1N B2N B3N} reference $references {
            lappend lines ".ic v($comparator.$node)=[dict get $level $reference]"
        }
    }
    return [join $lines \n]
}

# The operating point of the whole stage converges only with every latch of
# the flash held in its decision for a zero input (comparators 1 to 3 above,
# 4 to 6 below) and the code at 3.
proc model::decided_flash {} {
    set lines [list "* flash decided at zero input"]
    for {set k 1} {$k <= 6} {incr k} {
        set up [expr {$k <= 3 ? "{vdd}" : "0"}]
        set down [expr {$k <= 3 ? "0" : "{vdd}"}]
        set up_node [expr {$k <= 3 ? "XSTAGE.XFLASH.UP$k" : "XSTAGE.UP$k"}]
        set down_node [expr {$k <= 3 ? "XSTAGE.DN$k" : "XSTAGE.XFLASH.DN$k"}]
        set comparator XSTAGE.XFLASH.XC$k
        lappend lines ".ic v($comparator.QP)=$up v($comparator.QN)=$down v($comparator.QUPB)=$down v($comparator.QDNB)=$up"
        lappend lines ".ic v($comparator.LUP)=$down v($comparator.LDN)=$up v($up_node)=$up v($down_node)=$down"
    }
    lappend lines ".ic v(D2)=0 v(D1)={vdd} v(D0)={vdd}"
    return [join $lines \n]
}

proc model::write_stage_deck {folder} {
    variable root
    variable stage_warmup
    variable stage_levels
    variable fast_reads

    set sources [file join $folder stage_sources.sp]
    clockgen::generate [dict create -output $sources -warmup $stage_warmup -warmup_mv 0 \
        -levels $stage_levels -hold {} -ramp_ns 0 -p1_at_zero 0] "model.tcl stage run"
    lassign [conversion_times $sources] starts rises

    set reads {}
    set conversion 0
    foreach rise $rises {
        incr conversion
        lappend reads {*}[read_lines stage_read $conversion $rise $fast_reads]
    }
    for {set period 0} {$period < $stage_warmup} {incr period} {
        lappend reads {*}[read_lines warm_read [expr {$period - $stage_warmup}] [expr {$period * 25.0 + 11.0}] {12.7}]
    }
    set stop [expr {[lindex $rises end] + 13.3}]

    set deck [common_deck "model stage run: whole stage on the full-scale step" $folder]
    append deck [join [list \
        ".include $root/ip/flash.spice" \
        ".include $root/ip/stage.spice" \
        ".include $sources" \
        "XSTAGE INP INN VREFP VREFN VCM IBIAS PH1 PH1E PH2 OUTP OUTN D2 D1 D0 VDD 0 stage" \
        "CD2 D2 0 5f" "CD1 D1 0 5f" "CD0 D0 0 5f" \
        "" [decided_flash] "" [floating_plates] "" [flash_plates] "" ""] \n]
    append deck [control $stop $reads]\n
    set path [file join $folder stage.sp]
    write_file $path $deck
    return $path
}

# The fixture of the thresholds bench (flash comparators with their own
# inputs, reset level from the bias branch) with a shorter search and no
# mismatch, since the fit wants the systematic thresholds.
proc model::write_threshold_deck {folder} {
    variable root
    variable threshold_bracket_mv
    set text [measure::read_text [file join $root benches thresholds.sp]]
    set cut [string first "\n.control" $text]
    if {$cut < 0} {
        error "benches/thresholds.sp has no control section"
    }
    set fixture [string map [list {$ROOT} $root] [string range $text [string first \n $text] $cut]]

    set lines [list "model thresholds run: flash thresholds without mismatch" \
        ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" $fixture]
    set saves {}
    for {set k 1} {$k <= 6} {incr k} {
        lappend saves "v(UP$k) v(DN$k) v(xc$k.ap) v(xc$k.an)"
    }
    lappend lines ".control" "save v(VDD) v(LAT) [join $saves { }]"

    # A failed measure keeps its old value, so each read starts at 99 V.
    foreach side {-1 1} {
        set levels [lmap ideal {-0.1875 -0.1125 -0.0375 0.0375 0.1125 0.1875} {
            expr {$ideal + $side * $threshold_bracket_mv / 1000.0}
        }]
        foreach level $levels k {1 2 3 4 5 6} {
            lappend lines [format "alter vip%d dc = %.6f" $k [expr {0.6 + $level / 2.0}]]
            lappend lines [format "alter vin%d dc = %.6f" $k [expr {0.6 - $level / 2.0}]]
        }
        lappend lines "tran 100p 14n 0 400p" "let strobe = -1" {let half = v(VDD)[0] / 2} \
            {meas tran strobe when v(LAT)=$&half rise=1} {let last = length(time) - 1}
        foreach level $levels k {1 2 3 4 5 6} {
            lappend lines "let pre_p = 99" "let pre_n = 99" \
                "meas tran pre_p find v(xc$k.ap) at=\$&strobe" \
                "meas tran pre_n find v(xc$k.an) at=\$&strobe" \
                "let decided = v(UP$k)\[last\] - v(DN$k)\[last\]" \
                [format {echo thr_read %d %.6f $&pre_p $&pre_n $&decided} $k $level]
        }
        lappend lines "destroy all"
    }
    lappend lines "echo model_run_done" ".endc" ".end"
    set path [file join $folder thresholds.sp]
    write_file $path [join $lines \n]
    return $path
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# The kit's start-up file, with one thread a run.
proc model::write_spiceinit {folder} {
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    file copy -force $spiceinit [file join $folder .spiceinit]
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
}

# Starts every deck at once (three at most are given), waits for all, and
# returns the CPU seconds of each. A run that exits with an error stops the
# bench after the others have ended.
proc model::run_decks {folder decks} {
    set here [pwd]
    cd $folder
    set ::env(PDK) ihp-sg13g2
    set channels {}
    foreach deck $decks {
        set name [file rootname [file tail $deck]]
        set script "ngspice -b $name.sp > $name.log 2>&1; status=\$?; times > $name.cpu; exit \$status"
        lappend channels $name [open |[list sh -c $script] r]
    }
    set failures {}
    set seconds [dict create]
    foreach {name channel} $channels {
        if {[catch {close $channel} message]} {
            lappend failures "$name: $message"
            continue
        }
        dict set seconds $name [child_seconds [file join $folder $name.cpu]]
    }
    cd $here
    if {[llength $failures]} {
        error "ngspice failed: [join $failures {; }]"
    }
    return $seconds
}

# The second line of the shell's times output holds the children's user and
# system time, as 1m2.345s.
proc model::child_seconds {path} {
    set lines [split [string trim [measure::read_text $path]] \n]
    set total 0.0
    foreach word [regexp -all -inline {\S+} [lindex $lines 1]] {
        if {![regexp {^(\d+)m([\d.]+)s$} $word -> minutes seconds]} {
            error "no CPU time in $path: [lindex $lines 1]"
        }
        set total [expr {$total + 60.0 * $minutes + $seconds}]
    }
    return $total
}

# ----------------------------------------------------------------------------
# Fit and comparison
# ----------------------------------------------------------------------------

proc model::fit {folder} {
    variable block_steps
    variable block_holds
    variable read_ns
    variable skew_ns
    variable beta
    variable unit_cap
    variable noise_uv

    set text [measure::read_text [file join $folder block.log]]
    set reads [modelfit::conversions $text block_read]
    set warm [modelfit::conversions $text warm_read]
    set previous [modelfit::read_at [dict get $warm [lindex [lsort -integer [dict keys $warm]] end]] $read_ns]
    set steps [lmap step $block_steps {list [expr {[lindex $step 0] / 1000.0}] [lindex $step 1]}]

    # DC gain: OTA input against the output at the end of each held step
    set rows {}
    set values {}
    dict for {conversion hold} $block_holds {
        set last [lindex [dict get $reads $conversion] end]
        lappend rows [list [lindex $last 1] 1.0]
        lappend values [lindex $last 3]
    }
    set slope [lindex [modelfit::least_squares $rows $values] 0]
    if {$slope >= 0} {
        error "the OTA input does not fall as the output rises ($slope V/V), no DC gain"
    }
    set dc_gain [expr {-1.0 / $slope}]

    # read straight from the waveforms: the fastest output slope of any step
    # and the longest settling time constant from 4 ns to the read
    set slew_read 0.0
    dict for {conversion points} $reads {
        set slew_read [expr {max($slew_read, [modelfit::slew_rate [lmap point $points {lrange $point 0 1}]])}]
    }
    set tail_ns 0.0
    dict for {conversion points} $reads {
        set points [lmap point $points {
            if {[lindex $point 0] < 4.0 || [lindex $point 0] > $read_ns} continue
            lrange $point 0 1
        }]
        set tail_ns [expr {max($tail_ns, [lindex [modelfit::exponential_tail $points] 2])}]
    }

    set start [dict create tau 1.2e-9 pole2 600e6 slew 5e8 doublet_share 0.0 doublet_tau 5e-9 \
        start_share 0.1 feed_share -0.3 start_delay 0.0 time_step 10e-12]
    lassign [modelfit::fit_block $steps $reads $previous $start $read_ns] dynamics static rms cases
    lassign $static slope_in slope_dac constant cubic

    set worst 0.0
    foreach case $cases conversion [lsort -integer [dict keys $reads]] {
        lassign $case before target
        set model [lindex [modelfit::amplify $dynamics $before $target [list $read_ns]] 0]
        set error [expr {abs($model - [modelfit::read_at [dict get $reads $conversion] $read_ns])}]
        set worst [expr {max($worst, $error)}]
    }

    set thresholds [modelfit::thresholds [measure::read_text [file join $folder thresholds.log]]]

    # common mode at each read against the read before
    set drift 0.0
    set before {}
    foreach conversion [lsort -integer [dict keys $reads]] {
        set cm [modelfit::read_at [dict get $reads $conversion] $read_ns 2]
        if {$before ne {}} {
            set drift [expr {max($drift, abs($cm - $before))}]
        }
        set before $cm
    }

    set temperature [expr {$::env(SIGNOFF_TEMP) + 273.15}]
    set sampled [expr {sqrt(2.0 * 1.380649e-23 * $temperature * $unit_cap / $beta) / (4.0 * $unit_cap)}]
    set total [expr {[dict get $noise_uv $::env(SIGNOFF_CORNER)] * 1e-6}]
    if {$total <= $sampled} {
        error "the noise figure lies below the kT/C estimate"
    }
    set amplifier_noise [expr {sqrt($total ** 2 - $sampled ** 2)}]

    set loop [expr {1.0 + 1.0 / ($dc_gain * $beta)}]
    set parameters [dict merge $dynamics [dict create \
        vref 0.3 unit_cap $unit_cap temperature $temperature \
        input_gain [expr {$slope_in * $loop}] dac_gain [expr {-$slope_dac / 0.3 * $loop}] \
        offset [expr {$constant * $loop}] output_cubic $cubic dc_gain $dc_gain beta $beta \
        read_time [expr {$read_ns * 1e-9}] \
        skew [expr {[dict get $skew_ns $::env(SIGNOFF_CORNER)] * 1e-9}] \
        amplifier_noise $amplifier_noise]]
    foreach value $thresholds k {1 2 3 4 5 6} {
        dict set parameters threshold_$k $value
    }
    return [list $parameters $rms $worst $drift $slew_read $tail_ns]
}

# Whole-stage residue of the full-scale step and the output common mode at
# its read and at the read before.
proc model::stage_step {folder} {
    variable read_ns
    set reads [modelfit::conversions [measure::read_text [file join $folder stage.log]] stage_read]
    set conversions [lsort -integer [dict keys $reads]]
    set last [dict get $reads [lindex $conversions end]]
    set before [dict get $reads [lindex $conversions end-1]]
    set residue [modelfit::read_at $last $read_ns]
    set cm [modelfit::read_at $last $read_ns 2]
    set cm_before [modelfit::read_at $before $read_ns 2]
    return [list $residue $cm $cm_before]
}

proc model::simulate_model {folder parameters_file} {
    variable root
    variable stage_warmup
    set binary [file join $folder agreement.vvp]
    exec iverilog -g2012 -o $binary [file join $root model stage_model.sv] [file join $root model agreement_tb.sv]
    set output [exec vvp -n $binary +model_params=$parameters_file +warmup=$stage_warmup]
    set rows [measure::records $output model_row {conversion level code residue}]
    if {[llength $rows] != 2} {
        error "expected two model_row lines from the model, found [llength $rows]"
    }
    return [lindex $rows end 3]
}

proc model::main {} {
    variable root
    set folder [environment]
    write_spiceinit $folder

    set decks [list [write_block_deck $folder] [write_stage_deck $folder] [write_threshold_deck $folder]]
    set seconds [run_decks $folder $decks]

    set started [clock milliseconds]
    lassign [fit $folder] parameters rms worst block_drift slew_read tail_ns
    set parameters_file [file join $folder model.params]
    modelfit::write_parameters $parameters_file $parameters \
        "stage model parameters at $::env(SIGNOFF_CORNER) ($::env(SIGNOFF_PROCESS), $::env(SIGNOFF_VDD) V, $::env(SIGNOFF_TEMP) C)\nfitted from block runs of the amplifier and MDAC with the extracted core\nbeta is a design value, skew the aperture bench figure, amplifier_noise an\nestimate from the noise bench's .noise figure less the kT/C estimate"
    lassign [stage_step $folder] stage_residue cm cm_before
    set model_residue [simulate_model $folder $parameters_file]
    set fit_seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    dict with parameters {}
    set figures [list \
        residue_delta_mv     [expr {1000.0 * abs($model_residue - $stage_residue)}] \
        stage_residue_mv     [expr {1000.0 * $stage_residue}] \
        model_residue_mv     [expr {1000.0 * $model_residue}] \
        stage_cm_error_mv    [expr {1000.0 * ($cm - 0.6)}] \
        stage_cm_drift_mv    [expr {1000.0 * abs($cm - $cm_before)}] \
        block_cm_drift_mv    [expr {1000.0 * $block_drift}] \
        model_dc_gain_db     [expr {20.0 * log10($dc_gain)}] \
        model_input_gain     $input_gain \
        model_dac_gain       $dac_gain \
        model_offset_mv      [expr {1000.0 * $offset}] \
        model_cubic_per_v2   $output_cubic \
        model_tau_ns         [expr {1e9 * $tau}] \
        model_pole2_mhz      [expr {1e-6 * $pole2}] \
        model_slew_v_per_us  [expr {1e-6 * $slew}] \
        block_slew_v_per_us  [expr {1e-6 * $slew_read}] \
        block_tail_tau_ns    $tail_ns \
        model_doublet_share  $doublet_share \
        model_doublet_tau_ns [expr {1e9 * $doublet_tau}] \
        model_fit_rms_mv     [expr {1000.0 * $rms}] \
        model_fit_read_mv    [expr {1000.0 * $worst}] \
        model_sampled_noise_uv [expr {1e6 * sqrt(2.0 * 1.380649e-23 * $temperature * $unit_cap / $beta) / (4.0 * $unit_cap)}] \
        model_amplifier_noise_uv [expr {1e6 * $amplifier_noise}] \
        model_skew_ns        [expr {1e9 * $skew}]]
    set worst_threshold 0.0
    foreach k {1 2 3 4 5 6} ideal {-0.1875 -0.1125 -0.0375 0.0375 0.1125 0.1875} {
        set worst_threshold [expr {max($worst_threshold, abs([set threshold_$k] - $ideal))}]
    }
    lappend figures model_threshold_error_mv [expr {1000.0 * $worst_threshold}]
    foreach name {block stage thresholds} {
        lappend figures model_cpu_${name}_s [dict get $seconds $name]
    }
    lappend figures model_cpu_fit_s $fit_seconds
    foreach {name value} $figures {
        puts [measure::format_figure $name $value]
    }
    puts "model parameters: $parameters_file"

    # The SNDR run is chained here when its script is present. Its exit
    # status decides, not what it writes to stderr.
    set sndr [file join $root scripts sndr_run.tcl]
    if {[file exists $sndr]} {
        puts [exec -ignorestderr tclsh $sndr $parameters_file]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
