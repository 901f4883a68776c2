#!/usr/bin/env tclsh

proc fail {message} {
  puts stderr "plots: $message"
  exit 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set work [file join build plots]
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 1}]

foreach tool {signoff gnuplot} {
  if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
}

# SIMULATIONS
# Each bench runs in a folder of its own and writes its curve beside its log.
proc simulate {bench args} {
  global work jobs
  set out [file join $work $bench]
  file delete -force $out
  set log [file join $work $bench.log]
  if {[catch {exec signoff sim signoff/kunoff.toml $bench {*}$args -j $jobs --out $out > $log 2>@1}]} {
    fail "signoff sim $bench failed, see $log"
  }
  return [file join $out spec $bench]
}

proc curve {folder run name} {
  set path [file join $folder $run $name]
  if {![file exists $path] || [file size $path] == 0} { fail "no curve $path" }
  return $path
}

file mkdir $work
set ac [simulate ac --corner typ,slow,fast]
set cal [simulate cal --corner typ --samples 0 --at vos=0.008]
set sweep [simulate sweep --corner typ --samples 0]

# PLOTS
proc draw {name script} {
  global work
  set path [file join $work $name.gp]
  set handle [open $path w]
  puts $handle "set terminal pngcairo size 640,400 font 'Sans,10'"
  puts $handle "set output 'doc/$name.png'"
  puts $handle "set grid"
  puts $handle $script
  close $handle
  if {[catch {exec gnuplot $path 2>@1} message]} { fail "gnuplot $name: $message" }
}

draw datasheet_gain "
set title 'Channel gain, transistors (made by scripts/plots.tcl)'
set logscale x
set format x '10^{%L}'
set xrange \[1e3:1e8\]
set xlabel 'Frequency (Hz)'
set ylabel 'Gain (dB)'
set yrange \[20:45\]
plot '[curve $ac typ ac_gain.dat]' using 1:2 with lines lw 2 title 'typ', \\
     '[curve $ac slow ac_gain.dat]' using 1:2 with lines lw 2 title 'slow', \\
     '[curve $ac fast ac_gain.dat]' using 1:2 with lines lw 2 title 'fast'
"

draw datasheet_residual "
set title 'Residual after calibration, typ, model (made by scripts/plots.tcl)'
set xlabel 'Input offset (mV)'
set ylabel 'Residual output offset (mV)'
set yrange \[-16:16\]
set arrow from graph 0, first 15 to graph 1, first 15 nohead dashtype 2
set arrow from graph 0, first -15 to graph 1, first -15 nohead dashtype 2
plot '[curve $sweep typ sweep.dat]' every ::1 using 1:6 with points pt 7 ps 0.5 title 'each noise seed'
"

draw datasheet_calibration "
set multiplot layout 2,1 title 'Calibration at +8 mV, typ, transistors (made by scripts/plots.tcl)'
set xlabel 'Time (us)'
set ylabel 'Output (mV)'
set yrange \[-700:700\]
plot '[curve $cal typ_vos_0.008 cal_trace.dat]' using (\$1*1e6):(\$2*1e3) with lines title 'V(OUTP) - V(OUTN)'
set ylabel 'Code'
set yrange \[0:2047\]
plot '[curve $cal typ_vos_0.008 cal_trace.dat]' using (\$1*1e6):4 with steps title 'CODE'
unset multiplot
"
