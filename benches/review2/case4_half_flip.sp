C2R case 4, half-flipped state from .ic and from strikes on S0 or S2

* corner
.param vsupply=1.2
.temp 25
.lib cornerMOSlv.lib mos_tt

.include C2R.spice

.param hold=1 ina=1 struck=0 charge=0
.param flip={charge < 1e-18 ? 1 : 0}
.param f0={struck == 0 ? flip : 0}
.param f2={struck == 2 ? flip : 0}
.param s0sel={struck == 0 ? 1 : 0}
.param s2sel={struck == 2 ? 1 : 0}
.param peak={charge/140p}
.param tstrike=100p

vdd vdd 0 {vsupply}
vss vss 0 0
va a 0 {ina*vsupply}
vb b 0 {(1-ina)*vsupply}
vreset reset_b 0 {vsupply}
xdut a b reset_b y vdd vss C2R
cy y 0 5f

* strikes, tr 10 ps, tf 150 ps
* a top-level xdut.s0 is the flattened name of the cell's own s0, so these land inside the cell
* a node at 0 is charged through a p+ drain, a node at 1 discharged through an n+ drain
ip0 vdd xdut.s0 EXP(0 {hold*s0sel*peak} {tstrike} 10p {tstrike} 150p)
in0 xdut.s0 vss EXP(0 {(1-hold)*s0sel*peak} {tstrike} 10p {tstrike} 150p)
ip2 vdd xdut.s2 EXP(0 {hold*s2sel*peak} {tstrike} 10p {tstrike} 150p)
in2 xdut.s2 vss EXP(0 {(1-hold)*s2sel*peak} {tstrike} 10p {tstrike} 150p)

* hold levels, or the struck even node and its odd neighbour flipped
.ic v(xdut.s0)={vsupply*((1-hold) + f0*(2*hold-1))}
+ v(xdut.s2)={vsupply*((1-hold) + f2*(2*hold-1))}
+ v(xdut.s1)={vsupply*(hold + (f0*(1-hold) + f2*hold)*(1-2*hold))}
+ v(xdut.s3)={vsupply*(hold + (f0*hold + f2*(1-hold))*(1-2*hold))}
+ v(y)={vsupply*hold} v(xdut.yk)={vsupply*(1-hold)}

.tran 2p 5.1n

.control
set num_threads=1
echo "hold A B struck charge | s0 s1 s2 s3 y at start | s0 s1 s2 s3 y at check | struck and odd neighbour swing | last out of band | y swing, toward other rail | verdict"
foreach h 1 0
  foreach k 0 2
    foreach a 1 0
      foreach q 0 100f 1000f
        alterparam hold = $h
        alterparam struck = $k
        alterparam ina = $a
        alterparam charge = $q
        reset
        run
        let vs = v(vdd)[0]
        if $q eq 0
          let tc = 5n
          let t0 = 0
        else
          let tc = 5.1n
          let t0 = 100p
        end
        set tcheck = $&tc
        meas tran e0 find v(xdut.s0) at=$tcheck
        meas tran e1 find v(xdut.s1) at=$tcheck
        meas tran e2 find v(xdut.s2) at=$tcheck
        meas tran e3 find v(xdut.s3) at=$tcheck
        meas tran ey find v(y) at=$tcheck
        let inb = 1 - $a
        let i0 = v(xdut.s0)[0]
        let i1 = v(xdut.s1)[0]
        let i2 = v(xdut.s2)[0]
        let i3 = v(xdut.s3)[0]
        let iy = v(y)[0]
        let odd = $h*vs
        let even = (1-$h)*vs
        let band = 0.1*vs
        let out = (abs(v(xdut.s0)-even) gt band) + (abs(v(xdut.s2)-even) gt band) + (abs(v(xdut.s1)-odd) gt band) + (abs(v(xdut.s3)-odd) gt band) + (abs(v(y)-odd) gt band)
        let tlast = vecmax(time*(out gt 0)) - t0
        let yext = vecmax(abs(v(y)-odd))
        let ytoward = vecmax((odd-v(y))*(2*$h - 1))
        if $k eq 0
          let vstruck = v(xdut.s0)
          if $h eq 1
            let vvictim = v(xdut.s3)
          else
            let vvictim = v(xdut.s1)
          end
        else
          let vstruck = v(xdut.s2)
          if $h eq 1
            let vvictim = v(xdut.s1)
          else
            let vvictim = v(xdut.s3)
          end
        end
        let struckext = vecmax(abs(vstruck-even))
        let victimext = vecmax(abs(vvictim-odd))
        let bad = (abs(e0-even) gt band) + (abs(e2-even) gt band) + (abs(e1-odd) gt band) + (abs(e3-odd) gt band) + (abs(ey-odd) gt band)
        if bad eq 0
          set verdict = back
        else
          set verdict = STAYS
        end
        echo "$h $a $&inb s$k $q | $&i0 $&i1 $&i2 $&i3 $&iy | $&e0 $&e1 $&e2 $&e3 $&ey | $&struckext $&victimext | $&tlast | $&yext $&ytoward | $verdict"
        destroy all
      end
    end
  end
end
.endc
.end
