LEAST macro: power-down entered during a write, 1 us with clock and inputs running, read back
.include cells/lst_column.sp
.include cells/lst_macro.sp
.include tb/drivers.sp
.include tb/stim/pd.sp
.include tb/stim/ic_checker.sp

* PD rises 3 ns into the write of cycle 12 and falls 1 us later
vsupply vdd_source 0 {vdd}
vclk_n clk_n 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
vrst_n rst_n_n 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
vpd_n pd_n 0 pwl(0 0 51n 0 51.1n {vdd} 253n {vdd} 253.1n 0 1253n 0 1253.1n {vdd})

.save v(clk) v(rdy) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)
+ v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.se) v(xmacro.be) v(xmacro.rclk) v(xmacro.wclk)
+ i(vsupply) i(vpin_meter)

.control
tran 0.5n 1775n 0 0.5n uic
let half = @vio[dc] / 2

* every word read back after release; word 5 holds the inverse written as PD rose
let errors = 0
let cycle = 72
while cycle < 88
  let address = cycle % 16
  let inverse = address eq 5
  let sample = 10e-9 + cycle * 20e-9 + 19.5e-9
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
    let bit = bit + 1
  end
  let cycle = cycle + 1
end

* wordline clocks while in power-down, after the access in flight
let clocked = (v(xmacro.rclk) gt half) or (v(xmacro.wclk) gt half)
let window = (time gt 400n) and (time lt 1250n)
let wl_samples = clocked * window
let wordline_samples = floor(mean(wl_samples) * length(wl_samples) + 0.5)

* currents over the last 750 ns of power-down: VDD alone, and the IBIAS pin
let i_pd = 1
meas tran i_pd avg i(vsupply) from=500n to=1250n
let i_pin = 99
meas tran i_pin avg i(vpin_meter) from=500n to=1250n
if (i_pd gt 0) or (i_pin eq 99)
  echo "no power-down current"
  quit 1
end
let i_pd_ua = -i_pd * 1e6
let i_pin_pd_ua = -i_pin * 1e6
let bit_errors = errors
echo "bit_errors = $&bit_errors"
echo "i_pd_ua = $&i_pd_ua"
echo "i_pin_pd_ua = $&i_pin_pd_ua"
echo "wordline_samples = $&wordline_samples"
.endc
.end
