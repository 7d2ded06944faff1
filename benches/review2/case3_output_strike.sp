C2R case 3, strike on Y of one C-element read by the next

* corner
.param vsupply=1.2
.temp 25
.lib cornerMOSlv.lib mos_tt

.include C2R.spice

.param charge=100f
.param peak={charge/140p}
.param tstrike=100p

vdd vdd 0 {vsupply}
vss vss 0 0
vhigh high 0 {vsupply}
vreset reset_b 0 {vsupply}

* first element holds 1 with A=1, B=0, second reads it on A with B=0
xfirst high vss reset_b y1 vdd vss C2R
xsecond y1 vss reset_b y2 vdd vss C2R
cy2 y2 0 5f

* n+ drain on y1, tr 10 ps, tf 150 ps
istrike y1 vss EXP(0 {peak} {tstrike} 10p {tstrike} 150p)

.ic v(xfirst.s0)=0 v(xfirst.s1)={vsupply} v(xfirst.s2)=0 v(xfirst.s3)={vsupply}
+ v(y1)={vsupply} v(xfirst.yk)=0
+ v(xsecond.s0)=0 v(xsecond.s1)={vsupply} v(xsecond.s2)=0 v(xsecond.s3)={vsupply}
+ v(y2)={vsupply} v(xsecond.yk)=0

.tran 2p 5.1n

.control
set num_threads=1
echo "charge | y1 min | y1 below half | second s0 s1 s2 s3 y2 at 5.1 ns | first y1 at 5.1 ns | second stores"
foreach q 100f 50f 90f 106f 107f 110f 150f 1000f
  alterparam charge = $q
  reset
  run
  let vs = v(vdd)[0]
  let y1min = vecmin(v(y1))
  let below = 0
  if y1min lt 0.5*vs
    let below = vecmax(time*(v(y1) lt 0.5*vs)) - vecmin(time + 1*(v(y1) ge 0.5*vs))
  end
  meas tran e0 find v(xsecond.s0) at=5.1n
  meas tran e1 find v(xsecond.s1) at=5.1n
  meas tran e2 find v(xsecond.s2) at=5.1n
  meas tran e3 find v(xsecond.s3) at=5.1n
  meas tran ey find v(y2) at=5.1n
  meas tran ey1 find v(y1) at=5.1n
  if ey gt 0.5*vs
    set stored = 1
  else
    set stored = 0
  end
  echo "$q | $&y1min | $&below | $&e0 $&e1 $&e2 $&e3 $&ey | $&ey1 | $stored"
  destroy all
end
.endc
.end
