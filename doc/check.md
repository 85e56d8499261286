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
| `--lines-high` | the lines' ladders cut for the sp_high bench | NAME.lines_high.spice beside NAME.sim.spice |
| `--workers` | parallel ngspice runs | the cores |
| `--out` | output folder | build/check, or build/crossings |

At every point, five benches run in folders of their own, one ngspice thread each:

| Run | Deck | Figures |
|---|---|---|
| sp | `lna_sp.sp` with the check's own sweeps | S21, S11, S22 and NF (290 K) and NFmin at 60 GHz, the largest S22 over 57 to 66 GHz, the least K, B1 and mu over 1 to 110 GHz on the grid of the review's D7 with every local minimum swept again at 4 MHz, and \|Delta\| at 60 GHz and its largest |
| sp_high | `lna_sp.sp` without noise, on the lines cut for 500 GHz | the least K, B1 and mu from 110 to 500 GHz in 0.25 GHz steps, every local minimum swept again at 4 MHz, each with its frequency (notes on the LNA, section Stability above the band) |
| dc | `lna_dc.sp` | total power, every collector current and VCE (the bandgap's npn13G2 included), and the reference currents from MO1 and MO2 |
| noise | `lna_noise.sp` | NF from `.noise` and the instance with the largest share |
| ring | `lna_ring.sp` | the largest ringing ratio and where it falls |

The output folder holds `check.md` and `check.csv`, one Touchstone file a point on the stability grid (`s2p/`), and three plots a corner (`plots/`: S-parameters and NF against frequency, K and mu against frequency, S11 and S22 on the Smith chart), with every supply and temperature overlaid. Everything is written into `OUT.partial`, which takes the place of `OUT` only when every run has been read. A failed or interrupted check leaves an earlier output at `OUT` as it was, so no table can pass for a complete one. After a failed run `OUT.partial` stays, because the error names a run folder in it whose `run.log` tells why, and the next run removes it. An interrupt removes it. The proofs' run folders are staged the same way in `OUT_proofs`. An unknown corner, a supply of 0 or below, a temperature outside -40 to 125 C, a missing netlist and a killed ngspice run each stop the command with a message and exit 1 (`tests/test_check.py`). An output folder that can't be written is a one-line error with exit 1 as well. Ctrl-C kills every ngspice run the check started and exits with 130.

The check runs sp_high at every point it runs, never per mismatch sample, and its table and its terminal give the least K and B1 above 110 GHz beside those of the band. The crossings are judged against the project's rows `k_high` and `b1_high` at 1.5 V too.

When the default netlist or either of its lines files is missing, as in a fresh clone that holds only the device tables, the check writes the LNA's views into `build/netlist` from the committed schematic first, as `erinf netlist --cell lna` does, and says so in one line. A netlist given with `--netlist` is never written, and when it is missing the message names that command.

Every ngspice deck of the project now asks for one thread in a `.control` block of its own ahead of the bench's. ngspice sets OpenMP to two threads at each analysis whatever `OMP_NUM_THREADS` says, and the start-up transient took twice its wall time in CPU. `bench.run` adds the block, so every bench and study has it.

## Over corners, supply and temperature

The figures below are from `erinf check --corners typ,fast,slow --vcc 1.35,1.5 --proofs --workers 4` at commit 140be11 (2026-12-22, `build/check/check.csv`), whose design is that of b2de25b: the LNA resized with its transistors' connections and the second bypass at each cascode base (notes on the LNA, section Resize). NF is referred to 290 K.

| Corner, supply | S21 over 0 to 100 C (dB) | NF (dB) | Power (mW) | Least VCE (V) |
|---|---|---|---|---|
| typ, 1.35 V | 23.75 to 19.90 | 3.24 to 4.59 | 7.17 to 7.78 | 0.483 |
| typ, 1.5 V | 24.15 to 20.42 | 3.20 to 4.52 | 8.09 to 8.78 | 0.551 |
| fast, 1.35 V | 26.56 to 23.29 | 2.74 to 3.90 | 7.93 to 8.65 | 0.489 |
| fast, 1.5 V | 26.84 to 23.69 | 2.71 to 3.85 | 8.97 to 9.78 | 0.547 |
| slow, 1.35 V | 20.14 to 15.95 | 3.86 to 5.47 | 6.52 to 7.04 | 0.475 |
| slow, 1.5 V | 20.61 to 16.56 | 3.80 to 5.36 | 7.35 to 7.94 | 0.557 |

The worst point is the slow corner at 1.35 V and 100 C, with S21 of 15.95 dB and NF of 5.47 dB. Over all 30 points S11 is at most -12.38 dB (slow, 1.35 V, 100 C), the least K is 48.0 (fast, 1.5 V, 0 C, at 61.4 GHz), the least B1 0.0013 and the least mu 1.0003 (both at the fast corner and 1 GHz), and the largest VCE is QR2's 0.877 V (slow, 1.5 V, 0 C). The least VCE, 0.475 V, is Q3's at the slow corner, 1.35 V and 0 C. S21 falls by 0.79 to 1.05 dB for every 25 C, least at the fast corner and most at the slow one, and at 1.35 V it stays within 0.61 dB of its value at 1.5 V. The NF from `.noise` agrees with the sp bench's within 0.0005 dB at every point. The largest ringing ratio is 6.4e-3, at C2 after the VCC ramp (slow, 1.5 V, 0 C), which is the bandgap still settling (below). After the kicks no ratio is above 2.6e-4 (the VB4 kick, slow, 1.5 V, 100 C).

Above the band the same run reads the least K from 110 to 500 GHz as 16.5 at 148.0 GHz (fast, 1.5 V, 0 C), the least B1 as 0.134 at 120.0 GHz (fast, 1.35 V, 0 C) and the least mu as 1.060 at 119.8 GHz (fast, 1.5 V, 0 C). Before the second bypass, on the design of 56932e6, the least K there was 3.18 at 136.84 GHz. K above the band rises with temperature at every corner and supply, so the cold points are the ones to watch. A run of the whole check with two workers before the resize took 7.0 minutes of wall time and 13.9 minutes of CPU, which is no benchmark.

## The start-up bench

`ring` (`erinf.ring`, deck `lna_ring.sp`) is a signoff command, `erinf bench ring`, and the project's row `ring` holds its largest ratio to at most 0.01 at every corner of `signoff run`. The deck runs two transients on the simulation view, with both RF ports on 50 ohm and VCC through the probe model. The first ramps VCC from 0 V to the supply in 100 ps, under a third of the supply resonance's period. The second starts from the powered operating point and kicks VB2, VB4 (100 uA for 7 ps, about 1.5 mV at the base) and VCC (1 mA, about 2.5 mV) in turn, 26 ns apart. The kicks start from rest because the ramp leaves a slow settling tail, which is not a ringing. With the reference fed from VCC, that tail came from self-heating and the mirrors, had a time constant of about 12 ns, and read 1.5 to 2.5% at the stub nodes when the kicks followed the ramp. The bandgap's start-up now adds to it (below), and neither figure was rerun for the bandgap. The bench gives the cascode bases to the copy of the view as extra ports of `lna`, because ngspice can't drive a node inside a subcircuit.

For every event and each of VCC, VB2, VB4, C2, C4, VD1, VD2, RFIN and RFOUT, the ratio is the largest deviation from the settled value (the mean over the window's last 1 ns) later than 20 ns after the event, over the first peak (the largest deviation within those 20 ns). A node whose first peak is under 10 uV is printed as quiet and left out of the largest ratio, because wrdata's nine digits read a 1.5 V node to 10 nV. The transient steps at 3 ps with the trapezoidal rule, which keeps a ringing's amplitude and shows its decay 24% slower at 60 GHz and 47% slower at 100 GHz than it is, so the error never favours a pass. With the reference fed from VCC and a 1 ps step, the bench took 58 s at the typical corner and `erinf check` 136 s (below). Neither was rerun for the bandgap. `tests/test_ring.py` holds the ratio of a kicked RLC tank to its hand envelope exp(-t/tau) within 3%, and an under-damped tank (tau 4.8 ns, 0.0154) fails the row while a damped one (tau 3.9 ns, 0.0059) passes.

With the VCC decoupling of `erinf size` the design still passes. The margin is now about two at the specification's corners (4.8e-3 at the typical corner against 0.01) and 1.6 over the points of `erinf check` above, against more than seventy with the reference fed from VCC. The run of the bench at a 1 ps step at the typical corner (2026-12-22), in which the supply fell from 23 mV at 1 ns after the ramp to 0.12 mV by 7 ns, was of that earlier design and was not rerun. The figures at the specification's corners are the ring row's schematic items of `make signoff` at commit 56932e6 (2026-12-22, `build/signoff/lna/spec/values.csv`), with where each falls and the ngspice time from the same run's log of `erinf bench ring` at each corner:

| Corner | Largest ratio | Where | ngspice time |
|---|---|---|---|
| typ | 4.8e-3 | after the ramp, at C2 | 28 s |
| fast | 4.5e-3 | after the ramp, at C2 | 28 s |
| slow | 2.8e-3 | after the ramp, at C2 | 30 s |
| fast_hot | 1.5e-3 | after the ramp, at C2 | 30 s |

The largest ratios all follow the ramp, and they are now the bandgap still settling after VCC steps up from 0 V. Later than 20 ns after the ramp, C2 is still up to 4.9 mV from its settled value at the typical corner and 1.5 mV at fast_hot. With the reference fed from VCC the largest ratio was at most 1.3e-4. The ratio falls as the circuit warms (from 6.4e-3 at the slow corner, 1.5 V and 0 C to 5.3e-4 at the fast corner, 1.35 V and 100 C in `erinf check` above), so the cold points are the ones to watch. In the same `make signoff` run VCC itself is at most 0.34 mV from its settled value later than 20 ns after the ramp at the typical corner (a ratio of 3.3e-4), and every ratio after a kick is at most 1.8e-4.

## The cascade proof

The cascade of the tool's own two-port models (`erinf.cascade`: each stage swept in ngspice at its bias with its noise parameters, the line model's networks, the kit's `cap_rfcmim` on its via stack, the pads, and the two stubs with the supply as one passive two-port) is held to ngspice's sp bench on the whole simulation view. `erinf check --proofs` and `python -m erinf.proof` run it at each corner, at the corner's own temperature and 1.5 V. These figures are from the run of `erinf check` above at commit 140be11 (its printed output), the cascade less ngspice at 60 GHz:

| Corner | S21 (dB) | S11 (dB) | S22 (dB) | Largest S21 gap, 50 to 70 GHz |
|---|---|---|---|---|
| typ | +0.300 | +0.285 | +0.274 | 0.304 at 59.25 GHz |
| fast | +0.271 | +0.325 | +0.342 | 0.311 at 60.25 GHz |
| slow | +0.270 | +0.179 | +0.161 | 0.311 at 56 GHz |

With the connections the cascade reads S21 about 0.3 dB high across the band, against under 0.07 dB before them (commit 56932e6: +0.057, +0.045 and +0.068 dB at 60 GHz). The stages' two-ports hold the connections, but the sweep of a stage alone sees its connections' C at both ends against ideal blocks, and we have not found which part of that makes the gap. It stays inside the tolerance. The proofs run at the corners given to `--corners`, so this run has no fast_hot row. The tolerances are 0.5 dB for S21 and 1 dB for S11 and S22 at 60 GHz. The band from 50 to 70 GHz is printed, not judged. Its largest S11 gap, 0.325 dB at the slow corner, sits at 52.25 GHz, on the steep side of S11's null near 50 GHz (ngspice reads -32.31 dB at 50 GHz and -25.34 dB at 52 GHz). The S21 gap at 55.75 GHz at every corner is numerical jitter in the stage sweeps, because their deck's ideal 1 F blocks and 1 H choke leave the solve badly conditioned. In the design with the reference fed from VCC, S21's second differences reached 0.03 there, and that was not rerun. `tests/test_proof.py` holds a 200 um line with a 7.3 um `cap_rfcmim` through the cascade's algebra to the same pair in ngspice within 0.05 dB (the gaps are 0.02 dB at most), and the pair with the capacitor turned round must miss.

## The Friis proof

The cascade is cut into five blocks: the input network with its pad, stage 1, the interstage network ending in TLC1's branch to ground, stage 2 from N2 to N3 with CIS, TLD2 and TLC2's branch (the small admittance that couples the two stubs through VCC stays across stage 2), and the output network with its pad. TLC2's branch is in stage 2's block, because without it stage 2 at the fast corner of the design with the reference fed from VCC saw -0.6 - j74.7 ohm looking back from N3 and had no available gain (not rerun for the bandgap). Each block's available gain and noise factor are taken at the source impedance it really sees, its noise at the circuit temperature with its source at 290 K, and combined by Friis. The sum is held to the NF of the whole LNA from `.noise` (`lna_noise.sp`), a second simulation, within 0.3 dB. From the same run at commit 140be11, with F to the three decimals it prints:

| Corner | Input Ga / F (dB) | Stage 1 | Interstage | Stage 2 | Output | Friis NF (dB) | .noise NF (dB) |
|---|---|---|---|---|---|---|---|
| typ | -0.79 / 0.819 | 26.77 / 2.486 | -13.93 / 14.074 | 12.79 / 3.121 | -0.19 / 0.200 | 3.546 | 3.546 |
| fast | -0.81 / 0.763 | -2840 (ratio) / 1.732 | -0.00931 (ratio) / -101 (ratio) | 15.38 / 2.794 | -0.24 / 0.228 | 2.711 | 2.708 |
| slow | -0.81 / 1.022 | 18.20 / 4.000 | -8.07 / 9.008 | 8.61 / 4.535 | -0.14 / 0.181 | 5.356 | 5.360 |

At the fast corner stage 1's output resistance with its source is negative, -0.4 - j135.0 ohm seen from the interstage, so it has no available gain. There the proof takes Haus and Adler's exchangeable gain (Circuit Theory of Linear Noisy Networks, chapter 3), the same ratio of exchangeable powers, which is negative when one port's resistance is, and the interstage's extended noise factor from that source. Friis holds for them as it is, and the sum meets `.noise` within 0.003 dB. The first run of this check stopped at that point, before the proof knew the exchangeable gain. `tests/test_proof.py` holds the exchangeable gain of a -60 ohm series resistor from 50 ohm to its hand value (-5) and Friis through it to the chain's own factor. The interstage's large noise factor comes from its source, stage 1's output, seen as 1.3 to 4.4 ohm in series with -j108 to -j122 ohm at typ and slow. Its available gain is low for the same reason, and the product with stage 1's high available gain is what reaches stage 2. `tests/test_proof.py` checks two hand-made stages against the hand sum (2.3) and in the other order (4.01), and that every passive block's F equals 1 + (1/Ga - 1) T/290.

## The figure of merit

The FOM is Gain x BW / ((NF - 1) x PD) with gain and NF in dB, BW in GHz and PD in mW, as the paper on the 60 GHz two-stage cascode LNA gives it in its section 3 (review, D9). `rf.fom` refuses an NF of 1 dB or less. The bandwidth is the contiguous band around S21's peak within 3 dB of it, its edges interpolated, and an edge off the sweep is an error. `tests/test_proof.py` gives 3.44 GHz/mW for 22.99 dB, 3.9 GHz, 4.43 dB and 7.6 mW, and 4.62 with the bandwidth and the NF exchanged.

At the typical corner as the specification gives it (1.5 V, 27 C), the check and the proofs of the run at commit 140be11 both give 23.11 dB x 11.55 GHz (54.49 to 66.04 GHz) / ((3.55 - 1) x 8.29 mW) = 12.65 GHz/mW. The design of 56932e6 gave 13.54 GHz/mW.

## The crossings

`erinf check --crossings` runs six crossings at both supplies: the slow corner at 0 C, the fast corner at 100 C, and the slow HBT with fast passives and the fast HBT with slow passives, each at 0 C and at 100 C. The MOS corner goes with the HBT's, ss with the slow HBT and ff with the fast one, so the bandgap's MOS devices sit at the same extreme as the HBT and the passives (rppd, cmim) at the other. At 1.5 V a crossing is judged against the binding rows of the LNA (s21, nf, s11, k, b1, power) and the project's rows on its benches (lna_vce_min, lna_vce_max, ring). At 1.35 V it is judged against the yield row's thresholds (S21 at least 12 dB, NF at most 7 dB) and the rows asked at that supply (lna_vce_min, lna_vce_max). The rows are read from the specification and the configuration. `tests/test_check.py` tries a figure just past and just inside each kind of row.

Every crossing meets every row in `erinf check --crossings --workers 2` at commit b2de25b (2026-12-22, `build/crossings/check.md`), k_high and b1_high included:

| Crossing | HBT | MOS | rppd, cmim | T (C) | S21 (dB), 1.35 / 1.5 V | NF (dB), 1.35 / 1.5 V | Least VCE (V), 1.35 V | Power (mW), 1.5 V | K above the band, 1.5 V |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold | wcs | ss | wcs | 0 | 20.14 / 20.61 | 3.86 / 3.80 | 0.475 | 7.35 | 64.9 |
| fast_hot | bcs | ff | bcs | 100 | 23.29 / 23.68 | 3.90 / 3.85 | 0.547 | 9.78 | 36.3 |
| slow_hbt_fast_passives_cold | wcs | ss | bcs | 0 | 21.17 / 21.67 | 3.83 / 3.77 | 0.466 | 8.92 | 59.0 |
| slow_hbt_fast_passives_hot | wcs | ss | bcs | 100 | 17.11 / 17.80 | 5.39 / 5.27 | 0.540 | 9.60 | 120.0 |
| fast_hbt_slow_passives_cold | bcs | ff | wcs | 0 | 26.00 / 26.31 | 2.75 / 2.72 | 0.496 | 7.39 | 16.7 |
| fast_hbt_slow_passives_hot | bcs | ff | wcs | 100 | 22.40 / 22.81 | 3.95 / 3.90 | 0.540 | 8.08 | 39.7 |

The closest are the least VCE at the slow HBT with fast passives at 0 C and 1.35 V, 0.466 V against 0.45 V, the ringing ratio at slow_cold and 1.5 V, 6.4e-3 against 0.01, which is the bandgap settling after the ramp, and NF at the slow HBT with fast passives at 100 C, 5.27 dB at 1.5 V against the row's 6 dB. No crossing is added as a corner of `signoff/lna.toml` and none is listed as `erinf:crossing:NAME`.

## Run time

`erinf check --corners typ,fast,slow --vcc 1.35,1.5` (30 points, 124 ngspice runs) took a median of 99.9 s of wall time and 708 s of CPU over three runs on the 8-core machine, timed as a whole process after one warm-up (2026-12-22), against the plan's two minutes. The start-up transients are three quarters of the CPU and start first. With the bench's step at 1 ps the same measurement gave 136.1 s. These figures are of the design with the reference fed from VCC, and the benchmark was not rerun for the bandgap. The one run of the check with `--proofs` at commit 56932e6 (2026-12-22) took about 2.4 minutes from start to end, proofs included, which is no benchmark.
