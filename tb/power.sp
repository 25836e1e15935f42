LEAST macro: active power, alternating write and read at 50 MHz
.include cells/lst_column.sp
.include cells/lst_macro.sp
.include tb/drivers.sp
.include tb/stim/power.sp
.include tb/stim/ic_checker.sp

vsupply vdd_source 0 {vdd}
vclk_n clk_n 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
vrst_n rst_n_n 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
vpd_n pd_n 0 pwl(0 0 51n 0 51.1n {vdd})

.save v(clk) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) v(q15) v(xmacro.se) i(vsupply) i(vlogic) v(vdd_source) v(vddl_source)

.control
tran 0.5n 905n 0 0.5n uic
let half = @vio[dc] / 2

* steps 0 to 15: cycle 12 + 2 step writes, the next cycle reads the row of the step before,
* which holds the data (bit + step - 1) mod 2; step 0 reads word 8 as preloaded
let errors = 0
let step = 0
while step < 16
  let rise = 10e-9 + (13 + 2 * step) * 20e-9
  let sample = rise + 19.5e-9
  let bit = 0
  while bit < 16
    let expected = (bit + step + 1) % 2
    if step eq 0
      let expected = bit % 2
    end
    let level = -99
    meas tran level find v(q$&bit) at=$&sample
    if level lt -50
      echo "no sample of q$&bit"
      quit 1
    end
    let errors = errors + ((level gt half) ne expected)
    let bit = bit + 1
  end
  let step = step + 1
end

* average supply power over the 32 access cycles, macro and sequencer
let power = v(vdd_source) * (-i(vsupply)) + v(vddl_source) * (-i(vlogic))
let p_active = -1
meas tran p_active avg power from=250n to=890n
if p_active le 0
  echo "no supply power"
  quit 1
end
let p_active_mw = p_active * 1e3
let bit_errors = errors
echo "bit_errors = $&bit_errors"
echo "p_active_mw = $&p_active_mw"
.endc
.end
