LEAST macro: reads under 100 mV of supply ripple at 100 MHz, then on a quiet supply at its mean
.include cells/lst_column.sp
.include cells/lst_macro.sp
.include tb/drivers.sp
.include tb/stim/psr.sp
.include tb/stim/ic_checker.sp

* ripple from vdd to vdd + 0.1 V with 200 ps edges, from 240 ns on, after the wake-up; the
* clock period of 21.25 ns steps its phase
vsupply vdd_source 0 pulse({vdd} {vdd+0.1} 240.3n 0.2n 0.2n 4.8n 10n)
vclk_n clk_n 0 pulse({vdd} 0 10n 0.1n 0.1n 10.525n 21.25n)
vrst_n rst_n_n 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
vpd_n pd_n 0 pwl(0 0 51n 0 51.1n {vdd})

.save v(clk) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) v(q15) v(xmacro.se) v(xmacro.xcol0.vb) v(vdd)

.control
* loop state in variables: each run makes a new plot, and vectors stay with their plot
set runs = 0
while $runs < 2
  if $runs eq 1
    let quiet = @vio[dc] + 0.05
    alter @vsupply[pulse] = [ $&quiet $&quiet 0 2e-10 2e-10 4.8e-9 1e-8 ]
  end
  tran 0.25n 435n 0 0.25n uic
  let half = @vio[dc] / 2

  * reads of words 0 to 7 at cycles 12 to 19; from the second on every bit changes
  let worst = 0
  let errors = 0
  let cycle = 12
  while cycle < 20
    let address = cycle - 12
    let rise = 10e-9 + cycle * 21.25e-9
    let sample = rise + 21e-9
    let bit = 0
    while bit < 16
      let expected = (bit + address) % 2
      let level = -99
      meas tran level find v(q$&bit) at=$&sample
      if level lt -50
        echo "no sample of q$&bit"
        quit 1
      end
      let wrong = (level gt half) ne expected
      if cycle gt 12
        let q_time = -1
        meas tran q_time when v(q$&bit)=$&half cross=1 td=$&rise
        if (q_time lt 0) or (q_time gt rise + 21.25e-9)
          let wrong = 1
        else
          if q_time - rise gt worst
            let worst = q_time - rise
          end
        end
      end
      let errors = errors + wrong
      let bit = bit + 1
    end
    let cycle = cycle + 1
  end
  if $runs eq 0
    set access_rippled = "$&worst"
    set errors_rippled = "$&errors"
  else
    set access_quiet = "$&worst"
  end

  if $runs eq 0
    let vb_max = -1
    meas tran vb_max max v(xmacro.xcol0.vb) from=265n to=435n
    let vb_min = -1
    meas tran vb_min min v(xmacro.xcol0.vb) from=265n to=435n
    if (vb_max lt 0) or (vb_min lt 0)
      echo "no VB range"
      quit 1
    end
    let vb_pp = (vb_max - vb_min) * 1e3
    set vb_pp_mv = "$&vb_pp"
  end
  let next = $runs + 1
  set runs = "$&next"
end

let rippled = $access_rippled
let quiet = $access_quiet
echo "bit_errors = $errors_rippled"
echo "vb_pp_mv = $vb_pp_mv"
if (rippled gt 0) and (quiet gt 0)
  let access_slowdown_pct = (rippled / quiet - 1) * 100
  let t_ripple_ns = rippled * 1e9
  let t_quiet_ns = quiet * 1e9
  echo "t_ripple_ns = $&t_ripple_ns"
  echo "t_quiet_ns = $&t_quiet_ns"
  echo "access_slowdown_pct = $&access_slowdown_pct"
end
.endc
.end
