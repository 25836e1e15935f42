lst_bitcell read current, leakage and wordline load
vdd vdd 0 {vdd}
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vwwl wwl 0 0

* selected cell storing 1, rbl held
vrwl1 rwl1 0 {vdd}
vrbl1 rbl1 0 0.35
x1 rwl1 wwl wbl wblb rbl1 vdd 0 lst_bitcell

* unselected cell storing 1
vrbl2 rbl2 0 0.35
x2 0 wwl wbl wblb rbl2 vdd 0 lst_bitcell

* retention: rbl parked, bitlines precharged
vdd3 vdd3 0 {vdd}
vbl3 bl3 0 {vdd}
x3 0 0 bl3 bl3 0 vdd3 0 lst_bitcell

* wordline charge, cells storing 1
vrwl4 rwl4 0 pwl(0 0 1n 0 2n {vdd})
vrbl4 rbl4 0 0.35
x4 rwl4 0 wbl wblb rbl4 vdd 0 lst_bitcell
vwwl5 wwl5 0 pwl(0 0 1n 0 2n {vdd})
vbl5 bl5 0 {vdd}
x5 0 wwl5 bl5 bl5 0 vdd 0 lst_bitcell

* read bitline load of unselected cells storing 1 and 0
vrbl6 rbl6 0 pwl(0 0.3 1n 0.3 2n 0.4)
x6 0 0 wbl wblb rbl6 vdd 0 lst_bitcell
vrbl7 rbl7 0 pwl(0 0.3 1n 0.3 2n 0.4)
x7 0 0 wbl wblb rbl7 vdd 0 lst_bitcell

.nodeset v(x1.q)={vdd} v(x1.qb)=0 v(x2.q)={vdd} v(x2.qb)=0 v(x3.q)={vdd} v(x3.qb)=0
.nodeset v(x4.q)={vdd} v(x4.qb)=0 v(x5.q)={vdd} v(x5.qb)=0 v(x6.q)={vdd} v(x6.qb)=0 v(x7.q)=0 v(x7.qb)={vdd}
.control
op
let ileak = 1e9*(-i(vdd3) - i(vbl3))
echo "i_leak_cell_na = $&ileak"
let iunsel = -1e9*i(vrbl2)
echo "i_unsel_na = $&iunsel"

dc vrbl1 0.25 0.45 0.1
let ir = -1e6*i(vrbl1)
let a = ir[0]
let b = ir[1]
let c = ir[2]
echo "i_read_025_ua = $&a"
echo "i_read_035_ua = $&b"
echo "i_read_045_ua = $&c"

tran 10p 4n
meas tran qrwl integ i(vrwl4) from=0.5n to=4n
meas tran qwwl integ i(vwwl5) from=0.5n to=4n
meas tran qrbl1 integ i(vrbl6) from=0.5n to=4n
meas tran qrbl0 integ i(vrbl7) from=0.5n to=4n
meas tran vsup find v(vdd) at=3n
if (qrwl < 0) & (qwwl < 0)
  let crwl = -1e15*qrwl/vsup
  let cwwl = -1e15*qwwl/vsup
  echo "c_rwl_ff = $&crwl"
  echo "c_wwl_ff = $&cwwl"
end
if (qrbl1 < 0) & (qrbl0 < 0)
  let crbl1 = -1e15*qrbl1/0.1
  let crbl0 = -1e15*qrbl0/0.1
  echo "c_rbl_store1_ff = $&crbl1"
  echo "c_rbl_store0_ff = $&crbl0"
end
.endc
.end
