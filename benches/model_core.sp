metia model: TIA core block with its photodiode, dummy, clamp, bias, CMFB and the post amplifier as load
* The model bench puts the corner header and the cells in front and fills in {probes}, the op-point
* vectors of the core's pair and loads.

* SUPPLIES AND RANGE PIN
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
.param overload=0
erange rs 0 vdd 0 {overload}
rrange rs range 1k
valr as 0 0
ralr as alr 1k

* PHOTODIODE AND DUMMY
ipd inp 0 dc 0 ac 0
cpd inp 0 1p
cdummy inn 0 1p

* PORT DRIVES
* The input is driven from inp alone, as the photodiode drives it. For a balanced core this
* equals a balanced drive, and a fault on one side reaches the model as it reaches the channel.
i1p 0 inp dc 0 ac 1
i2p 0 cop dc 0 ac 0
i2n con 0 dc 0 ac 0

xbias vdd 0 ib_core ib_cmfb ib_pa ib_buf ib_alr metia_bias
xcore vddc 0 inp inn cop con vcm vcmfb range ib_core metia_tia_core
xcmfb vdd 0 vcm vcmfb ib_cmfb metia_cmfb
xpa vdd 0 cop con pop pon ib_pa metia_postamp
xalr vdd 0 pop pon inp inn alr range ib_alr metia_alr
xclamp vdd 0 inp inn vcm ib_core metia_clamp

.control
set num_threads=1

* Op-point probes must be saved by name, and every vector after them, so the saves are
* dropped once the op point is written.

* SENSITIVE RANGE, THEN OVERLOAD RANGE
* The DC sweeps draw the photocurrent from inp.
save v(cop) v(con) i(vddc) {probes}
op
print v(cop) v(con) i(vddc) {probes} > model_core_op_sens.txt
delete all
ac dec 20 10k 1G
write model_core_in_sens.raw v(inp) v(inn) v(cop) v(con)
alter @i1p[acmag]=0
alter @i2p[acmag]=0.5
alter @i2n[acmag]=0.5
ac dec 20 10k 1G
write model_core_out_sens.raw v(inp) v(inn) v(cop) v(con)
alter @i2p[acmag]=0
alter @i2n[acmag]=0
alter @ipd[acmag]=1
noise v(cop,con) ipd dec 10 1k 50meg
setplot previous
write model_core_noise_sens.raw inoise_spectrum
dc ipd 0 60u 0.5u
write model_core_dc_sens.raw v(cop) v(con)

* sources back to the deck's values
alterparam overload=1
reset
save v(cop) v(con) i(vddc) {probes}
op
print v(cop) v(con) i(vddc) {probes} > model_core_op_over.txt
delete all
ac dec 20 10k 1G
write model_core_in_over.raw v(inp) v(inn) v(cop) v(con)
alter @i1p[acmag]=0
alter @i2p[acmag]=0.5
alter @i2n[acmag]=0.5
ac dec 20 10k 1G
write model_core_out_over.raw v(inp) v(inn) v(cop) v(con)
alter @i2p[acmag]=0
alter @i2n[acmag]=0
alter @ipd[acmag]=1
noise v(cop,con) ipd dec 10 1k 50meg
setplot previous
write model_core_noise_over.raw inoise_spectrum

dc ipd 0 600u 5u
write model_core_dc_over.raw v(cop) v(con)
.endc
.end
