lst_column, extracted, awake and idle: the small-signal load that one column puts on each shared line
.include cells/lst_column.sp

vsupply vdd 0 {vdd}

* bias current: nfet mirror sinking 10 uA
vbench bench 0 {vdd}
iref bench mirror_in 10u
xmirror_in mirror_in mirror_in 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out ibias mirror_in 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vbe be 0 {vdd}
vbe_n be_n 0 0
xibias ibias be be_n pbias bok vdd 0 lst_ibias
xreplica pbias be be_n refp vdd 0 lst_replica

* probes at the column's pins: the load is the current into the pin over the pin's voltage, at 1 MHz
vpb pbias pb dc 0 ac 0
vrf refp rf dc 0 ac 0
vpch pch 0 {vdd} ac 0
vrwl rwl0 0 0 ac 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
xcol rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wbl wblb pch be be_n pb rf out vdd 0 lst_column

.control
let w = 2 * pi * 1e6
alter @vpb[acmag] = 1
ac lin 1 1meg 1meg
let pbias_ff = 1e15 * imag(i(vpb) / v(pb)) / w
print pbias_ff
alter @vpb[acmag] = 0
alter @vrf[acmag] = 1
ac lin 1 1meg 1meg
let refp_ff = 1e15 * imag(i(vrf) / v(rf)) / w
print refp_ff
alter @vrf[acmag] = 0
alter @vpch[acmag] = 1
ac lin 1 1meg 1meg
let pch_n_ff = 1e15 * imag(-i(vpch) / v(pch)) / w
print pch_n_ff
alter @vpch[acmag] = 0
alter @vrwl[acmag] = 1
ac lin 1 1meg 1meg
let rwl_idle_ff = 1e15 * imag(-i(vrwl) / v(rwl0)) / w
print rwl_idle_ff
* the selected wordline, high
op
let vd = v(vdd)
alter @vrwl[dc] = $&vd
ac lin 1 1meg 1meg
let rwl_selected_ff = 1e15 * imag(-i(vrwl) / v(rwl0)) / w
print rwl_selected_ff
.endc
.end
