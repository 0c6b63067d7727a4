* ref_op bench: bandgap over static sweeps of VRECT from @VRECT@ V up to 3.6 V and down to 0 V
VRECT vrect 0 @VRECT@
Xdut vrect 0 vref bandgap
@NODESET@
.option gmin=1e-15

.control
set num_threads=1

* sweep away from the working point, so that each sweep stays on the working branch
dc VRECT @VRECT@ 3.6 0.05
@VCE_LINES@
set vce_high = "$&vce_max_v"
dc VRECT @VRECT@ 0 -0.05
@VCE_LINES@
if $vce_high > vce_max_v
  let vce_max_v = $vce_high
end
print vce_max_v
let vref_v = v(vref)[0]
print vref_v
let outside = abs(v(vref) - vref_v) gt (0.01*vref_v)
let vrect_min_v = vecmax(outside*v(vrect))
print vrect_min_v
.endc
.end
