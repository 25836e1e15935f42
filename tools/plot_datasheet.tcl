#!/usr/bin/env tclsh
# plot_datasheet.tcl PLOT OUT.png COMMIT FOLDER...: one datasheet plot from signoff run folders,
# drawn by gnuplot (pngcairo, 720 x 440). Each run folder is one `signoff sim ... --out FOLDER`;
# its name is BENCH-CORNER (margin: just margin). COMMIT names the sources that the runs simulated.
#   read    FOLDER of the model bench at one corner: slice/slice.dat, the one-column read path
#   psr     FOLDER of the psr bench: VDD and VB under ripple, VB on the quiet supply
#   wake    FOLDER of the wake bench: PD, BOK, RDY and VB
#   margin  FOLDER of the margin bench at its rows' corners and samples: each sample's post.log
#   loop    FOLDERs of the loop bench, one per corner: gain and phase, read of 1 and of 0
#   access  FOLDERs of the model bench, one per corner: access time, transistors and model

source tb/measure.tcl

# the source of each bench's column and blocks, as its deck holds them
array set view {
    read   "extracted column, other blocks schematic"
    psr    "extracted column in the macro, other blocks schematic"
    wake   "extracted column in the macro, other blocks schematic"
    margin "extracted column, bias and replica schematic"
    loop   "schematic, with the drawn column's extracted wiring lumped on RBL, A, Y and VB"
    access "model against transistors (extracted column, other blocks schematic)"
}

proc corner_of {folder} {
    if {![regexp {^[a-z]+-(.+)$} [file tail $folder] -> corner]} { error "no corner in the name $folder" }
    return $corner
}

# the corner of one run folder, or C with the list of those of several
proc corners {folders} {
    set names [lmap folder $folders {corner_of $folder}]
    return [expr {[llength $names] == 1 ? $names : "C, one run for each corner shown"}]
}

proc run_folder {folder bench} {
    set found [glob -nocomplain -type d [file join $folder spec $bench *]]
    if {[llength $found] != 1} { error "expected one run of $bench in $folder, found [llength $found]" }
    return [lindex $found 0]
}

proc data {folder bench file} {
    set path [file join [run_folder $folder $bench] $file]
    if {![file readable $path]} { error "no $path" }
    return $path
}

proc header {path} {
    set channel [open $path r]
    set names [regexp -all -inline {\S+} [gets $channel]]
    close $channel
    return $names
}

# the title: what the plot shows, the run (command and commit) and the view; gnuplot would run a
# command in backquotes, so none may stand in it
proc caption {what command commit} {
    global view plot
    set text "$what\\nRun: $command\\nCommit: $commit\\nView: $view($plot)"
    if {[string first "`" $text] >= 0 || [string first "\"" $text] >= 0} { error "a quote or backquote in the title: $text" }
    return $text
}

proc gnuplot {out script} {
    set text "set terminal pngcairo size 720,440 font 'Sans,9'\nset output '$out'\n"
    append text "set termoption noenhanced\nset datafile columnheaders\nset grid lc rgb '#e0e0e0' lw 0.5\nset key noautotitle\n$script\n"
    file delete $out
    set failed [catch {exec gnuplot << $text} message]
    if {$failed || ![file exists $out] || [file size $out] == 0} { error "gnuplot wrote no $out: $message" }
}

set colours {#000000 #7b2fbe #1a9850 #1f5fb4 #d95f02 #b8860b}

# logic signals stacked 1.25 apart, each as a fraction of the supply
proc stacked {file signals supply} {
    set parts {}
    set tics {}
    set level 0
    foreach {name label} $signals {
        lappend parts "'$file' using (\$1*1e9):(column('$name')/column('$supply')+$level*1.25) with lines lw 1.5 lc rgb '[lindex $::colours $level]'"
        lappend tics "'$label' [expr {$level * 1.25 + 0.5}]"
        incr level
    }
    return [list "set ytics ([join $tics ,])\nset yrange \[-0.2:[expr {$level * 1.25}]\]" "plot [join $parts {, }]"]
}

lassign $argv plot out commit
set folders [lrange $argv 3 end]
if {[llength $folders] == 0} { error "usage: plot_datasheet.tcl PLOT OUT.png COMMIT FOLDER..." }
set first [lindex $folders 0]

switch -- $plot {
    read {
        set corner [corner_of $first]
        set file [file join [run_folder $first model] slice slice.dat]
        if {![file readable $file]} { error "no $file" }
        set names [header $file]
        set signals {v(q0) Q0 v(xslice.se) SE v(xslice.out0) OUT v(xslice.rwl1) RWL1 v(xslice.rwl0) RWL0 v(clk) CLK}
        lassign [stacked $file $signals v(vio)] axes lines
        set rbl v(xslice.xcol0.rbl)
        set title [caption "Read of word 0 (bit 1, 50 ns) and word 1 (bit 0, 70 ns), column 0, $corner" \
            "signoff sim signoff/least.toml model --corner $corner" $commit]
        if {$rbl ni $names} {
            # RBL is not among the vectors that this run wrote: one panel
            gnuplot $out "set title \"$title\\nRBL is not among this run's vectors\"\nset xrange \[45:90\]\nset xlabel 'time (ns)'\n$axes\n$lines"
        } else {
            gnuplot $out "set multiplot title \"$title\"\nset xrange \[45:90\]\nset lmargin 10\nset size 1,0.55\nset origin 0,0.3\nset format x ''\n$axes\n$lines
set size 1,0.33\nset origin 0,0\nset format x '%g'\nset xlabel 'time (ns)'\nset ylabel 'RBL (V)'\nset yrange \[*:*\]
stats '$file' using (\$1 > 45e-9 && \$1 < 90e-9 ? column('$rbl') : NaN) nooutput\nstep = (STATS_max - STATS_min) / 3
unit = 10 ** floor(log10(step))\ntic = (step / unit >= 5 ? 5 : step / unit >= 2 ? 2 : 1) * unit\nset ytics tic
plot '$file' using (\$1*1e9):'$rbl' with lines lw 1.5 lc rgb '#d62728'\nunset multiplot"
        }
    }
    psr {
        set corner [corner_of $first]
        set ripple [data $first psr psr_ripple.dat]
        set quiet [data $first psr psr_quiet.dat]
        set figures [measure::printed [data $first psr post.log]]
        foreach name {vb_pp_mv vb_window_from_ns vb_window_to_ns} {
            if {![dict exists $figures $name]} { error "the psr bench printed no $name" }
        }
        set from [dict get $figures vb_window_from_ns]
        set to [dict get $figures vb_window_to_ns]
        set words [format "VB %.2f mV pk-pk from %.1f to %.1f ns" [dict get $figures vb_pp_mv] $from $to]
        if {[dict exists $figures access_slowdown_pct]} {
            append words [format "; access %.2f %% slower than quiet" [dict get $figures access_slowdown_pct]]
        }
        set marks ""
        foreach at [list $from $to] { append marks "set arrow from $at, graph 0 to $at, graph 1 nohead dt 2 lc rgb 'gray40'\n" }
        set title [caption "Supply ripple 100 mV at 100 MHz from power-on, PD released at 51 ns: VDD and VB of column 0, $corner" \
            "signoff sim signoff/least.toml psr --corner $corner" $commit]
        gnuplot $out "set multiplot layout 2,1 title \"$title\"\nset xrange \[240:435\]\nset lmargin 10\nset offsets 0,0,graph 0.08,graph 0.08
set ylabel 'VDD (V)'\nset format x ''\nplot '$ripple' using (\$1*1e9):'v(vdd)' with lines lc 1
set ylabel 'VB (V)'\nset format x '%g'\nset xlabel 'time (ns) ($words)'\nset key top left horizontal\nset offsets 0,0,graph 0.3,graph 0.05\n$marks
plot '$ripple' using (\$1*1e9):'v(xmacro.xcol0.vb)' with lines lc 7 title 'under ripple', '$quiet' using (\$1*1e9):'v(xmacro.xcol0.vb)' with lines lc 2 title 'quiet supply at the ripple''s mean'
unset multiplot"
    }
    wake {
        set corner [corner_of $first]
        set file [data $first wake wake.dat]
        set figures [measure::printed [data $first wake post.log]]
        set signals {v(rdy) RDY v(xmacro.bok) BOK v(pd) PD}
        lassign [stacked $file $signals v(vio)] axes lines
        # PD falls at 51 ns (tb/wake.sp); the bench holds RST_N low to 25 ns from its uic start
        set marks ""
        foreach {name words} {t_wake_ns "first correct read" t_vb_settle_ns "VB within 5 mV"} {
            if {![dict exists $figures $name]} { error "the wake bench printed no $name" }
            set at [expr {51 + [dict get $figures $name]}]
            append marks "set arrow from $at, graph 0 to $at, graph 1 nohead dt 2 lc rgb 'gray40'\n"
            append marks "set label '[format "%s: release + %.1f ns" $words [dict get $figures $name]]' at $at, graph [expr {$name eq "t_wake_ns" ? 0.6 : 0.3}] left offset 0.5,0\n"
        }
        set title [caption "Wake-up: PD released at 51 ns, BOK, RDY and VB of column 0, $corner" \
            "signoff sim signoff/least.toml wake --corner $corner" $commit]
        gnuplot $out "set multiplot title \"$title\"\nset xrange \[30:400\]\nset lmargin 10\nset size 1,0.42\nset origin 0,0.43\nset format x ''\n$axes\n$lines
set size 1,0.45\nset origin 0,0\nset format x '%g'\nset xlabel 'time (ns)'\nset ylabel 'VB (V)'\nset ytics auto\nset yrange \[*:*\]\n$marks
plot '$file' using (\$1*1e9):'v(xmacro.xcol0.vb)' with lines lw 1.5 lc 7\nunset multiplot"
    }
    margin {
        # each sample's figures are in its run's post.log; the rows judge read-1 at ss_1v62_m40
        # (-40 and 85 C) and read-0 at ff_1v98_85
        array set values {}
        foreach run [glob -nocomplain -type d [file join $first spec margin *_sample_*]] {
            set where [regsub {_sample_\d+$} [file tail $run] {}]
            set figures [measure::printed [file join $run post.log]]
            foreach bit {1 0} corner {ss_1v62_m40 ff_1v98_85} {
                if {[string match $corner* $where]} {
                    if {![dict exists $figures read${bit}_margin_ua]} { error "no read${bit}_margin_ua in $run" }
                    lappend values($bit|[regsub {_temp_(.*)$} $where {, \1 C}]) [dict get $figures read${bit}_margin_ua]
                }
            }
        }
        set table [file join [file dirname $out] margin.tmp]
        set channel [open $table w]
        set parts {}
        set index 0
        foreach key [lsort [array names values]] {
            set numbers $values($key)
            set mean [expr {[tcl::mathop::+ {*}$numbers] / double([llength $numbers])}]
            set sigma [expr {sqrt([tcl::mathop::+ {*}[lmap x $numbers {expr {($x - $mean) ** 2}}]] / ([llength $numbers] - 1))}]
            lassign [split $key |] bit where
            puts $channel "value\n[join $numbers \n]\n\n"
            lappend parts [format "'%s' index %d using 1 bins binwidth=0.25 with boxes fs transparent solid 0.45 lc rgb '%s' title 'read-%s at %s: %d samples, mean %.2f, sigma %.2f uA'" \
                $table $index [lindex {#1f5fb4 #d62728 #2ca02c} $index] $bit $where [llength $numbers] $mean $sigma]
            incr index
        }
        close $channel
        if {$index == 0} { error "no run of the margin bench in $first" }
        set title [caption "Sense margin over mismatch samples: read-1 current less the reference, reference less read-0 leakage" \
            "signoff sim signoff/least.toml margin (its rows' corners, 40 samples each)" $commit]
        gnuplot $out "set title \"$title\"\nset xlabel 'margin (uA)'\nset ylabel 'samples'\nset key top right\nset xrange \[0:*\]\nset yrange \[0:*\]\nset offsets 0,0,graph 0.3,0\nplot [join $parts {, }]"
        file delete $table
    }
    loop {
        set gains {}
        set phases {}
        set index 0
        foreach folder $folders {
            set corner [corner_of $folder]
            foreach state {read1 read0} dash {1 2} {
                set file [data $folder loop loop_$state.dat]
                set style "with lines dt $dash lw 1 lc rgb '[lindex {#1f5fb4 #d62728 #2ca02c #9467bd #ff7f0e} $index]'"
                lappend gains "'$file' using 1:'gain_db' $style title '$corner, [string map {read {read of }} $state]'"
                # unwrapped past the jump from -180 to +180 near 2 GHz
                lappend phases "'$file' using 1:(\$1 > 1e8 && column('phase_deg') > 0 ? column('phase_deg') - 360 : column('phase_deg')) $style"
            }
            incr index
        }
        set title [caption "FVF loop gain (Middlebrook, opened at node A), read of 1 solid, read of 0 dashed" \
            "signoff sim signoff/least.toml loop --corner [corners $folders]" $commit]
        gnuplot $out "set multiplot layout 2,1 title \"$title\"\nset logscale x\nset xrange \[1e3:1e11\]\nset format x ''\nset lmargin 10
set key bottom left maxrows 5 font ',8'\nset ylabel 'gain (dB)'\nplot [join $gains {, }]
set key off\nset ylabel 'phase (deg)'\nset xtics ('1k' 1e3, '10k' 1e4, '100k' 1e5, '1M' 1e6, '10M' 1e7, '100M' 1e8, '1G' 1e9, '10G' 1e10, '100G' 1e11)
set xlabel 'frequency (Hz)'\nset yrange \[-270:0\]\nset ytics 45\nset arrow from graph 0, first -135 to graph 1, first -135 nohead lc rgb 'red' dt 2
set label 'phase at unity gain for a 45 deg margin' at 2e3, -125 tc rgb 'red'\nplot [join $phases {, }]\nunset multiplot"
    }
    access {
        set table [file join [file dirname $out] access.tmp]
        set channel [open $table w]
        puts $channel "index corner rise fall model_rise model_fall"
        set index 0
        foreach folder $folders {
            set log [file join [run_folder $folder model] command.log]
            if {[catch {measure::printed $log} figures]} { close $channel ; error $figures }
            set row [list $index [corner_of $folder]]
            foreach name {access_rise_ns access_fall_ns model_access_rise_ns model_access_fall_ns} {
                if {![dict exists $figures $name]} { close $channel ; error "no $name in $log" }
                lappend row [dict get $figures $name]
            }
            puts $channel $row
            incr index
        }
        close $channel
        set title [caption "Read access, CLK rise to Q, rising and falling bit: transistor read bench and model" \
            "signoff sim signoff/least.toml model --corner [corners $folders]" $commit]
        gnuplot $out "set title \"$title\"\nset ylabel 'access (ns)'\nset yrange \[0:11\]\nset xrange \[-0.6:$index-0.4\]\nset key bottom right
set arrow from graph 0, first 10 to graph 1, first 10 nohead lc rgb 'red' dt 2\nset label 'limit 10 ns' at graph 0.02, first 10.3 tc rgb 'red'
plot '$table' using (\$1-0.15):'rise':xtic(2) with points pt 7 ps 1.5 lc 1 title 'transistors, Q rising', '' using (\$1-0.05):'fall' with points pt 5 ps 1.5 lc 2 title 'transistors, Q falling', \
'' using (\$1+0.05):'model_rise' with points pt 6 ps 1.5 lc 1 title 'model, Q rising', '' using (\$1+0.15):'model_fall' with points pt 4 ps 1.5 lc 2 title 'model, Q falling'"
        file delete $table
    }
    default { error "unknown plot $plot: read psr wake margin loop access" }
}
puts "$out: [file size $out] bytes"
