metia model: post amplifier block, driven through the core's output impedance, followers as load
* The model bench puts the corner header and the cells in front, sets vcm (the core's output
* common mode) and zsource (the core's output impedance, each side), and fills in {probes}.

vdd vdd 0 {vdd}

* DIFFERENTIAL DRIVE AROUND THE CORE'S COMMON MODE
vcm cm 0 {vcm}
vdrive drive 0 dc 0 ac 1
esp dp cm drive 0 0.5
esn dn cm drive 0 -0.5
rzp dp cop {zsource} noisy=0
rzn dn con {zsource} noisy=0

* BALANCED OUTPUT DRIVE
i2p 0 pop dc 0 ac 0
i2n pon 0 dc 0 ac 0

xbias vdd 0 ib_core ib_cmfb ib_pa ib_buf ib_alr metia_bias
xload_alr ib_alr ib_alr 0 0 sg13_lv_nmos w=20u l=8u ng=20
xpa vdd 0 cop con pop pon ib_pa metia_postamp
xbuf vdd 0 pop pon outp outn ib_buf metia_outbuf

.control
set num_threads=1

* Op-point probes must be saved by name, and every vector after them, so the saves are
* dropped once the op point is written.
save v(pop) v(pon) {probes}
op
print v(pop) v(pon) {probes} > model_postamp_op.txt
delete all

ac dec 20 10k 1G
write model_postamp_in.raw v(cop) v(con) v(pop) v(pon)
alter @vdrive[acmag]=0
alter @i2p[acmag]=0.5
alter @i2n[acmag]=0.5
ac dec 20 10k 1G
write model_postamp_out.raw v(pop) v(pon)
alter @vdrive[acmag]=1
alter @i2p[acmag]=0
alter @i2n[acmag]=0
noise v(pop,pon) vdrive dec 10 1k 50meg
setplot previous
write model_postamp_noise.raw inoise_spectrum

dc vdrive -0.8 0.8 10m
write model_postamp_dc.raw v(cop) v(con) v(pop) v(pon)
.endc
.end
