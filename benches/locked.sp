* Segloc core, injector and input buffer locked together: Iinj/Iosc, locking range, amplitude
.param rangev=0 tunev=0.3 fref=10.5e9 refamp=0 tstop=30n

* supply and bias
vdd vdd 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref ib_inbuf ib_inj ib_core nc_dac nc_outbuf segloc_bias
vnc1 nc_dac 0 0.6
vnc2 nc_outbuf 0 0.6

* reference from a 100 ohm differential source
* Each side swings 150 mV open circuit, which gives 300 mV peak-to-peak differential
* across the 100 ohm termination. refamp=0 holds the reference at DC.
vrefp srcp 0 dc 0.9 sin(0.9 {refamp} {fref})
vrefn srcn 0 dc 0.9 sin(0.9 {-refamp} {fref})
rsrcp srcp refp 50
rsrcn srcn refn 50

* lane blocks
xinbuf vdd 0 refp refn injp injn ib_inbuf segloc_inbuf
xinj vdd 0 injp injn tank_p tank_n ib_inj segloc_inj
xcore vdd 0 tank_p tank_n tune range ib_core segloc_core
xcoil tank_p tank_n vdd segloc_coil

* output buffer gates stand in as 20 fF on each tank node
cload_p tank_p 0 20f
cload_n tank_n 0 20f

* static pins
vrange range_src 0 {rangev*vdd}
rrange range_src range 1k
vtune tune_src 0 {tunev}
rtune tune_src tune 1k

.ic v(tank_p)=1.2005 v(tank_n)=1.1995

* tank voltages and the channel currents of the common-gate devices and the core pair
.save v(tank_p) v(tank_n) v(refp) v(refn)
.save @n.xinj.xm3.nsg13_lv_nmos[ids] @n.xinj.xm4.nsg13_lv_nmos[ids]
.save @n.xcore.xm1.nsg13_lv_nmos[ids] @n.xcore.xm2.nsg13_lv_nmos[ids]

.control
set wr_singlescale

* The locking range comes from the two locked phases at fref = f0 + d and f0 - d,
* with d 0.5% of the free-running f0, as fL = d / sin(dphi). That is the weak-injection
* form; at Iinj/Iosc near 0.65 equation 2.15 of the ILO thesis bends it, so the model
* fit uses the phases themselves.
foreach r 0 1
  if $r = 0
    set tag = _10g5
    set tunevalue = 0.35
  else
    set tag = _8g5
    set tunevalue = 0.35
  end
  alterparam rangev=$r
  alterparam tunev=$tunevalue

  * free-running f0 with the reference held at DC
  alterparam refamp=0
  reset
  tran 2p 30n 0 2p
  let tm = time
  let vt = v(tank_p)-v(tank_n)
  let n = length(tm)
  let tw = tm[n-1] - 5n
  let first = 0
  let last = 0
  let count = 0
  let i = 1
  while i < n
    if vt[i-1] < 0
      if vt[i] >= 0
        let tx = tm[i-1] - vt[i-1]*(tm[i]-tm[i-1])/(vt[i]-vt[i-1])
        if tx > tw
          if count = 0
            let first = tx
          end
          let last = tx
          let count = count + 1
        end
      end
    end
    let i = i + 1
  end
  let freerun = 0
  if count > 10
    let freerun = (count-1)/(last-first)
  end
  echo "range $r tune $tunevalue free-running f0 $&freerun Hz over $&count cycles"
  set f0value = $&freerun

  * Vectors live in the plot of one run, so results are carried in variables.
  set okall = 1
  set j = 0
  foreach sign 1 -1
    let fr = $f0value*(1 + $sign*0.005)
    if $f0value = 0
      let fr = 10e9
      set okall = 0
    end
    set frvalue = $&fr
    alterparam fref=$frvalue
    alterparam refamp=0.15
    reset
    tran 2p 30n 0 2p
    let fr = $frvalue

    * rising zero crossings in a whole number of reference cycles, at least 5 ns
    let tm = time
    let vt = v(tank_p)-v(tank_n)
    let vr = v(refp)-v(refn)
    let n = length(tm)
    let tw = tm[n-1] - ceil(5n*fr)/fr
    let tref = vector(200)*0
    let ttank = vector(200)*0
    let nref = 0
    let ntank = 0
    let i = 1
    while i < n
      if vr[i-1] < 0
        if vr[i] >= 0
          let tx = tm[i-1] - vr[i-1]*(tm[i]-tm[i-1])/(vr[i]-vr[i-1])
          if tx > tw
            if nref < 200
              let tref[nref] = tx
            end
            let nref = nref + 1
          end
        end
      end
      if vt[i-1] < 0
        if vt[i] >= 0
          let tx = tm[i-1] - vt[i-1]*(tm[i]-tm[i-1])/(vt[i]-vt[i-1])
          if tx > tw
            if ntank < 200
              let ttank[ntank] = tx
            end
            let ntank = ntank + 1
          end
        end
      end
      let i = i + 1
    end

    * per-cycle phase, tank against reference, paired in order
    let ok = 0
    let phmean = 0
    let phmax = -1e9
    let phmin = 1e9
    if nref = ntank
      if nref > 10
        let k = 0
        while k < nref
          let ph = 360*(tref[k] - ttank[k])*fr
          let phmean = phmean + ph/nref
          if ph > phmax
            let phmax = ph
          end
          if ph < phmin
            let phmin = ph
          end
          let k = k + 1
        end
        if phmax - phmin < 1
          let ok = 1
        end
      end
    end
    if ok = 0
      set okall = 0
    end
    set phase$j = $&phmean

    * fundamentals over whole reference cycles of the window
    let iinj = @n.xinj.xm4.nsg13_lv_nmos[ids] - @n.xinj.xm3.nsg13_lv_nmos[ids]
    let iosc = @n.xcore.xm1.nsg13_lv_nmos[ids] - @n.xcore.xm2.nsg13_lv_nmos[ids]
    let ta = tref[0]
    let tb = tref[0] + 1n
    if nref > 10
      let tb = tref[nref-1]
    end
    let inwin = (tm ge ta)*(tm le tb)
    let wt = 2*pi*fr*tm
    let last = n - 1
    let injc = integ(iinj*cos(wt)*inwin)
    let injs = integ(iinj*sin(wt)*inwin)
    let oscc = integ(iosc*cos(wt)*inwin)
    let oscs = integ(iosc*sin(wt)*inwin)
    let injc = injc[last]
    let injs = injs[last]
    let oscc = oscc[last]
    let oscs = oscs[last]
    let vmax = vecmax(vt*inwin)
    let vmin = vecmin(vt*inwin)
    let ratio = sqrt(injc^2 + injs^2)/sqrt(oscc^2 + oscs^2 + 1e-30)
    let amplitude = (vmax - vmin)/2
    set ratio$j = $&ratio
    set amplitude$j = $&amplitude
    echo "range $r fref $&fr Hz: $&nref reference and $&ntank tank cycles, phase $&phmean deg, drift $&phmin to $&phmax, ratio $&ratio, amplitude $&amplitude"
    set j = 1
  end

  * figures of this range
  let diff = $phase1 - $phase0
  let dphi = abs(diff - 360*floor((diff + 180)/360))/2
  let flpct = 100*0.005/sin(dphi*pi/180)
  let iratio = ($ratio0 + $ratio1)/2
  let amp = ($amplitude0 + $amplitude1)/2
  echo "locked$tag = $okall"
  if $okall = 1
    echo "iinj_ratio$tag = $&iratio"
    echo "fl_pct$tag = $&flpct"
    echo "amp$tag = $&amp"
  else
    echo "range $r did not lock, so its ratio, locking range and amplitude are left out"
  end
end
.endc
.end
