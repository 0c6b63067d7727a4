* osc bench: power_osc driving the transformer model into a resistive secondary load
@TRANSFORMER@
VDD vdd 0 {vdd}
VEN en 0 PWL(0 0 @TEN@ 0 @TENRISE@ {vdd})
Xdut @OSC_NETS@ power_osc
@CODE_DRIVE@
VPRIMARY lp_p lp_tx 0
Xtx lp_tx lp_n ls_p ls_n transformer
RLOAD ls_p ls_n @RLOAD@
CLOAD ls_p ls_n @CLOAD@
RREF ls_n 0 1meg

.control
set num_threads=1
op
let en_low_current_ua = -i(vdd)*1e6
print en_low_current_ua
tran @TSTEP@ @TSTOP@
let vdiff = v(lp_p) - v(lp_n)
let vsec = v(ls_p) - v(ls_n)
let psec = vsec*vsec/@RLOAD@
let psup = -v(vdd)*i(vdd)
let pprimary = vdiff*i(vprimary)
meas tran tfirst when vdiff=0 rise=1 td=@TMEASURE@
meas tran tlast when vdiff=0 rise=@LASTRISE@ td=@TMEASURE@
meas tran pload avg psec from=tfirst to=tlast
meas tran pvdd avg psup from=tfirst to=tlast
meas tran ptx avg pprimary from=tfirst to=tlast
meas tran iprimary avg i(vprimary) from=tfirst to=tlast
let fosc_mhz = @PERIODS@/(tlast - tfirst)/1e6
let pload_mw = pload*1e3
let idd_ma = pvdd/mean(v(vdd))*1e3
let efficiency_pct = 100*pload/pvdd
let ptx_mw = ptx*1e3
let iprimary_ma = iprimary*1e3
let vswing = abs(vdiff)
meas tran vpeak max vswing from=tfirst to=tlast
let vgrown = 0.8*vpeak
meas tran tgrown when vswing=$&vgrown rise=1
let start_ns = (tgrown - @TENHALF@)*1e9
let hv_max_v = 0
@HVMAX@
let points = length(time)
print fosc_mhz
print idd_ma
print pload_mw
print efficiency_pct
print ptx_mw
print iprimary_ma
print start_ns
print hv_max_v
print points
.endc
.end
