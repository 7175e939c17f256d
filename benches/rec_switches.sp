metia rec_switches: core transimpedance in the overload range, with probes in the range switches
.include ../spice/metia_channel.spice

vdd vdd 0 {vdd}
erange rs 0 vdd 0 1
rrange rs range 1k
valr as 0 0
ralr as alr 1k

vpd inp pd 0
ipd pd 0 dc 0 ac 1
cpd inp 0 1p
cdummy inn 0 1p

xdut vdd 0 inp inn outp outn range alr metia_channel
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
ac dec 20 100k 10meg
* All nodes and probe currents are written, because the switches come from a table in the post script.
write rec_switches.raw
.endc
.end
