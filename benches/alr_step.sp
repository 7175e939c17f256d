metia alr_step: ambient of 0, 50 and 100 uA drawn from inp in steps, ALR on, both ranges
* The channel is written out block by block, as in stab.sp, so that the ALR has its own supply
* source and its bias current can be read for the ALR's power.
* The output without ambient is read with the ALR off, in a short run before each long one. An
* operating point with the ALR on can start a wrong-way loop latched at a rail, where the output
* no longer moves with ambient, so a reference read with the loop on would hide it.
* Each long run starts from the operating point with alr low and raises alr 10 us in, as a part is
* switched on. An operating point with the loop on may fail, and ngspice then starts the transient
* from a state of its own (gp near vdd at slow). The ambient comes once the loop has started.

.param overload=0 alron=0 ton=10u

* SUPPLIES, RANGE AND ALR PINS
vdd vdd 0 {vdd}
valrdd vdda 0 {vdd}
erange rs 0 vdd 0 {overload}
rrange rs range 1k
valr as 0 pwl(0 0 {ton} 0 {ton+100n} {alron*vdd})
ralr as alr 1k

* AMBIENT, DRAWN FROM INP, 100 NS EDGES
vpd inp pd 0
ipd pd 0 pwl(0 0 8m 0 8.0001m 50u 9.2m 50u 9.2001m 100u 10.2m 100u)
cpd inp 0 1p
cdummy inn 0 1p

* CHANNEL
xbias vdd 0 ib_core ib_cmfb ib_pa ib_buf ib_alr metia_bias
vib ib_alr ib_alr_in 0
xcore vdd 0 inp inn cop con vcm vcmfb range ib_core metia_tia_core
xcmfb vdd 0 vcm vcmfb ib_cmfb metia_cmfb
xpa vdd 0 cop con pop pon ib_pa metia_postamp
xbuf vdd 0 pop pon outp outn ib_buf metia_outbuf
xalr vdda 0 outp outn inp inn alr range ib_alr_in metia_alr
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
save v(outp) v(outn) i(vpd) v(vdda) i(valrdd) i(vib) v(alr)
tran 0.1u 20u
write alr_off_sens.raw v(outp) v(outn)
alterparam alron=1
reset
tran 0.5u 10.2m 0 2u
write alr_step_sens.raw v(outp) v(outn) i(vpd) v(vdda) i(valrdd) i(vib) v(alr)
alterparam overload=1
alterparam alron=0
reset
tran 0.1u 20u
write alr_off_over.raw v(outp) v(outn)
alterparam alron=1
reset
tran 0.5u 10.2m 0 2u
write alr_step_over.raw v(outp) v(outn) i(vpd) v(vdda) i(valrdd) i(vib) v(alr)
.endc
.end
