# ----------------------------------------------------------------------------
# plots.tcl -- datasheet plots drawn with gnuplot
# ----------------------------------------------------------------------------

namespace eval plots {}

# ----------------------------------------------------------------------------
# Data
# ----------------------------------------------------------------------------

# Rows of whitespace-separated numbers, as wrdata and the model records write
# them. Comment lines start with #. A row with fewer columns than asked for,
# or a word that is not a number, stops the plot.
proc plots::read_columns {path columns {minimum 2}} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < $columns} {
            error "$path:$number: [llength $fields] columns, $columns expected"
        }
        set row {}
        foreach field [lrange $fields 0 [expr {$columns - 1}]] {
            if {![string is double -strict $field]} {
                error "$path:$number: '$field' is not a number"
            }
            lappend row $field
        }
        lappend rows $row
    }
    if {[llength $rows] < $minimum} {
        error "$path holds [llength $rows] rows, at least $minimum expected"
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

proc plots::common {output source} {
    return [join [list \
        "set terminal pngcairo size 800,500 font 'sans,11'" \
        "set output '$output'" \
        "set grid" \
        "set key top left" \
        "set label 1 'scripts/plots.tcl from $source' at screen 0.99,0.02 right font 'sans,8'" \
    ] \n]
}

proc plots::transfer {data output source} {
    read_columns $data 2 5
    return [join [list [common $output $source] \
        "set title 'Transfer curve (model), VOP - VON against delta C'" \
        "set xlabel 'delta C (fF)'" \
        "set ylabel 'VOP - VON (mV)'" \
        "plot '$data' using 1:2 with linespoints pt 7 ps 0.8 title 'model'" \
    ] \n]
}

proc plots::spectrum {data output source} {
    read_columns $data 2 5
    return [join [list [common $output $source] \
        "set title 'Input-referred noise density, .noise estimate (extracted core, tt)'" \
        "set logscale xy" \
        "set xlabel 'frequency'" "set format x '%.0s %cHz'" \
        "set ylabel 'zF/rtHz'" \
        "set key top right" \
        "plot '$data' using 1:2 with lines lw 2 title 'input-referred', 5.0 with lines dt 2 title 'limit at 1 MHz'" \
    ] \n]
}

proc plots::baseband {data output source} {
    read_columns $data 2 5
    return [join [list [common $output $source] \
        "set title 'Baseband output noise from a long record (model)'" \
        "set logscale xy" \
        "set xlabel 'frequency'" "set format x '%.0s %cHz'" \
        "set ylabel 'VOP - VON (nV/rtHz)'" \
        "set key top right" \
        "plot '$data' using 1:(\$2 * 1e9) with lines title 'model record, delta C = 0'" \
    ] \n]
}

proc plots::step {data output source} {
    read_columns $data 2 100
    return [join [list [common $output $source] \
        "set title 'Whole chain, 0 to 5 fF step with the sequencer acting (extracted core, tt)'" \
        "set xlabel 'time (us)'" \
        "set ylabel 'VOP - VON (mV)'" \
        "plot '$data' using (\$1 * 1e6):(\$2 * 1e3) with lines title 'VOP - VON'" \
    ] \n]
}

proc plots::draw {kind data output source} {
    if {$kind ni {transfer spectrum baseband step}} {
        error "unknown plot '$kind'"
    }
    set script [$kind $data $output $source]
    set status [catch {exec gnuplot << $script} message]
    if {$status || ![file exists $output] || [file size $output] == 0} {
        error "gnuplot did not draw $output: $message"
    }
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc plots::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: plots.tcl transfer|spectrum|baseband|step DATA OUTPUT.png SOURCE"
    }
    draw {*}$arguments
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
