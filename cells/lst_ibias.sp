.subckt lst_ibias IBIAS BE BE_N PBIAS BOK VDD VSS

* enable complement, drives every column's switches
* every pfet at l 0.25 or more: at l 0.15 an off pfet leaks 50 nA/um at ff, 85 C
xbe_p BE_N BE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbe_n BE_N BE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pin diode, the columns' m5 with its switch; the pin opens in power-down
* 40 uA in four of the earlier 10 uA diode: the line settles through 1/gm0 plus the isolation,
* and at 10 uA that was a 150 ns tail at sf, 85 C, here about 50 ns; repeated, not widened, so
* pbias and every column current stay as they were
* switches at the columns' current per width, so their drop matches m5's
xsw_0 SWITCHED BE_N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_1 SWITCHED BE_N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_2 SWITCHED BE_N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_3 SWITCHED BE_N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm0_0 IBIAS IBIAS SWITCHED VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm0_1 IBIAS IBIAS SWITCHED VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm0_2 IBIAS IBIAS SWITCHED VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm0_3 IBIAS IBIAS SWITCHED VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pin isolation
* pbias rests on 7.8 pF of gate load to vdd, about 9.4 pF with the drawn wiring; about 3 kohm
* keeps the pin's 0.5 pF to vss, which lags the supply, off the line under ripple
* on from bok only: while pbias is still high it would feed the pin and hide the pin current
xisolate IBIAS BOK PBIAS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
* bypass, closed between start-up and bok so the pin diode settles pbias
* nfet alone: pbias is under vdd - 0.9 V whenever it is closed
xbypass_n IBIAS BYPASS PBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate capacitance to vdd, about 0.14 pF
xcap VDD PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* power-down: pbias to vdd
xpull_pbias PBIAS BE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up pull-down, proportional to the line's shortfall against 95 % of the pin copy
* gain 67: up to 0.33 mA while far off, fading to nothing as the line nears the pin
* sized to the line's load, 90 um2 of gate a column: at gain 40 bok came 50 ns later at ss
* at 90 % the line was left 9 mV high at sf, 85 C, for the pin's 50 ns tail to close; at 98 %
* with the 10 uA pin it overshot
xshort_p SHORT PBIAS DETECT VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xshort_n SHORT REFN VSS VSS sky130_fd_pr__nfet_01v8 w=2.375 l=1 ad=0.69 as=0.69 pd=5.33 ps=5.33
xshort_diode SHORT SHORT DETECT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshort_mirror PULL_DIODE SHORT DETECT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpull_diode PULL_DIODE PULL_DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull PBIAS PULL_DIODE PULL_S VSS sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
* on from the pin flag to bok only
xpull_enable PULL_S START VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xhold_pull PULL_DIODE BE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* current detectors
xsw_detect DETECT BE_N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pin current copy, an eighth of m0: 5 uA keeps the flags' lag near 1 ns
xcopy REFN IBIAS DETECT VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrefn REFN REFN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.72 as=0.72 pd=5.58 ps=5.58
* pin flag: sink of twice the copy against a weak pull-up, low while the pin current flows
xpin_n PIN_FLAG REFN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpin_p PIN_FLAG VSS DETECT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* line flag: high once the pbias line gives 80 % of the copy
xline_p LINE_FLAG PBIAS DETECT VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xline_n LINE_FLAG REFN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-down: flags and copy to defined levels
xhold_pin PIN_FLAG BE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_line LINE_FLAG BE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_refn REFN BE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* flag inverters
xpinok_p PIN_OK PIN_FLAG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpinok_n PIN_OK PIN_FLAG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlow_p LINE_LOW LINE_FLAG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlow_n LINE_LOW LINE_FLAG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlineok_p LINE_OK LINE_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlineok_n LINE_OK LINE_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pin settled: about 10 ns after the pin current appears, the copy discharges a small node
* the pull-down must not chase the pin while the pin itself is still rising; at 40 uA the pin
* settles in about 8 ns, and at w 0.42 the wait took 25 ns
xwait_p WAIT BE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwait_n WAIT REFN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwait_cap VSS WAIT VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1.6 ad=0.43 as=0.43 pd=3.58 ps=3.58
xsettled_p SETTLED WAIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsettled_n SETTLED WAIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start = be and settled and bok_n
xstart_p1 START_N BE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_p2 START_N SETTLED VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_p3 START_N BOK_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_n1 START_N BE START_S1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_n2 START_S1 SETTLED START_S2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_n3 START_S2 BOK_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_ip START START_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xstart_in START START_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias good, held once set: ok = (pin_ok and line_ok) or bok, ready_n = not (be and ok)
* the hold keeps supply ripple, which moves the pin copy, from dropping bok and the pin isolation
xok_p1 OK_N BOK OK_P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok_p2 OK_P PIN_OK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok_p3 OK_P LINE_OK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok_n1 OK_N BOK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok_n2 OK_N PIN_OK OK_S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok_n3 OK_S LINE_OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok_ip OK OK_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xok_in OK OK_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xready_p1 READY_N BE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xready_p2 READY_N OK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xready_n1 READY_N BE READY_S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xready_n2 READY_S OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bok delay: the rise waits about 30 ns while the bypass settles pbias, the fall is at once
* charge from a 0.5 uA source on pbias into about 50 fF
xlimit LIMIT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdelay_p DELAY READY_N LIMIT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay_n DELAY READY_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pfet gate: inverted over the whole ramp up to the inverter's trip
xdelay_cap VDD DELAY VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbok_ip BOK_N DELAY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbok_in BOK_N DELAY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbok_op BOK BOK_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbok_on BOK BOK_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bypass_n = not (be and line_ok and bok_n)
xbypass_p1 BYPASS_N BE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbypass_p2 BYPASS_N LINE_OK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbypass_p3 BYPASS_N BOK_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbypass_n1 BYPASS_N BE BYPASS_S1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbypass_n2 BYPASS_S1 LINE_OK BYPASS_S2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbypass_n3 BYPASS_S2 BOK_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbypass_ip BYPASS BYPASS_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbypass_in BYPASS BYPASS_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
