metia pulse: unipolar photocurrent pulses in both ranges, from a supply ramp
.include ../spice/metia_channel.spice

.param overload=0 ismall=2u ilarge=10u

* SUPPLY RAMP AND RANGE PIN
vdd vdd 0 pwl(0 0 1u {vdd})
erange rs 0 vdd 0 {overload}
rrange rs range 1k
valr as 0 0
ralr as alr 1k

* PHOTODIODE, DRAWN FROM INP, 10 NS EDGES
vpd inp pd 0
ipd pd 0 pwl(0 0 4u 0 4.01u {ismall} 6u {ismall} 6.01u 0 8u 0 8.01u {ilarge} 10u {ilarge} 10.01u 0)
cpd inp 0 1p
cdummy inn 0 1p

xdut vdd 0 inp inn outp outn range alr metia_channel
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
save v(outp) v(outn) i(vpd) v(xdut.xcore.sp) v(xdut.xcore.sn)
tran 2n 11u
write pulse_sens.raw v(outp) v(outn) i(vpd)
meas tran sp_min min v(xdut.xcore.sp) from=3u to=11u
meas tran sn_min min v(xdut.xcore.sn) from=3u to=11u
let tail_vds_min_v = min(sp_min, sn_min)
print tail_vds_min_v
meas tran sinkp_vds_min_v min v(outp) from=3u to=11u
meas tran sinkn_vds_min_v min v(outn) from=3u to=11u
alterparam overload=1
alterparam ismall=20u
alterparam ilarge=100u
reset
tran 2n 11u
write pulse_over.raw v(outp) v(outn) i(vpd)
meas tran sp_min min v(xdut.xcore.sp) from=3u to=11u
meas tran sn_min min v(xdut.xcore.sn) from=3u to=11u
let tail_vds_min_v = min(sp_min, sn_min)
print tail_vds_min_v
meas tran sinkp_vds_min_v min v(outp) from=3u to=11u
meas tran sinkn_vds_min_v min v(outn) from=3u to=11u
.endc
.end
