#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# flow.tcl  ORFS run of kaiden_ctrl into build/flow
# ----------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set targets [expr {[llength $argv] ? $argv : {finish}}]

foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
    puts stderr "flow: $name is not set to a folder"
    exit 1
  }
}

# Every run starts from an empty folder, so no stage is taken over from
# an earlier configuration.
file delete -force $work
file mkdir $work
cd $work

# ORFS writes results, logs, reports and objects under WORK_HOME.
set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
  DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2 {*}$targets]
set started [clock seconds]
if {[catch {exec {*}$command >@ stdout 2>@ stderr} message]} {
  puts stderr "flow: $message"
  exit 1
}
puts "flow: done in [expr {[clock seconds] - $started}] s"
