* metia channel: bias, TIA core with its CMFB and input clamp, post amplifier and output followers

.subckt metia_channel vdd vss inp inn outp outn range
xbias vdd vss ib_core ib_cmfb ib_pa ib_buf metia_bias
xcore vdd vss inp inn cop con vcm vcmfb range ib_core metia_tia_core
xcmfb vdd vss vcm vcmfb ib_cmfb metia_cmfb
xpa vdd vss cop con pop pon ib_pa metia_postamp
xbuf vdd vss pop pon outp outn ib_buf metia_outbuf
xclamp vdd vss inp inn vcm ib_core metia_clamp
.ends metia_channel
