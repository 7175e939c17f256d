stand-in channel for the rec_switches post script
* The core comes from tests/cases/rec_core.spice, rewritten by the test into core.spice.
* Each range switch is a resistor of 6e-3/w: 100 Ohm for XMsfp (60 um), 150 Ohm for XMsl (40 um).
* Z_core = 2 (R_on(XMsfp) + 1.9k) = 4 kOhm with every switch in place.

.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1
rchannel d s {6e-3/w}
.ends

.include core.spice

.subckt metia_channel vdd vss inp inn outp outn range alr
xcore vdd vss inp inn cop con vcm vcmfb range ib metia_tia_core
rbufp cop outp 1k
rbufn con outn 1k
.ends

vdd vdd 0 1.2
vpd inp pd 0
ipd pd 0 dc 0 ac 1
xdut vdd 0 inp inn outp outn range alr metia_channel
rloadp outp 0 1meg
rloadn outn 0 1meg
rrange range 0 1meg
ralr alr 0 1k

.control
set num_threads=1
ac dec 20 100k 10meg
write rec_switches.raw
.endc
.end
