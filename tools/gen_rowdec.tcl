#!/usr/bin/env tclsh
# types out cells/lst_rowdec.sp: tclsh tools/gen_rowdec.tcl > cells/lst_rowdec.sp

proc geometry {w} {
    set a [format %.2f [expr {0.29 * $w}]]
    set p [format %.2f [expr {2 * ($w + 0.29)}]]
    return "w=$w l=LEN ad=$a as=$a pd=$p ps=$p"
}

proc nfet {name d g s w {l 0.15}} {
    puts "$name $d $g $s VSS sky130_fd_pr__nfet_01v8 [string map [list LEN $l] [geometry $w]]"
}

proc pfet {name d g s w {l 0.2}} {
    puts "$name $d $g $s VDD sky130_fd_pr__pfet_01v8 [string map [list LEN $l] [geometry $w]]"
}

set ports "A0 A1 A2 A3 RCLK WCLK"
for {set k 0} {$k < 16} {incr k} { append ports " RWL$k" }
for {set k 0} {$k < 16} {incr k} { append ports " WWL$k" }
puts "* typed out by tools/gen_rowdec.tcl"
puts ".subckt lst_rowdec $ports VDD VSS"

puts ""
puts "* address complements"
puts "* pfets l 0.2 in this block: l 0.15 leaks 30 to 50 nA/um at ff 85 c"
for {set b 0} {$b < 4} {incr b} {
    pfet xa${b}_p A${b}_N A$b VDD 0.84
    nfet xa${b}_n A${b}_N A$b VSS 0.42
}

# predecode: P01_i is high when {A1 A0} = i, P23_j when {A3 A2} = j
foreach {group low high} {01 0 1 23 2 3} {
    puts ""
    puts "* predecode A$high A$low"
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {($i & 1) ? "A$low" : "A${low}_N"}]
        set y [expr {($i & 2) ? "A$high" : "A${high}_N"}]
        set net P${group}_$i
        pfet x${net}_pa ${net}_N $x VDD 0.84
        pfet x${net}_pb ${net}_N $y VDD 0.84
        nfet x${net}_na ${net}_N $x ${net}_S 0.84
        nfet x${net}_nb ${net}_S $y VSS 0.84
        if {$group eq "01" && $i == 0} { puts "* drives 8 row gates and 48 um of wire" }
        pfet x${net}_p $net ${net}_N VDD 2.0
        nfet x${net}_n $net ${net}_N VSS 1.0
        if {$group eq "01" && $i == 0} { puts "* estimated wire: 48 um" }
        puts "c${net} $net VSS 7.2f"
    }
}

puts ""
puts "* clock lines"
puts "* estimated wire: 48 um each"
puts "cRCLK RCLK VSS 7.2f"
puts "cWCLK WCLK VSS 7.2f"

foreach {port clock drive_p drive_n} {RWL RCLK 6 3 WWL WCLK 3 1.5} {
    for {set k 0} {$k < 16} {incr k} {
        set i [expr {$k % 4}]
        set j [expr {$k / 4}]
        set net ${port}${k}
        puts ""
        puts "* $port$k"
        if {$k == 0} { puts "* clock at the top of the stack: it arrives last" }
        nfet x${net}_nc ${net}_N $clock ${net}_S1 1.0
        nfet x${net}_nh ${net}_S1 P23_$j ${net}_S2 1.0
        nfet x${net}_nl ${net}_S2 P01_$i VSS 1.0
        pfet x${net}_pc ${net}_N $clock VDD 1.0
        pfet x${net}_ph ${net}_N P23_$j VDD 1.0
        pfet x${net}_pl ${net}_N P01_$i VDD 1.0
        if {$k == 0 && $port eq "RWL"} { puts "* driver: 16 read gates of 2.3 fF and 12 fF of wire" }
        if {$k == 0 && $port eq "WWL"} { puts "* driver: 16 pairs of access gates (0.76 fF) and 12 fF of wire" }
        pfet x${net}_p $net ${net}_N VDD $drive_p
        nfet x${net}_n $net ${net}_N VSS $drive_n
    }
}
puts ".ends"
