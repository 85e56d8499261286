lna S-parameters, noise and stability between 50 ohm ports, written by erinf size --f 60e9 --zs 50 --stages 2
* GSG pads: 21 fF each, a stated estimate until the layout extracts them
Cpad1 rfin 0 21f
Cpad2 rfout 0 21f
Vsup supply 0 {vdd}
Xprobe supply vcc vcc_probe
Xdut rfin rfout vcc 0 lna
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
* sweeps
.endc
.end
