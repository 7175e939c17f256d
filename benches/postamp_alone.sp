metia postamp alone: core full-scale overload output at 1 MHz into the post amplifier and its followers
.include ../build/netlist/metia_bias.spice
.include ../build/netlist/metia_postamp.spice
.include ../build/netlist/metia_outbuf.spice

* zcore is the core's differential output impedance in the overload range, at 1 MHz with 50 uA of photocurrent at tt.
* vcm is set per case by make postamp-alone.
.param vdc=59m vpeak=59m zcore=395

vdd vdd 0 {vdd}

* CORE OUTPUT
vcm cm 0 {vcm}
vsp dp cm dc {vdc/2} sin({vdc/2} {vpeak/2} 1meg)
vsn dn cm dc {-vdc/2} sin({-vdc/2} {-vpeak/2} 1meg)
rzp dp cop {zcore/2}
rzn dn con {zcore/2}

xbias vdd 0 ib_core ib_cmfb ib_pa ib_buf ib_alr metia_bias
xload_alr ib_alr ib_alr 0 0 sg13_lv_nmos w=20u l=8u ng=20
xpa vdd 0 cop con pop pon ib_pa metia_postamp
xbuf vdd 0 pop pon outp outn ib_buf metia_outbuf
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
save v(vdd) v(cop) v(con) v(pop) v(pon) v(outp) v(outn) v(xpa.sp) v(xpa.sn)
tran 1n 6u 2u 1n
linearize

* FOUR WHOLE CYCLES, LAST POINT DROPPED
let last = length(time) - 2
let phase = 2*pi*1e6*time[0,last]
let vin = v(cop)[0,last] - v(con)[0,last]
let vout = v(pop)[0,last] - v(pon)[0,last]

let in_a1 = 2*sqrt(mean(vin*cos(phase))^2 + mean(vin*sin(phase))^2)
let out_a1 = 2*sqrt(mean(vout*cos(phase))^2 + mean(vout*sin(phase))^2)
let out_a2 = 2*sqrt(mean(vout*cos(2*phase))^2 + mean(vout*sin(2*phase))^2)
let out_a3 = 2*sqrt(mean(vout*cos(3*phase))^2 + mean(vout*sin(3*phase))^2)

let hd2_pct = 100*out_a2/out_a1
let hd3_pct = 100*out_a3/out_a1
let gain_db = 20*log10(out_a1/in_a1)

* OPERATING POINT
let load_drop_v = mean(v(vdd)) - mean(v(pop) + v(pon))/2
let load_drop_min_v = vecmin(v(vdd) - (v(pop) + v(pon))/2 - abs(v(pop) - v(pon))/2)
let follower_vgs_v = mean(v(pop) - v(outp) + v(pon) - v(outn))/2
let tail_p = vecmin(v(xpa.sp))
let tail_n = vecmin(v(xpa.sn))
let tail_vds_min_v = (tail_p + tail_n - abs(tail_p - tail_n))/2
let pair_p = vecmin(v(pon) - v(xpa.sp))
let pair_n = vecmin(v(pop) - v(xpa.sn))
let pair_vds_min_v = (pair_p + pair_n - abs(pair_p - pair_n))/2
let sink_p = vecmin(v(outp))
let sink_n = vecmin(v(outn))
let sink_vds_min_v = (sink_p + sink_n - abs(sink_p - sink_n))/2
print hd2_pct hd3_pct gain_db load_drop_v load_drop_min_v pair_vds_min_v tail_vds_min_v follower_vgs_v sink_vds_min_v
.endc
.end
