* ref_startup bench: VRECT ramps from 0 to @VFINAL@ V in {ramp}
.param ramp=100n
.csparam ramp={ramp}
VRECT vrect 0 dc 0 pwl(0 0 {ramp} @VFINAL@)
Xdut vrect 0 vref bandgap
@NODESET@
.option gmin=1e-15

.control
set num_threads=1

* target from the operating point at the final VRECT
alter VRECT dc=@VFINAL@
op
let vref_v = v(vref)
print vref_v
set target = "$&vref_v"
alter VRECT dc=0
let stop = ramp + 3e-6
tran 2n $&stop
@VCE_LINES@
print vce_max_v
let outside = abs(v(vref) - $target) gt (@BAND@*$target)
let t_last = vecmax(outside*time)
let t_settle_us = (t_last - ramp)*1e6
if t_settle_us < 0
  let t_settle_us = 0
end
print t_settle_us
.endc
.end
