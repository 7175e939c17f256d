metia ac: transimpedance and bandwidth in both ranges
.include ../spice/metia_channel.spice

.param overload=0

* SUPPLY AND RANGE PIN
vdd vdd 0 {vdd}
erange rs 0 vdd 0 {overload}
rrange rs range 1k
valr as 0 0
ralr as alr 1k

* PHOTODIODE, DRAWN FROM INP
ipd inp 0 dc 0 ac 1
cpd inp 0 1p
cdummy inn 0 1p

xdut vdd 0 inp inn outp outn range alr metia_channel
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
save v(outp) v(outn)
ac dec 40 100k 3G
write ac_sens.raw v(outp) v(outn)
alterparam overload=1
reset
ac dec 40 100k 3G
write ac_over.raw v(outp) v(outn)
.endc
.end
