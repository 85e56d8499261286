lna DC operating point, written by erinf size --f 60e9 --zs 50 --stages 2
Vsup supply 0 {vdd}
Xprobe supply vcc vcc_probe
Xdut rfin rfout vcc 0 lna
Rin rfin 0 50
Rout rfout 0 50
.control
op
let value = -i(vsup) * v(supply) * 1e3
echo "power_mw = $&value"
let value = @q.xdut.xq1.qnpn13g2[ic] * 1e3
echo "ic_q1_ma = $&value"
let value = v(xdut.q1c) - v(xdut.q1e)
echo "vce_q1 = $&value"
let value = @q.xdut.xq2.qnpn13g2[ic] * 1e3
echo "ic_q2_ma = $&value"
let value = v(xdut.q2c) - v(xdut.q2e)
echo "vce_q2 = $&value"
let value = @q.xdut.xqr1.qnpn13g2[ic] * 1e3
echo "ic_qr1_ma = $&value"
let value = v(xdut.m1)
echo "vce_qr1 = $&value"
let value = @q.xdut.xq3.qnpn13g2[ic] * 1e3
echo "ic_q3_ma = $&value"
let value = v(xdut.q3c) - v(xdut.q3e)
echo "vce_q3 = $&value"
let value = @q.xdut.xq4.qnpn13g2[ic] * 1e3
echo "ic_q4_ma = $&value"
let value = v(xdut.q4c) - v(xdut.q4e)
echo "vce_q4 = $&value"
let value = @q.xdut.xqr2.qnpn13g2[ic] * 1e3
echo "ic_qr2_ma = $&value"
let value = v(xdut.m2)
echo "vce_qr2 = $&value"
let value = @q.xdut.xqbga.qnpn13g2[ic] * 1e3
echo "ic_qbga_ma = $&value"
let value = v(xdut.bga)
echo "vce_qbga = $&value"
let value = @q.xdut.xqbgb1.qnpn13g2[ic] * 1e3
echo "ic_qbgb1_ma = $&value"
let value = v(xdut.bgq)
echo "vce_qbgb1 = $&value"
let value = @q.xdut.xqbgb2.qnpn13g2[ic] * 1e3
echo "ic_qbgb2_ma = $&value"
let value = v(xdut.bgq)
echo "vce_qbgb2 = $&value"
let value = @q.xdut.xqbgb3.qnpn13g2[ic] * 1e3
echo "ic_qbgb3_ma = $&value"
let value = v(xdut.bgq)
echo "vce_qbgb3 = $&value"
let value = @q.xdut.xqbgb4.qnpn13g2[ic] * 1e3
echo "ic_qbgb4_ma = $&value"
let value = v(xdut.bgq)
echo "vce_qbgb4 = $&value"
let value = @q.xdut.xqbgb5.qnpn13g2[ic] * 1e3
echo "ic_qbgb5_ma = $&value"
let value = v(xdut.bgq)
echo "vce_qbgb5 = $&value"
let value = @q.xdut.xqbgb6.qnpn13g2[ic] * 1e3
echo "ic_qbgb6_ma = $&value"
let value = v(xdut.bgq)
echo "vce_qbgb6 = $&value"
let value = @q.xdut.xqbgb7.qnpn13g2[ic] * 1e3
echo "ic_qbgb7_ma = $&value"
let value = v(xdut.bgq)
echo "vce_qbgb7 = $&value"
let value = @q.xdut.xqbgb8.qnpn13g2[ic] * 1e3
echo "ic_qbgb8_ma = $&value"
let value = v(xdut.bgq)
echo "vce_qbgb8 = $&value"
let value = @n.xdut.xmo1.nsg13_lv_pmos[ids] * 1e3
echo "iref_mo1_ma = $&value"
let value = @n.xdut.xmo2.nsg13_lv_pmos[ids] * 1e3
echo "iref_mo2_ma = $&value"
let value = (-i(vsup) - (@q.xdut.xq2.qnpn13g2[ic] + @q.xdut.xq4.qnpn13g2[ic])) * 1e3
echo "bias_ma = $&value"
* sweeps
.endc
.end
