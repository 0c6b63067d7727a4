* ref_noise bench: bandgap output noise from 10 Hz to 100 kHz at VRECT @VRECT@ V
VRECT vrect 0 dc @VRECT@ ac 1
Xdut vrect 0 vref bandgap
@NODESET@
.option gmin=1e-15

.control
set num_threads=1
op
let vref_v = v(vref)
print vref_v
noise v(vref) VRECT dec 50 10 100k
setplot noise2
let vref_uvrms = onoise_total*1e6
print vref_uvrms
.endc
.end
