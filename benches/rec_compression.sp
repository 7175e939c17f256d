metia rec_compression: a reference pulse of iref, then one pulse of peak ipeak, in the range set by overload
.include ../spice/metia_channel.spice

.param overload=1 iref=10u ipeak=100u

* SUPPLY RAMP AND RANGE PIN
vdd vdd 0 pwl(0 0 1u {vdd})
erange rs 0 vdd 0 {overload}
rrange rs range 1k

* PHOTODIODE, DRAWN FROM INP, 10 NS EDGES
vpd inp pd 0
ipd pd 0 pwl(0 0 4u 0 4.01u {iref} 6u {iref} 6.01u 0 8u 0 8.01u {ipeak} 10u {ipeak} 10.01u 0)
cpd inp 0 1p
cdummy inn 0 1p

xdut vdd 0 inp inn outp outn range metia_channel
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
save v(outp) v(outn) i(vpd)
tran 2n 11u
write rec_compression.raw v(outp) v(outn) i(vpd)
.endc
.end
