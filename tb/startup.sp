LEAST macro copy of two columns: start-up from every node at 0 V, PD low and PD high, and the IBIAS pin open
.include cells/lst_column.sp
.include tb/lst_macro_narrow.sp
.include tb/drivers_narrow.sp
.include tb/stim/startup.sp

* supplies ramp from 0 over {ramp} with no initial condition on any node; RST_N rises 5 ns
* after the CLK rise at 450 ns; with pdhigh = 1, PD is high from power-on and falls 5 ns after
* the CLK rise at 470 ns
.param ramp = 400n
.param pin = 1
.param pdhigh = 0
.csparam vhalf = {vdd / 2}
vsupply vdd_source 0 pwl(0 0 {ramp} {vdd})
vlogic vddl_source 0 pwl(0 0 {ramp} {vdd})
vio vio 0 pwl(0 0 {ramp} {vdd})
vclk_n clk_n 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
vrst_n rst_n_n 0 pwl(0 {vdd} 455n {vdd} 455.1n 0)
vpd_n pd_n 0 pwl(0 {vdd * (1 - pdhigh)} 475n {vdd * (1 - pdhigh)} 475.1n {vdd})

.save v(clk) v(rdy) v(pd) v(rst_n) v(q0) v(q1) v(vdd) v(ibias) i(vsupply)
+ v(xmacro.se) v(xmacro.be) v(xmacro.bok) v(xmacro.cken) v(xmacro.en) v(xmacro.pbias)
+ v(xmacro.refp) v(xmacro.rclk) v(xmacro.wclk) v(xmacro.xtiming.dout) v(xmacro.xtiming.vb)
+ v(xmacro.xcol0.vb) v(xmacro.xcol0.xbias.vg) v(xmacro.xcol0.xbias.vm) v(xmacro.out0)
+ v(xmacro.xcol0.rbl) v(xmacro.xcol0.y) v(xmacro.out1)
+ v(xmacro.xbias.ok) v(xmacro.xbias.ready_n) v(xmacro.xbias.delay) v(xmacro.xbias.pin_flag)
+ v(xmacro.xbias.line_flag) v(xmacro.xbias.start) v(xmacro.xbias.bypass) v(xmacro.xbias.refn)
+ v(xmacro.xbias.settled) v(xmacro.xreplica.y) v(xmacro.xreplica.vb)

.control
let half = vhalf

* two starts with the pin current: PD low, then PD high
let bit_errors = 0
let wrong_reads = 0
let refused_accesses = 0
let run = 0
while run < 2
  if run eq 1
    alterparam pdhigh = 1
    reset
  end
  tran 0.5n 2100n 0 0.5n uic

  * early pairs: a read of word 0 with RDY high after a write with RDY high must give that write
  let cycle = 25
  while cycle < 40
    let rise = 10e-9 + cycle * 20e-9
    let before = rise - 20e-9
    let ready = -99
    meas tran ready find v(rdy) at=$&rise
    let ready_write = -99
    meas tran ready_write find v(rdy) at=$&before
    if (ready lt -50) or (ready_write lt -50)
      echo "no sample of rdy"
      quit 1
    end
    if (ready gt half) and (ready_write gt half)
      let inverse = ((cycle - 1) / 2) % 2
      let sample = rise + 10e-9
      let errors = 0
      let bit = 0
      while bit < 2
        let expected = (bit + inverse) % 2
        let level = -99
        meas tran level find v(q$&bit) at=$&sample
        if level lt -50
          echo "no sample of q$&bit"
          quit 1
        end
        let errors = errors + ((level gt half) ne expected)
        let bit = bit + 1
      end
      let wrong_reads = wrong_reads + (errors gt 0)
    end
    let cycle = cycle + 2
  end

  * main pass: every access taken with RDY high, every read right
  let cycle = 40
  while cycle < 104
    let rise = 10e-9 + cycle * 20e-9
    let ready = -99
    meas tran ready find v(rdy) at=$&rise
    if ready lt -50
      echo "no sample of rdy"
      quit 1
    end
    let refused_accesses = refused_accesses + (ready lt half)
    let phase = floor((cycle - 40) / 16)
    if (phase eq 1) or (phase eq 3)
      let address = cycle % 16
      let inverse = phase eq 3
      let sample = rise + 10e-9
      let errors = 0
      let bit = 0
      while bit < 2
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
      let bit_errors = bit_errors + errors
      let wrong_reads = wrong_reads + ((errors gt 0) and (ready gt half))
    end
    let cycle = cycle + 1
  end
  echo "run $&run: bit errors $&bit_errors, wrong reads $&wrong_reads, refused $&refused_accesses"
  let run = run + 1
end

* pin open: PD low from power-on, RDY sampled at every CLK rise after the ramp
alterparam pdhigh = 0
alterparam pin = 0
reset
tran 0.5n 2100n 0 0.5n uic
let rdy_high = 0
let cycle = 20
while cycle < 104
  let rise = 10e-9 + cycle * 20e-9 + 0.5e-9
  let ready = -99
  meas tran ready find v(rdy) at=$&rise
  if ready lt -50
    echo "no sample of rdy"
    quit 1
  end
  let rdy_high = rdy_high + (ready gt half)
  let cycle = cycle + 1
end

let startup_bit_errors = bit_errors
let startup_wrong_reads = wrong_reads
let startup_refused_accesses = refused_accesses
let ibias_absent_rdy_samples = rdy_high
echo "startup_bit_errors = $&startup_bit_errors"
echo "startup_wrong_reads = $&startup_wrong_reads"
echo "startup_refused_accesses = $&startup_refused_accesses"
echo "ibias_absent_rdy_samples = $&ibias_absent_rdy_samples"
.endc
.end
