metia model: output followers, driven through the post amplifier's output impedance, 0.5 pF loads
* The model bench puts the corner header and the cells in front, sets vcm (the post amplifier's
* output common mode) and zsource (its output impedance, each side), and fills in {probes}.

vdd vdd 0 {vdd}

* DIFFERENTIAL DRIVE AROUND THE POST AMPLIFIER'S COMMON MODE
vcm cm 0 {vcm}
vdrive drive 0 dc 0 ac 1
esp dp cm drive 0 0.5
esn dn cm drive 0 -0.5
rzp dp pop {zsource} noisy=0
rzn dn pon {zsource} noisy=0

xbias vdd 0 ib_core ib_cmfb ib_pa ib_buf ib_alr metia_bias
xload_alr ib_alr ib_alr 0 0 sg13_lv_nmos w=20u l=8u ng=20
xbuf vdd 0 pop pon outp outn ib_buf metia_outbuf
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1

* Op-point probes must be saved by name, and every vector after them, so the saves are
* dropped once the op point is written.
save v(outp) v(outn) {probes}
op
print v(outp) v(outn) {probes} > model_outbuf_op.txt
delete all

ac dec 20 10k 1G
write model_outbuf_in.raw v(pop) v(pon) v(outp) v(outn)
noise v(outp,outn) vdrive dec 10 1k 50meg
setplot previous
write model_outbuf_noise.raw inoise_spectrum

dc vdrive -1.2 1.2 10m
write model_outbuf_dc.raw v(pop) v(pon) v(outp) v(outn)
.endc
.end
