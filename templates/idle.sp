* idle bench: the link started at V_L, stopped at V_H, and VRECT then held at V_H
@TRANSFORMER@
VDD vdd 0 {vdd}
VEN en 0 PWL(0 0 @TEN@ 0 @TENRISE@ {vdd} @TSTOP_EN@ {vdd} @TSTOP_EN_FALL@ 0)
Xosc vdd 0 en lp_p lp_n power_osc
Xtx lp_p lp_n ls_p ls_n transformer
Xrect ls_p ls_n vrect 0 stop rectifier
ESTOP stop 0 vdd en 1
VRECT vrect 0 PWL(0 @VLOW@ @TRAMP@ @VHIGH@)

.control
tran @TSTEP@ @TSTOP@
meas tran idle avg i(vrect) from=@TIDLE@ to=@TSTOP@
meas tran during avg i(vrect) from=@TRUN@ to=@TSTOP_EN@
let idle_ua = -idle*1e6
let running_ma = during*1e3
let hv_max_v = 0
@HVMAX@
print idle_ua
print running_ma
print hv_max_v
.endc
.end
