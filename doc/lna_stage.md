# lna_stage, one cascode stage with its bias

`lna_stage` is the first stage of the LNA drawn as a cell of its own: a common-emitter npn13G2 (Q1) under a common-base npn13G2 (Q2), with a beta-compensated current mirror for Q1 and a cascode base held just below VCC. Its sizes come from the hand calculation below. The design point is `design/lna/lna_stage.toml`, and the schematic, the netlists and the layout all follow it. `erinf size` will replace these sizes once it exists.

| Port | Kind | Note |
|---|---|---|
| IN | RF | DC-blocked by CIN inside the cell |
| OUT | RF | DC-blocked by COUT inside the cell |
| VCC | supply, 1.5 V | decoupled by CDEC at the end of the collector feed line |
| GND | ground | Metal1 ground field and substrate ties |

IN and OUT are blocked inside the cell because a line is a net in the LVS view. Without COUT, OUT would be net VCC through the collector feed line.

In the simulation view each line is the subcircuit tline_NAME that `erinf netlist` writes to `build/netlist/lna_stage.lines.spice` from the design point, an RLGC ladder whose return is the net named by the instance's gnd attribute (GND unless set) and which carries the design point's meander flag (TLC has meander=1). `erinf netlist` stops when a line of the simulation view differs from the design point in its nodes, ground, width, length or meander flag.

## Circuit

```
VCC ──RREF── M ──RB── B1 ──┤Q1      Q2's collector ── TLC ── VCC (CDEC to GND)
             │  └─RBR─ BR ─┤QR      Q2's base VB2 ── RCB ── VCC
             CM            │        VB2 ── RD ── CB ── GND
             │             GND      Q1's emitter ── TLE ── GND
            GND            (QR's collector is M)
```

![lna_stage's schematic](lna_stage_schematic.png)

The schematic is drawn from the design point by `erinf schematic --cell lna_stage` (`make schematic`), with the drawing of `erinf.lna_drawing`: the input on the left, the cascode in the middle with its base network to the left, the output to the right and the mirror below. Each device shows its value in units, as in the LNA's sheet (notes on the LNA, section The schematic). The netlists written from it are byte-identical to those of the hand-drawn sheet it replaced (`make netlist` on commits e802f0b and 9cdd4ff, compared with `cmp` once).

## Hand calculation

Device values come from the plan's first sweep of npn13G2 and from the kit's model files (rppd of 260 ohm per square, cmim of 1.5 fF/um2 and 40 aF/um of edge). The one simulated input is Q1's VBE, printed as vbe1 by the DC bench of the next section: 0.829 V at 3 mA and 27 C, and 0.839 V at the fast corner, 0 C and 1.35 V.

**Q1.** The plan's sweep gives Re(Zopt) of 57 ohm for Nx = 8 at 0.35 mA per emitter, and Re(Zopt) scales close to 1/Nx at a fixed density. Nx = 9 puts it at about 51 ohm, next to the 50 ohm source, and 0.33 mA per emitter gives IC1 = 3.0 mA, close to the NFmin minimum of the sweep (1.56 dB at 0.35 mA per emitter). The characterisation by `erinf device` at Q1's real VCE of 0.665 V later gave Rs,opt of 48.9 ohm and NFmin of 1.61 dB at this point (notes on npn13G2 characterisation, section Operating points of lna_stage).

**Q2.** Q2 carries the same current. We give it the same Nx = 9, so it runs at the same density and its VBE equals Q1's.

**Mirror.** The reference device QR is one instance with Nx = 1, so the mirror ratio is 9 and IREF = 3.0 mA / 9 = 0.333 mA. A plain 1:N reference at this density would cost 0.33 mA, which fits the plan's budget of about 0.45 mA of reference and cascode bias per stage. Q1's base is fed from the mirror node M through RB, and QR's base through RBR = 9 RB. The two base-current drops are then equal,

  IB(QR) x RBR = (IC1 / 9 / beta) x 9 RB = IB1 x RB,

so VBE(QR) = VBE(Q1) and the ratio holds whatever beta is (280 at the slow corner and 100 C, 1800 at the fast corner and 0 C). Without RBR the drop IB1 x RB is 10.7 uA x 2 kohm = 21 mV at the slow corner, which would lower IC1 by a factor of exp(21 mV / 32 mV), about 0.5.

- RB = 2.0 kohm (rppd 0.5 x 3.6 um). Its noise current at Q1's base adds about 50 / 2000, or 2.5%, to the noise factor of a 50 ohm source (about 0.1 dB).
- RBR = 9 x RB = 17.7 kohm (rppd 0.5 x 34.6 um, with the heads of the rppd model taken into account).
- RREF = (VCC - V(M)) / IREF. V(M) = VBE + IB1 RB = 0.829 V + 3.9 uA x 2 kohm = 0.837 V at 27 C, and the current in RREF is IREF plus both base currents, 0.338 mA. RREF = (1.5 - 0.837) / 0.338 mA = 1.96 kohm (rppd 0.5 x 3.55 um).
- CM = 0.60 pF (cmim 20 x 20 um) holds M at RF ground, so RB is the only resistor the RF input sees.

VBE falls by about 0.9 mV/K, so IREF rises with temperature, by about 12% from 27 C to 100 C. At 1.35 V, IREF falls to (1.35 - 0.837) / 1.96 kohm = 0.26 mA, 22% below nominal.

**Cascode base.** The plan held VB2 with a VBE-tracking stack so that Q1 keeps VCE near 0.55 V at every supply. That can't work at 1.35 V, because VCE1 = VB2 - VBE2 and VB2 can't exceed VCC: with VBE2 of 0.839 V at 0 C, VCE1 of 0.55 V needs VB2 of 1.39 V. We therefore hold VB2 just below VCC, through RCB = 1.16 kohm (rppd 0.5 x 2 um) from VCC, and let VCE1 rise at 1.5 V. The drop is only Q2's base current, at most 3 mA / 280 x 1.16 kohm = 12 mV at the slow corner, so

  VCE1 = VCC - IB2 RCB - VBE2 = 1.5 - 0.004 - 0.829 = 0.667 V at 27 C,

and 1.35 - 0.002 - 0.839 = 0.509 V at 1.35 V and 0 C, which keeps it above the project's 0.45 V. VCE2 = VCC - VCE1, about 0.83 V, is well inside the model's 1.6 V. CB = 1.36 pF (cmim 30 x 30 um) decouples VB2, and RD = 10 ohm (rppd 20 x 0.5 um) in series with it damps the base loop.

**Lines.** The degeneration starts from L_E = Zs / (2 pi fT) = 50 / (2 pi x 215 GHz) = 37 pH. We took about 370 nH/m for a 10 um TopMetal2 line over the Metal1 ground and made TLE 100 um long. The line model gives 362 nH/m (notes on the line model), so TLE is 36 pH. The collector feed TLC is a shunt line to VCC, which is RF ground through CDEC. With the model's effective permittivity of 3.31 and Z0 of 60.9 ohm, its 300 um are 0.70 rad at 60 GHz and give a shunt reactance of about +j51 ohm (`erinf tline --w 10 --length 300 --f 60e9`). The output network of the LNA will set its final length. Parallel limbs of a meander, and neighbouring lines, are drawn at least 66.3 um apart between centres, where their mutual inductance by the image method is 3% of L' (notes on the line model, section Parallel runs).

**Blocking and decoupling.** CIN and COUT are 0.30 pF (cmim 14 x 14 um), 9 ohm at 60 GHz. Each has its bottom plate on the 50 ohm side, where the plate's capacitance to substrate does least harm. CDEC is 2.4 pF (cmim 40 x 40 um).

**Power.** The stage draws IC1 + IREF plus small base currents, 3.36 mA or 5.0 mW at 1.5 V. Two stages with the second at 2.2 mA stay inside the plan's 9.2 mW.

## Simulated operating point

`make test` runs the DC bench `design/lna/benches/stage_dc.sp` through signoff on the extracted cell, at every corner of `signoff/lna.toml` and at 1.35 V and 1.5 V. The figures below are from `signoff sim signoff/lna.toml stage_dc --schematic` on the schematic (before extraction), with VCC fed through the probe model of `design/lna/benches/probe.spice`.

| Corner | VCC | IC1 | IREF | Ratio | VCE1 | VCE2 | Power |
|---|---|---|---|---|---|---|---|
| typ, 27 C | 1.5 V | 3.02 mA | 0.336 mA | 8.99 | 0.665 V | 0.833 V | 5.04 mW |
| fast, 0 C | 1.5 V | 3.28 mA | 0.366 mA | 8.95 | 0.650 V | 0.848 V | 5.47 mW |
| slow, 100 C | 1.5 V | 2.87 mA | 0.317 mA | 9.06 | 0.713 V | 0.786 V | 4.80 mW |
| fast, 100 C | 1.5 V | 3.69 mA | 0.406 mA | 9.10 | 0.733 V | 0.765 V | 6.16 mW |
| typ, 27 C | 1.35 V | 2.36 mA | 0.265 mA | 8.89 | 0.525 V | 0.824 V | 3.55 mW |
| fast, 0 C | 1.35 V | 2.53 mA | 0.287 mA | 8.83 | 0.509 V | 0.840 V | 3.80 mW |
| slow, 100 C | 1.35 V | 2.30 mA | 0.256 mA | 9.00 | 0.575 V | 0.774 V | 3.46 mW |
| fast, 100 C | 1.35 V | 2.95 mA | 0.329 mA | 8.98 | 0.593 V | 0.755 V | 4.43 mW |

The mirror ratio stays within 2% of 9 at every point. The hand calculation's VCE1 of 0.667 V agrees with the simulated 0.665 V at the typical corner. The project's own rows in `signoff/lna.toml` hold the ratio within 5% of 9 and every VCE of Q1 and Q2 between 0.45 V and 1.2 V at each corner and at both supplies.

The fast corner at 100 C is the worst for power (1.22 times the typical here), and it is kept as the corner `fast_hot` of the project's configuration.

## S-parameters and noise at 60 GHz

`erinf sp --cell lna_stage --corner typ slow --f 60e9` (or `make sp`) runs the bench `design/lna/benches/stage_sp.sp` once per corner on the simulation view, with TLE and TLC as their ladders, and writes `build/sp/lna_stage_CORNER/summary.md`. IN and OUT are 50 ohm ports and VCC comes through the probe model. The stage has no input match (only CIN) and no output network, so S21 and NF in 50 ohm are not the LNA's figures. NFmin, Zopt and the gains are what the LNA's matching will start from. Noise figures and Rn are referred to 290 K. The command takes under 2 s on this machine, most of it in xschem.

| Figure | typ, 27 C | slow, 100 C | Estimate, typ | Estimate, slow |
|---|---|---|---|---|
| S21 | 7.32 dB | 4.92 dB | | |
| S11 | -5.95 dB | -6.33 dB | | |
| S22 | -1.52 dB | -2.00 dB | | |
| S12 | -32.24 dB | -30.62 dB | | |
| NF, 50 ohm source | 3.01 dB | 4.59 dB | | |
| NFmin | 2.60 dB | 4.14 dB | 1.71 dB | 2.68 dB |
| Zopt | 52.3 + j38.1 ohm | 47.6 + j33.9 ohm | | |
| Rn | 25.8 ohm | 41.9 ohm | | |
| Rollet K | 1.79 | 2.62 | | |
| MSG, abs(S21) / abs(S12) | 19.78 dB | 17.77 dB | none | none |
| MAG | 14.63 dB | 10.74 dB | 14.39 dB | 11.15 dB |

The estimates use Q1's row (Nx 9, VCE 0.665 V, 3.0 mA) of the tables that `erinf device --corner typ --nx 9 --vce 0.665 0.833 --jc 5.29:5.29:1 --out build/device/stage` and the same command with `--corner slow` write (notes on npn13G2 characterisation, section Operating points of lna_stage). At the slow corner the stage itself runs at 2.87 mA and a VCE1 of 0.713 V (table of the previous section), a little off that row.

- NFmin is Q1's (1.61 dB typ, 2.58 dB slow) plus 0.1 dB for RB, as in the hand calculation.
- MAG is Q1's U at 60 GHz, (fmax / 60 GHz)^2, with fmax of 314.6 GHz typ and 216.5 GHz slow. The stage's MAG lies within 0.5 dB of it at both corners. U is kept by a lossless, reciprocal embedding, which the cascode is not, so we take the agreement as a sanity check of the gain's size and no more.
- For MSG we have no hand estimate of a cascode. Q1 alone has an MSG of 10.70 dB typ and 9.31 dB slow in the same tables, with K of 0.45 and 0.63. The stage's MSG lies 9 dB above that because Q2 keeps OUT off Q1's collector, which takes S12 down to -32 dB. The size of that step is not estimated, so MSG stands here as a figure without an estimate.

NFmin lies 0.9 dB (typ) and 1.5 dB (slow) above its estimate. `erinf sp` also runs `design/lna/benches/stage_noise.sp` with the source at the Zopt of the S-parameter run and splits the output noise by instance. The NF it gives there agrees with NFmin to 0.001 dB at both corners, and the command stops if the two differ by more than 0.05 dB. Shares of F - 1, referred to 290 K, from `build/sp/lna_stage_CORNER/summary.md`:

| Instance | F - 1, typ | Share, typ | F - 1, slow | Share, slow |
|---|---|---|---|---|
| Q1 | 0.465 | 56.8% | 0.815 | 51.0% |
| Q2 | 0.235 | 28.7% | 0.579 | 36.3% |
| RD | 0.047 | 5.8% | 0.090 | 5.6% |
| RB | 0.036 | 4.4% | 0.037 | 2.3% |
| TLC | 0.025 | 3.1% | 0.062 | 3.9% |
| TLE | 0.007 | 0.9% | 0.010 | 0.6% |
| all others | 0.003 | 0.3% | 0.005 | 0.3% |

Q1's share alone would give an NF of 1.66 dB typ and 2.59 dB slow, within 0.05 dB of Q1's own NFmin from `erinf device`. The gap is therefore the cascode device and its base network: Q2 and the damping resistor RD in series with CB add 0.28 of F - 1 at 27 C and 0.67 at 100 C. Q2's noise enters at Q1's collector, so referred to the input it is divided by Q1's gain to that node, which falls with fT (203 GHz at 27 C, 146 GHz at 100 C). That is our reading of why its share grows when hot; it is not tested by a run of its own. The LNA's noise budget must carry this share, and RD's value is the first thing `erinf size` should revisit.

K is above 1 at 60 GHz at both corners. K and B1 over 1 to 110 GHz come with `erinf check`.

## Layout

`erinf layout --cell lna_stage` draws the cell in KLayout from the kit's SG13_dev PCells (npn13G2, rppd, cmim) and our own primitives, and writes `build/gds/lna_stage.gds`. Q1 and Q2 are stacked at the centre, with Q1's collector joined to Q2's emitter in Metal2. TLE runs straight down from Q1's emitter to a via stack into the Metal1 ground. TLC is a hairpin with mitred bends: up from Q2's collector, across by 67 um, and down to the VCC node, where CDEC decouples it. COUT sits right of Q2 and OUT is a Metal5 tab at the right edge. CIN sits next to Q1's base and IN is a short Metal5 tab on its bottom plate, so the input carries no extra feed wire. The bias parts fill the lower left and are wired in Metal2 over the ground.

The ground is a field of Metal1 strips of at most 30 um (rule Slt.c), with the slits running along each line so the return current under a line never crosses one. Substrate ties join the ground to the substrate. Each line carries its name at the start of its drawn polygon, and the read-back gives TLE as 10 x 100.000 um and TLC as 10 x 300.000 um.

The two limbs of TLC are 67 um apart between centres, so the ground strip between them gets a slit along its middle to stay within 30 um. `erinf layout` refuses a cell in which two parallel runs of lines are closer than 66.3 um (for 10 um lines), where the mutual inductance reaches 3% of L' (see the hand calculation above), and the meander primitive refuses a smaller pitch.

In `signoff run signoff/lna.toml` the cell passes drc, lvs and pex, and its area is 44,284 um2.

## What is not covered yet

The RF bench runs at one frequency, at the typical and slow corners only, and on the schematic with its lines as ladders. K and B1 over 1 to 110 GHz, the fast corners, the extracted cell and the bends of TLC's meander (the ladder carries the flag but does not model them) are not simulated yet. Signoff does not run the RF bench, because its schematic netlist is the LVS view, which has no lines. The mismatch of the mirror (one instance of QR against one of Q1) is not simulated yet; `erinf mc` will show whether the reference must be split into several instances.
