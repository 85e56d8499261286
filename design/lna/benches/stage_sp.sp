lna_stage S-parameters and noise at the design frequency
* design frequency in Hz, set by erinf sp --f
.csparam fsp = 60e9
Vsup supply 0 {vdd}
Xprobe supply vcc vcc_probe
Xdut in out vcc 0 lna_stage
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 1 $&fsp $&fsp 1
let value = real(frequency)
echo "f_hz = $&value"

* gains and match
let value = real(db(S_2_1))
echo "s21_db = $&value"
let value = real(db(S_1_1))
echo "s11_db = $&value"
let value = real(db(S_2_2))
echo "s22_db = $&value"
let value = real(db(S_1_2))
echo "s12_db = $&value"

* noise, at the circuit temperature
let value = real(NF)
echo "nf_db = $&value"
let value = real(NFmin)
echo "nfmin_db = $&value"
let zopt = 50 * (1 + SOpt) / (1 - SOpt)
let value = real(zopt)
echo "zopt_re = $&value"
let value = imag(zopt)
echo "zopt_im = $&value"
let value = real(Rn)
echo "rn = $&value"

* Rollet K, and MAG where K > 1, else MSG
let delta = mag(S_1_1 * S_2_2 - S_1_2 * S_2_1)
let k = (1 - mag(S_1_1) * mag(S_1_1) - mag(S_2_2) * mag(S_2_2) + delta * delta) / (2 * mag(S_1_2 * S_2_1))
echo "k = $&k"
let msg = mag(S_2_1) / mag(S_1_2)
let value = 10 * log10(msg)
echo "msg_db = $&value"
if k > 1
  let gmax = msg * (k - sqrt(k * k - 1))
else
  let gmax = msg
end
let value = 10 * log10(gmax)
echo "gmax_db = $&value"
.endc
.end
