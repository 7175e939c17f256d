metia core alone: overload transimpedance at 1 MHz, with its bias, its CMFB and the post amplifier as load
.include ../build/netlist/metia_bias.spice
.include ../build/netlist/metia_cmfb.spice
.include ../build/netlist/metia_postamp.spice

* SUPPLY AND RANGE PIN, OVERLOAD RANGE
vdd vdd 0 {vdd}
vrange rs 0 {vdd}
rrange rs range 1k

* PHOTODIODE, DRAWN FROM INP
ipd inp 0 dc 0 ac 1
cpd inp 0 1p
cdummy inn 0 1p

xbias vdd 0 ib_core ib_cmfb ib_pa ib_buf ib_alr metia_bias
xload_alr ib_alr ib_alr 0 0 sg13_lv_nmos w=20u l=8u ng=20
xcore vdd 0 inp inn cop con vcm vcmfb range ib_core metia_tia_core
xcmfb vdd 0 vcm vcmfb ib_cmfb metia_cmfb
xpa vdd 0 cop con pop pon ib_pa metia_postamp

.control
set num_threads=1
save v(cop) v(con)
ac lin 1 1meg 1meg
let zt = abs(v(cop) - v(con))
let zt_over_db = 20*log10(zt)
print zt_over_db
.endc
.end
