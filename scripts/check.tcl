# ============================================================================
# check.tcl  project tests, then sign-off of every configuration
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set passed 0
set failed 0
set misses {}

# ----------------------------------------------------------------------------
# Tcl tests
# ----------------------------------------------------------------------------

puts "== tcltest"
if {[catch {exec tclsh tests/all.tcl 2>@1} output]} {
    puts $output
    puts "tcltest did not finish"
    incr failed
    lappend misses "tcltest did not finish"
} else {
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        puts "tcltest printed no totals"
        incr failed
        lappend misses "tcltest printed no totals"
    } else {
        incr passed $ok
        incr failed $bad
        foreach line [split $output \n] {
            if {[regexp {^==== (\S+) .*FAILED} $line -> test]} {
                lappend misses "tcltest $test"
            }
        }
        if {$total == 0 || $skipped > 0} {
            puts "tcltest ran $total tests and skipped $skipped"
            incr failed
            lappend misses "tcltest ran $total tests and skipped $skipped"
        }
    }
}

# ----------------------------------------------------------------------------
# Drawn blocks
# ----------------------------------------------------------------------------

puts "== make layout"
if {[catch {exec make layout 2>@1} output]} {
    puts $output
    puts "make layout failed"
    incr failed
    lappend misses "make layout"
} else {
    puts $output
    incr passed
}

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

set configurations [lsort [glob -nocomplain signoff/*.toml]]
set configurations [lsearch -all -inline -not -glob $configurations *.limits.toml]
if {[llength $configurations] == 0} {
    puts "no configuration in signoff/"
    incr failed
}
file mkdir build/check
foreach configuration $configurations {
    set name [file rootname [file tail $configuration]]
    set log [file join build check $name.log]
    puts "== signoff run $configuration"
    set start [clock seconds]
    set status [catch {exec signoff run $configuration >& $log} message]
    set seconds($name) [expr {[clock seconds] - $start}]
    set channel [open $log r]
    set text [string trimright [read $channel]]
    close $channel
    puts $text
    set verdict [lindex [split $text \n] end]
    # The verdict line goes on after the word, as in "SIGNOFF PASS cmfb: ..."
    if {$status == 0 && [regexp {^SIGNOFF (PASS|OPEN)( |$)} $verdict]} {
        incr passed
    } else {
        puts "signoff run $configuration ended with: $verdict"
        incr failed
        lappend misses "signoff run $configuration: $verdict"
        foreach line [split $text \n] {
            if {[regexp {^\s+(fail|error) } $line] && ![string match {*\[open:*} $line]} {
                lappend misses "  [string trim $line]"
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Open items
# ----------------------------------------------------------------------------

puts "== signoff/pending"
if {[file exists signoff/pending]} {
    set channel [open signoff/pending r]
    puts [string trimright [read $channel]]
    close $channel
} else {
    puts "signoff/pending is missing"
    incr failed
    lappend misses "signoff/pending is missing"
}

# Wall time of each configuration, and the CPU time of every finished child
# process (fields 16 and 17 of /proc/self/stat, in clock ticks)
puts "== time"
foreach name [lsort [array names seconds]] {
    puts [format "%-24s %6d s wall" $name $seconds($name)]
}
if {![catch {
    set channel [open /proc/self/stat r]
    set fields [split [lindex [split [read $channel] )] 1]]
    close $channel
    set ticks [exec getconf CLK_TCK]
    set cpu [expr {([lindex $fields 14] + [lindex $fields 15]) / double($ticks)}]
}]} {
    puts [format "CPU time of the run: %.1f minutes" [expr {$cpu / 60.0}]]
} else {
    puts "CPU time of the run: not read"
}

# The failed items again, so that the end of the log names them.
if {[llength $misses] > 0} {
    puts "== failed"
    foreach miss $misses {
        puts $miss
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
