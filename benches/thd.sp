metia thd: overload range, 50 uA plus 50 uA peak at 1 MHz drawn from inp
.include ../spice/metia_channel.spice

vdd vdd 0 {vdd}
erange rs 0 vdd 0 1
rrange rs range 1k
valr as 0 0
ralr as alr 1k

vpd inp pd 0
ipd pd 0 sin(50u 50u 1meg)
cpd inp 0 1p
cdummy inn 0 1p

xdut vdd 0 inp inn outp outn range alr metia_channel
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
save v(outp) v(outn) v(xdut.cop) v(xdut.con) v(xdut.xcore.sp) v(xdut.xcore.sn)
tran 1n 6u
write thd.raw v(outp) v(outn)
meas tran sp_min min v(xdut.xcore.sp) from=2u to=6u
meas tran sn_min min v(xdut.xcore.sn) from=2u to=6u
let tail_vds_min_v = min(sp_min, sn_min)
print tail_vds_min_v
let core_cm = (v(xdut.cop) + v(xdut.con))/2
meas tran core_cm_pp pp core_cm from=2u to=6u
let core_cm_pp_mv = 1000*core_cm_pp
print core_cm_pp_mv
meas tran sinkp_vds_min_v min v(outp) from=2u to=6u
meas tran sinkn_vds_min_v min v(outn) from=2u to=6u
.endc
.end
