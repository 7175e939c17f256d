metia noise: input-referred noise current, sensitive range, from .noise
.include ../spice/metia_channel.spice

vdd vdd 0 {vdd}
vrange rs 0 0
rrange rs range 1k
valr as 0 0
ralr as alr 1k

ipd inp 0 dc 0 ac 1
cpd inp 0 1p
cdummy inn 0 1p

xdut vdd 0 inp inn outp outn range alr metia_channel
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
* The 20-a-decade grid from 1 kHz has no point at 50 MHz and stops short of the stop value,
* so the sweep is asked to 50.2 MHz and ends at its point of 50.1 MHz.
noise v(outp,outn) ipd dec 20 1k 50.2meg 1
setplot noise1
write noise.raw inoise_spectrum
setplot noise2
let in_rms_na = 1e9*inoise_total
print in_rms_na
.endc
.end
