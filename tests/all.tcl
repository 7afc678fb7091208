# ============================================================================
# all.tcl  runs every tcltest file of the project
# ============================================================================

package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
runAllTests
