lna supply impedance at VCC, written by erinf size --f 60e9 --zs 50 --stages 2
* GSG pads: 21 fF each, a stated estimate until the layout extracts them
Cpad1 rfin 0 21f
Cpad2 rfout 0 21f
Rin rfin 0 50
Rout rfout 0 50
Vsup supply 0 {vdd}
Xprobe supply vcc vcc_probe
Xdut rfin rfout vcc 0 lna
* a unit AC current into VCC, so v(vcc) is the impedance there
Iinj 0 vcc dc 0 ac 1
.control
* sweeps
.endc
.end
