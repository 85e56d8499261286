lna noise by instance, written by erinf size --f 60e9 --zs 50 --stages 2
* GSG pads: 21 fF each, a stated estimate until the layout extracts them
Cpad1 rfin 0 21f
Cpad2 rfout 0 21f
Vsup supply 0 {vdd}
Xprobe supply vcc vcc_probe
Xdut rfin rfout vcc 0 lna
Vsource source 0 dc 0 ac 1
Rsource source rfin 50
Rload rfout 0 50
.control
* sweeps
.endc
.end
