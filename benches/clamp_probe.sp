metia clamp_probe: the clamp's current at rest and at a 100 uA overload peak, and its capacitance per input
* The blocks are wired as in metia_channel, except that the clamp's inputs are reached through
* zero-volt sources, which read its current. Current into inp from the clamp counts as positive.

.param overload=1 photocurrent=0

* SUPPLY, RANGE AND ALR PINS
vdd vdd 0 {vdd}
erange rs 0 vdd 0 {overload}
rrange rs range 1k
valr as 0 0
ralr as alr 1k

* PHOTODIODE, DRAWN FROM INP
ipd inp 0 dc {photocurrent} ac 1
cpd inp 0 1p
cdummy inn 0 1p

xbias vdd 0 ib_core ib_cmfb ib_pa ib_buf ib_alr metia_bias
xcore vdd 0 inp inn cop con vcm vcmfb range ib_core metia_tia_core
xcmfb vdd 0 vcm vcmfb ib_cmfb metia_cmfb
xpa vdd 0 cop con pop pon ib_pa metia_postamp
xbuf vdd 0 pop pon outp outn ib_buf metia_outbuf
xalr vdd 0 outp outn inp inn alr range ib_alr metia_alr
vprobep clampp inp 0
vproben clampn inn 0
xclamp vdd 0 clampp clampn vcm ib_core metia_clamp
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1

* AT REST: LEAKAGE AND CAPACITANCE
op
let rest_p_na = 1e9*i(vprobep)
let rest_n_na = 1e9*i(vproben)
let leak_na = max(abs(rest_p_na), abs(rest_n_na))
print rest_p_na rest_n_na leak_na
ac lin 1 50meg 50meg
let cap_p_ff = -1e15*imag(i(vprobep)/v(inp))/(2*pi*50e6)
let cap_n_ff = -1e15*imag(i(vproben)/v(inn))/(2*pi*50e6)
let cap_ff = max(cap_p_ff, cap_n_ff)
let cap_mismatch_ff = abs(cap_p_ff - cap_n_ff)
print cap_p_ff cap_n_ff cap_ff cap_mismatch_ff

* AT THE 100 UA PEAK OF THE THD AND PULSE BENCHES
alterparam photocurrent=100u
reset
op
let peak_ua = 1e6*i(vprobep)
let peak_inp_v = v(inp)
print peak_ua peak_inp_v
.endc
.end
