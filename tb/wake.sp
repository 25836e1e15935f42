LEAST macro: wake-up from power-down with a read every cycle
.include cells/lst_column.sp
.include cells/lst_macro.sp
.include tb/drivers.sp
.include tb/stim/wake.sp
.include tb/stim/ic_wake.sp

* PD held from power-on and released 1 ns after the CLK rise at 50 ns, the latest phase
vsupply vdd_source 0 {vdd}
vclk_n clk_n 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
vrst_n rst_n_n 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
vpd_n pd_n 0 pwl(0 0 51n 0 51.1n {vdd})

.save v(clk) v(rdy) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)
+ v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.se) v(xmacro.be) v(xmacro.bok) v(xmacro.pbias)
+ v(xmacro.refp) v(xmacro.xcol0.vb) i(vsupply)

.control
tran 0.5n 490n 0 0.5n uic
let half = @vio[dc] / 2
let release = 51e-9

* reads accepted with RDY high must all be right, from the first on; Q is sampled at the
* access limit of 10 ns; the words hold the checkerboard with bit 0 cleared
let first = -1
let wrong = 0
let cycle = 2
while cycle < 24
  let address = cycle % 16
  let rise = 10e-9 + cycle * 20e-9
  let ready = -99
  meas tran ready find v(rdy) at=$&rise
  if ready lt -50
    echo "no sample of rdy"
    quit 1
  end
  if ready gt half
    let sample = rise + 10e-9
    let errors = 0
    let bit = 0
    while bit < 16
      let expected = ((bit + address) % 2) * (bit ne 0)
      let level = -99
      meas tran level find v(q$&bit) at=$&sample
      if level lt -50
        echo "no sample of q$&bit"
        quit 1
      end
      let errors = errors + ((level gt half) ne expected)
      let bit = bit + 1
    end
    if errors gt 0
      let wrong = wrong + 1
    end
    if first lt 0
      let first = sample - release
    end
  end
  let cycle = cycle + 1
end
echo "wrong_reads = $&wrong"
if (first gt 0) and (wrong eq 0)
  let t_wake_ns = first * 1e9
  echo "t_wake_ns = $&t_wake_ns"
end

* VB of column 0 at the start of each access, against its awake value (the mean of the last
* three starts); column 0 holds 0 in every word, so reads leave its input at the idle current
* and VB moves only with the bias, and VB is sampled just ahead of each CLK rise
let starts = vector(22)
let cycle = 2
while cycle < 24
  let start = 10e-9 + cycle * 20e-9 - 0.05e-9
  let vb_start = -99
  meas tran vb_start find v(xmacro.xcol0.vb) at=$&start
  if vb_start lt -50
    echo "no sample of vb"
    quit 1
  end
  let starts[cycle - 2] = vb_start
  let cycle = cycle + 1
end
let vb_awake = (starts[19] + starts[20] + starts[21]) / 3
let vb_release = -99
meas tran vb_release find v(xmacro.xcol0.vb) at=$&release
let settled = -1
let cycle = 23
while cycle ge 2
  if abs(starts[cycle - 2] - vb_awake) gt 5e-3
    break
  end
  let settled = 10e-9 + cycle * 20e-9
  let cycle = cycle - 1
end
echo "vb_awake_v = $&vb_awake"
if (vb_awake gt 0.3) and (vb_release gt -50) and (vb_release lt vb_awake / 2) and (settled gt release)
  let t_vb_settle_ns = (settled - release) * 1e9
  echo "t_vb_settle_ns = $&t_vb_settle_ns"
end
.endc
.end
