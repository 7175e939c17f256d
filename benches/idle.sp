metia idle: offset, power, common-mode loop state and the outputs' common mode, sensitive range, from a supply ramp
.include ../spice/metia_channel.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vrange rs 0 0
rrange rs range 1k
valr as 0 0
ralr as alr 1k

cpd inp 0 1p
cdummy inn 0 1p

xdut vdd 0 inp inn outp outn range alr metia_channel
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
save v(outp) v(outn) v(vdd) i(vdd) v(xdut.vcm) v(xdut.xcmfb.vref) v(xdut.ib_core)
tran 5n 10u
let vdiff = v(outp) - v(outn)
let vcmdiff = v(xdut.vcm) - v(xdut.xcmfb.vref)
let vcm_out = (v(outp) + v(outn))/2
meas tran vod avg vdiff from=6u to=10u
meas tran idd avg i(vdd) from=6u to=10u
meas tran vcm_err avg vcmdiff from=6u to=10u
meas tran vref_v avg v(xdut.xcmfb.vref) from=6u to=10u
meas tran ib_core_vgs avg v(xdut.ib_core) from=6u to=10u
* the level an ADC input sees; printed for the datasheet, no row judges it
meas tran out_cm_v avg vcm_out from=6u to=10u
let vos_sens_mv = 1000*vod
let power_mw = -1000*idd*v(vdd)[length(v(vdd))-1]
let vcm_err_mv = 1000*vcm_err
let ib_core_vgs_mv = 1000*ib_core_vgs
print vos_sens_mv power_mw vcm_err_mv ib_core_vgs_mv
.endc
.end
