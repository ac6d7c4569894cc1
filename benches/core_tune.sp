* Segloc core free-running f0 against tune, both ranges
.param tunev=0.3 rangev=0
vdd vdd 0 {vdd}
iref vdd iref 100u
vtune tune_src 0 {tunev}
rtune tune_src tune 1k
vrange range 0 {rangev*vdd}

xbias vdd 0 iref nc_inbuf nc_inj ib_core nc_dac nc_outbuf segloc_bias
vnc1 nc_inbuf 0 0.6
vnc2 nc_inj 0 0.6
vnc3 nc_dac 0 0.6
vnc4 nc_outbuf 0 0.6
xcoil tank_p tank_n vdd segloc_coil
xcore vdd 0 tank_p tank_n tune range ib_core segloc_core
cload_p tank_p 0 40f
cload_n tank_n 0 40f

.ic v(tank_p)=1.201 v(tank_n)=1.199
.control
set wr_singlescale
foreach r 0 1
  foreach t 0.12 0.35 0.57
    alterparam rangev=$r
    alterparam tunev=$t
    reset
    tran 2p 25n 0 2p
    let vd = v(tank_p)-v(tank_n)
    meas tran t1 when vd=0 rise=100
    meas tran t2 when vd=0 rise=150
    meas tran amp max vd from=20n to=25n
    let f = 50/(t2-t1)/1e9
    echo "range $r tune $t f0 $&f GHz amp $&amp"
  end
end
.endc
.end
