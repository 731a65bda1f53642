# ----------------------------------------------------------------------------
# flow.tcl -- sequencer through OpenROAD, slack and violations
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/flow.tcl build|bench
#
# build routes rtl/sequencer.sv through the stock flow in build/flow and runs
# the kit's KLayout DRC on the final GDS. bench times the routed block with
# one Liberty corner loaded at a time and prints setup_slow_ns, hold_slow_ns,
# setup_fast_ns, hold_fast_ns and violations.

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable liberty {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
}

proc flow::slurp {path what} {
    if {![file readable $path]} {
        error "flow: cannot read the $what $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Slack report of flow/timing.tcl
# ----------------------------------------------------------------------------

# Lines between "== NAME" and the next "== " line
proc flow::section {text name} {
    set lines {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        if {[string match "== *" $line]} {
            set inside [expr {$line eq "== $name"}]
            if {$inside} { incr found }
            continue
        }
        if {$inside} { lappend lines $line }
    }
    if {$found != 1} {
        error "flow: the timing report holds $found $name sections, not one"
    }
    return $lines
}

# Worst slack of one check ("setup" or "hold"). Every endpoint line of the
# section is read, and the smallest must equal OpenSTA's own worst slack.
proc flow::worst_slack {text check} {
    switch -- $check {
        setup   { set sense max }
        hold    { set sense min }
        default { error "flow: unknown check '$check'" }
    }
    if {![regexp -line {^== end$} $text]} {
        error "flow: the timing report is cut short"
    }
    set section [section $text $check]

    set worst {}
    set endpoints 0
    set number {-?[0-9]+\.[0-9]+}
    foreach line $section {
        if {![regexp {\((MET|VIOLATED)\)\s*$} $line -> verdict]} continue
        if {![regexp "^\\S.*\\s($number)\\s+($number)\\s+($number)\\s+\\((MET|VIOLATED)\\)\\s*\$" \
                  $line -> required actual slack]} {
            error "flow: unreadable endpoint line in the $check section: '$line'"
        }
        if {($slack < 0) != ($verdict eq "VIOLATED")} {
            error "flow: slack $slack marked $verdict in '$line'"
        }
        incr endpoints
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$endpoints == 0} {
        error "flow: no endpoint in the $check section"
    }

    if {![regexp -line "^worst slack $sense (\\S+)\$" $text -> reported]} {
        error "flow: no 'worst slack $sense' line in the timing report"
    }
    if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $reported]} {
        error "flow: worst slack $sense is '$reported', not a number"
    }
    if {abs($reported - $worst) > 1e-3} {
        error "flow: worst $check slack $worst of the endpoints differs from OpenSTA's $reported"
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

# Detailed router: the last count of its log must match its DRC report.
proc flow::route_violations {log report} {
    set counts [regexp -all -inline -line {Number of violations = ([0-9]+)\.?$} $log]
    if {![llength $counts]} {
        error "flow: the detailed route log holds no violation count"
    }
    if {![regexp -line {Complete detail routing} $log]} {
        error "flow: the detailed route log does not reach the end of routing"
    }
    set count [lindex $counts end]
    set listed [regexp -all -line {^\s*violation type:} $report]
    if {$listed != $count} {
        error "flow: the router counts $count violations and its report lists $listed"
    }
    return $count
}

# KLayout report database: one item for each marker.
proc flow::drc_markers {text} {
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "flow: not a whole KLayout report database"
    }
    if {![regexp {<items>|<items/>} $text]} {
        error "flow: the KLayout report database has no item list"
    }
    return [regexp -all {<item>} $text]
}

# ----------------------------------------------------------------------------
# Build and bench
# ----------------------------------------------------------------------------

proc flow::run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        error "flow: '[lindex $args 0]' failed, see $log"
    }
}

proc flow::paths {} {
    variable root
    set work [file join $root build flow]
    set base [list ihp-sg13g2 sequencer base]
    return [dict create \
        work    $work \
        results [file join $work results {*}$base] \
        logs    [file join $work logs {*}$base] \
        reports [file join $work reports {*}$base] \
        drc     [file join $work drc]]
}

proc flow::need_env {args} {
    foreach name $args {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "flow: $name is not set"
        }
    }
}

# The RTL and the flow's files, one after another
proc flow::sources {} {
    variable root
    set text ""
    foreach path [list [file join $root rtl sequencer.sv] {*}[lsort [glob [file join $root flow *]]]] {
        append text "== [file tail $path]\n" [slurp $path "flow source"]
    }
    return $text
}

# Routed block from the RTL, and the kit's KLayout DRC of its GDS
proc flow::build {} {
    variable root
    need_env FLOW_HOME PDK_ROOT
    set paths [paths]
    set work [dict get $paths work]

    file delete -force $work
    file mkdir $work
    set cores [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : 2}]

    # The stock flow's steps depend on each other's files without rules
    # between them, so a parallel make from above must not reach it.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain ::env($name)
    }
    run [file join $work flow.log] make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=$cores

    # The kit's density rules are global and are met on the whole die after
    # fill, so the block runs every other rule.
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    run [file join $work drc.log] $python \
        [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py] \
        --path=[file join [dict get $paths results] 6_final.gds] --topcell=sequencer \
        --run_dir=[dict get $paths drc] --mp=1 --no_density
    set channel [open [file join $work built] w]
    puts -nonewline $channel [sources]
    close $channel
    puts "flow built in $work"
}

# Slack at each Liberty corner, router and KLayout violations
proc flow::bench {} {
    variable root
    variable liberty
    need_env FLOW_HOME
    set paths   [paths]
    set results [dict get $paths results]
    set odb     [file join $results 6_final.odb]
    set sdc     [file join $root flow sequencer.sdc]

    # The build keeps a copy of its sources, which must match the present ones.
    set stamp [file join [dict get $paths work] built]
    if {![file exists $stamp]} {
        error "flow: no routed block in [dict get $paths work], run 'make flow'"
    }
    if {[slurp $stamp "copy of the flow's sources"] ne [sources]} {
        error "flow: the routed block was built from other sources, run 'make flow'"
    }

    set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR)
                    : [file join [dict get $paths work] timing]}]
    file mkdir $work
    set figures {}
    foreach {corner file} $liberty {
        set report [file join $work timing_$corner.log]
        set ::env(LIBERTY) [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib $file]
        set ::env(ODB)     $odb
        set ::env(SDC)     $sdc
        set ::env(SPEF)    [file join $results 6_final.spef]
        run $report openroad -no_init -exit [file join $root flow timing.tcl]
        set text [slurp $report "timing report"]
        dict set figures setup_${corner}_ns [worst_slack $text setup]
        dict set figures hold_${corner}_ns  [worst_slack $text hold]
    }

    set routed [route_violations \
                    [slurp [file join [dict get $paths logs] 5_2_route.log] "route log"] \
                    [slurp [file join [dict get $paths reports] 5_route_drc.rpt] "route DRC report"]]
    set databases [glob -nocomplain -directory [dict get $paths drc] *_full.lyrdb]
    if {[llength $databases] != 1} {
        error "flow: expected one KLayout report database in [dict get $paths drc]"
    }
    set markers [drc_markers [slurp [lindex $databases 0] "KLayout report database"]]
    puts "detailed router violations $routed, KLayout DRC markers $markers"
    puts "note: the kit's density rules were not run on the block"

    dict for {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
    puts "violations = [expr {$routed + $markers}]"
}

if {[info exists argv0] && [file tail $argv0] eq "flow.tcl"} {
    if {$argv ni {build bench}} {
        puts stderr "usage: tclsh scripts/flow.tcl build|bench"
        exit 2
    }
    if {[catch {flow::$argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
