lna_stage DC operating point
Vsup supply 0 {vdd}
Xprobe supply vcc vcc_probe
Xdut in out vcc 0 lna_stage
Rin in 0 50
Rout out 0 50

.control
op

* collector currents and supply current
let ic1 = @q.xdut.xq1.qnpn13g2[ic]
let ic2 = @q.xdut.xq2.qnpn13g2[ic]
let iref = @q.xdut.xqr.qnpn13g2[ic]
let itotal = -i(vsup)
let vbe1 = v(xdut.b1)
let vce1 = v(xdut.c1)
let vce2 = v(vcc) - v(xdut.c1)

* least and largest of the two, written out because let has no min or max
let vce_min = (vce1 + vce2 - abs(vce1 - vce2)) / 2
let vce_max = (vce1 + vce2 + abs(vce1 - vce2)) / 2

let ic1_ma = ic1 * 1e3
let iref_ma = iref * 1e3
let itotal_ma = itotal * 1e3
let power_mw = itotal * v(supply) * 1e3
let mirror_ratio = ic1 / iref
echo "ic1_ma = $&ic1_ma"
echo "iref_ma = $&iref_ma"
echo "itotal_ma = $&itotal_ma"
echo "power_mw = $&power_mw"
echo "mirror_ratio = $&mirror_ratio"
echo "vbe1 = $&vbe1"
echo "vce1 = $&vce1"
echo "vce2 = $&vce2"
echo "vce_min = $&vce_min"
echo "vce_max = $&vce_max"
.endc
.end
