# ----------------------------------------------------------------------------
# model.test -- model parameters, runs, agreement, fit and spectrum
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts model.tcl]
testConstraint icarus [expr {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]

proc case {name} {
    model::read_text [file join $::cases $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# block figures as the decks print them
set cells [dict create vdd_v 1.2 vc_v 0.6 pm_delay_ns 0.5 ctest_ff 5.0 ctest_other_ff 0.0 \
    cfb_ff 100.0 dem_off_ns 0.4 dem_on_ns 1.3 rc_us 1.0]
set amp [dict create delta_ff 5.0 step_0_mv -1.2 step_5_mv -61.14 pm_step_v -1.2 cm_step_v 0.0 \
    tau_ns 3.5 vocm_v 0.33]
set loop [dict create plateau_hz 2000.0 loop_gain_db 60.0 carrier_db 34.0 out_nv 60.0]

# ----------------------------------------------------------------------------
# ngspice logs
# ----------------------------------------------------------------------------

test model-1.1 {figures are read from the cell deck's log} -body {
    set figures [model::figures [case model_cells.log] $model::cells_figures]
    list [dict get $figures cfb_ff] [dict get $figures pm_delay_ns] [dict get $figures rc_us]
} -result {99.94245 0.546 1.012604}

test model-1.2 {a garbled figure fails} -body {
    model::figures [case model_cells_garbled.log] $model::cells_figures
} -returnCodes error -result {cfb_ff is not a number: '9.99424.50000e+01'}

test model-1.3 {a figure not printed fails} -body {
    model::figures [case model_cells_missing.log] $model::cells_figures
} -returnCodes error -result {rc_us not printed}

test model-1.4 {an error line in the log fails} -body {
    model::check_ngspice [case model_cells_error.log] model_cells.log
} -returnCodes error -result {ngspice: Error: driver measures failed; see model_cells.log}

test model-1.5 {a clean log passes} -body {
    model::check_ngspice [case model_cells.log] model_cells.log
} -result {}

test model-1.6 {the run deck takes the header and cells and absolute includes} -body {
    set run [file join [makeDirectory model_deck] run.sp]
    model::write_deck benches/model_cells.sp /h/header.spice /h/cells.spice $run
    set lines [split [model::read_text $run] \n]
    list [string match "asaph-sense model parameters*" [lindex $lines 0]] \
        [lindex $lines 1] [lindex $lines 2] \
        [expr {[lsearch -exact $lines ".include [file join $root spice/sensor.spice]"] > 0}]
} -result {1 {.include /h/header.spice} {.include /h/cells.spice} 1}

test model-1.7 {a bench outside signoff fails} -setup {
    set header_saved [array get ::env SIGNOFF_HEADER]
    unset -nocomplain ::env(SIGNOFF_HEADER)
} -body {
    model::start_deck benches/model_cells.sp model_cells
} -cleanup {
    array set ::env $header_saved
} -returnCodes error -match glob -result {SIGNOFF_* is not set; run this bench through signoff}

test model-1.8 {the last value printed under a name is taken} -body {
    dict get [model::figures "out_nv = 1\nout_nv = 2\n" out_nv] out_nv
} -result 2.0

# ----------------------------------------------------------------------------
# Parameters from block figures
# ----------------------------------------------------------------------------

test model-2.1 {the loop gain is taken as the deck prints it} -body {
    dict get [model::derive $cells $amp $loop] loop_gain_db
} -result 60.0

# T = 1000 gives T / (1 + T) = 0.999001, and the 0 fF step of -1.2 mV
# against -1.2 V * 5 fF / 100 fF = -60 mV for 5 fF is 0.1001 fF.
test model-2.2 {the step at 0 fF is referred to the input with its sign} -body {
    format %.4f [dict get [model::derive $cells $amp $loop] offset_ff]
} -result 0.1001

test model-2.3 {output noise 60 nV/rtHz with Cfb 100 fF and Vc 0.6 V is 10 zF/rtHz} -body {
    format %.3f [dict get [model::derive $cells $amp $loop] noise_zf]
} -result 10.000

# The inputs rise 12 mV as PM falls 1.2 V, so the stators see 1.212 V.
test model-2.4 {the input common-mode step is taken off the stators' swing} -body {
    set parameters [model::derive $cells [dict replace $amp cm_step_v 0.012] $loop]
    list [format %.4f [dict get $parameters offset_ff]] [dict get $parameters cm_ratio]
} -result {0.0991 -0.01}

test model-2.5 {the amplifier's step of -59.94 mV is 99.9 % of -60 mV} -body {
    format %.3f [model::step_pct $cells $amp]
} -result 99.900

test model-2.6 {a step of the wrong sign fails} -body {
    model::derive $cells [dict replace $amp step_5_mv 58.74] $loop
} -returnCodes error -result {the amplifier's step has the wrong sign}

test model-2.7 {a test capacitor on the wrong input fails} -body {
    model::derive [dict replace $cells ctest_ff 0.0 ctest_other_ff 5.0] $amp $loop
} -returnCodes error -result {TDP couples 0.0 fF into SP and 5.0 fF into SN}

test model-2.8 {every plusarg of the model is returned, with the seed} -body {
    expr {[dict keys [model::derive $cells $amp $loop]] eq [list {*}$model::names]}
} -result 1

# ----------------------------------------------------------------------------
# Plusargs and printed parameters
# ----------------------------------------------------------------------------

test model-3.1 {plusargs carry every digit that is needed} -body {
    model::plusargs [dict create vc_v 0.6 cfb_ff 99.94245 seed 1]
} -result {+vc_v=0.6 +cfb_ff=99.94245 +seed=1}

test model-3.2 {a value that is no number fails} -body {
    model::plusargs [dict create vc_v 0.6 cfb_ff nan]
} -returnCodes error -result {parameter cfb_ff is not a number: 'nan'}

test model-3.3 {parameters are read from signoff's line} -body {
    set parameters [model::read_parameters [case model_parameters.log]]
    list [dict size $parameters] [dict get $parameters offset_ff] [dict get $parameters dem_off_ns]
} -result {15 3.9172e-6 0.399}

test model-3.4 {a parameter missing from signoff's line fails} -body {
    model::read_parameters [case model_parameters_missing.log]
} -returnCodes error -result {parameter noise_zf not found}

# ----------------------------------------------------------------------------
# Model output and agreement
# ----------------------------------------------------------------------------

test model-4.1 {sweep points are returned in point order} -body {
    model::sweep_points [case model_sweep.out]
} -result {{0.0 -0.000112045} {5.0 29.6468061}}

test model-4.2 {a point missing fails} -body {
    model::sweep_points [case model_sweep_short.out]
} -returnCodes error -result {model printed 1 points of 2}

test model-4.3 {a garbled point fails} -body {
    model::sweep_points [case model_sweep_garbled.out]
} -returnCodes error -result {garbled model line 'model_point 1 5 29.64x'}

test model-4.4 {a run that never finished fails} -body {
    model::sweep_points "model_point 0 0 1.0\n"
} -returnCodes error -result {model run did not finish}

test model-4.5 {agreement of 29.647 against 29.718 mV} -body {
    format %.4f [model::agree_pct 29.647 29.718]
} -result 0.2389

test model-4.6 {agreement is taken against the transistors, not the model} -body {
    list [format %.4f [model::agree_pct 30.0 29.0]] [format %.4f [model::agree_pct 29.0 30.0]]
} -result {3.4483 3.3333}

test model-4.7 {a step of the wrong sign disagrees by 200 %} -body {
    model::agree_pct -30.0 30.0
} -result 200.0

test model-4.8 {a zero transistor step fails} -body {
    model::agree_pct 30.0 0.0
} -returnCodes error -result {transistor step is zero}

# ----------------------------------------------------------------------------
# Linearity fit
# ----------------------------------------------------------------------------

test model-5.1 {a straight line has its gain and offset and no deviation} -body {
    set fit [model::line_fit {{-5 -9} {-2.5 -4} {0 1} {2.5 6} {5 11}}]
    list [dict get $fit gain] [dict get $fit offset] [dict get $fit deviation_pct]
} -result {2.0 1.0 0.0}

test model-5.2 {a bump in the middle: 0.4 of a full scale of 2} -body {
    format %.4f [dict get [model::line_fit {{-2 -2} {-1 -1} {0 0.5} {1 1} {2 2}}] deviation_pct]
} -result 20.0000

test model-5.3 {a bump at the end: 0.2 of a full scale of 2.2} -body {
    format %.4f [dict get [model::line_fit {{-2 -2} {-1 -1} {0 0} {1 1} {2 2.5}}] deviation_pct]
} -result 9.0909

test model-5.4 {the order of the points does not matter} -body {
    format %.4f [dict get [model::line_fit {{2 2.5} {0 0} {-2 -2} {1 1} {-1 -1}}] deviation_pct]
} -result 9.0909

test model-5.5 {a falling line keeps its sign} -body {
    dict get [model::line_fit {{-1 3} {0 0} {1 -3}}] gain
} -result -3.0

test model-5.6 {two points are too few} -body {
    model::line_fit {{0 0} {1 1}}
} -returnCodes error -result {a line fit needs three points or more, got 2}

test model-5.7 {inputs that do not differ fail} -body {
    model::line_fit {{1 0} {1 1} {1 2}}
} -returnCodes error -result {the inputs of a line fit must differ}

# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

proc sine {amplitude bin segment count} {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$amplitude * sin(2.0 * $pi * $bin * $index / $segment + 0.3)}]
    }
    return $values
}

# seeded Gaussian samples, Box-Muller
proc white {sigma count seed} {
    expr {srand($seed)}
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
        lappend values [expr {$sigma * $radius * cos(2.0 * $pi * rand())}]
    }
    return $values
}

proc power {spectrum rate segment} {
    set sum 0.0
    foreach point $spectrum {
        set sum [expr {$sum + [lindex $point 1] ** 2 * $rate / $segment}]
    }
    return $sum
}

test model-6.1 {an FFT of a unit impulse is flat} -body {
    set data [model::fft {1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0}]
    lsort -unique [lmap value $data {format %.6f $value}]
} -result {0.000000 1.000000}

test model-6.2 {an FFT puts a cosine at its own bin} -body {
    set data {}
    for {set index 0} {$index < 16} {incr index} {
        lappend data [expr {cos(2.0 * acos(-1.0) * 3 * $index / 16)}] 0.0
    }
    set data [model::fft $data]
    list [format %.4f [lindex $data 6]] [format %.4f [lindex $data 26]] [format %.4f [expr {abs([lindex $data 4])}]]
} -result {8.0000 8.0000 0.0000}

test model-6.3 {a sine of amplitude 2 carries a power of 2} -body {
    set spectrum [model::spectrum [sine 2.0 32 256 1024] 1000.0 256]
    format %.3f [power $spectrum 1000.0 256]
} -result 2.000

test model-6.4 {the sine's peak is at its own frequency} -body {
    set spectrum [model::spectrum [sine 1.0 32 256 1024] 1000.0 256]
    set peak [lindex [lsort -real -decreasing -index 1 $spectrum] 0 0]
} -result 125.0

test model-6.5 {white noise of sigma 1 at 1 kHz reads sqrt(2/1000) per rtHz} -body {
    set spectrum [model::spectrum [white 1.0 8192 7] 1000.0 256]
    set density [model::band_density $spectrum 10.0 490.0]
    expr {abs($density / sqrt(2.0 / 1000.0) - 1.0) < 0.05}
} -result 1

test model-6.6 {white noise of sigma 3 reads three times that of sigma 1} -body {
    set one [model::band_density [model::spectrum [white 1.0 4096 3] 1000.0 256] 10.0 490.0]
    set three [model::band_density [model::spectrum [white 3.0 4096 3] 1000.0 256] 10.0 490.0]
    format %.6f [expr {$three / $one}]
} -result 3.000000

test model-6.7 {a garbled sample fails} -body {
    model::spectrum [lreplace [sine 1.0 4 16 32] 5 5 x1] 1000.0 16
} -returnCodes error -result {sample is not a number: 'x1'}

test model-6.8 {a record shorter than a segment fails} -body {
    model::spectrum [sine 1.0 4 16 8] 1000.0 16
} -returnCodes error -result {record of 8 samples is shorter than a segment of 16}

test model-6.9 {a segment that is no power of two fails} -body {
    model::spectrum [sine 1.0 4 12 24] 1000.0 12
} -returnCodes error -result {FFT length 12 is not a power of two}

test model-6.10 {a band with no bin fails} -body {
    model::band_density {{100.0 1.0} {200.0 1.0}} 120.0 180.0
} -returnCodes error -result {no bin between 120.0 and 180.0 Hz}

test model-6.11 {record samples are read and counted} -body {
    model::record_samples "sample 1.5e-06\nsample -2e-06\nrecord_done 2\n"
} -result {1.5e-6 -2e-6}

test model-6.12 {a record with a sample missing fails} -body {
    model::record_samples "sample 1.5e-06\nrecord_done 2\n"
} -returnCodes error -result {record holds 1 samples of 2}

test model-6.13 {a garbled record line fails} -body {
    model::record_samples "sample 1.5e-06\nsample nan\nrecord_done 2\n"
} -returnCodes error -result {garbled record line 'sample nan'}

# ----------------------------------------------------------------------------
# The model in Icarus
# ----------------------------------------------------------------------------

# ideal parameters: the step must read Vc * dC / Cfb, less 4 * tau / T for
# the settling of each half period. The low-pass has had six time
# constants since the demodulator started, and what is left of its rise
# averages to about 0.01 % of the step over the frame.
proc ideal {tau_ns} {
    dict create vdd_v 1.2 vc_v 0.6 pm_delay_ns 0.0 ctest_ff 5.0 cfb_ff 100.0 \
        tau_ns $tau_ns loop_gain_db 200.0 offset_ff 0.0 noise_zf 0.0 vocm_v 0.35 \
        cm_ratio 0.0 rc_us 1.0 dem_on_ns 0.0 dem_off_ns 0.0 seed 1
}

test model-7.1 {a fast ideal amplifier reads Vc * dC / Cfb, 30 mV for 5 fF} -constraints icarus -body {
    set points [model::sweep [ideal 0.001] [makeDirectory model_ideal] 0.0 5.0 2]
    near [expr {[lindex $points 1 1] - [lindex $points 0 1]}] 30.0 0.02
} -result 1

# The hold keeps the level that the low-pass reached at the end of a half
# period, 0.15 mV above the mean, for 3 of the 24 cycles: 29.42 mV.
test model-7.2 {settling of 5 ns loses 4 * 5 / 1000 of the step} -constraints icarus -body {
    set points [model::sweep [ideal 5.0] [makeDirectory model_settle] 0.0 5.0 2]
    near [expr {[lindex $points 1 1] - [lindex $points 0 1]}] 29.42 0.01
} -result 1

test model-7.3 {a negative delta C reads a negative output} -constraints icarus -body {
    set points [model::sweep [ideal 0.001] [makeDirectory model_sign] -5.0 5.0 3]
    lmap point $points expected {-30.0 0.0 30.0} {near [lindex $point 1] $expected 0.02}
} -result {1 1 1}

test model-7.4 {inputs that fall 2 % of PM's step widen the stators' swing by 2 %} -constraints icarus -body {
    set points [model::sweep [dict replace [ideal 0.001] cm_ratio -0.02] [makeDirectory model_cm] 0.0 5.0 2]
    near [expr {[lindex $points 1 1] - [lindex $points 0 1]}] 30.6 0.02
} -result 1

test model-7.5 {a missing parameter stops the model} -constraints icarus -body {
    model::sweep [dict remove [ideal 1.0] rc_us] [makeDirectory model_missing] 0.0 5.0 2
} -returnCodes error -match glob -result {*model parameter +rc_us is missing*}

test model-7.6 {a garbled parameter stops the model} -constraints icarus -body {
    set directory [makeDirectory model_garbled]
    set vvp [file join $directory model_sweep.vvp]
    model::compile model_sweep_tb $vvp {-P model_sweep_tb.POINTS=2} tb/model_sweep_tb.sv
    model::run_vvp $vvp [concat [lreplace [model::plusargs [ideal 1.0]] 4 4 +cfb_ff=1o0] \
        +dc_first_ff=0 +dc_last_ff=5]
} -returnCodes error -match glob -result {*model parameter +cfb_ff=1o0 is not a number*}

cleanupTests
