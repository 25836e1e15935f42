LEAST macro: checkerboard and its inverse written to 16 words and read back
.include cells/lst_column.sp
.include cells/lst_macro.sp
.include tb/drivers.sp
.include tb/stim/macro.sp
.include tb/stim/ic_zero.sp

* clock 50 MHz, rising at 10 ns + k 20 ns; reset released at 25 ns; PD held low
vsupply vdd_source 0 {vdd}
vclk_n clk_n 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
vrst_n rst_n_n 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
vpd_n pd_n 0 pwl(0 0 51n 0 51.1n {vdd})

.save v(clk) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) v(q15) v(xmacro.se) v(xmacro.rwl0) v(xmacro.rwl1) v(xmacro.wwl0) v(xmacro.wwl1)
+ v(xmacro.out0) v(xmacro.out1) v(xmacro.out2) v(xmacro.out3) v(xmacro.out4) v(xmacro.out5)
+ v(xmacro.out6) v(xmacro.out7) v(xmacro.out8) v(xmacro.out9) v(xmacro.out10) v(xmacro.out11)
+ v(xmacro.out12) v(xmacro.out13) v(xmacro.out14) v(xmacro.out15) v(xmacro.pch_n) v(xmacro.dwlf)
+ v(xmacro.xcol0.rbl) v(xmacro.wbl0) v(xmacro.wblb0) i(vsupply)

.control
tran 0.5n 1545n 0 0.5n uic
let half = @vio[dc] / 2

* reads: cycles 28 to 43 (checkerboard) and 60 to 75 (inverse); cycle k rises at 10 ns + k 20 ns
let errors = 0
let worst = 0
let slack = 1
let edges_missing = 0
let cycle = 28
while cycle < 76
  if cycle eq 44
    let cycle = 60
  end
  let address = cycle % 16
  let inverse = cycle ge 60
  let rise = 10e-9 + cycle * 20e-9
  let sample = rise + 19.5e-9
  let timed = (cycle ne 28) and (cycle ne 60)

  let se_time = -1
  meas tran se_time when v(xmacro.se)=$&half rise=1 td=$&rise
  if (se_time lt 0) or (se_time gt rise + 10e-9)
    let slack = -20e-9
  end

  let bit = 0
  while bit < 16
    let expected = (bit + address + inverse) % 2
    let level = -99
    meas tran level find v(q$&bit) at=$&sample
    if level lt -50
      echo "no sample of q$&bit"
      quit 1
    end
    let errors = errors + ((level gt half) ne expected)

    if timed
      let q_time = -1
      meas tran q_time when v(q$&bit)=$&half cross=1 td=$&rise
      if (q_time lt 0) or (q_time gt rise + 20e-9)
        let edges_missing = edges_missing + 1
      else
        if q_time - rise gt worst
          let worst = q_time - rise
        end
      end
    end

    if expected
      let out_time = -1
      meas tran out_time when v(xmacro.out$&bit)=$&half rise=1 td=$&rise
      if out_time lt 0
        let slack = -20e-9
      else
        if se_time - out_time lt slack
          let slack = se_time - out_time
        end
      end
    end
    let bit = bit + 1
  end
  let cycle = cycle + 1
end

* Q changes once per read: from the second read on, 30 edges a bit
let first = 10e-9 + 29 * 20e-9
let extra = 0
let bit = 0
while bit < 16
  let high = v(q$&bit) gt half
  let points = length(high)
  let after = time gt first
  let changes = abs(high[1,points-1] - high[0,points-2]) * after[1,points-1]
  * mean times length leaves a rounding residue; the count is whole
  let count = floor(mean(changes) * length(changes) + 0.5)
  let extra = extra + abs(count - 30)
  let bit = bit + 1
end

let bit_errors = errors + edges_missing
let t_access_ns = worst * 1e9
let se_slack_ns = slack * 1e9
let q_extra_edges = extra
echo "bit_errors = $&bit_errors"
echo "q_extra_edges = $&q_extra_edges"
echo "se_slack_ns = $&se_slack_ns"
if (edges_missing eq 0) and (worst gt 0)
  echo "t_access_ns = $&t_access_ns"
end
.endc
.end
