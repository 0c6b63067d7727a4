* trim bench: the link at the code that the trim settles on, found by a search over fixed codes
@TRANSFORMER@
.param vtrim=@VTRIM@ vlow=@VLOW@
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
.ic v(vrect)={vtrim}

* input filter of the V_L and V_T comparators
RFILTER vrect vfilter @RFILTER@
CFILTER vfilter 0 @CFILTER@

.control
set num_threads=1

* find the highest code of the set whose filtered VRECT stays below V_T
set low = @CODE_MIN@
set high = @CODE_MAX@
set runs = 0
while $low < $high
  let middle = floor(($low + $high + 1)/2)
  set middle = "$&middle"
  alterparam code = $middle
  reset
  tran @TSTEP@ @TSTOP@
  meas tran search_high max v(vfilter) from=@TMEASURE@ to=@TSTOP@
  if search_high < @VTRIM@
    set low = $middle
  else
    let below = $middle - 1
    set high = "$&below"
  end
  let count = $runs + 1
  set runs = "$&count"
  destroy all
end

* measure the link at that code
alterparam code = $low
reset
tran @TSTEP@ @TSTOP@
let settled_code = $low
let search_runs = $runs
let vdiff = v(lp_p) - v(lp_n)
meas tran tfirst when vdiff=0 rise=1 td=@TMEASURE@
meas tran tlast when vdiff=0 rise=@LASTRISE@ td=@TMEASURE@
meas tran vrect_mean avg v(vrect) from=tfirst to=tlast
meas tran vrect_low min v(vrect) from=tfirst to=tlast
meas tran vrect_high max v(vrect) from=tfirst to=tlast
meas tran filter_low min v(vfilter) from=tfirst to=tlast
meas tran filter_high max v(vfilter) from=tfirst to=tlast
let psup = -v(vdd)*i(vdd)
let pout = v(vrect)*i(vload)
meas tran pvdd avg psup from=tfirst to=tlast
meas tran prect avg pout from=tfirst to=tlast
let vrect_v = vrect_mean
let vrect_min_v = vrect_low
let vrect_max_v = vrect_high
let vfilter_min_v = filter_low
let vfilter_max_v = filter_high
let ripple_mvpp = (vrect_high - vrect_low)*1e3
let efficiency_pct = 100*prect/pvdd
let fosc_mhz = @PERIODS@/(tlast - tfirst)/1e6
let steady = time ge tfirst
let hv_max_v = 0
@HVMAX@
print settled_code
print search_runs
print vrect_v
print vrect_min_v
print vrect_max_v
print vfilter_min_v
print vfilter_max_v
print ripple_mvpp
print efficiency_pct
print fosc_mhz
print hv_max_v
.endc
.end
