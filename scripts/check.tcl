# ============================================================================
# check.tcl  project tests, then sign-off of every configuration
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set passed 0
set failed 0

# ----------------------------------------------------------------------------
# Tcl tests
# ----------------------------------------------------------------------------

puts "== tcltest"
if {[catch {exec tclsh tests/all.tcl 2>@1} output]} {
    puts $output
    puts "tcltest did not finish"
    incr failed
} else {
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        puts "tcltest printed no totals"
        incr failed
    } else {
        incr passed $ok
        incr failed $bad
        if {$total == 0 || $skipped > 0} {
            puts "tcltest ran $total tests and skipped $skipped"
            incr failed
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
    set status [catch {exec signoff run $configuration >& $log} message]
    set channel [open $log r]
    set text [string trimright [read $channel]]
    close $channel
    puts $text
    set verdict [lindex [split $text \n] end]
    if {$status == 0 && ($verdict eq "SIGNOFF PASS" || [string match "SIGNOFF OPEN*" $verdict])} {
        incr passed
    } else {
        puts "signoff run $configuration ended with: $verdict"
        incr failed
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
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
