* metia_bias start-up
.param tramp=10u

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 {tramp} {vdd})

xbias vdd 0 ib_core ib_cmfb ib_pa ib_buf ib_alr metia_bias

* BLOCK LOADS: EACH BLOCK'S OWN IB DIODE
vcore ib_core load_core 0
xload_core load_core load_core 0 0 sg13_lv_nmos w=16u l=4u ng=1
vcmfb ib_cmfb load_cmfb 0
xload_cmfb load_cmfb load_cmfb 0 0 sg13_lv_nmos w=4u l=2u ng=1
vpa ib_pa load_pa 0
xload_pa load_pa load_pa 0 0 sg13_lv_nmos w=12u l=2u ng=1
vbuf ib_buf load_buf 0
xload_buf load_buf load_buf 0 0 sg13_lv_nmos w=8u l=1u ng=1
xload_alr ib_alr ib_alr 0 0 sg13_lv_nmos w=20u l=8u ng=20

* The residual is read across the cell's sense resistor. A replica of the same
* geometry carrying 1 uA calibrates it at the running corner and temperature.
ireplica 0 replica 1u
xreplica replica 0 0 rppd w=0.5e-6 l=20e-6 m=1 b=0

.option method=gear reltol=1e-4

.control
set num_threads=1
save i(vcore) v(xbias.sense) v(replica)

* FAST RAMP
tran 20n 60u
meas tran t_start when i(vcore)=10u rise=1
meas tran ib_core avg i(vcore) from=50u to=60u
meas tran v_sense avg v(xbias.sense) from=50u to=60u
meas tran v_replica avg v(replica) from=50u to=60u
let t_start_us = t_start*1e6
let ib_core_ua = ib_core*1e6
let i_startup_ua = v_sense/v_replica
print t_start_us
print ib_core_ua
print i_startup_ua

* SLOW RAMP
alterparam tramp=1m
reset
tran 1u 1.1m
meas tran t_start_slow when i(vcore)=10u rise=1
let t_start_slow_ramp_us = t_start_slow*1e6
print t_start_slow_ramp_us
.endc

.end
