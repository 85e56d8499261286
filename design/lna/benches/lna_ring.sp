lna start-up ramp and current kicks, written by erinf size --f 60e9 --zs 50 --stages 2
* GSG pads: 21 fF each, a stated estimate until the layout extracts them
Cpad1 rfin 0 21f
Cpad2 rfout 0 21f
Rin rfin 0 50
Rout rfout 0 50
* the first run ramps VCC from 0 V with the kicks off; the second starts powered and kicks
.param ramping=1
Vsup supply 0 pwl(0 {vdd*(1-ramping)} 1e-10 {vdd})
Xprobe supply vcc vcc_probe
Xdut rfin rfout vcc 0 vb2 vb4 c2 c4 vd1 vd2 lna
Ikick_vb2 0 vb2 pulse(0 {0.0001*(1-ramping)} 1e-09 2e-12 2e-12 3e-12 1)
Ikick_vb4 0 vb4 pulse(0 {0.0001*(1-ramping)} 2.7e-08 2e-12 2e-12 3e-12 1)
Ikick_vcc 0 vcc pulse(0 {0.001*(1-ramping)} 5.3e-08 2e-12 2e-12 3e-12 1)
* the trapezoidal rule, whatever the header sets, because Gear damps a ringing that the circuit does not
.option method=trap
.control
* sweeps
.endc
.end
