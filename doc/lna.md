# lna, the two-stage cascode LNA

`lna` is the whole amplifier: two cascode stages between 50 ohm GSG pads, with the input, interstage and output networks drawn as TopMetal2 lines and cap_cmim. `erinf size --f 60e9 --zs 50 --stages 2` writes it from the device table. The design point is `design/lna/lna.toml`, the schematic `design/lna/lna.sch`, and the benches `design/lna/benches/lna_sp.sp` and `lna_dc.sp`. All four are generated. CI reruns the command into `build/size/written`, and signoff's `rebuilt` check holds the committed files to what it writes, byte for byte.

| Port | Kind | Note |
|---|---|---|
| RFIN | RF, 50 ohm | GSG pad, DC-blocked by CIN |
| RFOUT | RF, 50 ohm | GSG pad, DC-blocked by COUT |
| VCC | supply, 1.5 V | fed through the probe model in every bench |
| GND | ground | the Metal1 ground field and the G pads |

## Circuit

```
RFIN ── CIN ── N1 ── TLB1 ── B1 ─┤Q1    stage 1: Q1 under Q2, TLE1 from E1 to GND
                │                       Q2's base VB2 ── RCB1 ── VCC, VB2 ── RD1 ── CB1 ── GND
              TLS1                      mirror QR1 (1:8), RREF1, RBR1 = 8 RB1, CM1
                │
               NS1 ── CS1 ── GND        RB1 feeds Q1's base from M1 into NS1
                │
               RB1 ── M1

C2 ── TLD1 ── N2 ── CIS ── B3 ─┤Q3      stage 2: Q3 under Q4, TLE2 from E3 to GND
               │                        RB2 feeds B3 from M2; mirror QR2 (1:4)
             TLC1 ── VCC (CDEC1)

C4 ── TLD2 ── N3 ── COUT ── RFOUT
               │
             TLC2 ── VCC (CDEC2)
```

Each network is a T-section seen from its source side: a series DC block, a shunt stub ended by a cmim, and a series line to the device. At the input the stub's end NS1 is held at RF ground by CS1, and Q1's bias enters there, so RB1 sits behind the decoupling and adds no noise at the base. The collector feed lines TLC1 and TLC2 are the stubs of the interstage and output networks, and they end at VCC, where CDEC1 and CDEC2 decouple them. In the LVS view every line is a short, so C2, N2 and C4, N3 join VCC, N1 and NS1 join B1, and E1 and E3 join GND. The schematic wires each of those nets to one label that the LVS view drops, so the merged net keeps one name.

## How erinf size chose each part

The figures below are those that `erinf size --f 60e9 --zs 50 --stages 2` printed when it wrote the committed design on 2026-12-22, from the device table of `erinf device --corner slow` (100 C).

**Operating point of stage 1.** Q1 sits under its cascode at VCE = VCC - VBE(Q2) = 1.5 - 0.778 = 0.722 V at the slow corner and 100 C, so the table's VCE of 0.83 V is the nearer one. Its least NFmin is at 5.59 mA/um2, and Nx 8 has Rs,opt of 51.6 ohm there, the nearest to 50 ohm. IC1 is 2.82 mA.

**Power and stage 2.** The power row allows 12 mW. The mirrors give about 1.21 times their typical current at the fast corner and 100 C, and we keep a tenth in hand, so the typical current may be 12 x 0.9 / (1.5 x 1.21) = 5.95 mA. Stage 1 with its reference takes 3.17 mA, which leaves 2.78 mA for stage 2 with its reference. Stage 2 takes Nx 4 or more, because below that a 1:Nx mirror's reference costs a quarter or more of the stage's current. Of the rows that fit, the greatest Gmax at the table's corner is 10.30 dB, and the least current within 0.1 dB of it is Nx 4 at 7.15 mA/um2, 1.80 mA.

**Bias.** Each mirror is the one of `lna_stage`: QR with Nx 1, RB of 0.5 x 3.6 um and RBR of Nx times RB's resistance, so both base-current drops cancel. RBR's length comes from two ngspice runs of the rppd model, which give its resistance against length. RREF is then found by secant on ngspice's operating point of each stage alone at the typical corner, to 1%. RREF1 of 0.5 x 3.28 um gives 2.822 mA (reference 0.362 mA), and RREF2 of 0.5 x 2.51 um gives 1.797 mA (reference 0.459 mA). The cascode bases keep `lna_stage`'s RCB, RD and CB.

**Degeneration.** L_E = Zs / (2 pi fT) = 50 / (2 pi x 153 GHz) = 52.1 pH is a 10 um line of 138 um at 377 pH/mm. Re(Zin) of stage 1 alone, with 50 ohm on its collector, is 28.2, 37.7, 46.6, 59.6 and 74.2 ohm for TLE1 of 69 to 276 um at the typical corner, and TLE1 of 152.5 um gives 50.2 ohm. Stage 2 keeps its start value, TLE2 of 124.3 um from fT of 170 GHz, for the stability the line buys.

**The stages as two-ports.** Each stage alone between ideal DC blocks at the typical corner gives S21 of 6.96 and 6.78 dB, and K at 60 GHz of 0.74 and 0.44. Neither stage is unconditionally stable on its own, so the networks are not conjugate matches at the collectors. The cascode's output is a few kilohms behind its output capacitance, and a conjugate match to it would be narrow and leave the stage unstable. Each cascode device sees a real load instead, once the feed stub has tuned out its output capacitance: 200 ohm for Q2 and 100 ohm for Q4. Stage 2's load is lower for S22, and because a 50 ohm pad can be raised to 200 ohm only through a DC block smaller than the kit's least cmim. On the two-port models, stage 1 gives 13.8 dB of power gain with its load against 7.8 dB into 50 ohm, with |Gamma_in| of 0.45 against 0.41, and stage 2 gives 11.4 dB against 8.3 dB.

**Networks.** The pad is a 60 x 60 um TopMetal2 plate over the Metal1 ground, 21 fF from Magic's TopMetal2-to-Metal1 coefficients (3.716 aF/um2 of area and 32.3 aF/um of edge). That is a stated estimate until the layout extracts it, and the sp bench puts it at both ports. Each T-section comes from its closed form: after the series reactance x1, the shunt b brings the conductance to 1/R_load, and x2 cancels what reactance is left. The DC block is 14 x 14 um (296 fF) unless the section can't exist with it. The output needs a smaller one, found in closed form from the conductance condition: COUT of 8.1 x 8.1 um. The stub and the series line are first set from their lossless closed forms (Z0 sin(beta l) = x2, and the stub's tan(beta l) = -1/(b Z0)), then set on the lossy line model with the cmim's own reactance until the drawn section meets its target. The three networks are solved in turn four times, each on the others' terminations.

| Network | From | To | x1 | b | x2 | Stub | Series line |
|---|---|---|---|---|---|---|---|
| input | pad, 43.2 - j17.1 ohm | Q1's input, conjugate 40.0 + j43.6 ohm | -9.0 ohm (CIN) | -21.92 mS | 16.1 ohm | TLS1 243.7 um | TLB1 113.3 um |
| interstage | Q3's input, 57.7 - j69.4 ohm | Q2's load 55.3 + j89.5 ohm | -9.0 ohm (CIS) | -16.82 mS | 11.8 ohm | TLC1 273.8 um | TLD1 125.0 um |
| output | pad, 43.2 - j17.1 ohm | Q4's load 83.3 + j37.3 ohm | -26.6 ohm (COUT) | -14.10 mS | 18.8 ohm | TLC2 307.7 um | TLD2 125.7 um |

Every line is 10 um wide, lengths are snapped to 0.1 um, cmim sides to 0.1 um and rppd lengths to 0.01 um, so a second run writes identical files. Lines longer than 150 um are marked for a meander.

## Figures at every corner

The schematic's simulation view (each line an RLGC ladder from the line model) with the bench's pad estimate and the VCC probe model. These are the schematic items of `signoff run signoff/lna.toml` in the `.ci/run` of commit 2c3595d on a fresh clone, 2026-12-22 (`build/signoff/lna/spec/values.csv`). NF is referred to 290 K. K and B1 are the least over 1 to 110 GHz on the grid of the review's finding D7, with every local minimum refined to a step of 4 MHz.

| Row | Limit | typ | fast | slow | fast_hot |
|---|---|---|---|---|---|
| s21 (dB) | at least 15 | 22.42 | 26.08 | 16.38 | 23.53 |
| nf (dB) | at most 6 | 3.22 | 2.36 | 5.02 | 3.40 |
| s11 (dB) | at most -10 | -21.71 | -20.67 | -13.56 | -25.30 |
| k | above 1 | 8.11 | 5.58 | 15.11 | 9.03 |
| b1 | above 0 | 0.00063 | 0.00054 | 0.00074 | 0.00054 |
| power (mW) | at most 12 | 8.13 | 8.74 | 7.84 | 9.85 |
| s22_band (dB, stretch) | at most -10 | -2.81 | -3.06 | -2.61 | -3.24 |

In the same run the least VCE of any device is 0.500 V, at the fast corner and 1.35 V, and the largest is 0.859 V, at the fast corner and 1.5 V (project rows lna_vce_min and lna_vce_max, at least 0.45 V and at most 1.2 V, at 1.35 V and 1.5 V at every corner).

Every schematic item passes at every corner. The layout items stay in `signoff/pending`, because the LNA is not laid out yet, and the yield row waits for `erinf mc`: its bench refuses the yield runs with a message rather than printing a figure without the mismatch study. What is weak:

- S22 over 57 to 66 GHz is -2.6 to -3.2 dB (stretch row). Q4 sees 100 ohm by design, not its conjugate, so the output is a mismatch by choice.
- B1 is least at 1 GHz, about 0.0005 at every corner. There both ports reflect nearly all their power through the DC blocks, so B1 = 1 + |S11|^2 - |S22|^2 - |Delta|^2 is a difference of numbers near 1. It is positive, but by little.
- K of the whole amplifier is large because the cascade's S12 is small. Each stage alone has K below 1 at 60 GHz, so an internal loop is not excluded by these figures. The supply resonance with the probe model is not damped yet, and the start-up bench does not exist yet.
- The slow corner holds S21 with 1.4 dB to spare and NF with 1.0 dB.

## Benches

Both benches are signoff commands (`erinf bench sp` and `erinf bench dc`, `cell = "lna"`). Each includes `$SIGNOFF_HEADER`, then the simulation view and the lines file from `build/netlist`, and runs ngspice in `$SIGNOFF_DIR`. Signoff hands the LVS view of the schematic in `$SIGNOFF_NETLIST`, and the bench checks that it holds exactly the devices of our own LVS view. Anything else, an extracted netlist in particular, makes the bench exit with 1 and say that the post-layout deck is not built, so that no layout item can pass on a schematic simulation. Each bench prints a comment line naming the view it simulated.

| Bench | Figures |
|---|---|
| sp | s21_db, s11_db and nf_db (290 K) at 60 GHz, nf_circuit_db (ngspice's, at the circuit temperature), s22_max_db over 57 to 66 GHz in 0.25 GHz steps, k_min and b1_min with their frequencies |
| dc | power_mw from the supply with the bias, ic_NAME_ma and vce_NAME of every npn13G2, vce_min and vce_max |

The sp bench sweeps 1 to 10 GHz at 200 points per decade and 10 to 110 GHz in 0.25 GHz steps, asks `stability.refine_windows` for a window from the grid point below to the one above every local minimum of K and B1, and sweeps each window again at a step under 5 MHz in a second ngspice run. The NF conversion is tested on a matched 3.0 dB resistive pad in place of the LNA, which reads 3.58 dB at 100 C and 3.0 dB at 16.85 C (`tests/test_size.py`).

## Run time

`erinf size` alone took a median of 2.6 s of wall time (5.9 s of CPU) over five runs on the 8-core machine, and 6.3 s (15.0 s of CPU) together with the device sweep of the slow corner that it needs (`farm-bench -n 5`, 2026-12-22, after the cmim figures were read once per corner).
