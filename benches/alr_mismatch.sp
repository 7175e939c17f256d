metia alr_mismatch: output offset with the ALR on, and its hold with 50 uA of ambient, sensitive range
* One mismatch sample a run. The loop is started from the operating point with alr low, as a part
* is switched on, because an operating point with the loop on cannot tell a latched loop from the
* right one. The offset is read 9.8 to 10 ms in, when the samples' slow crawl from the start has
* nearly ended (alr_drift_mv gives each sample's move over the 0.8 ms before), and the ambient step
* 10 ms in is read 1.3 ms later, after the settling time of the alr_step bench (0.7 ms at tt).
.include ../spice/metia_channel.spice

* SUPPLY, RANGE AND ALR PINS
vdd vdd 0 {vdd}
vrange rs 0 0
rrange rs range 1k
* A driver's pin capacitance on range: without it one sample stopped 0.15 ms in with a timestep
* too small on the range node, which only gates load.
crange range 0 1p
valr as 0 pwl(0 0 10u 0 10.1u {vdd})
ralr as alr 1k

* AMBIENT, DRAWN FROM INP
ipd inp 0 pwl(0 0 10m 0 10.0001m 50u)
cpd inp 0 1p
cdummy inn 0 1p

xdut vdd 0 inp inn outp outn range alr metia_channel
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
save v(outp) v(outn)
tran 0.5u 11.5m 0 2u
let vdiff = v(outp) - v(outn)
meas tran vos_start avg vdiff from=9.0m to=9.2m
meas tran vos avg vdiff from=9.8m to=10.0m
meas tran vamb avg vdiff from=11.3m to=11.5m
let alr_vos_mv = 1000*vos
let alr_drift_mv = 1000*(vos - vos_start)
let alr_hold_mv = 1000*(vamb - vos)
print alr_vos_mv alr_drift_mv alr_hold_mv
.endc
.end
