metia clamp: unipolar pulses of 20 ns and 1 us from full scale to 2 mA, both ranges, from a supply ramp
.include ../spice/metia_channel.spice

.param overload=0 full=21u middle=200u large=2m edge=10n

* SUPPLY RAMP, RANGE AND ALR PINS
vdd vdd 0 pwl(0 0 1u {vdd})
erange rs 0 vdd 0 {overload}
rrange rs range 1k
valr as 0 0
ralr as alr 1k

* PHOTODIODE, DRAWN FROM INP
* Pulses of 20 ns start at 3.0, 3.5 and 4.0 us and pulses of 1 us at 4.5, 6.5 and 8.5 us,
* each at full scale, the middle peak and 2 mA. Widths are taken at half height.
vpd inp pd 0
ipd pd 0 pwl(0 0
+ {3.0u-edge/2} 0 {3.0u+edge/2} {full} {3.02u-edge/2} {full} {3.02u+edge/2} 0
+ {3.5u-edge/2} 0 {3.5u+edge/2} {middle} {3.52u-edge/2} {middle} {3.52u+edge/2} 0
+ {4.0u-edge/2} 0 {4.0u+edge/2} {large} {4.02u-edge/2} {large} {4.02u+edge/2} 0
+ {4.5u-edge/2} 0 {4.5u+edge/2} {full} {5.5u-edge/2} {full} {5.5u+edge/2} 0
+ {6.5u-edge/2} 0 {6.5u+edge/2} {middle} {7.5u-edge/2} {middle} {7.5u+edge/2} 0
+ {8.5u-edge/2} 0 {8.5u+edge/2} {large} {9.5u-edge/2} {large} {9.5u+edge/2} 0)
cpd inp 0 1p
cdummy inn 0 1p

xdut vdd 0 inp inn outp outn range alr metia_channel
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
save v(outp) v(outn) v(inp) i(vpd)
tran 1n 10.5u
write clamp_sens.raw v(outp) v(outn) v(inp) i(vpd)
alterparam overload=1
alterparam full=190u
alterparam middle=600u
reset
tran 1n 10.5u
write clamp_over.raw v(outp) v(outn) v(inp) i(vpd)
.endc
.end
