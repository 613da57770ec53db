.include @STDCELL@
.include @DUT@
* Lower gmin than the default 1e-12 S, which is comparable to leakage at -40 C.
* Tighter reltol than the default 1e-3, because with the default ngspice stopped
* with "timestep too small" at the storing clock edge in some retention cases of
* kn_nstspc_dff_1 and kn_nstspc_dff_2.
.options gmin=1e-15 reltol=1e-4

VDD vdd 0 {vdd}
VSS vss 0 0
