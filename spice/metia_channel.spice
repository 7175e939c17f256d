* metia channel: bias, TIA core with its CMFB, input clamp, post amplifier, output followers and ambient-light rejection

.subckt metia_channel vdd vss inp inn outp outn range alr
xbias vdd vss ib_core ib_cmfb ib_pa ib_buf ib_alr metia_bias
xcore vdd vss inp inn cop con vcm vcmfb range ib_core metia_tia_core
xcmfb vdd vss vcm vcmfb ib_cmfb metia_cmfb
xpa vdd vss cop con pop pon ib_pa metia_postamp
xbuf vdd vss pop pon outp outn ib_buf metia_outbuf
xalr vdd vss outp outn inp inn alr range ib_alr metia_alr
xclamp vdd vss inp inn vcm ib_core metia_clamp
.ends metia_channel
