* unit hv devices for the sizing tool
@MODELS@

* on-resistance at full gate drive
XNR nr_d vdd 0 0 sg13_hv_nmos w=@FINGER@u l=@LN@u ng=1
XPR pr_d 0 vdd vdd sg13_hv_pmos w=@FINGER@u l=@LP@u ng=1
VNR nr_d 0 @VSMALL@
VPR pr_d 0 @VPSMALL@

* capacitance at mid rail
XNC mid mid 0 0 sg13_hv_nmos w=@FINGER@u l=@LN@u ng=1
XPC mid mid vdd vdd sg13_hv_pmos w=@FINGER@u l=@LP@u ng=1
VMID mid 0 @VMID@
VDD vdd 0 @VDD@

.control
set num_threads=1
op
let n_ron = @VSMALL@/abs(i(vnr))
let p_ron = @VSMALL@/abs(i(vpr))
let n_cgg = @n.xnc.nsg13_hv_nmos[cgg]
let n_cgdol = @n.xnc.nsg13_hv_nmos[cgdol]
let n_cjd = @n.xnc.nsg13_hv_nmos[cjd]
let p_cgg = @n.xpc.nsg13_hv_pmos[cgg]
let p_cgdol = @n.xpc.nsg13_hv_pmos[cgdol]
let p_cjd = @n.xpc.nsg13_hv_pmos[cjd]
print n_ron p_ron n_cgg n_cgdol n_cjd p_cgg p_cgdol p_cjd
.endc
.end
