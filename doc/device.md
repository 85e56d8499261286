# npn13G2 characterisation (erinf device)

`erinf device` is the first step of the tool. It simulates the kit's npn13G2 on its own, over current density for each emitter count, and writes what `erinf size` later picks from: fT, fmax, NFmin, Rn, Gamma_opt, Rs,opt and the gain at the design frequency, with the thesis' closed forms for Fmin and Rs,opt evaluated beside them from the same point's simulated figures. A second mode, `--bias-drift`, simulates the bias current of `lna_stage` over temperature for three kinds of reference resistor, and it is the reason we use rppd.

```
erinf device --hbt npn13G2 --f 60e9 --jc-sweep               # Nx 1 to 10, VCE 0.55 and 0.83 V, typ
erinf device --corner slow                                   # the same at the slow corner and 100 C
erinf device --nx 9 --vce 0.665 0.833 --jc 5.29:5.29:1       # one bias point, here Q1 and Q2 of lna_stage
erinf device --bias-drift
```

| Option | Default | Meaning |
|---|---|---|
| `--hbt` | npn13G2 | the only HBT erinf knows |
| `--nx` | 1 to 10 | emitter counts to sweep |
| `--vce` | 0.55 0.83 | VCE in V: the lower and the cascode device of a stage |
| `--jc LOW:HIGH:POINTS` | 1:40:16 | collector current density in mA/um2, log-spaced |
| `--vbe LOW:HIGH:POINTS` | | VBE in V, evenly spaced, instead of `--jc` |
| `--corner`, `--temp` | typ | a corner of the specification or of `signoff/lna.toml`, and its temperature unless `--temp` is given |
| `--f` | 60e9 | the frequency of NFmin, Rn, Gamma_opt, MSG, K and MAG |
| `--workers` | the cores | ngspice runs at a time, one thread each |
| `--out` | build/device | output folder |

The sweep writes `build/device/npn13G2_CORNER_TEMPC/` with `table.csv` (every bias point), `summary.md` (the point of least NFmin for each Nx, and where Rs,opt reaches 50 ohm), and plots of fT, NFmin and Rs,opt against current density for each VCE, the closed forms dashed and dotted. A run that fails for any reason (an ngspice error, a garbled or short output, a point whose h21 is off its slope) stops with the run folder named, and leaves no table behind, not even one of an earlier run.

## How the device is simulated

Each Nx and VCE gets two ngspice runs in a folder of their own. The first sweeps VBE from 0.40 to 1.10 V in 2 mV steps at the fixed VCE and gives IC against VBE. The VBE of each asked current density is read off it by interpolating ln IC, and the IC ideality n is the slope of VBE against ln IC between 10 nA and 1 uA per emitter. The second run takes every bias point through `.op`, through `.sp` at 10, 20, 40, 80 and 160 GHz, and through `.sp` with noise at the design frequency. The device sits between two 50 ohm ports behind ideal bias tees, because this bench characterises the device alone. Self-heating is on, as the kit's card has it.

- **Current density.** JC is IC over the drawn emitter area, Nx x 0.07 x 0.9 um2. The emitter length of a device is its total drawn length, Nx x 0.9 um, because the kit's VBIC card scales with Nx alone and ignores the PCell's `le`. That length is what goes into equation 4.3.
- **fT** is f x |h21| at 20 GHz. Every point's slope of |h21| from 10 to 40 GHz is in the table, and the run stops if it is more than 2 dB/decade away from -20 dB/decade.
- **fmax** is f x sqrt(U), with Mason's U from the Y-parameters, at 20 GHz, or at 40 or 80 GHz where the root of U is not yet on its -20 dB/decade slope at 20 GHz. This happens at high current in the slow corner, where quasi-saturation lifts U below 40 GHz. The table gives the frequency used (`fmax_probe_ghz`) and the slope there.
- **NFmin, Rn and Gamma_opt** come from `.sp` with noise. ngspice takes the port noise at the circuit temperature, so NFmin is referred to 290 K with F = 1 + (F_sp - 1) T / 290 K, and Rn with the same factor T / 290 K. Zopt is 50 ohm x (1 + Gamma_opt) / (1 - Gamma_opt), and Rs,opt is its real part.
- **MSG, K and MAG** come from the Y-parameters of the same `.sp` run at the design frequency. `msg_db` is the maximum stable gain abs(y21/y12) as 10 log10, and `k` is Rollet's stability factor K = (2 Re y11 Re y22 - Re(y12 y21)) / abs(y12 y21). `gmax_db` is the MAG, abs(y21/y12) (K - sqrt(K^2 - 1)), where K > 1, and the MSG where K <= 1, also as 10 log10. A point where y12 or y21 is zero or not finite stops the run, and so does one with K > 1 and negative port conductances, which has no MAG.
- **RB** is rbx + 1/gx. The intrinsic part rbi/qb is the conductance gx that ngspice reports for the instance at its operating point, so it follows the bias. The extrinsic part rbx and the emitter resistance RE are the instance's card values, asked of ngspice at run time and scaled to the run's temperature by the card's own exponents. Neither includes the few kelvin of self-heating.

We first read RB as the plan proposed, the real part of the input impedance with the collector AC-shorted, less RE. In this model it gives less than half of rbx + rbi/qb. In the typical sweep (first row of the runs below) at Nx 9, VCE 0.55 V and 4.37 mA/um2 it is 5.08 ohm (`rb_zin_ohm`) against 11.09 ohm (`rb_ohm`), and the ratio stays between 0.38 and 0.63 over every point of that run. In a throw-away run on a copy of the card (Nx 8 at VBE 0.86 V, VCE 0.55 V, 100 GHz), setting rbx to nearly zero lowered the input resistance by 0.82 of rbx, and setting rbi to nearly zero lowered it by 0.53 of rbi/qb. With both near zero, 0.57 of RE was left. The card's extrinsic capacitances and its bias-dependent base charge hide part of every series resistance from the port. With rbx + 1/gx, equation 4.2 falls within 0.15 dB of the simulated NFmin and equation 4.3 within 5% of the simulated Rs,opt at Q1's operating point. With the terminal value both would be far off, so the closed forms use rbx + 1/gx and the table keeps `rb_zin_ohm` for comparison.

## Closed forms

The thesis' section 4.2.2 gives Fmin in a full form (equation 4.1, with RE, n and beta) and a simplified one (equation 4.2, with RB alone), and section 4.2.3 gives Rs,opt (equation 4.3). Every input is the same point's simulated IC, beta, fT, RB, RE and n, and VT is kT/q at the run's temperature. Fmin is then referred to 290 K in the same way as the simulated NFmin. Equation 4.3 is printed with kT/(q IC) under the root, which does not give ohms. We evaluate it with kT/q, which does, and then it equals (fT/f) sqrt(2 RB VT / IC).

At the point of least NFmin of each Nx in the typical sweep, the simplified form lies 0.08 to 0.15 dB above the simulated NFmin and the full form 0.29 to 0.34 dB above it. Rs,opt of equation 4.3 lies 1% to 9% below the simulated value there, and within 4% for Nx 2 to 10. Away from the minimum the closed forms drift further off (at 40 mA/um2 equation 4.3 gives about half the simulated Rs,opt), so the sizing reads the simulated columns and keeps the closed forms as a check.

## What the sweep found

The figures in this section come from these runs, on 2026-12-21 with the kit's ngspice models:

1. `erinf device --hbt npn13G2 --f 60e9 --jc-sweep` (typical corner, 27 C)
2. `erinf device --corner slow` (slow corner, 100 C) and `erinf device --corner fast` (fast corner, 0 C)
3. `erinf device --corner typ|slow|fast --nx 9 --vce 0.665 0.833 --jc 5.29:5.29:1`, the operating points below

At 27 C NFmin reaches its least value at 4.4 mA/um2 (0.28 mA per emitter) for every Nx from 2 to 10, 1.61 to 1.62 dB at VCE 0.55 V and 1.59 to 1.60 dB at 0.83 V. The minimum is flat: For Nx 9 at VCE 0.55 V, NFmin stays within 0.05 dB of it from 2.7 to 7.2 mA/um2. fT peaks at 312 GHz at 31 mA/um2 (VCE 0.55 V) and 339 GHz at 40 mA/um2 (VCE 0.83 V). Rs,opt at the NFmin minimum scales as 1/Nx, from 417 ohm at Nx 1 to 42.6 ohm at Nx 10 (VCE 0.55 V).

At 60 GHz the bare device is potentially unstable (K < 1) at every point of runs 1 and 2 except ten, so `gmax_db` is mostly the MSG. The MSG rises with current density, from 5.1 to 13.8 dB at 27 C and VCE 0.55 V, and at a fixed density it stays within 0.1 dB for every Nx. K exceeds 1 only in the slow sweep at 40 mA/um2 and VCE 0.55 V, with K of 1.12 to 1.15 for the ten Nx, where the MAG is 8.5 to 8.9 dB against an MSG of 10.9 to 11.0 dB.

Rs,opt of 50 ohm is reachable next to the NFmin minimum, with these emitter counts and densities (interpolated in the tables of runs 1 and 2):

| Corner | VCE | Nx | JC at Rs,opt = 50 ohm | NFmin there |
|---|---|---|---|---|
| typ, 27 C | 0.55 V | 8 | 3.18 mA/um2 (1.6 mA) | 1.64 dB |
| typ, 27 C | 0.83 V | 9 | 5.73 mA/um2 (3.25 mA) | 1.61 dB |
| slow, 100 C | 0.55 V | 8 | 7.15 mA/um2 (3.6 mA) | 2.64 dB |
| fast, 0 C | 0.55 V | 9 | 4.8 mA/um2 (2.7 mA) | 1.11 dB |

At VCE 0.55 V and 27 C, Nx 9 comes within 0.15 ohm of 50 ohm (49.86 ohm at 9.1 mA/um2) without reaching it, and at its real VCE of 0.665 V it has 48.9 ohm at 3 mA (table below). With the reactance matched, a 50 ohm source then adds 0.0003 dB to NFmin (F = Fmin + Rn/Gs |Ys - Yopt|^2 with Rn of 24.4 ohm). This is why `lna_stage` uses Nx 9 at 3 mA, as the plan expected.

### Operating points of lna_stage

Q1 and Q2 of `lna_stage` (Nx 9, 3.0 mA, 5.29 mA/um2) at the VCE that the stage's DC bench gives them at 1.5 V and 27 C, from run 3. The slow and fast rows keep the same current and VCE, so they show the device alone, not the stage's bias at that corner.

| Device | Corner | VCE | VBE | beta | fT | fmax | NFmin | Rs,opt | Xopt | Rn | RB |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Q1 | typ, 27 C | 0.665 V | 0.829 V | 764 | 203 GHz | 315 GHz | 1.61 dB | 48.9 ohm | 58.1 ohm | 24.4 ohm | 10.9 ohm |
| Q1 | slow, 100 C | 0.665 V | 0.776 V | 280 | 146 GHz | 217 GHz | 2.58 dB | 44.7 ohm | 51.0 ohm | 37.1 ohm | 13.1 ohm |
| Q1 | fast, 0 C | 0.665 V | 0.844 V | 1768 | 259 GHz | 426 GHz | 1.11 dB | 51.3 ohm | 64.3 ohm | 18.0 ohm | 9.4 ohm |
| Q2 | typ, 27 C | 0.833 V | 0.828 V | 760 | 205 GHz | 325 GHz | 1.60 dB | 49.6 ohm | 58.6 ohm | 24.4 ohm | 10.9 ohm |

The gain of the same points at 60 GHz, from run 3 (`erinf device --corner typ --nx 9 --vce 0.665 0.833 --jc 5.29:5.29:1 --out build/device/stage`, and the same with `--corner slow` and `--corner fast`):

| Device | Corner | VCE | MSG | K | MAG |
|---|---|---|---|---|---|
| Q1 | typ, 27 C | 0.665 V | 10.70 dB | 0.451 | 10.70 dB (MSG, K < 1) |
| Q1 | slow, 100 C | 0.665 V | 9.31 dB | 0.629 | 9.31 dB (MSG, K < 1) |
| Q1 | fast, 0 C | 0.665 V | 11.75 dB | 0.336 | 11.75 dB (MSG, K < 1) |
| Q2 | typ, 27 C | 0.833 V | 10.83 dB | 0.442 | 10.83 dB (MSG, K < 1) |

Q1's VBE of 0.829 V is the value the stage's hand calculation took from its DC bench. The slow corner at 100 C costs about 1 dB of NFmin at the same current, and its 2.58 dB agrees with the plan's 2.6 dB after the 290 K correction. The second stage (Q3, Q4) is not sized yet; `erinf size` will pick its Nx from the same table nearer peak fT.

## Bias drift and the choice of rppd

`erinf device --bias-drift` takes the DC circuit of `lna_stage` from its design point (RREF, the mirror QR with RBR, the feed RB, Q1, and Q2 with RCB) at VCC 1.5 V, and replaces RREF with rppd (the design's, 0.5 x 3.55 um), rsil (0.5 um wide) and rhigh (2 um wide, so its body and not its heads sets the resistance) in turn. Each kind is sized by simulation for the current the design's rppd gives Q1 at 27 C: first from the resistance of two lengths of it at 1 V, then by scaling the length until Q1's current is within 0.01%. The study then simulates Q1's current from 0 to 100 C in 5 K steps, and at 27 C with every resistor at the kit's best and worst case.

Figures from `erinf device --bias-drift`, at the typical corner:

| RREF | Width | Length | IC1 at 0 C | IC1 at 27 C | IC1 at 100 C | Drift 0 to 100 C | res_bcs | res_wcs |
|---|---|---|---|---|---|---|---|---|
| rppd | 0.5 um | 3.55 um | 2.94 mA | 3.03 mA | 3.27 mA | +11.3% | 3.31 mA | 2.79 mA |
| rsil | 0.5 um | 143 um | 3.18 mA | 3.03 mA | 2.73 mA | -14.2% | 3.48 mA | 2.68 mA |
| rhigh | 2 um | 2.63 um | 2.77 mA | 3.03 mA | 3.85 mA | +39.1% | 3.90 mA | 2.48 mA |

The current rises with temperature because VBE falls by about 0.9 mV/K while RREF hardly moves. The thesis (section 5.7.1) found rsil the best compensation on its older process, with its positive temperature coefficient. Here rsil over-compensates, and its current falls by 14% from 0 to 100 C against a rise of 11% with rppd. rppd also has the narrowest spread over the resistor corners (-7.9% to +9.5% at 27 C, against -11% to +15% for rsil and -18% to +29% for rhigh), and it is 40 times shorter than rsil. We therefore keep rppd for RREF, RB, RBR and RCB. With rppd the current rises by 8.0% from 27 to 100 C, the figure the plan's power budget took for the fast and hot corner.

## Run time

The default sweep (Nx 1 to 10, two VCE, 16 densities, 320 bias points in 40 ngspice runs) took 4.4 s on 8 cores and 5.2 s pinned to 2 cores, medians of `farm-bench -n 5` and `farm-bench -n 3 --pin 0,1` on this machine. Each ngspice run takes every bias point of one Nx and VCE in turn, so the run count is small and start-up dominates.

## Tests

`tests/test_device.py`, `tests/test_rf.py` and `tests/test_drift.py` check the following.

- fT and RB of one point (Nx 4, VCE 0.83 V, 1 mA/um2) against a hand calculation from the kit's card at that bias: fT from the transit time, the depletion capacitances and (RE + RC) Cbc, within 15% (66.3 GHz from the card against 68.0 GHz simulated), and RB from rbx + rbi/qb with qb from the depletion charges and the knee current, within 10% (25.3 ohm against 25.5 ohm). At that point NFmin and Rs,opt lie within 25% (in F - 1) and 15% of equations 4.2 and 4.3.
- The 290 K reference: a matched resistive 3 dB pad through ngspice's `.sp` at 100 C reads 3.58 dB within 0.05 dB after referring, and 3.0 dB at 16.85 C.
- The closed forms at one point against a hand evaluation written out in the test, and with fT and RB exchanged they do not pass.
- The pick of least NFmin gives the same point with the sweep in either order, with two unequal minima in either order, and the lower density of two equal values.
- The slope limits just inside and just past 2 dB/decade, the fmax probe on three one-pole roll-offs, and the sweep's limits (Nx 0 and 11, a current density above 3 mA per emitter or a VBE sweep that runs past it, VCE just outside 0.3 to 1.6 V, an unknown corner and the HBT nokit).
- Bad input stops the command with a non-zero exit and no table: an unknown HBT, Nx outside 1 to 10, a missing `PDK_ROOT`, a Gummel file that is short, garbled, empty or falling, and ngspice output that is cut short, holds a garbled number or a NaN. A table of an earlier run in the same folder is removed.
- MSG, K and MAG of hand-made two-ports, with K of 0.58, 0.999, 1.001 and 1.50, against scikit-rf's (computed from S) within 1e-9, and at K 1.50 against a hand evaluation. With y12 and y21 exchanged MSG does not pass. A zero or non-finite y12 or y21, negative port conductances with K > 1, and a power ratio of zero or less stop the calculation.
- The table's MSG, K and MAG at Nx 4, VCE 0.83 V and 1 mA/um2 against scikit-rf's from a second run that prints S-parameters, within 0.01 dB and 0.1%. ngspice output with a y-parameter missing or with y12 set to zero stops the command.
- Two runs of the same sweep on two workers give the same table byte for byte.
- The bias-drift study sizes every kind of RREF for the same current at 27 C within twice its tolerance, and swaps RREF alone.

## Limits

The closed forms come from a simple noise model, and the table shows how far they are from the card's noise. The characterisation bench uses ideal bias tees and takes the device without its layout parasitics, which come with the stage's own benches. RB and RE leave out the device's self-heating, a few kelvin at these currents.
