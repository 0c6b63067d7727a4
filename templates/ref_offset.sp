* ref_offset bench: bandgap output at VRECT @VRECT@ V, one mismatch sample per run
VRECT vrect 0 @VRECT@
Xdut vrect 0 vref bandgap
@NODESET@
.option gmin=1e-15

.control
set num_threads=1
op
let vref_v = v(vref)
print vref_v
.endc
.end
