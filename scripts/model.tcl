# ----------------------------------------------------------------------------
# model.tcl -- model parameters from block runs, model against transistors
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/model.tcl bench
#        tclsh scripts/model.tcl parameters
#        tclsh scripts/model.tcl linearity PARAMETER_LOG OUTPUT
#        tclsh scripts/model.tcl noise PARAMETER_LOG SEED OUTPUT
#
# bench and parameters run under signoff, which sets the corner's header and
# netlist. PARAMETER_LOG is the output of `signoff sim ... model_parameters`.

namespace eval model {
    variable root       [file dirname [file dirname [file normalize [info script]]]]
    variable number     {[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?}

    # block decks and their figures
    variable cells_deck benches/model_cells.sp
    variable amp_deck   benches/model_amp.sp
    variable loop_deck  benches/model_loop.sp
    variable step_deck  benches/demod.sp
    variable cells_figures {vdd_v vc_v pm_delay_ns ctest_ff ctest_other_ff cfb_ff
                            dem_off_ns dem_on_ns rc_us}
    variable amp_figures   {delta_ff step_0_mv step_5_mv pm_step_v cm_step_v tau_ns vocm_v}
    variable loop_figures  {plateau_hz loop_gain_db carrier_db out_nv}
    variable step_figures  {step_mv}

    # plusargs of the model, in print order
    variable names {vdd_v vc_v pm_delay_ns ctest_ff cfb_ff tau_ns loop_gain_db
                    offset_ff noise_zf vocm_v cm_ratio rc_us dem_on_ns dem_off_ns seed}

    variable sources {model/afe_plusargs.sv model/afe_driver.sv model/afe_testcap.sv
                      model/afe_charge_amp.sv model/afe_demod.sv model/afe_model.sv}

    # the demodulator bench's two runs, 0 and 5 fF, and the model's noise seed
    variable step_ff 5.0
    variable seed    1
}

# ----------------------------------------------------------------------------
# Files and logs
# ----------------------------------------------------------------------------

proc model::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# FIGURE = VALUE lines of a log, the last one of each name
proc model::figures {log names} {
    variable number
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp "^\\s*(\\w+)\\s*=\\s*(\\S+)\\s*$" $line -> name value] && $name in $names} {
            if {![regexp "^$number\$" $value]} {
                error "$name is not a number: '$value'"
            }
            dict set found $name [expr {double($value)}]
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$name not printed"
        }
    }
    return $found
}

# ngspice's log, with its error lines, which the exit code misses
proc model::check_ngspice {log path} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\M|simulation interrupted|no simulations run|timestep too small} $line]} {
            error "ngspice: [string trim $line]; see $path"
        }
    }
}

# the deck with the corner's header and cells ahead of its body
proc model::write_deck {deck_path header netlist run_path} {
    variable root
    set lines [split [read_text [file join $root $deck_path]] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.(include|inc|lib)\s+("?)([^"\s]+)\2(.*)$} $line -> keyword quote file rest]
                && [file pathtype $file] eq "relative"} {
            set line ".$keyword [file join $root $file]$rest"
        }
        lappend body $line
    }
    set channel [open $run_path w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel [join $body \n]
    close $channel
}

# Line buffering keeps ngspice's notes on stderr from splitting a line.
proc model::start_deck {deck_path name} {
    set directory [environment SIGNOFF_DIR]
    set run_path [file join $directory $name.sp]
    set log_path [file join $directory $name.log]
    write_deck $deck_path [environment SIGNOFF_HEADER] [environment SIGNOFF_NETLIST] $run_path
    set channel [open "|stdbuf -oL ngspice -b $run_path >& $log_path" w]
    return [list $channel $log_path]
}

proc model::finish_deck {job figures} {
    lassign $job channel log_path
    set status [catch {close $channel} message]
    set log [read_text $log_path]
    if {$status} {
        error "ngspice failed ($message); see $log_path"
    }
    check_ngspice $log $log_path
    return [figures $log $figures]
}

proc model::run_deck {deck_path name figures} {
    return [finish_deck [start_deck $deck_path $name] $figures]
}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

# The stators see PM's step less that of the input common mode, which the
# carrier's uncancelled charge moves. The static gain is T / (1 + T) with T
# the loaded loop gain on its plateau, and the offset is the step at 0 fF
# referred to the input through it.
proc model::derive {cells amp loop} {
    set cfb_ff [dict get $cells cfb_ff]
    set vc_v [dict get $cells vc_v]
    set pm_step_v [dict get $amp pm_step_v]
    set swing_v [expr {$pm_step_v - [dict get $amp cm_step_v]}]
    if {$cfb_ff <= 0 || $vc_v <= 0} {
        error "Cfb $cfb_ff fF and Vc $vc_v V must be above zero"
    }
    if {$pm_step_v == 0 || $swing_v == 0 || [dict get $amp delta_ff] == 0} {
        error "no PM step or no delta C in the amplifier run"
    }
    set ctest_ff [dict get $cells ctest_ff]
    if {$ctest_ff <= 0 || abs([dict get $cells ctest_other_ff]) > 0.1 * $ctest_ff} {
        error "TDP couples $ctest_ff fF into SP and [dict get $cells ctest_other_ff] fF into SN"
    }
    if {[step_pct $cells $amp] <= 0} {
        error "the amplifier's step has the wrong sign"
    }
    set loop_gain_db [dict get $loop loop_gain_db]
    set gain [expr {1.0 / (1.0 + 10.0 ** (-$loop_gain_db / 20.0))}]

    set parameters [dict create]
    foreach name {vdd_v vc_v pm_delay_ns ctest_ff cfb_ff} {
        dict set parameters $name [dict get $cells $name]
    }
    dict set parameters tau_ns [dict get $amp tau_ns]
    dict set parameters loop_gain_db $loop_gain_db
    dict set parameters offset_ff \
        [expr {[dict get $amp step_0_mv] / 1000.0 * $cfb_ff / ($gain * $swing_v)}]
    dict set parameters noise_zf [expr {[dict get $loop out_nv] * $cfb_ff / $vc_v * 1.0e-3}]
    dict set parameters vocm_v [dict get $amp vocm_v]
    dict set parameters cm_ratio [expr {[dict get $amp cm_step_v] / $pm_step_v}]
    foreach name {rc_us dem_on_ns dem_off_ns} {
        dict set parameters $name [dict get $cells $name]
    }
    dict set parameters seed $::model::seed
    return $parameters
}

# the amplifier's 5 fF step against dC * (dPM - dVcm) / Cfb, in %
proc model::step_pct {cells amp} {
    set swing_v [expr {[dict get $amp pm_step_v] - [dict get $amp cm_step_v]}]
    set step_v [expr {([dict get $amp step_5_mv] - [dict get $amp step_0_mv]) / 1000.0}]
    return [expr {100.0 * $step_v * [dict get $cells cfb_ff] / ($swing_v * [dict get $amp delta_ff])}]
}

# the block decks at the corner that signoff has set; CHECKS, if named,
# receives the figures that check the parameters
proc model::parameters {{checks {}}} {
    variable cells_deck
    variable amp_deck
    variable loop_deck
    variable cells_figures
    variable amp_figures
    variable loop_figures
    set cells [run_deck $cells_deck model_cells $cells_figures]
    set amp [run_deck $amp_deck model_amp $amp_figures]
    set loop [run_deck $loop_deck model_loop $loop_figures]
    if {$checks ne ""} {
        upvar 1 $checks figures
        set figures [dict create amp_step_pct [step_pct $cells $amp] \
            plateau_hz [dict get $loop plateau_hz] carrier_db [dict get $loop carrier_db]]
    }
    return [derive $cells $amp $loop]
}

proc model::plusargs {parameters} {
    variable number
    set arguments {}
    dict for {name value} $parameters {
        if {![regexp {^\w+$} $name]} {
            error "bad parameter name '$name'"
        }
        if {![regexp "^$number\$" $value]} {
            error "parameter $name is not a number: '$value'"
        }
        lappend arguments [format "+%s=%.10g" $name $value]
    }
    return $arguments
}

# parameters as printed by `signoff sim ... model_parameters`
proc model::read_parameters {text} {
    variable names
    variable number
    set found [dict create]
    foreach line [split $text \n] {
        foreach {match name value - -} [regexp -all -inline "\\m(\\w+)\\s*=\\s*($number)(?!\\w)" $line] {
            if {$name in $names} {
                dict set found $name [expr {double($value)}]
            }
        }
    }
    set parameters [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "parameter $name not found"
        }
        dict set parameters $name [dict get $found $name]
    }
    return $parameters
}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

# the package first, since the testbenches import it
proc model::compile {top output options extra} {
    variable root
    variable sources
    set files {}
    foreach source [concat $sources $extra] {
        lappend files [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -s $top -o $output {*}$options {*}$files 2>@1} message]} {
        error "iverilog failed: $message"
    }
}

proc model::run_vvp {vvp arguments} {
    set status [catch {exec vvp -n $vvp {*}$arguments 2>@1} output]
    if {$status} {
        error "vvp failed: $output"
    }
    foreach line [split $output \n] {
        if {[regexp {^(FATAL|ERROR|Error)\M} $line]} {
            error "vvp: $line"
        }
    }
    return $output
}

# dC and output (mV) of each point of model_sweep_tb, in point order
proc model::sweep_points {output} {
    variable number
    set points [dict create]
    set done -1
    foreach line [split $output \n] {
        if {[regexp "^model_point (\\d+) ($number) ($number)\\s*$" $line -> index dc - - out]} {
            if {[dict exists $points $index]} {
                error "point $index printed twice"
            }
            dict set points $index [list [expr {double($dc)}] [expr {double($out)}]]
        } elseif {[regexp {^model_done (\d+)\s*$} $line -> done]} {
        } elseif {[regexp {^model_} $line]} {
            error "garbled model line '$line'"
        }
    }
    if {$done < 0} {
        error "model run did not finish"
    }
    if {[dict size $points] != $done} {
        error "model printed [dict size $points] points of $done"
    }
    set result {}
    for {set index 0} {$index < $done} {incr index} {
        if {![dict exists $points $index]} {
            error "point $index missing"
        }
        lappend result [dict get $points $index]
    }
    return $result
}

proc model::sweep {parameters directory first last count} {
    set vvp [file join $directory model_sweep.vvp]
    compile model_sweep_tb $vvp [list -P model_sweep_tb.POINTS=$count] tb/model_sweep_tb.sv
    set output [run_vvp $vvp [concat [plusargs $parameters] \
        [list +dc_first_ff=$first +dc_last_ff=$last]]]
    return [sweep_points $output]
}

proc model::agree_pct {model transistors} {
    if {$transistors == 0} {
        error "transistor step is zero"
    }
    return [expr {100.0 * abs($model - $transistors) / abs($transistors)}]
}

# ----------------------------------------------------------------------------
# Linearity and spectrum
# ----------------------------------------------------------------------------

# Least-squares line through the points; the largest deviation is in % of
# full scale, the fitted output at the input of largest magnitude.
proc model::line_fit {points} {
    set count [llength $points]
    if {$count < 3} {
        error "a line fit needs three points or more, got $count"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "the inputs of a line fit must differ"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    set full_scale 0.0
    set deviation 0.0
    foreach point $points {
        lassign $point x y
        set fitted [expr {$intercept + $slope * $x}]
        set full_scale [expr {max($full_scale, abs($slope * $x))}]
        set deviation [expr {max($deviation, abs($y - $fitted))}]
    }
    if {$full_scale == 0} {
        error "full scale of a line fit is zero"
    }
    return [dict create gain $slope offset $intercept \
        deviation_pct [expr {100.0 * $deviation / $full_scale}]]
}

# in-place radix-2 FFT of interleaved real and imaginary parts
proc model::fft {data} {
    set size [expr {[llength $data] / 2}]
    if {$size < 2 || ($size & ($size - 1))} {
        error "FFT length $size is not a power of two"
    }
    # bit reversal
    set other 0
    for {set index 0} {$index < $size - 1} {incr index} {
        if {$index < $other} {
            set a [expr {2 * $index}]
            set b [expr {2 * $other}]
            set real [lindex $data $a]
            set imag [lindex $data $a+1]
            lset data $a [lindex $data $b]
            lset data $a+1 [lindex $data $b+1]
            lset data $b $real
            lset data $b+1 $imag
        }
        set bit [expr {$size >> 1}]
        while {$other & $bit} {
            set other [expr {$other ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set other [expr {$other | $bit}]
    }
    # butterflies
    set pi [expr {acos(-1.0)}]
    for {set span 1} {$span < $size} {set span [expr {2 * $span}]} {
        set angle [expr {-$pi / $span}]
        for {set offset 0} {$offset < $span} {incr offset} {
            set wr [expr {cos($angle * $offset)}]
            set wi [expr {sin($angle * $offset)}]
            for {set first $offset} {$first < $size} {incr first [expr {2 * $span}]} {
                set a [expr {2 * $first}]
                set b [expr {2 * ($first + $span)}]
                set br [lindex $data $b]
                set bi [lindex $data $b+1]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $data $a]
                set ai [lindex $data $a+1]
                lset data $b [expr {$ar - $tr}]
                lset data $b+1 [expr {$ai - $ti}]
                lset data $a [expr {$ar + $tr}]
                lset data $a+1 [expr {$ai + $ti}]
            }
        }
    }
    return $data
}

# One-sided density (unit/rtHz) by Welch's method: Hann window, segments of
# SEGMENT samples overlapping by half, each with its mean removed. Returns
# frequency and density pairs from the first bin above zero to below Nyquist.
proc model::spectrum {values rate segment} {
    set count [llength $values]
    if {$rate <= 0} {
        error "sample rate must be above zero"
    }
    if {$count < $segment} {
        error "record of $count samples is shorter than a segment of $segment"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "sample is not a number: '$value'"
        }
    }
    set pi [expr {acos(-1.0)}]
    set window {}
    set window_power 0.0
    for {set index 0} {$index < $segment} {incr index} {
        set weight [expr {0.5 - 0.5 * cos(2.0 * $pi * $index / $segment)}]
        lappend window $weight
        set window_power [expr {$window_power + $weight * $weight}]
    }
    set half [expr {$segment / 2}]
    set power [lrepeat $half 0.0]
    set segments 0
    for {set start 0} {$start + $segment <= $count} {incr start $half} {
        set piece [lrange $values $start [expr {$start + $segment - 1}]]
        set mean [expr {[tcl::mathop::+ {*}$piece] / $segment}]
        set data {}
        foreach value $piece weight $window {
            lappend data [expr {($value - $mean) * $weight}] 0.0
        }
        set data [fft $data]
        for {set bin 1} {$bin < $half} {incr bin} {
            set re [lindex $data [expr {2 * $bin}]]
            set im [lindex $data [expr {2 * $bin + 1}]]
            lset power $bin [expr {[lindex $power $bin] + $re * $re + $im * $im}]
        }
        incr segments
    }
    set result {}
    for {set bin 1} {$bin < $half} {incr bin} {
        set density [expr {sqrt(2.0 * [lindex $power $bin] / ($segments * $rate * $window_power))}]
        lappend result [list [expr {$bin * $rate / $segment}] $density]
    }
    return $result
}

# mean density over a band
proc model::band_density {spectrum low high} {
    set sum 0.0
    set count 0
    foreach point $spectrum {
        lassign $point frequency density
        if {$frequency >= $low && $frequency <= $high} {
            set sum [expr {$sum + $density * $density}]
            incr count
        }
    }
    if {!$count} {
        error "no bin between $low and $high Hz"
    }
    return [expr {sqrt($sum / $count)}]
}

proc model::record_samples {output} {
    variable number
    set samples {}
    set done -1
    foreach line [split $output \n] {
        if {[regexp "^sample ($number)\\s*$" $line -> value]} {
            lappend samples [expr {double($value)}]
        } elseif {[regexp {^record_done (\d+)\s*$} $line -> done]} {
        } elseif {[regexp {^(sample|record)} $line]} {
            error "garbled record line '$line'"
        }
    }
    if {$done < 0} {
        error "record did not finish"
    }
    if {[llength $samples] != $done} {
        error "record holds [llength $samples] samples of $done"
    }
    return $samples
}

proc model::write_columns {path rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [format "%.9g %.9g" {*}$row]
    }
    close $channel
}

# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

proc model::print_parameters {parameters} {
    dict for {name value} $parameters {
        puts [format "%s = %.8g" $name $value]
    }
}

# The transistor run takes longest, so it starts first and the block decks
# and the model run beside it, two processes at a time.
proc model::bench {} {
    variable step_deck
    variable step_figures
    variable step_ff
    set directory [environment SIGNOFF_DIR]

    set transistors [start_deck $step_deck transistor_step]
    if {[catch {
        set parameters [parameters checks]
        set points [sweep $parameters $directory 0.0 $step_ff 2]
    } message]} {
        catch {exec kill {*}[pid [lindex $transistors 0]]}
        catch {close [lindex $transistors 0]}
        error $message
    }
    set step [finish_deck $transistors $step_figures]

    set model_mv [expr {[lindex $points 1 1] - [lindex $points 0 1]}]
    set transistor_mv [dict get $step step_mv]
    print_parameters $parameters
    print_parameters $checks
    puts [format "model_step_mv = %.6g" $model_mv]
    puts [format "transistor_step_mv = %.6g" $transistor_mv]
    puts [format "agree_pct = %.6g" [agree_pct $model_mv $transistor_mv]]
}

proc model::linearity {parameter_log output} {
    set parameters [read_parameters [read_text $parameter_log]]
    set directory [file dirname $output]
    file mkdir $directory
    set points [sweep $parameters $directory -5.0 5.0 21]
    write_columns $output $points
    set fit [line_fit $points]
    set ideal [expr {[dict get $parameters vc_v] / [dict get $parameters cfb_ff]}]
    puts [format "gain_mv_per_ff = %.6g" [dict get $fit gain]]
    puts [format "gain_pct = %.6g" [expr {100.0 * [dict get $fit gain] / (1000.0 * $ideal)}]]
    puts [format "offset_mv = %.6g" [dict get $fit offset]]
    puts [format "deviation_pct = %.6g" [dict get $fit deviation_pct]]
}

proc model::noise {parameter_log seed output} {
    variable root
    variable sources
    set parameters [read_parameters [read_text $parameter_log]]
    set directory [file dirname $output]
    file mkdir $directory

    set sample_ns 10000.0
    set segment 16384
    set samples [expr {4 * $segment}]
    set vvp [file join $directory model_noise.vvp]
    compile model_noise_tb $vvp {} {rtl/sequencer.sv tb/model_noise_tb.sv}
    dict set parameters seed $seed
    set record [record_samples [run_vvp $vvp [concat [plusargs $parameters] \
        [list +sample_ns=$sample_ns +samples=$samples]]]]

    set spectrum [spectrum $record [expr {1.0e9 / $sample_ns}] $segment]
    write_columns $output $spectrum
    set scale [expr {[dict get $parameters vc_v] / ([dict get $parameters cfb_ff] * 1.0e-15)}]
    set density [band_density $spectrum 10.0 1000.0]
    puts [format "record_s = %.6g" [expr {$samples * $sample_ns * 1.0e-9}]]
    puts [format "resolution_hz = %.6g" [expr {1.0e9 / $sample_ns / $segment}]]
    puts [format "out_nv = %.6g" [expr {1.0e9 * $density}]]
    puts [format "in_zf = %.6g" [expr {1.0e21 * $density / $scale}]]
    puts [format "noise_zf = %.6g" [dict get $parameters noise_zf]]
}

proc model::main {arguments} {
    set usage "usage: model.tcl bench | parameters | linearity PARAMETER_LOG OUTPUT | noise PARAMETER_LOG SEED OUTPUT"
    set arguments [lassign $arguments command]
    switch -- $command {
        bench {
            if {[llength $arguments]} { error $usage }
            bench
        }
        parameters {
            if {[llength $arguments]} { error $usage }
            print_parameters [parameters]
        }
        linearity {
            if {[llength $arguments] != 2} { error $usage }
            linearity {*}$arguments
        }
        noise {
            if {[llength $arguments] != 3} { error $usage }
            noise {*}$arguments
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
