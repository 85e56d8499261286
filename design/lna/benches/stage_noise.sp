lna_stage output noise by device, with the source at the optimum impedance
* design frequency in Hz and source impedance, set by erinf sp from the S-parameter run
.csparam fsp = 60e9
.param rsource = 50 lsource = 1e-18 csource = 1
Vsup supply 0 {vdd}
Xprobe supply vcc vcc_probe
Xdut in out vcc 0 lna_stage
Vsource src 0 dc 0 ac 1
Rsource src s1 {rsource}
Lsource s1 s2 {lsource}
Csource s2 in {csource}
Rload out 0 50

.control
noise v(out) Vsource lin 1 $&fsp $&fsp 1
setplot noise1
print all
.endc
.end
