pad in the LNA's sp bench, without the bench's pad capacitance
Vsup supply 0 {vdd}
Xprobe supply vcc vcc_probe
Xdut rfin rfout vcc 0 lna
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
* sweeps
.endc
.end
