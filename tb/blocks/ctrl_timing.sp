control, timing and one data out: write, reads, power-down with inputs toggling, wake
* supplies: control and data out on vdd, timing on vdd_timing, bias and replica on vdd_bias,
* drivers, stand-ins and loads on vio
vsupply vdd 0 {vdd}
vtiming vdd_timing 0 {vdd}
vbias vdd_bias 0 {vdd}
vio vio 0 {vdd}

* ideal edges into kit inverters; each *_n source carries the complement of its pin
* clock 50 MHz rising at 10 ns + k 20 ns; inputs change at the falling edges
* c2 write, c3 read a0=1, c4 read a0=0, c5 write, c6 read a0=1 with EN falling after it,
* power-down 160 to 220 ns with CE, WE, A0, D0 toggling, EN back at 280, c14 read a0=0, c15 read a0=1
vclk_n clk_n 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
vce_n ce_n 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 140n 0 140.1n {vdd} 175n {vdd} 175.1n 0 185n 0 185.1n
+ {vdd} 195n {vdd} 195.1n 0 205n 0 205.1n {vdd} 215n {vdd} 215.1n 0)
vwe_n we_n 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0 120n 0 120.1n
+ {vdd} 175n {vdd} 175.1n 0 185n 0 185.1n {vdd} 195n {vdd} 195.1n 0 205n 0 205.1n {vdd} 215n
+ {vdd} 215.1n 0 280n 0 280.1n {vdd})
va0_n a0_n 0 pwl(0 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0 165n 0 165.1n {vdd} 175n {vdd} 175.1n
+ 0 185n 0 185.1n {vdd} 195n {vdd} 195.1n 0 205n 0 205.1n {vdd} 215n {vdd} 215.1n 0 280n 0
+ 280.1n {vdd} 300n {vdd} 300.1n 0)
vd0_n d0_n 0 pwl(0 0 100n 0 100.1n {vdd} 175n {vdd} 175.1n 0 185n 0 185.1n {vdd} 195n {vdd}
+ 195.1n 0 205n 0 205.1n {vdd} 215n {vdd} 215.1n 0)
ven_n en_n 0 pwl(0 0 140n 0 140.1n {vdd} 280n {vdd} 280.1n 0)
vcken_n cken_n 0 pwl(0 0 160n 0 160.1n {vdd} 220n {vdd} 220.1n 0)
vbe_n be_n 0 pwl(0 0 160n 0 160.1n {vdd} 220n {vdd} 220.1n 0)
va1_n a1_n 0 0
va2_n a2_n 0 {vdd}
va3_n a3_n 0 0
vd1_n d1_n 0 0

xdrv_clk clk_n 0 0 vio vio clk sky130_fd_sc_hd__inv_4
xdrv_ce ce_n 0 0 vio vio ce sky130_fd_sc_hd__inv_2
xdrv_we we_n 0 0 vio vio we sky130_fd_sc_hd__inv_2
xdrv_en en_n 0 0 vio vio en sky130_fd_sc_hd__inv_2
xdrv_cken cken_n 0 0 vio vio cken sky130_fd_sc_hd__inv_2
xdrv_be be_n 0 0 vio vio be sky130_fd_sc_hd__inv_2
xdrv_a0 a0_n 0 0 vio vio a0 sky130_fd_sc_hd__inv_2
xdrv_a1 a1_n 0 0 vio vio a1 sky130_fd_sc_hd__inv_2
xdrv_a2 a2_n 0 0 vio vio a2 sky130_fd_sc_hd__inv_2
xdrv_a3 a3_n 0 0 vio vio a3 sky130_fd_sc_hd__inv_2
xdrv_d0 d0_n 0 0 vio vio d0 sky130_fd_sc_hd__inv_2
xdrv_d1 d1_n 0 0 vio vio d1 sky130_fd_sc_hd__inv_2

* bias current: 40 uA mirrored by an nfet, 0.5 pF of pin capacitance
iref vio bias_gate 40u
xbias_ref bias_gate bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbias_out ibias bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
cpin ibias 0 0.5p

* blocks
xibias ibias be be_n pbias bok vdd_bias 0 lst_ibias
xreplica pbias be be_n refp vdd_bias 0 lst_replica
xctrl clk cken en ce we a0 a1 a2 a3 d0 d1 d0 d1 d0 d1 d0 d1 d0 d1 d0 d1 d0 d1 d0 d1
+ dwlf al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ rclk wclk wlclk wde pch_n vdd 0 lst_ctrl
xtiming wlclk rclk be be_n pbias refp dwlf se vdd_timing 0 lst_timing
xdout out se cken q vdd 0 lst_dout

* loads of the blocks not present
* estimated: 16 row-decoder clock gates (2.6 fF) and 48 um of line each
crclk rclk 0 49f
cwclk wclk 0 49f
* estimated: 16 write-driver enables (1.5 fF) and 80 um of line
cwde wde 0 36f
* estimated: 16 precharges (3 pfet gates, 3.5 fF) and 80 um of line
cpch pch_n 0 68f
* estimated: 15 more data-out strobe inputs (3 fF) and 80 um of line
cse se 0 57f
* estimated: 15 more write-driver data inputs per bit line, predecoder inputs
cal0 al0 0 4f
cdl0 dl0 0 3f

* stand-in for a column's comparator output: the latched a0 while the dummy wordline is high,
* on writes too
xcolumn al0 dwlf 0 0 vio vio out sky130_fd_sc_hd__and2_1

* output load: a kit buffer input and 10 fF
xload q 0 0 vio vio qb sky130_fd_sc_hd__buf_2
cload q 0 10f

.ic v(xctrl.ckl)=0 v(xctrl.cklb)={vdd} v(xdout.x)=0

.control
tran 20p 325n
let half = v(vio)[0] / 2
let t_clk = -1
let t_rclk = -1
let t_se = -1
let t_q = -1
let t_dwl = -1
let f_dwlf = -1
let f_pch = -1
let f_wde = -1
let r_le = -1

* clock to read wordline clock, strobe and Q, read of a 1 at c3 (70 ns)
meas tran t_clk when v(clk)=$&half rise=1 td=69n
meas tran t_rclk when v(rclk)=$&half rise=1 td=69n
meas tran t_se when v(se)=$&half rise=1 td=69n
meas tran t_q when v(q)=$&half rise=1 td=69n
meas tran t_dwl when v(dwlf)=$&half rise=1 td=69n
if (t_clk gt 69e-9) and (t_rclk gt t_clk) and (t_se gt t_rclk) and (t_q gt t_se) and (t_dwl gt t_clk)
  let t_clk_rclk_ns = (t_rclk - t_clk) * 1e9
  let t_clk_se_ns = (t_se - t_clk) * 1e9
  let t_se_q_ns = (t_q - t_se) * 1e9
  let t_clk_dwlf_ns = (t_dwl - t_clk) * 1e9
  echo "t_clk_rclk_ns = $&t_clk_rclk_ns"
  echo "t_clk_se_ns = $&t_clk_se_ns"
  echo "t_se_q_ns = $&t_se_q_ns"
  echo "t_clk_dwlf_ns = $&t_clk_dwlf_ns"
else
  echo "read edges missing at c3"
end

* orderings after a write (c2, 50 ns): precharge, write enable and latch opening follow DWLF's fall
meas tran f_dwlf when v(dwlf)=$&half fall=1 td=59n
meas tran f_pch when v(pch_n)=$&half fall=1 td=59n
meas tran f_wde when v(wde)=$&half fall=1 td=59n
meas tran r_le when v(xctrl.le)=$&half rise=1 td=59n
if (f_dwlf gt 59e-9) and (f_pch gt 59e-9) and (f_wde gt 59e-9) and (r_le gt 59e-9)
  let pch_after_dwlf_ns = (f_pch - f_dwlf) * 1e9
  let wde_after_dwlf_ns = (f_wde - f_dwlf) * 1e9
  let le_after_dwlf_ns = (r_le - f_dwlf) * 1e9
  echo "pch_after_dwlf_ns = $&pch_after_dwlf_ns"
  echo "wde_after_dwlf_ns = $&wde_after_dwlf_ns"
  echo "le_after_dwlf_ns = $&le_after_dwlf_ns"
else
  echo "write edges missing at c2"
end

* power-down: latch enable, wordline clock and strobe stay low, current over two clock periods
meas tran le_pd max v(xctrl.le) from=162n to=218n
meas tran wl_pd max v(wlclk) from=162n to=218n
meas tran se_pd max v(se) from=162n to=218n
meas tran ipd avg i(vsupply) from=178n to=218n
meas tran ipd_timing avg i(vtiming) from=178n to=218n
meas tran ipd_bias avg i(vbias) from=178n to=218n
let i_pd_ua = -ipd * 1e6
let i_pd_timing_ua = -ipd_timing * 1e6
let i_pd_bias_ua = -ipd_bias * 1e6
echo "le_pd_max_v = $&le_pd"
echo "wlclk_pd_max_v = $&wl_pd"
echo "se_pd_max_v = $&se_pd"
echo "i_pd_ua = $&i_pd_ua"
echo "i_pd_timing_ua = $&i_pd_timing_ua"
echo "i_pd_bias_ua = $&i_pd_bias_ua"

* Q at the end of each cycle, low in power-down
let errors = 0
compose samples values 79.5n 99.5n 119.5n 139.5n 150n 190n 250n 299.5n 319.5n
compose expected values 1 0 0 1 1 0 0 0 1
let k = 0
while k < 9
  let at = samples[k]
  let level = -1
  meas tran level find v(q) at=$&at
  if (level lt -0.1) or ((level gt half) ne expected[k])
    let errors = errors + 1
  end
  let k = k + 1
end
echo "q_errors = $&errors"
.endc
.end
