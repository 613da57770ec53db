.lib cornerMOSlv.lib @LIB@
.include @STDCELL@
.include @DUT@
.temp @TEMP@
.param vdd=@VDD@
* Lower gmin than the default 1e-12 S, which is comparable to leakage at -40 C.
.options gmin=1e-15

VDD vdd 0 {vdd}
VSS vss 0 0
