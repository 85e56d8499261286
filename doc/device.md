# npn13G2 characterisation (erinf device)

`erinf device` is the first step of the tool. It simulates the kit's npn13G2 on its own, over current density for each emitter count, and writes what `erinf size` later picks from: fT, fmax, NFmin, Rn, Gamma_opt, Rs,opt and the gain at the design frequency, with the thesis' closed forms for Fmin and Rs,opt evaluated beside them from the same point's simulated figures. A second mode, `--bias-drift`, simulates the LNA's bias current over temperature with three kinds of resistor in its bandgap reference, and it is the reason we use rppd. The reference itself, and the law of its current over temperature, are in the section The bias reference.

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

The sweep writes `build/device/npn13G2_CORNER_TEMPC/`, or `npn13G2_CORNER_TEMPC_FGHz/` at any frequency other than 60 GHz, with `table.csv` (every bias point, each row with the frequency `f_hz` it was taken at), `summary.md` (the point of least NFmin for each Nx, and where Rs,opt reaches 50 ohm), and plots of fT, NFmin and Rs,opt against current density for each VCE, the closed forms dashed and dotted. A run that fails for any reason (an ngspice error, a garbled or short output, a point whose h21 is off its slope) stops with the run folder named, and leaves no table behind, not even one of an earlier run.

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

## The bias reference

The LNA's two mirrors used to take their reference from VCC through an rppd RREF, so at 1.35 V every collector current fell by about 22% and S21 by about 2 dB (review finding S5). They now share one current-mode bandgap (Banba's cell), written by `erinf size` (`lna_parts.bandgap_devices`), and its PMOS copies MO1 and MO2 source the currents into the mirror nodes M1 and M2.

Two equal PMOS sources, MBG1 and MBG2 (2 / 1 um each), feed node A, where QBGA (Nx 1) and RBGA go to ground, and node B, where RBGB goes to ground and RBGP leads to eight QBGB (Nx 1, repeated instances). An NMOS-input OTA (MBGN1 and MBGN2, 4 / 1 um, with the PMOS load MBGP3 and MBGP4 at the core's current density and an rppd tail RBGT) holds A and B equal by driving the sources' gates BGG. Each source then carries about VBE/RBGA + VT ln(8)/RBGP: the first part falls with temperature and the second rises. MO1 and MO2 are 42 and 53 fingers of the core's 2 / 1 um. The design choices and what each one fixed:

- **RBGB is 0.9 of RBGA.** With both diodes off, A and B sit at the current times RBGA and RBGB. With the two equal, the OTA's offset and the resistors' mismatch left operating points with the cell at a third of its current in 25 of 300 mismatch samples at 1.35 V (100 seeds at each of typ, fast and slow; 10 at typ and 15 at fast), and one of signoff's yield samples at typ read 10.7 dB that way. With RBGB the shorter, B sits lower in that state, the OTA pulls the gates down and the cell leaves it on its own: none of the same 300 samples stays there. At 0.96 three still did.
- **The start-up.** While A is low, MBGP6 (a 3.3 V PMOS of 0.5 / 3 um, gate at ground) lifts BGS and MBGN5 pulls BGG down; once A is up, MBGN6 (0.5 / 1 um) pulls BGS low. MBGN6's size is a compromise: at 1 / 1 um it let go early enough for the ring bench but left a nearly-off operating point at -35 and -30 C (slow HBT and MOS, fast passives, 1.35 V); at 0.3 / 2 um it had none but the cell settled too late after VCC stepped up, and the ring bench read 0.012 at slow, 0 C. An npn in MBGN6's place saturated once the cell ran and made the transient drift off the operating point by 0.1% in 100 ns, which the ring bench also saw. MBGP6 is the 3.3 V device because its gate holds the whole supply, which the thin oxide is not for (SG13G2 Process Specification, section 1: the thin oxide serves 1.2 V logic); every other MOS holds under 1.2 V between any two terminals at every corner and 1.5 V.
- **Speed.** The ring bench judges the nine nodes of the RF path and the supply 20 ns after VCC steps from 0 V in 100 ps. The first cell (fingers of 4 / 2 um, a self-biased tail of a few microamps) took about 150 to 500 ns to start and read 0.1 to 0.55 there. Fingers of 2 / 1 um cut the gates' capacitance on BGG by four, and the rppd tail of about 20 uA lets the OTA slew.

**The law.** The issue asks for a current that moves less than 5% between 1.35 and 1.5 V, falls no more than 10% below typical at any corner and temperature, and may rise with temperature to keep gm at the slow, hot corner as long as the power at the fast, hot corner stays within 12 mW. rppd's sheet is 10% higher at the slow corner (286 against 260 ohm per square), so any current set by rppd sits about 9% below typical there, whatever the law over temperature. The lengths, RBGP 22 um and RBGA 420 um of 0.5 um rppd, give a rise of about 6% from 25 to 100 C: the current follows the slow, hot corner's gain without taking the fast, hot corner past the power budget's growth of 1.21.

MO1's current in mA from `erinf check --corners typ,fast,slow --vcc 1.35,1.5 --proofs` on commit 56932e6, 2026-12-22 (`build/check/check.csv`, column iref_mo1_ma):

| Corner, supply | 0 C | 25 C | 50 C | 75 C | 100 C |
|---|---|---|---|---|---|
| typ, 1.5 V | 0.360 | 0.368 | 0.376 | 0.383 | 0.390 |
| typ, 1.35 V | 0.359 | 0.367 | 0.374 | 0.381 | 0.388 |
| fast, 1.5 V | 0.402 | 0.411 | 0.419 | 0.427 | 0.435 |
| fast, 1.35 V | 0.401 | 0.409 | 0.417 | 0.425 | 0.432 |
| slow, 1.5 V | 0.326 | 0.334 | 0.341 | 0.347 | 0.354 |
| slow, 1.35 V | 0.325 | 0.332 | 0.339 | 0.345 | 0.351 |

- Supply: from 1.5 to 1.35 V the current moves 0.7% at most (slow, 100 C), against 22% with RREF.
- Corners: at each temperature the least current is 0.901 of the typical corner's at 1.5 V (slow, 1.35 V, 100 C). Against typical at 25 C alone, the slow corner at 0 C and 1.35 V is at 0.883; read that way the 10% would allow a rise of only about 1% from 0 to 100 C. We read the issue's "typical value" at each temperature, because it asks for a current that rises with absolute temperature, and that can't hold 0.9 of the 25 C value at the slow corner and 0 C. A flat law (the variant below) meets both readings, at 0.900 and 0.903.
- The power at the fast corner and 100 C is 9.74 mW (`make signoff` on commit 56932e6), and MO1's current there is 1.18 times typical at 25 C.

**What the law buys at the slow corner.** A variant with RBGP 28 um, RBGA 300 um and RBGB 270 um holds the current flat (+0.9% from 25 to 100 C). It was a run of `erinf size` in a copy of the sizing on commit d697ec1 (the start-up's pull-up still the thin-oxide PMOS, which sets no figure here), then `erinf check` of sp and dc on its views, 2026-12-22:

| Law | Slow, 100 C, 1.5 V: S21 / NF (dB) | Slow, 100 C, 1.35 V: S21 / NF (dB) | Power, fast, 100 C (mW) |
|---|---|---|---|
| VCC-fed RREF (commit 72421b5) | 17.69 / 4.90 | 15.60 / 5.22 | 9.81 |
| bandgap, flat | 16.95 / 4.98 | 16.38 / 5.09 | 9.29 |
| bandgap, +6% from 25 to 100 C (this design) | 16.79 / 4.88 | 16.24 / 4.98 | 9.74 |

Against the flat law the rise buys 0.10 dB of NF at the slow corner and 1.5 V and 0.11 dB at 1.35 V, for 0.44 mW at the fast, hot corner; the refinement of the lines landed 0.16 dB lower in S21 with it, as its search weighs every corner's margins. The margin that matters is the slow corner's NF against the 5.0 dB kept for extraction: 0.12 dB with the rise against 0.02 dB flat. Against the design with the VCC-fed reference, the slow corner at 1.5 V has 0.90 dB less S21 and 0.02 dB more NF, mostly where the refinement landed, and at 1.35 V, where the old current fell by about a fifth, 0.64 dB more S21 and 0.24 dB less NF.

**Noise.** At 60 GHz the bandgap, MO1 and MO2 together give 2.3e-5 of the source's own noise at the slow corner and 1.0e-5 at typical, 4e-5 dB and 2e-5 dB of the NF (`erinf size`, noise by instance). The mirror nodes' CM1 and CM2 and the stub decoupling CS1 keep them off the RF path.

**Current.** The references, the bandgap and the cascode bases draw 0.885 mA at typical, 25 C and 1.5 V (`erinf check`, dc bench, bias_ma), within the plan's 0.9 mA: MO1 and MO2 source 0.831 mA, and the bandgap's core with the cascode bases' currents take the other 0.055 mA.

**Start-up at 1.35 V and 0 C.** In `erinf check`'s ring runs at 1.35 V and 0 C the largest ratio 20 ns after VCC steps up from 0 V is 0.0053 at typ, 0.0041 at fast and 0.0064 at slow (at C2). The ratio compares each watched node with its own mean 25 to 26 ns after the step, not with its operating point, and the bandgap's nodes and the supply current are still settling 20 ns after the step. Before the start-up ends, C2 sits about 44 mV high for 5 to 10 ns. Over the whole check, 30 points, the largest ratio is 0.0064, against 0.01.

## Bias drift and the choice of rppd

The LNA's mirrors take their reference from a shared current-mode bandgap (Banba's cell), and each of its sources carries VBE/RBGA + VT ln(8)/RBGP. `erinf device --bias-drift` takes the LNA's design point and keeps the devices that carry Q1's DC current. These are found from Q1 through every terminal that conducts, up to VCC and ground, together with whatever drives a gate among them. For the written design this gives Q1, Q2 with RCB1 and RD1, QR1 with RBR1, RB1, CM1, MO1, RF1, the lines TLS1, TLB1, TLE1, TLD1 and TLC1 with the via VE1, and the whole bandgap with its OTA and start-up. The lines and the via are the ladders and via stacks of the simulation view, so their DC resistance stays in. MO2 and stage 2 are left out because MO2's gate takes no DC current. VCC is an ideal source.

For each kind (rppd, rsil, rhigh) the study replaces the bandgap's RBGP, RBGA and RBGB. The OTA's tail RBGT stays rppd, and so do the mirror's resistors. rsil is drawn 0.5 um wide and rhigh 2 um wide, so that rhigh's two heads of 40 ohm stay under 1% of RBGP. A kind's resistance against length comes from two lengths of it (20 and 200 um) simulated at 1 V. The three resistances are then the rppd design's times one factor, so their ratios stay, and the factor follows Q1's current until it is within 0.01% of the rppd design's at the typical corner, 27 C and 1.5 V. With the sizes found, the study simulates Q1's current from 0 to 100 C in 5 K steps, at 27 C with every resistor at the kit's best and worst case (res_bcs, res_wcs), and at 27 C with VCC at 1.35 V. It writes `table.csv` (the current at every temperature), `sizes.csv` (each resistor's width, length and resistance at 1 V), `summary.md` and a plot to `build/device/bias_drift/`. A failed run or a garbled output stops the study with the run folder named and leaves no table, not even one of an earlier run.

Figures from `erinf device --bias-drift` on commit 56932e6, 2026-12-22, at the typical corner (`build/device/bias_drift/summary.md`):

| Resistors | Width (um) | RBGP (um) | RBGA (um) | RBGB (um) | IC1 at 0 C (mA) | IC1 at 27 C (mA) | IC1 at 100 C (mA) | Drift 0 to 100 C | res_bcs (mA) | res_wcs (mA) | IC1 at 1.35 V (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rppd | 0.5 | 22 | 420 | 378 | 2.734 | 2.803 | 2.969 | +8.6% | 3.099 | 2.559 | 2.757 |
| rsil | 0.5 | 839 | 15853 | 14268 | 2.952 | 2.803 | 2.487 | -15.8% | 3.233 | 2.474 | 2.757 |
| rhigh | 2 | 15.86 | 301.2 | 271.1 | 2.573 | 2.803 | 3.513 | +36.6% | 3.659 | 2.272 | 2.757 |

RBGP, RBGA and RBGB are 11.31, 213.4 and 192.1 kohm at 1 V and 27 C for every kind. With rppd the current rises by 8.6% from 0 to 100 C, and by 5.9% from 27 to 100 C, the rise the bandgap's lengths were chosen for. The cell balances the fall of VBE against the rise of VT with rppd's small coefficient (+170 ppm/K) in all three resistors. rsil's +3100 ppm/K divides both parts, so its current falls by 15.8%, and rhigh's -2300 ppm/K makes it rise by 36.6%. The thesis (section 5.7.1) used rsil's positive coefficient to compensate a mirror fed from VCC through a resistor. In the bandgap the current goes as 1/R at a fixed ratio, so a coefficient of the resistors shows up nearly in full in the current's drift.

Giving rsil or rhigh a ratio of RBGA to RBGP of its own would move its drift, but not its spread over the resistor corners, which follows the sheet resistance. At 27 C the current spans -8.7% to +10.6% with rppd, -11.7% to +15.3% with rsil and -18.9% to +30.5% with rhigh. rsil would also need 15.9 mm for RBGA and 14.3 mm for RBGB at 0.5 um, 31 mm of strip in all against 820 um of rppd. rhigh is shorter (588 um in all), but at 2 um width its strips cover about 1180 um2 against 410 um2 of rppd. At 1.35 V IC1 is 1.65% below its value at 1.5 V for every kind, because the resistances are equal at 27 C, so the supply does not tell the kinds apart; the bandgap's own current moves by 0.3% at typical (section The bias reference), and the rest is Q1's lower VCE. We therefore keep rppd for RBGP, RBGA and RBGB, as for RBGT, RB, RBR and RCB.

The cell `lna_stage` still takes its reference from VCC through an rppd RREF. The table this section held before was for that RREF, and the one above replaces it. The study now needs the bandgap and refuses a design point without RBGP, RBGA and RBGB, such as `lna_stage`'s.

## Run time

The default sweep (Nx 1 to 10, two VCE, 16 densities, 320 bias points in 40 ngspice runs) took 4.4 s on 8 cores and 5.2 s pinned to 2 cores, medians of five and three runs timed as a whole process on this machine, the second pinned to two processors. Each ngspice run takes every bias point of one Nx and VCE in turn, so the run count is small and start-up dominates.

## Tests

`tests/test_device.py`, `tests/test_rf.py` and `tests/test_drift.py` check the following.

- fT and RB of one point (Nx 4, VCE 0.83 V, 1 mA/um2) against a hand calculation from the kit's card at that bias: fT from the transit time, the depletion capacitances and (RE + RC) Cbc, within 15% (66.3 GHz from the card against 68.0 GHz simulated), and RB from rbx + rbi/qb with qb from the depletion charges and the knee current, within 10% (25.3 ohm against 25.5 ohm). At that point NFmin and Rs,opt lie within 25% (in F - 1) and 15% of equations 4.2 and 4.3.
- The 290 K reference: a matched resistive 3 dB pad through ngspice's `.sp` at 100 C reads 3.58 dB within 0.05 dB after referring, and 3.0 dB at 16.85 C.
- The closed forms at one point against a hand evaluation written out in the test, and with fT and RB exchanged they do not pass.
- The pick of least NFmin gives the same point with the sweep in either order, with two unequal minima in either order, and the lower density of two equal values.
- The slope limits just inside and just past 2 dB/decade, the fmax probe on three one-pole roll-offs, and the sweep's limits (Nx 0 and 11, a current density above 3 mA per emitter or a VBE sweep that runs past it, VCE just outside 0.3 to 1.6 V, an unknown corner and the HBT nokit).
- Bad input stops the command with a non-zero exit and no table: an unknown HBT, Nx outside 1 to 10, a missing `PDK_ROOT`, a Gummel file that is short, garbled, empty or falling, and ngspice output that is cut short, holds a garbled number or a NaN. The sweep is written into a staging folder beside its own, so a table of an earlier run is left as it was when a run fails or ngspice is killed. A failed sweep's staging stays for the run log its error names.
- MSG, K and MAG of hand-made two-ports, with K of 0.58, 0.999, 1.001 and 1.50, against scikit-rf's (computed from S) within 1e-9, and at K 1.50 against a hand evaluation. With y12 and y21 exchanged MSG does not pass. A zero or non-finite y12 or y21, negative port conductances with K > 1, and a power ratio of zero or less stop the calculation.
- The table's MSG, K and MAG at Nx 4, VCE 0.83 V and 1 mA/um2 against scikit-rf's from a second run that prints S-parameters, within 0.01 dB and 0.1%. ngspice output with a y-parameter missing or with y12 set to zero stops the command.
- Two runs of the same sweep on two workers give the same table byte for byte.
- The bias-drift study sizes every kind of resistor for the same IC1 at 27 C within twice its tolerance, swaps RBGP, RBGA and RBGB alone and keeps their ratios, and stops with no table on a failed or garbled run, a wrong kind (nokit) or a design point without the bandgap.
- The bias reference (`tests/test_reference.py`, on the written schematic): the core's current at 1.35 and 1.5 V against a hand solution of the cell's equations from A's voltage and the rppd lines within 10%, and with the PTAT part's sign swapped the hand figure misses; the supply's effect under 5%; the outputs as copies of the core in fingers within 10%; no operating point with the cell nearly off at the corners and the crossings' mixes at -40, -35, -30, -20, 0 and 125 C, nor in 30 mismatch seeds at typ and fast at 1.35 V; and no thin-oxide MOS with 1.2 V or more between two terminals at any corner. `tests/test_size.py` holds the reference's noise under 0.05 dB of the NF and the references with the cascode bases under 0.9 mA at typical.

## Limits

The closed forms come from a simple noise model, and the table shows how far they are from the card's noise. The characterisation bench uses ideal bias tees and takes the device without its layout parasitics, which come with the stage's own benches. RB and RE leave out the device's self-heating, a few kelvin at these currents.
