metia model: ALR block alone, its integrator in both ranges and its inp source
* The model bench puts the corner header, the cells and the loop copy of the ALR in front, and sets
* vout and vin (the channel's output and input levels) and vgate (the inp source's gate at the ambient).
* The integrator node gp is held, so that the current into it is the integrator's drive.

* SUPPLIES AND PINS
vdd vdd 0 {vdd}
.param overload=0
erange rs 0 vdd 0 {overload}
rrange rs range 1k
ealr as 0 vdd 0 1
ralr as alr 1k
xbias vdd 0 ib_core ib_cmfb ib_pa ib_buf ib_alr metia_bias
rcore ib_core 0 20k
rcmfb ib_cmfb 0 20k
rpa ib_pa 0 20k
rbuf ib_buf 0 20k

* CHANNEL LEVELS
voutp outp 0 dc {vout} ac 0.5
voutn outn 0 dc {vout} ac 0.5 180
vinp inp 0 {vin}
vinn inn 0 {vin}

* INTEGRATOR NODE AND SOURCE GATE
vgp gp 0 dc {vgate} ac 0
vgq gq 0 {vgate}

xalr vdd 0 outp outn inp inn alr range ib_alr gp gq metia_alr_loop

.control
set num_threads=1

* INP SOURCE AGAINST ITS GATE
dc vgq 0 1.4 2m
write model_alr_source.raw v(gq) i(vinp)

* INTEGRATOR DRIVE AND CAPACITANCE, SENSITIVE RANGE THEN OVERLOAD RANGE
ac dec 10 1 100k
write model_alr_drive_sens.raw i(vgp)
alter @voutp[acmag]=0
alter @voutn[acmag]=0
alter @vgp[acmag]=1
ac dec 10 1 100k
write model_alr_cap_sens.raw i(vgp)
alter @vgp[acmag]=0
alter @voutp[acmag]=0.5
alter @voutn[acmag]=0.5
alterparam overload=1
reset
ac dec 10 1 100k
write model_alr_drive_over.raw i(vgp)
.endc
.end
