* ref_burst bench: VRECT in bursts from @VLOW@ to @VHIGH@ V with edges of @EDGE@ s
VRECT vrect 0 pulse(@VLOW@ @VHIGH@ 1u @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
Xdut vrect 0 vref bandgap
@NODESET@
.option gmin=1e-15

.control
set num_threads=1
tran 0.5n 3u
meas tran vref_v find v(vref) at=0.99u
meas tran vref_max_v max v(vref) from=2u to=3u
meas tran vref_min_v min v(vref) from=2u to=3u
meas tran vref_mean_v avg v(vref) from=2u to=3u
let vref_ripple_mvpp = (vref_max_v - vref_min_v)*1e3
let vref_shift_mv = (vref_mean_v - vref_v)*1e3
print vref_ripple_mvpp vref_shift_mv
@VCE_LINES@
print vce_max_v
.endc
.end
