metia headroom: V_DS less V_DSAT of the core's tails and loads, at rest and at the signal peaks
* metia.headroom_bench prepends the corner header and the cells, and appends the control block

.param overload=0 ipeak=0

vdd vdd 0 {vdd}
erange rs 0 vdd 0 {overload}
rrange rs range 1k
valr as 0 0
ralr as alr 1k

* PHOTODIODE AT ITS PEAK, DRAWN FROM INP
ipd inp 0 {ipeak}
cpd inp 0 1p
cdummy inn 0 1p

xdut vdd 0 inp inn outp outn range alr metia_channel
cloadp outp 0 0.5p
cloadn outn 0 0.5p
