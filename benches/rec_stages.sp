metia rec_stages: every stage's output, overload range, 50 uA plus 50 uA peak at 1 MHz drawn from inp
.include ../spice/metia_channel.spice

vdd vdd 0 {vdd}
erange rs 0 vdd 0 1
rrange rs range 1k
valr as 0 0
ralr as alr 1k

vpd inp pd 0
ipd pd 0 sin(50u 50u 1meg)
cpd inp 0 1p
cdummy inn 0 1p

xdut vdd 0 inp inn outp outn range alr metia_channel
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
tran 1n 6u
* All nodes are written, because the post script takes the core's tail nodes from the netlist.
write rec_stages.raw
.endc
.end
