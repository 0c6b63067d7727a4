* burst bench: the link in bursts under an ideal window comparator on VRECT
@TRANSFORMER@
.param vhigh=@VHIGH@ vlow=@VLOW@
VDD vdd 0 {vdd}
Xosc @OSC_NETS@ power_osc
@CODE_DRIVE@
Xtx lp_p lp_n ls_p ls_n transformer
Xrect ls_p ls_n vrect 0 stop en rectifier
Xres vrect 0 reservoir
VLOAD vrect load 0
ILOAD load 0 {iload}
.ic v(vrect)={vlow*vth + 0.05}

* ideal window comparator, RUN low above V_H until VRECT falls below V_L
RUP run vdd 10k
SWINDOW run 0 vrect 0 window
.model window sw vt={(vhigh + vlow)/2*vth} vh={(vhigh - vlow)/2*vth} ron=10 roff=1g

* enable from RUN once started, after the stop and restart delays of the controller
VSTART start 0 PWL(0 0 @TEN@ 0 @TENRISE@ {vdd})
ERUN run_buffer 0 run 0 1
TSTOPPATH run_buffer 0 run_stop 0 z0=50 td=@TSTOPDELAY@
RSTOPPATH run_stop 0 50
TRESTARTPATH run_buffer 0 run_restart 0 z0=50 td=@TRESTARTDELAY@
RRESTARTPATH run_restart 0 50
BEN en_ideal 0 V = min(@JOIN@(v(run_stop), v(run_restart)), v(start))
REDGE en_ideal en 200
CEDGE en 0 1p
@STOP_HOLD@
@EDGE_SENSE@

.control
set num_threads=1
tran @TSTEP@ @TSTOP@
meas tran vrect_low min v(vrect) from=@TSETTLE@ to=@TSTOP@
meas tran vrect_high max v(vrect) from=@TSETTLE@ to=@TSTOP@
let vrect_min_v = vrect_low
let vrect_max_v = vrect_high
@EDGES@
let hv_max_v = 0
@HVMAX@
print vrect_min_v
print vrect_max_v
print en_edges
print hv_max_v
.endc
.end
