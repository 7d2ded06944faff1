C2R released from every half-flipped state, with all nodes checked 5 ns later

.param hold=1 ina=1 struck=0
.param f0={struck == 0 ? 1 : 0}
.param f2={struck == 2 ? 1 : 0}

vdd vdd 0 {vdd}
vss vss 0 0
va a 0 {ina*vdd}
vb b 0 {(1-ina)*vdd}
vreset reset_b 0 {vdd}
xdut a b reset_b y vdd vss C2R
cy y 0 5f

* hold levels, with the struck even node and its odd neighbour flipped
.ic v(xdut.s0)={vdd*((1-hold) + f0*(2*hold-1))}
+ v(xdut.s2)={vdd*((1-hold) + f2*(2*hold-1))}
+ v(xdut.s1)={vdd*(hold + (f0*(1-hold) + f2*hold)*(1-2*hold))}
+ v(xdut.s3)={vdd*(hold + (f0*hold + f2*(1-hold))*(1-2*hold))}
+ v(y)={vdd*hold} v(xdut.yk)={vdd*(1-hold)}

.tran 5p 5n

.control
set num_threads=1
let starts = 0
let stuck = 0
let slowest = 0
foreach h 1 0
  foreach k 0 2
    foreach a 1 0
      alterparam hold = $h
      alterparam struck = $k
      alterparam ina = $a
      reset
      run
      let vs = v(vdd)[0]
      let odd = $h*vs
      let even = (1-$h)*vs
      let band = 0.1*vs
      let last = length(time) - 1
      let out = (abs(v(xdut.s0)-even) gt band) + (abs(v(xdut.s2)-even) gt band) + (abs(v(xdut.s1)-odd) gt band) + (abs(v(xdut.s3)-odd) gt band) + (abs(v(y)-odd) gt band)
      let stuck = stuck + out[last]
      let recovery = vecmax(time*(out gt 0))
      if recovery gt slowest
        let slowest = recovery
      end
      let starts = starts + 1
      destroy all
    end
  end
end
let recovery_ns = slowest*1e9
print starts
echo "nodes_out = $&stuck"
echo "recovery_ns = $&recovery_ns"
.endc
.end
