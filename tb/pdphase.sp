LEAST macro copy of two columns: power-down entered at eight phases of the clock, accesses refused with RDY low
.include cells/lst_column.sp
.include tb/lst_macro_narrow.sp
.include tb/drivers_narrow.sp
.include tb/stim/pdphase.sp
.include tb/stim/ic_narrow.sp

* PD held from power-on to 51 ns, then raised at 0.5, 3, 5.5 ... 18 ns after the CLK rise of
* cycles 14, 34 ... 154 and released 5 ns after the rise six cycles later
.param ramp = 0.1n
.param pin = 1
.csparam vhalf = {vdd / 2}
vsupply vdd_source 0 {vdd}
vlogic vddl_source 0 {vdd}
vio vio 0 {vdd}
vclk_n clk_n 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
vrst_n rst_n_n 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)

.save v(clk) v(rdy) v(pd) v(q0) v(q1) v(xmacro.se) v(xmacro.be) v(xmacro.bok) v(xmacro.cken)
+ v(xmacro.en) v(xmacro.rclk) v(xmacro.wclk) v(xmacro.wde) v(xmacro.pbias) v(xmacro.xcol0.vb)
+ v(xmacro.xcol0.xcell0.q) v(xmacro.xcol1.xcell0.q) v(xmacro.xcol0.xcell8.q) v(xmacro.xcol1.xcell8.q)

.control
tran 0.5n 3800n 0 0.5n uic
let half = vhalf

* the two bits of each word seen at Q0 and Q1, as the bench expects them, from the checkerboard
let model = vector(32)
let word = 0
while word < 16
  let model[2 * word] = word % 2
  let model[2 * word + 1] = (word + 1) % 2
  let word = word + 1
end

* Q edges, for the windows of refused accesses
let points = length(time)
let last = points - 1
let prior = points - 2
let after = time[1,$&last]
let edges0 = abs((v(q0)[1,$&last] gt half) - (v(q0)[0,$&prior] gt half))
let edges1 = abs((v(q1)[1,$&last] gt half) - (v(q1)[0,$&prior] gt half))

let phases = 0
let partial = 0
let wrong_bits = 0
let refused_cycles = 0
let q_edges = 0
let event = 0
while event < 8
  let start = 14 + event * 20
  let rise = 10e-9 + start * 20e-9
  let ready = -99
  meas tran ready find v(rdy) at=$&rise
  if ready lt -50
    echo "no sample of rdy"
    quit 1
  end
  let phases = phases + (ready gt half)

  * reads of the word in flight while the sequencer drains: wholly old or wholly new, and the
  * two bits of either differ
  let step = 1
  while step < 4
    let rise = 10e-9 + (start + step) * 20e-9
    meas tran ready find v(rdy) at=$&rise
    let sample = rise + 10e-9
    let level0 = -99
    let level1 = -99
    meas tran level0 find v(q0) at=$&sample
    meas tran level1 find v(q1) at=$&sample
    if (level0 lt -50) or (level1 lt -50)
      echo "no sample of q"
      quit 1
    end
    if ready gt half
      let partial = partial + ((level0 gt half) eq (level1 gt half))
    end
    let step = step + 1
  end

  * word 8 + k: a write with RDY high is taken into the model, a read with RDY high must give
  * the model, and while RDY is low with the clock gate open Q must not move
  let other = 8 + event
  while step < 20
    let rise = 10e-9 + (start + step) * 20e-9
    let ready = -99
    let gate = -99
    meas tran ready find v(rdy) at=$&rise
    meas tran gate find v(xmacro.cken) at=$&rise
    if (ready lt -50) or (gate lt -50)
      echo "no sample of rdy or cken"
      quit 1
    end
    if (ready gt half) and ((step % 2) eq 0)
      let model[2 * other] = (other + 1) % 2
      let model[2 * other + 1] = other % 2
    end
    if (ready gt half) and ((step % 2) eq 1)
      let sample = rise + 10e-9
      let level0 = -99
      let level1 = -99
      meas tran level0 find v(q0) at=$&sample
      meas tran level1 find v(q1) at=$&sample
      if (level0 lt -50) or (level1 lt -50)
        echo "no sample of q"
        quit 1
      end
      let wrong_bits = wrong_bits + ((level0 gt half) ne model[2 * other])
      let wrong_bits = wrong_bits + ((level1 gt half) ne model[2 * other + 1])
    end
    if (ready lt half) and (gate gt half)
      let refused_cycles = refused_cycles + 1
      let window = (after gt rise) and (after lt rise + 10e-9)
      let q_edges = q_edges + mean((edges0 + edges1) * window) * length(window)
    end
    let step = step + 1
  end
  let event = event + 1
end

* every word read back after the eighth event
let refused_bits = 0
let unread = 0
let word = 0
while word < 16
  let rise = 10e-9 + (174 + word) * 20e-9
  let sample = rise + 10e-9
  let ready = -99
  let level0 = -99
  let level1 = -99
  meas tran ready find v(rdy) at=$&rise
  meas tran level0 find v(q0) at=$&sample
  meas tran level1 find v(q1) at=$&sample
  if (ready lt -50) or (level0 lt -50) or (level1 lt -50)
    echo "no sample of rdy or q"
    quit 1
  end
  let unread = unread + (ready lt half)
  let changed = ((level0 gt half) ne model[2 * word]) + ((level1 gt half) ne model[2 * word + 1])
  if word lt 8
    let partial = partial + (changed eq 1)
  else
    let refused_bits = refused_bits + changed
  end
  let word = word + 1
end
if unread gt 0
  echo "reads of the final pass refused: $&unread"
  quit 1
end

let pd_phases_run = phases
let pd_phase_errors = partial + wrong_bits + refused_bits
let refused_write_bits = refused_bits
let refused_q_edges = floor(q_edges + 0.5)
let refused_cycles_run = refused_cycles
echo "pd_phases_run = $&pd_phases_run"
echo "pd_phase_errors = $&pd_phase_errors"
echo "refused_write_bits = $&refused_write_bits"
echo "refused_q_edges = $&refused_q_edges"
echo "refused_cycles_run = $&refused_cycles_run"
.endc
.end
