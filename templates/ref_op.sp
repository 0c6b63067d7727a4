* ref_op bench: bandgap over a static sweep of VRECT from 3.6 V down to 0 V
VRECT vrect 0 3.6
Xdut vrect 0 vref bandgap
.nodeset v(vref)=@VREF@ v(xdut.vbg)=@VREF@
.option gmin=1e-15

.control
set num_threads=1

* sweep down from a working point, so that the sweep stays on the working branch
dc VRECT 3.6 0 -0.01
@VCE_LINES@
print vce_max_v
meas dc vref_v find v(vref) at=@VRECT@
let outside = abs(v(vref) - vref_v) gt (0.01*vref_v)
let vrect_min_v = vecmax(outside*v(vrect))
print vrect_min_v
.endc
.end
