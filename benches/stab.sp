metia stab: loop gain of the core's differential loop and of the CMFB loop, by double injection
* metia.stab_bench prepends the corner header, the cells and the loop copy of the core

.param overload=0

vdd vdd 0 {vdd}
erange rs 0 vdd 0 {overload}
rrange rs range 1k
valr as 0 0
ralr as alr 1k

cpd inp 0 1p
cdummy inn 0 1p

* CHANNEL, WITH BOTH LOOPS OPEN FOR INJECTION
* The differential loop opens between the feedback network (inp, inn) and the pair's gates (gp, gn).
* The common-mode loop opens between the CMFB output (vcmfb_amp) and the load gates (vcmfb_core).
xbias vdd 0 ib_core ib_cmfb ib_pa ib_buf ib_alr metia_bias
xcore vdd 0 inp inn cop con vcm vcmfb_core range ib_core gp gn metia_tia_core_loop
xcmfb vdd 0 vcm vcmfb_amp ib_cmfb metia_cmfb
xpa vdd 0 cop con pop pon ib_pa metia_postamp
xbuf vdd 0 pop pon outp outn ib_buf metia_outbuf
xalr vdd 0 outp outn inp inn alr range ib_alr metia_alr
xclamp vdd 0 inp inn vcm ib_core metia_clamp
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* INJECTION SOURCES
vinjp gp inp dc 0 ac 0
vinjn gn inn dc 0 ac 0
iinjp 0 gp dc 0 ac 0
iinjn 0 gn dc 0 ac 0
vinjc vcmfb_core vcmfb_amp dc 0 ac 0
iinjc 0 vcmfb_core dc 0 ac 0

.control
set num_threads=1

* SENS RANGE: DIFFERENTIAL LOOP
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 20 10k 10G
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 20 10k 10G
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
let tv = -(ac1.v(inp) - ac1.v(inn))/(ac1.v(gp) - ac1.v(gn))
* current into the feedback side over current into the gate side
let iy = i(vinjp) - i(vinjn)
let ti = iy/(1 - iy)
write loop_sens.raw tv ti

* SENS RANGE: COMMON-MODE LOOP
alter @vinjc[acmag] = 1
ac dec 20 10k 10G
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 20 10k 10G
alter @iinjc[acmag] = 0
let tv = -ac3.v(vcmfb_amp)/ac3.v(vcmfb_core)
let iy = i(vinjc)
let ti = iy/(1 - iy)
write loop_cm_sens.raw tv ti

alterparam overload=1
reset

* OVER RANGE: DIFFERENTIAL LOOP
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 20 10k 10G
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 20 10k 10G
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
let tv = -(ac5.v(inp) - ac5.v(inn))/(ac5.v(gp) - ac5.v(gn))
* current into the feedback side over current into the gate side
let iy = i(vinjp) - i(vinjn)
let ti = iy/(1 - iy)
write loop_over.raw tv ti

* OVER RANGE: COMMON-MODE LOOP
alter @vinjc[acmag] = 1
ac dec 20 10k 10G
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 20 10k 10G
alter @iinjc[acmag] = 0
let tv = -ac7.v(vcmfb_amp)/ac7.v(vcmfb_core)
let iy = i(vinjc)
let ti = iy/(1 - iy)
write loop_cm_over.raw tv ti
.endc
.end
