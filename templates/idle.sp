* idle bench: the link started at V_L, stopped at V_H, and VRECT then held at V_H
@TRANSFORMER@
.param vhigh=@VHIGH@ vlow=@VLOW@
VDD vdd 0 {vdd}
VEN en 0 PWL(0 0 @TEN@ 0 @TENRISE@ {vdd} @TSTOP_EN@ {vdd} @TSTOP_EN_FALL@ 0)
Xosc @OSC_NETS@ power_osc
@CODE_DRIVE@
Xtx lp_p lp_n ls_p ls_n transformer
Xrect ls_p ls_n vrect 0 stop en rectifier
@STOP_HOLD@
VRECT vrect 0 PWL(0 {vlow} @TRAMP@ {vhigh})

.control
set num_threads=1
tran @TSTEP@ @TSTOP@

* charge drawn from VRECT from the enable's fall on
let half = 0.5*mean(v(vdd))
meas tran tstop when v(en)=$&half fall=1
let tafter = tstop + @TCHARGE@
meas tran charge integ i(vrect) from=$&tstop to=$&tafter
let stop_charge_pc = -charge*1e12

* leakage once the ring-down is over
meas tran idle avg i(vrect) from=@TIDLE@ to=@TSTOP@
meas tran during avg i(vrect) from=@TRUN@ to=@TSTOP_EN@
let idle_ua = -idle*1e6
let running_ma = during*1e3

* terminal voltages over the whole run and over the first cycles from idle
let hv_max_v = 0
@HVMAX@
let restart = time le @TRESTART@
let restart_hv_max_v = 0
@HVRESTART@
print stop_charge_pc
print idle_ua
print running_ma
print hv_max_v
print restart_hv_max_v
.endc
.end
