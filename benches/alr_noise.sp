metia alr_noise: input-referred noise, sensitive range, ALR off, on without ambient, on with 50 uA of ambient
.include ../spice/metia_channel.spice

.param alron=0 ambient=0

vdd vdd 0 {vdd}
vrange rs 0 0
rrange rs range 1k
ealr as 0 vdd 0 {alron}
ralr as alr 1k

ipd inp 0 dc {ambient} ac 1
cpd inp 0 1p
cdummy inn 0 1p

xdut vdd 0 inp inn outp outn range alr metia_channel

* Start the integrator node inside the loop's range. Without it the operating point at slow fails
* its stepping and ngspice's transient fallback leaves gp near vdd with both sources off, so the
* noise with the ALR on equals the noise with it off.
.nodeset v(xdut.xalr.gp)=0.65
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
* The grid of noise.sp: its last point is 50.1 MHz.
noise v(outp,outn) ipd dec 20 1k 50.2meg 1
setplot noise2
let in_off_na = 1e9*inoise_total
print in_off_na

alterparam alron=1
reset
noise v(outp,outn) ipd dec 20 1k 50.2meg 1
setplot noise4
let in_on_na = 1e9*inoise_total
print in_on_na
let alr_noise_ratio = in_on_na/noise2.in_off_na
print alr_noise_ratio

* The photodiode's own shot noise is not in .noise, so this is the circuit's noise alone.
alterparam ambient=50u
reset
noise v(outp,outn) ipd dec 20 1k 50.2meg 1
setplot noise6
let in_amb50_na = 1e9*inoise_total
print in_amb50_na
.endc
.end
