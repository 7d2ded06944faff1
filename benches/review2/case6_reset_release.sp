C2R case 6, reset release against a falling A

* corner
.param vsupply=1.2
.temp 25
.lib cornerMOSlv.lib mos_tt

.include C2R.spice

* gap is the A fall minus the RESET_B rise, both timed at the start of a 20 ps ramp
.param gap=0
.param trelease=1n
.param tfall={trelease + gap}

vdd vdd 0 {vsupply}
vss vss 0 0
vreset reset_b 0 PWL(0 0 {trelease} 0 {trelease + 20p} {vsupply})
va a 0 PWL(0 {vsupply} {tfall} {vsupply} {tfall + 20p} 0)
vb b 0 {vsupply}
xdut a b reset_b y vdd vss C2R
cy y 0 5f

.tran 2p 6.4n

.control
set num_threads=1
echo "gap | y s0 s1 s2 s3 at later edge + 5 ns | y | clean | y peak | y above half | a fall after y rise"
foreach g -300p -275p -250p -225p -200p -175p -150p -125p -100p -75p -50p -25p 0 25p 50p 75p 100p 125p 150p 175p 200p 225p 250p 275p 300p
  alterparam gap = $g
  reset
  run
  let vs = v(vdd)[0]
  let band = 0.1*vs
  let tc = 1n + 5n
  if $g gt 0
    let tc = tc + $g
  end
  set tcheck = $&tc
  meas tran ey find v(y) at=$tcheck
  meas tran e0 find v(xdut.s0) at=$tcheck
  meas tran e1 find v(xdut.s1) at=$tcheck
  meas tran e2 find v(xdut.s2) at=$tcheck
  meas tran e3 find v(xdut.s3) at=$tcheck
  if ey gt 0.5*vs
    let yr = vs
    set ybit = 1
  else
    let yr = 0
    set ybit = 0
  end
  let bad = (abs(ey-yr) gt band) + (abs(e1-yr) gt band) + (abs(e3-yr) gt band) + (abs(e0-(vs-yr)) gt band) + (abs(e2-(vs-yr)) gt band)
  if bad eq 0
    set clean = yes
  else
    set clean = NO
  end
  let ypeak = vecmax(v(y))
  let yhigh = 0
  let lead = 0
  if ypeak gt 0.5*vs
    let yrise = vecmin(time + 1*(v(y) lt 0.5*vs))
    let yhigh = vecmax(time*(v(y) gt 0.5*vs)) - yrise
    let lead = 1n + $g - yrise
  end
  echo "$g | $&ey $&e0 $&e1 $&e2 $&e3 | $ybit | $clean | $&ypeak | $&yhigh | $&lead"
  destroy all
end
.endc
.end
