# ============================================================================
# kit_rules.test  kit-rule margins on layouts with known answers
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set folder [file join $root build tests kit_rules]
file delete -force $folder
exec $python [file join $root tests cases kit_rules_cases.py] $folder

proc rules {args} {
    global python root
    return [exec $python [file join $root scripts kit_rules.py] {*}$args 2>@1]
}

# Figure printed for one block and rule
proc figure {output block rule} {
    foreach line [split $output \n] {
        if {[string match "$block *" $line] && [string first " $rule " $line] >= 0} {
            if {[regexp {(farthest N\+|least space|no space under) ([0-9.]+) um} $line -> kind value]} {
                return $value
            }
            return none
        }
    }
    return missing
}

# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

test latchup-right {farthest N+ is the 14 um one on the right} -body {
    figure [rules $folder/latchup_right.gds] latchup_right LU.b
} -result 14.00

test latchup-left {farthest N+ is the 14 um one on the left} -body {
    figure [rules $folder/latchup_left.gds] latchup_left LU.b
} -result 14.00

test latchup-margin {margin is the limit less the distance} -body {
    regexp {margin \+([0-9.]+)} [lindex [split [rules $folder/latchup_right.gds] \n] 0] -> margin
    set margin
} -result 6.000

# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

test metal1-wide {space beside the wide bar, not its own width or the narrow pair} -body {
    figure [rules $folder/metal1.gds] metal1 "wide 0.3"
} -result 1.500

test metal2-run {a stub over a short run is left out} -body {
    figure [rules $folder/metal2.gds] metal2 "wide 0.39"
} -result 1.000

test metal2-not-wide {no Metal2 past 10 um} -body {
    figure [rules $folder/metal2.gds] metal2 "wide 10"
} -result none

test metal3-short-run {the 0.39 um rule takes the 5 um run} -body {
    figure [rules $folder/metal3.gds] metal3 "Metal3 wide 0.39"
} -result 0.650

test metal3-long-run {the 10 um rule takes only the 20 um run} -body {
    figure [rules $folder/metal3.gds] metal3 "Metal3 wide 10"
} -result 0.700

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

test missing-layout {a missing layout fails} -body {
    list [catch {rules $folder/nothing.gds} message] [string match "*no layout*" $message]
} -result {1 1}

test garbled-layout {a file that is no layout fails} -setup {
    set channel [open $folder/garbled.gds w]
    puts $channel "not a stream file"
    close $channel
} -body {
    list [catch {rules $folder/garbled.gds} message] [string match "*not a layout*" $message]
} -result {1 1}

test no-argument {no layout named fails} -body {
    catch {rules}
} -result 1

cleanupTests
