* Segloc DAC: tune at every code in both ranges, on the core's varactors
.param c5=0 c4=0 c3=0 c2=0 c1=0 c0=0 rangev=1 pass=0

* supply and bias
vdd vdd 0 {vdd}
vdac vdd vdd_dac 0
iref vdd iref 100u
xbias vdd 0 iref nc_inbuf nc_inj ib_core ib_dac nc_outbuf segloc_bias
vnc1 nc_inbuf 0 0.6
vnc2 nc_inj 0 0.6
vnc3 nc_outbuf 0 0.6

* static code and range pins through 1 kohm
vc5 code5_src 0 {c5*vdd}
vc4 code4_src 0 {c4*vdd}
vc3 code3_src 0 {c3*vdd}
vc2 code2_src 0 {c2*vdd}
vc1 code1_src 0 {c1*vdd}
vc0 code0_src 0 {c0*vdd}
vrange range_src 0 {rangev*vdd}
rc5 code5_src code5 1k
rc4 code4_src code4 1k
rc3 code3_src code3 1k
rc2 code2_src code2 1k
rc1 code1_src code1 1k
rc0 code0_src code0 1k
rrange range_src range 1k

* DAC onto the core's varactors
xdac vdd_dac 0 code5 code4 code3 code2 code1 code0 range gate ib_dac segloc_dac
xdacout vdd_dac 0 gate tune ib_dac segloc_dac_output
xcore vdd 0 tank_p tank_n tune range ib_core segloc_core
xcoil tank_p tank_n vdd segloc_coil

* This source follows the loop index, so that an operating point that fails and leaves
* the previous solution in place is caught.
vpass pass 0 {pass}

.control
set void = 0
set imax = 0
op
let supplyv = v(vdd)
set supply = "$&supplyv"
foreach r 0 1
  set maxstep = 0
  set minstep = 1
  set prev = 0
  let level = $r*$supply
  alter vrange dc = $&level
  set k = 0
  while $k < 64
    set bit = 0
    foreach source vc0 vc1 vc2 vc3 vc4 vc5
      let level = (floor($k/2^$bit) % 2)*$supply
      alter $source dc = $&level
      let nextbit = $bit + 1
      set bit = "$&nextbit"
    end
    alter vpass dc = $k
    op
    let check = abs(v(pass) - $k)
    if check > 0.001
      set void = 1
    end
    let vt = v(tune)
    if $k = 0
      set points = ( $&vt )
    else
      set points = ( $points $&vt )
    end
    let idac = i(vdac)*1000
    if idac > $imax
      set imax = "$&idac"
    end
    if $k = 0
      set first = "$&vt"
    else
      let step = vt - $prev
      if step > $maxstep
        set maxstep = "$&step"
      end
      if step < $minstep
        set minstep = "$&step"
      end
    end
    set prev = "$&vt"
    let nextk = $k + 1
    set k = "$&nextk"
  end
  let mean = ($prev - $first)/63
  let ktune = $maxstep/mean
  let stepmin = $minstep*1000
  if $r = 1
    set points_8 = ( $points )
    set t0_8 = $first
    set t63_8 = $prev
    set k_8 = "$&ktune"
    set smin_8 = "$&stepmin"
  else
    set points_10 = ( $points )
    set t0_10 = $first
    set t63_10 = $prev
    set k_10 = "$&ktune"
    set smin_10 = "$&stepmin"
  end
end

* The codes are printed only once every operating point has converged, and a failure
* prints an error line, which fails the run and any reader of its log.
if $void = 0
  set k = 0
  foreach point $points_10
    echo "dac_point 0 $k $point"
    let nextk = $k + 1
    set k = "$&nextk"
  end
  set k = 0
  foreach point $points_8
    echo "dac_point 1 $k $point"
    let nextk = $k + 1
    set k = "$&nextk"
  end
  echo "tune_0_8g5 = $t0_8"
  echo "tune_63_8g5 = $t63_8"
  echo "tune_0_10g5 = $t0_10"
  echo "tune_63_10g5 = $t63_10"
  echo "k_tune_8g5 = $k_8"
  echo "k_tune_10g5 = $k_10"
  echo "dac_ma = $imax"
  echo "smallest step, mV: 8.5 GHz range $smin_8, 10.5 GHz range $smin_10"
else
  echo "error: an operating point failed, no codes or figures printed"
end
.endc
.end
