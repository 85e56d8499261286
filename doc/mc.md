# erinf mc, the yield over mismatch

`erinf mc` runs the LNA as many dice, each with its own draw of device mismatch and of the lines' process spread, at every corner that the specification's yield row names. A sample passes when S21 at 60 GHz is at least 12 dB and the noise figure (referred to 290 K) at most 7 dB at 1.35 V, and the row asks that at least 90% of 40 samples pass at typ, fast and slow. `make mc-long` runs 1000 samples to narrow the yield's confidence interval. The sp bench that signoff runs gives the same figure for one sample at a time, as `yield_pass`.

## Running it

```
erinf mc --n 40 --seed 7                            # the yield row's corners and supply
erinf mc --n 1000 --seed 7 --out build/mc-long      # make mc-long
```

| Option | Meaning | Default |
|---|---|---|
| `--n` | samples at each corner | 40 |
| `--seed` | base seed, a whole number of 0 or more | 7 |
| `--corners` | comma list of corners of the specification or the project | the yield row's, typ,fast,slow |
| `--vcc` | supply in V | the yield row's, 1.35 |
| `--netlist` | the LNA's simulation view | build/netlist/lna.sim.spice |
| `--lines` | the lines' ladders | NAME.lines.spice beside NAME.sim.spice |
| `--benches` | the folder of the LNA's `lna_sp.sp` and `lna_dc.sp`, for another design's views | design/lna/benches |
| `--workers` | parallel ngspice runs, at most the cores | the cores |
| `--out` | output folder | build/mc |

Each sample at each corner runs two benches in a folder of its own (`samples/sample_0001/typ/`), one ngspice thread each. The sp bench is `lna_sp.sp` with exactly the sweeps and figures that signoff's `erinf bench sp` gives (S21, S11 and NF at 60 GHz, the least K and B1 on the stability grid with its refinement). The dc bench is `lna_dc.sp`, from which we keep the total power and the collector currents `ic_q1_ma` and `ic_q3_ma`. The deck's header is `bench.header` with the sample's seed, so every library of the kit (HBT, RES, CAP, MOSlv, MOShv) is its `_mismatch` section, and the corner's own temperature applies. Nothing in `erinf mc` names a device beyond those two printed currents, so a new bias with PMOS mirrors draws its mismatch from the same header.

The output folder holds:

| File | Contents |
|---|---|
| `mc.csv` | one row a sample and corner: seed, the lines' draw, S21, NF, S11, least K and B1, IC1, IC3, power, pass |
| `mc.md` | the table that the command prints, per corner |
| `plots/CORNER_histogram.png` | histograms of S21 and NF with the thresholds and the 10th percentile of S21 |
| `samples/sample_NNNN/lna.lines.spice` | the sample's own lines file |

Per corner the command prints the samples that pass, the yield with its two-sided 95% Clopper-Pearson interval, whether it meets the row's 0.9, the 10th percentile of S21 (linear interpolation between samples), and the mean and sample standard deviation of IC1 and IC3. A yield meets the row when passes over samples is at least 0.9 in exact arithmetic, so 36 of 40 meets it and 35 of 40 does not. When the run has another count or supply than the row's 40 samples at 1.35 V, the command says so below the table.

Everything is written into `OUT.partial`, which takes the place of `OUT` only when every sample has been read. A failed or killed ngspice run stops the command with exit 1 and a message naming the run's folder inside the sample's. An earlier output at `OUT` is left as it was, and the staging folder stays beside it for the run's log until the next run. An interrupt removes it. Ctrl-C kills every ngspice run and exits with 130. Like `erinf check`, mc writes the LNA's views from the committed schematic when the default netlist is missing. `--n` of 0 or less, a negative seed, a corner that neither the specification nor the project defines, a supply of 0 V or less and a missing netlist or lines file stop the command before any run.

## Samples and seeds

Sample i under base seed B gets the seed `SeedSequence([B, i]).generate_state(1)[0] % (2^31 - 1) + 1` from NumPy, so every seed lies in 1 to 2^31 - 1, which ngspice's `.option seed` takes. The sample's deck at every corner carries that seed, so sample i is the same die at typ, fast and slow. The same seed seeds a NumPy generator (`default_rng(seed)`) that draws the lines' spreads, and the function that does it (`mc.draw`) is the one that the sp bench uses under signoff.

The design review's row D6 says that `.option seed` repeats a draw and `set rndseed` does not. We checked this on the kit here before relying on it, with two npn13G2 (Nx = 1) at the typical corner and the `_mismatch` libraries, 1 V on the collectors and 0.85 V on the bases:

| Header | IC of the two devices (uA) |
|---|---|
| `.option seed=5` | 537.153 and 593.384 |
| `.option seed=5`, again | 537.153 and 593.384 |
| `.option seed=6` | 638.330 and 639.867 |
| `set rndseed=5`, twice | 641.411 and 462.350, then 622.885 and 579.127 |
| mismatch without a seed, twice | 634.041 and 465.087, then 587.795 and 690.520 |
| without mismatch | 576.845 and 576.845 |

With seed 5 the devices' area factors were 0.931213 and 1.0287 at typ, fast and slow alike, and with or without a further analysis in the control block, so the draw happens when the netlist is read and follows neither the corner nor the sweeps. Seeds 1, 2^31 - 2 and 2^31 - 1 each repeated and gave different draws. Note that the kit varies each HBT's area factor with a sigma of 10% whatever its Nx, so the ratio of a mirror's two areas (Q1 at Nx = 8 over QR1 at Nx = 1) spreads by about 14%. That is the main source of the spread of 10 to 14% in IC1 and IC3 below.

## The lines' spreads

The kit gives the TopMetal2 lines neither corners nor mismatch, so `erinf mc` changes the line model's inputs itself. Each sample draws one Gaussian deviation of the strip's width, of the dielectric height h between Metal1 and TopMetal2, and of TopMetal2's sheet resistance, and rebuilds every line's RLGC ladder on them (`ladder.build` with the kit's stack changed by `dataclasses.replace`). The draw is one for the whole die, shared by every line, because the ranges below are the process's limits from wafer to wafer, and the lines of one LNA lie within a millimetre of each other. The vias to ground, the permittivities and Metal1's sheet resistance keep their nominal values.

| Quantity | Sigma | Source |
|---|---|---|
| TopMetal2 width | 80 nm, added to the drawn width | SG13G2 Process Specification, Rev. 1.2, section 2.13, TopMetal2 line width delta DWTM2 (-340 to +140 nm) |
| TopMetal2 sheet resistance | 10.6% (1.17 mohm on 11 mohm) | the same section, RSTM2 (7.5 to 14.5 mohm about 11 mohm) |
| Dielectric height over Metal1 | 7.7% (0.75 um on 9.73 um) | an estimate, from section 2.17 of the same document |

We take a range from min to max as six sigma, as the document says nothing else about its limits. DWTM2's target of -140 nm does not lie in the middle of its range, and the line model takes the drawn width, so we centre the spread on the drawn width and take the whole range of 480 nm as six sigma. On a 10 um line this is under 1% of the width, so the choice hardly matters.

The dielectric height's sigma is an estimate. Section 2.16 gives each isolator's thickness as a target with no tolerance, and no other section gives one. Section 2.17 gives the area capacitances between neighbouring metals with their limits, from plus or minus 15% (TopMetal1 to Metal5) to 23% (TopMetal2 to TopMetal1, 13 aF/um2 over the 2.8 um isolator), and since the permittivity is held to 4.1 plus or minus 0.1, most of that spread is thickness. We take the widest, 23%, as three sigma of the whole height. This errs high, because h is several layers deposited one by one, whose errors partly cancel.

`erinf mc` prints these spreads when it starts, and each sample's lines file names its seed and its draw in its first lines. The written ladders are checked first. With no spread, the rebuild must reproduce the given lines file's ladder of every line that the simulation view places, or else `erinf mc` stops and asks for `erinf netlist` to be run again.

## The sp bench's yield figure in signoff

The yield row's figure is `sp.yield_pass`, with 40 samples and the statistic "mean". Signoff runs `.venv/bin/erinf bench sp` once per sample and corner, with `SIGNOFF_HEADER` holding the kit's `_mismatch` libraries and `.option seed=N` for sample N, and it sets `SIGNOFF_SEED`, `SIGNOFF_YIELD_S21_MIN_DB` and `SIGNOFF_YIELD_NF_MAX_DB`. When the thresholds are set, the bench draws the lines' spreads from `SIGNOFF_SEED` with `mc.draw`, writes that lines file into `$SIGNOFF_DIR`, runs the sp figures on it and prints `yield_pass = 1` when S21 is at least the S21 threshold and NF at most the NF threshold, and `yield_pass = 0` otherwise. It prints the other figures as before, and a comment line with the seed's draw.

A yield run stops with exit 1, before any simulation, when one threshold is set without the other, when a threshold is not a finite number, when `SIGNOFF_SEED` is missing or not a whole number of 0 or more, or when the header does not write `.option seed` exactly once with the value of `SIGNOFF_SEED`. The last check keeps the lines' draw and the devices' draw on the same sample. The dc and ring benches refuse the thresholds, as the yield is the sp bench's figure. Note that signoff's samples are seeds 1 to 40, while `erinf mc`'s are derived from the base seed, so the two judge different dice with the same method.

## Tests

`tests/test_mc.py` holds the following, with the benches faked where a whole run is not needed:

| Test | What it holds |
|---|---|
| `test_samples_of_one_run_differ`, `test_same_base_seed_repeats_every_sample`, `test_other_base_seed_gives_other_samples` | 1000 sample seeds of one run are distinct and in range, a rerun gives the same seeds and draws, and the first 200 samples of base seed 8 share no seed with those of 7 |
| `test_kit_draw_follows_option_seed` | in ngspice, two npn13G2 under mismatch draw equal area factors with equal seeds and other ones with another seed |
| `test_sample_is_one_die_at_every_corner`, `test_rerun_repeats_and_other_seed_differs` | through `mc.run`, sample i carries one seed and one lines file at every corner, and a rerun writes the same CSV and lines files |
| `test_pass_at_the_thresholds`, `test_yield_against_the_row`, `test_yield_of_a_whole_run` | S21 of 11.99 dB or NF of 7.01 dB fails, 12 and 7 dB pass, 36 of 40 meets the row and 35 of 40 misses it, also through a whole faked run |
| `test_clopper_pearson_of_36_of_40`, `test_clopper_pearson_at_the_edges` | 36 of 40 gives 0.7633626 to 0.9720746, each bound leaving 2.5% of the binomial beyond 36, and 0 or n of n give 1 - 0.025^(1/n) on their open side |
| `test_drawn_spreads_have_the_stated_sigma`, `test_spreads_from_the_process_specification` | the standard deviation of 1000 drawn widths, heights and sheet resistances is within 10% of the stated sigma |
| `test_no_spread_rebuilds_the_written_lines`, `test_drawn_lines_follow_the_draw`, `test_lines_file_of_another_view_is_refused` | no spread reproduces the lines file, a higher h lowers C', a wider strip raises it and a higher sheet resistance raises R, and a stale lines file is refused |
| `test_bad_request_stops_the_command`, `test_killed_ngspice_sample_stops_the_command` and three more | `--n 0`, `--n -3`, `--seed -1`, the corner `nokit`, 0 V, 0 workers and a killed ngspice run (a fake ngspice that kills itself on sample 2's seed) exit 1 with a message and print no yield, a failed run leaves the earlier output as it was, and a foreign output folder is kept |
| `test_sp_bench_prints_yield_pass`, `test_garbled_yield_run_stops_the_bench` and four more | `yield_pass` just either side of each threshold, a missing or garbled seed or threshold and a header without the seed exit 1, the dc bench refuses the thresholds, a run without them prints no `yield_pass`, and one yield run of the sp bench in ngspice |

## Results

All on 2026-12-22. The design with the bandgap reference is commit 56932e6; "before" is commit 72421b5, whose mirrors took their reference from VCC through RREF.

**The yield at 1.35 V**, from `erinf mc --n 40 --seed 7` on commit 56932e6 (`build/mc`):

| Corner | Pass | Yield | 95% interval | S21 10th percentile (dB) | S21 mean, sigma (dB) | Least S21 (dB) | NF range (dB) | IC1 mean, sigma (mA) | IC3 mean, sigma (mA) |
|---|---|---|---|---|---|---|---|---|---|
| typ (27 C) | 40 of 40 | 1.000 | 0.912 to 1.000 | 21.64 | 22.79, 0.74 | 21.18 | 3.10 to 3.51 | 2.785, 0.367 | 1.803, 0.248 |
| fast (0 C) | 40 of 40 | 1.000 | 0.912 to 1.000 | 25.78 | 26.64, 0.70 | 25.03 | 2.30 to 2.66 | 3.008, 0.419 | 1.948, 0.280 |
| slow (100 C) | 40 of 40 | 1.000 | 0.912 to 1.000 | 15.07 | 16.28, 0.82 | 14.41 | 4.86 to 5.36 | 2.657, 0.309 | 1.729, 0.212 |

The issue asks the 10th-percentile sample at slow and 1.35 V to keep S21 of at least 12.5 dB; it keeps 15.07 dB. S11 stayed at or below -11.99 dB (fast), the least K was 11.7 (fast), and the power ranged from 5.61 to 9.56 mW. Before, on commit 72421b5 (`erinf mc --n 40 --seed 7` on its views, section below kept as it was run), the slow corner's 10th percentile was 14.66 dB and its mean 15.46 dB: the held reference lifts the slow corner at 1.35 V by about 0.8 dB on the mean.

`signoff run` judges the same row on its own 40 samples a corner (seeds 1 to 40, so other dice): 1.0 at typ, fast and slow in `make signoff` on commit 56932e6, with S21 from 14.34 dB (slow) and NF up to 5.42 dB (slow).

**The mirror's spread**, from 300 samples at typical and 1.35 V: `erinf mc --n 300 --seed 7 --corners typ` on commit 56932e6 (`build/mc300`), and the same on commit 72421b5's views and benches (`--netlist` and `--benches` of a netlist of that commit's schematic and its `lna_sp.sp` and `lna_dc.sp`, `build/mc300_before`):

| Design | IC1 mean, sigma (mA) | IC3 mean, sigma (mA) | S21 10th percentile (dB) |
|---|---|---|---|
| before: RREF from VCC, one QR against one RF device | 2.198, 0.259 (11.8%) | 1.408, 0.185 (13.1%) | 20.95 |
| after: the bandgap, one QR against one RF device | 2.781, 0.355 (12.8%) | 1.797, 0.255 (14.2%) | 21.84 |

The sigma grew by about one point: the bandgap and its PMOS copies add about 4% of their own, common to both stages (4.4% on MO1's current in a 300-sample run of the first bandgap, a study of its own), to the mirrors' 10% per HBT instance. The mean at 1.35 V is what the reference bought: 2.78 mA against 2.20 mA. We kept one reference instance against one RF instance. The yield does not need less spread, and each further reference instance at the RF device's density costs its full current, while the references, the bandgap and the cascode bases already draw 0.885 mA of the plan's 0.9 mA (notes on the device, section The bias reference). On the resized design of commit b2de25b they draw 0.9005 mA, which `tests/test_size.py` and `tests/test_lna_bench.py` keep as a listed miss.

**Run time.** `erinf mc --n 40 --seed 7 --out build/mc`, timed as a whole process over three runs after one warm-up on this machine's 8 cores: 53.5 s median wall (51.1 to 55.4 s), 369 s of CPU, for 120 samples at three corners, each an sp and a dc run. The issue's bound is 3 minutes (a benchmark, not a timed test).

**1000 samples.** `make mc-long` (`erinf mc --n 1000 --seed 7 --workers 4 --out build/mc-long`) on commit b2de25b, the design resized with its transistors' connections and the second bypass at each cascode base (notes on the LNA, section Resize):

| Corner | Pass | Yield | 95% interval (Clopper-Pearson) | S21 10th percentile (dB) | Least S21 (dB) | Largest NF (dB) | IC1 mean, sigma (mA) | IC3 mean, sigma (mA) |
|---|---|---|---|---|---|---|---|---|
| typ (27 C) | 1000 of 1000 | 1.000 | 0.996 to 1.000 | 21.58 | 19.92 | 4.06 | 2.796, 0.346 | 1.789, 0.244 |
| fast (0 C) | 999 of 1000 | 0.999 | 0.994 to 1.000 | 25.15 | 10.32 | 4.88 | 3.013, 0.403 | 1.926, 0.277 |
| slow (100 C) | 1000 of 1000 | 1.000 | 0.996 to 1.000 | 14.86 | 13.31 | 5.97 | 2.675, 0.286 | 1.722, 0.211 |

The run took 24 minutes by its log (20:01 to 20:25) on four workers beside other runs, one run, not a benchmark. The one sample that fails is not an RF miss. Sample 732 at fast (seed 1499312623) has IC1 of 0.72 mA, IC3 of 0.42 mA and 1.88 mW of power against about 3.0 mA, 1.9 mA and 7 mW for its neighbours, so the bias reference settled far below its current in ngspice's operating point with that draw, at 1.35 V and 0 C. Its S21 is 10.32 dB and its NF 4.88 dB. The next least S21 at fast is 22.62 dB. We have not found yet whether the bandgap has a second operating point under that mismatch or ngspice's operating point found a wrong one; the start-up bench `ring` ramps VCC only at the specification's corners without mismatch. The same seed gave 1000 of 1000 at fast on commit 56932e6, but the draw of a seed follows the order of the instances, which the connections and the second bypass changed, so that was another die.

The design of commit 56932e6, before the connections, gave 1000 of 1000 at every corner in the same command, with the 10th percentile of S21 at 21.68, 25.66 and 15.16 dB at typ, fast and slow, and a least S21 of 13.57 dB and largest NF of 5.49 dB (slow). The run took 21.5 minutes on 8 workers.

## The design before the bandgap (commit 72421b5)

These figures are from the design before the bandgap reference, on the simulation view written by `erinf netlist --cell lna --out build/mc_helper/netlist` from commit 72421b5 (the same views as `build/netlist` at the time). They are kept for comparison; the section above has the figures of the design as it is.

The yield at 1.35 V, from `erinf mc --n 40 --seed 7 --workers 8 --netlist build/mc_helper/netlist/lna.sim.spice --out build/mc_helper/mc40` on 2026-12-22:

| Corner | Pass | Yield | 95% interval | S21 10th percentile (dB) | S21 mean, sigma (dB) | NF range (dB) | IC1 mean, sigma (mA) | IC3 mean, sigma (mA) |
|---|---|---|---|---|---|---|---|---|
| typ (27 C) | 40 of 40 | 1.000 | 0.912 to 1.000 | 20.79 | 21.75, 0.71 | 3.27 to 3.72 | 2.187, 0.268 | 1.393, 0.181 |
| fast (0 C) | 40 of 40 | 1.000 | 0.912 to 1.000 | 23.53 | 24.86, 1.07 | 2.44 to 2.86 | 2.331, 0.306 | 1.479, 0.202 |
| slow (100 C) | 40 of 40 | 1.000 | 0.912 to 1.000 | 14.66 | 15.46, 0.69 | 5.08 to 5.59 | 2.148, 0.221 | 1.384, 0.158 |

The least S21 of any sample was 14.00 dB (slow) and the largest NF 5.59 dB (slow), so every sample passes with at least 2 dB of S21 and 1.4 dB of NF to spare. S11 stayed at or below -12.27 dB, the least K was 15.9 (fast) and the least B1 0.0013, and the power ranged from 4.87 to 7.10 mW. Four runs of the command gave the same table.

To see which part of the spread comes from where, we ran the slow corner's 40 samples twice more from a scratch script (`build/mc_helper/split.py`), once with the lines' spreads only and no device mismatch, and once with device mismatch only. The lines alone spread S21 by 0.25 dB (sigma) and NF by 0.09 dB, the devices alone by 0.65 dB and 0.10 dB, against 0.69 dB and 0.12 dB with both, so the two add as independent sources.

Wall time of the command above, timed as a whole process over three runs after one warm-up on this machine's 8 cores, was 43.1 s (median of three, 41.6 to 47.4 s) for the 120 runs of the sp and dc benches, with 218 s of CPU.

One yield item of signoff was tried with `signoff sim signoff/lna.toml sp --corner slow --schematic --samples 3 --out build/mc_helper/signoff_sim` on 2026-12-22. The three samples (seeds 1 to 3) gave S21 of 14.41 to 16.00 dB and NF of 5.34 to 5.69 dB at slow and 1.35 V, each printed `yield_pass = 1`, and signoff judged the row met on the schematic with a mean of 1 over 3 samples. The run took 7.4 s.
