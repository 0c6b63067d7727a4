* link bench: oscillator, transformer model, rectifier and reservoir into a DC load
@TRANSFORMER@
VDD vdd 0 {vdd}
VEN en 0 PWL(0 0 @TEN@ 0 @TENRISE@ {vdd})
Xosc @OSC_NETS@ power_osc
@CODE_DRIVE@
VPRIMARY lp_p lp_tx 0
Xtx lp_tx lp_n ls_p ls_n transformer
Xrect ls_p ls_n vrect 0 stop en rectifier
VSTOP stop 0 0
Xres vrect 0 reservoir
VLOAD vrect load 0
ILOAD load 0 {iload}
.param vstart=0
.ic v(vrect)={vstart > 0 ? vstart : max(@VOC@ - @ROUT@*iload, 1.0)}

.control
set num_threads=1
tran @TSTEP@ @TSTOP@
let vdiff = v(lp_p) - v(lp_n)
meas tran tfirst when vdiff=0 rise=1 td=@TMEASURE@
meas tran tlast when vdiff=0 rise=@LASTRISE@ td=@TMEASURE@
meas tran vrect_mean avg v(vrect) from=tfirst to=tlast
meas tran vrect_low min v(vrect) from=tfirst to=tlast
meas tran vrect_high max v(vrect) from=tfirst to=tlast
meas tran iout avg i(vload) from=tfirst to=tlast
let psup = -v(vdd)*i(vdd)
let pout = v(vrect)*i(vload)
meas tran pvdd avg psup from=tfirst to=tlast
meas tran prect avg pout from=tfirst to=tlast
meas tran tmiddle when vdiff=0 rise=@MIDRISE@ td=@TMEASURE@
meas tran vrect_early avg v(vrect) from=tfirst to=tmiddle
meas tran vrect_late avg v(vrect) from=tmiddle to=tlast
let vrect_v = vrect_mean
let vrect_min_v = vrect_low
let vrect_max_v = vrect_high
let ripple_mvpp = (vrect_high - vrect_low)*1e3
let iload_ma = iout*1e3
let efficiency_pct = 100*prect/pvdd
let fosc_mhz = @PERIODS@/(tlast - tfirst)/1e6
let drift_mv_per_us = (vrect_late - vrect_early)/((tlast - tfirst)/2)*1e-3
let steady = time ge tfirst
let hv_max_v = 0
@HVMAX@
let points = length(time)
print vrect_v
print vrect_min_v
print vrect_max_v
print ripple_mvpp
print iload_ma
print efficiency_pct
print fosc_mhz
print drift_mv_per_us
print hv_max_v
print points
.endc
.end
