# erinf check, the start-up bench and the proofs

`erinf check` runs the LNA at every corner, supply and temperature a designer asks for, and judges the crossings that fall between the corners. `signoff run` only sees the specification's corners at 1.5 V (and 1.35 V for the VCE rows), so this is where we look at the design over temperature and at the low supply. The start-up bench `ring` runs in both. The proofs at the end hold the tool's own two-port models to ngspice.

## Running it

```
erinf check --corners typ,fast,slow --vcc 1.35,1.5            # every corner x supply x temperature
erinf check --corners typ,fast,slow --vcc 1.35,1.5 --proofs   # and the cascade and Friis proofs (make check)
erinf check --crossings                                       # the crossings outside the corners (make crossings)
```

| Option | Meaning | Default |
|---|---|---|
| `--corners` | comma list of corners of the specification or the project | typ,fast,slow |
| `--vcc` | comma list of supplies in V | 1.35,1.5 |
| `--temps` | comma list of temperatures in C, each replacing the corner's own | 0,25,50,75,100 |
| `--netlist` | the LNA's simulation view | build/netlist/lna.sim.spice |
| `--lines` | the lines' ladders | NAME.lines.spice beside NAME.sim.spice |
| `--workers` | parallel ngspice runs | the cores |
| `--out` | output folder | build/check, or build/crossings |

At every point, four benches run in folders of their own, one ngspice thread each:

| Run | Deck | Figures |
|---|---|---|
| sp | `lna_sp.sp` with the check's own sweeps | S21, S11, S22 and NF (290 K) and NFmin at 60 GHz, the largest S22 over 57 to 66 GHz, the least K, B1 and mu over 1 to 110 GHz on the grid of the review's D7 with every local minimum swept again at 4 MHz, and \|Delta\| at 60 GHz and its largest |
| dc | `lna_dc.sp` | total power, every collector current and VCE |
| noise | `lna_noise.sp` | NF from `.noise` and the instance with the largest share |
| ring | `lna_ring.sp` | the largest ringing ratio and where it falls |

The output folder holds `check.md` and `check.csv`, one Touchstone file a point on the stability grid (`s2p/`), and three plots a corner (`plots/`: S-parameters and NF against frequency, K and mu against frequency, S11 and S22 on the Smith chart), with every supply and temperature overlaid. Everything is written into `OUT.partial` and renamed to `OUT` only when every run has been read, so a failed or interrupted check leaves no table that could pass for a complete one. An unknown corner, a supply of 0 or below, a temperature outside -40 to 125 C, a missing netlist and a killed ngspice run each stop the command with a message and exit 1 (`tests/test_check.py`).

Every ngspice deck of the project now asks for one thread in a `.control` block of its own ahead of the bench's. ngspice sets OpenMP to two threads at each analysis whatever `OMP_NUM_THREADS` says, and the start-up transient took twice its wall time in CPU. `bench.run` adds the block, so every bench and study has it.

## Over corners, supply and temperature

The figures below are from `erinf check --corners typ,fast,slow --vcc 1.35,1.5` on the committed design, the last of the three runs of the benchmark below (2026-12-22, `build/check_bench/check.md`). NF is referred to 290 K.

| Corner, supply | S21 over 0 to 100 C (dB) | NF (dB) | Power (mW) | Least VCE (V) |
|---|---|---|---|---|
| typ, 1.35 V | 22.98 to 19.62 | 3.05 to 4.34 | 5.49 to 6.34 | 0.494 |
| typ, 1.5 V | 24.81 to 21.47 | 2.90 to 4.12 | 7.87 to 8.78 | 0.634 |
| fast, 1.35 V | 25.29 to 22.65 | 2.57 to 3.67 | 6.08 to 7.08 | 0.500 |
| fast, 1.5 V | 26.87 to 24.25 | 2.45 to 3.51 | 8.72 to 9.81 | 0.640 |
| slow, 1.35 V | 19.39 to 15.60 | 3.68 to 5.22 | 4.95 to 5.66 | 0.487 |
| slow, 1.5 V | 21.46 to 17.69 | 3.46 to 4.90 | 7.11 to 7.84 | 0.626 |

Over all 30 points S11 is at most -12.87 dB (fast, 1.5 V, 0 C), the least K is 29.9 (at 61.6 GHz), the least B1 0.0013 and the least mu 1.0003 (both at 1 GHz), and the largest VCE is 0.876 V. The least VCE, 0.487 V, is Q3's at the slow corner, 1.35 V and 0 C. S21 falls by about 0.85 dB for every 25 C at each corner and supply, and by about 2 dB from 1.5 to 1.35 V, because the mirrors' reference is fed from VCC; the reference that holds over supply belongs to `erinf mc`. The NF from `.noise` agrees with the sp bench's within 0.01 dB at every point. The largest ringing ratio is 1.9e-4, after the VB4 kick at VD2 (slow, 1.5 V, 75 C).

## The start-up bench

`ring` (`erinf.ring`, deck `lna_ring.sp`) is a signoff command, `erinf bench ring`, and the project's row `ring` holds its largest ratio to at most 0.01 at every corner of `signoff run`. The deck runs two transients on the simulation view, with both RF ports on 50 ohm and VCC through the probe model. The first ramps VCC from 0 V to the supply in 100 ps, under a third of the supply resonance's period. The second starts from the powered operating point and kicks VB2, VB4 (100 uA for 7 ps, about 1.5 mV at the base) and VCC (1 mA, about 2.5 mV) in turn, 26 ns apart. The kicks start from rest because the ramp leaves a slow settling tail (a time constant of about 12 ns, from self-heating and the mirrors), which is not a ringing and read 1.5 to 2.5% at the stub nodes when the kicks followed the ramp. The bench gives the cascode bases to the copy of the view as extra ports of `lna`, because ngspice can't drive a node inside a subcircuit.

For every event and each of VCC, VB2, VB4, C2, C4, VD1, VD2, RFIN and RFOUT, the ratio is the largest deviation from the settled value (the mean over the window's last 1 ns) later than 20 ns after the event, over the first peak (the largest deviation within those 20 ns). A node whose first peak is under 10 uV is printed as quiet and left out of the largest ratio, because wrdata's nine digits read a 1.5 V node to 10 nV. The transient steps at 3 ps with the trapezoidal rule, which keeps a ringing's amplitude and shows its decay 24% slower at 60 GHz and 47% slower at 100 GHz than it is, so the error never favours a pass. At 1 ps the bench took 58 s at the typical corner, and `erinf check` 136 s (below). `tests/test_ring.py` holds the ratio of a kicked RLC tank to its hand envelope exp(-t/tau) within 3%, and an under-damped tank (tau 4.8 ns, 0.0154) fails the row while a damped one (tau 3.9 ns, 0.0059) passes.

With the VCC decoupling of `erinf size` the design passes with a margin of more than seventy: in a run of the bench at a 1 ps step at the typical corner (2026-12-22), the supply fell from 23 mV at 1 ns after the ramp to 0.12 mV by 7 ns, and every kick died to a few of wrdata's digits within 20 ns. The figures at the specification's corners are the ring row's schematic items in the `.ci/run` of commit a661def on a fresh clone (`build/signoff/lna/spec/values.csv`):

| Corner | Largest ratio | Where | ngspice time |
|---|---|---|---|
| typ | 8.2e-5 | after the ramp, at C2 | 21 s |
| fast | 1.3e-4 | after the ramp, at C2 | 22 s |
| slow | 9.1e-5 | after the ramp, at RFIN | 23 s |
| fast_hot | 8.9e-5 | after the ramp, at C2 | 28 s |

The largest ratios all follow the ramp, where the collectors are still settling slowly rather than ringing.

## The cascade proof

The cascade of the tool's own two-port models (`erinf.cascade`: each stage swept in ngspice at its bias with its noise parameters, the line model's networks, the kit's `cap_rfcmim` on its via stack, the pads, and the two stubs with the supply as one passive two-port) is held to ngspice's sp bench on the whole simulation view. `erinf check --proofs` and `python -m erinf.proof` run it at each corner, at the corner's own temperature and 1.5 V. These figures are from `python -m erinf.proof` on the committed design (2026-12-22, `build/proof`), the cascade less ngspice at 60 GHz:

| Corner | S21 (dB) | S11 (dB) | S22 (dB) | Largest S21 gap, 50 to 70 GHz |
|---|---|---|---|---|
| typ | +0.062 | +0.034 | +0.029 | 0.172 at 55.75 GHz |
| fast | +0.026 | +0.033 | +0.040 | 0.163 at 55.75 GHz |
| slow | +0.087 | +0.027 | +0.022 | 0.155 at 55.75 GHz |
| fast_hot | +0.065 | +0.058 | +0.009 | 0.215 at 55.75 GHz |

The tolerances are 0.5 dB for S21 and 1 dB for S11 and S22 at 60 GHz. The band from 50 to 70 GHz is printed, not judged. Its largest S11 gap, 1.20 dB at the slow corner, sits at 51.75 GHz, where S11 is in a -34 dB null. The S21 gap at 55.75 GHz at every corner is numerical jitter in the stage sweeps: their deck's ideal 1 F blocks and 1 H choke leave the solve badly conditioned, and S21's second differences reach 0.03 there. `tests/test_proof.py` holds a 200 um line with a 7.3 um `cap_rfcmim` through the cascade's algebra to the same pair in ngspice within 0.05 dB (the gaps are 0.02 dB at most), and the pair with the capacitor turned round must miss.

## The Friis proof

The cascade is cut into five blocks: the input network with its pad, stage 1, the interstage network ending in TLC1's branch to ground, stage 2 from N2 to N3 with CIS, TLD2 and TLC2's branch (the small admittance that couples the two stubs through VCC stays across stage 2), and the output network with its pad. TLC2's branch is in stage 2's block, because without it stage 2 at the fast corner sees -0.6 - j74.7 ohm looking back from N3 and has no available gain. Each block's available gain and noise factor are taken at the source impedance it really sees, its noise at the circuit temperature with its source at 290 K, and combined by Friis. The sum is held to the NF of the whole LNA from `.noise` (`lna_noise.sp`), a second simulation, within 0.3 dB. From the same run:

| Corner | Input Ga / F (dB) | Stage 1 | Interstage | Stage 2 | Output | Friis NF (dB) | .noise NF (dB) |
|---|---|---|---|---|---|---|---|
| typ | -0.62 / 0.64 | 19.46 / 2.29 | -7.36 / 7.48 | 14.55 / 3.29 | -0.26 / 0.27 | 3.219 | 3.222 |
| fast | -0.63 / 0.60 | 22.47 / 1.58 | -9.15 / 8.92 | 16.76 / 3.23 | -0.34 / 0.32 | 2.447 | 2.449 |
| slow | -0.64 / 0.81 | 15.22 / 3.70 | -5.52 / 6.34 | 10.24 / 4.23 | -0.17 / 0.22 | 4.896 | 4.903 |
| fast_hot | -0.70 / 0.88 | 20.77 / 2.33 | -8.75 / 9.71 | 14.92 / 3.76 | -0.27 / 0.34 | 3.504 | 3.507 |

The interstage's large noise factor comes from its source, stage 1's output, seen as 5 to 9 ohm in series with about -j130 ohm. Its available gain is low for the same reason, and the product with stage 1's high available gain is what reaches stage 2. `tests/test_proof.py` checks two hand-made stages against the hand sum (2.3) and in the other order (4.01), and that every passive block's F equals 1 + (1/Ga - 1) T/290.

## The figure of merit

The FOM is Gain x BW / ((NF - 1) x PD) with gain and NF in dB, BW in GHz and PD in mW, as the paper on the 60 GHz two-stage cascode LNA gives it in its section 3 (review, D9). `rf.fom` refuses an NF of 1 dB or less. The bandwidth is the contiguous band around S21's peak within 3 dB of it, its edges interpolated, and an edge off the sweep is an error. `tests/test_proof.py` gives 3.44 GHz/mW for 22.99 dB, 3.9 GHz, 4.43 dB and 7.6 mW, and 4.62 with the bandwidth and the NF exchanged.

At the typical corner as the specification gives it (1.5 V, 27 C), `erinf check` and the proof run both give 23.87 dB x 9.98 GHz (55.66 to 65.64 GHz) / ((3.22 - 1) x 8.11 mW) = 13.22 GHz/mW.

## The crossings

`erinf check --crossings` runs six crossings at both supplies: the slow corner at 0 C, the fast corner at 100 C, and the slow HBT with fast passives and the fast HBT with slow passives, each at 0 C and at 100 C. At 1.5 V a crossing is judged against the binding rows of the LNA (s21, nf, s11, k, b1, power) and the project's rows on its benches (lna_vce_min, lna_vce_max, ring). At 1.35 V it is judged against the yield row's thresholds (S21 at least 12 dB, NF at most 7 dB) and the rows asked at that supply (lna_vce_min, lna_vce_max). The rows are read from the specification and the configuration. `tests/test_check.py` tries a figure just past and just inside each kind of row.

Every crossing meets every row in `erinf check --crossings` on the committed design (2026-12-22, `build/crossings/check.md`):

| Crossing | HBT | rppd, cmim | T (C) | S21 (dB), 1.35 / 1.5 V | NF (dB), 1.35 / 1.5 V | Least VCE (V), 1.35 V | Power (mW), 1.5 V |
|---|---|---|---|---|---|---|---|
| slow_cold | wcs | wcs | 0 | 19.39 / 21.46 | 3.68 / 3.46 | 0.487 | 7.11 |
| fast_hot | bcs | bcs | 100 | 22.65 / 24.25 | 3.67 / 3.51 | 0.581 | 9.81 |
| slow_hbt_fast_passives_cold | wcs | bcs | 0 | 20.35 / 22.23 | 3.64 / 3.46 | 0.481 | 8.39 |
| slow_hbt_fast_passives_hot | wcs | bcs | 100 | 16.70 / 18.63 | 5.14 / 4.87 | 0.556 | 9.25 |
| fast_hbt_slow_passives_cold | bcs | wcs | 0 | 25.07 / 26.82 | 2.58 / 2.44 | 0.505 | 7.38 |
| fast_hbt_slow_passives_hot | bcs | wcs | 100 | 22.11 / 23.88 | 3.70 / 3.50 | 0.588 | 8.30 |

The closest are the least VCE at the slow HBT with fast passives at 0 C and 1.35 V, 0.481 V against 0.45 V, and S21 at the slow HBT with fast passives at 100 C and 1.35 V, 16.70 dB against 12 dB before any mismatch. No crossing is added as a corner of `signoff/lna.toml` and none is listed as `erinf:crossing:NAME`.

## Run time

`erinf check --corners typ,fast,slow --vcc 1.35,1.5` (30 points, 124 ngspice runs) took a median of 99.9 s of wall time and 708 s of CPU over three runs on the 8-core machine (`farm-bench -n 3`, 2026-12-22), against the plan's two minutes. The start-up transients are three quarters of the CPU and start first. With the bench's step at 1 ps the same measurement gave 136.1 s.
