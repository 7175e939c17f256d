metia alr_stab: loop gain of the ALR loop at 100 uA of ambient, both ranges, by double injection
* metia.alr_stab_bench prepends the corner header, the cells and the loop copy of the ALR

.param overload=0

vdd vdd 0 {vdd}
erange rs 0 vdd 0 {overload}
rrange rs range 1k
valr as 0 {vdd}
ralr as alr 1k

* AMBIENT, DRAWN FROM INP
ipd inp 0 dc 100u
cpd inp 0 1p
cdummy inn 0 1p

* CHANNEL, WITH THE ALR LOOP OPEN FOR INJECTION
* The loop opens between the integrator node (gp) and the gate of the inp source (gq).
xbias vdd 0 ib_core ib_cmfb ib_pa ib_buf ib_alr metia_bias
xcore vdd 0 inp inn cop con vcm vcmfb range ib_core metia_tia_core
xcmfb vdd 0 vcm vcmfb ib_cmfb metia_cmfb
xpa vdd 0 cop con pop pon ib_pa metia_postamp
xbuf vdd 0 pop pon outp outn ib_buf metia_outbuf
xalr vdd 0 outp outn inp inn alr range ib_alr gp gq metia_alr_loop
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* INJECTION SOURCES
vinj gq gp dc 0 ac 0
iinj 0 gq dc 0 ac 0

.control
set num_threads=1

* SENS RANGE
alter @vinj[acmag] = 1
ac dec 20 1 100meg
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 100meg
alter @iinj[acmag] = 0
let tv = -ac1.v(gp)/ac1.v(gq)
* current into the driving side over current into the gate side
let iy = i(vinj)
let ti = iy/(1 - iy)
write alr_loop_sens.raw tv ti

alterparam overload=1
reset

* OVER RANGE
alter @vinj[acmag] = 1
ac dec 20 1 100meg
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 100meg
alter @iinj[acmag] = 0
let tv = -ac3.v(gp)/ac3.v(gq)
let iy = i(vinj)
let ti = iy/(1 - iy)
write alr_loop_over.raw tv ti
.endc
.end
