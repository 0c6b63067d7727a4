* burst bench: the link under a hysteresis comparator on VRECT at a light load
@TRANSFORMER@
VDD vdd 0 {vdd}
Xosc vdd 0 en lp_p lp_n power_osc
Xtx lp_p lp_n ls_p ls_n transformer
Xrect ls_p ls_n vrect 0 stop rectifier
ESTOP stop 0 vdd en 1
Xres vrect 0 reservoir
VLOAD vrect load 0
ILOAD load 0 {iload}

* ideal window comparator, stop above V_H and restart below V_L, with the delay of the enable path
RUP stop vdd 10k
SWINDOW stop 0 vrect 0 window
.model window sw vt={@VMID@*vth} vh={@VHALF@*vth} ron=10 roff=1g
EDELAY en_ideal 0 stop 0 1
RDELAY en_ideal en @RDELAY@
CDELAY en 0 @CDELAY@
.ic v(vrect)={@VLOW@*vth + 0.05}

.control
tran @TSTEP@ @TSTOP@
meas tran vrect_low min v(vrect) from=@TSETTLE@ to=@TSTOP@
meas tran vrect_high max v(vrect) from=@TSETTLE@ to=@TSTOP@
let vrect_min_v = vrect_low
let vrect_max_v = vrect_high
let hv_max_v = 0
@HVMAX@
let high = v(en) gt 1.65
let last = length(high) - 1
let before = length(high) - 2
let upper = high[1,last]
let lower = high[0,before]
let step = upper - lower
let rises = step gt 0.5
let en_edges = mean(rises)*length(rises)
print vrect_min_v
print vrect_max_v
print en_edges
print hv_max_v
.endc
.end
