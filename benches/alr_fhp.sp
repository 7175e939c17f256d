metia alr_fhp: high-pass corner and transimpedance of the closed ALR loop at 10, 50 and 100 uA of ambient, both ranges
.include ../spice/metia_channel.spice

.param overload=0 ambient=10u alron=1

* Give Newton more iterations before gmin stepping. At slow the first operating point otherwise
* fails, ngspice falls back to a transient that the slow integrator never settles, and the AC then
* shows no high-pass at all.
.option itl1=400

* SUPPLY, RANGE AND ALR PINS
vdd vdd 0 {vdd}
erange rs 0 vdd 0 {overload}
rrange rs range 1k
valr as 0 {alron*vdd}
ralr as alr 1k

* AMBIENT AND SIGNAL, DRAWN FROM INP
ipd inp 0 dc {ambient} ac 1
cpd inp 0 1p
cdummy inn 0 1p

xdut vdd 0 inp inn outp outn range alr metia_channel
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
save v(outp) v(outn)
ac dec 20 10 10meg
write alr_fhp_sens_10.raw v(outp) v(outn)
alterparam ambient=50u
reset
ac dec 20 10 10meg
write alr_fhp_sens_50.raw v(outp) v(outn)
alterparam ambient=100u
reset
ac dec 20 10 10meg
write alr_fhp_sens_100.raw v(outp) v(outn)
alterparam overload=1
alterparam ambient=10u
reset
ac dec 20 10 10meg
write alr_fhp_over_10.raw v(outp) v(outn)
alterparam ambient=50u
reset
ac dec 20 10 10meg
write alr_fhp_over_50.raw v(outp) v(outn)
alterparam ambient=100u
reset
ac dec 20 10 10meg
write alr_fhp_over_100.raw v(outp) v(outn)

* REFERENCE WITH ALR LOW AND NO AMBIENT
alterparam alron=0
alterparam ambient=0
reset
ac dec 20 10 10meg
write alr_fhp_over_off.raw v(outp) v(outn)
alterparam overload=0
reset
ac dec 20 10 10meg
write alr_fhp_sens_off.raw v(outp) v(outn)
.endc
.end
