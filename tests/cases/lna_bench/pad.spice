* A matched 3.0 dB T-pad in place of the LNA, for the sp bench's noise conversion:
* K = 10^(3/20) = 1.41254, series 50 (K - 1)/(K + 1) = 8.5489 ohm, shunt 100 K/(K^2 - 1) = 141.93 ohm
.subckt lna RFIN RFOUT VCC GND
R1 RFIN mid 8.5489
R2 mid RFOUT 8.5489
R3 mid GND 141.93
Rsupply VCC GND 1k
.ends lna
