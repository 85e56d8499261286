# IHP's measured line, as read from the published SG13_line test case of the open PDK (pads de-embedded).
# The figures are read from the test case's measured data set LINE_880_corrected (two-port S-parameters from
# 0.5 to 110 GHz in 0.5 GHz steps, saved by WinCal, measured 30.04.2014), in the copy of the test case in IHP's
# public repository of the open PDK, IHP-GmbH/IHP-Open-PDK at commit 796bf7f. The kit installed here has no
# openEMS test cases. Nothing was measured here.
source = "IHP open PDK for SG13G2, test case SG13_line: 880 um of 15 um TopMetal2 over solid Metal1"
data_set = "LINE_880_corrected, IHP-GmbH/IHP-Open-PDK commit 796bf7f"
w_um = 15.0
length_um = 880.0

# At 60 GHz, from the propagation constant and the characteristic impedance of the measured ABCD matrix,
# cosh(gamma l) = (A + D) / 2 and Zc = sqrt(B / C), at the 60 GHz point alone.
f_hz = 60e9
z0_ohm = 50.2
eps_eff = 3.51
loss_db_per_mm = 0.77

# The loss at 10, 60 and 90 GHz, read in two ways at the single point of each frequency:
# from_gamma is the real part of gamma from cosh(gamma l) = (A + D) / 2, as for the 60 GHz figures above;
# insertion is -20 log10 |S21| averaged with S12, per mm, which holds because S11 and S22 stay under -28 dB.
# The line is half a wavelength long near 90 GHz (beta l = 3.08 rad), where cosh(gamma l) is close to -1 and
# from_gamma loses its precision: from 89 to 91 GHz it reads 0.90, 0.84, 0.88, 0.78 and 0.98 dB/mm, while
# the insertion loss reads 0.99, 0.99, 0.97, 1.00 and 1.02.
[[loss]]
f_hz = 10e9
from_gamma_db_per_mm = 0.30
insertion_db_per_mm = 0.32

[[loss]]
f_hz = 60e9
from_gamma_db_per_mm = 0.77
insertion_db_per_mm = 0.76

[[loss]]
f_hz = 90e9
from_gamma_db_per_mm = 0.88
insertion_db_per_mm = 0.97
