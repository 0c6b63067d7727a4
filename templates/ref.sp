* ref bench: bandgap output over temperature at VRECT @VRECT@ V
VRECT vrect 0 @VRECT@
Xdut vrect 0 vref bandgap
@NODESET@
.option gmin=1e-15

.control
set num_threads=1
op
let vref_v = v(vref)
print vref_v

* sweep up and down from 27 C, each from its own operating point
op
dc temp 27 125 1
meas dc hot_high max v(vref)
meas dc hot_low min v(vref)
set hot_high = "$&hot_high"
set hot_low = "$&hot_low"
op
dc temp 27 -40 -1
meas dc cold_high max v(vref)
meas dc cold_low min v(vref)
meas dc vref_27 find v(vref) at=27
let high = $hot_high
if cold_high > high
  let high = cold_high
end
let low = $hot_low
if cold_low < low
  let low = cold_low
end
let drift_ppm = (high - low)/vref_27/165*1e6
print drift_ppm
.endc
.end
